# khn_lpf layout

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Device sizes (um) and unit counts
set m1_w 1.0
set m1_l 8.0
set out_w 1.0
set out_l 8.0
set follower_w 4.0
set follower_l 1.0
set cascode_w 4.0
set cascode_l 1.0
set bias_w 4.0
set bias_l 2.0
set unit_count 2
set cap_w 22.0
set cap_l 22.0

# Spacings (um)
set device_gap 0.4
set track_pitch 0.6
set track_width 0.3
set stub_width 0.23
set column_pitch 0.6
set cap_gap 3.0
set well_margin 0.4

# Procedures of this cell

# Return the generator options that put the gate contact on one side
proc gate_options {gate_side} {
    if {$gate_side eq "top"} {
        return {topc 1 botc 0}
    }
    return {topc 0 botc 1}
}

# Draw a vertical met1 stub of the standard width between two heights
proc stub {x ya yb} {
    global stub_width
    set half [expr {$stub_width / 2.0}]
    paint_box m1 [expr {$x - $half}] [expr {min($ya, $yb)}] \
        [expr {$x + $half}] [expr {max($ya, $yb)}]
}

# Drop a via1 onto a met2 track and remember how far the track must reach
proc tap_track {track x} {
    global track_y track_reach
    set y $track_y($track)
    draw_contact_stack m1 m2 $x $y
    reach_track $track $x
}

# Widen the span of a track to x
proc reach_track {track x} {
    global track_reach
    if {[info exists track_reach($track)]} {
        lassign $track_reach($track) low high
        set track_reach($track) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set track_reach($track) [list $x $x]
    }
}

# Paint every met2 track over the span of its vias
proc draw_tracks {} {
    global track_y track_reach track_width
    foreach track [array names track_reach] {
        lassign $track_reach($track) low high
        set y $track_y($track)
        set half [expr {$track_width / 2.0}]
        paint_box m2 [expr {$low - 0.16}] [expr {$y - $half}] \
            [expr {$high + 0.16}] [expr {$y + $half}]
    }
}

# Place one row of single-finger devices, one per slot of the given pitch
# Each entry is {name model w l left right gate}, where left, right and gate are nets.
# Every diffusion has its lower edge at edge_y.
proc place_row {entries x0 edge_y gate_side pitch} {
    global device_gap device
    set slot 0
    foreach entry $entries {
        lassign $entry name model w l left right gate
        set centre_x [expr {$x0 + $slot * $pitch + ($pitch - $device_gap) / 2.0}]
        set diff_y1 $edge_y
        set diff_y2 [expr {$edge_y + $w}]
        place_device $model $name $centre_x [expr {($diff_y1 + $diff_y2) / 2.0}] \
            $w $l 1 [gate_options $gate_side]

        # Gate strip edge away from the channel
        if {[string match *pfet* $model]} {
            set gate_reach 0.435
        } else {
            set gate_reach 0.39
        }
        if {$gate_side eq "top"} {
            set gate_edge [expr {$diff_y2 + $gate_reach}]
        } else {
            set gate_edge [expr {$diff_y1 - $gate_reach}]
        }
        set device($name) [dict create x $centre_x l $l w $w \
            y1 $diff_y1 y2 $diff_y2 gate_edge $gate_edge \
            left_x [expr {$centre_x - $l / 2.0 - 0.145}] \
            right_x [expr {$centre_x + $l / 2.0 + 0.145}] \
            left $left right $right gate $gate]
        incr slot
    }
    return [expr {$x0 + $slot * $pitch - $device_gap}]
}

# Connect the source and drain strips of a placed device to their tracks
proc connect_terminals {name track_of} {
    global device track_y
    set d $device($name)
    foreach side {left right} {
        set net [dict get $d $side]
        set track [dict get $track_of $net]
        set x [dict get $d ${side}_x]
        set y $track_y($track)
        if {$y < [dict get $d y1]} {
            stub $x [dict get $d y2] $y
        } else {
            stub $x [dict get $d y1] $y
        }
        tap_track $track $x
    }
}

# Build the common-centroid order of two groups (A B B A for two units each)
proc centroid_order {first second count} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} {
            lappend order $first $second
        } else {
            lappend order $second $first
        }
    }
    return $order
}

