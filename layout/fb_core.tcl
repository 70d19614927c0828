# fb_core, the Brokaw core of Flaband, drawn in Magic from the kit's own cells

# unit counts, as in xschem/gen_fb_core.py
set R2_UNITS 10
set R1A_SERIES 2
set R1A_PARALLEL 4
set SEGMENT_UNITS {2 4 8 16}
set R3_UNITS 20
set R4_UNITS 96
set CC_UNITS 11
set MP1_UNITS 8
set RES_DUMMIES 1
set MIRROR_DUMMIES 1

# device sizes
set RES_W 1
set RES_L 12
set PMOS_W 0.6
set PMOS_L 2.4
set CAP_SIZE 30

# pitches and offsets of the kit's cells, in um
set RES_PITCH 1.48              ;# the generator's strip pitch at w = 1 um
set HBT_PITCH_X 6.7             ;# outline of the kit's cell, so neighbours abut
set HBT_PITCH_Y 7.11
set HBT_CORNER {3.28 3.26}      ;# emitter centre from the corner Magic places at
set PMOS_PITCH 3.44             ;# pSD of neighbours abuts and ThickGateOx merges
set PMOS_CORNER {2.16 0.825}
set CAP_PITCH 32.0              ;# 0.8 um between Metal5 plates, clear of M5.f (0.6 um)
set CAP_HALF 15.6
set CAP_TOP_HALF 14.8

# floorplan: HBT column at X0, the middle of the resistor row, mirror at the bottom edge
set YQ 42.3
set Y_RES_MIN 76.17
set Y_MIRROR 5.3
set Y_TAP 2.3
set Y_MG_BUS 3.3
set Y_VREF_STRAP 16.6
set Y_C2 21.5
set CAP_INNER 25.5

set TOP fb_core
set PDK_ROOT $::env(PDK_ROOT)
if {[info exists ::env(FB_CORE_GDS)]} {
    set OUT $::env(FB_CORE_GDS)
} else {
    set OUT fb_core.gds
}

drc off
snap internal
gds readonly true
gds read $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load $TOP -silent

# drawing helpers

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc place_at {x y} {
    box [um $x] [um $y] [um $x] [um $y]
}

# Via stack from metal `low` to metal `high` (6 is TopMetal1). Pads go down first,
# so the via types painted after them keep their cuts.
proc stack {x y low high} {
    for {set metal $low} {$metal <= $high} {incr metal} {
        switch $metal {
            5 {pad metal5 $x $y 0.9 0.9}
            6 {pad metal6 $x $y 1.64 1.64}
            default {pad metal$metal $x $y 0.4 0.4}
        }
    }
    for {set metal $low} {$metal < $high} {incr metal} {
        if {$metal == 5} {
            pad via5 $x $y 0.62 0.62
        } else {
            pad via$metal $x $y 0.2 0.2
        }
    }
}

proc port_label {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# --------------------------------------------------------------------------
# Resistor plan

# Every resistor is built from one rppd unit in one row of strips. Each resistor is
# split in two halves placed mirror-wise about the centre, so all share one centroid.
# R4 and R3, which set VREF / B, take the outer places. R2, R1a and the segments sit
# near the centre, above the HBT array.
set elements [list \
    [list R4 series $R4_UNITS VSS BDIV top] \
    [list R3 series $R3_UNITS VREF BDIV top] \
    [list R2 series $R2_UNITS E2 E bottom] \
    [list R1A series $R1A_SERIES E r1a_$R1A_SERIES bottom] \
    [list R1AP parallel $R1A_PARALLEL r1a_$R1A_SERIES T3 bottom] \
    [list RS8 parallel [lindex $SEGMENT_UNITS 0] T3 T2 top] \
    [list RS4 parallel [lindex $SEGMENT_UNITS 1] T2 T1 bottom] \
    [list RS2 parallel [lindex $SEGMENT_UNITS 2] T1 T0 top] \
    [list RS1 parallel [lindex $SEGMENT_UNITS 3] T0 VSS bottom]]

proc other {side} { expr {$side eq "top" ? "bottom" : "top"} }

# nets on the top and bottom heads of unit `unit` (from 1) of an element
proc unit_nets {element unit} {
    lassign $element name kind count from to side
    set low $from
    set high $to
    if {$kind eq "series"} {
        if {$unit > 1} {set low ${name}_[expr {$unit - 1}]}
        if {$unit < $count} {set high ${name}_$unit}
        # series units alternate, so each joins the next at the same end
        if {$unit % 2 == 0} {set side [other $side]}
    }
    if {$side eq "top"} {return [list $low $high]}
    return [list $high $low]
}

set strips {}
for {set index 0} {$index < $RES_DUMMIES} {incr index} {lappend strips {VSS VSS}}
foreach element $elements {
    set count [lindex $element 2]
    for {set unit 1} {$unit <= $count / 2} {incr unit} {lappend strips [unit_nets $element $unit]}
}
foreach element [lreverse $elements] {
    set count [lindex $element 2]
    for {set unit [expr {$count / 2 + 1}]} {$unit <= $count} {incr unit} {lappend strips [unit_nets $element $unit]}
}
for {set index 0} {$index < $RES_DUMMIES} {incr index} {lappend strips {VSS VSS}}
set strip_count [llength $strips]

# the row sets the cell's width, so its left end is put at x = 0
set res_half [expr {0.5 + 0.56 + $RES_PITCH * ($strip_count - 1) / 2.0}]
set X0 [expr {$res_half + 0.18}]

# --------------------------------------------------------------------------
# HBT array

# Q1 sits at the centre of a 3 x 3 block with the eight Q2 units around it, so both
# share one centroid. A ring of dummies keeps every unit's surroundings alike.
proc hbt_x {col} { expr {$::X0 + ($col - 2) * $::HBT_PITCH_X} }
proc hbt_y {row} { expr {$::YQ + ($row - 2) * $::HBT_PITCH_Y} }

set q2_count 0
set dummy_count 0
for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 5} {incr col} {
        place_at [expr {[hbt_x $col] - [lindex $HBT_CORNER 0]}] [expr {[hbt_y $row] - [lindex $HBT_CORNER 1]}]
        getcell npn13G2
        if {$row == 2 && $col == 2} {
            identify Q1
        } elseif {$row >= 1 && $row <= 3 && $col >= 1 && $col <= 3} {
            identify Q2_[incr q2_count]
        } else {
            identify QD_[incr dummy_count]
        }
    }
}

