# ---------------------------------------------------------------------
# spicerun.test    Cases for the batch ngspice runner
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] model spicerun.tcl]

namespace eval ::spicerun_cases {
    variable short "runner case\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"

    # A resistor with a 1 ps step over 20 s keeps ngspice busy for minutes.
    variable long  "runner case\nR1 a 0 1k\nV1 a 0 sin(0 1 1k)\n.control\ntran 1p 20 0 1p\n.endc\n.end\n"
}

test spicerun-short {a short deck inside the time limit returns its output} -body {
    regexp {v\(a\) = 1\.0+e\+00} [spicerun::run $spicerun_cases::short ngspice 60]
} -result 1

test spicerun-timeout {a deck past the time limit fails} -body {
    spicerun::run $spicerun_cases::long ngspice 2
} -returnCodes error -match glob -result {*did not finish within 2 s*}

test spicerun-missing {a missing ngspice command fails} -body {
    spicerun::run $spicerun_cases::short no_such_ngspice 60
} -returnCodes error -match glob -result {*not found*}

test spicerun-garbled {a garbled deck fails} -body {
    spicerun::run "runner case\nR1 a 0\n.control\nop\nprint v(b)\n.endc\n.end\n" ngspice 60
} -returnCodes error -match glob -result {ngspice*}

cleanupTests
