# ---------------------------------------------------------------------
# puf_sa.tcl    Layout of the puf_sa sense amplifier
# ---------------------------------------------------------------------

# A line mirror cannot hold a cross-coupled pair: LA must reach the
# gates on the LB side, so it would cross the axis at the very point
# where its image LB crosses.  The block is therefore drawn as one half
# and the same half turned by 180 degrees about the centre of the latch.
# The turned half carries side B of every pair, so each pair net is the
# exact point image of its partner, with no crossing between them.

# ---------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------

set ring_margin   0.12
set band_margin   0.15
set ring_width    0.43
set well_gap      0.00
set centre_gap    0.15
set strap_half    0.20

set nfet          sky130_fd_pr__nfet_01v8
set pfet_hvt      sky130_fd_pr__pfet_01v8_hvt
set pfet_lvt      sky130_fd_pr__pfet_01v8_lvt

# ---------------------------------------------------------------------
# Rows of the half, from the centre line outward
# ---------------------------------------------------------------------

proc unit {name device w l left right gate} {
    dict create kind unit name $name device $device w $w l $l \
        left $left right $right gate $gate
}

# Input pair in ABBA order between two units of the tail switch; the
# turned half adds the BAAB row below the centre line.  The dummies are
# tied to TAIL, so that VDD reaches this row only at its ends.
set input_row [concat \
    [list [unit MTA   $pfet_hvt 3    0.35  VDD   TAIL  SAEB]] \
    [lindex [mildlatch::diffpair_rows {
        device pfet_01v8  w 3  l 0.25  fingers 2  rows 1  dummies 1
    } {DA DA  GA BL  SA TAIL  DB DB  GB BLB  SB TAIL  DUMMY TAIL} MI] 0] \
    [list [unit MTB   $pfet_hvt 3    0.35  TAIL  VDD   SAEB]]]

# Latch PMOS M3 (M4 in the turned half), SAE inverter, NOR2 stack and
# output buffer.  M3 needs no dummies, since the turned half gives M4
# the same neighbours.  Each NOR2 PMOS is two parallel units of half
# width, which keeps the row low.  The turned buffer is driven by HQ
# and balances the load of the hold latch; its output is left open.
set pmos_row [list \
    [unit M3A   $pfet_lvt 1.5  0.35  DA    LA    LB  ] \
    [unit M3B   $pfet_lvt 1.5  0.35  LA    DA    LB  ] \
    [unit MRP1A $pfet_hvt 2    0.15  VDD   NR    LA  ] \
    [unit MRP1B $pfet_hvt 2    0.15  NR    VDD   LA  ] \
    [unit MRP2A $pfet_hvt 1.25 0.18  NR    HQ    HQB ] \
    [unit MRP2B $pfet_hvt 1.25 0.18  HQ    NR    HQB ] \
    [unit MISP  $pfet_hvt 1    0.25  SAEB  VDD   SAE ] \
    [unit MBP   $pfet_hvt 2    0.25  VDD   Q     HQB ]]

# Resets, latch NMOS M5 (M6 in the turned half) and the NMOS of the
# SAE inverter, NOR2 and buffer
set nmos_row [list \
    [unit MRN2  $nfet     1    0.15  HQ    VSS   HQB ] \
    [unit MRN1  $nfet     1    0.15  VSS   HQ    LA  ] \
    [unit MR3   $nfet     0.42 0.15  LA    VSS   SAEB] \
    [unit MRB   $nfet     0.42 0.15  BL    VSS   RST ] \
    [unit MR1   $nfet     0.42 0.15  DA    VSS   SAEB] \
    [unit MISN  $nfet     1    0.18  SAEB  VSS   SAE ] \
    [unit M5A   $nfet     1    0.25  VSS   LA    LB  ] \
    [unit M5B   $nfet     1    0.25  LA    VSS   LB  ] \
    [unit MBN   $nfet     1    0.15  Q     VSS   HQB ]]

# ---------------------------------------------------------------------
# Half cell
# ---------------------------------------------------------------------

load puf_sa_half
units internal

set ring_offset [mildlatch::iu [expr {$ring_margin + $ring_width / 2.0}]]
set between [expr {2 * $band_margin + 2 * $ring_width + $well_gap + 0.18}]

