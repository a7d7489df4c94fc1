# ---------------------------------------------------------------------
# params.test    Regression cases for the primitive parameter checks
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] \
        lib mildlatch params.tcl]

proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return "[dict get $options -errorcode] | $message"
    }
    return "accepted | $message"
}

proc pattern_balance {fingers rows} {
    set pattern [mildlatch::diffpair_pattern $fingers $rows]
    set units   [join $pattern ""]
    set count_a [regexp -all A $units]
    set count_b [regexp -all B $units]

    lassign [mildlatch::centroid $pattern A] ax ay
    lassign [mildlatch::centroid $pattern B] bx by
    if {abs($ax - $bx) < 1e-9 && abs($ay - $by) < 1e-9} {
        set centroids same
    } else {
        set centroids "A at $ax $ay, B at $bx $by"
    }
    list [llength $pattern] $count_a $count_b $centroids
}

# ---------------------------------------------------------------------
# Package and grid
# ---------------------------------------------------------------------

test params-package {the file provides the package} -body {
    package present mildlatch::params
} -result 1.0

test grid-value {the manufacturing grid is 5 nm} -body {
    mildlatch::grid
} -result 0.005

test on-grid-multiple {a multiple of the grid is on the grid} -body {
    list [mildlatch::on_grid 0.42] [mildlatch::on_grid 0] \
         [mildlatch::on_grid -0.005] [mildlatch::on_grid 100.005]
} -result {1 1 1 1}

test on-grid-off {a value between grid points is off the grid} -body {
    list [mildlatch::on_grid 0.4225] [mildlatch::on_grid 0.00001]
} -result {0 0}

test on-grid-tolerance {1e-10 from a grid point passes and 1e-6 does not} -body {
    list [mildlatch::on_grid 0.4200000001] [mildlatch::on_grid 0.420001]
} -result {1 0}

test on-grid-computed {a computed value in exponent form is read} -body {
    list [mildlatch::on_grid [expr {0.005 / 1000}]] \
         [mildlatch::on_grid [expr {0.57 - 0.15}]]
} -result {0 1}

test on-grid-garbled {a value that is not a number fails} -body {
    refusal {mildlatch::on_grid abc}
} -result {MILDLATCH PARAM | on_grid: value must be a number, got abc}

test on-grid-missing {an empty value fails} -body {
    refusal {mildlatch::on_grid ""}
} -result {MILDLATCH PARAM | on_grid: value must be a number, got ""}

test on-grid-overflow {a value too large for a double fails} -body {
    refusal {mildlatch::on_grid 1e400}
} -result {MILDLATCH PARAM | on_grid: value must be a number, got 1e400}

test on-grid-hex {hex text is refused, not read as 16} -body {
    refusal {mildlatch::on_grid 0x10}
} -result {MILDLATCH PARAM | on_grid: value must be a number, got 0x10}

# ---------------------------------------------------------------------
# Kit
# ---------------------------------------------------------------------

test kit-check-installed {the installed kit passes} -body {
    mildlatch::kit_check sky130A
} -result sky130A

test kit-check-wrong {a kit other than sky130A fails} -body {
    refusal {mildlatch::kit_check nokit}
} -result {MILDLATCH PARAM | kit_check: kit must be sky130A, got nokit}

test kit-check-missing {an empty kit name fails} -body {
    refusal {mildlatch::kit_check ""}
} -result {MILDLATCH PARAM | kit_check: kit must be sky130A, got ""}

test kit-check-no-root {a missing PDK_ROOT fails} -setup {
    set saved_root $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    refusal {mildlatch::kit_check sky130A}
} -cleanup {
    set ::env(PDK_ROOT) $saved_root
} -result {MILDLATCH PARAM |\
        kit_check: kit sky130A needs PDK_ROOT, which is not set}

test kit-check-no-folder {a PDK_ROOT without the kit folder fails} -setup {
    set saved_root $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [file dirname [info script]] cases absent]
} -body {
    refusal {mildlatch::kit_check sky130A}
} -cleanup {
    set ::env(PDK_ROOT) $saved_root
} -match glob -result {MILDLATCH PARAM |\
        kit_check: kit sky130A is not installed, no folder */absent/sky130A}

# ---------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------

test device-limits-full-names {each supported device has its limits} -body {
    lmap device {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt pfet_01v8_hvt} {
        mildlatch::device_limits sky130_fd_pr__$device
    }
} -result {{wmin 0.42 lmin 0.15 well p} {wmin 0.42 lmin 0.15 well p}\
        {wmin 0.42 lmin 0.15 well n} {wmin 0.42 lmin 0.35 well n}\
        {wmin 0.42 lmin 0.15 well n}}

test device-limits-short-names {a short name means the same device} -body {
    set differ {}
    foreach device {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt pfet_01v8_hvt} {
        if {[mildlatch::device_limits $device]
                ne [mildlatch::device_limits sky130_fd_pr__$device]} {
            lappend differ $device
        }
    }
    set differ
} -result {}

test device-limits-unknown {an unsupported device fails} -body {
    refusal {mildlatch::device_limits nfet_g5v0d10v5}
} -result {MILDLATCH PARAM | device_limits: unknown device, got nfet_g5v0d10v5}

test device-limits-missing {an empty device name fails} -body {
    refusal {mildlatch::device_limits ""}
} -result {MILDLATCH PARAM | device_limits: unknown device, got ""}

test device-limits-bare-prefix {the prefix alone is no device} -body {
    refusal {mildlatch::device_limits sky130_fd_pr__}
} -result {MILDLATCH PARAM | device_limits: unknown device, got sky130_fd_pr__}

# ---------------------------------------------------------------------
# Differential pair parameters
# ---------------------------------------------------------------------

