# Pseudo-resistor cell khn_prres

# Device sizes (um) and finger counts
array set width  {XMN 1 XMP 2 XMR 2 XMSP 1 XMFP 2 XMSN 1 XMDP 1 XMSC 1 XMPD 1 XMND 1}
array set length {XMN 2 XMP 2 XMR 2 XMSP 16 XMFP 2 XMPD 2 XMND 2 XMSN 6 XMDP 6 XMSC 6}
array set fingers {XMR 16 XMPD 16 XMND 16}
set dummy_length 0.5

# Generator geometry (um)
set contact_offset 0.145
set diffusion_end 0.29
set strip_half 0.115
set pad_offset(nfet) 0.275
set pad_offset(pfet) 0.32
set pad_half 0.115
set pad_inset 0.02
set gate_head(nfet) 0.44
set gate_head(pfet) 0.485
set poly_endcap 0.13

# Layout rules and margins (um)
set diffusion_space 0.27
set ndiff_to_nwell 0.34
set ptap_to_nwell 0.13
set poly_space 0.21
set contact_to_tap 0.235
set contact_half 0.085
set nwell_space 1.27
set nwell_enclosure 0.18
set tap_width 0.29
set rail_height 0.34
set implant_margin 0.125
set metal_space 0.14
set pad_size 0.32
set edge_margin 0.4

# Keep every n-well this far inside the right edge, so that the well of the khn_lpf source row,
# which ends 0.4 um short of that edge, stays an n-well space away
set well_edge_margin 0.87

source [file join [file dirname [info script]] common.tcl]

# Device geometry helpers, for one finger or a row of fingers with shared diffusion
proc fingers_of {name} {
    if {[info exists ::fingers($name)]} {
        return $::fingers($name)
    }
    return 1
}
proc pitch {name} { return [expr {$::length($name) + 2 * $::contact_offset}] }
proc span {name} {
    return [expr {[fingers_of $name] * [pitch $name] - 2 * $::contact_offset}]
}
proc gate_left {name {finger 0}} {
    return [expr {$::center_x($name) - [span $name] / 2.0 + $finger * [pitch $name]}]
}
proc gate_right {name {finger end}} {
    if {$finger eq "end"} {
        set finger [expr {[fingers_of $name] - 1}]
    }
    return [expr {[gate_left $name $finger] + $::length($name)}]
}
proc strip_x {name index} {
    if {$index eq "end"} {
        set index [fingers_of $name]
    }
    return [expr {[gate_left $name] - $::contact_offset + $index * [pitch $name]}]
}
proc strip_left {name} { return [strip_x $name 0] }
proc strip_right {name} { return [strip_x $name end] }
proc diffusion_left {name} { return [expr {[gate_left $name] - $::diffusion_end}] }
proc diffusion_right {name} { return [expr {[gate_right $name] + $::diffusion_end}] }
proc bottom {name} { return [expr {$::center_y($name) - $::width($name) / 2.0}] }
proc top {name} { return [expr {$::center_y($name) + $::width($name) / 2.0}] }
proc pad_y {name side} {
    set offset [expr {$::width($name) / 2.0 + $::pad_offset($::kind($name))}]
    if {$side eq "top"} {
        return [expr {$::center_y($name) + $offset}]
    }
    return [expr {$::center_y($name) - $offset}]
}
proc pad_left {name {finger 0}} { return [expr {[gate_left $name $finger] + $::pad_inset}] }
proc pad_right {name {finger end}} { return [expr {[gate_right $name $finger] - $::pad_inset}] }

# Middle of the gate of the finger of a device nearest to x
proc nearest_gate {name x} {
    set finger [expr {int(round(($x - [gate_left $name] - $::length($name) / 2.0) / [pitch $name]))}]
    set finger [expr {max(0, min([fingers_of $name] - 1, $finger))}]
    return [expr {[gate_left $name $finger] + $::length($name) / 2.0}]
}

