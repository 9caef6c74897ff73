# virbel_bias layout, written to build/layout/virbel_bias.gds

drc off

cellname create virbel_bias
load virbel_bias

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
set left 1.6

# Resistors, terminals down to the channel below. RS is one bar placed beyond the NMOS
# row's reach once that row is drawn, its top end taken straight up to ns.
set y [channel res 0 {vss sr yr xr cms vb_cm vdd}]
set res_row [expr {$y + 0.3}]
set bottom [expr {$res_row + 0.4}]

lassign [bars 0.69 9.5 2 $left $res_row] a b
joint $a $b [expr {$res_row + 9.5 + 3.05}]
drop $a $bottom res sr
drop $b $bottom res vss

lassign [bars 2.85 23.25 4 [expr {$b + 1.6}] $res_row] a b c d
joint $a $b [expr {$res_row + 23.25 + 3.05}]
joint $b $c [expr {$res_row + 1.05}]
joint $c $d [expr {$res_row + 23.25 + 3.05}]
drop $a $bottom res yr
drop $d $bottom res vss

lassign [bars 1.41 28.5 2 [expr {$d + 2.1}] $res_row] a b
joint $a $b [expr {$res_row + 28.5 + 3.05}]
drop $a $bottom res xr
drop $b $bottom res vss

lassign [bars 0.35 28.5 2 [expr {$b + 1.4}] $res_row] a b
joint $a $b [expr {$res_row + 28.5 + 3.05}]
drop $a $bottom res vdd
drop $b $bottom res vb_cm

lassign [bars 0.35 31.75 4 [expr {$b + 1.0}] $res_row] a b c d
joint $a $b [expr {$res_row + 31.75 + 3.05}]
joint $b $c [expr {$res_row + 1.05}]
joint $c $d [expr {$res_row + 31.75 + 3.05}]
drop $a $bottom res vb_cm
drop $d $bottom res cms

set res_right [expr {$d + 0.175}]
set res_top [expr {$res_row + 38 + 4.1}]

# NMOS row: tail mirror A B 1 C D with the start-up sink, the replicas, then the switches
set y [channel nsd [expr {$res_top + 0.6}] {vss ns vbn vbp su sr vb_gm vb_lo yr vr xr pdb cms}]
set nmos_row [expr {$y + 0.6}]
set gate_top [channel ngate [expr {$nmos_row + 5.4}] {vbn su pd pdb vb_gm vb_lo vr}]
set nmos_right [row nfet 0.2 $nmos_row 4.8 nsd ngate {
    tap
    {4 0.5 su vbn vss}
    {2 1 vbp vbn ns}
    {2 1 vbp vbn ns}
    {2 1 vbn vbn vss}
    {2 1 vbp vbn ns}
    {2 1 vbp vbn ns}
    {4.8 0.15 vb_gm vb_gm vss}
    {3.4 0.15 vb_lo vb_lo yr}
    {2.4 0.15 vr vr xr}
    tap
    {1 1 vbp su sr}
    {1 0.15 su pd vss}
    {1 0.15 pdb pd vss}
    {2 0.15 vbn pd vss}
    {1 0.15 vb_gm pd vss}
    {1 0.15 vb_lo pd vss}
    {1 0.15 vr pd vss}
    {1 0.15 cms pdb vss}
    tap
}]

set rs [lindex [bars 1.41 38 1 [expr {max($res_right, $nmos_right) + 1.6}] $res_row] 0]
drop $rs $bottom res vss
drop $rs [expr {$res_top - 1.0}] nsd ns 0.3