# substrate ring (VSS) around the array
set hbt_left [expr {[hbt_x 0] - 3.35 - 1.2}]
set hbt_right [expr {[hbt_x 4] + 3.35 + 1.2}]
set hbt_bottom [expr {[hbt_y 0] - 3.33 - 1.2}]
set hbt_top [expr {[hbt_y 4] + 3.78 + 1.2}]
box [um $hbt_left] [um $hbt_bottom] [um $hbt_right] [um $hbt_top]
sg13g2::subconn_guard_draw

# dummies: B, E and C shorted in Metal1 and tied to the ring
for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 5} {incr col} {
        if {$row >= 1 && $row <= 3 && $col >= 1 && $col <= 3} continue
        set x [hbt_x $col]
        set y [hbt_y $row]
        rect metal1 [expr {$x - 0.35}] [expr {$y - 1.26}] [expr {$x + 0.35}] [expr {$y + 1.25}]
        if {$row == 0} {
            rect metal1 [expr {$x - 0.35}] [expr {$y - 1.26}] [expr {$x + 0.35}] $hbt_bottom
        } elseif {$row == 4} {
            rect metal1 [expr {$x - 0.35}] [expr {$y + 1.25}] [expr {$x + 0.35}] $hbt_top
        } elseif {$col == 0} {
            rect metal1 $hbt_left [expr {$y + 1.01}] [expr {$x - 0.9}] [expr {$y + 1.25}]
        } else {
            rect metal1 [expr {$x + 0.9}] [expr {$y + 1.01}] $hbt_right [expr {$y + 1.25}]
        }
    }
}

# bases joined along each active row, collectors along the rows without Q1
for {set row 1} {$row <= 3} {incr row} {
    set y [hbt_y $row]
    rect metal1 [expr {[hbt_x 1] - 0.9}] [expr {$y - 1.26}] [expr {[hbt_x 3] + 0.9}] [expr {$y - 1.02}]
    if {$row != 2} {
        rect metal1 [expr {[hbt_x 1] - 0.9}] [expr {$y + 1.01}] [expr {[hbt_x 3] + 0.9}] [expr {$y + 1.25}]
    }
}

# Metal1 strip up to a Metal3 trunk at a base or collector strip. The Metal2 pad is
# widened to reach the minimum area without coming closer to the emitter plate.
proc strip_via {x y} {
    pad metal2 $x $y 0.75 0.2
    pad via1 $x $y 0.2 0.2
    pad via2 $x $y 0.2 0.2
}

# trunks in Metal3 over columns 1 and 3: base (one side only), emitter E2, collector C2
set b_trunk [expr {[hbt_x 1] - 0.6}]
set y_b_jog [expr {$hbt_top + 1.0}]
for {set row 1} {$row <= 3} {incr row} {
    strip_via $b_trunk [expr {[hbt_y $row] - 1.14}]
}
rect metal3 [expr {$b_trunk - 0.15}] [expr {[hbt_y 1] - 1.3}] [expr {$b_trunk + 0.15}] [expr {$y_b_jog + 0.15}]