test diffpair-defaults {the defaults are a complete dict} -body {
    mildlatch::diffpair_defaults
} -result {device sky130_fd_pr__pfet_01v8 w 2 l 0.6 fingers 4 rows 1\
        dummies 1 kit sky130A}

test diffpair-check-empty {no parameters give the defaults} -body {
    mildlatch::diffpair_check {}
} -result {device sky130_fd_pr__pfet_01v8 w 2 l 0.6 fingers 4 rows 1\
        dummies 1 kit sky130A}

test diffpair-check-merge {given parameters replace the defaults} -body {
    mildlatch::diffpair_check {fingers 6 rows 2 w 1.5 dummies 0}
} -result {device sky130_fd_pr__pfet_01v8 w 1.5 l 0.6 fingers 6 rows 2\
        dummies 0 kit sky130A}

test diffpair-check-short-device {a short device name is expanded} -body {
    dict get [mildlatch::diffpair_check {device nfet_01v8_lvt}] device
} -result sky130_fd_pr__nfet_01v8_lvt

test diffpair-check-unknown-device {an unsupported device fails} -body {
    refusal {mildlatch::diffpair_check {device nmos}}
} -result {MILDLATCH PARAM | diffpair: unknown device, got nmos}

test diffpair-check-unknown-key {an unknown parameter fails} -body {
    refusal {mildlatch::diffpair_check {colour red}}
} -result {MILDLATCH PARAM | diffpair: colour is not a known parameter,\
        got colour red}

test diffpair-check-odd-list {a name without a value fails} -body {
    refusal {mildlatch::diffpair_check {w}}
} -result {MILDLATCH PARAM | diffpair: parameters must be name and value\
        pairs, got {w}}

test diffpair-check-broken-list {text that is not a list fails} -body {
    refusal {mildlatch::diffpair_check "w \{2"}
} -result "MILDLATCH PARAM | diffpair: parameters must be name and value\
        pairs, got {w \{2}"

test diffpair-check-wrong-kit {a wrong kit fails} -body {
    refusal {mildlatch::diffpair_check {kit nokit}}
} -result {MILDLATCH PARAM | diffpair: kit must be sky130A, got nokit}

test diffpair-w-minimum {w at the device minimum passes} -body {
    dict get [mildlatch::diffpair_check {w 0.42}] w
} -result 0.42

test diffpair-w-below-minimum {w one grid step below the minimum fails} -body {
    refusal {mildlatch::diffpair_check {w 0.415}}
} -result {MILDLATCH PARAM | diffpair: w must be at least 0.42 um\
        for sky130_fd_pr__pfet_01v8, got 0.415}

test diffpair-w-maximum {w at 100 um passes} -body {
    dict get [mildlatch::diffpair_check {w 100}] w
} -result 100

test diffpair-w-above-maximum {w one grid step above 100 um fails} -body {
    refusal {mildlatch::diffpair_check {w 100.005}}
} -result {MILDLATCH PARAM | diffpair: w must be at most 100 um, got 100.005}

test diffpair-w-zero {a zero w fails} -body {
    refusal {mildlatch::diffpair_check {w 0}}
} -result {MILDLATCH PARAM | diffpair: w must be above zero, got 0}

test diffpair-w-negative {a negative w fails} -body {
    refusal {mildlatch::diffpair_check {w -2}}
} -result {MILDLATCH PARAM | diffpair: w must be above zero, got -2}

test diffpair-w-off-grid {w between grid points fails} -body {
    refusal {mildlatch::diffpair_check {w 0.4225}}
} -result {MILDLATCH PARAM | diffpair: w must lie on the 0.005 um grid,\
        got 0.4225}

test diffpair-w-garbled {w that is not a number fails} -body {
    refusal {mildlatch::diffpair_check {w abc}}
} -result {MILDLATCH PARAM | diffpair: w must be a number in um, got abc}

test diffpair-w-empty {an empty w fails} -body {
    refusal {mildlatch::diffpair_check {w {}}}
} -result {MILDLATCH PARAM | diffpair: w must be a number in um, got ""}

test diffpair-w-octal {octal-looking w is refused, not read as 8} -body {
    refusal {mildlatch::diffpair_check {w 010}}
} -result {MILDLATCH PARAM | diffpair: w must be a number in um, got 010}

test diffpair-l-minimum {l at the minimum of each pfet passes} -body {
    list [dict get [mildlatch::diffpair_check {l 0.15}] l] \
         [dict get [mildlatch::diffpair_check \
                 {device pfet_01v8_lvt l 0.35}] l]
} -result {0.15 0.35}

test diffpair-l-below-minimum {l one grid step below 0.15 fails} -body {
    refusal {mildlatch::diffpair_check {l 0.145}}
} -result {MILDLATCH PARAM | diffpair: l must be at least 0.15 um\
        for sky130_fd_pr__pfet_01v8, got 0.145}

test diffpair-l-below-lvt-minimum {l 0.345 fails for the lvt pfet} -body {
    refusal {mildlatch::diffpair_check {device pfet_01v8_lvt l 0.345}}
} -result {MILDLATCH PARAM | diffpair: l must be at least 0.35 um\
        for sky130_fd_pr__pfet_01v8_lvt, got 0.345}

test diffpair-l-lvt-minimum-per-device {l 0.345 passes for the plain pfet} -body {
    dict get [mildlatch::diffpair_check {l 0.345}] l
} -result 0.345

test diffpair-l-above-maximum {l one grid step above 100 um fails} -body {
    refusal {mildlatch::diffpair_check {l 100.005}}
} -result {MILDLATCH PARAM | diffpair: l must be at most 100 um, got 100.005}

test diffpair-fingers-minimum {two fingers pass} -body {
    dict get [mildlatch::diffpair_check {fingers 2}] fingers
} -result 2

