# virbel_ctrl layout, written to build/layout/virbel_ctrl.gds

drc off

cellname create virbel_ctrl
load virbel_ctrl

# Drawing helpers (um)
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Pads go down before the cut, since painting metal over a via keeps the via.
proc via {type x y} {
    switch $type {
        via1 {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            set size 0.13
        }
        via2 {
            rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
            rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
            set size 0.14
        }
        via3 {
            rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            set size 0.16
        }
    }
    rect $type [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

proc generate {device args} {
    box 0um 0um 0um 0um
    set name unit[incr ::units]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    return $cell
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

# Channels of metal2 tracks, one per net, drawn across the cell at the end
proc channel {name base nets} {
    set y [expr {$base + 0.35}]
    foreach net $nets {
        dict set ::channels $name $net $y
        dict lappend ::tracks $net $y
        set y [expr {$y + 0.7}]
    }
    return [expr {$y - 0.35}]
}

proc track {name net} {
    return [dict get $::channels $name $net]
}

# Tie a vertical metal1 strap from y0 down or up to its net's track
proc drop {x y0 name net {half 0.115}} {
    set y [track $name $net]
    if {$y < $y0} {
        rect metal1 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] $y0
    } else {
        rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {$y + 0.16}]
    }
    via via1 $x $y
}

# One MOS finger, nf 1, gate contacted at the top only, diffusion from ybot up.
# Source strap on the left, drain on the right, both down to the channel below,
# gate up to the channel above.
proc mos {type w l x ybot drain gate source below above} {
    set offset [expr {$type eq "pfet" ? 0.18 : 0.155}]
    set cell [generate ${type}_01v8 w $w l $l nf 1 guard 0 botc 0]
    place $cell $x [expr {$ybot + $w / 2.0 + $offset}]

    set half [expr {$l / 2.0 + 0.145}]
    drop [expr {$x - $half}] [expr {$ybot + 0.2}] $below $source
    drop [expr {$x + $half}] [expr {$ybot + 0.2}] $below $drain
    set pad [expr {$ybot + $w + ($type eq "pfet" ? 0.32 : 0.275)}]
    drop $x [expr {$pad - 0.1}] $above $gate 0.13
}

# A row of fingers from the left, each {w l drain gate source}, 0.6 um between diffusions.
# A "tap" entry is a tap column from the supply's track to the row's top.
proc row {type x ybot height below above devices} {
    set kind [expr {$type eq "pfet" ? "n" : "p"}]
    set supply [expr {$type eq "pfet" ? "vdd" : "vss"}]
    foreach device $devices {
        if {$device eq "tap"} {
            tap $kind $x [expr {[track $below $supply] - 0.4}] [expr {$x + 0.6}] [expr {$ybot + $height}]
            via via1 [expr {$x + 0.3}] [track $below $supply]
            set x [expr {$x + 1.2}]
            continue
        }
        lassign $device w l drain gate source
        set x [expr {$x + $l / 2.0 + 0.29}]
        mos $type $w $l $x $ybot $drain $gate $source $below $above
        set x [expr {$x + $l / 2.0 + 0.29 + 0.6}]
    }
    return [expr {$x - 0.6}]
}

# res_high_po bars of one width side by side, nx segments from one generator, pads' bottom at ybot.
# Returns the bars' centres. Each series joint is metal1 between two pads.
proc bars {width length count x ybot} {
    set kind [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85} $width]
    set cell [generate res_high_po_$kind w $width l $length nx $count guard 0]
    set pitch [expr {$width + 0.48}]
    set span [expr {($count - 1) * $pitch}]
    place $cell [expr {$x + $width / 2.0 + $span / 2.0}] [expr {$ybot + $length / 2.0 + 2.05}]
    set centres {}
    for {set bar 0} {$bar < $count} {incr bar} {
        lappend centres [expr {$x + $width / 2.0 + $bar * $pitch}]
    }
    return $centres
}

