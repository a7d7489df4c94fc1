# ---------------------------------------------------------------------
# runner.test    Cases for the all.tcl regression runner
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::runner_cases {
    variable here    [file dirname [file normalize [info script]]]
    variable runner  [file join $here all.tcl]
    variable cases   [file join $here cases]

    variable preamble "package require tcltest 2.5\nnamespace import ::tcltest::*\n"
    variable passing  {test case-pass {passes} -body {expr {1 + 1}} -result 2}
    variable failing  {test case-fail {fails} -body {expr {1 + 1}} -result 3}
    variable skipping {test case-skip {never runs} -constraints never -body {}}
}

# Each case folder is written afresh, so a run that stopped halfway
# leaves nothing that changes the next one.
proc ::runner_cases::write {name files} {
    variable cases
    set folder [file join $cases $name]
    file delete -force $folder
    file mkdir $folder

    foreach {file_name contents} $files {
        set channel [open [file join $folder $file_name] w]
        puts -nonewline $channel $contents
        close $channel
    }
    return $folder
}

proc ::runner_cases::test_file {args} {
    variable preamble
    return "$preamble[join $args \n]\ncleanupTests\n"
}

# The child's standard error is merged so that nothing it prints can
# follow the closing line unseen.
proc ::runner_cases::run {name} {
    variable cases
    variable runner
    set folder [file join $cases $name]

    set channel [open |[list [info nameofexecutable] $runner $folder 2>@1] r]
    set output  [read $channel]

    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    set last_line [lindex [split [string trimright $output \n] \n] end]
    list $status $last_line $output
}

proc ::runner_cases::outcome {name} {
    lrange [run $name] 0 1
}

proc ::runner_cases::remove {name} {
    variable cases
    file delete -force [file join $cases $name]
}

# ---------------------------------------------------------------------
# Outcomes
# ---------------------------------------------------------------------

test runner-passing-file {a passing file exits 0} -setup {
    runner_cases::write passing [list \
            pass.test [runner_cases::test_file $runner_cases::passing] \
            known_misses.txt ""]
} -body {
    runner_cases::outcome passing
} -cleanup {
    runner_cases::remove passing
} -result {0 {1 passed, 0 failed}}

test runner-failing-file {a failing file exits 1} -setup {
    runner_cases::write failing [list \
            fail.test [runner_cases::test_file \
                    $runner_cases::passing $runner_cases::failing] \
            known_misses.txt ""]
} -body {
    runner_cases::outcome failing
} -cleanup {
    runner_cases::remove failing
} -result {1 {1 passed, 1 failed}}

test runner-counts-over-files {the closing line sums every file} -setup {
    runner_cases::write two_files [list \
            one.test [runner_cases::test_file $runner_cases::passing] \
            two.test [runner_cases::test_file \
                    [string map {case-pass case-pass-again} \
                            $runner_cases::passing] \
                    $runner_cases::failing] \
            known_misses.txt ""]
} -body {
    runner_cases::outcome two_files
} -cleanup {
    runner_cases::remove two_files
} -result {1 {2 passed, 1 failed}}

test runner-skipped {a skipped case is shown after the failures} -setup {
    runner_cases::write skipped [list \
            skip.test [runner_cases::test_file \
                    $runner_cases::passing $runner_cases::skipping] \
            known_misses.txt ""]
} -body {
    runner_cases::outcome skipped
} -cleanup {
    runner_cases::remove skipped
} -result {0 {1 passed, 0 failed, 1 skipped}}

# ---------------------------------------------------------------------
# Listed misses
# ---------------------------------------------------------------------

test runner-listed-miss {a listed failure counts but exits 0} -setup {
    runner_cases::write listed [list \
            fail.test [runner_cases::test_file \
                    $runner_cases::passing $runner_cases::failing] \
            known_misses.txt "case-fail  expected result is wrong on purpose\n"]
} -body {
    runner_cases::outcome listed
} -cleanup {
    runner_cases::remove listed
} -result {0 {1 passed, 1 failed}}

test runner-listed-miss-with-unlisted {an unlisted failure still exits 1} -setup {
    runner_cases::write mixed [list \
            fail.test [runner_cases::test_file \
                    $runner_cases::failing \
                    [string map {case-fail case-fail-again} \
                            $runner_cases::failing]] \
            known_misses.txt "case-fail  expected result is wrong on purpose\n"]
} -body {
    runner_cases::outcome mixed
} -cleanup {
    runner_cases::remove mixed
} -result {1 {0 passed, 2 failed}}

test runner-listed-miss-passes {a listed case that passes is reported} -setup {
    runner_cases::write pruned [list \
            pass.test [runner_cases::test_file $runner_cases::passing] \
            known_misses.txt "case-pass  listed before it was fixed\n"]
} -body {
    lassign [runner_cases::run pruned] status last_line output
    list $status $last_line \
            [string match "*prune it from known_misses.txt: case-pass*" $output]
} -cleanup {
    runner_cases::remove pruned
} -result {0 {1 passed, 0 failed} 1}

test runner-list-without-reason {a listed name without a reason exits 1} -setup {
    runner_cases::write no_reason [list \
            fail.test [runner_cases::test_file $runner_cases::failing] \
            known_misses.txt "case-fail\n"]
} -body {
    runner_cases::outcome no_reason
} -cleanup {
    runner_cases::remove no_reason
} -result {1 {0 passed, 1 failed}}

test runner-list-missing {a folder without known_misses.txt exits 1} -setup {
    runner_cases::write no_list [list \
            pass.test [runner_cases::test_file $runner_cases::passing]]
} -body {
    runner_cases::outcome no_list
} -cleanup {
    runner_cases::remove no_list
} -result {1 {1 passed, 0 failed}}

test runner-list-unreadable {a known_misses.txt that cannot be read exits 1} -setup {
    set folder [runner_cases::write unreadable [list \
            pass.test [runner_cases::test_file $runner_cases::passing]]]
    file mkdir [file join $folder known_misses.txt]
} -body {
    runner_cases::outcome unreadable
} -cleanup {
    runner_cases::remove unreadable
} -result {1 {1 passed, 0 failed}}

# ---------------------------------------------------------------------
# Broken and empty folders
# ---------------------------------------------------------------------

test runner-syntax-error {a file that fails to source exits 1} -setup {
    runner_cases::write syntax [list \
            broken.test "[runner_cases::test_file $runner_cases::passing]\
                    test case-broken {unbalanced} -body \{\n" \
            pass.test [runner_cases::test_file \
                    [string map {case-pass case-pass-again} \
                            $runner_cases::passing]] \
            known_misses.txt ""]
} -body {
    lassign [runner_cases::run syntax] status last_line output
    list $status $last_line \
            [string match "*broken.test failed to source*" $output]
} -cleanup {
    runner_cases::remove syntax
} -result {1 {2 passed, 0 failed} 1}

test runner-empty-folder {a folder without test files exits 1} -setup {
    runner_cases::write empty {}
} -body {
    runner_cases::outcome empty
} -cleanup {
    runner_cases::remove empty
} -result {1 {0 passed, 0 failed}}

test runner-no-cases {test files without cases exit 1} -setup {
    runner_cases::write no_cases [list \
            none.test [runner_cases::test_file] \
            known_misses.txt ""]
} -body {
    runner_cases::outcome no_cases
} -cleanup {
    runner_cases::remove no_cases
} -result {1 {0 passed, 0 failed}}

test runner-missing-folder {a folder that does not exist exits 1} -body {
    runner_cases::outcome absent
} -result {1 {0 passed, 0 failed}}

cleanupTests
