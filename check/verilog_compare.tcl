#!/usr/bin/env tclsh
# ---------------------------------------------------------------------
# verilog_compare.tcl    Bank model read against the transistor-level array
# ---------------------------------------------------------------------

package require Tcl 8.6

namespace eval compare {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable size      16
    variable period    35.0
    variable limit     1.507
    variable corner    tt
    variable seconds   120
    variable number    {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable usage     {usage: tclsh verilog_compare.tcl [options] RUN_LOG

Runs the bitline pattern of the model array through the bank model in
iverilog with the array bench's timing, and compares each Q with the
transistor-level read in RUN_LOG, the run.log of the array bench.

  -verilog FOLDER   folder of puf_sa.v and puf_sa_bank.v (verilog/)
  -map FILE         expected bit map of the model array
                    (model/puf_array16.map)
  -limit NS         largest difference between a model Q edge and the
                    transistor-level edge (1.507)
  -decision NS      decision time given to the bank model; by default
                    the model keeps its own
  -corner NAME      corner that RUN_LOG must be from (tt)
  -work FOLDER      folder for the testbench and the simulation; by
                    default a temporary one, removed afterwards
  -iverilog PATH    Icarus Verilog compiler (iverilog)
  -vvp PATH         Icarus Verilog runtime (vvp)

The model and the transistor read agree when every Q at every strobe
holds the same bit, and each Q edge of the model has an edge of the
transistor-level Q in the same row and direction within the limit. The
hold latch starts in an arbitrary state, so the first bit of a column
may come with or without a transistor-level edge.

The limit is the decision time at tt with SAE rising 1.0 ns from 10% to
90%, 1.507 ns, the larger of the decision bench's two figures at tt with
sae_ramp = 1.25n (1.459 ns at -40 C, 1.507 ns at 125 C, puf_sa sign-off
configuration). The array bench drives SAE with a 0.1 ns edge, which only
brings its Q edges earlier. A sense amplifier that meets the limit has
each Q edge between SAE and SAE + 1.507 ns, and the model puts the edge at
SAE + 1.507 ns, so the two lie within 1.507 ns of each other. An edge
earlier than SAE or later than twice the decision time fails, and so
does a model edge in the wrong read.

Exit status 0 when everything agrees, 1 on any difference or on an
input or tool that cannot be used, 2 on a wrong command line.}
}

# ---------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------

proc compare::Fail {message} {
    return -code error -errorcode {COMPARE INPUT} $message
}

proc compare::read_text {file_name what} {
    if {![file isfile $file_name]} {
        Fail "no $what at $file_name"
    }
    if {[catch {open $file_name r} channel]} {
        Fail "cannot read $what $file_name: $channel"
    }
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc compare::write_text {file_name text} {
    set channel [open $file_name w]
    try {
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# ---------------------------------------------------------------------
# Expected bits
# ---------------------------------------------------------------------

# Returns the rows of the map, each a list of bits by column.
proc compare::read_map {file_name} {
    variable size

    set rows {}
    set number 0
    foreach line [split [read_text $file_name "bit map"] \n] {
        incr number
        set line [string trimright $line \r]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp "^\[01\]{$size}\$" $line]} {
            Fail "$file_name line $number is not a row of $size bits: $line"
        }
        lappend rows [split $line {}]
    }
    if {[llength $rows] != $size} {
        Fail "$file_name holds [llength $rows] rows of bits, not $size"
    }
    return $rows
}

# ---------------------------------------------------------------------
# Transistor-level read
# ---------------------------------------------------------------------

# Returns a dict of the read words by row and of the edges, each a list
# of row, column, direction and time in ns.
proc compare::read_log {file_name corner} {
    variable size
    variable period
    variable number

    set words  [dict create]
    set edges  {}
    set title  ""
    set line_number 0
    foreach line [split [read_text $file_name "run.log"] \n] {
        incr line_number
        set line [string trimright $line \r]
        set where "$file_name line $line_number"

        # Corner
        if {$title eq "" && [regexp {^Circuit:\s*\*\s*run at ([^,\s]+),} $line -> name]} {
            set title $name
            continue
        }

        # Read words
        if {[regexp {^read_row} $line]} {
            if {![regexp {^read_row([0-9]+) = (\S+)$} $line -> row word]
                    || ![regexp $number $word]} {
                Fail "$where is not a read_row word: $line"
            }
            set row [scan $row %d]
            if {$row >= $size} {
                Fail "$where names row $row of a $size-row array"
            }
            if {$word != round($word) || $word < 0 || $word >= 2 ** $size} {
                Fail "$where gives $word, not a word of $size bits"
            }
            if {[dict exists $words $row]} {
                Fail "$where gives read_row$row a second time"
            }
            dict set words $row [expr {wide(round($word))}]
            continue
        }

        # Edges
        if {[regexp {^q_edge} $line]} {
            if {![regexp {^q_edge row ([0-9]+) column ([0-9]+) (rise|fall) (\S+) ns$} \
                    $line -> row column direction time]
                    || ![regexp $number $time]} {
                Fail "$where is not a q_edge line: $line"
            }
            set row    [scan $row %d]
            set column [scan $column %d]
            if {$row >= $size || $column >= $size} {
                Fail "$where names row $row, column $column of a $size x $size array"
            }
            if {int(floor($time / $period)) != $row} {
                Fail "$where puts an edge at $time ns in row $row"
            }
            lappend edges [list $row $column $direction [expr {double($time)}]]
        }
    }

    if {$title eq ""} {
        Fail "$file_name names no corner in its circuit title"
    }
    if {$title ne $corner} {
        Fail "$file_name is a run at $title, not at $corner"
    }
    for {set row 0} {$row < $size} {incr row} {
        if {![dict exists $words $row]} {
            Fail "$file_name gives no read_row$row"
        }
    }
    if {[llength $edges] == 0} {
        Fail "$file_name holds no q_edge line, so its bench prints no Q edges"
    }
    dict create words $words edges $edges
}

# ---------------------------------------------------------------------
# Testbench
# ---------------------------------------------------------------------

# Every change of the stimulus sits at the 50% point of the array bench's
# 0.1 ns edges: the word line rises at 0.05 ns into the read, RST falls
# at 5.05 ns, SAE rises at 25.05 ns, and SAE, RST and the word line turn
# back at 30.05 ns. Q is strobed at 30 ns, as the bench strobes it.
proc compare::testbench {rows decision} {
    variable size
    variable period

    set patterns {}
    set row 0
    foreach bits $rows {
        lappend patterns [format "        pattern\[%2d\] = %d'b%s;" \
                $row $size [join [lreverse $bits] {}]]
        incr row
    }

    set override ""
    if {$decision ne ""} {
        set override " #(.DECISION_TIME ($decision))"
    }

    string map [list @PERIOD@ $period @OVERRIDE@ $override \
            @PATTERNS@ [join $patterns \n]] {// ---------------------------------------------------------------------
// verilog_compare_tb.v    Array read timing on the bank model
// ---------------------------------------------------------------------

`timescale 1ns/1ps

module verilog_compare_tb;

    supply1          VDD;
    supply0          VSS;
    reg  [15:0]      BL       = 16'h0000;
    reg  [15:0]      BLB      = 16'h0000;
    reg              RST      = 1'b1;
    reg              SAE      = 1'b0;
    wire [15:0]      Q;
    reg  [15:0]      previous = 16'bx;
    reg  [15:0]      pattern [0:15];
    integer          row;
    integer          column;
    integer          changed;

    puf_sa_bank@OVERRIDE@ bank (
        .BL  (BL),
        .BLB (BLB),
        .RST (RST),
        .SAE (SAE),
        .Q   (Q),
        .VDD (VDD),
        .VSS (VSS)
    );

    // Edges
    always @(Q) begin
        for (changed = 0; changed < 16; changed = changed + 1)
            if (Q[changed] !== previous[changed])
                $display("q_model row %0d column %0d from %b to %b %0.3f ns",
                         $rtoi($realtime / @PERIOD@), changed,
                         previous[changed], Q[changed], $realtime);
        previous = Q;
    end

    // Reads
    initial begin
@PATTERNS@

        for (row = 0; row < 16; row = row + 1) begin
            #0.05  BL  = pattern[row];
                   BLB = ~pattern[row];
            #5     RST = 1'b0;
            #20    SAE = 1'b1;
            #4.95  for (column = 0; column < 16; column = column + 1)
                       $display("q_strobe row %0d column %0d %b", row, column, Q[column]);
            #0.05  SAE = 1'b0;
                   RST = 1'b1;
                   BL  = 16'h0000;
                   BLB = 16'h0000;
            #4.95  ;
        end

        #25 $display("q_done");
        $finish(0);
    end

endmodule
}
}

# ---------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------

# A tool's text goes out line by line, and the verdict gives its first
# line, so the verdict stays the last line of the output.
proc compare::Tool_fail {tool what output} {
    set lines {}
    foreach line [split [string trim $output] \n] {
        puts "[format %-13s [file tail $tool]] $line"
        lappend lines $line
    }
    Fail "[file tail $tool] $what: [lindex $lines 0]"
}

# Runs a command and returns its output. A run that exits non-zero or is
# killed fails with what it printed.
proc compare::run {tool arguments} {
    variable seconds

    set command [list $tool {*}$arguments]
    if {[auto_execok timeout] ne ""} {
        set command [list timeout $seconds {*}$command]
    }
    set failed [catch {exec {*}$command 2>@1} output options]
    if {$failed} {
        regsub {\nchild process exited abnormally$} $output "" output
        set code [lindex [dict get $options -errorcode] 0]
        set status [lindex [dict get $options -errorcode] 2]
        if {$code eq "CHILDSTATUS" && $status == 124} {
            Fail "[file tail $tool] did not finish within $seconds s"
        }
        Tool_fail $tool failed $output
    }
    return $output
}

proc compare::simulate {verilog work rows decision iverilog vvp} {
    foreach tool [list $iverilog $vvp] {
        if {[auto_execok $tool] eq ""} {
            Fail "cannot run $tool: not found"
        }
    }
    set sources {}
    foreach name {puf_sa_bank.v puf_sa.v} {
        set path [file join $verilog $name]
        if {![file isfile $path]} {
            Fail "no model at $path"
        }
        lappend sources $path
    }

    set bench [file join $work verilog_compare_tb.v]
    set image [file join $work verilog_compare.vvp]
    write_text $bench [testbench $rows $decision]

    # Warnings
    # The model must compile without a warning, so any text from the
    # compiler fails the comparison.
    set output [run $iverilog [list -Wall -g2005 -o $image $bench {*}$sources]]
    if {[string trim $output] ne ""} {
        Tool_fail $iverilog warned $output
    }
    run $vvp [list -n $image]
}

# Returns a dict of the strobed bits by {row column}, and the model's
# edges, each a list of row, column, old value, new value and time.
proc compare::read_model {output} {
    variable size
    variable number

    set bits  [dict create]
    set edges {}
    set done  0
    foreach line [split $output \n] {
        set line [string trimright $line \r]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^q_strobe row ([0-9]+) column ([0-9]+) ([01xz])$} $line -> row column bit]} {
            dict set bits [list $row $column] $bit
        } elseif {[regexp {^q_model row ([0-9]+) column ([0-9]+) from ([01xz]) to ([01xz]) (\S+) ns$} \
                $line -> row column old new time] && [regexp $number $time]} {
            lappend edges [list $row $column $old $new [expr {double($time)}]]
        } elseif {$line eq "q_done"} {
            set done 1
        } else {
            Fail "the model simulation printed \"$line\""
        }
    }
    if {!$done} {
        Fail "the model simulation stopped before the end of the reads"
    }
    if {[dict size $bits] != $size * $size} {
        Fail "the model simulation strobed [dict size $bits] bits, not [expr {$size * $size}]"
    }
    dict create bits $bits edges $edges
}

# ---------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------

# Returns a dict of the problems found, the count of equal bits, and the
# largest edge difference with the edge where it occurs.
proc compare::compare {model transistor limit} {
    variable size

    set problems {}

    # Bits at the strobes
    set equal 0
    for {set row 0} {$row < $size} {incr row} {
        set word [dict get $transistor words $row]
        for {set column 0} {$column < $size} {incr column} {
            set read  [expr {($word >> $column) & 1}]
            set bit  [dict get $model bits [list $row $column]]
            if {$bit eq $read} {
                incr equal
            } else {
                lappend problems "row $row column $column: model Q $bit, transistor Q $read"
            }
        }
    }

    # Edges by column, in time order
    set worst  -1.0
    set where  ""
    for {set column 0} {$column < $size} {incr column} {
        set found {}
        foreach edge [dict get $transistor edges] {
            if {[lindex $edge 1] == $column} {
                lappend found $edge
            }
        }
        set found [lsort -real -index 3 $found]

        set events {}
        foreach edge [dict get $model edges] {
            if {[lindex $edge 1] == $column} {
                lappend events $edge
            }
        }
        set events [lsort -real -index 4 $events]

        foreach event $events {
            lassign $event row - old new time
            if {$new ni {0 1}} {
                lappend problems "row $row column $column: model Q goes to $new at $time ns"
                continue
            }

            # Earliest unpaired edge of the same read
            set direction [expr {$new ? "rise" : "fall"}]
            set index [lsearch -integer -index 0 $found $row]
            set next {}
            if {$index >= 0} {
                set next [lindex $found $index]
            }
            set matches [expr {$index >= 0 && [lindex $next 2] eq $direction}]

            # A first bit may find the hold latch already holding it.
            if {$old ni {0 1}} {
                if {!$matches} {
                    continue
                }
            } elseif {!$matches} {
                lappend problems "row $row column $column: model Q $direction at $time ns\
                        has no transistor-level edge"
                continue
            }

            set found [lreplace $found $index $index]
            set difference [expr {abs($time - [lindex $next 3])}]
            if {$difference > $worst} {
                set worst $difference
                set where "row $row column $column $direction"
            }
            if {$difference > $limit} {
                lappend problems [format "row %d column %d: model Q %s at %s ns,\
                        transistor-level at %s ns, %.3f ns apart" \
                        $row $column $direction $time [lindex $next 3] $difference]
            }
        }
        foreach edge $found {
            lassign $edge row - direction time
            lappend problems "row $row column $column: transistor-level Q $direction\
                    at $time ns has no model edge"
        }
    }

    dict create problems $problems equal $equal worst $worst where $where
}

# ---------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------

proc compare::main {arguments} {
    variable root
    variable usage
    variable size
    variable limit
    variable corner
    variable number

    set options [dict create -verilog [file join $root verilog] \
            -map [file join $root model puf_array16.map] -limit $limit \
            -decision "" -corner $corner -work "" -iverilog iverilog -vvp vvp]
    while {[llength $arguments] > 1} {
        set arguments [lassign $arguments name value]
        if {![dict exists $options $name]} {
            puts stderr $usage
            return 2
        }
        dict set options $name $value
    }
    if {[llength $arguments] != 1 || [string match -* [lindex $arguments 0]]} {
        puts stderr $usage
        return 2
    }
    foreach name {-limit -decision} {
        set value [dict get $options $name]
        if {($name eq "-limit" || $value ne "")
                && (![regexp $number $value] || $value <= 0)} {
            puts stderr "verilog compare: $name must be a positive number of ns"
            return 2
        }
    }
    set log [lindex $arguments 0]

    set work [dict get $options -work]
    set scratch [expr {$work eq ""}]
    if {$scratch} {
        set base /tmp
        if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
            set base $::env(TMPDIR)
        }
        set work [file join $base verilog_compare_[pid]_[clock clicks]]
    }

    try {
        file mkdir $work
        set rows [read_map [dict get $options -map]]
        set transistor [read_log $log [dict get $options -corner]]
        set model [read_model [simulate [dict get $options -verilog] $work $rows \
                [dict get $options -decision] [dict get $options -iverilog] \
                [dict get $options -vvp]]]
        set result [compare $model $transistor [dict get $options -limit]]
    } on error {message} {
        puts "verilog compare: FAIL $message"
        return 1
    } finally {
        if {$scratch} {
            file delete -force $work
        }
    }

    # Summary
    set bits [expr {$size * $size}]
    set edges [llength [dict get $transistor edges]]
    puts "bits equal    [dict get $result equal] of $bits"
    if {[dict get $result worst] >= 0} {
        puts [format "edges         %d transistor-level, worst difference %.3f ns at %s,\
                limit %s ns" $edges [dict get $result worst] [dict get $result where] \
                [dict get $options -limit]]
    } else {
        puts "edges         $edges transistor-level, none matched"
    }

    set problems [dict get $result problems]
    if {[llength $problems] > 0} {
        foreach problem $problems {
            puts "mismatch      $problem"
        }
        if {[llength $problems] == 1} {
            puts "verilog compare: FAIL [lindex $problems 0]"
        } else {
            puts "verilog compare: FAIL [llength $problems] mismatches, first\
                    [lindex $problems 0]"
        }
        return 1
    }
    puts "verilog compare: PASS"
    return 0
}

# Sourced by its tests, the script runs only when it is the program itself.
if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [compare::main $::argv]
}