proc joint {x1 x2 y} {
    rect metal1 [expr {$x1 - 0.1}] [expr {$y - 0.4}] [expr {$x2 + 0.1}] [expr {$y + 0.4}]
}

# Taps with li and metal1 over them
proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect $cont [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    rect mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
}

# MIM centred at x y, its top plate taken on metal4 to a riser on the left if one is given
proc mim {w l x y {riser {}}} {
    set cell [generate cap_mim_m3_1 w $w l $l]
    place $cell $x $y
    if {$riser ne ""} {
        rect metal4 [expr {$riser - 0.25}] [expr {$y - 0.5}] [expr {$x - $w / 2.0 + 1}] [expr {$y + 0.5}]
        via via3 $riser $y
    }
}

# Every net's metal3 riser through its tracks, and on to a MIM's level if given
proc riser {net x {reach {}}} {
    set levels [lsort -real [dict get $::tracks $net]]
    set span [lsort -real [concat $levels $reach]]
    rect metal3 [expr {$x - 0.17}] [expr {[lindex $span 0] - 0.25}] [expr {$x + 0.17}] [expr {[lindex $span end] + 0.25}]
    foreach y $levels {
        via via2 $x $y
    }
}

set channels {}
set tracks {}
set units 0

# Resistors: RS in two segments, RLA and RLB as A B B A, RD1 in two, RD2 in four
set y [channel res 0 {vdd vref vrefs sa sb vr vb vk}]
set res_row [expr {$y + 0.3}]
set left 1.6

lassign [bars 0.69 16.5 2 $left $res_row] rs1 rs2
joint $rs1 $rs2 [expr {$res_row + 16.5 + 3.05}]
drop $rs1 [expr {$res_row + 0.4}] res sa
drop $rs2 [expr {$res_row + 0.4}] res sb

lassign [bars 0.69 8.85 4 [expr {$rs2 + 1.5}] $res_row] la lb1 lb2 la2
joint $lb1 $lb2 [expr {$res_row + 8.85 + 3.05}]
via via1 $la [expr {$res_row + 8.85 + 3.05}]
via via1 $la2 [expr {$res_row + 8.85 + 3.05}]
rect metal2 [expr {$la - 0.16}] [expr {$res_row + 8.85 + 2.92}] [expr {$la2 + 0.16}] [expr {$res_row + 8.85 + 3.18}]
drop $la [expr {$res_row + 0.4}] res vr
drop $lb1 [expr {$res_row + 0.4}] res vr
drop $lb2 [expr {$res_row + 0.4}] res vk
drop $la2 [expr {$res_row + 0.4}] res vb

lassign [bars 0.35 12.85 2 [expr {$la2 + 1.5}] $res_row] d1 d2
joint $d1 $d2 [expr {$res_row + 12.85 + 3.05}]
drop $d1 [expr {$res_row + 0.4}] res vdd
drop $d2 [expr {$res_row + 0.4}] res vref

lassign [bars 0.35 16.5 4 [expr {$d2 + 1.2}] $res_row] e1 e2 e3 e4
joint $e1 $e2 [expr {$res_row + 16.5 + 3.05}]
joint $e2 $e3 [expr {$res_row + 1.05}]
joint $e3 $e4 [expr {$res_row + 16.5 + 3.05}]
drop $e1 [expr {$res_row + 0.4}] res vref
drop $e4 [expr {$res_row + 0.4}] res vrefs
set res_top [expr {$res_row + 16.5 + 4.1}]

# NMOS row: clamps and pd switch at the ends, tails T A and T B around the pair A B B A
set y [channel nsd [expr {$res_top + 0.6}] {vss sa sb vrefs vb vk}]
set nmos_row [expr {$y + 0.6}]
set gate_top [channel ngate [expr {$nmos_row + 2.6}] {pd pdb vref vctrl vbn}]
set nmos_right [row nfet $left $nmos_row 2 nsd ngate {
    {1 0.15 vb pd vss}
    {2 1 sa vbn vss}
    {2 1 sb vbn vss}
    {2 0.5 vb vctrl sa}
    {2 0.5 vk vref sb}
    {2 0.5 vk vref sb}
    {2 0.5 vb vctrl sa}
    {2 1 sb vbn vss}
    {2 1 sa vbn vss}
    {2 0.15 vrefs pdb vss}
    {1 0.15 vk pd vss}
}]
set y $gate_top
tap p 0.2 0.2 0.8 $y
via via1 0.5 [track nsd vss]
tap p [expr {$nmos_right + 0.6}] [expr {[track nsd vss] - 0.4}] [expr {$nmos_right + 1.2}] $y
via via1 [expr {$nmos_right + 0.9}] [track nsd vss]

