# virbel_core layout, written to build/layout/virbel_core.gds

drc off

cellname create virbel_core
load virbel_core

# Outline and band heights (um)
set half_width 15.4
set height 44.3
set gm_row0 4.76
set gm_row1 12.76
set gm_centre 8.76
set tap_low 15.9
set steer_row 19.9
set steer_start -12.84
set y_plus 24.95
set y_minus 25.75
set tap_high 25.05
set quad_row0 29.46
set quad_row1 37.08

# Drawing helpers
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Paint a box and its image mirrored about x = 0, or turned about the gm band's centre
proc mirror {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc turn {layer x1 y1 x2 y2} {
    global gm_centre
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] [expr {2 * $gm_centre - $y2}] [expr {-$x1}] [expr {2 * $gm_centre - $y1}]
}

# Pads go down before the cut, since painting metal over a via keeps the via.
proc via {draw type x y} {
    if {$type eq "via1"} {
        $draw metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        $draw metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        set size 0.13
    } else {
        $draw metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
        $draw metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
        set size 0.14
    }
    $draw $type [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}

proc device {name fingers args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 5 l 0.15 nf $fingers guard 0 {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    return $cell
}

# Substrate tap on vss, with li and metal1 over it
proc tap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect psc [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    rect mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Name an inner net on a strap already drawn, for the extraction's net names
proc net {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Generated units
# The steering units keep their drain and source metal to opposite halves of the finger,
# which holds the X-to-Y coupling under its 5 fF budget.
set gm_unit [device gm_unit 6]
set dummy_unit [device dummy_unit 1]
set keep_unit [device keep_unit 2 viadrn +25 viasrc -25]
set bleed_unit [device bleed_unit 2 viadrn +25 viasrc 25]
set quad_unit [device quad_unit 4]

# Transconductor, upper row A B B A, lower row turned
# The generator contacts every other finger at each end, so poly bars join the finger ends
# and feed each finger from both ends.
foreach {x side} {-6.6 p -2.2 n 2.2 n 6.6 p} {
    place $gm_unit $x $gm_row1
    place $gm_unit [expr {-$x}] $gm_row0
    set y $gm_row1

    turn poly [expr {$x - 1.275}] [expr {$y + 2.61}] [expr {$x + 1.365}] [expr {$y + 2.94}]
    turn poly [expr {$x - 1.365}] [expr {$y - 2.94}] [expr {$x + 1.275}] [expr {$y - 2.61}]

    # Gate ring and stub to the gate strap
    set gate [expr {$side eq "p" ? $gm_centre + 0.5 : $gm_centre - 0.5}]
    turn metal1 [expr {$x - 2.05}] [expr {$gate - 0.3}] [expr {$x - 1.75}] [expr {$y + 2.96}]
    turn metal1 [expr {$x - 2.05}] [expr {$y + 2.66}] [expr {$x + 1.345}] [expr {$y + 2.96}]
    turn metal1 [expr {$x - 2.05}] [expr {$y - 2.96}] [expr {$x + 0.865}] [expr {$y - 2.66}]
    via turn via1 [expr {$x - 1.9}] $gate

    # Sources and drains
    set sign [expr {$side eq "p" ? 1 : -1}]
    for {set column 0} {$column <= 6} {incr column} {
        set level [expr {$column % 2 ? 0.6 : 1.8}]
        via turn via1 [expr {$x - 1.44 + 0.48 * $column}] [expr {$y + $sign * $level}]
    }
}

# Dummies at the row ends
foreach x {-9.78 9.78} {
    place $dummy_unit $x $gm_row1
    place $dummy_unit $x $gm_row0
    turn metal1 [expr {$x - 0.335}] [expr {$gm_row1 - 2.89}] [expr {$x + 0.335}] [expr {$gm_row1 + 2.89}]
    set edge [expr {$x < 0 ? -$half_width + 0.3 : $half_width - 0.3}]
    turn metal1 [expr {min($x, $edge)}] [expr {$gm_row1 - 0.3}] [expr {max($x, $edge)}] [expr {$gm_row1 + 0.3}]
}

# Transconductor straps
set y $gm_row1
turn metal2 -8.2 [expr {$y + 1.55}] 8.2 [expr {$y + 2.05}]
turn metal2 -11.45 [expr {$y + 0.35}] 8.2 [expr {$y + 0.85}]
turn metal2 -8.2 [expr {$y - 0.85}] 11.45 [expr {$y - 0.35}]
turn metal2 -8.2 [expr {$y - 2.05}] 8.2 [expr {$y - 1.55}]
turn metal2 -8.8 [expr {$gm_centre + 0.25}] 8.8 [expr {$gm_centre + 0.75}]

# Sources and gates to the bottom edge
rect metal3 -3.0 0 -1.4 [expr {$gm_row1 + 2.05}]
via rect via2 -2.2 [expr {$gm_row1 + 1.8}]
via rect via2 -2.2 [expr {$gm_row0 + 1.8}]
rect metal3 1.4 0 3.0 [expr {$gm_row1 - 1.55}]
via rect via2 2.2 [expr {$gm_row1 - 1.8}]
via rect via2 2.2 [expr {$gm_row0 - 1.8}]
rect metal3 -0.95 0 -0.45 [expr {$gm_centre + 0.75}]
via rect via2 -0.7 [expr {$gm_centre + 0.5}]
rect metal3 0.45 0 0.95 [expr {$gm_centre - 0.25}]
via rect via2 0.7 [expr {$gm_centre - 0.5}]

# X up the band ends
mirror metal3 -11.4 [expr {$gm_row0 - 0.85}] -10.6 [expr {$steer_row - 1.25}]
foreach y [list $gm_row1 $gm_row0] {
    via rect via2 -11.0 [expr {$y + 0.6}]
    via rect via2 11.0 [expr {$y - 0.6}]
}
via mirror via2 -11.0 [expr {$steer_row - 1.5}]
net xp metal3 -11.0 $gm_centre
net xn metal3 11.0 $gm_centre

# Steering rows, K B B K repeated on one X diffusion
set y $steer_row
for {set unit 0} {$unit < 12} {incr unit} {
    set x [expr {$steer_start + 0.96 * $unit}]
    set keep [expr {($unit + 1) % 4 < 2}]
    set cell [expr {$keep ? $keep_unit : $bleed_unit}]
    place $cell $x $y
    place $cell [expr {-$x}] $y h

    mirror poly [expr {$x - 0.315}] [expr {$y + 2.61}] [expr {$x + 0.405}] [expr {$y + 2.94}]
    mirror poly [expr {$x - 0.405}] [expr {$y - 2.94}] [expr {$x + 0.315}] [expr {$y - 2.61}]
    mirror metal1 [expr {$x - 0.385}] [expr {$y - 3.2}] [expr {$x - 0.095}] [expr {$y - 2.66}]

    set gate [expr {$keep ? $y + 3.4 : $y + 4.1}]
    mirror metal1 [expr {$x + 0.095}] [expr {$y + 2.66}] [expr {$x + 0.385}] [expr {$gate + 0.3}]
    via mirror via1 [expr {$x + 0.24}] $gate
    via mirror via1 $x [expr {$keep ? $y + 1.5 : $y}]
    via mirror via1 [expr {$x - 0.48}] [expr {$y - 1.5}]
}
via mirror via1 [expr {$steer_start + 0.96 * 11 + 0.48}] [expr {$y - 1.5}]

# Steering dummies, tied down to the lower tap row
foreach x [list [expr {$steer_start - 1.28}] [expr {$steer_start + 11.84}]] {
    place $dummy_unit $x $y
    place $dummy_unit [expr {-$x}] $y
    mirror metal1 [expr {$x - 0.335}] [expr {$tap_low + 0.3}] [expr {$x + 0.335}] [expr {$y + 2.89}]
}

# Steering straps
mirror metal2 -13.55 [expr {$y - 1.75}] -1.3 [expr {$y - 1.25}]
mirror metal2 -13.55 [expr {$y + 1.25}] -1.3 [expr {$y + 1.75}]
rect metal2 -$half_width [expr {$y - 0.25}] 13.55 [expr {$y + 0.25}]
rect metal2 -$half_width [expr {$y + 3.15}] 13.55 [expr {$y + 3.65}]
rect metal2 -$half_width [expr {$y + 3.85}] 13.55 [expr {$y + 4.35}]

# Y to the quad, crossing once
rect metal3 -1.9 [expr {$y + 1.25}] -1.3 [expr {$y_plus + 0.25}]
rect metal3 1.3 [expr {$y + 1.25}] 1.9 [expr {$y_minus + 0.25}]
via mirror via2 -1.6 [expr {$y + 1.5}]
via rect via2 -1.6 $y_plus
via rect via2 1.6 $y_minus
rect metal2 -4.55 [expr {$y_plus - 0.25}] 0.95 [expr {$y_plus + 0.25}]
rect metal2 -0.95 [expr {$y_minus - 0.25}] 4.55 [expr {$y_minus + 0.25}]
rect metal2 -4.5 [expr {$y_plus - 0.25}] -4.1 [expr {$quad_row0 - 1.25}]
rect metal2 4.1 [expr {$y_minus - 0.25}] 4.5 [expr {$quad_row0 - 1.25}]
rect metal3 0.3 [expr {$y_plus - 0.25}] 0.9 [expr {$quad_row1 + 1.75}]
rect metal3 -0.9 [expr {$y_minus - 0.25}] -0.3 [expr {$quad_row1 + 1.75}]
via rect via2 0.6 $y_plus
via rect via2 -0.6 $y_minus
via mirror via2 -0.6 [expr {$quad_row1 + 1.5}]
net yp metal2 -3.0 $y_plus
net yn metal2 3.0 $y_minus

# Quad, left half Q1 Q2 over Q4 Q3
foreach {x if_level0 if_level1} {-5.8 0 0 -2.8 1.5 -1.5} {
    foreach y [list $quad_row0 $quad_row1] {
        place $quad_unit $x $y
        place $quad_unit [expr {-$x}] $y h
        mirror poly [expr {$x - 0.795}] [expr {$y + 2.61}] [expr {$x + 0.885}] [expr {$y + 2.94}]
        mirror poly [expr {$x - 0.885}] [expr {$y - 2.94}] [expr {$x + 0.795}] [expr {$y - 2.61}]
    }
    set y0 $quad_row0
    set y1 $quad_row1
    for {set column 0} {$column <= 4} {incr column} {
        set xc [expr {$x - 0.96 + 0.48 * $column}]
        if {$column % 2} {
            via mirror via1 $xc [expr {$y0 + $if_level0}]
            via mirror via1 $xc [expr {$y1 + $if_level1}]
        } else {
            via mirror via1 $xc [expr {$y0 - 1.5}]
            via mirror via1 $xc [expr {$y1 + 1.5}]
        }
    }
    mirror metal1 [expr {$x - 0.385}] [expr {$y1 + 2.66}] [expr {$x + 0.865}] [expr {$y1 + 2.96}]
    mirror metal1 [expr {$x - 0.865}] [expr {$y1 - 2.96}] [expr {$x + 0.385}] [expr {$y1 - 2.66}]
}

# Quad dummies, tied down to the upper tap row
foreach y [list $quad_row0 $quad_row1] {
    place $dummy_unit -8.08 $y
    place $dummy_unit 8.08 $y
}
mirror metal1 -8.415 [expr {$tap_high + 0.3}] -7.745 [expr {$quad_row1 + 2.89}]

# Lower quad row, gate rings open towards the Y feed
set y $quad_row0
mirror metal1 -7.38 [expr {$y - 2.96}] -7.08 [expr {$y + 3.71}]
mirror metal1 -7.38 [expr {$y + 2.66}] -4.935 [expr {$y + 2.96}]
mirror metal1 -7.38 [expr {$y - 2.96}] -5.415 [expr {$y - 2.66}]
via mirror via1 -7.23 [expr {$y + 3.46}]
mirror metal1 -1.52 [expr {$y - 2.96}] -1.22 [expr {$y + 4.41}]
mirror metal1 -3.185 [expr {$y + 2.66}] -1.22 [expr {$y + 2.96}]
mirror metal1 -3.665 [expr {$y - 2.96}] -1.22 [expr {$y - 2.66}]
via mirror via1 -1.37 [expr {$y + 4.16}]

# Upper quad row gate stubs
foreach {x down up} {-5.8 4.16 3.46 -2.8 3.46 4.16} {
    set low [expr {$quad_row0 + $down}]
    set high [expr {$quad_row1 + $up}]
    mirror metal1 [expr {$x - 0.4}] [expr {$low - 0.25}] [expr {$x - 0.1}] [expr {$quad_row1 - 2.66}]
    via mirror via1 [expr {$x - 0.25}] $low
    mirror metal1 [expr {$x + 0.1}] [expr {$quad_row1 + 2.66}] [expr {$x + 0.4}] [expr {$high + 0.25}]
    via mirror via1 [expr {$x + 0.25}] $high
}

# Quad straps
set y0 $quad_row0
set y1 $quad_row1
mirror metal2 -6.95 [expr {$y0 - 1.75}] -1.65 [expr {$y0 - 1.25}]
mirror metal2 -6.95 [expr {$y1 + 1.25}] -0.3 [expr {$y1 + 1.75}]
foreach level [list $y0 [expr {$y0 + 1.5}] $y1 [expr {$y1 - 1.5}]] {
    rect metal2 -7.0 [expr {$level - 0.25}] 7.0 [expr {$level + 0.25}]
}

# LO straps from the sides
mirror metal2 -$half_width [expr {$y0 + 3.21}] -1.2 [expr {$y0 + 3.71}]
mirror metal2 -8.3 [expr {$y0 + 3.91}] -1.2 [expr {$y0 + 4.41}]
mirror metal2 -8.3 [expr {$y1 + 3.21}] -2.2 [expr {$y1 + 3.71}]
mirror metal2 -9.1 [expr {$y1 + 3.91}] -2.2 [expr {$y1 + 4.41}]
mirror metal3 -9.1 [expr {$y0 + 3.21}] -8.6 [expr {$y1 + 5.96}]
mirror metal3 -8.3 [expr {$y0 + 3.91}] -7.8 [expr {$y1 + 5.96}]
via mirror via2 -8.85 [expr {$y0 + 3.46}]
via mirror via2 -8.85 [expr {$y1 + 4.16}]
via mirror via2 -8.05 [expr {$y0 + 4.16}]
via mirror via2 -8.05 [expr {$y1 + 3.46}]

# LO links over the quad
rect metal2 -8.3 [expr {$y1 + 4.71}] 9.1 [expr {$y1 + 5.21}]
rect metal2 -9.1 [expr {$y1 + 5.46}] 8.3 [expr {$y1 + 5.96}]
via rect via2 -8.05 [expr {$y1 + 4.96}]
via rect via2 8.85 [expr {$y1 + 4.96}]
via rect via2 -8.85 [expr {$y1 + 5.71}]
via rect via2 8.05 [expr {$y1 + 5.71}]

# IF up to the top edge
rect metal3 -3.1 [expr {$y0 - 0.25}] -2.5 $height
via rect via2 -2.8 $y0
via rect via2 -2.8 $y1
rect metal3 2.5 [expr {$y0 + 1.25}] 3.1 $height
via rect via2 2.8 [expr {$y0 + 1.5}]
via rect via2 2.8 [expr {$y1 - 1.5}]

# Guard ring
set inner [expr {$half_width - 0.6}]
tap -$half_width 0 $half_width 0.6
tap -$half_width [expr {$height - 0.6}] $half_width $height
tap -$half_width 0 -$inner $height
tap $inner 0 $half_width $height

# Tap rows and centre column
# The upper row is centred between the two Y straps, so that Y+ and Y- couple to it alike.
tap -$half_width $tap_low $half_width [expr {$tap_low + 0.6}]
tap -$half_width $tap_high $half_width [expr {$tap_high + 0.6}]
tap -0.3 $tap_low 0.3 [expr {$tap_high + 0.6}]

# Ports
pin gp metal3 -0.95 0 -0.45 0.6
pin gn metal3 0.45 0 0.95 0.6
pin sp metal3 -3.0 0 -1.4 0.6
pin sn metal3 1.4 0 3.0 0.6
pin vk metal2 -$half_width [expr {$steer_row + 3.15}] -$inner [expr {$steer_row + 3.65}]
pin vb metal2 -$half_width [expr {$steer_row + 3.85}] -$inner [expr {$steer_row + 4.35}]
pin qgp metal2 -$half_width [expr {$y0 + 3.21}] -$inner [expr {$y0 + 3.71}]
pin qgn metal2 $inner [expr {$y0 + 3.21}] $half_width [expr {$y0 + 3.71}]
pin ifp metal3 -3.1 [expr {$height - 0.6}] -2.5 $height
pin ifn metal3 2.5 [expr {$height - 0.6}] 3.1 $height
pin vdd metal2 -$half_width [expr {$steer_row - 0.25}] -$inner [expr {$steer_row + 0.25}]
pin vss metal1 -$half_width 1.5 -$inner 2.5

# Check and write
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "virbel_core DRC errors: [drc list count total]"
file mkdir build/layout
gds write build/layout/virbel_core.gds
quit -noprompt