# Even strip of a device nearest to x on its right
proc even_strip_right_of {name x} {
    set index [expr {2 * int(ceil(($x - [strip_x $name 0]) / (2.0 * [pitch $name])))}]
    return [strip_x $name [expr {max(0, min([fingers_of $name], $index))}]]
}

# Centre of a device one diffusion space right of another
proc next_to {previous name} {
    return [expr {[diffusion_right $previous] + $::diffusion_space \
        + $::diffusion_end + [span $name] / 2.0}]
}

# Paint a straight wire of strip width
proc wire {layer x1 y1 x2 y2} {
    set half $::strip_half
    if {$x1 == $x2} {
        paint_box $layer [expr {$x1 - $half}] [expr {min($y1, $y2)}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2)}]
    } else {
        paint_box $layer [expr {min($x1, $x2)}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2)}] [expr {$y1 + $half}]
    }
}

# Paint met1 over a whole dummy, its strips and its gate pad, from y1 to y2
proc cover_dummy {name y1 y2} {
    paint_box m1 [expr {[strip_left $name] - $::strip_half}] $y1 \
        [expr {[strip_right $name] + $::strip_half}] $y2
}

# Divider halves: half A holds half the diodes and the copy, which shares its last source strip
foreach divider {XMPD XMND} {
    foreach half {A B} {
        set width($divider$half) $width($divider)
        set length($divider$half) $length($divider)
    }
    set fingers(${divider}A) [expr {$fingers($divider) / 2 + 1}]
    set fingers(${divider}B) [expr {$fingers($divider) / 2}]
}

# Shorted dummies at the row ends
foreach {dummy twin} {DN1 XMND DN2 XMND DN3 XMSP DN4 XMSC DP1 XMDP DP2 XMSN DP3 XMPD DP4 XMPD \
        DR1 XMR DR2 XMR} {
    set width($dummy) $width($twin)
    set length($dummy) $dummy_length
}
foreach name {XMN XMSP XMSC XMNDA XMNDB DN1 DN2 DN3 DN4} { set kind($name) nfet }
foreach name {XMP XMR XMFP XMSN XMDP XMPDA XMPDB DP1 DP2 DP3 DP4 DR1 DR2} { set kind($name) pfet }

# Rows from the VSS rail up
# Row N holds the nMOS divider, row S the sinks and the mirror, row G the pair and the replica
# inside the guard ring, and row P the pMOS divider under the VDD rail.
set rail_top [expr {$implant_margin + $rail_height}]
set row_n_bottom [expr {$rail_top + $diffusion_space}]
foreach name {DN1 XMNDA XMNDB DN2} {
    set center_y($name) [expr {$row_n_bottom + $width($name) / 2.0}]
}
set row_n_top [expr {$row_n_bottom + $width(XMND)}]

# Put row S, gate pads on top, one poly space above the gate heads of row N
set row_s_bottom [expr {$row_n_top + $gate_head(nfet) + $poly_space + $poly_endcap}]
foreach name {DN3 XMSP XMSC DN4 DP1 XMDP XMSN DP2} {
    set center_y($name) [expr {$row_s_bottom + $width($name) / 2.0}]
}
set sink_width [expr {max($width(XMSP), $width(XMSC))}]
set mirror_width [expr {max($width(XMDP), $width(XMSN))}]
set well_s_y1 [expr {$row_s_bottom - $nwell_enclosure}]
set well_s_y2 [expr {$row_s_bottom + $mirror_width + $nwell_enclosure}]
set row_s_pads [expr {max($row_s_bottom + $sink_width + $pad_offset(nfet), \
    $row_s_bottom + $mirror_width + $pad_offset(pfet))}]

# Ring around row G, whose A well keeps an n-well space from the mirror's well
set ring_y1 [expr {max($row_s_pads + $contact_half + $contact_to_tap, \
    $row_s_bottom + $sink_width + $diffusion_space, $well_s_y2 + $ptap_to_nwell)}]