# PMOS sources A B B A, in their own well with an ntap column on vdd
set pwell_bottom [expr {$y + 1.2}]
set y [channel psd [expr {$pwell_bottom + 0.4}] {vdd vb vk}]
set pmos_row [expr {$y + 0.6}]
set gate_top [channel pgate [expr {$pmos_row + 8.6}] {vbp}]
set pmos_right [row pfet $left $pmos_row 8 psd pgate {
    {8 1 vb vbp vdd}
    {8 1 vk vbp vdd}
    {8 1 vk vbp vdd}
    {8 1 vb vbp vdd}
}]
set top [expr {$gate_top + 0.4}]
rect nwell 0 $pwell_bottom [expr {$pmos_right + 0.6}] $top
tap n 0.2 [expr {$pwell_bottom + 0.2}] 0.8 [expr {$top - 0.2}]
via via1 0.5 [track psd vdd]

# Risers beside the rows, vss last so that it meets the MIM bottom plates
set spine [expr {max($nmos_right + 1.2, $pmos_right, $e4 + 0.5) + 1.0}]
set x $spine
foreach net {vdd vref vrefs sa sb vb vk} {
    set x [expr {$x + 0.8}]
    dict set column $net $x
}
set x [expr {$x + 1.2}]
dict set column vss $x
set right [expr {$x + 0.5}]

# Tracks across the cell, then the risers
dict for {name nets} $channels {
    dict for {net y} $nets {
        rect metal2 0 [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
}
foreach net {vdd vref vrefs sa sb vb vk} {
    riser $net [dict get $column $net]
}

# Decoupling MIMs stacked beside the risers: CBD on vb, CKD on vk, bottom plates on vss
set mim_x [expr {$right + 0.5 + 8.93}]
set cbd_y 8.2
set ckd_y [expr {$cbd_y + 16.4 + 1.6}]
mim 16 16 $mim_x $cbd_y [dict get $column vb]
mim 16 16 $mim_x $ckd_y [dict get $column vk]
set vss_x [dict get $column vss]
set vss_levels [dict get $tracks vss]
rect metal3 [expr {$vss_x - 0.17}] [expr {min([lindex $vss_levels 0] - 0.17, 0)}] [expr {$vss_x + 0.17}] [expr {$ckd_y + 8.2}]
foreach y $vss_levels {
    via via2 $vss_x $y
}
rect metal3 $vss_x [expr {$cbd_y - 8.2}] [expr {$mim_x - 8.93}] [expr {$ckd_y + 8.2}]
set right [expr {$mim_x + 8.93}]
set top [expr {max($top, $ckd_y + 8.2)}]

# Ports on the left edge, inner nets named
foreach {net name} {vctrl ngate vbn ngate pd ngate pdb ngate vss nsd vb nsd vk nsd vr res vdd psd vbp pgate} {
    set y [track $name $net]
    pin $net metal2 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
}
foreach {net name} {sa nsd sb nsd vref ngate vrefs nsd} {
    net $net metal2 [expr {$spine - 0.5}] [track $name $net]
}

# Write, then check. The full DRC style loads its own CIF output style, which leaves RPM
# out of the resistor cells, so the GDS is written first.
puts "virbel_ctrl size: $right x $top um"
file mkdir build/layout
gds write build/layout/virbel_ctrl.gds
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "virbel_ctrl DRC errors: [drc list count total]"
quit -noprompt