test diffpair-fingers-odd {three fingers fail} -body {
    refusal {mildlatch::diffpair_check {fingers 3}}
} -result {MILDLATCH PARAM | diffpair: fingers must be an even integer\
        of at least 2, got 3}

test diffpair-fingers-zero {zero fingers fail} -body {
    refusal {mildlatch::diffpair_check {fingers 0}}
} -result {MILDLATCH PARAM | diffpair: fingers must be an even integer\
        of at least 2, got 0}

test diffpair-fingers-fraction {a fractional finger count fails} -body {
    refusal {mildlatch::diffpair_check {fingers 4.0}}
} -result {MILDLATCH PARAM | diffpair: fingers must be an even integer\
        of at least 2, got 4.0}

test diffpair-fingers-garbled {a finger count that is not a number fails} -body {
    refusal {mildlatch::diffpair_check {fingers four}}
} -result {MILDLATCH PARAM | diffpair: fingers must be an even integer\
        of at least 2, got four}

test diffpair-rows-allowed {one and two rows pass} -body {
    list [dict get [mildlatch::diffpair_check {rows 1}] rows] \
         [dict get [mildlatch::diffpair_check {rows 2}] rows]
} -result {1 2}

test diffpair-rows-three {three rows fail} -body {
    refusal {mildlatch::diffpair_check {rows 3}}
} -result {MILDLATCH PARAM | diffpair: rows must be 1 or 2, got 3}

test diffpair-rows-zero {zero rows fail} -body {
    refusal {mildlatch::diffpair_check {rows 0}}
} -result {MILDLATCH PARAM | diffpair: rows must be 1 or 2, got 0}

test diffpair-rows-empty {an empty row count fails} -body {
    refusal {mildlatch::diffpair_check {rows {}}}
} -result {MILDLATCH PARAM | diffpair: rows must be 1 or 2, got ""}

test diffpair-dummies-range {zero and four dummies pass} -body {
    list [dict get [mildlatch::diffpair_check {dummies 0}] dummies] \
         [dict get [mildlatch::diffpair_check {dummies 4}] dummies]
} -result {0 4}

test diffpair-dummies-five {five dummies fail} -body {
    refusal {mildlatch::diffpair_check {dummies 5}}
} -result {MILDLATCH PARAM | diffpair: dummies must be an integer\
        from 0 to 4, got 5}

test diffpair-dummies-negative {minus one dummy fails} -body {
    refusal {mildlatch::diffpair_check {dummies -1}}
} -result {MILDLATCH PARAM | diffpair: dummies must be an integer\
        from 0 to 4, got -1}

test diffpair-dummies-fraction {a fractional dummy count fails} -body {
    refusal {mildlatch::diffpair_check {dummies 1.5}}
} -result {MILDLATCH PARAM | diffpair: dummies must be an integer\
        from 0 to 4, got 1.5}

# ---------------------------------------------------------------------
# Differential pair pattern
# ---------------------------------------------------------------------

test diffpair-pattern-one-row {one row repeats ABBA} -body {
    list [mildlatch::diffpair_pattern 2 1] [mildlatch::diffpair_pattern 4 1] \
         [mildlatch::diffpair_pattern 6 1]
} -result {ABBA ABBAABBA ABBAABBAABBA}

test diffpair-pattern-two-rows {the top row swaps A and B} -body {
    list [mildlatch::diffpair_pattern 2 2] [mildlatch::diffpair_pattern 4 2] \
         [mildlatch::diffpair_pattern 6 2] [mildlatch::diffpair_pattern 8 2]
} -result {{AB BA} {ABBA BAAB} {ABBAAB BAABBA} {ABBAABBA BAABBAAB}}

foreach fingers {2 4 6 8 10 12} {
    foreach rows {1 2} {
        test diffpair-pattern-balance-$fingers-$rows \
                "$fingers fingers in $rows rows share one centroid" \
                -body [list pattern_balance $fingers $rows] \
                -result [list $rows $fingers $fingers same]
    }
}

test diffpair-pattern-odd-fingers {an odd finger count fails} -body {
    refusal {mildlatch::diffpair_pattern 3 1}
} -result {MILDLATCH PARAM | diffpair: fingers must be an even integer\
        of at least 2, got 3}

test diffpair-pattern-zero-fingers {zero fingers fail} -body {
    refusal {mildlatch::diffpair_pattern 0 2}
} -result {MILDLATCH PARAM | diffpair: fingers must be an even integer\
        of at least 2, got 0}

test diffpair-pattern-three-rows {three rows fail} -body {
    refusal {mildlatch::diffpair_pattern 4 3}
} -result {MILDLATCH PARAM | diffpair: rows must be 1 or 2, got 3}

test diffpair-pattern-garbled-rows {a row count that is not a number fails} -body {
    refusal {mildlatch::diffpair_pattern 4 abc}
} -result {MILDLATCH PARAM | diffpair: rows must be 1 or 2, got abc}

# ---------------------------------------------------------------------
# Centroid
# ---------------------------------------------------------------------

test centroid-one-row {the centroid of ABBA lies between the B units} -body {
    list [mildlatch::centroid {ABBA} A] [mildlatch::centroid {ABBA} B]
} -result {{1.5 0.0} {1.5 0.0}}

test centroid-unequal {unequal centroids come out in both orders} -body {
    list [mildlatch::centroid {AAB BBB} A] [mildlatch::centroid {AAB BBB} B] \
         [mildlatch::centroid {BBB AAB} A] [mildlatch::centroid {BBB AAB} B]
} -result {{0.5 0.0} {1.25 0.75} {0.5 1.0} {1.25 0.25}}

