# Linear amplifier layout

set output build/layout/linamp.gds
set margin(n) 0.325
set margin(p) 0.475
set power_nets {VRAIL GND GNDO VOUT VHI}
set apart {}

# snap and draw on the grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc setbox {x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    setbox [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    setbox [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# start a cell
proc begin_cell {name} {
    global cursor base spurs rails top_edge
    load $name -force
    set cursor 0.0
    set base 0.0
    set spurs {}
    set rails {}
    set top_edge 0.0
}

# record a terminal that needs a spur
proc pin {net x y layer} {
    global spurs
    lappend spurs [list $net [grid $x] [grid $y] $layer]
}

proc raise_top {y} {
    global top_edge
    if {$y > $top_edge} {set top_edge $y}
}

# open and close a well group with its body rail
proc begin_group {kind body} {
    global cursor group
    set group [list $kind $body $cursor]
    tie
}

proc end_group {} {
    global cursor group rails base margin top_edge
    tie
    lassign $group kind body start
    set rail [expr {$base + $margin($kind)}]
    rect metal1 $start [expr {$rail - 0.115}] $cursor [expr {$rail + 0.115}]
    if {$kind eq "p"} {
        rect nwell $start $base $cursor $top_edge
    }
    set cursor [expr {$cursor + 3.0}]
}

# tie the body rail of the open group to its net
proc tie {} {
    global cursor group base margin
    lassign $group kind body
    set x [expr {$cursor + 0.6}]
    set rail [expr {$base + $margin($kind)}]
    via1 $x $rail
    via2 $x $rail
    pin $body $x $rail metal3
    set cursor [expr {$cursor + 1.2}]
}

# place one generated MOSFET and strap its terminals
proc mos {name type kind w l nf drain gate source} {
    global cursor base margin group
    set x0 [expr {$cursor + $margin($kind)}]
    set y0 [expr {$base + $margin($kind)}]
    setbox $x0 $y0 $x0 $y0
    magic::gencell sky130::$type $name w $w l $l nf $nf m 1 guard 1
    select cell $name
    lassign [box values] llx lly urx ury
    select clear
    set left [magic::i2u $llx]
    set right [magic::i2u $urx]
    set top [magic::i2u $ury]
    set cx [expr {($left + $right) / 2.0}]
    set cy [expr {([magic::i2u $lly] + $top) / 2.0}]
    set ring_top [expr {$top - $margin($kind)}]
    set ring_bottom [expr {$base + $margin($kind)}]
    set pitch [expr {$l + 0.29}]
    set half [expr {$w / 2.0}]

    # find the stripe positions
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$cx + ($i - $nf / 2.0) * $pitch}]
    }

    # take sources up and drains down on metal2
    set reach [expr {$half - 0.1}]
    if {$reach < 0.13} {set reach 0.13}
    set source_bar [expr {$ring_top + 0.45}]
    set drain_bar [expr {$ring_bottom - 0.45}]
    set last [lindex $stripes end]
    set drain_end $last
    if {$nf == 1} {set drain_end [expr {$last + 0.95}]}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [lindex $stripes $i]
        setbox [expr {$x - 0.13}] [expr {$cy - $reach}] [expr {$x + 0.13}] [expr {$cy + $reach}]
        sky130::via1_draw
        if {$i % 2 == 0} {
            rect metal2 [expr {$x - 0.13}] [expr {$cy - $reach}] [expr {$x + 0.13}] [expr {$source_bar + 0.25}]
        } else {
            rect metal2 [expr {$x - 0.13}] [expr {$drain_bar - 0.25}] [expr {$x + 0.13}] [expr {$cy + $reach}]
        }
    }
    rect metal2 [expr {[lindex $stripes 0] - 0.14}] [expr {$source_bar - 0.25}] \
        [expr {$last + 0.14}] [expr {$source_bar + 0.25}]
    if {$drain_end < $last} {set drain_end $last}
    rect metal2 [expr {[lindex $stripes 0] - 0.14}] [expr {$drain_bar - 0.25}] \
        [expr {$drain_end + 0.14}] [expr {$drain_bar + 0.25}]

    # contact the bottom of the guard ring
    setbox [expr {$left + $margin($kind) + 0.3}] [expr {$ring_bottom - 0.085}] \
        [expr {$right - $margin($kind) - 0.3}] [expr {$ring_bottom + 0.085}]
    sky130::mcon_draw horz

    # strap the top poly contacts
    set gate_low [expr {$cy + $half + 0.235}]
    set gate_high [expr {$cy + $half + 0.39}]
    set pad [expr {($l - 0.04) / 2.0}]
    set gate_left [expr {[lindex $stripes 0] + $pitch / 2.0 - $pad}]
    set gate_right [expr {$last - $pitch / 2.0 + $pad}]
    set gate_x [lindex $stripes 1]
    if {$gate_x + 0.18 > $gate_right} {set gate_right [expr {$gate_x + 0.18}]}
    rect metal1 $gate_left $gate_low $gate_right $gate_high
    set gate_y [expr {$gate_low + 0.13}]
    via1 $gate_x $gate_y
    via2 $gate_x $gate_y
    pin $gate $gate_x $gate_y metal3

    # start the spurs, several on long bars
    for {set i 0} {$i <= $nf} {incr i 8} {
        set x [lindex $stripes $i]
        via2 $x $source_bar
        pin $source $x $source_bar metal3
    }
    if {$nf == 1} {
        via2 $drain_end $drain_bar
        pin $drain $drain_end $drain_bar metal3
    } else {
        for {set i 2} {$i <= $nf} {incr i 8} {
            set x [lindex $stripes $i]
            via2 $x $drain_bar
            pin $drain $x $drain_bar metal3
        }
    }

    raise_top [expr {$source_bar + 0.25}]
    set slot_right $right
    if {$drain_end + 0.6 > $slot_right} {set slot_right [expr {$drain_end + 0.6}]}
    set cursor [expr {$slot_right + 0.6}]
}