foreach col {1 3} {
    set x [hbt_x $col]
    set c_trunk [expr {$x + 0.6}]
    for {set row 1} {$row <= 3} {incr row} {
        strip_via [expr {$x + 0.6}] [expr {[hbt_y $row] + 1.13}]
        pad via2 $x [hbt_y $row] 0.2 0.2
    }
    rect metal3 [expr {$x - 0.18}] [expr {[hbt_y 1] - 0.3}] [expr {$x + 0.18}] [expr {[hbt_y 3] + 0.3}]
    rect metal3 [expr {$c_trunk - 0.15}] [expr {[hbt_y 3] + 1.3}] [expr {$c_trunk + 0.15}] [expr {$Y_C2 - 0.15}]
}

# E2 rows 1 and 3 in Metal4, which also climb to the resistor array
foreach row {1 3} {
    set y [hbt_y $row]
    rect metal4 [expr {[hbt_x 1] - 0.2}] [expr {$y - 0.2}] [expr {[hbt_x 3] + 0.2}] [expr {$y + 0.2}]
    foreach col {1 2 3} {
        if {$col == 2} {stack [hbt_x $col] $y 2 4} else {pad via3 [hbt_x $col] $y 0.2 0.2}
    }
}

# Q1: emitter out to the right in Metal4, collector out to the left
set x_e [hbt_x 4]
stack $X0 $YQ 2 4
rect metal4 [expr {$X0 - 0.2}] [expr {$YQ - 0.2}] [expr {$x_e + 0.15}] [expr {$YQ + 0.2}]

set x_c1 [expr {$X0 - $CAP_INNER + 2.0}]
set y_c1 [expr {$YQ + 1.13}]
strip_via [expr {$X0 + 0.6}] $y_c1
pad metal3 [expr {$X0 + 0.6}] $y_c1 0.75 0.2
pad metal4 [expr {$X0 + 0.6}] $y_c1 0.75 0.3
pad via3 [expr {$X0 + 0.6}] $y_c1 0.2 0.2
rect metal4 [expr {$x_c1 - 0.15}] [expr {$y_c1 - 0.15}] [expr {$X0 + 0.95}] [expr {$y_c1 + 0.15}]
rect metal4 [expr {$x_c1 - 0.15}] 0 [expr {$x_c1 + 0.15}] [expr {$y_c1 + 0.15}]
port_label C1 metal4 $x_c1 0.2

# C2 joins below the array and runs down beside the mirror
set x_c2 [expr {$X0 + $CAP_INNER - 2.0}]
foreach col {1 3} {
    set x [expr {[hbt_x $col] + 0.6}]
    pad metal3 $x $Y_C2 0.3 0.4
    pad via2 $x $Y_C2 0.2 0.2
}
rect metal2 [expr {[hbt_x 1] + 0.4}] [expr {$Y_C2 - 0.2}] [expr {$x_c2 + 0.15}] [expr {$Y_C2 + 0.2}]
rect metal2 [expr {$x_c2 - 0.15}] 0 [expr {$x_c2 + 0.15}] [expr {$Y_C2 + 0.2}]
port_label C2 metal2 $x_c2 0.2

# base trunk leaves the top of the array towards its port
set x_b [expr {$b_trunk - 3.2}]
rect metal3 [expr {$x_b - 0.2}] [expr {$y_b_jog - 0.15}] [expr {$b_trunk + 0.15}] [expr {$y_b_jog + 0.15}]
pad via3 $x_b $y_b_jog 0.2 0.2

# --------------------------------------------------------------------------
# PMOS mirror

# One row in one N-well, MP2 in the middle with four MP1 units on each side, so the
# mirror ratio keeps its centroid. The end dummies are off (gate, source, drain at VDDA).
# Gates are contacted below the channels and the drains are taken out above them, so MG
# and VREF leave the row on opposite sides.
set mirror_count [expr {$MP1_UNITS + 1 + 2 * $MIRROR_DUMMIES}]
set mirror_centre [expr {($mirror_count - 1) / 2}]
proc mirror_x {index} { expr {$::X0 + ($index - $::mirror_centre) * $::PMOS_PITCH} }

proc mirror_dummy {index} {
    expr {$index < $::MIRROR_DUMMIES || $index >= $::mirror_count - $::MIRROR_DUMMIES}
}

# Drain side of each unit (1 is east). Neighbours face drain to drain or source to
# source, and MP2's drain faces a source, so no MP1 drain lies beside MG.
proc mirror_side {index} {
    set east [expr {$index % 2 == 1}]
    if {$index > $::mirror_centre} {set east [expr {!$east}]}
    expr {$east ? 1 : -1}
}

