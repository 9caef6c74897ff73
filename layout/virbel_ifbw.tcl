# virbel_ifbw layout, written to build/layout/virbel_ifbw.gds

drc off

cellname create virbel_ifbw
load virbel_ifbw

# Units, bottom row first: capacitor fingers (5 um by 1 um) and switch width per half
set fingers {39 35 38}
set switch_width {5 4 4}

# Rows and decoder bands (um)
set row_top 3.0
set row_bottom 4.15
set n_row 1.8
set p_row 9.6
set tracks {3.0 3.7 4.4 5.1 5.8 6.5 7.2 7.9}
set dnwell_bottom 17.0
set row_y [list 22.7 30.9 39.1]
set dnwell_top 43.6
set transition 15.0

# Inner devices of each well, from the axis out
set switch_x -1.25
set clamp_x -2.25
set hold_x -3.51
set cap_inner -4.45

# Buses up the axis
set bus_x [dict create g3 -0.975 g1 -0.325 vss 0.325 g2 0.975 pd 1.625]

# Drawing helpers
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc mirror {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Pads go down before the cut, since painting metal over a via keeps the via.
proc via {draw type x y} {
    if {$type eq "via1"} {
        $draw metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        $draw metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        set size 0.13
    } else {
        $draw metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
        $draw metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
        set size 0.14
    }
    $draw $type [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}

proc device {name model width length fingers} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$model $name w $width l $length nf $fingers guard 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    return $cell
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# Place a device and its mirror image across the axis
proc pair {cell x y} {
    place $cell $x $y
    place $cell [expr {-$x}] $y h
}

# Tap of either type, with li and metal1 over it
proc tap {type x1 y1 x2 y2 {draw rect}} {
    set contact [expr {$type eq "psubdiff" ? "psc" : "nsc"}]
    $draw $type $x1 $y1 $x2 $y2
    $draw locali [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    $draw metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    $draw $contact [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    $draw mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Generated devices
set clamp_cell [device clamp nfet_01v8 2 0.15 1]
set hold_cell [device hold nfet_01v8 5 0.15 2]
set switch_cells {}
set cap_cells {}
foreach count $fingers width $switch_width {
    lappend cap_cells [device cap_$count nfet_01v8 5 1 $count]
    lappend switch_cells [device switch_$count nfet_01v8 $width 0.15 1]
}

# Well extents: each well ends just past its tap, so its junction to the deep n-well stays small
set well_outer {}
foreach count $fingers {
    set cap_outer [expr {$cap_inner - $count * 1.29 - 0.29}]
    lappend well_outer [expr {$cap_outer - 1.25}]
}
set dnwell_x [expr {-[lindex $well_outer 0] + 1.5}]
set edge [expr {$dnwell_x + 2.8}]
set outer_trunk [expr {-$edge + 0.6}]
set inner_trunk [expr {-$edge + 1.5}]

# Bank rows, one unit per row, each unit's two wells mirrored about the axis. The middle row is
# turned round (w2n on the left), so ifp and ifn each take a left and a right well.
foreach y $row_y count $fingers width $switch_width cap $cap_cells switch $switch_cells \
        outer $well_outer unit {1 2 3} {
    set cap_outer [expr {$cap_inner - $count * 1.29 - 0.29}]
    set cap_x [expr {($cap_inner + $cap_outer) / 2}]
    set tap_x [expr {$cap_outer - 0.3}]
    set gate_top [expr {$width / 2.0 + 0.16}]

    pair $cap $cap_x $y
    pair $hold_cell $hold_x $y
    pair $clamp_cell $clamp_x $y
    pair $switch $switch_x $y

    # Well, its tap on the inner node along the bottom and up the outer end, and the nwell that
    # ends it. The tap runs the length of the well to keep every diffusion within 15 um of it.
    mirror pwell [expr {$outer}] [expr {$y - $row_bottom}] -0.5 [expr {$y + $row_top}]
    tap psubdiff [expr {$tap_x - 0.6}] [expr {$y - 3.85}] $tap_x [expr {$y + 2.3}] mirror
    tap psubdiff [expr {$tap_x - 0.6}] [expr {$y - 3.85}] -0.9 [expr {$y - 3.25}] mirror
    via mirror via1 [expr {$tap_x - 0.3}] [expr {$y + 1.0}]
    mirror nwell [expr {-$dnwell_x + 1.0}] [expr {$y - $row_bottom}] $outer [expr {$y + $row_top}]

    # Inner node strap, out to the pin at the edge
    mirror metal2 -$edge [expr {$y + 0.75}] -1.31 [expr {$y + 1.25}]
    for {set finger 0} {$finger <= $count} {incr finger} {
        via mirror via1 [expr {$cap_outer + 0.145 + 1.29 * $finger}] [expr {$y + 1.0}]
    }
    via mirror via1 $hold_x [expr {$y + 1.0}]
    via mirror via1 [expr {$clamp_x + 0.22}] [expr {$y + 0.75}]
    via mirror via1 [expr {$switch_x - 0.22}] [expr {$y + 1.0}]

    # Capacitor gates: bars over both ends, out to the IF trunk
    set bar_via [expr {$outer + 0.1}]
    mirror metal1 [expr {$bar_via - 0.15}] [expr {$y + 2.66}] [expr {$cap_inner - 0.1}] [expr {$y + 2.96}]
    mirror metal1 $cap_outer [expr {$y - 2.96}] [expr {$cap_inner - 0.1}] [expr {$y - 2.66}]
    via mirror via1 $bar_via [expr {$y + 2.81}]
    set trunk [expr {$unit == 2 ? $inner_trunk : $outer_trunk}]
    mirror metal2 $trunk [expr {$y + 2.66}] $bar_via [expr {$y + 2.96}]
    via mirror via2 $trunk [expr {$y + 2.81}]

    # Hold: both fingers joined by poly bars, gate to the inner node
    mirror poly [expr {$hold_x - 0.315}] [expr {$y + 2.61}] [expr {$hold_x + 0.405}] [expr {$y + 2.94}]
    mirror poly [expr {$hold_x - 0.405}] [expr {$y - 2.94}] [expr {$hold_x + 0.315}] [expr {$y - 2.61}]
    via mirror via1 [expr {$hold_x + 0.24}] [expr {$y + 2.86}]
    mirror metal2 [expr {$hold_x + 0.08}] [expr {$y + 1.25}] [expr {$hold_x + 0.4}] [expr {$y + 2.99}]

    # Sources of the hold and the clamp to vss
    mirror metal2 -4.2 [expr {$y - 1.25}] 0 [expr {$y - 0.75}]
    via mirror via1 [expr {$hold_x - 0.48}] [expr {$y - 1.0}]
    via mirror via1 [expr {$hold_x + 0.48}] [expr {$y - 1.0}]
    via mirror via1 [expr {$clamp_x - 0.22}] [expr {$y - 0.75}]
    via rect via2 [dict get $bus_x vss] [expr {$y - 1.0}]

    # Clamp gate to pd
    mirror metal1 [expr {$clamp_x - 0.145}] [expr {$y + 1.16}] [expr {$clamp_x + 0.145}] [expr {$y + 2.36}]
    via mirror via1 $clamp_x [expr {$y + 2.2}]
    via mirror via2 $clamp_x [expr {$y + 2.2}]
    mirror metal3 [expr {$clamp_x - 0.17}] [expr {$y + 2.05}] [expr {-[dict get $bus_x pd] + 0.15}] [expr {$y + 2.35}]

    # Switch halves: gates joined across the axis, each inner diffusion to the other well
    rect metal1 [expr {$switch_x - 0.145}] [expr {$y + $gate_top}] [expr {-$switch_x + 0.145}] [expr {$y + $gate_top + 0.3}]
    set gate_via [expr {$y + $gate_top + 0.15}]
    via rect via1 [dict get $bus_x g$unit] $gate_via
    via rect via2 [dict get $bus_x g$unit] $gate_via
    via rect via1 [expr {-$switch_x - 0.22}] [expr {$y + 0.3}]
    rect metal2 -1.63 [expr {$y + 0.15}] 1.19 [expr {$y + 0.45}]
    rect metal2 -1.63 [expr {$y + 0.45}] -1.31 [expr {$y + 0.75}]
    via rect via1 [expr {$switch_x + 0.22}] [expr {$y + 1.75}]
    rect metal2 -1.19 [expr {$y + 1.6}] 1.63 [expr {$y + 1.9}]
    rect metal2 1.31 [expr {$y + 1.25}] 1.63 [expr {$y + 1.6}]

    # Unused gate contacts at the lower ends, grown to metal1's minimum area
    mirror metal1 [expr {$switch_x - 0.145}] [expr {$y - $gate_top - 0.33}] [expr {$switch_x + 0.145}] [expr {$y - $gate_top}]
    mirror metal1 [expr {$clamp_x - 0.145}] [expr {$y - 1.49}] [expr {$clamp_x + 0.145}] [expr {$y - 1.16}]
    mirror metal1 [expr {$hold_x - 0.385}] [expr {$y - 2.99}] [expr {$hold_x - 0.095}] [expr {$y - 2.66}]
}

# Deep n-well under every well, ringed by nwell with its n-tap on vdd; nwell also between the
# rows and along the axis, so each well is its own island
rect dnwell -$dnwell_x $dnwell_bottom $dnwell_x $dnwell_top
set ring_out [expr {$dnwell_x + 0.4}]
set ring_in [expr {$dnwell_x - 1.5}]
mirror nwell -$ring_out [expr {$dnwell_bottom - 0.4}] -$ring_in [expr {$dnwell_top + 0.4}]
rect nwell -$ring_out [expr {$dnwell_bottom - 0.4}] $ring_out [expr {$dnwell_bottom + 1.5}]
rect nwell -$ring_out [expr {$dnwell_top - 1.5}] $ring_out [expr {$dnwell_top + 0.4}]
foreach y [lrange $row_y 0 1] next [lrange $row_y 1 2] {
    rect nwell -$ring_out [expr {$y + $row_top}] $ring_out [expr {$next - $row_bottom}]
}
rect nwell -0.5 $dnwell_bottom 0.5 $dnwell_top
set tap_in [expr {$dnwell_x - 0.3}]
set tap_out [expr {$dnwell_x - 0.9}]
tap nsubdiff -$tap_in [expr {$dnwell_bottom + 0.3}] $tap_in [expr {$dnwell_bottom + 0.9}]
tap nsubdiff -$tap_in [expr {$dnwell_top - 0.9}] $tap_in [expr {$dnwell_top - 0.3}]
tap nsubdiff -$tap_in [expr {$dnwell_bottom + 0.3}] -$tap_out [expr {$dnwell_top - 0.3}] mirror

# IF trunks: each side carries both nets, joined over the top
set if_p [expr {$dnwell_top + 1.2}]
set if_n [expr {$dnwell_top + 2.0}]
set height [expr {$dnwell_top + 3.0}]
set first_bar [expr {[lindex $row_y 0] + 2.5}]
set second_bar [expr {[lindex $row_y 1] + 2.5}]
mirror metal3 [expr {$outer_trunk - 0.3}] $first_bar [expr {$outer_trunk + 0.3}] $height
mirror metal3 [expr {$inner_trunk - 0.3}] $second_bar [expr {$inner_trunk + 0.3}] [expr {$if_n + 0.3}]
rect metal2 $outer_trunk [expr {$if_p - 0.25}] [expr {-$inner_trunk}] [expr {$if_p + 0.25}]
via rect via2 $outer_trunk $if_p
via rect via2 [expr {-$inner_trunk}] $if_p
rect metal2 $inner_trunk [expr {$if_n - 0.25}] [expr {-$outer_trunk}] [expr {$if_n + 0.25}]
via rect via2 $inner_trunk $if_n
via rect via2 [expr {-$outer_trunk}] $if_n

# Decoder: one column per gate input, PMOS over NMOS, gates joined by metal1
set p168 [device p168 pfet_01v8 1.68 0.15 1]
set p084 [device p084 pfet_01v8 0.84 0.15 1]
set n042 [device n042 nfet_01v8 0.42 0.15 1]
set n084 [device n084 nfet_01v8 0.84 0.15 1]

# column: PMOS, NMOS, gate net and its track
set columns {
    {p168 n042 bw1 0}
    {p168 n042 bw0 1}
    {p084 n042 net2 2}
    {p084 n042 bw1 0}
    {p084 n042 net3 3}
    {p084 n084 bw1 0}
    {p084 n084 bw0 1}
    {p084 n042 net4 4}
}
set column_x {}
foreach column $columns index {0 1 2 3 4 5 6 7} {
    lassign $column pmos nmos gate track
    set x [expr {-18.5 + 2.0 * $index}]
    lappend column_x $x
    place [set $pmos] $x $p_row
    place [set $nmos] $x $n_row
    set n_pad [expr {$nmos eq "n042" ? 0.37 : 0.58}]
    set p_pad [expr {$pmos eq "p168" ? 1.045 : 0.625}]
    rect metal1 [expr {$x - 0.145}] [expr {$n_row + $n_pad}] [expr {$x + 0.145}] [expr {$p_row - $p_pad}]
    rect metal1 [expr {$x - 0.145}] [expr {$n_row - $n_pad - 0.33}] [expr {$x + 0.145}] [expr {$n_row - $n_pad}]
    rect metal1 [expr {$x - 0.145}] [expr {$p_row + $p_pad}] [expr {$x + 0.145}] [expr {$p_row + $p_pad + 0.33}]
    set y [lindex $tracks $track]
    rect metal1 [expr {$x - 0.86}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    via rect via1 [expr {$x - 0.7}] $y
    via rect via2 [expr {$x - 0.7}] $y
}
proc column {index} {
    global column_x
    return [lindex $column_x $index]
}

# Supply stubs: PMOS sources up to the n-tap rail, NMOS sources down to the p-tap strip
set rail [expr {$p_row + 1.9}]
foreach {index side} {0 -1 2 -1 3 -1 4 -1 5 -1 6 1 7 -1} {
    set x [expr {[column $index] + 0.22 * $side}]
    rect metal2 [expr {$x - 0.13}] $p_row [expr {$x + 0.13}] $rail
    via rect via1 $x $p_row
    via rect via1 $x $rail
}
foreach {index side} {0 -1 1 1 2 -1 3 -1 4 -1 6 1 7 -1} {
    set x [expr {[column $index] + 0.22 * $side}]
    rect metal2 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] $n_row
    via rect via1 $x $n_row
    via rect via1 $x 0.3
}

# Series nodes: the NOR's PMOS pair and the NAND's NMOS pair, and the parallel drains
foreach {index row} [list 0 $p_row 0 $n_row 5 $p_row 5 $n_row] {
    set x [column $index]
    rect metal1 [expr {$x + 0.22}] [expr {$row - 0.12}] [expr {$x + 2.0 - 0.22}] [expr {$row + 0.12}]
}

# Outputs of the inverters and the NAND's PMOS side: PMOS drain straight down to the NMOS drain
foreach index {2 3 4 7} {
    set x [expr {[column $index] + 0.22}]
    rect metal2 [expr {$x - 0.13}] $n_row [expr {$x + 0.13}] $p_row
    via rect via1 $x $n_row
    via rect via1 $x $p_row
}

# Drains that meet only on a track
proc stub {x from to} {
    rect metal2 [expr {$x - 0.13}] [expr {min($from, $to)}] [expr {$x + 0.13}] [expr {max($from, $to)}]
    via rect via1 $x $from
    via rect via2 $x $to
}
stub [expr {[column 0] + 0.22}] $n_row [lindex $tracks 2]
stub [expr {[column 1] + 0.22}] $p_row [lindex $tracks 2]
stub [expr {[column 5] - 0.22}] $n_row [lindex $tracks 4]
stub [expr {[column 6] - 0.22}] $p_row [lindex $tracks 4]

# Tracks
proc track {index from to} {
    global tracks
    set y [lindex $tracks $index]
    rect metal3 [expr {$from - 0.17}] [expr {$y - 0.15}] [expr {$to + 0.17}] [expr {$y + 0.15}]
}
set bw1_x -20.1
set bw0_x -20.9
track 0 $bw1_x [expr {[column 5] - 0.7}]
track 1 $bw0_x [expr {[column 6] - 0.7}]
track 2 [expr {[column 0] + 0.22}] [expr {[column 2] - 0.7}]
track 3 [expr {[column 3] + 0.22}] [expr {[column 4] - 0.7}]
track 4 [expr {[column 5] - 0.22}] [expr {[column 7] - 0.7}]
track 5 [expr {[column 2] + 0.22}] [dict get $bus_x g1]
track 6 [expr {[column 4] + 0.22}] [dict get $bus_x g2]
track 7 [expr {[column 7] + 0.22}] [dict get $bus_x g3]
via rect via2 [expr {[column 3] + 0.22}] [lindex $tracks 3]
via rect via2 [expr {[column 2] + 0.22}] [lindex $tracks 5]
via rect via2 [expr {[column 4] + 0.22}] [lindex $tracks 6]
via rect via2 [expr {[column 7] + 0.22}] [lindex $tracks 7]

# Code pins up to their tracks
foreach {x index} [list $bw1_x 0 $bw0_x 1] {
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [lindex $tracks $index]
    via rect via2 $x [lindex $tracks $index]
}

# Decoder wells and taps
set first [column 0]
set last [column 7]
rect nwell [expr {$first - 1.0}] [expr {$p_row - 1.6}] [expr {$last + 1.0}] [expr {$p_row + 2.6}]
tap nsubdiff [expr {$first - 0.8}] [expr {$rail - 0.3}] [expr {$last + 0.8}] [expr {$rail + 0.3}]
tap psubdiff -$edge 0 2.2 0.6

# vdd from the decoder's rail to the edge and up to the ring's tap
rect metal1 -$edge [expr {$rail - 0.2}] $first [expr {$rail + 0.2}]
rect metal1 -23.0 [expr {$rail - 0.2}] -22.5 [expr {$dnwell_bottom + 0.8}]

# Buses: metal2 through the decoder, metal3 up the axis
set g_top [list [expr {[lindex $row_y 0] + 2.81}] [expr {[lindex $row_y 1] + 2.31}] [expr {[lindex $row_y 2] + 2.31}]]
foreach {name from to} [list \
        g1 [lindex $tracks 5] [lindex $g_top 0] \
        g2 [lindex $tracks 6] [lindex $g_top 1] \
        g3 [lindex $tracks 7] [lindex $g_top 2] \
        vss 0.3 [expr {[lindex $row_y 2] - 1.0}]] {
    set x [dict get $bus_x $name]
    rect metal2 [expr {$x - 0.15}] $from [expr {$x + 0.15}] $transition
    via rect via2 $x $transition
    rect metal3 [expr {$x - 0.15}] $transition [expr {$x + 0.15}] [expr {$to + 0.17}]
    if {$name ne "vss"} {
        via rect via2 $x $from
    }
}
via rect via1 [dict get $bus_x vss] 0.3

# pd: one pin, a bus on each side of the axis
set pd_x [dict get $bus_x pd]
set pd_top [expr {[lindex $row_y 2] + 2.35}]
rect metal2 [expr {-$pd_x - 0.15}] 0 [expr {-$pd_x + 0.15}] $transition
rect metal2 [expr {$pd_x - 0.15}] 13.6 [expr {$pd_x + 0.15}] $transition
rect metal3 -$pd_x 13.65 $pd_x 13.95
via mirror via2 -$pd_x 13.8
via mirror via2 -$pd_x $transition
mirror metal3 [expr {-$pd_x - 0.15}] $transition [expr {-$pd_x + 0.15}] $pd_top

# Ports
set left {w1p w2n w3p}
set right {w1n w2p w3n}
foreach y $row_y west $left east $right {
    pin $west metal2 -$edge [expr {$y + 0.75}] [expr {-$edge + 0.6}] [expr {$y + 1.25}]
    pin $east metal2 [expr {$edge - 0.6}] [expr {$y + 0.75}] $edge [expr {$y + 1.25}]
}
pin ifp metal3 [expr {$outer_trunk - 0.3}] [expr {$height - 0.6}] [expr {$outer_trunk + 0.3}] $height
pin ifn metal3 [expr {-$outer_trunk - 0.3}] [expr {$height - 0.6}] [expr {-$outer_trunk + 0.3}] $height
pin bw1 metal2 [expr {$bw1_x - 0.15}] 0 [expr {$bw1_x + 0.15}] 0.6
pin bw0 metal2 [expr {$bw0_x - 0.15}] 0 [expr {$bw0_x + 0.15}] 0.6
pin pd metal2 [expr {-$pd_x - 0.15}] 0 [expr {-$pd_x + 0.15}] 0.6
pin vdd metal1 -$edge [expr {$rail - 0.2}] [expr {-$edge + 0.6}] [expr {$rail + 0.2}]
pin vss metal1 -$edge 0.1 [expr {-$edge + 0.6}] 0.5

# Check and write
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "virbel_ifbw DRC errors: [drc list count total]"
file mkdir build/layout
gds write build/layout/virbel_ifbw.gds
quit -noprompt