# place two matched devices unit by unit in the given order
# Each unit is named by its device and its position in the order, and the tag picks the first device.
proc interleave {order tag first second} {
    set position 0
    foreach unit $order {
        set device [expr {$unit eq $tag ? $first : $second}]
        mos [lindex $device 0]$position {*}[lrange $device 1 end]
        incr position
    }
}

# place a dummy with every terminal on its body net
proc dummy {name type kind w l nf} {
    global group
    set body [lindex $group 1]
    mos $name $type $kind $w $l $nf $body $body $body
}

# place a poly resistor upright on the substrate, its first net at the bottom end and its second at the top
# The bottom end's spur steps left on metal2, so that it passes the top end's via.
proc resistor {name type l first second} {
    global cursor base
    set x0 [expr {$cursor + 2.0}]
    set y0 [expr {$base + 0.5}]
    setbox $x0 $y0 $x0 $y0
    magic::gencell sky130::$type $name l $l guard 0
    select cell $name
    lassign [box values] llx lly urx ury
    select clear
    set cx [expr {([magic::i2u $llx] + [magic::i2u $urx]) / 2.0}]
    set low [expr {[magic::i2u $lly] + 1.08}]
    set high [expr {[magic::i2u $ury] - 1.08}]
    set side [expr {$cx - 1.2}]
    rect metal1 [expr {$cx - 0.2}] [expr {$low - 0.3}] [expr {$cx + 0.2}] [expr {$low + 0.3}]
    via1 $cx $low
    rect metal2 [expr {$side - 0.14}] [expr {$low - 0.14}] [expr {$cx + 0.14}] [expr {$low + 0.14}]
    via2 $side $low
    pin $first $side $low metal3
    rect metal1 [expr {$cx - 0.2}] [expr {$high - 0.3}] [expr {$cx + 0.2}] [expr {$high + 0.3}]
    via1 $cx $high
    via2 $cx $high
    pin $second $cx $high metal3
    raise_top [magic::i2u $ury]
    set cursor [expr {[magic::i2u $urx] + 1.0}]
}

# place one MIM plate of height 29 um with its capacitor's lower left corner at x y
# The generator brings the bottom plate up to a metal4 strip 1.16 to 1.64 um past the capacitor's right end, so
# top plate wiring never crosses that end. A plate 1.85 um to the right joins the metal3 and keeps 0.4 um of metal4.
proc plate {name width x y} {
    setbox [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x - 0.2}] [expr {$y - 0.2}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $width l 29
    select clear
}

# place MIM plates side by side on one bottom plate, each entry a name, a width and a top plate net
# Each plate takes its top plate up from a tab above its left end and its bottom plate up above its right end.
# The tab's via stands 1.7 um above the capacitor, because metal3 of another net keeps 1.34 um from one.
proc plates {bottom entries} {
    global cursor base
    set x [expr {$cursor + 0.8}]
    set y [expr {$base + 0.2}]
    foreach entry $entries {
        lassign $entry name width top
        plate $name $width $x $y

        # take both plates up to the channel
        set tab [expr {$x + 1.0}]
        rect metal4 [expr {$tab - 0.3}] [expr {$y + 28.5}] [expr {$tab + 0.3}] [expr {$y + 30.9}]
        via3 $tab [expr {$y + 30.7}]
        pin $top $tab [expr {$y + 30.7}] metal3
        set stub [expr {$x + $width - 1.14}]
        rect metal3 [expr {$stub - 0.2}] [expr {$y + 29.2}] [expr {$stub + 0.2}] [expr {$y + 29.6}]
        pin $bottom $stub [expr {$y + 29.4}] metal3
        set x [expr {$x + $width + 1.85}]
    }
    raise_top [expr {$y + 31.0}]
    set cursor [expr {$x - 1.85 + 1.66 + 0.6}]
}

# place a subcell whose pins end on metal4
proc subcell {cell name pins nets} {
    global cursor base top_edge subpins subsize
    lassign $subsize($cell) llx lly width height
    setbox $cursor $base $cursor $base
    getcell $cell
    identify $name
    select clear
    foreach port $pins net $nets {
        if {$net eq ""} continue
        lassign [dict get $subpins($cell) $port] x y
        set x [expr {$cursor + $x - $llx}]
        set y [expr {$base + $y - $lly}]
        via3 $x $y
        pin $net $x $y metal3
    }
    raise_top [expr {$base + $height}]
    set cursor [expr {$cursor + $width + 1.0}]
}