# junctions between neighbours, named by the unit on their west
proc junction_x {index} { expr {([mirror_x $index] + [mirror_x [expr {$index + 1}]]) / 2.0} }
set source_pairs {}
set drain_pairs {}
for {set index 0} {$index < $mirror_count - 1} {incr index} {
    set west [mirror_side $index]
    set east [mirror_side [expr {$index + 1}]]
    if {$west < 0 && $east > 0} {lappend source_pairs $index}
    if {$west > 0 && $east < 0} {lappend drain_pairs $index}
}

# Single contacts on source, drain and gate. With the PCell's full-width strips the
# cell alone puts 18 aF between drain and gate, with single contacts 6 aF.
set mp1_count 0
set dummy_count 0
for {set index 0} {$index < $mirror_count} {incr index} {
    if {[mirror_dummy $index]} {
        set name MD_[incr dummy_count]
    } elseif {$index == $mirror_centre} {
        set name MP2
    } else {
        set name MP1_[incr mp1_count]
    }
    place_at [expr {[mirror_x $index] - [lindex $PMOS_CORNER 0]}] [expr {$Y_MIRROR - [lindex $PMOS_CORNER 1]}]
    magic::gencell sg13g2::sg13_hv_pmos $name w $PMOS_W l $PMOS_L m 1 nf 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 1 diffcov 30 polycov 20
    if {[mirror_side $index] > 0} {
        select cell $name
        sideways
    }
}

set y_contact [expr {$Y_MIRROR + 0.095}]
set y_gate [expr {$Y_MIRROR - 0.425}]
set row_west [expr {[mirror_x 0] - 2.16}]
set row_east [expr {[mirror_x [expr {$mirror_count - 1}]] + 2.16}]

# N-well over the row and the tap strip. It ends 0.62 um above the channels, so the
# drains leave VDDA after a short climb.
set well_west [expr {$row_west - 0.4}]
set well_east [expr {$row_east + 0.4}]
set well_bottom [expr {$Y_TAP - 0.77}]
set well_top [expr {$Y_MIRROR + 1.015}]
rect nwell $well_west $well_bottom $well_east $well_top

