# KHN layout procedures

# Grid and contact sizes (um)
set grid 0.005
set via1_pad 0.32
set via2_size 0.28
set via2_pad_m2 0.38
set via2_pad_m3 0.5

# Round a length in um to the manufacturing grid and add the unit
proc um {value} {
    global grid
    return [format "%.3fum" [expr {round($value / $grid) * $grid}]]
}

# Open a new top cell for editing, in internal units
proc start_cell {name} {
    load $name -silent
    snap internal

    # Clear what an earlier build left in the cell
    box values -10000um -10000um 10000um 10000um
    select area
    delete
    select clear
    box values 0 0 0 0
    puts "layout: drawing $name"
}

# Paint one rectangle of a layer, corners in um
proc paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Paint a rectangle of a layer given by its centre and size in um
proc paint_centred {layer x y width height} {
    paint_box $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Place a flattened PDK-generated MOSFET, channel centre at x y um, no well or ring (options: generator keys, orient)
proc place_device {device name x y w l {nf 1} {options {}}} {
    set parent [cellname list self]
    set child ${parent}_$name
    set orient 0
    if {[dict exists $options orient]} {
        set orient [dict get $options orient]
        set options [dict remove $options orient]
    }

    # Draw the device in its own cell with the PDK generator
    set parameters [dict merge [sky130::${device}_defaults] \
        [dict create w $w l $l nf $nf m 1 guard 0 dev_sub_type {}] $options]
    cellname create $child
    magic::pushstack $child
    sky130::${device}_draw $parameters

    # Find the centre of the channel
    if {[string match *pfet* $device]} {
        set channel pfet
    } else {
        set channel nfet
    }
    select clear
    box values -1000um -1000um 1000um 1000um
    select area $channel
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    magic::popstack

    # Place, flatten and forget the device cell
    set cx [expr {($gx1 + $gx2) / 2}]
    set cy [expr {($gy1 + $gy2) / 2}]
    getcell $child $orient child $cx $cy parent [um $x] [um $y]
    identify $name
    flatten -doinplace $name
    cellname delete $child
    puts [format "layout: placed %s (%s W=%s L=%s nf=%s) at %.3f %.3f" $name $device $w $l $nf $x $y]
}

# Draw a contacted tap (kind n or p) over a box in um, with met1 on top unless metal is 0
proc draw_tap {kind x1 y1 x2 y2 {metal 1}} {
    if {$kind eq "n"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    paint_box $diffusion $x1 $y1 $x2 $y2
    paint_box li $x1 $y1 $x2 $y2

    # Keep the long enclosure of the contacts along the strip
    if {($x2 - $x1) >= ($y2 - $y1)} {
        set inset_x 0.12
        set inset_y 0.06
    } else {
        set inset_x 0.06
        set inset_y 0.12
    }
    paint_box $contact [expr {$x1 + $inset_x}] [expr {$y1 + $inset_y}] \
        [expr {$x2 - $inset_x}] [expr {$y2 - $inset_y}]
    if {$metal} {
        paint_box mcon [expr {$x1 + $inset_x}] [expr {$y1 + $inset_y}] \
            [expr {$x2 - $inset_x}] [expr {$y2 - $inset_y}]
        paint_box m1 $x1 $y1 $x2 $y2
    }
}

# Draw a closed contacted p+ substrate ring, outer edge x1 y1 x2 y2 um, li only on top
proc draw_guard_ring {x1 y1 x2 y2 {width 0.29}} {
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        paint_box psd {*}$side
        paint_box li {*}$side
    }

    # Stop the side contacts short of the corners to keep their long enclosure
    set inset 0.06
    set end 0.12
    set gap 0.17
    set bottom_top_x1 [expr {$x1 + $end}]
    set bottom_top_x2 [expr {$x2 - $end}]
    set side_y1 [expr {$y1 + $width - $inset + $gap}]
    set side_y2 [expr {$y2 - $width + $inset - $gap}]
    paint_box psc $bottom_top_x1 [expr {$y1 + $inset}] $bottom_top_x2 [expr {$y1 + $width - $inset}]
    paint_box psc $bottom_top_x1 [expr {$y2 - $width + $inset}] $bottom_top_x2 [expr {$y2 - $inset}]
    paint_box psc [expr {$x1 + $inset}] $side_y1 [expr {$x1 + $width - $inset}] $side_y2
    paint_box psc [expr {$x2 - $width + $inset}] $side_y1 [expr {$x2 - $inset}] $side_y2
}

# Drop a contact stack centred at x y um from layer bottom up to layer top (poly li m1 m2 m3)
proc draw_contact_stack {bottom top x y} {
    global via1_pad via2_size via2_pad_m2 via2_pad_m3
    set layers {poly li m1 m2 m3}
    set first [lsearch $layers $bottom]
    set last [lsearch $layers $top]
    for {set i $first} {$i < $last} {incr i} {
        switch [lindex $layers $i] {
            poly {
                paint_centred poly $x $y 0.33 0.33
                paint_centred pc $x $y 0.17 0.17
                paint_centred li $x $y 0.17 0.33
            }
            li {
                paint_centred li $x $y 0.17 0.33
                paint_centred mcon $x $y 0.17 0.17
                paint_centred m1 $x $y 0.29 0.29
            }
            m1 {
                paint_centred m1 $x $y $via1_pad $via1_pad
                paint_centred via1 $x $y 0.26 0.26
                paint_centred m2 $x $y $via1_pad $via1_pad
            }
            m2 {
                paint_centred m2 $x $y $via2_pad_m2 $via2_pad_m2
                paint_centred via2 $x $y $via2_size $via2_size
                paint_centred m3 $x $y $via2_pad_m3 $via2_pad_m3
            }
        }
    }
}

# Label a port on a metal rectangle in um, with its Magic port index and use
proc label_port {name index layer x1 y1 x2 y2 {use signal}} {
    paint_box $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select clear
    select area label
    port make $index
    port use $use
    port class inout
    select clear
    puts "layout: port $index $name on $layer"
}

# Save the edit cell as .mag here and write its GDS to the given path
proc write_cell {name gds_path} {
    select clear
    save $name
    gds write $gds_path
    puts "layout: wrote $name.mag and $gds_path"
}