# draw a series stack in a cell of its own, with its ends and gate on metal3 pads
proc stack_cell {cell type w l nf} {
    global margin stack_pads stack_box
    load $cell -force
    setbox 0 0 0 0
    magic::gencell sky130::$type device w $w l $l nf $nf m 1 guard 1
    select cell device
    lassign [box values] llx lly urx ury
    select clear
    set left [magic::i2u $llx]
    set right [magic::i2u $urx]
    set cx [expr {($left + $right) / 2.0}]
    set cy [expr {([magic::i2u $lly] + [magic::i2u $ury]) / 2.0}]
    set ring_top [expr {[magic::i2u $ury] - $margin(p)}]
    set ring_bottom [expr {[magic::i2u $lly] + $margin(p)}]
    set pitch [expr {$l + 0.29}]
    set half [expr {$w / 2.0}]
    set first [expr {$cx - $nf / 2.0 * $pitch}]
    set last [expr {$cx + $nf / 2.0 * $pitch}]
    set reach [expr {$half - 0.1}]
    if {$reach < 0.13} {set reach 0.13}

    # take the first stripe down and the last one up
    set low [expr {$ring_bottom - 1.0}]
    set high [expr {$ring_top + 1.0}]
    setbox [expr {$first - 0.13}] [expr {$cy - $reach}] [expr {$first + 0.13}] [expr {$cy + $reach}]
    sky130::via1_draw
    rect metal2 [expr {$first - 0.14}] [expr {$low - 0.19}] [expr {$first + 0.14}] [expr {$cy + $reach}]
    via2 $first $low
    setbox [expr {$last - 0.13}] [expr {$cy - $reach}] [expr {$last + 0.13}] [expr {$cy + $reach}]
    sky130::via1_draw
    rect metal2 [expr {$last - 0.14}] [expr {$cy - $reach}] [expr {$last + 0.14}] [expr {$high + 0.19}]
    via2 $last $high

    # strap the gates and take them up over the first finger
    set gate_low [expr {$cy + $half + 0.235}]
    set pad [expr {($l - 0.04) / 2.0}]
    set gate_x [expr {$first + $pitch / 2.0}]
    rect metal1 [expr {$gate_x - $pad}] $gate_low [expr {$last - $pitch / 2.0 + $pad}] [expr {$cy + $half + 0.39}]
    set gate_y [expr {$gate_low + 0.13}]
    via1 $gate_x $gate_y
    via2 $gate_x $gate_y

    # contact both long sides of the ring
    foreach side [list [expr {$left + $margin(p)}] [expr {$right - $margin(p)}]] {
        setbox [expr {$side - 0.085}] [expr {$ring_bottom + 0.3}] [expr {$side + 0.085}] [expr {$ring_top - 0.3}]
        sky130::mcon_draw vert
    }

    select top cell
    set stack_box($cell) [lmap value [box values] {magic::i2u $value}]
    set stack_pads($cell) [list start [list $first $low] end [list $last $high] gate [list $gate_x $gate_y]]
}

# place a stack turned a quarter clockwise, so that its long fingers stand upright
proc turned {cell name start gate end} {
    global cursor base stack_pads stack_box
    lassign $stack_box($cell) llx lly urx ury
    setbox $cursor $base $cursor $base
    getcell $cell 90
    identify $name
    select clear
    foreach pad {start gate end} net [list $start $gate $end] {
        lassign [dict get $stack_pads($cell) $pad] x y
        pin $net [expr {$cursor + $y - $lly}] [expr {$base + $urx - $x}] metal3
    }
    raise_top [expr {$base + $urx - $llx}]
    set cursor [expr {$cursor + $ury - $lly + 0.6}]
}