# tap strip below the row, drawn as one side of the kit's guard ring
proc ntap_strip {x1 x2 y} {
    suspendall
    tech unlock *
    rect metal1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect hvnsc [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
    rect hvnsd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    tech revert
    resumeall
}
set tap_west [expr {$well_west + 0.77}]
set tap_east [expr {$well_east - 0.77}]
ntap_strip $tap_west $tap_east $Y_TAP

# ThickGateOx is hinted as one block over the well, in place of the separate pieces
# that the row and the tap strip bring. It reaches past the north poly line and stays
# 0.32 um inside the well elsewhere, clear of the substrate ring (TGO.b).
# Magic takes mask hints in the current units.
set saved_units [units]
units microns
property MASKHINTS_THKOX [list \
    [expr {$well_west + 0.32}] [expr {$well_bottom + 0.32}] \
    [expr {$well_east - 0.32}] [expr {$well_top + 0.45}]]
units {*}$saved_units

# Substrate ring around the well. Its north side stays beyond Magic's 8 um halo from
# the gates, since a poly edge's fringe to Metal1 above is not screened by the poly
# around it.
set tie_west [expr {$well_west - 0.73}]
set tie_east [expr {$well_east + 0.73}]
set tie_bottom [expr {$well_bottom - 0.73}]
set tie_top [expr {$Y_MIRROR + 9.0}]
box [um $tie_west] [um $tie_bottom] [um $tie_east] [um $tie_top]
sg13g2::subconn_guard_draw

# VDDA plate in Metal1 under the gates, cut back under the drain pairs. Each gate comes
# down to the MG bus through a slot in it.
set plate_top [expr {$y_gate - 0.08 - 0.22}]
rect metal1 [expr {$tap_west - 0.08}] [expr {$Y_TAP - 0.3}] [expr {$tap_east + 0.08}] $plate_top
foreach index $drain_pairs {
    set x [junction_x $index]
    box [um [expr {$x - 0.9}]] [um [expr {$Y_MG_BUS - 0.65}]] [um [expr {$x + 0.9}]] [um $plate_top]
    erase metal1
}
for {set index $MIRROR_DUMMIES} {$index < $mirror_count - $MIRROR_DUMMIES} {incr index} {
    set x [mirror_x $index]
    box [um [expr {$x - 0.65}]] [um [expr {$Y_MG_BUS - 0.65}]] [um [expr {$x + 0.65}]] [um $plate_top]
    erase metal1
    rect metal1 [expr {$x - 0.15}] [expr {$Y_MG_BUS - 0.15}] [expr {$x + 0.15}] $y_gate
    pad via1 $x $Y_MG_BUS 0.2 0.2
}

# VDDA poly lines 0.25 um beyond both ends of the gates. Magic hands part of a poly
# edge's fringe to the substrate however wide the well is, unless a neighbour in the
# same plane takes it. The north line stops at the drain pairs, where VREF rises, and
# each piece of it is tied to a source pair.
set poly_north [expr {$Y_MIRROR + 0.825}]
set poly_south [expr {$Y_MIRROR - 0.825}]
set poly_west [expr {[mirror_x 0] - 1.2}]
set poly_east [expr {[mirror_x [expr {$mirror_count - 1}]] + 1.2}]
rect poly $poly_west [expr {$poly_south - 0.16}] $poly_east $poly_south
set north_ends [list $poly_west]
foreach index $drain_pairs {
    lappend north_ends [expr {[mirror_x $index] + 1.2}] [expr {[mirror_x [expr {$index + 1}]] - 1.2}]
}
lappend north_ends $poly_east
foreach {x1 x2} $north_ends {
    rect poly $x1 $poly_north $x2 [expr {$poly_north + 0.16}]
}
foreach index [list 0 [expr {$mirror_count - 1}]] {
    set x [mirror_x $index]
    rect poly [expr {$x - 1.2}] [expr {$Y_MIRROR + 0.575}] [expr {$x + 1.2}] $poly_north
    rect poly [expr {$x - 1.2}] $poly_south [expr {$x + 1.2}] [expr {$Y_MIRROR - 0.575}]
}

# Metal1 across the facing contacts of two neighbours
proc bridge {index height} {
    set west [expr {[mirror_x $index] + 1.26}]
    set east [expr {[mirror_x [expr {$index + 1}]] - 1.26}]
    rect metal1 $west [expr {$::y_contact - $height / 2.0}] $east [expr {$::y_contact + $height / 2.0}]
}

# source pairs: down to the plate, up to the north poly line
foreach index $source_pairs {
    set x [junction_x $index]
    bridge $index 0.16
    rect metal1 [expr {$x - 0.15}] $plate_top [expr {$x + 0.15}] [expr {$y_contact + 0.08}]
    rect metal1 [expr {$x - 0.13}] $y_contact [expr {$x + 0.13}] [expr {$poly_north + 0.21}]
    pad poly $x [expr {$poly_north + 0.08}] 0.3 0.3
    pad pc $x [expr {$poly_north + 0.08}] 0.16 0.16
}

# the MP1 source beside MP2's drain
set index [expr {$mirror_centre + 1}]
set x [expr {[mirror_x $index] - [mirror_side $index] * 1.39}]
rect metal1 [expr {$x - 0.13}] $plate_top [expr {$x + 0.13}] [expr {$y_contact + 0.08}]

# dummies: outer drain and gate down to the plate
foreach index [list 0 [expr {$mirror_count - 1}]] {
    set x [mirror_x $index]
    set drain [expr {$x + [mirror_side $index] * 1.39}]
    rect metal1 [expr {$drain - 0.13}] $plate_top [expr {$drain + 0.13}] [expr {$y_contact + 0.08}]
    rect metal1 [expr {$x - 0.275}] $plate_top [expr {$x + 0.275}] $y_gate
}

# Each source spreads in Metal1 over the source half of its gate. That screens the gate
# from the VREF line rising beside it, and from the substrate past the well.
for {set index $MIRROR_DUMMIES} {$index < $mirror_count - $MIRROR_DUMMIES} {incr index} {
    set x [mirror_x $index]
    set side [mirror_side $index]
    rect metal1 [expr {$x - $side * 1.26}] [expr {$y_gate + 0.26}] [expr {$x + $side * 0.15}] [expr {$Y_MIRROR + 1.0}]
}

# MP2's drain onto its own gate contact
set x [mirror_x $mirror_centre]
set side [mirror_side $mirror_centre]
rect metal1 $x [expr {$y_gate - 0.08}] [expr {$x + $side * 1.52}] [expr {$y_gate + 0.08}]
rect metal1 [expr {$x + $side * 1.26}] [expr {$y_gate - 0.08}] [expr {$x + $side * 1.52}] [expr {$y_contact + 0.08}]

# MG bus in Metal2, ringed by a VDDA guard 0.6 um away, which keeps the bus's fringe off
# the substrate
set bus_west [expr {[mirror_x $MIRROR_DUMMIES] - 0.15}]
set bus_east [expr {[mirror_x [expr {$mirror_count - 1 - $MIRROR_DUMMIES}]] + 0.15}]
rect metal2 $bus_west [expr {$Y_MG_BUS - 0.15}] $bus_east [expr {$Y_MG_BUS + 0.15}]
set guard_west [expr {$bus_west - 1.05}]
set guard_east [expr {$bus_east + 1.05}]
foreach dy {-0.9 0.9} {
    rect metal2 $guard_west [expr {$Y_MG_BUS + $dy - 0.15}] $guard_east [expr {$Y_MG_BUS + $dy + 0.15}]
}
set guard_ends [list [expr {$guard_west + 0.15}] [expr {$guard_east - 0.15}]]
foreach x $guard_ends {
    rect metal2 [expr {$x - 0.15}] [expr {$Y_MG_BUS - 1.05}] [expr {$x + 0.15}] [expr {$Y_MG_BUS + 1.05}]
}
set guard_vias $guard_ends
foreach index $source_pairs {
    set x [junction_x $index]
    if {$x > $guard_west && $x < $guard_east} {lappend guard_vias $x}
}
foreach x $guard_vias {
    foreach dy {-0.9 0.9} {pad via1 $x [expr {$Y_MG_BUS + $dy}] 0.2 0.2}
}

# MG leaves in Metal3 straight down to the cell edge, over a VDDA plate in Metal2 and
# between two VDDA lines in Metal3
pad via2 $X0 $Y_MG_BUS 0.2 0.2
rect metal3 [expr {$X0 - 0.15}] 0 [expr {$X0 + 0.15}] [expr {$Y_MG_BUS + 0.15}]
port_label MG metal3 $X0 0.2
rect metal2 [expr {$X0 - 1.5}] 0 [expr {$X0 + 1.5}] [expr {$Y_MG_BUS - 0.75}]
foreach side {-1 1} {
    set x [expr {$X0 + $side * 0.55}]
    rect metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$Y_MG_BUS - 0.75}]
    foreach y {0.4 1.4} {pad via2 $x $y 0.2 0.2}
}
port_label VDDA metal2 [expr {$X0 + 1.2}] 0.2