test centroid-absent-letter {a letter that does not occur fails} -body {
    refusal {mildlatch::centroid {AAAA} B}
} -result {MILDLATCH PARAM | centroid: letter must occur in the pattern, got B}

test centroid-foreign-letter {a letter other than A and B fails} -body {
    refusal {mildlatch::centroid {ABBA} C}
} -result {MILDLATCH PARAM | centroid: letter must occur in the pattern, got C}

test centroid-missing-letter {an empty letter fails} -body {
    refusal {mildlatch::centroid {ABBA} ""}
} -result {MILDLATCH PARAM | centroid: letter must occur in the pattern, got ""}

test centroid-empty {an empty pattern fails} -body {
    refusal {mildlatch::centroid {} A}
} -result {MILDLATCH PARAM | centroid: pattern must hold at least one row,\
        got {}}

test centroid-foreign-unit {a pattern holding C fails} -body {
    refusal {mildlatch::centroid {ABBA ABCA} A}
} -result {MILDLATCH PARAM | centroid: pattern row 1 must hold only A and B,\
        got ABCA}

test centroid-empty-row {an empty row fails} -body {
    refusal {mildlatch::centroid {ABBA {}} A}
} -result {MILDLATCH PARAM | centroid: pattern row 1 must hold only A and B,\
        got ""}

# ---------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------

test guardring-defaults {the defaults are a complete dict} -body {
    mildlatch::guardring_defaults
} -result {type p box {0 0 5 5} width 0.43 contacts met1 kit sky130A}

test guardring-check-empty {no parameters give the defaults} -body {
    mildlatch::guardring_check {}
} -result {type p box {0 0 5 5} width 0.43 contacts met1 kit sky130A}

test guardring-check-merge {given parameters replace the defaults} -body {
    mildlatch::guardring_check {type n width 1 contacts li}
} -result {type n box {0 0 5 5} width 1 contacts li kit sky130A}

test guardring-box-normal {a normalised box is kept} -body {
    dict get [mildlatch::guardring_check {box {1 2 4 7}}] box
} -result {1 2 4 7}

test guardring-box-reversed {a box given upper right first is normalised} -body {
    dict get [mildlatch::guardring_check {box {4 7 1 2}}] box
} -result {1 2 4 7}

test guardring-box-other-diagonal {boxes given by the other diagonal} -body {
    list [dict get [mildlatch::guardring_check {box {4 2 1 7}}] box] \
         [dict get [mildlatch::guardring_check {box {1 7 4 2}}] box]
} -result {{1 2 4 7} {1 2 4 7}}

test guardring-box-smallest {a box 1.0 um square inside passes} -body {
    dict get [mildlatch::guardring_check {box {0.3 0.3 1.3 1.3}}] box
} -result {0.3 0.3 1.3 1.3}

test guardring-box-narrow {a box 0.995 um wide fails} -body {
    refusal {mildlatch::guardring_check {box {0 0 0.995 5}}}
} -result {MILDLATCH PARAM | guardring: box must be at least 1.0 um wide\
        inside, got {0 0 0.995 5}}

test guardring-box-narrow-reversed {a reversed box 0.995 um wide fails} -body {
    refusal {mildlatch::guardring_check {box {0.995 5 0 0}}}
} -result {MILDLATCH PARAM | guardring: box must be at least 1.0 um wide\
        inside, got {0.995 5 0 0}}

test guardring-box-low {a box 0.995 um high fails} -body {
    refusal {mildlatch::guardring_check {box {0 0 5 0.995}}}
} -result {MILDLATCH PARAM | guardring: box must be at least 1.0 um high\
        inside, got {0 0 5 0.995}}

test guardring-box-off-grid {a box corner between grid points fails} -body {
    refusal {mildlatch::guardring_check {box {0.4225 0 5 5}}}
} -result {MILDLATCH PARAM | guardring: box must lie on the 0.005 um grid,\
        got {0.4225 0 5 5}}

test guardring-box-three-numbers {a box of three numbers fails} -body {
    refusal {mildlatch::guardring_check {box {0 0 5}}}
} -result {MILDLATCH PARAM | guardring: box must be four numbers in um,\
        got {0 0 5}}

test guardring-box-garbled {a box holding a word fails} -body {
    refusal {mildlatch::guardring_check {box {0 0 five 5}}}
} -result {MILDLATCH PARAM | guardring: box must be four numbers in um,\
        got {0 0 five 5}}

test guardring-box-empty {an empty box fails} -body {
    refusal {mildlatch::guardring_check {box {}}}
} -result {MILDLATCH PARAM | guardring: box must be four numbers in um,\
        got {}}

test guardring-width-limits {width at 0.43 and at 5 um passes} -body {
    list [dict get [mildlatch::guardring_check {width 0.43}] width] \
         [dict get [mildlatch::guardring_check {width 5}] width]
} -result {0.43 5}

test guardring-width-below-minimum {width 0.425 fails} -body {
    refusal {mildlatch::guardring_check {width 0.425}}
} -result {MILDLATCH PARAM | guardring: width must be at least 0.43 um,\
        got 0.425}

test guardring-width-above-maximum {width 5.005 fails} -body {
    refusal {mildlatch::guardring_check {width 5.005}}
} -result {MILDLATCH PARAM | guardring: width must be at most 5 um,\
        got 5.005}

test guardring-width-off-grid {width between grid points fails} -body {
    refusal {mildlatch::guardring_check {width 0.4325}}
} -result {MILDLATCH PARAM | guardring: width must lie on the 0.005 um grid,\
        got 0.4325}

test guardring-width-garbled {width that is not a number fails} -body {
    refusal {mildlatch::guardring_check {width abc}}
} -result {MILDLATCH PARAM | guardring: width must be a number in um, got abc}