# PMOS row: the mirror and its replicas as 8 um units, interleaved about MP1 and MP2,
# in one well with ntap columns on vdd
set pwell_bottom [expr {$gate_top + 1.2}]
set y [channel psd [expr {$pwell_bottom + 0.4}] {vdd vbn vbp vb_gm vb_lo vr su pdb}]
set pmos_row [expr {$y + 0.6}]
set gate_top [channel pgate [expr {$pmos_row + 8.6}] {vbp pd pdb}]
set unit(G) {8 1 vb_gm vbp vdd}
set unit(L) {8 1 vb_lo vbp vdd}
set unit(R) {8 1 vr vbp vdd}
set unit(N) {8 1 vbn vbp vdd}
set unit(P) {8 1 vbp vbp vdd}
set devices {tap {0.42 5 su pd vdd} tap}
foreach group {{G L G R G L G} {L G N R P G L} {G L G R G L}} {
    foreach name $group {
        lappend devices $unit($name)
    }
    lappend devices tap
}
lappend devices {2 0.15 vbp pdb vdd} {2 0.15 pdb pd vdd} tap
set pmos_right [row pfet 0.2 $pmos_row 8 psd pgate $devices]
set top [expr {$gate_top + 0.4}]
rect nwell 0 $pwell_bottom [expr {$pmos_right + 0.6}] $top

# Risers beside the rows, then vdd and vss next to the MIMs
set spine [expr {max($nmos_right, $pmos_right, $rs + 1.0) + 1.0}]
set x $spine
foreach net {sr yr xr cms su vbn vbp pd pdb vr vb_cm vb_lo vb_gm vdd} {
    set x [expr {$x + 0.8}]
    dict set column $net $x
}
set x [expr {$x + 0.8}]
dict set column vss $x
set right [expr {$x + 0.5}]

dict for {name nets} $channels {
    dict for {net y} $nets {
        rect metal2 0 [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
}

# Decoupling MIMs over the resistors, CGM on vb_gm, CLO on vb_lo and CCM on vb_cm, left to
# right. Each top plate rises on metal4 to its own lane above the MIMs, the leftmost highest.
# The bottom plates leave from their metal4 strips on the right down to lanes below the MIMs,
# vss for CGM and CLO under the vdd lane for CCM, so that no lane crosses a strap.
foreach net {sr yr xr cms su vbn vbp pd pdb vr} {
    riser $net [dict get $column $net]
}
set mim_bottom [expr {$res_row + 2.8}]
set lane 0
set x $left
foreach {name w net bottom} {cgm 22 vb_gm vss clo 11 vb_lo vss ccm 16 vb_cm vdd} {
    set centre [expr {$x + $w / 2.0 + 0.93}]
    set y [expr {$mim_bottom + $w / 2.0 + 0.2}]
    mim $w $w $centre $y
    set stub [expr {$x + 1.5}]
    set level [expr {$mim_bottom + 22.4 + 3.1 - $lane}]
    rect metal4 [expr {$stub - 0.25}] $y [expr {$stub + 0.25}] [expr {$level + 0.25}]
    rect metal4 [expr {$stub - 0.25}] [expr {$level - 0.25}] [dict get $column $net] [expr {$level + 0.25}]
    dict set reach $net $level

    set strip [expr {$centre + $w / 2.0 + 0.67}]
    set floor [expr {$bottom eq "vss" ? $res_row - 0.2 : $res_row + 0.8}]
    rect metal4 [expr {$strip - 0.24}] [expr {$floor - 0.25}] [expr {$strip + 0.24}] $y
    rect metal4 [expr {$strip - 0.24}] [expr {$floor - 0.25}] [dict get $column $bottom] [expr {$floor + 0.25}]
    dict set reach $bottom $floor

    set x [expr {$x + $w + 1.86 + 1.6}]
    incr lane
}
foreach net {vb_gm vb_lo vb_cm vdd vss} {
    set level [dict get $reach $net]
    riser $net [dict get $column $net] $level
    via via3 [dict get $column $net] $level
}

# Ports on the left edge, inner nets named
foreach {net name} {pd ngate pdb psd vbn nsd vbp psd vb_gm nsd vb_lo nsd vr nsd vb_cm res vdd psd vss nsd} {
    set y [track $name $net]
    pin $net metal2 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
}
foreach {net name} {ns nsd sr nsd su nsd yr nsd xr nsd cms nsd} {
    net $net metal2 [expr {$spine - 0.5}] [track $name $net]
}

# Write, then check. The full DRC style loads its own CIF output style, which leaves RPM
# out of the resistor cells, so the GDS is written first.
puts "virbel_bias size: $right x $top um"
file mkdir build/layout
gds write build/layout/virbel_bias.gds
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "virbel_bias DRC errors: [drc list count total]"
quit -noprompt
