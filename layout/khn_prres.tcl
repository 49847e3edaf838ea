# Pseudo-resistor cell khn_prres

# Device sizes (um)
array set width  {XMN 1 XMP 2 XMFN 1 XMSP 2 XMFP 2 XMSN 1 XMDP 1 XMSC 1}
array set length {XMN 2 XMP 2 XMFN 8 XMSP 2 XMFP 2 XMSN 6 XMDP 6 XMSC 6}
set dummy_length 0.5

# Generator geometry (um)
set contact_offset 0.145
set diffusion_end 0.29
set strip_half 0.115
set pad_offset(nfet) 0.275
set pad_offset(pfet) 0.32
set pad_half 0.115

# Layout rules and margins (um)
set diffusion_space 0.27
set ndiff_to_nwell 0.34
set ptap_to_nwell 0.13
set poly_to_diffusion 0.08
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

source [file join [file dirname [info script]] common.tcl]

# Device geometry helpers
proc gate_left {name} { return [expr {$::center_x($name) - $::length($name) / 2.0}] }
proc gate_right {name} { return [expr {$::center_x($name) + $::length($name) / 2.0}] }
proc strip_left {name} { return [expr {[gate_left $name] - $::contact_offset}] }
proc strip_right {name} { return [expr {[gate_right $name] + $::contact_offset}] }
proc diffusion_left {name} { return [expr {[gate_left $name] - $::diffusion_end}] }
proc diffusion_right {name} { return [expr {[gate_right $name] + $::diffusion_end}] }
proc pad_y {name side} {
    set offset [expr {$::width($name) / 2.0 + $::pad_offset($::kind($name))}]
    if {$side eq "top"} {
        return [expr {$::center_y($name) + $offset}]
    }
    return [expr {$::center_y($name) - $offset}]
}
proc pad_left {name} { return [expr {[gate_left $name] + 0.02}] }
proc pad_right {name} { return [expr {[gate_right $name] - 0.02}] }

# Centre of a device one diffusion space right of another
proc next_to {previous name} {
    return [expr {[diffusion_right $previous] + $::diffusion_space \
        + $::diffusion_end + $::length($name) / 2.0}]
}