test guardring-type-wrong {a type other than p or n fails} -body {
    refusal {mildlatch::guardring_check {type x}}
} -result {MILDLATCH PARAM | guardring: type must be p or n, got x}

test guardring-type-empty {an empty type fails} -body {
    refusal {mildlatch::guardring_check {type {}}}
} -result {MILDLATCH PARAM | guardring: type must be p or n, got ""}

test guardring-contacts-wrong {contacts above met1 fail} -body {
    refusal {mildlatch::guardring_check {contacts met2}}
} -result {MILDLATCH PARAM | guardring: contacts must be li or met1, got met2}

test guardring-wrong-kit {a wrong kit fails} -body {
    refusal {mildlatch::guardring_check {kit nokit}}
} -result {MILDLATCH PARAM | guardring: kit must be sky130A, got nokit}

test guardring-unknown-key {an unknown parameter fails} -body {
    refusal {mildlatch::guardring_check {colour red}}
} -result {MILDLATCH PARAM | guardring: colour is not a known parameter,\
        got colour red}

test guardring-odd-list {a name without a value fails} -body {
    refusal {mildlatch::guardring_check {box}}
} -result {MILDLATCH PARAM | guardring: parameters must be name and value\
        pairs, got {box}}

# ---------------------------------------------------------------------
# Box union
# ---------------------------------------------------------------------

test bbox-union-apart {two apart boxes give one box around both} -body {
    list [mildlatch::bbox_union {0 0 1 1} {2 3 4 5}] \
         [mildlatch::bbox_union {2 3 4 5} {0 0 1 1}]
} -result {{0 0 4 5} {0 0 4 5}}

test bbox-union-interleaved {each corner may come from either box} -body {
    list [mildlatch::bbox_union {0 2 3 4} {1 0 5 3}] \
         [mildlatch::bbox_union {1 0 5 3} {0 2 3 4}]
} -result {{0 0 5 4} {0 0 5 4}}

test bbox-union-contained {a box inside the other adds nothing} -body {
    list [mildlatch::bbox_union {-1 -1 6 6} {0 0 5 5}] \
         [mildlatch::bbox_union {0 0 5 5} {-1 -1 6 6}]
} -result {{-1 -1 6 6} {-1 -1 6 6}}

test bbox-union-three-numbers {a box of three numbers fails} -body {
    refusal {mildlatch::bbox_union {0 0 5} {0 0 1 1}}
} -result {MILDLATCH PARAM | bbox_union: box a must be four numbers in um,\
        got {0 0 5}}

test bbox-union-garbled {a box holding a word fails} -body {
    refusal {mildlatch::bbox_union {0 0 1 1} {0 0 x 1}}
} -result {MILDLATCH PARAM | bbox_union: box b must be four numbers in um,\
        got {0 0 x 1}}

test bbox-union-empty {an empty box fails} -body {
    refusal {mildlatch::bbox_union {} {0 0 1 1}}
} -result {MILDLATCH PARAM | bbox_union: box a must be four numbers in um,\
        got {}}

test bbox-union-inverted-a {an inverted first box fails} -body {
    refusal {mildlatch::bbox_union {5 5 0 0} {0 0 1 1}}
} -result {MILDLATCH PARAM | bbox_union: box a is inverted, got {5 5 0 0}}

test bbox-union-inverted-b {a second box inverted in y alone fails} -body {
    refusal {mildlatch::bbox_union {0 0 1 1} {0 5 5 0}}
} -result {MILDLATCH PARAM | bbox_union: box b is inverted, got {0 5 5 0}}

# ---------------------------------------------------------------------
# Current mirror parameters
# ---------------------------------------------------------------------

test mirror-defaults {the defaults are a complete dict} -body {
    mildlatch::mirror_defaults
} -result {device sky130_fd_pr__nfet_01v8 w 1 l 0.5 ratio 1 dummies 1 kit sky130A}

test mirror-check-empty {no parameters give the defaults} -body {
    mildlatch::mirror_check {}
} -result {device sky130_fd_pr__nfet_01v8 w 1 l 0.5 ratio 1 dummies 1 kit sky130A}

test mirror-check-merge {given parameters replace the defaults} -body {
    mildlatch::mirror_check {device pfet_01v8_hvt w 2 l 0.3 ratio 5 dummies 3}
} -result {device sky130_fd_pr__pfet_01v8_hvt w 2 l 0.3 ratio 5 dummies 3 kit sky130A}

test mirror-check-short-devices {each short device name is expanded} -body {
    lmap device {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt pfet_01v8_hvt} {
        dict get [mildlatch::mirror_check [list device $device l 0.35]] device
    }
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt\
        sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt\
        sky130_fd_pr__pfet_01v8_hvt}

test mirror-check-unknown-device {an unsupported device fails} -body {
    refusal {mildlatch::mirror_check {device nmos}}
} -result {MILDLATCH PARAM | mirror: unknown device, got nmos}

test mirror-check-wrong-kit {a wrong kit fails} -body {
    refusal {mildlatch::mirror_check {kit nokit}}
} -result {MILDLATCH PARAM | mirror: kit must be sky130A, got nokit}

test mirror-check-unknown-key {an unknown parameter fails} -body {
    refusal {mildlatch::mirror_check {colour red}}
} -result {MILDLATCH PARAM | mirror: colour is not a known parameter,\
        got colour red}

test mirror-check-odd-list {a name without a value fails} -body {
    refusal {mildlatch::mirror_check {ratio}}
} -result {MILDLATCH PARAM | mirror: parameters must be name and value\
        pairs, got {ratio}}

test mirror-check-broken-list {text that is not a list fails} -body {
    refusal {mildlatch::mirror_check "ratio \{2"}
} -result "MILDLATCH PARAM | mirror: parameters must be name and value\
        pairs, got {ratio \{2}"