# find the lowest and highest spur of each net
proc spans_of {spurs} {
    set spans [dict create]
    foreach spur $spurs {
        lassign $spur net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            if {$x < $low} {set low $x}
            if {$x > $high} {set high $x}
            dict set spans $net [list $low $high]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    return $spans
}

# assign metal4 tracks above y by left-edge packing; nets in own get a track to themselves, supplies come last
# Nets in apart take tracks of their own kind only, one track above the others, so they run beside no other
# signal but each other and the first supply.
proc pack {spans own y} {
    global power_nets track_half apart
    set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
    set track_y [dict create]
    set widths [dict create]
    foreach pass {0 1} {
        set tracks {}
        foreach item $order {
            set net [lindex $item 0]
            if {$net in $power_nets || ($net in $apart) != $pass} continue
            if {$pass && [llength $tracks] == 0} {set y [expr {$y + 1.0}]}
            lassign [dict get $spans $net] low high
            set placed 0
            set shared [expr {$net in $own ? 0 : [llength $tracks]}]
            for {set t 0} {$t < $shared} {incr t} {
                lassign [lindex $tracks $t] ty free
                if {$low - 0.5 > $free} {
                    lset tracks $t [list $ty [expr {$high + 0.5}]]
                    dict set track_y $net $ty
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                lappend tracks [list $y [expr {$net in $own ? 1e9 : $high + 0.5}]]
                dict set track_y $net $y
                set y [expr {$y + 1.0}]
            }
            dict set widths $net 0.2
        }
    }
    foreach net $power_nets {
        if {![dict exists $spans $net]} continue
        set half 1.0
        if {[info exists track_half($net)]} {set half $track_half($net)}
        set center [expr {$y + $half}]
        dict set track_y $net $center
        dict set widths $net $half
        set y [expr {$center + $half + 0.6}]
    }
    return [list $track_y $widths [expr {$y + 0.5}]]
}

# draw the tracks, each run on to its end in ends if it has one, then the spurs and their landing vias
proc draw_channel {spurs spans packing ends} {
    lassign $packing track_y widths
    dict for {net ty} $track_y {
        lassign [dict get $spans $net] low high
        if {[dict exists $ends $net]} {
            set end [dict get $ends $net]
            if {$end < $low} {set low $end} else {set high $end}
        }
        set half [dict get $widths $net]
        rect metal4 [expr {$low - 0.3}] [expr {$ty - $half}] [expr {$high + 0.3}] [expr {$ty + $half}]
    }
    foreach spur $spurs {
        lassign $spur net x y0
        set ty [dict get $track_y $net]
        rect metal3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $ty
        via3 $x $ty
    }
}

# label a net on metal4, as a port when given an index
proc tag {net x y {index 0}} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    label $net c metal4
    if {$index > 0} {port make $index}
}

# route one channel over the whole cell, with the ports run out to the right end
proc channel {ports labels} {
    global spurs top_edge
    set spans [spans_of $spurs]
    set packing [pack $spans $ports [expr {$top_edge + 1.5}]]
    set far 0.0
    foreach spur $spurs {
        if {[lindex $spur 1] > $far} {set far [lindex $spur 1]}
    }
    set ends [dict create]
    set index 0
    foreach net $ports {
        incr index
        dict set ends $net [expr {$far + 1.0 + $index * 0.8}]
    }
    draw_channel $spurs $spans $packing $ends
    set track_y [lindex $packing 0]
    set pins [dict create]
    set index 0
    foreach net $labels {
        set y [dict get $track_y $net]
        if {$net in $ports} {
            incr index
            set x [dict get $ends $net]
            tag $net $x $y $index
        } else {
            set x [expr {[lindex [dict get $spans $net] 1] + 0.1}]
            tag $net $x $y
        }
        dict set pins $net [list $x $y]
    }
    set top_edge [lindex $packing 2]
    return $pins
}

# report a cell's size
proc finish_cell {name} {
    global cursor top_edge subsize subpins
    select top cell
    lassign [box values] llx lly urx ury
    set width [expr {[magic::i2u $urx] - [magic::i2u $llx]}]
    set height [expr {[magic::i2u $ury] - [magic::i2u $lly]}]
    set subsize($name) [list [magic::i2u $llx] [magic::i2u $lly] $width $height]
    puts [format "layout: %s is %.1f x %.1f um, %.0f um2" $name $width $height [expr {$width * $height}]]
}

set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5
set native sky130_fd_pr__nfet_05v0_nvt

# draw the level shifter and its long-channel stacks
puts "layout: lvlshift"
stack_cell lvlshift_stack4 $pfet 0.42 8 4
stack_cell lvlshift_stack3 $pfet 0.42 8 3
stack_cell lvlshift_stack1 $pfet 0.42 8 1
begin_cell lvlshift

begin_group p VCCD
mos xmip $pfet p 4 0.5 1 inb IN VCCD
end_group

begin_group p VHI
mos xmp1 $pfet p 0.84 1 1 na nb VHI
mos xmp2 $pfet p 0.42 1 1 nb na VHI
mos xmop $pfet p 2 0.5 1 OUT na VHI
mos xmobp $pfet p 2 0.5 1 OUTB nb VHI
turned lvlshift_stack1 xmld VHI chain0 chain0
turned lvlshift_stack4 xml1 chain0 VCCD chain4
turned lvlshift_stack3 xml5 chain4 VCCD chain7
turned lvlshift_stack3 xml8 chain7 VCCD lost
end_group

begin_group n GND
mos xmin $nfet n 1 0.5 1 inb IN GND
mos xmn1 $nfet n 8 0.5 1 na IN GND
mos xmn2 $nfet n 8 0.5 1 nb inb GND
mos xmon $nfet n 1 0.5 1 OUT na GND
mos xmobn $nfet n 1 0.5 1 OUTB nb GND
mos xmlv $nfet n 0.42 1 1 lost VCCD GND
mos xmlr $nfet n 1 0.5 1 nb lost GND
end_group

set lvlshift_ports {VCCD VHI GND IN OUT OUTB}
set subpins(lvlshift) [channel $lvlshift_ports [concat $lvlshift_ports {inb na nb lost}]]
finish_cell lvlshift

# place the upper row with the output arrays, NMOS devices and three level shifters
proc upper_row {} {
    global pfet nfet native lvlshift_ports output_x cursor

    # place MPO, the PMOS translinear units and the replica
    # Iq follows MPO's ratio to xmtlpa, and MPO heats the die by up to 100 mW, so xmtlpa's four unit fingers
    # sit one in each gap between MPO's slices, symmetric about the centre. The replica xmps takes the centre,
    # where it sees the array's mean, with the source limit's replica xmlimr beside it. The order is
    # D 20 a 20 a 10 s r 10 a 20 a 20 D.
    begin_group p VRAIL
    dummy xdpo0 $pfet p 22.5 0.75 2
    mos xmpo0 $pfet p 22.5 0.75 20 VOUT gate_p VRAIL
    mos xmtlpa0 $pfet p 22.5 0.75 1 stack_p stack_p VRAIL
    mos xmpo1 $pfet p 22.5 0.75 20 VOUT gate_p VRAIL
    mos xmtlpa1 $pfet p 22.5 0.75 1 stack_p stack_p VRAIL
    mos xmpo2 $pfet p 22.5 0.75 10 VOUT gate_p VRAIL
    mos xmps $pfet p 22.5 0.75 1 ISENSE gate_p VRAIL
    mos xmlimr $pfet p 0.42 1.5 1 limit_ref limit_ref VRAIL
    mos xmpo3 $pfet p 22.5 0.75 10 VOUT gate_p VRAIL
    mos xmtlpa2 $pfet p 22.5 0.75 1 stack_p stack_p VRAIL
    mos xmpo4 $pfet p 22.5 0.75 20 VOUT gate_p VRAIL
    mos xmtlpa3 $pfet p 22.5 0.75 1 stack_p stack_p VRAIL
    mos xmpo5 $pfet p 22.5 0.75 20 VOUT gate_p VRAIL
    dummy xdpo1 $pfet p 22.5 0.75 2
    end_group
    set output_x $cursor

    # place MNO, MNT, the NMOS translinear units and the replica
    # Iq follows MNO's ratio to xmtlna in the same way. xmtlca copies xmtlna and its ratio to xmtlna sets the
    # PMOS side's bias, so each gap holds one unit of both, mirrored about the centre. MNT keeps its common
    # centroid in two halves around the replica xmns. The order is D 20 a c 20 c a 10 t s t 10 a c 20 c a 20 D.
    begin_group n GND
    dummy xdno0 $nfet n 12 1 2
    mos xmno0 $nfet n 12 1 20 VOUT gate_n GNDO
    mos xmtlna0 $nfet n 12 1 1 stack_n stack_n GND
    mos xmtlca0 $nfet n 12 1 1 stack_copy stack_n GND
    mos xmno1 $nfet n 12 1 20 VOUT gate_n GNDO
    mos xmtlca1 $nfet n 12 1 1 stack_copy stack_n GND
    mos xmtlna1 $nfet n 12 1 1 stack_n stack_n GND
    mos xmno2 $nfet n 12 1 10 VOUT gate_n GNDO
    mos xmnt0 $nfet n 12 1 5 ITRIM gate_n GND
    mos xmns $nfet n 12 1 1 ISENSE gate_n GND
    mos xmnt1 $nfet n 12 1 5 ITRIM gate_n GND
    mos xmno3 $nfet n 12 1 10 VOUT gate_n GNDO
    mos xmtlna2 $nfet n 12 1 1 stack_n stack_n GND
    mos xmtlca2 $nfet n 12 1 1 stack_copy stack_n GND
    mos xmno4 $nfet n 12 1 20 VOUT gate_n GNDO
    mos xmtlca3 $nfet n 12 1 1 stack_copy stack_n GND
    mos xmtlna3 $nfet n 12 1 1 stack_n stack_n GND
    mos xmno5 $nfet n 12 1 20 VOUT gate_n GNDO
    dummy xdno1 $nfet n 12 1 2

    # pair the NMOS translinear devices between dummies
    # xmtlnb sits beside xmabn, whose gate-source voltage it matches in the translinear loop, and their copies
    # xmfloatn and xmtlcb take the mirrored places on the other side. The order is D nb abn floatn cb D.
    dummy xdtn0 $nfet n 13 1 1
    mos xmtlnb $nfet n 13 1 1 bias_fn bias_fn stack_n
    mos xmabn $nfet n 20 1 1 gate_p bias_fn gate_n
    mos xmfloatn $nfet n 20 1 1 float_top bias_fn mirror_in
    mos xmtlcb $nfet n 13 1 1 bias_fp bias_fn stack_copy
    dummy xdtn1 $nfet n 13 1 1

    # place the low-side mirror between dummies
    # xmmirr's copy of xmmirl's current sets the balance of the folded branches, which the loop takes up as input
    # offset. The pair stands together between its cascodes, in the order D cr r l cl D.
    dummy xdmir0 $nfet n 20 0.5 1
    mos xmmircr $nfet n 20 0.5 10 gate_n casc_n mirror_right
    mos xmmirr $nfet n 12.5 1 4 mirror_right mirror_in GND
    mos xmmirl $nfet n 12.5 1 4 mirror_left mirror_in GND
    mos xmmircl $nfet n 20 0.5 10 mirror_in casc_n mirror_left
    dummy xdmir1 $nfet n 20 0.5 1

    # interdigitate the native input pair between dummies
    dummy xdin0 $native n 30 1 1
    interleave {p n n p p n n p p n n p} p [list xminp $native n 30 1 1 fold_right ENV tail] \
        [list xminn $native n 30 1 1 fold_left VSENSE tail]
    dummy xdin1 $native n 30 1 1

    # place the tail, bias and enable devices
    mos xmtail $nfet n 19 1 23 tail tail_ref GND
    mos xmbtailn $nfet n 20 1 2 tail_ref tail_ref GND
    mos xmbcnd $nfet n 3 2 1 casc_n casc_n GND
    mos xmbcp $nfet n 3 2 1 casc_p casc_n GND
    mos xmeninn $nfet n 1 0.5 1 enable_b ENR GND
    mos xmoffn $nfet n 4 0.5 1 gate_n enable_b GND
    mos xmofftail $nfet n 1 0.5 1 tail_ref enable_b GND
    mos xmofffn $nfet n 1 0.5 1 bias_fn enable_b GND

    # place the source limit's follower, diode, sink and foldback mirror
    mos xmlimf $native n 25 1 4 VRAIL limit_gate gate_p
    mos xmlimd $native n 1 1 1 limit_gate limit_gate limit_ref
    mos xmlimz $nfet n 4.4 1 1 limit_ref tail_ref GND
    mos xmlimi $native n 1 2 2 limit_in limit_in limit_on
    mos xmlimo $native n 1 2 3 limit_ref limit_in limit_on
    mos xmlimen $nfet n 4 0.5 1 limit_on ENR GND
    end_group

    # place the last three trim level shifters
    for {set k 2} {$k < 5} {incr k} {
        subcell lvlshift xshift$k $lvlshift_ports [list VCCD VRAIL GND TRIM$k "" trim_${k}_b]
    }
}

# Place the upper row once in a scratch cell to learn which nets it needs.
begin_cell scratch
upper_row
set upper_nets [dict keys [spans_of $spurs]]

# draw the trim DAC's unit device
stack_cell dac_unit $pfet 1.4 4 1

# Keep the source limit's nets off the tracks beside the loop's nodes, since limit_gate follows gate_p through
# the follower's gate capacitance and the foldback nets follow VOUT.
set apart {limit_gate limit_ref limit_in limit_on limit_r1 limit_r2 limit_r3 limit_r4 limit_r5 limit_r6 limit_r7}

# draw the linear amplifier
puts "layout: linamp"
begin_cell linamp
set linamp_ports {VRAIL VCCD GND ENV VSENSE VOUT IBIAS ENR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ISENSE ITRIM GNDO}

# start the lower PMOS row on VRAIL
begin_group p VRAIL

# place the source limit's gate bias
mos xmlims $pfet p 5 1 1 limit_gate IBIAS VRAIL

# place the trim DAC
mos xmtrimfix $pfet p 41.3 1 1 dac_sum IBIAS VRAIL

# Place the DAC's 31 unit devices in common centroid between dummies. Each digit is the bit of one unit, and
# the order puts the centre of every bit in the middle of the array, with bit 0 there alone. The units stand
# upright, which keeps the array short.
set dac_order {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}
turned dac_unit xdtrim0 VRAIL VRAIL VRAIL
set position 0
foreach bit $dac_order {
    turned dac_unit xmtrim${bit}_$position VRAIL IBIAS dac_$bit
    incr position
}
turned dac_unit xdtrim1 VRAIL VRAIL VRAIL

# place the DAC switches and cascode
for {set k 0} {$k < 5} {incr k} {
    mos xmtrimsw$k $pfet p 1 0.5 1 dac_sum trim_${k}_b dac_$k
}
mos xmtrimcasc $pfet p 20 1 1 bias_fn casc_p dac_sum

# place the bias mirrors and enable devices
mos xmbias $pfet p 20 1 1 IBIAS IBIAS VRAIL
mos xmbtail $pfet p 20 1 4 tail_src IBIAS VRAIL
mos xmbtailc $pfet p 20 1 4 tail_ref casc_p tail_src
mos xmbcn $pfet p 20 1 1 casc_n IBIAS VRAIL
mos xmbcpd $pfet p 6 2 1 casc_p casc_p VRAIL
mos xmeninp $pfet p 1 0.5 1 enable_b ENR VRAIL
mos xmoffbias $pfet p 1 0.5 1 IBIAS ENR VRAIL
mos xmoffp $pfet p 4 0.5 1 gate_p ENR VRAIL
mos xmoffcasc $pfet p 1 0.5 1 casc_p ENR VRAIL
mos xmofffp $pfet p 1 0.5 1 bias_fp ENR VRAIL

# pair the PMOS translinear devices between dummies
# xmtlpb sits beside xmabp, whose gate-source voltage it matches in the translinear loop, and xmabp's copy
# xmfloatp takes the other side. The order is D pb abp floatp D.
dummy xdtp0 $pfet p 13 0.75 1
mos xmtlpb $pfet p 13 0.75 1 bias_fp bias_fp stack_p
mos xmabp $pfet p 20 0.75 1 gate_n bias_fp gate_p
mos xmfloatp $pfet p 20 0.75 1 mirror_in bias_fp float_top
dummy xdtp1 $pfet p 20 0.75 1

# place the folding cascodes and sources, each pair between dummies
# A mismatch of xmfoldr and xmfoldl unbalances the branches as the mirror's does, so each pair stands side by
# side in the order D cr cl D D fr fl D.
dummy xdcasc0 $pfet p 20 0.5 1
mos xmcascr $pfet p 20 0.5 20 gate_p casc_p fold_right
mos xmcascl $pfet p 20 0.5 20 float_top casc_p fold_left
dummy xdcasc1 $pfet p 20 0.5 1
dummy xdfold0 $pfet p 20.33 1 1
mos xmfoldr $pfet p 20.33 1 30 fold_right IBIAS VRAIL
mos xmfoldl $pfet p 20.33 1 30 fold_left IBIAS VRAIL
dummy xdfold1 $pfet p 20.33 1 1
end_group

# Place the foldback resistor's units on the substrate before the plates. At the row's end, after the level
# shifters, they raised the unloaded peaking at ff_cold from 0.67 to 1.05 dB.
set previous VOUT
for {set k 0} {$k < 8} {incr k} {
    set next [expr {$k < 7 ? "limit_r[expr {$k + 1}]" : "limit_in"}]
    resistor xrlim$k sky130_fd_pr__res_high_po_0p35 31.4 $previous $next
    set previous $next
}
set cursor [expr {$cursor + 1.0}]

# place the compensation capacitors, four plates each
plates VOUT {
    {xccp0 30 fold_right} {xccp1 30 fold_right} {xccp2 30 fold_right} {xccp3 30 fold_right}
    {xccn0 30 mirror_right} {xccn1 30 mirror_right} {xccn2 30 mirror_right} {xccn3 30 mirror_right}
}

# place the first two trim level shifters
for {set k 0} {$k < 2} {incr k} {
    subcell lvlshift xshift$k $lvlshift_ports [list VCCD VRAIL GND TRIM$k "" trim_${k}_b]
}


# pack the lower channel, with the nets that rise to the upper row on tracks of their own
set lower_spurs $spurs
set lower_spans [spans_of $lower_spurs]
set rising [lmap net [dict keys $lower_spans] {expr {$net in $upper_nets ? $net : [continue]}}]
set track_half(VRAIL) 1.0
set track_half(GND) 1.0
set track_half(VOUT) 0.5
set lower_packing [pack $lower_spans $rising [expr {$top_edge + 1.5}]]
set lower_width $cursor

# stack the upper row on the lower channel
set base [expr {[lindex $lower_packing 2] + 1.0}]
set top_edge $base
set cursor 0.0
set spurs {}

upper_row

# Run each net that both rows use to a riser in a corridor at the left or the right end, whichever is
# nearer, so that long parallel tracks stay few.
set upper_spurs $spurs
set upper_spans [spans_of $upper_spurs]
set right_x [expr {($cursor > $lower_width ? $cursor : $lower_width) + 1.5}]
set left_x -1.5
set columns [dict create]
foreach net [lsort [dict keys $upper_spans]] {
    if {![dict exists $lower_spans $net]} continue
    lassign [dict get $lower_spans $net] lower_low lower_high
    lassign [dict get $upper_spans $net] upper_low upper_high
    set half [expr {$net in $power_nets ? 1.0 : 0.15}]
    if {$lower_low + $upper_low < 2 * $right_x - $lower_high - $upper_high} {
        set left_x [expr {$left_x - $half}]
        dict set columns $net $left_x
        set left_x [expr {$left_x - $half - 0.6}]
    } else {
        set right_x [expr {$right_x + $half}]
        dict set columns $net $right_x
        set right_x [expr {$right_x + $half + 0.6}]
    }
}
# Give the output current wide tracks, and put the supply and output ports where MPO meets MNO.
set track_half(VRAIL) 3.0
set track_half(VOUT) 3.0
set track_half(GNDO) 2.0
set track_half(GND) 2.0
set upper_packing [pack $upper_spans [dict keys $columns] [expr {$top_edge + 1.5}]]
draw_channel $lower_spurs $lower_spans $lower_packing $columns
draw_channel $upper_spurs $upper_spans $upper_packing $columns

dict for {net x} $columns {
    if {!([dict exists $lower_spans $net] && [dict exists $upper_spans $net])} continue
    set low [dict get [lindex $lower_packing 0] $net]
    set high [dict get [lindex $upper_packing 0] $net]
    set half [expr {$net in $power_nets ? 1.0 : 0.15}]
    rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high
    foreach y [list $low $high] {
        set size [expr {$half < 0.16 ? 0.16 : $half - 0.05}]
        setbox [expr {$x - $size}] [expr {$y - 0.16}] [expr {$x + $size}] [expr {$y + 0.16}]
        sky130::via3_draw
    }
}

# label the ports, with the supplies and output where the arrays meet
set index 0
foreach net $linamp_ports {
    incr index
    if {[dict exists $upper_spans $net]} {
        set y [dict get [lindex $upper_packing 0] $net]
        lassign [dict get $upper_spans $net] low high
    } else {
        set y [dict get [lindex $lower_packing 0] $net]
        lassign [dict get $lower_spans $net] low high
    }
    set x [expr {[dict exists $columns $net] ? [dict get $columns $net] : $high}]
    if {$net in $power_nets && [dict exists $upper_spans $net]} {
        set x [expr {$output_x < $low ? $low : ($output_x > $high ? $high : $output_x)}]
    }
    tag $net $x $y $index
}
set top_edge [lindex $upper_packing 2]

# Place the output damping left of the corridor, over the whole height of the cell. xczob's 23 plates fill six
# rows of four, and the top right place holds xrzob, where the tracks of VOUT and GNDO run on to it. The bottom
# plates form one metal3 sheet on GNDO, which stays free of substrate taps.
select top cell
lassign [lmap value [box values] {magic::i2u $value}] - cell_bottom - cell_top
set column_pitch 31.85
set row_pitch 30.2
set block_x [expr {$left_x - 0.3 - 1.66 - 30.0 - 3 * $column_pitch}]
set block_y [expr {$cell_bottom + ($cell_top - $cell_bottom - 183.0) / 2.0 + 2.8}]
set slot_x [expr {$block_x + 3 * $column_pitch}]
set slot_y [expr {$block_y + 5 * $row_pitch}]
set track_y [lindex $upper_packing 0]
set vout_y [dict get $track_y VOUT]
set gndo_y [dict get $track_y GNDO]

# draw the plates
set index 0
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        if {$row == 5 && $column == 3} continue
        plate xczob$index 30 [expr {$block_x + $column * $column_pitch}] [expr {$block_y + $row * $row_pitch}]
        incr index
    }
}

