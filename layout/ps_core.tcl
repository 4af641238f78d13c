# ps_core layout: eight power-stage segments with their straps, from the kit's device generators

# sizes (the reasons are in cells/ps_core.sch)
set cs_w 102
set cs_l 0.26
set cs_ng 24
set cas_w 512
set cas_l 0.45
set cas_ng 64
set cas_rows 4
set res_w 2
set res_l 2
set dummy_ng 4

# segment order along x, common centroid for both ranges
set order {p1 n1 n3 p3 p4 n4 n2 p2}

# sheet resistance in ohm/sq, typical and high corner: the typical values are the RPSQ of
# $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf, the high ones the (hrhc)
# variant of libs.tech/magic/ihp-sg13g2-extract.tech (14.5 mohm/sq for TopMetal2, per its comment)
set rho_tm1 {0.018 0.021}
set rho_tm2 {0.011 0.0145}
set drain_budget 0.2

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
file delete {*}[glob -nocomplain -directory $out *.mag]
cd $out

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

# y range from near to far off a row centre, on the side given by sign
proc span {y sign near far} {
    set a [expr {$y + $sign * $near}]
    set b [expr {$y + $sign * $far}]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A cut with its two metals grown by 0.05 um, which covers the directional enclosures.
proc via {cut x1 y1 x2 y2} {
    set metals {v1 {m1 m2} v2 {m2 m3} v3 {m3 m4} v4 {m4 m5} v5 {m5 m6} v6 {m6 m7}}
    foreach metal [dict get $metals $cut] {
        rect $metal [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

proc place {device name x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc pin {name layer index x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$index > 0} {
        select area label
        port make $index
        select clear
    }
}

# Ring tie from a cascode column's guard rings down to the CS ring, on Metal2 under the bias straps.
# The jog runs from the inner ring to the outer one, whichever device is the wider.
proc tie_rings {x cas_ring cs_ring rows_top jog} {
    rect m2 [expr {$x + $cas_ring - 0.145}] $jog [expr {$x + $cas_ring + 0.145}] $rows_top
    rect m2 [expr {$x + min($cs_ring, $cas_ring) - 0.145}] $jog [expr {$x + max($cs_ring, $cas_ring) + 0.145}] [expr {$jog + 0.3}]
    rect m2 [expr {$x + $cs_ring - 0.145}] [expr {$jog - 1.0}] [expr {$x + $cs_ring + 0.145}] $jog
}

drc off
cellname create ps_core
load ps_core
cellname delete (UNNAMED)
box values 0 0 0 0

# device geometry, from the generator rules (contact at 0.19 um from the gate, ring 0.51 um out)
set cs_finger [expr {$cs_w / double($cs_ng)}]
set cas_finger [expr {$cas_w / double($cas_ng)}]
set cas_nf [expr {$cas_ng / $cas_rows}]
set cs_pitch [expr {$cs_l + 0.38}]
set cas_pitch [expr {$cas_l + 0.38}]
set cs_cols [expr {$cs_ng / 2.0 * $cs_pitch}]
set cas_cols [expr {$cas_nf / 2.0 * $cas_pitch}]
set dummy_cs_cols [expr {$dummy_ng / 2.0 * $cs_pitch}]
set dummy_cas_cols [expr {$dummy_ng / 2.0 * $cas_pitch}]
# The half heights are rounded up to the 0.005 um grid: a finger width whose half is off it
# (6.375 um) would put the rows between grid points, and the generator's gate Metal2 and the
# drawn gate bars would then round apart, leaving slivers under 0.2 um (M2.a).
set cs_half_height [expr {ceil(($cs_finger / 2 + 1.05) * 200 - 1e-6) / 200.0}]
set cas_half_height [expr {ceil(($cas_finger / 2 + 1.05) * 200 - 1e-6) / 200.0}]
set cas_half [expr {$cas_cols + 0.97}]
set dummy_half [expr {$dummy_cas_cols + 0.97}]
# The resistor ring is pushed out from the generator's 0.48 um, so that its pSD clears
# the EXTBlock by 0.31 um (EXTB.c).
set res_ring_space 0.75
set res_ring [expr {$res_w / 2.0 + $res_ring_space + 0.08}]
set res_half_height [expr {$res_l / 2.0 + $res_ring_space + 0.89}]
set cs_gate_y [expr {$cs_finger / 2 + 0.22}]
set cas_gate_y [expr {$cas_finger / 2 + 0.22}]
set cs_bar [expr {$cs_finger / 2 - 0.25}]
set cas_bar [expr {$cas_finger / 2 - 0.6}]

# Cascode drain and mid are kept apart, because their coupling turns each cascode into a
# Colpitts stage. The drain bar of a row covers only the inner (odd) columns, the mid bar
# leaves the row sideways into strips outside the device, and no mid metal lies under the
# drain's Metal4 to TopMetal1. Most of what is left is the Metal1 of neighbouring contact
# columns, so we contact only the middle half of each cascode finger, which halves the length
# over which drain and mid Metal1 run side by side. The Via1 run at the end of a column must
# still reach into its contacts, which takes 25 % at half cover.
set bar_gap 2.0
set top_pad_gap 1.2
set column_via 25
set contact_cover 50
set drain_half [expr {$cas_cols - $cas_pitch + 0.2}]
set pad_half [expr {$drain_half - 0.4}]
set side_in [expr {$cas_cols + 0.6}]
set side_out [expr {$cas_cols + 1.7}]
set drain_links {-3.5 3.5}
set link_half 1.0

# floorplan: x of each column, y of each row (CS centre at 0)
set gap 2.3
set pitch [expr {2 * $cas_half + $gap}]
set x0 [expr {2 * $dummy_half + $gap + $cas_half}]
set xs {}
for {set i 0} {$i < 8} {incr i} {
    lappend xs [expr {$x0 + $i * $pitch}]
}
set x_first [lindex $xs 0]
set x_last [lindex $xs end]
set dummies [list [expr {$x_first - $cas_half - $gap - $dummy_half}] \
                 [expr {$x_last + $cas_half + $gap + $dummy_half}]]
set y_res [expr {-($cs_half_height + 1.0 + $res_half_height)}]
set y_rows {}
for {set r 0} {$r < $cas_rows} {incr r} {
    lappend y_rows [expr {$cs_half_height + 4.0 + $cas_half_height * (2 * $r + 1)}]
}
set y_bottom_row [lindex $y_rows 0]
set y_top_row [lindex $y_rows end]
set bias_sw [list [expr {$cs_half_height + 0.55}] [expr {$cs_half_height + 1.75}]]
set bias [list [expr {$cs_half_height + 2.55}] [expr {$cs_half_height + 3.75}]]
set gate_upper [list [expr {$y_res - $res_half_height - 1.43}] [expr {$y_res - $res_half_height - 0.23}]]
set gate_lower [list [expr {$y_res - $res_half_height - 3.23}] [expr {$y_res - $res_half_height - 2.03}]]
set jog [expr {$cs_half_height + 0.15}]
set cas_bottom [expr {$y_bottom_row - $cas_bar}]
set cas_top [expr {$y_top_row + $cas_bar}]
set strap_width [expr {($cas_top - $cas_bottom - 5.2) / 2}]
set drain_rows [dict create p [list $cas_bottom [expr {$cas_bottom + $strap_width}]] \
                            n [list [expr {$cas_top - $strap_width}] $cas_top]]

# The lower rows have their drain below the centre line and the upper rows above it, so that
# each strap lies over the drain bars of two rows and the mid bars meet in the middle.
set drain_signs {}
set drain_bars {}
set mid_bars {}
for {set r 0} {$r < $cas_rows} {incr r} {
    set y [lindex $y_rows $r]
    set sign [expr {$r < $cas_rows / 2 ? -1 : 1}]
    lappend drain_signs $sign
    lappend drain_bars [span $y $sign $bar_gap $cas_bar]
    lappend mid_bars [span $y [expr {-$sign}] $bar_gap $cas_bar]
}
set mid_low [tcl::mathfunc::min {*}[lmap bar $mid_bars {lindex $bar 0}]]
set mid_high [tcl::mathfunc::max {*}[lmap bar $mid_bars {lindex $bar 1}]]
set gnd_bottom [expr {[lindex $gate_lower 0] - 0.5}]
set gnd_top 0.0

# segments
foreach name $order x $xs {
    set side [string index $name 0]
    set cs_ring [expr {$cs_cols + 0.51}]
    set cas_ring [expr {$cas_cols + 0.51}]

    # devices: gate resistor, CS, cascode rows above it
    place rsil r_$name $x $y_res w $res_w l $res_l guard 1 bar 0 viagr 100 \
        res_diff_spacing $res_ring_space end_spacing $res_ring_space
    place sg13_lv_nmos cs_$name $x 0 w $cs_finger l $cs_l nf $cs_ng guard 1 conn_gates 1 viagr 100
    # The generator's drain columns are the outer (even) ones, which carry mid here. Each
    # column gets its Via1 and Metal2 only at the end under its own bar ("+" bottom, "-" top).
    set r 0
    foreach y $y_rows sign $drain_signs {
        if {$sign > 0} {lassign {- +} drain_end mid_end} else {lassign {+ -} drain_end mid_end}
        place sg13_hv_nmos cas_${name}_$r $x $y w $cas_finger l $cas_l nf $cas_nf guard 1 \
            conn_gates 1 viagr 100 viasrc $drain_end$column_via viadrn $mid_end$column_via diffcov $contact_cover
        incr r
    }

    # CS bars: drain (mid) above the centre and out to the side strips, source below, source also onto the ring
    rect m3 [expr {$x - $side_out}] 0.25 [expr {$x + $side_out}] $cs_bar
    rect m3 [expr {$x - $cs_cols - 0.18}] [expr {-$cs_bar}] [expr {$x + $cs_ring + 0.27}] -0.25
    for {set k 0} {$k <= $cs_ng} {incr k} {
        set column [expr {$x + ($k - $cs_ng / 2.0) * $cs_pitch}]
        if {$k % 2 == 0} {
            via v2 [expr {$column - 0.1}] 0.35 [expr {$column + 0.1}] [expr {$cs_bar - 0.1}]
        } else {
            via v2 [expr {$column - 0.1}] [expr {-$cs_bar + 0.1}] [expr {$column + 0.1}] -0.35
        }
    }
    via v2 [expr {$x + $cs_ring - 0.1}] [expr {-$cs_bar + 0.1}] [expr {$x + $cs_ring + 0.1}] -0.35
    pin mid_$name metal3 0 [expr {$x - 1}] 0.5 [expr {$x + 1}] $cs_bar

    # source up to the ground strap
    via v3 [expr {$x - $cs_cols + 0.12}] [expr {-$cs_bar + 0.1}] [expr {$x + $cs_cols - 0.12}] -0.35
    via v4 [expr {$x - $cs_cols + 0.12}] [expr {-$cs_bar + 0.1}] [expr {$x + $cs_cols - 0.12}] -0.35
    via v5 [expr {$x - $cs_cols + 0.22}] [expr {-$cs_bar + 0.2}] [expr {$x + $cs_cols - 0.22}] -0.45

    # cascode bars per row: drain on the odd columns, mid on the even ones and out to the side strips
    foreach y $y_rows sign $drain_signs drain $drain_bars mid $mid_bars {
        lassign $drain y1 y2
        rect m3 [expr {$x - $drain_half}] $y1 [expr {$x + $drain_half}] $y2
        lassign $mid y1 y2
        rect m3 [expr {$x - $side_out}] $y1 [expr {$x + $side_out}] $y2
        for {set k 0} {$k <= $cas_nf} {incr k} {
            set column [expr {$x + ($k - $cas_nf / 2.0) * $cas_pitch}]
            set end [expr {$k % 2 ? $sign : -$sign}]
            lassign [span $y $end [expr {$bar_gap + 0.15}] [expr {$cas_bar - 0.1}]] y1 y2
            via v2 [expr {$column - 0.1}] $y1 [expr {$column + 0.1}] $y2
        }
    }

    # mid side strips: Metal3 beside the rows, Metal4 down across the bias straps to the CS drain bar
    foreach sign {-1 1} {
        lassign [lsort -real [list [expr {$x + $sign * $side_in}] [expr {$x + $sign * $side_out}]]] x1 x2
        rect m3 $x1 $mid_low $x2 $mid_high
        rect m4 $x1 0.25 $x2 $mid_high
        via v3 [expr {$x1 + 0.15}] 0.35 [expr {$x2 - 0.15}] [expr {$cs_bar - 0.1}]
        via v3 [expr {$x1 + 0.15}] [expr {$mid_low + 0.1}] [expr {$x2 - 0.15}] [expr {$mid_high - 0.1}]
    }

    # Drain pads on Metal4 and Metal5 over each drain bar. A row under this side's strap goes
    # straight up to it through a TopMetal1 pad, widened outwards (away from the mid bar) to
    # hold TopVia2. The other rows are linked to them by Metal5 across the mid bars.
    lassign [dict get $drain_rows $side] strap_bottom strap_top
    foreach y $y_rows sign $drain_signs drain $drain_bars {
        lassign $drain y1 y2
        rect m4 [expr {$x - $pad_half}] $y1 [expr {$x + $pad_half}] $y2
        rect m5 [expr {$x - $pad_half}] $y1 [expr {$x + $pad_half}] $y2
        foreach cut {v3 v4} {
            via $cut [expr {$x - $pad_half + 0.15}] [expr {$y1 + 0.15}] [expr {$x + $pad_half - 0.15}] [expr {$y2 - 0.15}]
        }
        if {$y1 < $strap_bottom || $y2 > $strap_top} {
            continue
        }
        lassign [span $y $sign $top_pad_gap [expr {$cas_bar + 0.5}]] top1 top2
        rect m6 [expr {$x - $pad_half}] $top1 [expr {$x + $pad_half}] $top2
        via v5 [expr {$x - $pad_half + 0.45}] [expr {max($y1, $top1 + 0.32) + 0.05}] \
            [expr {$x + $pad_half - 0.45}] [expr {min($y2, $top2 - 0.32) - 0.05}]
        via v6 [expr {$x - $pad_half + 0.15}] [expr {max($top1, $strap_bottom) + 0.1}] \
            [expr {$x + $pad_half - 0.15}] [expr {min($top2, $strap_top) - 0.1}]
    }

    # Metal5 links from the row next to the middle across the other half
    set half [expr {$cas_rows / 2}]
    if {$side eq "p"} {set ends [list [expr {$half - 1}] end]} else {set ends [list 0 $half]}
    set link_bottom [lindex $drain_bars [lindex $ends 0] 0]
    set link_top [lindex $drain_bars [lindex $ends 1] 1]
    foreach dx $drain_links {
        rect m5 [expr {$x + $dx - $link_half}] $link_bottom [expr {$x + $dx + $link_half}] $link_top
    }

    # cascode gates: every gate bar out past the ring to a Metal2 riser, down to vcas or vcas_sw
    set riser [expr {$x - $cas_half - 0.7}]
    foreach y $y_rows {
        foreach sign {1 -1} {
            set bar [expr {$y + $sign * $cas_gate_y}]
            rect m2 $riser [expr {$bar - 0.1}] [expr {$x - $cas_cols}] [expr {$bar + 0.1}]
        }
    }
    if {[string index $name 1] <= 2} {set strap $bias} else {set strap $bias_sw}
    rect m2 $riser [lindex $strap 0] [expr {$riser + 0.5}] [expr {$y_top_row + $cas_gate_y + 0.1}]
    via v2 [expr {$riser + 0.1}] [expr {[lindex $strap 0] + 0.1}] [expr {$riser + 0.4}] [expr {[lindex $strap 1] - 0.1}]

    # CS gate through the resistor to this side's gate strap
    rect m2 [expr {$x - 0.5}] [expr {$y_res + $res_l / 2.0 + 0.2}] [expr {$x + 0.5}] [expr {-$cs_gate_y + 0.1}]
    pin cs_gate_$name metal2 0 [expr {$x - 0.4}] [expr {-$cs_gate_y - 1.0}] [expr {$x + 0.4}] [expr {-$cs_gate_y - 0.5}]
    if {$side eq "p"} {set strap $gate_upper} else {set strap $gate_lower}
    rect m2 [expr {$x - 0.5}] [lindex $strap 0] [expr {$x + 0.5}] [expr {$y_res - $res_l / 2.0 - 0.2}]
    via v2 [expr {$x - 0.4}] [expr {[lindex $strap 0] + 0.1}] [expr {$x + 0.4}] [expr {[lindex $strap 1] - 0.1}]

    # guard rings to ground
    tie_rings $x $cas_ring $cs_ring [expr {$y_top_row + $cas_finger / 2 + 0.49}] $jog
    rect m2 [expr {$x + $res_ring - 0.145}] [expr {$y_res - 0.15}] [expr {$x + $cs_ring + 0.145}] [expr {$y_res + 0.15}]
    rect m2 [expr {$x + $cs_ring - 0.145}] [expr {$y_res - 0.15}] [expr {$x + $cs_ring + 0.145}] [expr {-$cs_finger / 2 - 0.4}]
}

# dummies at both ends: gate, source, drain and ring shorted to ground
foreach x $dummies {
    set cs_ring [expr {$dummy_cs_cols + 0.51}]
    set cas_ring [expr {$dummy_cas_cols + 0.51}]
    place sg13_lv_nmos cs_dummy_[expr {int($x)}] $x 0 w $cs_finger l $cs_l nf $dummy_ng guard 1 conn_gates 1 viagr 100
    rect m2 [expr {$x - $dummy_cs_cols - 0.1}] [expr {-$cs_gate_y - 0.145}] [expr {$x + $cs_ring + 0.145}] [expr {$cs_gate_y + 0.145}]
    foreach cut {v2 v3 v4} {
        via $cut [expr {$x - $dummy_cs_cols}] [expr {-$cs_bar + 0.1}] [expr {$x + $dummy_cs_cols}] -0.35
    }
    via v5 [expr {$x - $dummy_cs_cols + 0.1}] [expr {-$cs_bar + 0.2}] [expr {$x + $dummy_cs_cols - 0.1}] -0.45
    set r 0
    foreach y $y_rows {
        place sg13_hv_nmos cas_dummy_[expr {int($x)}]_$r $x $y w $cas_finger l $cas_l nf $dummy_ng guard 1 \
            conn_gates 1 viagr 100 viasrc 90 viadrn 90
        rect m2 [expr {$x - $dummy_cas_cols - 0.1}] [expr {$y - $cas_gate_y - 0.145}] [expr {$x + $cas_ring + 0.145}] [expr {$y + $cas_gate_y + 0.145}]
        incr r
    }
    tie_rings $x $cas_ring $cs_ring [expr {$y_top_row + $cas_finger / 2 + 0.49}] $jog
}

# straps
set strap_left [expr {$x_first - $pitch / 2}]
set strap_right [expr {$x_last + $pitch / 2}]
foreach range [list $gate_upper $gate_lower $bias $bias_sw] {
    rect m3 $strap_left [lindex $range 0] $strap_right [lindex $range 1]
}
set drain_left [expr {$x_first - $cas_cols - 0.26}]
set drain_right [expr {$x_last + $cas_cols + 0.26}]
foreach side {p n} {
    lassign [dict get $drain_rows $side] y1 y2
    rect m7 $drain_left $y1 $drain_right $y2
}
set gnd_left [expr {[lindex $dummies 0] - $dummy_half}]
set gnd_right [expr {[lindex $dummies 1] + $dummy_half}]
rect m6 $gnd_left $gnd_bottom $gnd_right $gnd_top
rect m7 $gnd_left $gnd_bottom $gnd_right $gnd_top
via v6 [expr {$gnd_left + 0.8}] [expr {$gnd_bottom + 0.8}] [expr {$gnd_right - 0.8}] [expr {$gnd_top - 2.0}]

# ports, in the schematic's order
set port_x1 [expr {$strap_left + 0.2}]
set port_x2 [expr {$strap_left + 1.0}]
pin gate_p metal3 1 $port_x1 [expr {[lindex $gate_upper 0] + 0.2}] $port_x2 [expr {[lindex $gate_upper 1] - 0.2}]
pin gate_n metal3 2 $port_x1 [expr {[lindex $gate_lower 0] + 0.2}] $port_x2 [expr {[lindex $gate_lower 1] - 0.2}]
foreach side {p n} index {3 4} {
    lassign [dict get $drain_rows $side] y1 y2
    pin drain_$side metal7 $index [expr {$drain_left + 1}] [expr {$y1 + 1}] [expr {$drain_left + 3}] [expr {$y2 - 1}]
}
pin vcas metal3 5 $port_x1 [expr {[lindex $bias 0] + 0.2}] $port_x2 [expr {[lindex $bias 1] - 0.2}]
pin vcas_sw metal3 6 $port_x1 [expr {[lindex $bias_sw 0] + 0.2}] $port_x2 [expr {[lindex $bias_sw 1] - 0.2}]
pin gnd_pa metal7 7 [expr {$gnd_left + 1}] [expr {$gnd_bottom + 1}] [expr {$gnd_left + 3}] [expr {$gnd_top - 1}]

# Write before the DRC run: once Magic's DRC has loaded its own CIF style, the GDS
# comes out without EXTBlock (111/0) on the resistors.
writeall force
gds write [file join $out ps_core.gds]

# Magic DRC, full rules
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "DRC: [llength $boxes] x $why"
    incr errors [llength $boxes]
}
puts "Magic DRC errors: $errors"

# strap resistance from the drawn sizes
proc strap {name metal length width rho} {
    lassign $rho typical high
    set squares [expr {$length / $width}]
    puts [format "%-8s %-22s %6.1f um x %5.2f um = %5.2f sq: %.3f ohm typical, %.3f ohm high corner" \
              $name $metal $length $width $squares [expr {$squares * $typical}] [expr {$squares * $high}]]
    return [expr {$squares * $high}]
}
puts "Strap resistance, end to end. Magic extracts capacitance only, so these are not in the extracted netlist."
set worst 0
foreach side {p n} {
    lassign [dict get $drain_rows $side] y1 y2
    set worst [expr {max($worst, [strap drain_$side TopMetal2 [expr {$drain_right - $drain_left}] [expr {$y2 - $y1}] $rho_tm2])}]
}
set stack {}
foreach corner {0 1} {
    set a [lindex $rho_tm1 $corner]
    set b [lindex $rho_tm2 $corner]
    lappend stack [expr {$a * $b / ($a + $b)}]
}
strap gnd_pa "TopMetal1 + TopMetal2" [expr {$gnd_right - $gnd_left}] [expr {$gnd_top - $gnd_bottom}] $stack
puts [format "drain strap budget %.2f ohm a segment, worst %.3f ohm" $drain_budget $worst]

if {$errors > 0 || $worst > $drain_budget} {
    exit 1
}
exit 0