# Centre of a device that shares the right contact strip of another
proc shared_with {previous name {shift 0}} {
    return [expr {[gate_right $previous] + 2 * $::contact_offset + $shift + $::length($name) / 2.0}]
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

# Shorted dummies at the row ends
array set width [list DN1 $width(XMSC) DN2 $width(XMFN) DP1 $width(XMDP) DP2 $width(XMSN)]
array set length [list DN1 $dummy_length DN2 $dummy_length DP1 $dummy_length DP2 $dummy_length]
foreach name {XMN XMFN XMSP XMSC DN1 DN2} { set kind($name) nfet }
foreach name {XMP XMFP XMSN XMDP DP1 DP2} { set kind($name) pfet }

# NFET row above the VSS rail
set rail_top [expr {$implant_margin + $rail_height}]
set vbn_y [expr {$rail_top + 0.005 + max($metal_space + $pad_size / 2.0, \
    $contact_to_tap + $contact_half)}]
set sink_width [expr {max($width(XMSP), $width(XMSC))}]
set row_n [expr {$vbn_y + $sink_width / 2.0 + $pad_offset(nfet)}]
set center_x(DN1) [expr {$edge_margin + $diffusion_end + $dummy_length / 2.0}]
set center_x(XMSC) [next_to DN1 XMSC]
set center_x(XMSP) [next_to XMSC XMSP]
set center_x(XMFN) [shared_with XMSP XMFN $poly_to_diffusion]
set center_x(DN2) [next_to XMFN DN2]
foreach name {DN1 XMSC XMSP} { set center_y($name) $row_n }

# Line up the tops of XMSP and XMFN, and shift XMFN right by the poly to diffusion space,
# so the XMFN gate clears the wider XMSP diffusion that it shares
set center_y(XMFN) [expr {$row_n + ($width(XMSP) - $width(XMFN)) / 2.0}]
set center_y(DN2) $center_y(XMFN)
set cell_width [expr {[diffusion_right DN2] + $edge_margin}]

# Guard ring around XMP and XMN, A tap on the left of XMP
set pb_x [strip_left XMSC]
set ring_x1 [expr {$pb_x + $strip_half + $metal_space + ($pad_size - $tap_width) / 2.0}]
set ring_y1 [expr {$row_n + $sink_width / 2.0 + $diffusion_space}]
set well_a_x1 [expr {$ring_x1 + $tap_width + $ptap_to_nwell}]
set tap_a_x1 [expr {$well_a_x1 + $nwell_enclosure}]
set tap_a_x2 [expr {$tap_a_x1 + $tap_width}]
set center_x(XMP) [expr {$tap_a_x2 + $diffusion_space + $diffusion_end + $length(XMP) / 2.0}]
set well_a_x2 [expr {[diffusion_right XMP] + $nwell_enclosure}]
set center_x(XMN) [expr {$well_a_x2 + $ndiff_to_nwell + $diffusion_end + $length(XMN) / 2.0}]
set ring_x2 [expr {[diffusion_right XMN] + $diffusion_space + $tap_width}]
set row_g [expr {$ring_y1 + $tap_width + $contact_to_tap + $contact_half \
    + $width(XMP) / 2.0 + $pad_offset(pfet)}]
foreach name {XMP XMN XMFP} { set center_y($name) $row_g }
set well_a_y1 [expr {$row_g - $width(XMP) / 2.0 - $nwell_enclosure}]
set well_a_y2 [expr {$row_g + $width(XMP) / 2.0 + $nwell_enclosure}]
set ring_y2 [expr {max($well_a_y2 + $ptap_to_nwell, \
    [pad_y XMN top] + $contact_half + $contact_to_tap) + $tap_width}]

# XMFP in the GN well right of the ring, GN tap on its right
set well_gn_x1 [expr {max($ring_x2 + $ptap_to_nwell, $well_a_x2 + $nwell_space)}]
set center_x(XMFP) [expr {$well_gn_x1 + $nwell_enclosure + $diffusion_end + $length(XMFP) / 2.0}]
set tap_gn_x1 [expr {[diffusion_right XMFP] + $diffusion_space}]
set tap_gn_x2 [expr {$tap_gn_x1 + $tap_width}]
set well_gn_x2 [expr {$tap_gn_x2 + $nwell_enclosure}]
set well_gn_y1 [expr {$row_g - $width(XMFP) / 2.0 - $nwell_enclosure}]
set well_gn_y2 [expr {$row_g + $width(XMFP) / 2.0 + $nwell_enclosure}]
set gn_y [expr {$ring_y2 - $tap_width / 2.0}]

# PMOS mirror row in the VDD well, PB strips lined up with XMSC
set center_x(XMDP) [expr {[gate_left XMSC] + $length(XMDP) / 2.0}]
set center_x(DP1) [expr {[diffusion_left XMDP] - $diffusion_space - $diffusion_end \
    - $dummy_length / 2.0}]
set mirror_width [expr {max($width(XMDP), $width(XMSN))}]
set mirror_shift [expr {$width(XMDP) == $width(XMSN) ? 0 : $poly_to_diffusion}]
set center_x(XMSN) [shared_with XMDP XMSN $mirror_shift]
set center_x(DP2) [next_to XMSN DP2]
set row_p [expr {max(max($well_a_y2, $well_gn_y2) + $nwell_space + $nwell_enclosure \
    + $mirror_width / 2.0, \
    $gn_y + $pad_size / 2.0 + $metal_space + $pad_half + $mirror_width / 2.0 + $pad_offset(pfet))}]

# Line up the bottoms of the mirror devices, so both gate contacts sit on the PB bar
foreach name {DP1 XMDP XMSN DP2} {
    set center_y($name) [expr {$row_p - ($mirror_width - $width($name)) / 2.0}]
}
set vdd_tap_y1 [expr {$row_p + $mirror_width / 2.0 + $diffusion_space}]
set vdd_tap_y2 [expr {$vdd_tap_y1 + $rail_height}]
set well_vdd_x1 [expr {[diffusion_left DP1] - $nwell_enclosure}]
set well_vdd_x2 [expr {[diffusion_right DP2] + $nwell_enclosure}]
set well_vdd_y1 [expr {$row_p - $mirror_width / 2.0 - $nwell_enclosure}]
set cell_height [expr {$vdd_tap_y2 + $nwell_enclosure}]

start_cell khn_prres

# Devices
place_device sky130_fd_pr__nfet_01v8 DN1 $center_x(DN1) $row_n $width(DN1) $dummy_length 1 {topc 0}
place_device sky130_fd_pr__nfet_01v8 XMSC $center_x(XMSC) $row_n $width(XMSC) $length(XMSC) 1 {topc 0}
place_device sky130_fd_pr__nfet_01v8 XMSP $center_x(XMSP) $row_n $width(XMSP) $length(XMSP) 1 {topc 0}
place_device sky130_fd_pr__nfet_01v8 XMFN $center_x(XMFN) $center_y(XMFN) $width(XMFN) $length(XMFN) 1 {botc 0}
place_device sky130_fd_pr__nfet_01v8 DN2 $center_x(DN2) $center_y(DN2) $width(DN2) $dummy_length 1 {topc 0}
place_device sky130_fd_pr__pfet_01v8 XMP $center_x(XMP) $row_g $width(XMP) $length(XMP) 1 {topc 0}
place_device sky130_fd_pr__nfet_01v8 XMN $center_x(XMN) $row_g $width(XMN) $length(XMN) 1 {botc 0}
place_device sky130_fd_pr__pfet_01v8 XMFP $center_x(XMFP) $row_g $width(XMFP) $length(XMFP) 1 {topc 0}
place_device sky130_fd_pr__pfet_01v8 DP1 $center_x(DP1) $center_y(DP1) $width(DP1) $dummy_length 1 {topc 0}
place_device sky130_fd_pr__pfet_01v8 XMDP $center_x(XMDP) $center_y(XMDP) $width(XMDP) $length(XMDP) 1 {topc 0}
place_device sky130_fd_pr__pfet_01v8 XMSN $center_x(XMSN) $center_y(XMSN) $width(XMSN) $length(XMSN) 1 {topc 0}
place_device sky130_fd_pr__pfet_01v8 DP2 $center_x(DP2) $center_y(DP2) $width(DP2) $dummy_length 1 {topc 0}

# Wells and taps
paint_box nwell $well_a_x1 $well_a_y1 $well_a_x2 $well_a_y2
paint_box nwell $well_gn_x1 $well_gn_y1 $well_gn_x2 $well_gn_y2
paint_box nwell $well_vdd_x1 $well_vdd_y1 $well_vdd_x2 $cell_height
draw_tap n $tap_a_x1 [expr {$row_g - $width(XMP) / 2.0}] $tap_a_x2 [expr {$row_g + $width(XMP) / 2.0}]
draw_tap n $tap_gn_x1 [expr {$row_g - $width(XMFP) / 2.0}] $tap_gn_x2 [expr {$row_g + $width(XMFP) / 2.0}]
draw_tap n [expr {$well_vdd_x1 + $nwell_enclosure}] $vdd_tap_y1 \
    [expr {$well_vdd_x2 - $nwell_enclosure}] $vdd_tap_y2
draw_guard_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2

# Inset the VSS tap so that its p+ implant stays inside the cell outline
draw_tap p $implant_margin $implant_margin [expr {$cell_width - $implant_margin}] $rail_top
paint_box m1 0 0 $cell_width $rail_top

# VSS
set vss_y [expr {$ring_y1 + 0.4}]

# Cover each NFET dummy with met1 down to the rail, DN1 up to the ring link
paint_box m1 [expr {[strip_left DN1] - $strip_half}] 0 [expr {[strip_right DN1] + $strip_half}] \
    [expr {$vss_y + $pad_size / 2.0}]
paint_box m1 [expr {[strip_left DN2] - $strip_half}] 0 [expr {[strip_right DN2] + $strip_half}] \
    [expr {$center_y(DN2) + $width(DN2) / 2.0}]

# Contact the ring sides to met1 below the GN crossing
paint_box mcon [expr {$ring_x1 + 0.06}] [expr {$ring_y1 + 0.12}] \
    [expr {$ring_x1 + $tap_width - 0.06}] [expr {$vss_y + 0.3}]
paint_box m1 $ring_x1 $ring_y1 [expr {$ring_x1 + $tap_width}] [expr {$vss_y + 0.36}]
paint_box mcon [expr {$ring_x2 - $tap_width + 0.06}] [expr {$ring_y1 + 0.12}] \
    [expr {$ring_x2 - 0.06}] [expr {$row_g + 0.4}]
paint_box m1 [expr {$ring_x2 - $tap_width}] $ring_y1 $ring_x2 [expr {$row_g + 0.46}]

# Link the ring to DN1 over PB, and the XMFP drain to the ring
draw_contact_stack m1 m2 $center_x(DN1) $vss_y
draw_contact_stack m1 m2 [expr {$ring_x1 + $tap_width / 2.0}] $vss_y
wire m2 $center_x(DN1) $vss_y [expr {$ring_x1 + $tap_width / 2.0}] $vss_y
wire m1 $ring_x2 $row_g [strip_left XMFP] $row_g

# VDD
foreach name {DP1 DP2} {
    # Cover each PMOS dummy with met1 up to the rail
    paint_box m1 [expr {[strip_left $name] - $strip_half}] [expr {[pad_y $name bottom] - $pad_half}] \
        [expr {[strip_right $name] + $strip_half}] $vdd_tap_y1
}
wire m1 [strip_right XMDP] $center_y(XMDP) [strip_right XMDP] $vdd_tap_y1

# Take the XMFN drain up to the rail on met2
set vdd_x [strip_right XMFN]
paint_box m1 [expr {$well_vdd_x2 - 1}] $vdd_tap_y1 [expr {$vdd_x + $pad_size / 2.0}] $vdd_tap_y2
draw_contact_stack m1 m2 $vdd_x $center_y(XMFN)
draw_contact_stack m1 m2 $vdd_x [expr {($vdd_tap_y1 + $vdd_tap_y2) / 2.0}]
wire m2 $vdd_x $center_y(XMFN) $vdd_x [expr {($vdd_tap_y1 + $vdd_tap_y2) / 2.0}]

# PB
set pb_bar_y [pad_y XMDP bottom]
wire m1 $pb_x $row_n $pb_x $center_y(XMDP)
wire m1 $pb_x $pb_bar_y [pad_right XMSN] $pb_bar_y

# VBN
foreach name {XMSC XMSP} {
    paint_box m1 [pad_left $name] [expr {$vbn_y - $pad_half}] [pad_right $name] [pad_y $name bottom]
}
wire m1 $center_x(XMSC) $vbn_y $center_x(XMSP) $vbn_y
draw_contact_stack m1 m2 $center_x(XMSC) $vbn_y
wire m2 0 $vbn_y $center_x(XMSC) $vbn_y

# VCN and VCP
set vcn_y [expr {$row_n + $width(XMSC) / 2.0 - $pad_size / 2.0}]
set vcp_y [expr {$row_n - $width(XMSP) / 2.0 + $pad_size / 2.0}]
draw_contact_stack m1 m2 [strip_right XMSC] $vcn_y
wire m2 0 $vcn_y [strip_right XMSC] $vcn_y
draw_contact_stack m1 m2 [strip_left XMSP] $vcp_y
wire m2 0 $vcp_y [strip_left XMSP] $vcp_y

# GP
set gp_x [strip_right XMSP]
set gp_y [pad_y XMP bottom]
draw_contact_stack m1 m2 $gp_x $row_n
draw_contact_stack m1 m2 $center_x(XMP) $gp_y
wire m2 $gp_x $row_n $gp_x $gp_y
wire m2 $gp_x $gp_y $center_x(XMP) $gp_y

# A
set a_x [expr {max($gp_x + $pad_size + $metal_space, \
    (max([pad_left XMFP], [pad_left XMFN]) + min([pad_right XMFP], [pad_right XMFN])) / 2.0)}]
set tap_a_x [expr {($tap_a_x1 + $tap_a_x2) / 2.0}]
draw_contact_stack m1 m2 $tap_a_x $row_g
draw_contact_stack m1 m2 [strip_right XMN] $row_g
draw_contact_stack m1 m2 $a_x [pad_y XMFP bottom]
wire m2 0 $row_g $a_x $row_g
wire m2 $a_x $row_g $a_x [pad_y XMFP bottom]
wire m1 $a_x [pad_y XMFN top] $a_x [pad_y XMFP bottom]

# B, high enough to clear the A via on the tap
set b_y [expr {$row_g + 0.6}]
draw_contact_stack m1 m2 [strip_left XMP] $b_y
wire m2 0 $b_y [strip_left XMP] $b_y

# M
wire m1 [strip_right XMP] $row_g [strip_left XMN] $row_g

# GN
set gn_x [strip_right XMSN]
wire m1 $center_x(XMN) [pad_y XMN top] $center_x(XMN) $gn_y
paint_box m1 [expr {$center_x(XMN) - $strip_half}] [expr {$gn_y - $pad_size / 2.0}] \
    [expr {max($gn_x, [strip_right XMFP]) + $pad_size / 2.0}] [expr {$gn_y + $pad_size / 2.0}]
wire m1 [strip_right XMFP] $row_g [strip_right XMFP] $gn_y
wire m1 [strip_right XMFP] $row_g $tap_gn_x2 $row_g
draw_contact_stack m1 m2 $gn_x $gn_y
draw_contact_stack m1 m2 $gn_x $center_y(XMSN)
wire m2 $gn_x $gn_y $gn_x $center_y(XMSN)

# Ports
set label_length 0.6
set index 0
foreach {name y} [list A $row_g B $b_y VCP $vcp_y VCN $vcn_y VBN $vbn_y] {
    label_port $name [incr index] m2 0 [expr {$y - $strip_half}] $label_length [expr {$y + $strip_half}]
}
label_port VDD 6 m1 $well_vdd_x1 $vdd_tap_y1 [expr {$vdd_x + $pad_size / 2.0}] $vdd_tap_y2 power
label_port VSS 7 m1 0 0 $cell_width $rail_top ground

puts [format "layout: khn_prres is %.3f um by %.3f um" $cell_width $cell_height]
write_cell khn_prres ../gds/khn_prres.gds
quit -noprompt