# VREF: each drain pair rises in a thin Metal2 line through the gap in the north poly
# line, straight to the capacitor strap. Via pads or a higher metal beside the gates
# would couple more to MG, and a line along the row would see the well.
foreach index $drain_pairs {
    set x [junction_x $index]
    bridge $index 0.21
    pad via1 $x $y_contact 0.2 0.2
    rect metal2 [expr {$x - 0.1}] [expr {$y_contact - 0.15}] [expr {$x + 0.1}] $Y_VREF_STRAP
    stack $x $Y_VREF_STRAP 2 6
}

# substrate rings joined in Metal1, VSS port on the mirror's ring
foreach dx {-12 12} {
    rect metal1 [expr {$X0 + $dx - 0.15}] $tie_top [expr {$X0 + $dx + 0.15}] $hbt_bottom
}
rect metal1 [expr {$X0 + 8.0}] 0 [expr {$X0 + 8.5}] $tie_bottom
port_label VSS metal1 [expr {$X0 + 8.25}] 0.2

# --------------------------------------------------------------------------
# Resistor array

proc strip_x {index} { expr {$::X0 + ($index - ($::strip_count - 1) / 2.0) * $::RES_PITCH} }

# runs of neighbouring heads on one net, later joined in Metal1 over the heads
set runs {}
foreach side {top bottom} {
    set column [expr {$side eq "top" ? 0 : 1}]
    set start 0
    for {set index 1} {$index <= $strip_count} {incr index} {
        set net [lindex $strips $start $column]
        if {$index < $strip_count && [lindex $strips $index $column] eq $net} continue
        lappend runs [list $net $side $start [expr {$index - 1}]]
        set start $index
    }
}

# ports on the top edge, and nets that leave the array downwards
set up_ports {T3 T2 T1 T0 BDIV}
set down_nets {VREF E E2}

# Metal4 verticals come up from the HBT array here, and the array's own keep clear
set landing(E) [list $x_e]
set landing(E2) [list [hbt_x 1] [hbt_x 3]]
set reserved [list $x_b $x_e [hbt_x 1] [hbt_x 3]]

proc free_x {want} {
    # nearest gap between strips that keeps 1.2 um from every Metal4 vertical so far
    set best {}
    for {set index 0} {$index < $::strip_count - 1} {incr index} {
        set x [expr {[strip_x $index] + $::RES_PITCH / 2.0}]
        set clear 1
        foreach taken $::reserved {
            if {abs($x - $taken) < 1.2} {set clear 0; break}
        }
        if {$clear && ($best eq "" || abs($x - $want) < abs($best - $want))} {set best $x}
    }
    lappend ::reserved $best
    return $best
}

# nets on Metal3 tracks: one track per net and side
set track_nets(top) {}
set track_nets(bottom) {}
foreach run $runs {
    lassign $run net side first last
    if {$net ne "VSS"} {lappend stubs($net,$side) [expr {($first + $last) / 2}]}
}
foreach key [lsort [array names stubs]] {
    lassign [split $key ,] net side
    set both [info exists stubs($net,[other $side])]
    if {[llength $stubs($key)] > 1 || $both || $net in $up_ports || $net in $down_nets} {
        lappend track_nets($side) $net
    }
}