# Place a MiM capacitor from the generator, flattened, centred at x y um
proc place_capacitor {name orient x y w l} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    set definition [instance list celldef $name]
    select cell $name
    delete
    getcell $definition $orient child 0 0 parent [um $x] [um $y]
    identify $name
    flatten -doinplace $name
    cellname delete $definition
    select clear
    puts [format "layout: placed %s (cap_mim_m3_1 W=%s L=%s) at %.3f %.3f" $name $w $l $x $y]
}

# Read the port labels of a .mag file as name -> {layer x1 y1 x2 y2} in um (last label wins)
proc read_ports {path} {
    set scale 0.01
    set ports [dict create]
    set file [open $path]
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) -?\d+ (\S+)} $line \
                -> layer x1 y1 x2 y2 name]} {
            dict set ports $name [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $file
    return $ports
}

# Return a pin of the pseudo-resistor as a met2 box, dropping a via1 onto a met1 pin
proc pin_on_met2 {name} {
    global prres_pin
    lassign $prres_pin($name) layer x1 y1 x2 y2
    if {$layer eq "metal1"} {
        draw_contact_stack m1 m2 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Set the heights of the stack, from the bottom rail up
proc stack_heights {y0} {
    global track_y track_pitch row_a_w row_b_w bias_w
    global rail_bottom row_b_bottom row_b_top row_a_bottom rail_top
    set rail_bottom [list $y0 [expr {$y0 + 0.41}]]
    set track_y(VBP) [expr {$y0 + 0.86}]
    set track_y(VBF) [expr {$track_y(VBP) + $track_pitch}]
    set gate_bar_y [expr {$track_y(VBF) + 0.45}]
    set row_b_bottom [expr {$gate_bar_y + 0.39}]
    set row_b_top [expr {$row_b_bottom + max($row_b_w, $bias_w)}]
    set index 0
    foreach track {VDD VSSB OUT Y OCB XB OCA XA VSSA} {
        set track_y($track) [expr {$row_b_top + 0.5 + $index * $track_pitch}]
        incr index
    }
    set row_a_bottom [expr {$track_y(VSSA) + 0.5}]
    set row_a_gate [expr {$row_a_bottom + $row_a_w + 0.39}]
    set track_y(YG) [expr {$row_a_gate + 0.46}]
    set track_y(G) [expr {$track_y(YG) + $track_pitch}]
    set rail_top [list [expr {$track_y(G) + 0.46}] [expr {$track_y(G) + 0.87}]]
}

# Top cell
set letters {A B C D E F G H}
start_cell khn_lpf

# Row pitches
set row_a_l [expr {max($m1_l, $out_l)}]
set row_a_w [expr {max($m1_w, $out_w)}]
set row_b_l [expr {max($follower_l, $cascode_l)}]
set row_b_w [expr {max($follower_w, $cascode_w)}]
set row_a_pitch [expr {$row_a_l + 0.58 + $device_gap}]
set row_b_pitch [expr {$row_b_l + 0.58 + $device_gap}]
set row_c_pitch [expr {$bias_l + 0.58 + $device_gap}]

# Columns at the left edge
set column_x(VSS) 0.3
set column_x(Y) [expr {$column_x(VSS) + $column_pitch}]
set column_x(X) [expr {$column_x(Y) + $column_pitch}]
set column_x(OC) [expr {$column_x(X) + $column_pitch}]
set row_x0 [expr {$column_x(OC) + 0.5}]
set row_a_end [expr {$row_x0 + (2 * $unit_count + 2) * $row_a_pitch - $device_gap}]

# Measure the pseudo-resistor, mirrored so that its pins face the right edge, and place it after row C
getcell khn_prres h child 0 0 parent 0 0
identify XRG
select cell XRG
units microns
lassign [box values] prres_x1 prres_y1 prres_x2 prres_y2
units internal
select cell XRG
delete
set prres_top [expr {$prres_y2 - $prres_y1}]

# Lift the stack until the lowest track of row A clears the pseudo-resistor
stack_heights 0.0
set y0 [expr {max(0.18 + $well_margin, $prres_top + 0.6 - $track_y(OCA))}]
stack_heights $y0

# Row of M1 and the output group
set entries [list [list XDA1 sky130_fd_pr__nfet_01v8 $m1_w $m1_l VSS VSS VSS]]
set count(M1) 0
set count(OUT) 0
set position 0
foreach group [centroid_order M1 OUT $unit_count] {
    incr position
    set letter [lindex $letters $count($group)]
    incr count($group)
    if {$group eq "M1"} {
        set name XM1$letter
        set w $m1_w
        set l $m1_l
        set drain X
        set gate Y
    } else {
        set name XO$letter
        set w $out_w
        set l $out_l
        set drain OC
        set gate G
    }
    if {$position % 2 == 1} {
        lappend entries [list $name sky130_fd_pr__nfet_01v8 $w $l VSS $drain $gate]
    } else {
        lappend entries [list $name sky130_fd_pr__nfet_01v8 $w $l $drain VSS $gate]
    }
}
lappend entries [list XDA2 sky130_fd_pr__nfet_01v8 $m1_w $m1_l VSS VSS VSS]
set row_a_names {}
foreach entry $entries {
    lappend row_a_names [lindex $entry 0]
}
place_row $entries $row_x0 $row_a_bottom top $row_a_pitch

# Row of the followers and the output cascodes
set entries [list [list XDB1 sky130_fd_pr__nfet_01v8 $follower_w $follower_l VSS VSS VSS]]
set count(F) 0
set count(C) 0
set position 0
foreach group [centroid_order F C $unit_count] {
    incr position
    set letter [lindex $letters $count($group)]
    incr count($group)
    if {$group eq "F"} {
        set name XMF$letter
        set w $follower_w
        set l $follower_l
        set source X
        set drain Y
    } else {
        set name XC$letter
        set w $cascode_w
        set l $cascode_l
        set source OC
        set drain OUT
    }
    if {$position % 2 == 1} {
        lappend entries [list $name sky130_fd_pr__nfet_01v8 $w $l $source $drain VBF]
    } else {
        lappend entries [list $name sky130_fd_pr__nfet_01v8 $w $l $drain $source VBF]
    }
}
lappend entries [list XDB2 sky130_fd_pr__nfet_01v8 $follower_w $follower_l VSS VSS VSS]
set row_b_names {}
foreach entry $entries {
    lappend row_b_names [lindex $entry 0]
}
set row_b_end [place_row $entries $row_x0 $row_b_bottom bottom $row_b_pitch]

# Row of the pMOS bias sources in their own n-well
set row_c_x0 [expr {$row_b_end + 0.34 + 0.18 + $well_margin + 0.5}]
set entries [list [list XDC1 sky130_fd_pr__pfet_01v8 $bias_w $bias_l VDD VDD VDD]]
for {set i 0} {$i < $unit_count} {incr i} {
    set name XMB[lindex $letters $i]
    if {$i % 2 == 0} {
        lappend entries [list $name sky130_fd_pr__pfet_01v8 $bias_w $bias_l VDD Y VBP]
    } else {
        lappend entries [list $name sky130_fd_pr__pfet_01v8 $bias_w $bias_l Y VDD VBP]
    }
}
lappend entries [list XDC2 sky130_fd_pr__pfet_01v8 $bias_w $bias_l VDD VDD VDD]
set row_c_names {}
foreach entry $entries {
    lappend row_c_names [lindex $entry 0]
}
set row_c_end [place_row $entries $row_c_x0 $row_b_bottom bottom $row_c_pitch]
set column_x(VDD) [expr {$row_c_end + 0.5}]
set well_box [list [expr {$row_c_x0 - 0.18 - $well_margin}] [expr {$y0 - 0.18 - $well_margin}] \
    [expr {$column_x(VDD) + 0.16 + $well_margin}] [expr {$row_b_top + 0.18 + $well_margin}]]
paint_box nwell {*}$well_box

# Place the pseudo-resistor at the end of row A, or a well margin right of the well of row C
# where it is too wide to stand beside rows B and C
set block_right [expr {max($row_a_end, [lindex $well_box 2] + $well_margin + $prres_x2 - $prres_x1)}]
set prres_shift_x [expr {$block_right - $prres_x2}]
set prres_shift_y [expr {-$prres_y1}]
getcell khn_prres h child 0 0 parent [um $prres_shift_x] [um $prres_shift_y]
identify XRG
set prres_left [expr {$prres_x1 + $prres_shift_x}]
puts [format "layout: placed XRG (khn_prres) from %.3f 0 to %.3f %.3f" $prres_left $block_right $prres_top]

# Turn the pins of the pseudo-resistor into top-cell coordinates
foreach {name pin} [read_ports khn_prres.mag] {
    lassign $pin layer x1 y1 x2 y2
    set prres_pin($name) [list $layer [expr {$prres_shift_x - $x2}] [expr {$prres_shift_y + $y1}] \
        [expr {$prres_shift_x - $x1}] [expr {$prres_shift_y + $y2}]]
}

# Columns at the right edge
set column_x(VSSR) [expr {$block_right + 0.5}]
set column_x(YR) [expr {$column_x(VSSR) + $column_pitch}]
set column_x(G) [expr {$column_x(YR) + $column_pitch}]
set right_edge [expr {$column_x(G) + 0.5}]

# Substrate and well taps
draw_tap p [expr {$column_x(VSS) - 0.2}] [lindex $rail_bottom 0] \
    [expr {$row_b_end + 0.2}] [lindex $rail_bottom 1]
draw_tap p [expr {$column_x(VSS) - 0.2}] [lindex $rail_top 0] \
    [expr {$right_edge - 0.1}] [lindex $rail_top 1]
draw_tap n [expr {$row_c_x0 - 0.2}] [lindex $rail_bottom 0] \
    [expr {$column_x(VDD) + 0.16}] [lindex $rail_bottom 1]

# Row A wiring
puts "layout: wiring the rows"
set track_of_a [dict create VSS VSSA X XA OC OCA]
foreach name $row_a_names {
    connect_terminals $name $track_of_a
    set d $device($name)
    set x [dict get $d x]
    set edge [dict get $d gate_edge]
    switch [dict get $d gate] {
        VSS {stub $x [expr {$edge - 0.23}] [lindex $rail_top 0]}
        Y {
            stub $x [expr {$edge - 0.23}] $track_y(YG)
            tap_track YG $x
        }
        G {
            stub $x [expr {$edge - 0.23}] $track_y(G)
            tap_track G $x
        }
    }
}

# Rows B and C wiring
set track_of_b [dict create VSS VSSB X XB OC OCB Y Y OUT OUT VDD VDD]
foreach name [concat $row_b_names $row_c_names] {
    connect_terminals $name $track_of_b
    set d $device($name)
    set x [dict get $d x]
    set edge [dict get $d gate_edge]
    if {[dict get $d gate] in {VSS VDD}} {
        stub $x [expr {$edge + 0.23}] [lindex $rail_bottom 1]
    }
}

# Gate bars of VBF and VBP
foreach {names net} [list $row_b_names VBF $row_c_names VBP] {
    set inner [lrange $names 1 end-1]
    set first $device([lindex $inner 0])
    set last $device([lindex $inner end])
    set edge [dict get $first gate_edge]
    set x1 [expr {[dict get $first x] - [dict get $first l] / 2.0 + 0.02}]
    set x2 [expr {[dict get $last x] + [dict get $last l] / 2.0 - 0.02}]
    paint_box m1 $x1 $edge $x2 [expr {$edge + 0.23}]
    set x [expr {($x1 + $x2) / 2.0}]
    stub $x [expr {$edge + 0.23}] $track_y($net)
    tap_track $net $x
}

# Jumpers at the left edge
stub $column_x(VSS) [lindex $rail_bottom 0] [lindex $rail_top 1]
tap_track VSSB $column_x(VSS)
tap_track VSSA $column_x(VSS)
stub $column_x(Y) $track_y(Y) $track_y(YG)
tap_track Y $column_x(Y)
tap_track YG $column_x(Y)
stub $column_x(X) $track_y(XB) $track_y(XA)
tap_track XB $column_x(X)
tap_track XA $column_x(X)
stub $column_x(OC) $track_y(OCB) $track_y(OCA)
tap_track OCB $column_x(OC)
tap_track OCA $column_x(OC)

# Well tie of the bias row and supply of the pseudo-resistor
lassign $prres_pin(VDD) layer x1 y1 x2 y2
stub $column_x(VDD) [lindex $rail_bottom 0] [expr {max($track_y(VDD), $y2)}]
tap_track VDD $column_x(VDD)
paint_box m1 [expr {$column_x(VDD) - 0.115}] $y1 [expr {$x1 + 0.1}] $y2

# Jumpers at the right edge
lassign $prres_pin(VSS) layer x1 y1 x2 y2
paint_box m1 [expr {$x2 - 0.1}] $y1 [expr {$column_x(VSSR) + 0.115}] $y2
stub $column_x(VSSR) $y1 $track_y(VSSA)
tap_track VSSA $column_x(VSSR)
foreach {pin column track} {A YR YG B G G} {
    lassign [pin_on_met2 $pin] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    paint_box m2 [expr {$x2 - 0.1}] $y1 $column_x($column) $y2
    draw_contact_stack m1 m2 $column_x($column) $y
    stub $column_x($column) $y $track_y($track)
    tap_track $track $column_x($column)
}

# Capacitors over the rows
# The generator's bottom plate reaches 0.2 um past the MiM on three sides and 1.66 um on
# the side of its own via3 strip. XC1 is mirrored so that both top plates face the gap.
set cap_centre_x [expr {($row_x0 + $row_a_end) / 2.0}]
set cap_half [expr {($cap_w + 1.86) / 2.0}]
set cap_y [expr {($cap_l + 0.4) / 2.0}]
place_capacitor XC1 h [expr {$cap_centre_x - $cap_gap / 2.0 - $cap_half}] $cap_y $cap_w $cap_l
place_capacitor XC2 0 [expr {$cap_centre_x + $cap_gap / 2.0 + $cap_half}] $cap_y $cap_w $cap_l

# Tie the top plates and bring G down to its track
# The met3 island of the via stack must stay 1.34 um from either MiM (capm.11), which sets cap_gap.
set plate_edge [expr {$cap_gap / 2.0 + 0.2 + 0.195}]
paint_box m4 [expr {$cap_centre_x - $plate_edge - 1.0}] [expr {$track_y(G) - 1.0}] \
    [expr {$cap_centre_x + $plate_edge + 1.0}] [expr {$track_y(G) + 1.0}]
draw_contact_stack m2 m3 $cap_centre_x $track_y(G)
paint_centred via3 $cap_centre_x $track_y(G) 0.32 0.32
reach_track G $cap_centre_x

# Tie the bottom plates to VSS
# Drop the via2 into the plate margin beside the via3 strip, because via2 may not sit under a MiM.
foreach side {-1 1} {
    set x [expr {$cap_centre_x + $side * ($cap_gap / 2.0 + 2.0 * $cap_half - 1.1)}]
    set y [expr {([lindex $rail_top 0] + [lindex $rail_top 1]) / 2.0}]
    draw_contact_stack m1 m3 $x $y
}

# Tracks
puts "layout: drawing the tracks and ports"
reach_track XB 0.16
reach_track OUT 0.16
reach_track VDD 0.16
reach_track VBF 0.16
reach_track VBP 0.16
draw_tracks

# Ports
set half [expr {$track_width / 2.0}]
label_port X 1 m2 0.0 [expr {$track_y(XB) - $half}] 0.4 [expr {$track_y(XB) + $half}]
label_port OUT 2 m2 0.0 [expr {$track_y(OUT) - $half}] 0.4 [expr {$track_y(OUT) + $half}]
label_port VBF 3 m2 0.0 [expr {$track_y(VBF) - $half}] 0.4 [expr {$track_y(VBF) + $half}]
label_port VBP 4 m2 0.0 [expr {$track_y(VBP) - $half}] 0.4 [expr {$track_y(VBP) + $half}]
foreach {name index} {VCP 5 VCN 6 VBN 7} {
    lassign [pin_on_met2 $name] x1 y1 x2 y2
    paint_box m2 [expr {$x2 - 0.1}] $y1 $right_edge $y2
    label_port $name $index m2 [expr {$right_edge - 0.4}] $y1 $right_edge $y2
}
label_port VDD 8 m2 0.0 [expr {$track_y(VDD) - $half}] 0.4 [expr {$track_y(VDD) + $half}] power
label_port VSS 9 m1 [expr {$column_x(VSS) - 0.115}] [lindex $rail_bottom 0] \
    [expr {$column_x(VSS) + 0.115}] [lindex $rail_bottom 1] ground

write_cell khn_lpf ../gds/khn_lpf.gds
quit -noprompt