set well_a_y1 [expr {max($well_s_y2 + $nwell_space, $ring_y1 + $tap_width + $ptap_to_nwell)}]
set row_g_bottom [expr {max($well_a_y1 + $nwell_enclosure, $ring_y1 + $tap_width \
    + $contact_to_tap + $contact_half + $pad_offset(pfet))}]
foreach name {XMN XMP DR1 XMR DR2} {
    set center_y($name) [expr {$row_g_bottom + $width($name) / 2.0}]
}
set row_g_top [expr {$row_g_bottom + max($width(XMP), $width(XMR))}]

# Run the A tap along the top of row G, as no part of the replica may be 15 um from a tap
set tap_a_y1 [expr {$row_g_top + $diffusion_space}]
set tap_a_y2 [expr {$tap_a_y1 + $tap_width}]
set a_y [expr {($tap_a_y1 + $tap_a_y2) / 2.0}]
set well_a_y2 [expr {$tap_a_y2 + $nwell_enclosure}]
set ring_y2 [expr {$well_a_y2 + $ptap_to_nwell + $tap_width}]

# Row P one n-well space above the A well, VDD rail above it
set well_p_y1 [expr {max($well_a_y2 + $nwell_space, $ring_y2 + $ptap_to_nwell)}]
set row_p_bottom [expr {max($well_p_y1 + $nwell_enclosure, $ring_y2 + $contact_to_tap \
    + $contact_half + $pad_offset(pfet))}]
foreach name {DP3 XMPDA XMPDB DP4} {
    set center_y($name) [expr {$row_p_bottom + $width($name) / 2.0}]
}
set row_p_top [expr {$row_p_bottom + $width(XMPD)}]
set well_p_y2 [expr {$row_p_top + $nwell_enclosure}]
set vdd_y1 [expr {$row_p_top + $metal_space}]
set cell_height [expr {$vdd_y1 + $rail_height}]

# XMFP and its GN tap in their well at the bottom left, under the A column
set center_y(XMFP) [expr {$rail_top + $ptap_to_nwell + $nwell_enclosure + $width(XMFP) / 2.0}]
set ring_x1 $edge_margin
set a_x1 [expr {$ring_x1 + $tap_width + $metal_space}]
set a_x2 [expr {$a_x1 + 2 * $strip_half}]
set center_x(XMFP) [expr {$a_x1 - $pad_inset + $length(XMFP) / 2.0}]
set tap_gn_x1 [expr {[diffusion_right XMFP] + $diffusion_space}]
set tap_gn_x2 [expr {$tap_gn_x1 + $tap_width}]
set well_gn_x1 [expr {[diffusion_left XMFP] - $nwell_enclosure}]
set well_gn_x2 [expr {$tap_gn_x2 + $nwell_enclosure}]
set well_gn_y1 [expr {[bottom XMFP] - $nwell_enclosure}]
set well_gn_y2 [expr {[top XMFP] + $nwell_enclosure}]

# Row G: XMN by the A column, then XMP and the replica with its dummies in the A well
set center_x(XMN) [expr {max($a_x2 + $metal_space - $pad_inset, \
    $ring_x1 + $tap_width + $diffusion_space + $diffusion_end) + $length(XMN) / 2.0}]
set well_a_x1 [expr {[diffusion_right XMN] + $ndiff_to_nwell}]
set center_x(XMP) [expr {$well_a_x1 + $nwell_enclosure + $diffusion_end + $length(XMP) / 2.0}]
set center_x(DR1) [next_to XMP DR1]
set center_x(XMR) [next_to DR1 XMR]
set center_x(DR2) [next_to XMR DR2]
set well_a_x2 [expr {[diffusion_right DR2] + $nwell_enclosure}]
set tap_a_x1 [expr {$well_a_x1 + $nwell_enclosure}]
set tap_a_x2 [expr {$well_a_x2 - $nwell_enclosure}]
set ring_x2 [expr {$well_a_x2 + $ptap_to_nwell + $tap_width}]

