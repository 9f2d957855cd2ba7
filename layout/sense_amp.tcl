# Sense amplifier layout

# Device sizes, as in xschem/sense_amp.sch
# M1 and M2 are each drawn as parallel units, as many as pair_order lists.
set pair_w 60.0
set pair_l 5.0
set sink_w 24.0
set sink_l 1.0
set pbias_w 10.0
set pbias_l 4.0
set nbias_w 8.0
set nbias_l 20.0
set follower_w 20.0
set follower_l 1.0
set res_l 16.5
set r3_units 25
set cc_w 18.0
set cc_l 18.0

# Unit order of each matched group, D for a dummy; the count of each name is its mult
set pair_order {D M1 M2 M2 M1 M1 M2 M2 M1 D}
set pmos_order {D MP2 MP3 MP0 MP1 MP3 MP2 D}
set nmos_rows {
    {D MN3 MN1 MN2 MN2 MN1 MN0 D}
    {D D MN1 MN2 MN2 MN1 MN3 D}
}

# Placement and wiring
set x0 110.0
set res_y 16.0
set nmos_y 48.0
set follower_y 76.0
set pair_y 108.0
set pmos_y 133.0
set top_y 145.0
set gap 1.5
set res_dummies 2
set track_w 0.4
set trunk_w 0.6

set out build/layout/sense_amp.gds

# Keep the kit's SRAM sense_amp cell off the search path
path search ""
drc off
units internal
snap internal
load sense_amp

# Round to the 5 nm grid
proc grid {x} {
    return [format %.3f [expr {round($x * 200.0) / 200.0}]]
}

# Paint rectangles and wires in um
proc setbox {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 w} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# Draw a minimum via with the kit's procedure
proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    setbox [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${level}_draw
}

# Metal1 up to metal3 at one point
proc stack {x y} {
    via 1 $x $y
    via 2 $x $y
}

# Make one device cell from the kit's generator and return its name
proc device {type args} {
    set before [cellname list allcells]
    box values 0 0 0 0
    magic::gencell sky130::$type scratch {*}$args
    select cell scratch
    delete
    select clear
    foreach name [cellname list allcells] {
        if {[string match ${type}_* $name] && $name ni $before && ![info exists ::made($name)]} {
            set ::made($name) 1
            return $name
        }
    }
    error "layout: no cell made for $type"
}

# Place a cell by its origin
proc place {cell x y} {
    setbox $x $y $x $y
    getcell $cell child 0 0
}

# Ring of taps around a centre, in its own cell
proc ring {name x y width height kind} {
    set rules $sky130::ruleset
    if {$kind eq "n"} {
        dict set rules plus_diff_type mvnsd
        dict set rules plus_contact_type mvnsc
        dict set rules sub_type nwell
        dict set rules guard_sub_type nwell
        dict set rules guard_sub_surround 0.33
        dict set rules diff_surround 0.06
    } elseif {$kind eq "p"} {
        dict set rules plus_diff_type mvpsd
        dict set rules plus_contact_type mvpsc
        dict set rules sub_type psub
        dict set rules guard_sub_surround 0
    } else {
        dict set rules plus_diff_type psd
        dict set rules plus_contact_type psc
        dict set rules sub_type psub
        dict set rules guard_sub_surround 0
    }
    # Stop the side contacts short of the corners to keep mcon spacing
    dict set rules viagb 100
    dict set rules viagt 100
    dict set rules viagl [expr {100.0 * ($height - 1.2) / ($height - 0.17)}]
    dict set rules viagr [expr {100.0 * ($height - 1.2) / ($height - 0.17)}]
    dict set rules full_metal 1
    load $name
    box values 0 0 0 0
    sky130::guard_ring $width $height $rules
    load sense_amp
    place $name $x $y
}