set routed [mildlatch::route_rows [list $input_row $pmos_row $nmos_row] \
    [dict create x0 0 y0 0 columns 1 center 1 \
         mirror {BL BLB DA DB LA LB HQ HQB} \
         reach {BL BLB DA DB LA LB HQ HQB TAIL SAEB SAE RST} \
         rail_nets {VDD VSS} rail_offset $ring_offset \
         rail_rows {VDD {0 1} VSS {2}} ties {VDD 0} \
         keep {Q} gaps [dict create 0 $centre_gap 2 $between]]]

set axis2 [dict get $routed axis2]
lassign [dict get $routed extent] x1 y1 x2 y2
set bounds [dict get $routed bounds]
set pmos_top    [lindex $bounds 1 1]
set nmos_bottom [lindex $bounds 2 0]
set nmos_top    [lindex $bounds 2 1]
set sites [dict get $routed sites]

# ---------------------------------------------------------------------
# Both halves
# ---------------------------------------------------------------------

load puf_sa
units internal
mildlatch::place puf_sa_half half_a 0 0
mildlatch::place puf_sa_half half_b $axis2 0 180

# ---------------------------------------------------------------------
# Guard rings
# ---------------------------------------------------------------------

proc snap_um {units} {
    expr {round([mildlatch::um $units] / 0.005) * 0.005}
}

set margin [mildlatch::iu $ring_margin]
set band   [mildlatch::iu $band_margin]
set left   [snap_um [expr {$x1 - $margin}]]
set right  [snap_um [expr {$x2 + $margin}]]

# The n-well ring encloses the PMOS rows of both halves; the turned copy
# of the p ring encloses the NMOS row of the turned half.
set pmos_ring [mildlatch::guardring puf_sa_ring_pmos [dict create type n width $ring_width \
    box [list $left [snap_um [expr {-$pmos_top - $band}]] \
              $right [snap_um [expr {$pmos_top + $band}]]]] VDD]
set nmos_ring [mildlatch::guardring puf_sa_ring_nmos [dict create type p width $ring_width \
    box [list $left [snap_um [expr {$nmos_bottom - $band}]] \
              $right [snap_um [expr {$nmos_top + $band}]]]] VSS]
mildlatch::place $pmos_ring ring_pmos 0 0
mildlatch::place $nmos_ring ring_nmos_a 0 0
mildlatch::place $nmos_ring ring_nmos_b $axis2 0 180

# ---------------------------------------------------------------------
# Substrate strap
# ---------------------------------------------------------------------

# Both p rings tap the substrate, but only metal joins them for LVS: a
# metal4 strap on the axis runs over the whole block between the centre
# lines of the far sides of the two rings.
set ring_far [expr {[mildlatch::iu [snap_um [expr {$nmos_top + $band}]]] \
                        + [mildlatch::iu [expr {$ring_width / 2.0}]]}]
if {$axis2 % 2 != 0} {
    error "puf_sa: the centre line falls between grid points"
}
set axis [expr {$axis2 / 2}]
foreach y [list $ring_far [expr {-$ring_far}]] {
    mildlatch::via1 $axis $y
    mildlatch::via2 $axis $y
    mildlatch::via3 $axis $y
}
set strap [mildlatch::iu $strap_half]
mildlatch::rect metal4 [expr {$axis - $strap}] [expr {-$ring_far - $strap}] \
    [expr {$axis + $strap}] [expr {$ring_far + $strap}]

# ---------------------------------------------------------------------
# Ports and probe labels
# ---------------------------------------------------------------------

proc best_site {sites net} {
    foreach layer {metal3 metal2} {
        foreach site [dict get $sites $net] {
            if {[lindex $site 0] eq $layer} {
                return $site
            }
        }
    }
    error "puf_sa: no metal site for net $net"
}

set index 1
foreach port {BL BLB RST SAE Q} {
    mildlatch::top_port $port [best_site $sites $port] $index
    incr index
}
mildlatch::top_port VDD [lindex [mildlatch::port_sites $pmos_ring VDD] 0] $index
incr index
mildlatch::top_port VSS [lindex [mildlatch::port_sites $nmos_ring VSS] 0] $index

foreach net {DA DB LA LB} {
    mildlatch::top_label $net [best_site $sites $net]
}

mildlatch::write_cell puf_sa [file join build gds]