# Rows N and S start one n+ space right of the GN well
set row_x1 [expr {$well_gn_x2 + $ndiff_to_nwell}]
set center_x(DN1) [expr {$row_x1 + $diffusion_end + $dummy_length / 2.0}]
set center_x(XMNDA) [next_to DN1 XMNDA]
set center_x(XMNDB) [next_to XMNDA XMNDB]
set center_x(DN2) [next_to XMNDB DN2]
set center_x(DN3) $center_x(DN1)
set center_x(XMSP) [next_to DN3 XMSP]
set center_x(XMSC) [next_to XMSP XMSC]
set center_x(DN4) [next_to XMSC DN4]

# Mirror in its VDD well right of the sinks, with the well tap between XMDP and XMSN
set well_s_x1 [expr {[diffusion_right DN4] + $ndiff_to_nwell}]
set center_x(DP1) [expr {$well_s_x1 + $nwell_enclosure + $diffusion_end + $dummy_length / 2.0}]
set center_x(XMDP) [next_to DP1 XMDP]
set tap_s_x1 [expr {[diffusion_right XMDP] + $diffusion_space}]
set tap_s_x2 [expr {$tap_s_x1 + $tap_width}]
set center_x(XMSN) [expr {$tap_s_x2 + $diffusion_space + $diffusion_end + [span XMSN] / 2.0}]
set center_x(DP2) [next_to XMSN DP2]
set well_s_x2 [expr {[diffusion_right DP2] + $nwell_enclosure}]

# Row P, with well taps at both ends and in the break between the halves
set tap_p_x1(left) $edge_margin
set center_x(DP3) [expr {$tap_p_x1(left) + $tap_width + $diffusion_space + $diffusion_end \
    + $dummy_length / 2.0}]
set center_x(XMPDA) [next_to DP3 XMPDA]
set tap_p_x1(middle) [expr {[diffusion_right XMPDA] + $diffusion_space}]
set center_x(XMPDB) [expr {$tap_p_x1(middle) + $tap_width + $diffusion_space + $diffusion_end \
    + [span XMPDB] / 2.0}]
set center_x(DP4) [next_to XMPDB DP4]
set tap_p_x1(right) [expr {[diffusion_right DP4] + $diffusion_space}]
set well_p_x1 [expr {$tap_p_x1(left) - $nwell_enclosure}]
set well_p_x2 [expr {$tap_p_x1(right) + $tap_width + $nwell_enclosure}]

set cell_width [expr {max(max($well_a_x2, $well_s_x2, $well_p_x2) + $well_edge_margin, \
    $ring_x2 + $edge_margin, [diffusion_right DN2] + $edge_margin)}]

start_cell khn_prres

# Devices
set models {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8}
foreach {name options} {
    DN1 {botc 0} XMNDA {botc 0} XMNDB {botc 0} DN2 {botc 0}
    XMFP {botc 0}
    DN3 {botc 0} XMSP {botc 0} XMSC {botc 0} DN4 {botc 0}
    DP1 {botc 0} XMDP {botc 0} XMSN {botc 0} DP2 {botc 0}
    XMN {topc 0} XMP {topc 0} DR1 {topc 0} XMR {topc 0} DR2 {topc 0}
    DP3 {topc 0} XMPDA {topc 0} XMPDB {topc 0} DP4 {topc 0}
} {
    place_device [dict get $models $kind($name)] $name $center_x($name) $center_y($name) \
        $width($name) $length($name) [fingers_of $name] $options
}