# Terminal positions of a device drawn at (x, y)
proc source_x {x l} {return [expr {$x - $l / 2 - 0.145}]}
proc drain_x {x l} {return [expr {$x + $l / 2 + 0.145}]}
proc gate_y {y w side} {return [expr {$y + $side * ($w / 2 + 0.355)}]}

# Drop a stripe onto its net's track and note how far the track must reach
proc tap {net row x} {
    global row_y reach
    via 1 $x $row_y($net,$row)
    lappend reach($net,$row) $x
}

# Draw each noted track from its trunk to its farthest tap, and join the trunk
# Tracks run no further than needed, to keep D2 and VG light.
proc draw_tracks {row} {
    global row_y reach trunk track_w
    foreach key [array names reach *,$row] {
        set net [lindex [split $key ,] 0]
        set xs [concat $reach($key) $trunk($net)]
        hwire metal2 $row_y($key) [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $track_w
        via 2 $trunk($net) $row_y($key)
    }
}

# Spread the metal2 tracks of a row evenly over its stripes
proc tracks {nets half} {
    set result {}
    set step [expr {2.0 * $half / ([llength $nets] - 1)}]
    set i 0
    foreach net $nets {
        lappend result $net [expr {-$half + $i * $step}]
        incr i
    }
    return $result
}

# Tie the lower gate contact of a dummy to its source stripe
proc dummy_gate {x y l w} {
    set bottom [expr {$y - $w / 2}]
    rect metal1 [expr {$x - $l / 2 - 0.26}] [expr {$bottom - 0.435}] [expr {$x - $l / 2 + 0.3}] [expr {$bottom + 0.2}]
}

# Gate line over the upper gate contacts of a row
# Place one row of units in order, tapping each source and drain to its net
proc place_units {cell order nets left pitch y l w row} {
    for {set i 0} {$i < [llength $order]} {incr i} {
        set name [lindex $order $i]
        set x [expr {$left + $i * $pitch}]
        place $cell $x $y
        lassign [dict get $nets $name] s d
        tap $s $row [source_x $x $l]
        tap $d $row [drain_x $x $l]
        if {$name eq "D"} {dummy_gate $x $y $l $w}
    }
}

proc gate_bus {x1 x2 y w} {
    set centre [gate_y $y $w 1]
    hwire metal1 $centre $x1 $x2 0.3
}

# Make the device cells
set pair_units [llength [lsearch -all $pair_order M1]]
set pair_unit_w [expr {$pair_w / $pair_units}]
set pair_cell [device sky130_fd_pr__pfet_g5v0d10v5 w $pair_unit_w l $pair_l nf 1 guard 0]
set sink_cell [device sky130_fd_pr__pfet_g5v0d10v5 w $sink_w l $sink_l nf 1 guard 0]
set pbias_cell [device sky130_fd_pr__pfet_g5v0d10v5 w $pbias_w l $pbias_l nf 1 guard 0]
set follower_cell [device sky130_fd_pr__pfet_g5v0d10v5 w $follower_w l $follower_l nf 1 guard 0]
set nbias_cell [device sky130_fd_pr__nfet_g5v0d10v5 w $nbias_w l $nbias_l nf 1 guard 0]
set res_count [expr {2 * $r3_units + 2 + 2 * $res_dummies}]
set res_cell [device sky130_fd_pr__res_high_po_2p85 l $res_l nx $res_count guard 0]
set cc_cell [device sky130_fd_pr__cap_mim_m3_1 w $cc_w l $cc_l]

# Trunk columns on metal3
set res_pitch 3.33
proc res_x {position} {
    global x0 res_pitch res_count
    return [expr {$x0 + ($position - ($res_count - 1) / 2.0) * $res_pitch}]
}
set centre [expr {$res_count / 2}]
set r4a_pos [expr {$centre - 1}]
set r4b_pos $centre
set trunk(R3T) [res_x $res_dummies]
set trunk(R3R) [res_x [expr {$res_dummies + 1}]]
set trunk(A) [res_x $r4a_pos]
set trunk(B) [res_x $r4b_pos]
set trunk(VSNR) [expr {$x0 - 18.0}]
set trunk(VSNS) [expr {$x0 - 15.0}]
set trunk(NB) [expr {$x0 - 12.0}]
set trunk(VG) [expr {$x0 - 9.0}]
set trunk(IB) [expr {$x0 - 6.0}]
set trunk(D2) [expr {$x0 + 8.0}]
set trunk(GND) [expr {$x0 + 11.0}]
set trunk(VIN) [expr {$x0 + 14.0}]

# Resistor array
# Order: dummies, R3 and its replica alternating, R4 and R4B in the middle,
# the replica and R3 alternating, dummies
place $res_cell $x0 $res_y
set order {}
for {set i 0} {$i < $res_count} {incr i} {
    if {$i < $res_dummies || $i >= $res_count - $res_dummies} {
        lappend order D
    } elseif {$i == $r4a_pos} {
        lappend order R4A
    } elseif {$i == $r4b_pos} {
        lappend order R4B
    } elseif {$i < $r4a_pos} {
        lappend order [expr {($i - $res_dummies) % 2 == 0 ? "R3" : "RR"}]
    } else {
        lappend order [expr {($i - $r4b_pos) % 2 == 1 ? "RR" : "R3"}]
    }
}

set body_half [expr {($res_l - 0.16) / 2}]
set pad_low [expr {$body_half + 0.055}]
set pad_high [expr {$body_half + 2.1}]
set pad_half 1.405
set res_top_pad [expr {$res_y + $pad_high}]
set res_bottom_pad [expr {$res_y - $pad_high}]
set link_band [expr {$pad_low + 0.45}]
set exit_band [expr {$pad_high - 0.45}]
set r3_track [expr {$pad_high + 0.8}]
set res_ring_h [expr {2 * ($pad_high + 2.2)}]
set res_ring_w [expr {$res_count * $res_pitch + 3.0}]
ring res_ring $x0 $res_y $res_ring_w $res_ring_h ""
set res_ring_top [expr {$res_y + $res_ring_h / 2}]
set res_ring_bottom [expr {$res_y - $res_ring_h / 2}]

# Pad centre of a unit end, side 1 on top
proc pad_y {side band} {
    global res_y
    return [expr {$res_y + $side * $band}]
}

# Chain each string in series, alternating bottom and top links
# R3 links run on metal1 beyond the pads, replica links on metal2 over them.
foreach chain {R3 RR} {
    set units {}
    for {set i 0} {$i < $res_count} {incr i} {
        if {[lindex $order $i] eq $chain} {lappend units $i}
    }
    if {[llength $units] != $r3_units} {error "layout: $chain has [llength $units] units"}
    for {set k 0} {$k < $r3_units - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? -1 : 1}]
        set xa [res_x [lindex $units $k]]
        set xb [res_x [lindex $units [expr {$k + 1}]]]
        if {$chain eq "R3"} {
            set edge [expr {$res_y + $side * $pad_high}]
            set track [expr {$res_y + $side * $r3_track}]
            vwire metal1 $xa $edge $track 0.5
            vwire metal1 $xb $edge $track 0.5
            hwire metal1 $track $xa $xb 0.4
        } else {
            set y [pad_y $side $link_band]
            via 1 $xa $y
            via 1 $xb $y
            hwire metal2 $y $xa $xb $track_w
        }
    }
    set last [res_x [lindex $units end]]
    vwire metal1 $last $res_bottom_pad $res_ring_bottom 0.5
}

