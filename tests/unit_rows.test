# ---------------------------------------------------------------------
# unit_rows.test    Unit items of the pair and mirror for the router
# ---------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {params diffpair mirror} {
    source [file join $root lib mildlatch $part.tcl]
}

# Letter and left, right and gate nets of each unit of one row
proc nets_of {row} {
    lmap item $row {
        list [dict get $item letter] [dict get $item left] [dict get $item right] [dict get $item gate]
    }
}

# ---------------------------------------------------------------------
# Net map
# ---------------------------------------------------------------------

test net-map-default {a terminal the map does not name keeps its own name} -body {
    mildlatch::net_map mirror {REF OUT S DUMMY} {OUT IOUT}
} -result {REF REF OUT IOUT S S DUMMY DUMMY}

test net-map-unknown {a map key that is no terminal is refused} -body {
    catch {mildlatch::net_map mirror {REF OUT S DUMMY} {D X}} message
    set message
} -result {mirror: unknown terminal D in the net map}

# ---------------------------------------------------------------------
# Mirror rows
# ---------------------------------------------------------------------

test mirror-rows-own-nets {without a map the units keep the terminal names} -body {
    nets_of [lindex [mildlatch::mirror_rows {ratio 2 dummies 1}] 0]
} -result {{D DUMMY DUMMY DUMMY} {O S OUT REF} {R S REF REF} {O OUT S REF} {D DUMMY DUMMY DUMMY}}

test mirror-rows-mapped {a map renames every terminal, the mirrored side included} -body {
    nets_of [lindex [mildlatch::mirror_rows {ratio 1 dummies 1} \
                         {REF BIAS OUT TAIL S VSS DUMMY VSS}] 0]
} -result {{D VSS VSS VSS} {O VSS TAIL BIAS} {R BIAS VSS BIAS} {D VSS VSS VSS}}

test mirror-rows-prefix {unit names start with the prefix} -body {
    lmap item [lindex [mildlatch::mirror_rows {ratio 1 dummies 0} {} MB] 0] {dict get $item name}
} -result {MB0_0 MB0_1}

test mirror-rows-unknown {a map key that is no mirror terminal is refused} -body {
    catch {mildlatch::mirror_rows {ratio 1} {GA X}} message
    set message
} -result {mirror: unknown terminal GA in the net map}

test mirror-rows-refused {a bad parameter is refused before any item is made} -body {
    catch {mildlatch::mirror_rows {ratio 0}} message
    set message
} -result {mirror: ratio must be an integer from 1 to 16, got 0}

# ---------------------------------------------------------------------
# Pair rows
# ---------------------------------------------------------------------

test diffpair-rows-mapped {the pair's map still renames its terminals} -body {
    nets_of [lindex [mildlatch::diffpair_rows {device nfet_01v8 w 0.42 l 0.15 fingers 2 dummies 0} \
                         {DA X GA INP SA T DB Y GB INN SB T}] 0]
} -result {{A T X INP} {B T Y INN} {B Y T INN} {A X T INP}}

test diffpair-rows-unknown {a map key that is no pair terminal is refused} -body {
    catch {mildlatch::diffpair_rows {} {REF X}} message
    set message
} -result {diffpair: unknown terminal REF in the net map}

cleanupTests