# Wells and taps
paint_box nwell $well_gn_x1 $well_gn_y1 $well_gn_x2 $well_gn_y2
paint_box nwell $well_s_x1 $well_s_y1 $well_s_x2 $well_s_y2
paint_box nwell $well_a_x1 $well_a_y1 $well_a_x2 $well_a_y2
paint_box nwell $well_p_x1 $well_p_y1 $well_p_x2 $well_p_y2
draw_tap n $tap_gn_x1 [bottom XMFP] $tap_gn_x2 [top XMFP]
draw_tap n $tap_s_x1 $row_s_bottom $tap_s_x2 [expr {$row_s_bottom + $mirror_width}]
draw_tap n $tap_a_x1 $tap_a_y1 $tap_a_x2 $tap_a_y2
foreach place {left middle right} {
    draw_tap n $tap_p_x1($place) $row_p_bottom [expr {$tap_p_x1($place) + $tap_width}] $row_p_top
}
draw_guard_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2

# Rails
# Inset the VSS tap so that its p+ implant stays inside the cell outline
draw_tap p $implant_margin $implant_margin [expr {$cell_width - $implant_margin}] $rail_top
paint_box m1 0 0 $cell_width $rail_top
paint_box m1 0 $vdd_y1 $cell_width $cell_height

# VSS
puts "layout: wiring khn_prres"

# Take the sources of the nMOS divider down to the rail
foreach half {XMNDA XMNDB} {
    for {set index 0} {$index <= $fingers($half)} {incr index 2} {
        wire m1 [strip_x $half $index] $rail_top [strip_x $half $index] [bottom $half]
    }
}
cover_dummy DN1 0 [expr {[pad_y DN3 top] + $pad_half}]
cover_dummy DN2 0 [expr {[pad_y DN2 top] + $pad_half}]

# Tie the ring through its left side, which runs down past the XMFP gate pad to the rail
# and takes the XMFP drain on the way
paint_box mcon [expr {$ring_x1 + 0.06}] [expr {$ring_y1 + $tap_width + 0.12}] \
    [expr {$ring_x1 + $tap_width - 0.06}] [expr {$ring_y2 - $tap_width - 0.12}]
paint_box m1 $ring_x1 $rail_top [expr {$ring_x1 + $tap_width}] $ring_y2
wire m1 [strip_left XMFP] $rail_top [strip_left XMFP] [top XMFP]

# Take DN4 down to a source of the nMOS divider on met2
set low_y [expr {$row_s_bottom + $pad_size / 2.0}]
set high_y [expr {$row_s_bottom + $sink_width - $pad_size / 2.0}]
cover_dummy DN4 [bottom DN4] [expr {[pad_y DN4 top] + $pad_half}]
set dn4_x $center_x(DN4)
set vss_strip [even_strip_right_of XMNDB $dn4_x]
draw_contact_stack m1 m2 $dn4_x $low_y
draw_contact_stack m1 m2 $vss_strip $center_y(XMNDB)
wire m2 $dn4_x $low_y $dn4_x $center_y(XMNDB)
wire m2 $dn4_x $center_y(XMNDB) $vss_strip $center_y(XMNDB)

# VDD

# Take the sources of the pMOS divider up to the rail
foreach half {XMPDA XMPDB} {
    for {set index 0} {$index <= $fingers($half)} {incr index 2} {
        wire m1 [strip_x $half $index] [bottom $half] [strip_x $half $index] $vdd_y1
    }
}
cover_dummy DP3 [expr {[pad_y DP3 bottom] - $pad_half}] $vdd_y1
cover_dummy DP4 [expr {[pad_y DP4 bottom] - $pad_half}] $vdd_y1
foreach place {left middle right} {
    paint_box m1 $tap_p_x1($place) $row_p_bottom [expr {$tap_p_x1($place) + $tap_width}] $vdd_y1
}