# Dummy units to the ring at both ends
for {set i 0} {$i < $res_count} {incr i} {
    if {[lindex $order $i] eq "D"} {
        vwire metal1 [res_x $i] $res_bottom_pad $res_ring_bottom 0.5
        vwire metal1 [res_x $i] $res_top_pad $res_ring_top 0.5
    }
}

# String ends and R4 ends leave upward on metal3
foreach {net position} [list R3T $res_dummies R3R [expr {$res_dummies + 1}] A $r4a_pos B $r4b_pos] {
    stack [res_x $position] [pad_y 1 $exit_band]
    set trunk_low($net) [pad_y 1 $exit_band]
}

# Sense inputs leave downward on metal2
foreach {net position} [list SNSP $r4a_pos SNSN $r4b_pos] {
    set x [res_x $position]
    set y [pad_y -1 $exit_band]
    via 1 $x $y
    vwire metal2 $x 0 $y $track_w
    setbox [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4
    label $net c metal2
}

# Ground the resistor ring
stack $trunk(GND) $res_ring_top
set trunk_low(GND) $res_ring_top

# NMOS sources in two rows, crossed so that each group shares one centroid
set nmos_pitch [expr {$nbias_l + 0.58 + $gap}]
set nmos_row_pitch [expr {$nbias_w + 4.0}]
set nmos_tracks [tracks {VG GND D2 NB B R3R} [expr {$nbias_w / 2 - 0.75}]]
set nmos_nets {
    D   {GND GND}
    MN0 {GND NB}
    MN1 {GND VG}
    MN2 {GND D2}
    MN3 {R3R B}
}
set rows [llength $nmos_rows]
set count [llength [lindex $nmos_rows 0]]
set nmos_left [expr {$x0 - ($count - 1) / 2.0 * $nmos_pitch}]
set nmos_right [expr {$x0 + ($count - 1) / 2.0 * $nmos_pitch}]
set row_x1 [expr {$nmos_left - $nmos_pitch / 2}]
set row_x2 [expr {$nmos_right + $nmos_pitch / 2}]
for {set r 0} {$r < $rows} {incr r} {
    set y0 [expr {$nmos_y + (($rows - 1) / 2.0 - $r) * $nmos_row_pitch}]
    set order [lindex $nmos_rows $r]
    foreach {net offset} $nmos_tracks {
        set row_y($net,nmos$r) [expr {$y0 + $offset}]
    }
    set segments {}
    set start ""
    for {set i 0} {$i <= $count} {incr i} {
        set name [expr {$i < $count ? [lindex $order $i] : "D"}]
        set x [expr {$nmos_left + $i * $nmos_pitch}]
        if {$i < $count} {
            place $nbias_cell $x $y0
            lassign [dict get $nmos_nets $name] s d
            tap $s nmos$r [source_x $x $nbias_l]
            tap $d nmos$r [drain_x $x $nbias_l]
            if {$name eq "D"} {dummy_gate $x $y0 $nbias_l $nbias_w}
        }
        if {$name ne "D" && $start eq ""} {
            set start $x
        } elseif {$name eq "D" && $start ne ""} {
            lappend segments $start [expr {$x - $nmos_pitch}]
            set start ""
        }
    }

    # Gate line in pieces between dummies, joined on metal2 over them
    set bus_y [gate_y $y0 $nbias_w 1]
    foreach {first last} $segments {
        gate_bus [expr {$first - $nbias_l / 2}] [expr {$last + $nbias_l / 2}] $y0 $nbias_w
        via 1 [expr {($first + $last) / 2}] $bus_y
    }
    set bus_x1 [expr {min($trunk(NB), ([lindex $segments 0] + [lindex $segments 1]) / 2)}]
    set bus_x2 [expr {max($trunk(NB), ([lindex $segments end-1] + [lindex $segments end]) / 2)}]
    hwire metal2 $bus_y $bus_x1 $bus_x2 $track_w
    via 2 $trunk(NB) $bus_y
    set trunk_low(NB) $bus_y
    draw_tracks nmos$r
}
set last_row [expr {$rows - 1}]
foreach net {VG D2} {
    set trunk_low($net) $row_y($net,nmos$last_row)
}
set nmos_ring_w [expr {$row_x2 - $row_x1 + 2.0}]
set nmos_ring_h [expr {($rows - 1) * $nmos_row_pitch + $nbias_w + 4.0}]
ring nmos_ring $x0 $nmos_y $nmos_ring_w $nmos_ring_h p
stack $trunk(GND) [expr {$nmos_y + $nmos_ring_h / 2}]

# Followers, each in its own well tied to its source
set follower_ring_w [expr {$follower_l + 0.58 + 4.0}]
set follower_ring_h [expr {$follower_w + 4.0}]
set follower_tracks [tracks {GND VSNS VSNR} [expr {$follower_w / 4}]]
foreach {net offset} $follower_tracks {
    set row_y($net,follower) [expr {$follower_y + $offset}]
}
set follower_x1 [expr {$trunk(R3R) + 12.0}]
set follower_x2 [expr {$follower_x1 + 14.0}]
foreach {name x output gate side} [list MF1 $follower_x1 VSNS R3T 1 MF2 $follower_x2 VSNR R3R -1] {
    place $follower_cell $x $follower_y
    ring [string tolower $name]_well $x $follower_y $follower_ring_w $follower_ring_h n
    tap $output follower [source_x $x $follower_l]
    tap GND follower [drain_x $x $follower_l]
    hwire metal1 [expr {$follower_y + $side * 7.0}] [expr {$x - $follower_ring_w / 2}] [source_x $x $follower_l] 0.3
    set y [gate_y $follower_y $follower_w $side]
    via 1 $x $y
    hwire metal2 $y $trunk($gate) $x $track_w
    via 2 $trunk($gate) $y
    set trunk_high($gate) $y
}
draw_tracks follower
set trunk_low(VSNS) $row_y(VSNS,follower)
set trunk_low(VSNR) $row_y(VSNR,follower)

# Compensation capacitor, top plate to D2, bottom plate to VIN
set cc_x [expr {$trunk(VIN) + 20.0}]
place $cc_cell $cc_x $follower_y
set cc_half_w [expr {$cc_w / 2 + 0.93}]
set cc_half_h [expr {$cc_l / 2 + 0.2}]
hwire metal3 $follower_y $trunk(VIN) [expr {$cc_x - $cc_half_w + 1.0}] 1.0
set trunk_low(VIN) [expr {$follower_y - 0.5}]
set plate_y [expr {$follower_y - 3.0}]
hwire metal4 $plate_y $trunk(D2) [expr {$cc_x - 2.0}] 1.0
via 3 $trunk(D2) $plate_y

# Upper n-well: common-gate pair, sink and PMOS sources
set pair_pitch [expr {$pair_l + 0.58 + $gap}]
set pair_tracks [tracks {A VG VIN D2 B R3T} [expr {$pair_unit_w / 2 - 1.2}]]
set pair_nets {
    D  {VIN VIN}
    M1 {A VG}
    M2 {B D2}
}
set count [llength $pair_order]
set pair_centre [expr {$x0 - 4.0}]
set pair_left [expr {$pair_centre - ($count - 1) / 2.0 * $pair_pitch}]
set pair_right [expr {$pair_centre + ($count - 1) / 2.0 * $pair_pitch}]
set sink_x [expr {$pair_right + $pair_pitch / 2 + $sink_l / 2 + 2.0}]
set well_x1 [expr {$pair_left - $pair_pitch / 2 - 1.0}]
set well_x2 [expr {$sink_x + 4.0}]
foreach {net offset} $pair_tracks {
    set row_y($net,pair) [expr {$pair_y + $offset}]
}
place_units $pair_cell $pair_order $pair_nets $pair_left $pair_pitch $pair_y $pair_l $pair_unit_w pair
gate_bus [expr {$pair_left + $pair_pitch - $pair_l / 2}] [expr {$pair_right - $pair_pitch + $pair_l / 2}] $pair_y $pair_unit_w
stack $trunk(VG) [gate_y $pair_y $pair_unit_w 1]
set trunk_high(VG) [gate_y $pair_y $pair_unit_w 1]
set trunk_high(A) $row_y(A,pair)
set trunk_high(B) $row_y(B,pair)
set trunk_high(R3T) $row_y(R3T,pair)

# Sink M3 beside the pair, gate to D2 above the row
place $sink_cell $sink_x $pair_y
tap A pair [source_x $sink_x $sink_l]
tap R3T pair [drain_x $sink_x $sink_l]
draw_tracks pair
set y [gate_y $pair_y $sink_w 1]
via 1 $sink_x $y
hwire metal2 $y $trunk(D2) $sink_x $track_w
via 2 $trunk(D2) $y
set trunk_high(D2) $y

# PMOS sources: dummies, MP2 MP3 MP0 MP1 MP3 MP2, dummies
set pmos_pitch [expr {$pbias_l + 0.58 + $gap}]
set pmos_tracks [tracks {VIN IB NB VSNS VSNR} [expr {$pbias_w / 2 - 1.0}]]
set pmos_nets {
    D   {VIN VIN}
    MP0 {VIN IB}
    MP1 {VIN NB}
    MP2 {VIN VSNS}
    MP3 {VIN VSNR}
}
set count [llength $pmos_order]
set pmos_left [expr {$x0 - ($count - 1) / 2.0 * $pmos_pitch}]
set pmos_right [expr {$x0 + ($count - 1) / 2.0 * $pmos_pitch}]
foreach {net offset} $pmos_tracks {
    set row_y($net,pmos) [expr {$pmos_y + $offset}]
}
place_units $pbias_cell $pmos_order $pmos_nets $pmos_left $pmos_pitch $pmos_y $pbias_l $pbias_w pmos
gate_bus [expr {$pmos_left + $pmos_pitch - $pbias_l / 2}] [expr {$pmos_right - $pmos_pitch + $pbias_l / 2}] $pmos_y $pbias_w
stack $trunk(IB) [gate_y $pmos_y $pbias_w 1]
draw_tracks pmos
set trunk_high(NB) $row_y(NB,pmos)
set trunk_low(IB) $row_y(IB,pmos)

# One n-well over the pair, the sink and the PMOS sources, with a tap ring
# around each row to keep every p-diffusion within 15 um of a tap
set well_y1 [expr {$pair_y - $sink_w / 2 - 2.0}]
set well_y2 [expr {$pmos_y + $pbias_w / 2 + 2.0}]
set split_low [expr {$pair_y + $sink_w / 2 + 2.0}]
set split_high [expr {$pmos_y - $pbias_w / 2 - 2.0}]
set well_w [expr {$well_x2 - $well_x1}]
set well_xc [expr {($well_x1 + $well_x2) / 2}]
rect nwell $well_x1 $well_y1 $well_x2 $well_y2
ring pair_well $well_xc [expr {($well_y1 + $split_low) / 2}] $well_w [expr {$split_low - $well_y1}] n
ring pmos_well $well_xc [expr {($split_high + $well_y2) / 2}] $well_w [expr {$well_y2 - $split_high}] n
stack $trunk(VIN) $split_low
stack $trunk(VIN) $well_y2

# Trunks, and the ports on metal3 at the top edge
foreach net {VIN GND IB VSNS VSNR} {
    set trunk_high($net) $top_y
}
foreach net [array names trunk] {
    vwire metal3 $trunk($net) [expr {$trunk_low($net) - 0.3}] [expr {$trunk_high($net) + 0.3}] $trunk_w
}
foreach net {VIN GND IB VSNS VSNR} {
    setbox [expr {$trunk($net) - 0.3}] [expr {$top_y - 0.3}] [expr {$trunk($net) + 0.3}] [expr {$top_y + 0.3}]
    label $net c metal3
}

select top cell
gds write $out
puts "layout: wrote $out"
quit -noprompt