# The row sits just high enough for its lower tracks to clear the HBT array
set Y_RES [expr {max($Y_RES_MIN, $hbt_top + 8.92 + [llength $track_nets(bottom)])}]
place_at [expr {$X0 - $res_half}] [expr {$Y_RES - 6.99}]
magic::gencell sg13g2::rppd RES w $RES_W l $RES_L m 1 nx $strip_count bar 0 guard 1 snake 0

set head(top) [expr {$Y_RES + 6.24}]
set head(bottom) [expr {$Y_RES - 6.24}]
set ring(top) [expr {$Y_RES + 6.91}]
set ring(bottom) [expr {$Y_RES - 6.91}]
set direction(top) 1
set direction(bottom) -1
proc track_y {side number} {
    expr {$::Y_RES + $::direction($side) * (7.17 + 1.0 + $number)}
}
set y_top [expr {[track_y top [llength $track_nets(top)]] + 0.5}]
set y_cap_link [expr {$Y_RES - 9.7}]

# run jumpers, and VSS heads straight onto the ring
foreach run $runs {
    lassign $run net side first last
    rect metal1 [expr {[strip_x $first] - 0.48}] [expr {$head($side) - 0.145}] \
        [expr {[strip_x $last] + 0.48}] [expr {$head($side) + 0.145}]
    if {$net eq "VSS"} {
        set x [strip_x [expr {($first + $last) / 2}]]
        rect metal1 [expr {$x - 0.48}] $head($side) [expr {$x + 0.48}] $ring($side)
    }
}

# substrate straps down to the HBT ring
foreach dx {-12 12} {
    rect metal1 [expr {$X0 + $dx - 0.15}] $hbt_top [expr {$X0 + $dx + 0.15}] [expr {$ring(bottom) - 0.1}]
}

foreach side {top bottom} {
    set number 0
    foreach net $track_nets($side) {
        set y_track($net,$side) [track_y $side $number]
        incr number
    }
}

foreach net [lsort -unique [concat $track_nets(top) $track_nets(bottom)]] {
    set xs {}
    set sides {}
    foreach side {top bottom} {
        if {![info exists y_track($net,$side)]} continue
        lappend sides $side
        foreach index $stubs($net,$side) {
            set x [strip_x $index]
            set y $y_track($net,$side)
            rect metal2 [expr {$x - 0.15}] $head($side) [expr {$x + 0.15}] [expr {$y + $direction($side) * 0.145}]
            pad via2 $x $y 0.2 0.2
            lappend xs $x
        }
    }

    # one Metal4 vertical joins the net's tracks and carries it out of the array
    set ys [lmap side $sides {set y_track($net,$side)}]
    set y_low [tcl::mathfunc::min {*}$ys]
    set y_high [tcl::mathfunc::max {*}$ys]
    set verticals {}
    if {$net in $up_ports} {
        set x [free_x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
        rect metal4 [expr {$x - 0.15}] [expr {$y_low - 0.15}] [expr {$x + 0.15}] $y_top
        port_label $net metal4 $x [expr {$y_top - 0.2}]
        lappend verticals $x
    } elseif {$net eq "VREF"} {
        set x_vref [free_x [tcl::mathfunc::min {*}$xs]]
        rect metal4 [expr {$x_vref - 0.15}] [expr {$y_cap_link - 0.2}] [expr {$x_vref + 0.15}] [expr {$y_high + 0.15}]
        lappend verticals $x_vref
    } elseif {[llength $sides] == 2} {
        set x [free_x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
        rect metal4 [expr {$x - 0.15}] [expr {$y_low - 0.15}] [expr {$x + 0.15}] [expr {$y_high + 0.15}]
        lappend verticals $x
    }
    foreach x $verticals {
        foreach side $sides {pad via3 $x $y_track($net,$side) 0.2 0.2}
        lappend xs $x
    }
    if {[info exists landing($net)]} {
        foreach x $landing($net) {
            pad via3 $x $y_track($net,bottom) 0.2 0.2
            lappend xs $x
        }
    }
    foreach side $sides {
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y_track($net,$side) - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y_track($net,$side) + 0.2}]
    }
}

# Metal4 from the HBT array up to the E and E2 tracks, and B to its port
rect metal4 [expr {$x_e - 0.15}] [expr {$YQ - 0.2}] [expr {$x_e + 0.15}] [expr {$y_track(E,bottom) + 0.15}]
foreach col {1 3} {
    rect metal4 [expr {[hbt_x $col] - 0.15}] [expr {[hbt_y 3] - 0.2}] [expr {[hbt_x $col] + 0.15}] [expr {$y_track(E2,bottom) + 0.15}]
}
rect metal4 [expr {$x_b - 0.15}] [expr {$y_b_jog - 0.15}] [expr {$x_b + 0.15}] $y_top
port_label B metal4 $x_b [expr {$y_top - 0.2}]