# join the bottom plates between the rows, clear of every capacitor
set right [expr {$slot_x + 31.66}]
for {set row 0} {$row < 5} {incr row} {
    set y [expr {$block_y + $row * $row_pitch + 29.0}]
    rect metal3 [expr {$block_x - 0.2}] [expr {$y + 0.1}] $right [expr {$y + 1.1}]
}

# join the top plates down each column and along a bus under the block
set bus_top [expr {$block_y - 0.6}]
rect metal4 [expr {$block_x + 0.195}] [expr {$bus_top - 2.2}] [expr {$slot_x + 29.805}] $bus_top
for {set column 0} {$column < 4} {incr column} {
    set x [expr {$block_x + $column * $column_pitch}]
    set top [expr {$column == 3 ? $slot_y - 1.395 : $slot_y + 28.805}]
    rect metal4 [expr {$x + 0.195}] [expr {$bus_top - 0.1}] [expr {$x + 29.805}] $top
}

# place the resistor upright with its VOUT end under VOUT's track
set resistor_x [expr {$slot_x + 4.0}]
set resistor_y [expr {$vout_y - 1.0 - 3.1775}]
if {$resistor_y - 4.25 < $slot_y || $gndo_y - 2.0 < $slot_y} {
    error "layout: the tracks of VOUT and GNDO run below the resistor's place"
}
setbox [expr {$resistor_x - 2.0}] [expr {$resistor_y - 4.25}] [expr {$resistor_x - 2.0}] [expr {$resistor_y - 4.25}]
magic::gencell sky130::sky130_fd_pr__res_generic_po xrzob w 4 l 4.2 guard 0
select clear