test mirror-ratio-limits {ratio 1 and ratio 16 pass} -body {
    list [dict get [mildlatch::mirror_check {ratio 1}] ratio] \
         [dict get [mildlatch::mirror_check {ratio 16}] ratio]
} -result {1 16}

test mirror-ratio-zero {ratio 0 fails} -body {
    refusal {mildlatch::mirror_check {ratio 0}}
} -result {MILDLATCH PARAM | mirror: ratio must be an integer from 1 to 16,\
        got 0}

test mirror-ratio-seventeen {ratio 17 fails} -body {
    refusal {mildlatch::mirror_check {ratio 17}}
} -result {MILDLATCH PARAM | mirror: ratio must be an integer from 1 to 16,\
        got 17}

test mirror-ratio-negative {ratio -1 fails} -body {
    refusal {mildlatch::mirror_check {ratio -1}}
} -result {MILDLATCH PARAM | mirror: ratio must be an integer from 1 to 16,\
        got -1}

test mirror-ratio-fraction {a fractional ratio fails} -body {
    refusal {mildlatch::mirror_check {ratio 2.0}}
} -result {MILDLATCH PARAM | mirror: ratio must be an integer from 1 to 16,\
        got 2.0}

test mirror-ratio-octal {octal-looking ratio is refused, not read as 8} -body {
    refusal {mildlatch::mirror_check {ratio 010}}
} -result {MILDLATCH PARAM | mirror: ratio must be an integer from 1 to 16,\
        got 010}

test mirror-ratio-garbled {a ratio that is not a number fails} -body {
    refusal {mildlatch::mirror_check {ratio two}}
} -result {MILDLATCH PARAM | mirror: ratio must be an integer from 1 to 16,\
        got two}

test mirror-ratio-empty {an empty ratio fails} -body {
    refusal {mildlatch::mirror_check {ratio {}}}
} -result {MILDLATCH PARAM | mirror: ratio must be an integer from 1 to 16,\
        got ""}

test check-ratio-own-name {CheckRatio names the primitive it is given} -body {
    list [mildlatch::CheckRatio probe 8] [refusal {mildlatch::CheckRatio probe 17}]
} -result {8 {MILDLATCH PARAM | probe: ratio must be an integer from 1 to 16,\
        got 17}}

test mirror-dummies-range {zero and four dummies pass} -body {
    list [dict get [mildlatch::mirror_check {dummies 0}] dummies] \
         [dict get [mildlatch::mirror_check {dummies 4}] dummies]
} -result {0 4}

test mirror-dummies-five {five dummies fail} -body {
    refusal {mildlatch::mirror_check {dummies 5}}
} -result {MILDLATCH PARAM | mirror: dummies must be an integer\
        from 0 to 4, got 5}

test mirror-dummies-negative {minus one dummy fails} -body {
    refusal {mildlatch::mirror_check {dummies -1}}
} -result {MILDLATCH PARAM | mirror: dummies must be an integer\
        from 0 to 4, got -1}

test mirror-w-minimum {w at 0.42 um passes and 0.415 um fails} -body {
    list [dict get [mildlatch::mirror_check {w 0.42}] w] \
         [refusal {mildlatch::mirror_check {w 0.415}}]
} -result {0.42 {MILDLATCH PARAM | mirror: w must be at least 0.42 um\
        for sky130_fd_pr__nfet_01v8, got 0.415}}

test mirror-w-above-maximum {w one grid step above 100 um fails} -body {
    refusal {mildlatch::mirror_check {w 100.005}}
} -result {MILDLATCH PARAM | mirror: w must be at most 100 um, got 100.005}

test mirror-w-negative {a negative w fails} -body {
    refusal {mildlatch::mirror_check {w -1}}
} -result {MILDLATCH PARAM | mirror: w must be above zero, got -1}

test mirror-w-zero {a zero w fails} -body {
    refusal {mildlatch::mirror_check {w 0}}
} -result {MILDLATCH PARAM | mirror: w must be above zero, got 0}

test mirror-w-off-grid {w between grid points fails} -body {
    refusal {mildlatch::mirror_check {w 1.0025}}
} -result {MILDLATCH PARAM | mirror: w must lie on the 0.005 um grid,\
        got 1.0025}

test mirror-w-garbled {w that is not a number fails} -body {
    refusal {mildlatch::mirror_check {w abc}}
} -result {MILDLATCH PARAM | mirror: w must be a number in um, got abc}

test mirror-l-minimum {l at the minimum of the nfet and of the lvt pfet passes} -body {
    list [dict get [mildlatch::mirror_check {l 0.15}] l] \
         [dict get [mildlatch::mirror_check {device pfet_01v8_lvt l 0.35}] l]
} -result {0.15 0.35}

test mirror-l-below-lvt-minimum {l 0.345 fails for the lvt pfet} -body {
    refusal {mildlatch::mirror_check {device pfet_01v8_lvt l 0.345}}
} -result {MILDLATCH PARAM | mirror: l must be at least 0.35 um\
        for sky130_fd_pr__pfet_01v8_lvt, got 0.345}

test mirror-l-off-grid {l between grid points fails} -body {
    refusal {mildlatch::mirror_check {l 0.1525}}
} -result {MILDLATCH PARAM | mirror: l must lie on the 0.005 um grid,\
        got 0.1525}

# ---------------------------------------------------------------------
# Current mirror pattern
# ---------------------------------------------------------------------

# Row built by placing the outputs one at a time, the odd ones left of
# the row and the even ones right of it.
proc alternate_row {ratio} {
    set row R
    for {set output 1} {$output <= $ratio} {incr output} {
        if {$output % 2 == 1} {
            set row O$row
        } else {
            set row ${row}O
        }
    }
    return $row
}

