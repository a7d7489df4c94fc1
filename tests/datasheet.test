# ---------------------------------------------------------------------
# datasheet.test    Specification table and comparison of datasheet.py
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::datasheet_cases {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable cases   [file join $root tests cases datasheet]
    variable design  [file join $cases design]
    variable script  [file join $root doc datasheet.py]
    variable runs    0
    variable base    /tmp
}

if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set ::datasheet_cases::base $::env(TMPDIR)
}

# ---------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------

proc ::datasheet_cases::folder {} {
    variable runs
    variable base
    incr runs
    set folder [file join $base datasheet_[pid]_${runs}_[clock clicks]]
    file mkdir $folder
    return $folder
}

proc ::datasheet_cases::slurp {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::datasheet_cases::spit {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    return $path
}

# Runs the script. Returns its exit status and its last line.
proc ::datasheet_cases::run {args} {
    variable script
    set status 0
    if {[catch {exec python3 $script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status [lindex [split $output \n] end]
}

# Same, but returns the whole output.
proc ::datasheet_cases::output {args} {
    variable script
    catch {exec python3 $script {*}$args 2>@1} output
    regsub {\nchild process exited abnormally$} $output "" output
    return $output
}

# A run folder with these two files, an empty text leaving a file out
proc ::datasheet_cases::spec {values table} {
    set folder [folder]
    if {$values ne ""} {
        spit [file join $folder values.csv] $values
    }
    if {$table ne ""} {
        spit [file join $folder table.md] $table
    }
    return $folder
}

# A copy of the committed fixture with string map edits
proc ::datasheet_cases::edited {values_map table_map} {
    variable cases
    spec [string map $values_map [slurp [file join $cases values.csv]]] \
         [string map $table_map [slurp [file join $cases table.md]]]
}

# The table of one row. Each line is row,where,value,unit and the table
# line is given whole.
proc ::datasheet_cases::one_row {lines table_line} {
    set values "row,where,value,unit,netlist\n"
    foreach line $lines {
        append values $line ",layout\n"
    }
    set table "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
    append table "|---|---|---|---|---|---|---|---|\n" $table_line "\n"
    spec $values $table
}

# Worst, its place, least, its place, greatest and its place of a row
proc ::datasheet_cases::picked {folder name} {
    variable design
    set output [file join $folder spec_table.rst]
    set result [run table $folder $output --design $design]
    if {[lindex $result 0] != 0} {
        return $result
    }
    set lines [split [slurp $output] \n]
    set start [lsearch -exact $lines "   * - $name"]
    if {$start < 0} {
        return "no row $name"
    }
    set cells {}
    foreach line [lrange $lines [expr {$start + 2}] [expr {$start + 7}]] {
        lappend cells [string trim [string range $line 6 end]]
    }
    return $cells
}

proc ::datasheet_cases::heading_digest {path} {
    regexp {design digest ([0-9a-f]{64})} [slurp $path] -> digest
    return $digest
}

# A datasheet that holds this text between the markers
proc ::datasheet_cases::datasheet {block} {
    set text "1 Specification\n\nThe rows are given in the table below.\n\n"
    append text ".. begin specification table\n\n" $block "\n.. end specification table\n\n"
    append text "2 Ports\n"
    spit [file join [folder] datasheet.rst] $text
}

proc ::datasheet_cases::expected {} {
    variable cases
    file join $cases expected_table.rst
}

# ---------------------------------------------------------------------
# Table of the committed fixture
# ---------------------------------------------------------------------

test table-expected {the fixture gives the committed table} -body {
    set output [file join [::datasheet_cases::folder] spec_table.rst]
    set status [::datasheet_cases::run table $::datasheet_cases::cases $output \
            --design $::datasheet_cases::design]
    list $status [expr {[::datasheet_cases::slurp $output] eq
                        [::datasheet_cases::slurp [::datasheet_cases::expected]]}]
} -result {{0 {datasheet: 8 rows from tests/cases/datasheet written to *}} 1} -match glob

test table-heading {the heading names the configuration, run folder and digest} -body {
    lindex [split [::datasheet_cases::slurp [::datasheet_cases::expected]] \n] 0
} -match regexp -result {^\.\. list-table:: Specification rows of signoff/puf_sa\.toml, run folder tests/cases/datasheet, design digest [0-9a-f]{64}$}

test table-digest-by-hand {the digest is sha256sum of the sorted sources piped to sha256sum} -body {
    set files {layout/puf_sa.tcl lib/mildlatch.tcl lib/mildlatch/rows.tcl model/puf_array16.map
               model/sbd_cell.spice xschem/puf_sa.sch xschem/puf_sa.sym}
    set by_hand [exec sh -c {cd "$1" && shift && sha256sum "$@" | sha256sum} sh \
            $::datasheet_cases::design {*}$files]
    expr {[lindex $by_hand 0] eq [::datasheet_cases::heading_digest [::datasheet_cases::expected]]}
} -result 1

test table-digest-lef {a change to the LEF writer leaves the digest alone} -body {
    set copy [file join [::datasheet_cases::folder] design]
    file copy $::datasheet_cases::design $copy
    ::datasheet_cases::spit [file join $copy layout lef.tcl] "# another LEF writer\n"
    set output [file join [::datasheet_cases::folder] spec_table.rst]
    ::datasheet_cases::run table $::datasheet_cases::cases $output --design $copy
    expr {[::datasheet_cases::heading_digest $output] eq
          [::datasheet_cases::heading_digest [::datasheet_cases::expected]]}
} -result 1

test table-digest-layout {a change to a layout script moves the digest} -body {
    set copy [file join [::datasheet_cases::folder] design]
    file copy $::datasheet_cases::design $copy
    ::datasheet_cases::spit [file join $copy layout puf_sa.tcl] "# another layout\n"
    set output [file join [::datasheet_cases::folder] spec_table.rst]
    ::datasheet_cases::run table $::datasheet_cases::cases $output --design $copy
    expr {[::datasheet_cases::heading_digest $output] eq
          [::datasheet_cases::heading_digest [::datasheet_cases::expected]]}
} -result 0

test table-digest-missing-group {a design folder without model sources fails} -body {
    set copy [file join [::datasheet_cases::folder] design]
    file copy $::datasheet_cases::design $copy
    file delete -force [file join $copy model]
    ::datasheet_cases::run table $::datasheet_cases::cases \
            [file join [::datasheet_cases::folder] spec_table.rst] --design $copy
} -match glob -result {1 {datasheet: FAIL no design source matches model/\*.spice in *}}

# ---------------------------------------------------------------------
# Worst, least and greatest
# ---------------------------------------------------------------------

test worst-max-ascending {a max row takes the greatest, given last} -body {
    ::datasheet_cases::picked [::datasheet_cases::one_row \
            {decision_time,tt,1.5,ns decision_time,ss,2.5,ns} \
            {| d | at most 3 | 2.5 | ns | ss | 1.5 | 2.5 | met |}] decision_time
} -result {2.5 ss 1.5 tt 2.5 ss}

test worst-max-descending {a max row takes the greatest, given first} -body {
    ::datasheet_cases::picked [::datasheet_cases::one_row \
            {decision_time,ss,2.5,ns decision_time,tt,1.5,ns} \
            {| d | at most 3 | 2.5 | ns | ss | 1.5 | 2.5 | met |}] decision_time
} -result {2.5 ss 1.5 tt 2.5 ss}

test worst-min-ascending {a min row takes the least, given first} -body {
    ::datasheet_cases::picked [::datasheet_cases::one_row \
            {read_margin,ss,22.25,mV read_margin,tt,35.5,mV} \
            {| m | at least 20 | 22.25 | mV | ss | 22.25 | 35.5 | met |}] read_margin
} -result {22.25 ss 22.25 ss 35.5 tt}

test worst-min-descending {a min row takes the least, given last} -body {
    ::datasheet_cases::picked [::datasheet_cases::one_row \
            {read_margin,tt,35.5,mV read_margin,ss,22.25,mV} \
            {| m | at least 20 | 22.25 | mV | ss | 22.25 | 35.5 | met |}] read_margin
} -result {22.25 ss 22.25 ss 35.5 tt}

test worst-window-low {a window takes the value nearest its lower edge, in both orders} -body {
    list [::datasheet_cases::picked [::datasheet_cases::one_row \
            {supply,ss,1.61,V supply,ff,1.93,V} \
            {| s | at least 1.6, at most 1.95 | 1.61 | V | ss | 1.61 | 1.93 | met |}] supply] \
         [::datasheet_cases::picked [::datasheet_cases::one_row \
            {supply,ff,1.93,V supply,ss,1.61,V} \
            {| s | at least 1.6, at most 1.95 | 1.61 | V | ss | 1.61 | 1.93 | met |}] supply]
} -result {{1.61 ss 1.61 ss 1.93 ff} {1.61 ss 1.61 ss 1.93 ff}}

test worst-window-high {a window takes the value nearest its upper edge, in both orders} -body {
    list [::datasheet_cases::picked [::datasheet_cases::one_row \
            {supply,ss,1.64,V supply,ff,1.94,V} \
            {| s | at least 1.6, at most 1.95 | 1.94 | V | ff | 1.64 | 1.94 | met |}] supply] \
         [::datasheet_cases::picked [::datasheet_cases::one_row \
            {supply,ff,1.94,V supply,ss,1.64,V} \
            {| s | at least 1.6, at most 1.95 | 1.94 | V | ff | 1.64 | 1.94 | met |}] supply]
} -result {{1.94 ff 1.64 ss 1.94 ff} {1.94 ff 1.64 ss 1.94 ff}}

test worst-low-and-high {a row with a low and a high line a corner takes the one nearer its edge} -body {
    ::datasheet_cases::picked [::datasheet_cases::one_row \
            {{offset_3sigma,"tt, 3sigma of 40 samples",-20.5,mV}
             {offset_3sigma,"tt, 3sigma of 40 samples",17.25,mV}
             {offset_3sigma,"ss, 3sigma of 40 samples",-16.5,mV}
             {offset_3sigma,"ss, 3sigma of 40 samples",19.875,mV}} \
            {| o | at least -24, at most 24 | -20.5 | mV | tt, 3sigma of 40 samples | -20.5 | 19.875 | met |}] offset_3sigma
} -result {-20.5 {tt, 3sigma of 40 samples} -20.5 {tt, 3sigma of 40 samples} 19.875 {ss, 3sigma of 40 samples}}

test worst-past-max {a value just past a max limit is the worst and keeps its status} -body {
    set folder [::datasheet_cases::one_row \
            {decision_time,tt,2.9999,ns decision_time,ss,3.0001,ns} \
            {| d | at most 3 | 3.0001 | ns | ss | 2.9999 | 3.0001 | missed |}]
    list [::datasheet_cases::picked $folder decision_time] \
         [string match "*- 3.0001\n*- missed\n" [::datasheet_cases::slurp [file join $folder spec_table.rst]]]
} -result {{3.0001 ss 2.9999 tt 3.0001 ss} 1}

test worst-past-min {a value just past a min limit is the worst} -body {
    ::datasheet_cases::picked [::datasheet_cases::one_row \
            {read_margin,tt,20.001,mV read_margin,ss,19.999,mV} \
            {| m | at least 20 | 19.999 | mV | ss | 19.999 | 20.001 | missed |}] read_margin
} -result {19.999 ss 19.999 ss 20.001 tt}

test worst-no-limit {a row without a limit has no worst} -body {
    ::datasheet_cases::picked [::datasheet_cases::one_row \
            {energy_per_bit,tt,691.8,fJ energy_per_bit,ff,791.9,fJ} \
            {| e | no limit | 691.8 | fJ | tt | 691.8 | 791.9 | measured (stretch) |}] energy_per_bit
} -result {{} {} 691.8 tt 791.9 ff}

# ---------------------------------------------------------------------
# Cross-check against table.md
# ---------------------------------------------------------------------

test check-worst-differs {a worst that table.md gives otherwise fails} -body {
    ::datasheet_cases::picked [::datasheet_cases::one_row \
            {decision_time,tt,1.5,ns decision_time,ss,2.5,ns} \
            {| d | at most 3 | 1.5 | ns | tt | 1.5 | 2.5 | met |}] decision_time
} -match glob -result {1 {datasheet: FAIL *table.md line 3: the worst of row decision_time is 2.5 at ss in values.csv, and 1.5 at tt in table.md}}

test check-place-differs {a worst at another place in table.md fails} -body {
    lindex [::datasheet_cases::run table \
            [::datasheet_cases::edited {} {{2.2083 | ns | ss temp=-40} {2.2083 | ns | ss temp=125}}] \
            [file join [::datasheet_cases::folder] out.rst] --design $::datasheet_cases::design] 0
} -result 1

test check-spread-differs {a least that table.md gives otherwise fails} -body {
    ::datasheet_cases::run table [::datasheet_cases::edited {} {{| 22.25 | 35.5 |} {| 22.25 | 35.6 |}}] \
            [file join [::datasheet_cases::folder] out.rst] --design $::datasheet_cases::design
} -match glob -result {1 {datasheet: FAIL *line 6: row read_margin runs from 22.25 to 35.5 in values.csv, and from 22.25 to 35.6 in table.md}}

test check-unit-differs {a unit that table.md gives otherwise fails} -body {
    ::datasheet_cases::run table [::datasheet_cases::edited {} {{| um2 |} {| mm2 |}}] \
            [file join [::datasheet_cases::folder] out.rst] --design $::datasheet_cases::design
} -match glob -result {1 {datasheet: FAIL *row area is in 'um2' in values.csv and in 'mm2' in table.md}}

test check-no-limit-foreign {a no-limit worst that values.csv does not hold fails} -body {
    ::datasheet_cases::run table [::datasheet_cases::edited {} {{| 691.81 | fJ | tt |} {| 691.81 | fJ | ff |}}] \
            [file join [::datasheet_cases::folder] out.rst] --design $::datasheet_cases::design
} -match glob -result {1 {datasheet: FAIL *table.md gives row energy_per_bit 691.81 at ff, which values.csv does not hold}}

test check-row-count {a measured row in table.md without lines in values.csv fails} -body {
    ::datasheet_cases::run table [::datasheet_cases::edited {} {
        {| at most 0 |  |  |  |  |  | not measured |} {| at most 0 | 0 |  | tt | 0 | 0 | met |}
    }] [file join [::datasheet_cases::folder] out.rst] --design $::datasheet_cases::design
} -match glob -result {1 {datasheet: FAIL *table.md gives values for 8 rows and values.csv for 7}}

# ---------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------

test input-no-values {a missing values.csv fails} -body {
    ::datasheet_cases::run table [::datasheet_cases::spec {} \
            [::datasheet_cases::slurp [file join $::datasheet_cases::cases table.md]]] \
            [file join [::datasheet_cases::folder] out.rst] --design $::datasheet_cases::design
} -match glob -result {1 {datasheet: FAIL *values.csv does not exist or is not a file}}

test input-no-table {a missing table.md fails} -body {
    ::datasheet_cases::run table [::datasheet_cases::spec \
            [::datasheet_cases::slurp [file join $::datasheet_cases::cases values.csv]] {}] \
            [file join [::datasheet_cases::folder] out.rst] --design $::datasheet_cases::design
} -match glob -result {1 {datasheet: FAIL *table.md does not exist or is not a file}}

test input-no-folder {a missing run folder fails} -body {
    ::datasheet_cases::run table [file join [::datasheet_cases::folder] spec] \
            [file join [::datasheet_cases::folder] out.rst] --design $::datasheet_cases::design
} -match glob -result {1 {datasheet: FAIL *spec does not exist or is not a folder}}

test input-values-column {values.csv without its unit column fails} -body {
    set values [regsub -all -line {,[^,]*,layout$} \
            [::datasheet_cases::slurp [file join $::datasheet_cases::cases values.csv]] {,layout}]
    set values [string map {row,where,value,unit,netlist row,where,value,netlist} $values]
    ::datasheet_cases::run table [::datasheet_cases::spec $values \
            [::datasheet_cases::slurp [file join $::datasheet_cases::cases table.md]]] \
            [file join [::datasheet_cases::folder] out.rst] --design $::datasheet_cases::design
} -match glob -result {1 {datasheet: FAIL *values.csv does not open with the header row,where,value,unit,netlist}}

test input-values-short-line {a line of values.csv with a field missing fails} -body {
    ::datasheet_cases::run table [::datasheet_cases::edited {read_margin,ss,22.25,mV, read_margin,ss,22.25,} {}] \
            [file join [::datasheet_cases::folder] out.rst] --design $::datasheet_cases::design
} -match glob -result {1 {datasheet: FAIL *values.csv line 13 has 4 fields, not 5}}

test input-table-column {table.md without its Status column fails} -body {
    set table [regsub -all -line {\| [^|]* \|$} \
            [::datasheet_cases::slurp [file join $::datasheet_cases::cases table.md]] {|}]
    ::datasheet_cases::run table [::datasheet_cases::spec \
            [::datasheet_cases::slurp [file join $::datasheet_cases::cases values.csv]] $table] \
            [file join [::datasheet_cases::folder] out.rst] --design $::datasheet_cases::design
} -match glob -result {1 {datasheet: FAIL *table.md does not open with the columns Row, Limit, Worst, Unit, Where, Least, Greatest, Status}}

test input-table-short-line {a line of table.md with a cell missing fails} -body {
    ::datasheet_cases::run table [::datasheet_cases::edited {} {{| mV | ss | 22.25 | 35.5 |} {| mV | ss | 22.25 |}}] \
            [file join [::datasheet_cases::folder] out.rst] --design $::datasheet_cases::design
} -match glob -result {1 {datasheet: FAIL *table.md line 6 does not hold 8 columns}}

test input-garbled-value {a garbled number in values.csv fails} -body {
    ::datasheet_cases::run table [::datasheet_cases::edited {2.208306 2.2o8306} {}] \
            [file join [::datasheet_cases::folder] out.rst] --design $::datasheet_cases::design
} -match glob -result {1 {datasheet: FAIL *values.csv line 10: '2.2o8306' is not a number}}

test input-nan-value {a value that is not finite fails} -body {
    ::datasheet_cases::run table [::datasheet_cases::edited {2.208306 nan} {}] \
            [file join [::datasheet_cases::folder] out.rst] --design $::datasheet_cases::design
} -match glob -result {1 {datasheet: FAIL *values.csv line 10: 'nan' is not a number}}

test input-garbled-worst {a garbled number in table.md fails} -body {
    ::datasheet_cases::run table [::datasheet_cases::edited {} {{| 2.2083 | ns |} {| 2.2o83 | ns |}}] \
            [file join [::datasheet_cases::folder] out.rst] --design $::datasheet_cases::design
} -match glob -result {1 {datasheet: FAIL *table.md line 5, Worst: '2.2o83' is not a number}}

test input-garbled-limit {a limit that cannot be read fails} -body {
    ::datasheet_cases::run table [::datasheet_cases::edited {} {{at most 400} {below 400}}] \
            [file join [::datasheet_cases::folder] out.rst] --design $::datasheet_cases::design
} -match glob -result {1 {datasheet: FAIL *table.md line 8: the limit 'below 400' cannot be read}}

test input-open-quote {a line of values.csv with an unclosed quote fails} -body {
    ::datasheet_cases::run table [::datasheet_cases::edited {{"ss, 3sigma of 40 samples",-16.5} {"ss, 3sigma of 40 samples,-16.5}} {}] \
            [file join [::datasheet_cases::folder] out.rst] --design $::datasheet_cases::design
} -match glob -result {1 {datasheet: FAIL *values.csv cannot be read: *}}

test input-split-row {a row given in two places of values.csv fails} -body {
    ::datasheet_cases::run table [::datasheet_cases::edited {{decision_time,ss temp=-40,} {x,ss temp=-40,}} {}] \
            [file join [::datasheet_cases::folder] out.rst] --design $::datasheet_cases::design
} -match glob -result {1 {datasheet: FAIL *values.csv line 11: row decision_time is given in two places}}

# ---------------------------------------------------------------------
# Comparison with the datasheet
# ---------------------------------------------------------------------

test compare-equal {an equal table passes} -body {
    set table [::datasheet_cases::slurp [::datasheet_cases::expected]]
    ::datasheet_cases::run compare [::datasheet_cases::expected] [::datasheet_cases::datasheet $table]
} -match glob -result {0 {datasheet: the specification table of * equals *expected_table.rst}}

test compare-trailing-blanks {trailing blanks in the datasheet pass} -body {
    set table [regsub -all -line {$} [::datasheet_cases::slurp [::datasheet_cases::expected]] {  }]
    lindex [::datasheet_cases::run compare [::datasheet_cases::expected] [::datasheet_cases::datasheet $table]] 0
} -result 0

test compare-changed {a figure two units apart fails and is shown as a diff} -body {
    set table [string map {{- 2.2083} {- 2.2085}} [::datasheet_cases::slurp [::datasheet_cases::expected]]]
    set output [::datasheet_cases::output compare [::datasheet_cases::expected] [::datasheet_cases::datasheet $table]]
    list [lindex [::datasheet_cases::run compare [::datasheet_cases::expected] [::datasheet_cases::datasheet $table]] 0] \
         [regexp -line {^-     - 2\.2085$} $output] [regexp -line {^\+     - 2\.2083$} $output] \
         [lindex [split $output \n] end]
} -match glob -result {1 1 1 {datasheet: the specification table of * differs from *expected_table.rst}}

test compare-one-unit-above {a committed figure one unit above passes} -body {
    set table [string map {{- 2.2083} {- 2.2084}} [::datasheet_cases::slurp [::datasheet_cases::expected]]]
    ::datasheet_cases::run compare [::datasheet_cases::expected] [::datasheet_cases::datasheet $table]
} -match glob -result {0 {datasheet: the specification table of * equals *expected_table.rst but for 2 figures one unit apart in the last decimal}}

test compare-one-unit-below {a committed figure one unit below passes} -body {
    set table [string map {{- 2.2083} {- 2.2082}} [::datasheet_cases::slurp [::datasheet_cases::expected]]]
    ::datasheet_cases::run compare [::datasheet_cases::expected] [::datasheet_cases::datasheet $table]
} -match glob -result {0 {datasheet: the specification table of * equals *expected_table.rst but for 2 figures one unit apart in the last decimal}}

test compare-finer-decimal {the finer of two written figures sets the unit} -body {
    set table [string map {{- 2.2083} {- 2.20845}} [::datasheet_cases::slurp [::datasheet_cases::expected]]]
    lindex [::datasheet_cases::run compare [::datasheet_cases::expected] [::datasheet_cases::datasheet $table]] 0
} -result 1

test compare-finer-decimal-inside {a figure one unit of the finer decimal apart passes} -body {
    set table [string map {{- 22.25} {- 22.251}} [::datasheet_cases::slurp [::datasheet_cases::expected]]]
    lindex [::datasheet_cases::run compare [::datasheet_cases::expected] [::datasheet_cases::datasheet $table]] 0
} -result 0

test compare-changed-place {a changed place fails} -body {
    set table [string map {{- ss temp=-40} {- ff temp=-40}} [::datasheet_cases::slurp [::datasheet_cases::expected]]]
    lindex [::datasheet_cases::run compare [::datasheet_cases::expected] [::datasheet_cases::datasheet $table]] 0
} -result 1

test compare-changed-digest {a design digest one digit apart fails} -body {
    set text  [::datasheet_cases::slurp [::datasheet_cases::expected]]
    regexp {design digest ([0-9a-f]+)} $text -> digest
    set first [string index $digest 0]
    set other [expr {$first eq "0" ? "1" : "0"}]
    set table [string map [list "design digest $digest" "design digest $other[string range $digest 1 end]"] $text]
    lindex [::datasheet_cases::run compare [::datasheet_cases::expected] [::datasheet_cases::datasheet $table]] 0
} -result 1

test compare-figure-for-blank {a figure where the table has none fails} -body {
    set text  [::datasheet_cases::slurp [::datasheet_cases::expected]]
    set table [regsub -line {^(   \* - scan-chain bits shifted out wrong\n     - at most 0\n)     -$} $text {\1     - 0}]
    list [expr {$table ne $text}] \
         [lindex [::datasheet_cases::run compare [::datasheet_cases::expected] [::datasheet_cases::datasheet $table]] 0]
} -result {1 1}

test compare-extra-line {an extra line fails} -body {
    set table [string map {{- 2.2083} "- 2.2083\n     - 2.2083"} [::datasheet_cases::slurp [::datasheet_cases::expected]]]
    lindex [::datasheet_cases::run compare [::datasheet_cases::expected] [::datasheet_cases::datasheet $table]] 0
} -result 1

test compare-no-begin {a datasheet without the begin marker fails} -body {
    set path [::datasheet_cases::datasheet [::datasheet_cases::slurp [::datasheet_cases::expected]]]
    ::datasheet_cases::spit $path [string map {{.. begin specification table} {}} [::datasheet_cases::slurp $path]]
    ::datasheet_cases::run compare [::datasheet_cases::expected] $path
} -match glob -result {1 {datasheet: FAIL *datasheet.rst holds the line '.. begin specification table' 0 times, not once}}

test compare-no-end {a datasheet without the end marker fails} -body {
    set path [::datasheet_cases::datasheet [::datasheet_cases::slurp [::datasheet_cases::expected]]]
    ::datasheet_cases::spit $path [string map {{.. end specification table} {}} [::datasheet_cases::slurp $path]]
    ::datasheet_cases::run compare [::datasheet_cases::expected] $path
} -match glob -result {1 {datasheet: FAIL *datasheet.rst holds the line '.. end specification table' 0 times, not once}}

test compare-end-first {markers in the wrong order fail} -body {
    set path [::datasheet_cases::datasheet [::datasheet_cases::slurp [::datasheet_cases::expected]]]
    ::datasheet_cases::spit $path [string map {
        {.. begin specification table} {.. end specification table}
        {.. end specification table} {.. begin specification table}
    } [::datasheet_cases::slurp $path]]
    ::datasheet_cases::run compare [::datasheet_cases::expected] $path
} -match glob -result {1 {datasheet: FAIL *datasheet.rst closes the specification table before it opens it}}

test compare-no-datasheet {a missing datasheet fails} -body {
    ::datasheet_cases::run compare [::datasheet_cases::expected] [file join [::datasheet_cases::folder] datasheet.rst]
} -match glob -result {1 {datasheet: FAIL *datasheet.rst does not exist or is not a file}}

test compare-no-generated {a missing generated table fails} -body {
    set path [::datasheet_cases::datasheet [::datasheet_cases::slurp [::datasheet_cases::expected]]]
    ::datasheet_cases::run compare [file join [::datasheet_cases::folder] spec_table.rst] $path
} -match glob -result {1 {datasheet: FAIL *spec_table.rst does not exist or is not a file}}

test usage {no mode gives the usage and exit 2} -body {
    lindex [::datasheet_cases::run] 0
} -result 2

file delete -force {*}[glob -nocomplain -directory $::datasheet_cases::base datasheet_[pid]_*]

cleanupTests