# stack vias on both ends, and take the lower end, zob_mid, down to the plate below
foreach end {1 -1} {
    set y [expr {$resistor_y + $end * 3.1775}]
    foreach draw {sky130::via1_draw sky130::via2_draw sky130::via3_draw} {
        setbox [expr {$resistor_x - 1.6}] [expr {$y - 0.7}] [expr {$resistor_x + 1.6}] [expr {$y + 0.7}]
        $draw
    }
}
rect metal4 [expr {$resistor_x - 1.7}] [expr {$slot_y - 2.0}] [expr {$resistor_x + 1.7}] \
    [expr {$resistor_y - 3.1775 + 0.8}]

# run VOUT's track on to the resistor
lassign [dict get $upper_spans VOUT] low
rect metal4 [expr {$resistor_x - 2.0}] [expr {$vout_y - 3.0}] $low [expr {$vout_y + 3.0}]

# run GNDO's track on to the sheet, with a wide drop for the damping current
lassign [dict get $upper_spans GNDO] low
set drop_x [expr {$slot_x + 22.0}]
rect metal4 $drop_x [expr {$gndo_y - 2.0}] $low [expr {$gndo_y + 2.0}]
rect metal3 $drop_x [expr {$slot_y - 1.05}] [expr {$drop_x + 4.0}] [expr {$gndo_y + 2.0}]
setbox [expr {$drop_x + 0.2}] [expr {$gndo_y - 1.8}] [expr {$drop_x + 3.8}] [expr {$gndo_y + 1.8}]
sky130::via3_draw
finish_cell linamp

# write the GDS, with the level shifter alone beside it
file mkdir [file dirname $output]
gds write $output
puts "layout: wrote $output"
load lvlshift
gds write [file join [file dirname $output] lvlshift.gds]
puts "layout: wrote [file join [file dirname $output] lvlshift.gds]"
quit -noprompt