foreach {ratio pattern} {
    1   OR
    2   ORO
    3   OORO
    4   OOROO
    5   OOOROO
    6   OOOROOO
    16  OOOOOOOOROOOOOOOO
} {
    test mirror-pattern-$ratio "ratio $ratio gives $pattern" -body {
        mildlatch::mirror_pattern $ratio
    } -result $pattern
}

test mirror-pattern-alternate {every ratio places its outputs alternately about R} -body {
    set differ {}
    for {set ratio 1} {$ratio <= 16} {incr ratio} {
        if {[mildlatch::mirror_pattern $ratio] ne [alternate_row $ratio]} {
            lappend differ $ratio
        }
    }
    set differ
} -result {}

test mirror-pattern-zero {ratio 0 has no pattern} -body {
    refusal {mildlatch::mirror_pattern 0}
} -result {MILDLATCH PARAM | mirror: ratio must be an integer from 1 to 16,\
        got 0}

test mirror-pattern-seventeen {ratio 17 has no pattern} -body {
    refusal {mildlatch::mirror_pattern 17}
} -result {MILDLATCH PARAM | mirror: ratio must be an integer from 1 to 16,\
        got 17}

# ---------------------------------------------------------------------
# Tile parameters
# ---------------------------------------------------------------------

test tile-defaults {the defaults are a complete dict} -body {
    mildlatch::tile_defaults
} -result {cell {} rows 1 columns 2 mirror none pitch {} names {%p[%i]}\
        common {} kit sky130A}

test tile-check-no-cell {the defaults alone name no cell and fail} -body {
    refusal {mildlatch::tile_check {}}
} -result {MILDLATCH PARAM | tile: cell must name a drawn cell, got ""}

test tile-check-cell-only {a cell name alone takes the other defaults} -body {
    mildlatch::tile_check {cell unit}
} -result {cell unit rows 1 columns 2 mirror none pitch {} names {%p[%i]}\
        common {} kit sky130A}

test tile-check-merge {given parameters replace the defaults} -body {
    mildlatch::tile_check {cell unit rows 3 columns 4 mirror xy pitch {2.5 3.1}
                           names T_%p%r_%c common SUB}
} -result {cell unit rows 3 columns 4 mirror xy pitch {2.5 3.1}\
        names T_%p%r_%c common SUB kit sky130A}

foreach {name cell} {
    digit    1unit
    dash     unit-a
    bracket  {unit[0]}
} {
    test tile-check-cell-$name "a cell name that Magic cannot hold ($cell) fails" -body {
        refusal [list mildlatch::tile_check [list cell $cell]]
    } -result "MILDLATCH PARAM | tile: cell must name a drawn cell, got $cell"
}

test tile-check-wrong-kit {a wrong kit fails} -body {
    refusal {mildlatch::tile_check {cell unit kit nokit}}
} -result {MILDLATCH PARAM | tile: kit must be sky130A, got nokit}

test tile-check-unknown-key {an unknown parameter fails} -body {
    refusal {mildlatch::tile_check {cell unit colour red}}
} -result {MILDLATCH PARAM | tile: colour is not a known parameter,\
        got colour red}

test tile-check-odd-list {a name without a value fails} -body {
    refusal {mildlatch::tile_check {cell}}
} -result {MILDLATCH PARAM | tile: parameters must be name and value\
        pairs, got {cell}}

test tile-check-broken-list {text that is not a list fails} -body {
    refusal {mildlatch::tile_check "cell \{unit"}
} -result "MILDLATCH PARAM | tile: parameters must be name and value\
        pairs, got {cell \{unit}"

test tile-rows-limits {rows 1 and rows 64 pass} -body {
    list [dict get [mildlatch::tile_check {cell unit rows 1}] rows] \
         [dict get [mildlatch::tile_check {cell unit rows 64}] rows]
} -result {1 64}

test tile-rows-zero {rows 0 fails} -body {
    refusal {mildlatch::tile_check {cell unit rows 0}}
} -result {MILDLATCH PARAM | tile: rows must be an integer from 1 to 64,\
        got 0}

test tile-rows-sixty-five {rows 65 fails} -body {
    refusal {mildlatch::tile_check {cell unit rows 65}}
} -result {MILDLATCH PARAM | tile: rows must be an integer from 1 to 64,\
        got 65}

test tile-rows-fraction {a fractional row count fails} -body {
    refusal {mildlatch::tile_check {cell unit rows 2.0}}
} -result {MILDLATCH PARAM | tile: rows must be an integer from 1 to 64,\
        got 2.0}

test tile-rows-empty {an empty row count fails} -body {
    refusal {mildlatch::tile_check {cell unit rows {}}}
} -result {MILDLATCH PARAM | tile: rows must be an integer from 1 to 64,\
        got ""}

test tile-columns-limits {columns 1 and columns 64 pass} -body {
    list [dict get [mildlatch::tile_check {cell unit columns 1}] columns] \
         [dict get [mildlatch::tile_check {cell unit columns 64}] columns]
} -result {1 64}

test tile-columns-zero {columns 0 fails} -body {
    refusal {mildlatch::tile_check {cell unit columns 0}}
} -result {MILDLATCH PARAM | tile: columns must be an integer from 1 to 64,\
        got 0}

test tile-columns-sixty-five {columns 65 fails} -body {
    refusal {mildlatch::tile_check {cell unit columns 65}}
} -result {MILDLATCH PARAM | tile: columns must be an integer from 1 to 64,\
        got 65}

test tile-columns-garbled {a column count that is not a number fails} -body {
    refusal {mildlatch::tile_check {cell unit columns four}}
} -result {MILDLATCH PARAM | tile: columns must be an integer from 1 to 64,\
        got four}