# Join the mirror's sources and well tap, then its dummies on met2, and take them up to the rail
cover_dummy DP1 [bottom DP1] [expr {[pad_y DP1 top] + $pad_half}]
cover_dummy DP2 [bottom DP2] [expr {[pad_y DP2 top] + $pad_half}]
paint_box m1 [expr {[strip_right XMDP] - $strip_half}] [bottom XMDP] \
    [expr {[strip_left XMSN] + $strip_half}] [top XMDP]
set vdd_x [expr {($tap_s_x1 + $tap_s_x2) / 2.0}]
foreach x [list $center_x(DP1) $vdd_x $center_x(DP2)] {
    draw_contact_stack m1 m2 $x $low_y
}
wire m2 $center_x(DP1) $low_y $center_x(DP2) $low_y
draw_contact_stack m1 m2 $vdd_x $high_y
draw_contact_stack m1 m2 $vdd_x [expr {($vdd_y1 + $cell_height) / 2.0}]
wire m2 $vdd_x $high_y $vdd_x [expr {($vdd_y1 + $cell_height) / 2.0}]

# ND
set nd_y [pad_y XMNDA top]
wire m1 [pad_left XMNDA] $nd_y [pad_right XMNDB] $nd_y

# Take the diode drains up into the gate bar
foreach half {XMNDA XMNDB} {
    for {set index 1} {$index < $fingers($half)} {incr index 2} {
        wire m1 [strip_x $half $index] [bottom $half] [strip_x $half $index] $nd_y
    }
}

# Take the XMPC drain down to the nMOS divider's gate bar, landing on a gate pad
# A via between two pads of the nfet row would sit too close to the source strip above it.
set nd_x [strip_right XMPDA]
set nd_via_x [nearest_gate XMNDA $nd_x]
draw_contact_stack m1 m2 $nd_x $center_y(XMPDA)
draw_contact_stack m1 m2 $nd_via_x $nd_y
wire m2 $nd_x $center_y(XMPDA) $nd_x $nd_y
wire m2 $nd_x $nd_y $nd_via_x $nd_y

# PD
set pd_y [pad_y XMPDA bottom]
wire m1 [pad_left XMPDA] $pd_y [pad_right XMPDB] $pd_y

# Take the diode drains down into the gate bar
foreach half {XMPDA XMPDB} {
    for {set index 1} {$index < $fingers($half)} {incr index 2} {
        wire m1 [strip_x $half $index] $pd_y [strip_x $half $index] [top $half]
    }
}

# Take the XMSP drain up to the pMOS divider's gate bar
set pd_x [strip_right XMSP]
draw_contact_stack m1 m2 $pd_x $high_y
draw_contact_stack m1 m2 $pd_x $pd_y
wire m2 $pd_x $high_y $pd_x $pd_y

# GP
set gp_y [pad_y XMR bottom]
wire m1 [pad_left XMR] $gp_y [pad_right XMR] $gp_y

# Take the replica's drains, the eight inner strips, down into the gate bar
for {set index 1} {$index < $fingers(XMR)} {incr index 2} {
    wire m1 [strip_x XMR $index] $gp_y [strip_x XMR $index] [top XMR]
}

# Join the XMP gate to the bar on met2 over DR1, whose gate pad shares the row
set gp_first [expr {[gate_left XMR] + $length(XMR) / 2.0}]
draw_contact_stack m1 m2 $center_x(XMP) $gp_y
draw_contact_stack m1 m2 $gp_first $gp_y
wire m2 $center_x(XMP) $gp_y $gp_first $gp_y

# Take the XMNC drain up to the replica's gate bar
set gp_x [strip_right XMNDA]
draw_contact_stack m1 m2 $gp_x $center_y(XMNDA)
draw_contact_stack m1 m2 $gp_x $gp_y
wire m2 $gp_x $center_y(XMNDA) $gp_x $gp_y

# A