# --------------------------------------------------------------------------
# Output capacitor

# Units in two rows on both sides of the HBT column, plates joined as the kit's
# generator joins an array: Metal5 (VSS) and TopMetal1 (VREF) straps between neighbours.
# Every joint below reaches the centre of its unit, so it holds for any unit size.
set columns [expr {($CC_UNITS + 1) / 2}]
set left_columns [expr {($columns + 1) / 2}]
set slots {}
for {set column 0} {$column < $columns} {incr column} {
    if {$column < $left_columns} {
        set x [expr {$X0 - $CAP_INNER - $CAP_HALF - ($left_columns - 1 - $column) * $CAP_PITCH}]
    } else {
        set x [expr {$X0 + $CAP_INNER + $CAP_HALF + ($column - $left_columns) * $CAP_PITCH}]
    }
    foreach row {0 1} {
        if {[llength $slots] < $CC_UNITS} {lappend slots [list $column $row $x [expr {1.0 + $CAP_HALF + $row * $CAP_PITCH}]]}
    }
}
set unit 0
foreach slot $slots {
    lassign $slot column row x y
    place_at [expr {$x - $CAP_SIZE / 2.0 - 0.6}] [expr {$y - $CAP_SIZE / 2.0 - 0.6}]
    magic::gencell sg13g2::cap_cmim CC_[incr unit] w $CAP_SIZE l $CAP_SIZE nx 1 ny 1
    set cap($column,$row) [list $x $y]
}
foreach key [array names cap] {
    lassign [split $key ,] column row
    lassign $cap($key) x y
    foreach {next_column next_row} [list [expr {$column + 1}] $row $column [expr {$row + 1}]] {
        if {![info exists cap($next_column,$next_row)]} continue
        lassign $cap($next_column,$next_row) next_x next_y
        if {abs($next_x - $x) > $CAP_PITCH + 0.1} continue
        pad metal5 [expr {($x + $next_x) / 2.0}] [expr {($y + $next_y) / 2.0}] \
            [expr {$next_x == $x ? 1.0 : $next_x - $x}] [expr {$next_y == $y ? 1.0 : $next_y - $y}]
        pad metal6 [expr {($x + $next_x) / 2.0}] [expr {($y + $next_y) / 2.0}] \
            [expr {$next_x == $x ? 1.64 : $next_x - $x}] [expr {$next_y == $y ? 1.64 : $next_y - $y}]
    }
}

# VREF: the strap under the HBT array joins both groups and the mirror's drain lines
set inner_left [expr {$left_columns - 1}]
lassign $cap($inner_left,0) x_left y_row0
lassign $cap($left_columns,0) x_right
rect metal6 $x_left [expr {$Y_VREF_STRAP - 0.82}] $x_right [expr {$Y_VREF_STRAP + 0.82}]

# VREF from R3 lands on the top plate of the capacitor below it
set below {}
foreach key [array names cap *,1] {
    if {abs([lindex $cap($key) 0] - $x_vref) < $CAP_TOP_HALF - 1.0} {set below $key}
}
if {$below eq ""} {
    error "VREF leaves the resistor array at x = $x_vref, over no capacitor"
}
lassign $cap($below) x_below y_below
stack $x_vref $y_cap_link 4 6
rect metal6 [expr {$x_vref - 0.82}] [expr {$y_below - 0.82}] [expr {$x_vref + 0.82}] [expr {$y_cap_link + 0.82}]
rect metal6 $x_vref [expr {$y_below - 0.82}] $x_below [expr {$y_below + 0.82}]

# VREF port below the inner left unit
rect metal6 [expr {$x_left - 1.0}] 0 [expr {$x_left + 1.0}] $y_row0
port_label VREF metal6 $x_left 0.5

# Bottom plates reach VSS through stacks onto the resistor array's ring, from the
# outer upper unit of each group, away from the tracks
set outer [list 0]
for {set column [expr {$columns - 1}]} {$column >= $left_columns} {incr column -1} {
    if {[info exists cap($column,1)]} {
        lappend outer $column
        break
    }
}
foreach column $outer {
    lassign $cap($column,1) x y
    set y_stack [expr {$Y_RES - 7.07 - 0.3}]
    rect metal5 [expr {$x - 0.5}] $y [expr {$x + 0.5}] $y_stack
    rect metal1 [expr {$x - 0.3}] [expr {$y_stack - 0.3}] [expr {$x + 0.3}] [expr {$Y_RES - 6.91}]
    stack $x $y_stack 1 5
}

gds write $OUT
quit -noprompt
