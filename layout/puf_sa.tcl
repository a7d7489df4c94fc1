# ---------------------------------------------------------------------
# puf_sa.tcl    Layout of the puf_sa sense amplifier
# ---------------------------------------------------------------------


# ---------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------

set ring_margin   0.20
set ring_width    0.43
set well_gap      0.30

set nfet          sky130_fd_pr__nfet_01v8
set pfet_hvt      sky130_fd_pr__pfet_01v8_hvt

load puf_sa
units internal

# ---------------------------------------------------------------------
# Matched pairs
# ---------------------------------------------------------------------

set input_pair [mildlatch::diffpair puf_sa_input_pair {
    device sky130_fd_pr__pfet_01v8      w 2  l 0.6  fingers 4  rows 1  dummies 1
}]
set latch_p [mildlatch::diffpair puf_sa_latch_p {
    device sky130_fd_pr__pfet_01v8_lvt  w 1  l 0.5  fingers 2  rows 1  dummies 1
}]
set latch_n [mildlatch::diffpair puf_sa_latch_n {
    device sky130_fd_pr__nfet_01v8      w 1  l 0.5  fingers 2  rows 1  dummies 1
}]

proc macro {name cell nets} {
    dict create kind macro name $name cell $cell \
        bbox [mildlatch::cell_bbox $cell] nets $nets
}

proc unit {name device w l left right gate} {
    dict create kind unit name $name device $device w $w l $l \
        left $left right $right gate $gate
}

# ---------------------------------------------------------------------
# Rows, bottom first
# ---------------------------------------------------------------------

# Resets, SAE inverter pull-down, hold latch and buffer pull-downs
set row_nmos [list \
    [unit MRB   $nfet 0.42 0.15  BL    VSS   RST ] \
    [unit MRBB  $nfet 0.42 0.15  VSS   BLB   RST ] \
    [unit MR1   $nfet 0.42 0.15  DA    VSS   SAEB] \
    [unit MR3   $nfet 0.42 0.15  LA    VSS   SAEB] \
    [unit MR4   $nfet 0.42 0.15  VSS   LB    SAEB] \
    [unit MR2   $nfet 0.42 0.15  VSS   DB    SAEB] \
    [unit MISN  $nfet 0.42 0.5   SAEB  VSS   SAE ] \
    [unit MSN1  $nfet 0.42 0.5   HQB   VSS   LB  ] \
    [unit MSN2  $nfet 0.42 0.5   VSS   HQB   HQ  ] \
    [unit MBN   $nfet 0.42 0.5   Q     VSS   HQB ] \
    [unit MRN1  $nfet 0.42 0.5   HQ    VSS   LA  ] \
    [unit MRN2  $nfet 0.42 0.5   VSS   HQ    HQB ]]

set row_latch_n [list [macro latch_n $latch_n {
    DA LA  GA LB  SA VSS  DB LB  GB LA  SB VSS  DUMMY VSS
}]]

set row_latch_p [list [macro latch_p $latch_p {
    DA LA  GA LB  SA DA  DB LB  GB LA  SB DB  DUMMY VDD
}]]

set row_input [list [macro input_pair $input_pair {
    DA DA  GA BL  SA TAIL  DB DB  GB BLB  SB TAIL  DUMMY VDD
}]]

# Tail switch, SAE inverter pull-up, hold latch and buffer pull-ups
set row_pmos [list \
    [unit MT0   $pfet_hvt 2    0.5   VDD   TAIL  SAEB] \
    [unit MT1   $pfet_hvt 2    0.5   TAIL  VDD   SAEB] \
    [unit MT2   $pfet_hvt 2    0.5   VDD   TAIL  SAEB] \
    [unit MT3   $pfet_hvt 2    0.5   TAIL  VDD   SAEB] \
    [unit MISP  $pfet_hvt 0.84 0.35  SAEB  VDD   SAE ] \
    [unit MSP1  $pfet_hvt 1.68 0.35  VDD   NS    LB  ] \
    [unit MSP2  $pfet_hvt 1.68 0.35  NS    HQB   HQ  ] \
    [unit MBP   $pfet_hvt 0.84 0.35  Q     VDD   HQB ] \
    [unit MRP1  $pfet_hvt 1.68 0.35  VDD   NR    LA  ] \
    [unit MRP2  $pfet_hvt 1.68 0.35  NR    HQ    HQB ]]

# ---------------------------------------------------------------------
# Placement and routing
# ---------------------------------------------------------------------

set ring_offset [mildlatch::iu [expr {$ring_margin + $ring_width / 2.0}]]
set between [expr {2 * $ring_margin + 2 * $ring_width + $well_gap + 0.18}]

set routed [mildlatch::route_rows \
    [list $row_nmos $row_latch_n $row_latch_p $row_input $row_pmos] \
    [dict create x0 0 y0 0 columns 1 center 1 \
         rail_nets {VDD VSS} rail_offset $ring_offset \
         rail_rows {VSS {0 1} VDD {2 3 4}} \
         keep {BL BLB RST SAE Q} gaps [dict create 2 $between]]]

lassign [dict get $routed extent] x1 y1 x2 y2
set bounds [dict get $routed bounds]
set nmos_top [lindex $bounds 1 1]
set pmos_bottom [lindex $bounds 2 0]

# ---------------------------------------------------------------------
# Guard rings
# ---------------------------------------------------------------------

proc snap_um {units} {
    expr {round([mildlatch::um $units] / 0.005) * 0.005}
}

set left  [snap_um [expr {$x1 - [mildlatch::iu $ring_margin]}]]
set right [snap_um [expr {$x2 + [mildlatch::iu $ring_margin]}]]

set nmos_ring [mildlatch::guardring puf_sa_ring_nmos [dict create type p width $ring_width \
    box [list $left [snap_um [expr {$y1 - [mildlatch::iu $ring_margin]}]] \
              $right [snap_um [expr {$nmos_top + [mildlatch::iu $ring_margin]}]]]] VSS]
set pmos_ring [mildlatch::guardring puf_sa_ring_pmos [dict create type n width $ring_width \
    box [list $left [snap_um [expr {$pmos_bottom - [mildlatch::iu $ring_margin]}]] \
              $right [snap_um [expr {$y2 + [mildlatch::iu $ring_margin]}]]]] VDD]
mildlatch::place $nmos_ring ring_nmos 0 0
mildlatch::place $pmos_ring ring_pmos 0 0

# ---------------------------------------------------------------------
# Ports and probe labels
# ---------------------------------------------------------------------

set sites [dict get $routed sites]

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