# Take the replica's sources, both end strips among them, up to the A tap
for {set index 0} {$index <= $fingers(XMR)} {incr index 2} {
    wire m1 [strip_x XMR $index] [bottom XMR] [strip_x XMR $index] $a_y
}
foreach name {DR1 DR2} {
    cover_dummy $name [expr {[pad_y $name bottom] - $pad_half}] $a_y
}
wire m1 [strip_left XMN] $a_y $tap_a_x1 $a_y
wire m1 [strip_left XMN] [bottom XMN] [strip_left XMN] $a_y

# Take A down the column left of the XMN gate pad to the XMFP gate
paint_box m1 $a_x1 [expr {[pad_y XMFP top] - $pad_half}] $a_x2 $a_y

# B
set b_y $center_y(XMP)
draw_contact_stack m1 m2 [strip_right XMP] $b_y
wire m2 0 $b_y [strip_right XMP] $b_y

# M
set m_y [expr {[bottom XMN] + $width(XMN) / 2.0}]
wire m1 [strip_right XMN] $m_y [strip_left XMP] $m_y

# GN bar over the bottom side of the ring, from the XMN gate to XMSN and the GN tap
set gn_y [expr {$ring_y1 + $tap_width / 2.0}]
set gn_x [strip_right XMSN]
wire m1 [expr {$a_x2 + $metal_space}] $gn_y $gn_x $gn_y
wire m1 $center_x(XMN) $gn_y $center_x(XMN) [pad_y XMN bottom]
set tap_gn_x [expr {($tap_gn_x1 + $tap_gn_x2) / 2.0}]
paint_box m1 [strip_right XMFP] [expr {$center_y(XMFP) - $strip_half}] $tap_gn_x2 \
    [expr {$center_y(XMFP) + $strip_half}]
wire m1 $tap_gn_x [top XMFP] $tap_gn_x $gn_y
draw_contact_stack m1 m2 $gn_x $high_y
draw_contact_stack m1 m2 $gn_x $gn_y
wire m2 $gn_x $high_y $gn_x $gn_y

# PB
set pb_y [pad_y XMDP top]
wire m1 [strip_left XMDP] $pb_y [pad_right XMSN] $pb_y
wire m1 [strip_left XMDP] [bottom XMDP] [strip_left XMDP] $pb_y
draw_contact_stack m1 m2 [strip_right XMSC] $high_y
draw_contact_stack m1 m2 [strip_left XMDP] $high_y
wire m2 [strip_right XMSC] $high_y [strip_left XMDP] $high_y

# VBN
set vbn_y [pad_y XMSP top]
cover_dummy DN3 [bottom DN3] [expr {$vbn_y + $pad_half}]
wire m1 [pad_left XMSP] $vbn_y [pad_right XMSC] $vbn_y
set vbn_x [expr {[strip_left XMSP] + $pad_size + $metal_space}]
draw_contact_stack m1 m2 $vbn_x $vbn_y
wire m2 0 $vbn_y $vbn_x $vbn_y

# VCN and VCP
draw_contact_stack m1 m2 [strip_left XMSC] $low_y
wire m2 0 $low_y [strip_left XMSC] $low_y
draw_contact_stack m1 m2 [strip_left XMSP] $high_y
wire m2 0 $high_y [strip_left XMSP] $high_y

# A port
set a_port_x [strip_left XMN]
draw_contact_stack m1 m2 $a_port_x $a_y
wire m2 0 $a_y $a_port_x $a_y

# Ports
set label_length 0.6
set index 0
foreach {name y} [list A $a_y B $b_y VCP $high_y VCN $low_y VBN $vbn_y] {
    label_port $name [incr index] m2 0 [expr {$y - $strip_half}] $label_length [expr {$y + $strip_half}]
}
label_port VDD 6 m1 0 $vdd_y1 $cell_width $cell_height power
label_port VSS 7 m1 0 0 $cell_width $rail_top ground

puts [format "layout: khn_prres is %.3f um by %.3f um" $cell_width $cell_height]
write_cell khn_prres ../gds/khn_prres.gds
quit -noprompt