test check-count-own-name {CheckCount names the primitive and the count} -body {
    list [mildlatch::CheckCount probe columns 7] \
         [refusal {mildlatch::CheckCount probe columns 65}]
} -result {7 {MILDLATCH PARAM | probe: columns must be an integer from 1 to 64,\
        got 65}}

test tile-mirror-values {none, x, y and xy pass} -body {
    lmap mirror {none x y xy} {
        dict get [mildlatch::tile_check [list cell unit mirror $mirror]] mirror
    }
} -result {none x y xy}

foreach {name mirror shown} {
    q      q   q
    upper  X   X
    empty  {}  {""}
} {
    test tile-mirror-$name "mirror $shown fails" -body {
        refusal [list mildlatch::tile_check [list cell unit mirror $mirror]]
    } -result "MILDLATCH PARAM | tile: mirror must be one of none, x, y, xy,\
            got $shown"
}

test tile-pitch-accepted {an empty pitch and pitches on the grid pass} -body {
    lmap pitch {{} {2.5 3.1} {0.005 1000}} {
        dict get [mildlatch::tile_check [list cell unit pitch $pitch]] pitch
    }
} -result {{} {2.5 3.1} {0.005 1000}}

foreach {name pitch message} {
    negative-x  {-1 2}        {pitch x must be above zero, got -1}
    negative-y  {2 -1}        {pitch y must be above zero, got -1}
    zero-x      {0 2}         {pitch x must be above zero, got 0}
    zero-y      {2 0}         {pitch y must be above zero, got 0}
    off-grid    {2 3.0025}    {pitch y must lie on the 0.005 um grid, got 3.0025}
    too-large   {1000.005 1}  {pitch x must be at most 1000 um, got 1000.005}
    one-value   {2}           {pitch must be empty or two numbers in um, got {2}}
    three       {2 3 4}       {pitch must be empty or two numbers in um, got {2 3 4}}
    words       {a b}         {pitch x must be a number in um, got a}
    garbled     "2 \{3"       "pitch must be empty or two numbers in um, got {2 \{3}"
} {
    test tile-pitch-$name "pitch {$pitch} fails" -body {
        refusal [list mildlatch::tile_check [list cell unit pitch $pitch]]
    } -result "MILDLATCH PARAM | tile: $message"
}

test tile-names-accepted {patterns with an index, a row and column or a prefix pass} -body {
    lmap names {%p[%i] %p_%r_%c T_%p%i %c_%p_%r} {
        dict get [mildlatch::tile_check [list cell unit names $names]] names
    }
} -result {{%p[%i]} %p_%r_%c T_%p%i %c_%p_%r}

foreach {name names message} {
    no-port      pin%i     {names must hold %p for the port name, got pin%i}
    no-index     %p        {names must hold %i, or %r and %c, got %p}
    row-only     %p_%r     {names must hold %i, or %r and %c, got %p_%r}
    unknown      %p%i%q    {names may hold only %p, %i, %r and %c, got %p%i%q}
    lone-sign    %p%i%     {names may hold only %p, %i, %r and %c, got %p%i%}
    dash         %p-%i     {names must be letters, digits, _, [, ] and the % fields, got %p-%i}
    empty        {}        {names must hold %p for the port name, got ""}
} {
    test tile-names-$name "names $names fail" -body {
        refusal [list mildlatch::tile_check [list cell unit names $names]]
    } -result "MILDLATCH PARAM | tile: $message"
}

test tile-check-common-list {a list of common ports passes} -body {
    dict get [mildlatch::tile_check {cell unit common {SUB D}}] common
} -result {SUB D}

test tile-check-common-garbled {common ports that are not a list fail} -body {
    refusal {mildlatch::tile_check [list cell unit common "SUB \{"]}
} -result "MILDLATCH PARAM | tile: common must be a list of port names,\
        got {SUB \{}"

# ---------------------------------------------------------------------
# Tile orientation and pin names
# ---------------------------------------------------------------------

# Rows 0 to 3 by columns 0 to 3 hold both parities of each.
proc orientation_grid {mirror} {
    lmap row {0 1 2 3} {
        lmap column {0 1 2 3} {mildlatch::tile_orientation $mirror $row $column}
    }
}

foreach {mirror grid} {
    none  {{0 0 0 0}  {0 0 0 0}      {0 0 0 0}  {0 0 0 0}}
    x     {{0 h 0 h}  {0 h 0 h}      {0 h 0 h}  {0 h 0 h}}
    y     {{0 0 0 0}  {v v v v}      {0 0 0 0}  {v v v v}}
    xy    {{0 h 0 h}  {v 180 v 180}  {0 h 0 h}  {v 180 v 180}}
} {
    test orientation-mirror-$mirror "mirror $mirror turns odd columns and rows by its axes" -body {
        orientation_grid $mirror
    } -result [lmap row $grid {list {*}$row}]
}

foreach {name names index row column pin} {
    index      {%p[%i]}       5   1   2   {D[5]}
    large      {%p[%i]}       63  7   7   {D[63]}
    row-column %p_%r_%c       5   1   2   D_1_2
    prefix     T_%p%i         5   1   2   T_D5
    all        %p_%i_%r_%c    5   1   2   D_5_1_2
    repeated   %p%i_%i        5   1   2   D5_5
    column     %c_%p_%r       5   1   2   2_D_1
} {
    test pin-name-$name "names $names give $pin for index $index at row $row column $column" -body {
        mildlatch::tile_name $names D $index $row $column
    } -result $pin
}

test pin-name-joined {%r%c joined gives one name for row 1 column 11 and row 11 column 1} -body {
    list [mildlatch::tile_name %p%r%c D 23 1 11] [mildlatch::tile_name %p%r%c D 133 11 1]
} -result {D111 D111}

cleanupTests
