# virbel_macro layout, written to build/layout/virbel_macro.gds and virbel_macro.lef

drc off

# The leaves go in as they are, since read-only cells keep every GDS layer of their own
gds readonly true
foreach leaf {virbel_core virbel_rf_in virbel_lo_in virbel_load virbel_cmfb virbel_bias virbel_ctrl virbel_ifbw} {
    gds read build/layout/$leaf.gds
}

cellname create virbel_macro
load virbel_macro

# Edges (um), with the macro's axis at x = 0 and the input network's lower edge at y = 0. The
# right edge is the outer side of lon.
set left -174.0
set bottom -4.0
set top 312.4

# Centre column
set core_y 121.0
set lo_y 170.0
set load_y 254.8
set bank_y 263.0
set bank_edge 60.3

# Left column, pins facing the channel at x = column
set column -100.0
set ctrl_y 93.0
set cmfb_y 152.0

# Ring around the core
set ring_x 17.5
set ring_low 119.2
set ring_high 167.4

# LO and IF runs beside the load and the bank
set lo_x 79.0
set lo_turn 198.0
set if_x 68.25
set if_turn 201.25

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Paint a box and its image mirrored about x = 0
proc mirror {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Pads go down before the cut, since painting metal over a via keeps the via.
proc via {type x y} {
    switch $type {
        via1 {set pads {metal1 0.13 0.16 metal2 0.16 0.13} ; set size 0.13}
        via2 {set pads {metal2 0.185 0.14 metal3 0.17 0.17} ; set size 0.14}
        via3 {set pads {metal3 0.2 0.2 metal4 0.2 0.2} ; set size 0.16}
    }
    foreach {layer half_x half_y} $pads {
        rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
    rect $type [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}

proc mirror_via {type x y} {
    via $type $x $y
    via $type [expr {-$x}] $y
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

proc pin {name layer x1 y1 x2 y2 {use signal}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port class inout
    port use $use
}

# Substrate tap on vss, with li and metal1 over it
proc tap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect psc [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    rect mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
}

# Channel lanes: one metal3 riser per net between the left column and the centre column.
# Every strap that joins a lane is a horizontal on metal2 (or metal1 for vss and vdd where
# they land on metal1), so it crosses the other lanes freely.
set lanes {
    pdb -99.0 0.4  vbp -98.0 0.4  vr -97.0 0.4  vb_cm -96.0 0.4  pd -95.0 0.4
    vbn -94.0 0.4  vb_gm -93.0 0.4  vb_lo -92.0 0.4  vk -91.0 0.4  vb -90.0 0.4
    vctrl -89.0 0.4  ct -88.0 0.4  vcmfb -87.0 0.4  vdd -85.5 2.0  vss -82.5 2.0
}
foreach {net x width} $lanes {
    set lane_x($net) $x
    set lane_width($net) $width
    set lane_ys($net) {}
}

# Strap from a lane to x_end at height y1..y2, on metal2 or metal1
proc join_lane {net x_end y1 y2 {layer metal2}} {
    global lane_x lane_ys
    set x $lane_x($net)
    set y [expr {($y1 + $y2) / 2.0}]
    set height [expr {$y2 - $y1}]
    set cuts [expr {$height > 0.6 ? [list [expr {$y1 + 0.16}] [expr {$y2 - 0.16}]] : [list $y]}]
    set start $x
    foreach level $cuts {
        via via2 $x $level
    }
    if {$layer eq "metal1"} {
        set start [expr {$x_end > $x ? $x + 0.6 : $x - 0.6}]
        via via1 $start $y
        rect metal2 [expr {min($x, $start) - 0.2}] [expr {min($y1, $y - 0.14)}] [expr {max($x, $start) + 0.2}] [expr {max($y2, $y + 0.14)}]
    }
    rect $layer [expr {min($start, $x_end)}] $y1 [expr {max($start, $x_end)}] $y2
    lappend lane_ys($net) $y1 $y2
}

proc draw_lanes {} {
    global lanes lane_x lane_width lane_ys
    foreach {net x width} $lanes {
        set ys [lsort -real $lane_ys($net)]
        set half [expr {$width / 2.0}]
        rect metal3 [expr {$x - $half}] [lindex $ys 0] [expr {$x + $half}] [lindex $ys end]
    }
}

# Leaves
place virbel_rf_in 0 0
place virbel_core 0 $core_y
place virbel_lo_in 0 $lo_y
place virbel_load 0 $load_y v
place virbel_ifbw 0 $bank_y
place virbel_bias $column 0 h
place virbel_ctrl $column $ctrl_y h
place virbel_cmfb [expr {$column - 61.0}] $cmfb_y

# Ring around the core, tied to the core's own vss on its left edge
set ring_outer_x [expr {$ring_x + 0.6}]
tap -$ring_outer_x [expr {$ring_low - 0.6}] $ring_outer_x $ring_low
tap -$ring_outer_x $ring_high $ring_outer_x [expr {$ring_high + 0.6}]
tap -$ring_outer_x $ring_low -$ring_x $ring_high
tap $ring_x $ring_low $ring_outer_x $ring_high
rect metal1 [expr {-$ring_x - 0.1}] [expr {$core_y + 1.5}] -15.1 [expr {$core_y + 2.5}]

# RF gates: up on metal1, across on metal2, into the core on metal3
mirror metal1 -3.4 111.4 -3.1 115.2
mirror_via via1 -3.25 115.0
mirror metal2 -3.41 114.75 -0.45 115.25
mirror_via via2 -0.7 115.0
mirror metal3 -0.95 114.75 -0.45 [expr {$core_y + 0.6}]

# RF sources on metal3, above the gates
mirror metal3 -16.0 111.4 -13.0 118.0
mirror metal3 -16.0 116.0 -1.4 118.0
mirror metal3 -3.0 116.0 -1.4 [expr {$core_y + 0.6}]

# Gate bias, with a mirrored stub on the n side so that both gates cross it alike
rect metal1 -0.4 111.4 0.4 113.8
via via1 0 113.5
rect metal2 0 113.25 17.0 113.75
join_lane vb_gm 0 113.25 113.75

# Steering gates and the core's supply from the channel
join_lane vk -14.8 [expr {$core_y + 23.05}] [expr {$core_y + 23.55}]
join_lane vb -14.8 [expr {$core_y + 23.75}] [expr {$core_y + 24.25}]
join_lane vdd -14.8 [expr {$core_y + 19.65}] [expr {$core_y + 20.15}]

# Ring's own vss strap
via via1 -17.8 131.3
join_lane vss -17.8 131.05 131.55

# Quad gates from the LO network's lower corners
set quad_gate [expr {$core_y + 32.92}]
mirror metal3 -29.0 [expr {$quad_gate - 0.25}] -27.0 [expr {$lo_y + 0.6}]
mirror_via via2 -28.3 $quad_gate
mirror_via via2 -27.7 $quad_gate
mirror metal2 -28.6 [expr {$quad_gate - 0.25}] -14.8 [expr {$quad_gate + 0.25}]

# LO bias bar and the LO network's ground bar
via via1 -10.0 [expr {$lo_y + 0.5}]
rect metal2 -10.16 [expr {$lo_y - 1.2}] -9.84 [expr {$lo_y + 0.66}]
join_lane vb_lo -9.84 [expr {$lo_y - 1.2}] [expr {$lo_y - 0.7}]
via via1 -25.0 [expr {$lo_y + 25.5}]
join_lane vss -25.0 [expr {$lo_y + 25.35}] [expr {$lo_y + 25.65}]

# IF from the core, through the LO network's middle, to the load and out to the bank
set core_top [expr {$core_y + 43.7}]
set load_pin [expr {$load_y - 48.8}]
mirror metal3 -3.1 $core_top -2.5 [expr {$if_turn + 0.75}]
mirror metal3 [expr {-$if_x - 1.5}] [expr {$if_turn - 1.25}] -0.7 [expr {$if_turn + 1.25}]
mirror metal3 -1.3 [expr {$if_turn - 0.75}] -0.7 [expr {$load_pin + 0.6}]
mirror metal3 [expr {-$if_x - 1.5}] [expr {$if_turn - 1.25}] [expr {-$if_x + 1.5}] [expr {$top - 1.4}]
mirror metal3 [expr {-$if_x - 1.5}] [expr {$top - 2.4}] [expr {-$bank_edge + 0.6}] [expr {$top - 1.4}]
mirror metal3 -$bank_edge [expr {$bank_y + 46.0}] [expr {-$bank_edge + 0.6}] $top

# LO from the top edge down each outer side and in to the LO network
mirror metal4 -20.0 [expr {$lo_y + 25.4}] -15.0 [expr {$lo_turn + 1.0}]
mirror metal4 [expr {-$lo_x - 1.0}] [expr {$lo_turn - 1.0}] -15.0 [expr {$lo_turn + 1.0}]
mirror metal4 [expr {-$lo_x - 1.0}] [expr {$lo_turn - 1.0}] [expr {-$lo_x + 1.0}] $top

# Centre tap to the CMFB, with a mirrored stub under ifn
rect metal3 -0.15 [expr {$load_pin - 2.1}] 0.15 [expr {$load_pin + 0.6}]
via via2 0 [expr {$load_pin - 1.8}]
rect metal2 0 [expr {$load_pin - 2.05}] 1.6 [expr {$load_pin - 1.55}]
join_lane ct 0 [expr {$load_pin - 2.05}] [expr {$load_pin - 1.55}]

# Load: supply, sink bias and power-down on its left edge, CMFB output on its right
join_lane vdd -19.0 [expr {$load_y - 41.3}] [expr {$load_y - 40.5}]
join_lane vbn -19.0 [expr {$load_y - 10.955}] [expr {$load_y - 10.695}]
join_lane pd -19.0 [expr {$load_y - 10.45}] [expr {$load_y - 10.15}]
join_lane vss -19.0 [expr {$load_y - 2.5}] [expr {$load_y - 1.5}] metal1
set cmfb_out_x 22.5
set cmfb_out_y [expr {$load_y - 29.7}]
join_lane vcmfb $cmfb_out_x [expr {$load_y + 1.2}] [expr {$load_y + 1.5}]
via via2 $cmfb_out_x [expr {$load_y + 1.35}]
rect metal3 [expr {$cmfb_out_x - 0.2}] [expr {$cmfb_out_y - 0.2}] [expr {$cmfb_out_x + 0.2}] [expr {$load_y + 1.5}]
via via2 $cmfb_out_x $cmfb_out_y
rect metal2 19.0 [expr {$cmfb_out_y - 0.13}] $cmfb_out_x [expr {$cmfb_out_y + 0.13}]

# Bank: power-down and code from below, supply on its left edge
rect metal2 -1.775 [expr {$bank_y - 5.65}] -1.475 [expr {$bank_y + 0.6}]
join_lane pd -1.475 [expr {$bank_y - 5.65}] [expr {$bank_y - 5.35}]
join_lane vss [expr {-$bank_edge + 0.3}] [expr {$bank_y + 0.0}] [expr {$bank_y + 0.6}] metal1
join_lane vdd [expr {-$bank_edge + 0.3}] [expr {$bank_y + 11.2}] [expr {$bank_y + 11.8}] metal1
rect metal2 -20.25 [expr {$bank_y - 4.15}] -19.95 [expr {$bank_y + 0.6}]
rect metal2 $left [expr {$bank_y - 4.15}] -19.95 [expr {$bank_y - 3.85}]
rect metal2 -21.05 [expr {$bank_y - 2.65}] -20.75 [expr {$bank_y + 0.6}]
rect metal2 $left [expr {$bank_y - 2.65}] -20.75 [expr {$bank_y - 2.35}]

# Bias generator, right edge
foreach {net y} {vb_cm 3.7 vss 48.1 vbn 49.5 vb_gm 52.3 vb_lo 53.0 vr 54.4 pd 64.6 vdd 69.7 vbp 71.1 pdb 74.6} {
    join_lane $net [expr {$column - 0.3}] $y [expr {$y + 0.3}]
}

# Translator, right edge
foreach {net y} {vr 3.7 vss 27.3 vb 30.1 vk 30.8 pd 34.7 pdb 35.4 vctrl 36.8 vbn 37.5 vdd 39.8 vbp 51.1} {
    join_lane $net [expr {$column - 0.3}] [expr {$ctrl_y + $y}] [expr {$ctrl_y + $y + 0.3}]
}

# CMFB, right edge
foreach {net y} {vbp 34.65 pdb 35.25 vcmfb 35.85 vbn 36.45 vk 37.05 vb_gm 37.65 vb 38.25} {
    join_lane $net [expr {$column - 0.3}] [expr {$cmfb_y + $y}] [expr {$cmfb_y + $y + 0.3}]
}

# CMFB, left edge: out to risers beside it, down and under it to the channel
set cmfb_left [expr {$column - 61.0}]
set gap [expr {$ctrl_y + 52.0}]
foreach {net y riser width under} {
    pd 16.05 -162.0 0.4 5.0
    vb_cm 18.45 -163.0 0.4 4.2
    ct 19.05 -164.0 0.4 3.4
    vdd 22.05 -165.5 1.0 2.3
} {
    set half [expr {$width / 2.0}]
    set pin_y [expr {$cmfb_y + $y + 0.15}]
    rect metal2 [expr {$riser - 0.2}] [expr {$pin_y - 0.15}] [expr {$cmfb_left + 0.3}] [expr {$pin_y + 0.15}]
    via via2 $riser $pin_y
    set low [expr {$gap + $under}]
    set thick [expr {$net eq "vdd" ? 0.4 : 0.15}]
    rect metal3 [expr {$riser - $half}] [expr {$low - $thick}] [expr {$riser + $half}] [expr {$pin_y + 0.17}]
    via via2 $riser $low
    join_lane $net $riser [expr {$low - $thick}] [expr {$low + $thick}]
}
set vss_riser -167.5
rect metal1 $vss_riser [expr {$cmfb_y + 1.5}] [expr {$cmfb_left + 0.3}] [expr {$cmfb_y + 2.5}]
via via1 [expr {$vss_riser + 0.4}] [expr {$cmfb_y + 2.0}]
rect metal2 [expr {$vss_riser - 0.3}] [expr {$cmfb_y + 1.8}] [expr {$vss_riser + 0.6}] [expr {$cmfb_y + 2.2}]
via via2 $vss_riser [expr {$cmfb_y + 2.0}]
rect metal3 [expr {$vss_riser - 0.5}] [expr {$gap + 0.6}] [expr {$vss_riser + 0.5}] [expr {$cmfb_y + 2.3}]
via via2 $vss_riser [expr {$gap + 0.76}]
via via2 $vss_riser [expr {$gap + 1.44}]
join_lane vss $vss_riser [expr {$gap + 0.6}] [expr {$gap + 1.6}]

# Left-edge pins between the bias generator and the translator
join_lane vss $left 87.4 88.4
join_lane vdd $left 88.9 89.9
join_lane pd $left 90.5 90.8
join_lane vctrl $left 91.4 91.7

# Input network's ground along the spiral edge
rect metal1 -0.4 -2.5 0.4 0.6
join_lane vss 0.4 -2.5 -1.5 metal1

draw_lanes

# Pins, in the schematic's order
pin vdd metal2 $left 88.9 [expr {$left + 0.6}] 89.9 power
pin vss metal2 $left 87.4 [expr {$left + 0.6}] 88.4 ground
pin ginp metal4 -20.0 $bottom -14.0 1.0
pin ginn metal4 14.0 $bottom 20.0 1.0
pin ls_p metal2 -30.5 $bottom -29.7 0.6
pin ls_n metal2 29.7 $bottom 30.5 0.6
pin lop metal4 [expr {-$lo_x - 1.0}] [expr {$top - 0.6}] [expr {-$lo_x + 1.0}] $top
pin lon metal4 [expr {$lo_x - 1.0}] [expr {$top - 0.6}] [expr {$lo_x + 1.0}] $top
pin ifp metal3 -$bank_edge [expr {$top - 0.6}] [expr {-$bank_edge + 0.6}] $top
pin ifn metal3 [expr {$bank_edge - 0.6}] [expr {$top - 0.6}] $bank_edge $top
pin vctrl metal2 $left 91.4 [expr {$left + 0.6}] 91.7
pin pd metal2 $left 90.5 [expr {$left + 0.6}] 90.8
pin bw1 metal2 $left [expr {$bank_y - 4.15}] [expr {$left + 0.6}] [expr {$bank_y - 3.85}]
pin bw0 metal2 $left [expr {$bank_y - 2.65}] [expr {$left + 0.6}] [expr {$bank_y - 2.35}]


# Write before the DRC run, since Magic's full DRC leaves its own output style behind and the
# resistors would lose their RPM layer
file mkdir build/layout
gds write build/layout/virbel_macro.gds
lef write build/layout/virbel_macro.lef -hide

select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "virbel_macro DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "DRC: $why at [lindex $boxes 0]"
}
quit -noprompt
