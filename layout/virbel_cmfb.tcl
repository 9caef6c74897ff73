# virbel_cmfb layout, written to build/layout/virbel_cmfb.gds

drc off

cellname create virbel_cmfb
load virbel_cmfb

# Outline, rows and the MIM centre (um)
set width 61.0
set height 68.0
set row1 7.4
set row2 23.2
set mim_x 30.5
set mim_y 53.3

# Channel tracks on metal2: below row 1, between the rows, above row 2
array set lower {vss 1.2 tail 1.8 vcmfb 2.4 st 3.0 nk 3.0 str 3.6 vrep 4.2 vi 4.8 sa 5.4 sb 6.0 oa 6.6}
array set middle {pd 16.2 vi 16.8 vrep 17.4 vbn 18.0 vb_cm 18.6 nk 18.6 ct 19.2 k 19.2 vss 19.8 xr 20.4
    vcmfb 21.0 oa 21.6 vdd 22.2}
array set upper {oa 34.2 vbp 34.8 pdb 35.4 vcmfb 36.0 vbn 36.6 vk 37.2 vb_gm 37.8 vb 38.4}

# Spines on metal3 for the nets that span channels
array set spine {vi 44.0 vrep 44.8 vcmfb 45.6 oa 46.4 vbn 47.2 tail 2.75 nk 38.6 k 51.05}

# Drawing helpers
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
            rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            set size 0.16
        }
    }
    rect $type [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}

proc device {name type args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$type $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    return $cell
}

# Transistors have their gate contacts on top only, so that source and drain straps can leave
# downwards past the gate ends.
proc mos {name type w l nf} {
    return [device $name sky130_fd_pr__${type}_01v8 w $w l $l nf $nf guard 0 topc 1 botc 0]
}

# Place a transistor with its diffusion from base to base + w
proc put {cell x base w type} {
    set offset [expr {$type eq "pfet" ? 0.18 : 0.155}]
    getcell $cell 0 child 0 0 parent [um $x] [um [expr {$base + $w / 2.0 + $offset}]]
}

# Gate pad height above the diffusion
proc pad {base w type} {
    return [expr {$base + $w + ($type eq "pfet" ? 0.32 : 0.275)}]
}

# Strap from a source or drain column down to its track, and from a gate pad up to its track
proc down {x from to} {
    rect metal1 [expr {$x - 0.115}] $to [expr {$x + 0.115}] $from
    via via1 $x $to
}

proc up {x from to} {
    rect metal1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $to
    via via1 $x $to
}

proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc tap {x1 y1 x2 y2 {kind p} {metal 1}} {
    rect [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}] $x1 $y1 $x2 $y2
    rect locali $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
    rect [expr {$kind eq "p" ? "psc" : "nsc"}] [expr {$x1 + 0.2}] [expr {$y1 + 0.125}] [expr {$x2 - 0.2}] [expr {$y2 - 0.125}]
    if {$metal} {
        rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        rect mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    }
}

# Name an inner net on a strap already drawn, for the extraction's net names
proc net {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Generated devices
set pair_unit [mos pair_unit nfet 1 1 1]
set load_unit [mos load_unit pfet 1 1 1]
set stage_unit [mos stage_unit nfet 8 1 2]
set tail_unit [mos tail_unit nfet 1 1 1]
set clamp_unit [mos clamp_unit nfet 1 0.15 1]
set source_unit [mos source_unit pfet 10 1 1]
set pullup_unit [mos pullup_unit pfet 2 0.15 1]
set master_unit [mos master_unit pfet 10 0.5 2]
set fold_unit [mos fold_unit pfet 10 0.5 4]
set mrk_unit [mos mrk_unit nfet 2.5 0.15 1]
set mrg_unit [mos mrg_unit nfet 5 0.15 1]
set degeneration_unit [device degeneration_unit sky130_fd_pr__res_high_po_0p35 w 0.35 l 25 guard 0]
set stage_resistor [device stage_resistor sky130_fd_pr__res_high_po_0p35 w 0.35 l 7 guard 0]
set trim_resistor [device trim_resistor sky130_fd_pr__res_high_po_0p35 w 0.35 l 3.5 guard 0]
set mim_unit [device mim_unit sky130_fd_pr__cap_mim_m3_1 w 27 l 27 nx 2]

# Row 1: clamps, output stage and replica, tail, input pair A B B A
set y $row1
put $clamp_unit 10.5 $y 1 nfet
put $clamp_unit 11.83 $y 1 nfet
down 10.28 $y $lower(vss)
down 10.72 $y $lower(vi)
down 11.61 $y $lower(vss)
down 12.05 $y $lower(vrep)
up 10.5 [pad $y 1 nfet] $middle(pd)
up 11.83 [pad $y 1 nfet] $middle(pd)

foreach {x drain source gate} {14.23 vrep str vrep 17.70 vcmfb st vi} {
    put $stage_unit $x $y 8 nfet
    down [expr {$x - 1.29}] $y $lower($source)
    down $x $y $lower($drain)
    down [expr {$x + 1.29}] $y $lower($source)
    set gate_y [pad $y 8 nfet]
    rect metal1 [expr {$x - 1.125}] [expr {$gate_y - 0.115}] [expr {$x + 1.125}] [expr {$gate_y + 0.115}]
    up $x $gate_y $middle($gate)
}

put $tail_unit 20.525 $y 1 nfet
down 19.88 $y $lower(vss)
down 21.17 $y $lower(tail)
up 20.525 [pad $y 1 nfet] $middle(vbn)

# Input pair and its loads share the unit centres, mirrored about the pair's axis
set units {22.705 a 24.665 b 26.625 b 28.585 a}
foreach {x side} $units {
    put $pair_unit $x $y 1 nfet
    set inner [expr {$x < 25.645 ? $x + 0.645 : $x - 0.645}]
    set outer [expr {$x < 25.645 ? $x - 0.645 : $x + 0.645}]
    down $outer $y $lower([expr {$side eq "a" ? "sa" : "sb"}])
    down $inner $y $lower([expr {$side eq "a" ? "oa" : "vi"}])
    up $x [pad $y 1 nfet] $middle([expr {$side eq "a" ? "vb_cm" : "ct"}])
}

# Fold mirror: MNK's drain and gate meet on the nk spine, MNK2 drains into the gate line
foreach {x drain} {32.6 nk 36.5 vcmfb} {
    put $stage_unit $x $y 8 nfet
    down [expr {$x - 1.29}] $y $lower(vss)
    down $x $y $lower($drain)
    down [expr {$x + 1.29}] $y $lower(vss)
    set gate_y [pad $y 8 nfet]
    rect metal1 [expr {$x - 1.125}] [expr {$gate_y - 0.115}] [expr {$x + 1.125}] [expr {$gate_y + 0.115}]
    up $x $gate_y $middle(nk)
}

# Row 2: PMOS loads, replica source, pull-up and master diode, then the NMOS replicas
set y $row2
foreach {x side} $units {
    put $load_unit $x $y 1 pfet
    set inner [expr {$x < 25.645 ? $x + 0.645 : $x - 0.645}]
    set outer [expr {$x < 25.645 ? $x - 0.645 : $x + 0.645}]
    down $outer $y $middle(vdd)
    down $inner $y $middle([expr {$side eq "a" ? "oa" : "vi"}])
}
set gate_y [pad $y 1 pfet]
rect metal1 21.9 [expr {$gate_y - 0.115}] 29.4 [expr {$gate_y + 0.115}]
up 25.645 $gate_y $upper(oa)

put $source_unit 31.41 $y 10 pfet
down 30.765 $y $middle(vdd)
down 32.055 $y $middle(vrep)
up 31.41 [pad $y 10 pfet] $upper(vbp)

put $master_unit 35.71 $y 10 pfet
down 34.92 $y $middle(vdd)
down 35.71 $y $middle(vcmfb)
down 36.5 $y $middle(vdd)
set gate_y [pad $y 10 pfet]
rect metal1 35.085 [expr {$gate_y - 0.115}] 36.335 [expr {$gate_y + 0.115}]
up 35.71 $gate_y $upper(vcmfb)

put $pullup_unit 33.81 $y 2 pfet
down 33.59 $y $middle(vdd)
down 34.03 $y $middle(vcmfb)
up 33.81 [pad $y 2 pfet] $upper(pdb)

foreach {x cell w left right gate} [list 39.935 $mrk_unit 2.5 k xr vk 41.265 $mrg_unit 5 xr vss vb_gm \
        42.595 $mrk_unit 2.5 xr vdd vb] {
    put $cell $x $y $w nfet
    down [expr {$x - 0.22}] $y $middle($left)
    down [expr {$x + 0.22}] $y $middle($right)
    up $x [pad $y $w nfet] $upper($gate)
}

# Fold diode MPK and its mirror MPK2, sources at the ends and the middle
foreach {x drain} {48.7 k 53.4 nk} {
    put $fold_unit $x $y 10 pfet
    foreach offset {-1.58 0 1.58} {
        down [expr {$x + $offset}] $y $middle(vdd)
    }
    foreach offset {-0.79 0.79} {
        down [expr {$x + $offset}] $y $middle($drain)
    }
}
set gate_y [pad $y 10 pfet]
rect metal1 47.5 [expr {$gate_y - 0.115}] 54.6 [expr {$gate_y + 0.115}]
via via1 $spine(k) $gate_y
via via2 $spine(k) $gate_y
rect metal3 [expr {$spine(k) - 0.2}] $middle(k) [expr {$spine(k) + 0.2}] $gate_y
via via2 $spine(k) $middle(k)
rect nwell 45.6 21.95 56.5 34.1
tap 45.9 22.4 56.2 22.82 n 0
foreach x {47.12 48.7 50.28 51.82 53.4 54.98} {
    rect mcon [expr {$x - 0.085}] 22.525 [expr {$x + 0.085}] 22.695
}

# Well and its tap, and substrate taps under the replicas and over row 1; straps that cross
# the taps tie them
rect nwell 21.6 21.95 36.95 33.6
tap 21.9 22.4 36.6 22.82 n 0
tap 37.35 22.4 43.3 22.82 p 0
tap 9.9 16.0 21.3 16.42 p 0
foreach x {22.06 29.23 34.92} {
    rect mcon [expr {$x - 0.085}] 22.525 [expr {$x + 0.085}] 22.695
}
foreach x {41.485} {
    rect mcon [expr {$x - 0.085}] 22.525 [expr {$x + 0.085}] 22.695
}

# Degeneration and output stage resistors, heads at row 1's base
foreach {x cell low high} [list 2.0 $degeneration_unit sa tail 3.5 $degeneration_unit sb tail \
        5.0 $trim_resistor st vss 6.5 $stage_resistor str vss] {
    set half [dict get [list $degeneration_unit 14.58 $stage_resistor 5.58 $trim_resistor 3.83] $cell]
    getcell $cell 0 child 0 0 parent [um $x] [um [expr {$row1 + $half}]]
    rect metal1 [expr {$x - 0.125}] $lower($low) [expr {$x + 0.125}] [expr {$row1 + 0.5}]
    via via1 $x $lower($low)
    if {$high eq "vss"} {
        rect metal1 [expr {$x - 0.125}] [expr {$row1 + 2 * $half - 2.0}] [expr {$x + 0.125}] [expr {$middle(vss) + 0.16}]
        via via1 $x $middle(vss)
    }
}
set top [expr {$row1 + 2 * 14.58 - 1.1}]
rect metal1 1.875 [expr {$top - 0.15}] 3.625 [expr {$top + 0.15}]
via via1 $spine(tail) $top
via via2 $spine(tail) $top
via via2 $spine(tail) $lower(tail)
rect metal3 [expr {$spine(tail) - 0.2}] $lower(tail) [expr {$spine(tail) + 0.2}] $top

# Lower channel
track $lower(vss) 0.15 37.95
track $lower(tail) $spine(tail) 21.17
track $lower(vcmfb) 17.70 $spine(vcmfb)
track $lower(st) 5.0 18.99
track $lower(str) 6.5 15.52
track $lower(vrep) 12.05 $spine(vrep)
track $lower(vi) 10.72 $spine(vi)
track $lower(sa) 2.0 29.23
track $lower(sb) 3.5 27.27
track $lower(oa) 23.35 $spine(oa)
track $lower(nk) 32.6 $spine(nk)
via via1 0.3 $lower(vss)

# Middle channel
track $middle(pd) 0 11.83
track $middle(vi) 17.70 $spine(vi)
track $middle(vrep) 14.23 $spine(vrep)
track $middle(vbn) 20.525 $spine(vbn)
track $middle(vb_cm) 0 28.585
track $middle(ct) 0 26.625
track $middle(vss) 0.15 41.485
track $middle(xr) 40.155 42.375
track $middle(vcmfb) 34.03 $spine(vcmfb)
track $middle(oa) 23.35 $spine(oa)
track $middle(vdd) 0 55.0
track $middle(nk) 32.6 54.19
track $middle(k) 39.715 $spine(k)
via via1 0.3 $middle(vss)

# Upper channel, port tracks out to the right edge
track $upper(oa) 25.645 $spine(oa)
foreach net {vbp pdb vcmfb vbn vk vb_gm vb} {
    set start [dict get {vbp 31.41 pdb 33.81 vcmfb 35.71 vbn 47.2 vk 39.935 vb_gm 41.265 vb 42.595} $net]
    track $upper($net) $start $width
}

# Spines
foreach {net low high} [list vi $lower(vi) 38.2 vrep $lower(vrep) 39.8 vcmfb $lower(vcmfb) $upper(vcmfb) \
        oa $lower(oa) $upper(oa) vbn $middle(vbn) $upper(vbn) nk $lower(nk) $middle(nk)] {
    rect metal3 [expr {$spine($net) - 0.2}] $low [expr {$spine($net) + 0.2}] $high
    foreach channel {lower middle upper} {
        if {[info exists ${channel}($net)]} {
            via via2 $spine($net) [set ${channel}($net)]
        }
    }
}

# Integrator capacitor, bottom plates joined between the units, each top plate down to the vi spine
# The generator ties each bottom plate up to a metal4 column at its right edge, so the top plates
# are joined on metal3 below the capacitor, not by metal4 across the gap.
getcell $mim_unit 0 child 0 0 parent [um $mim_x] [um $mim_y]
rect metal3 [expr {$mim_x - 0.7}] [expr {$mim_y - 13.7}] [expr {$mim_x + 0.7}] [expr {$mim_y + 13.7}]
foreach x [list 14.0 $spine(vi)] {
    rect metal4 [expr {$x - 0.2}] 38.0 [expr {$x + 0.2}] [expr {$mim_y - 12.0}]
    via via3 $x 38.2
}
rect metal3 14.0 38.0 $spine(vi) 38.4

# Inner nets
foreach {name x y} [list vi 30.0 $lower(vi) vrep 30.0 $lower(vrep) oa 35.0 $lower(oa) sa 8.0 $lower(sa) \
        sb 8.0 $lower(sb) tail 8.0 $lower(tail) st 8.0 $lower(st) str 8.0 $lower(str) xr 41.2 $middle(xr) \
        k 44.4 $middle(k) nk 37.5 $lower(nk)] {
    net $name metal2 $x $y
}

# Guard ring
tap 0 0 $width 0.6
tap 0 [expr {$height - 0.6}] $width $height
tap 0 0 0.6 $height
tap [expr {$width - 0.6}] 0 $width $height

# Ports
pin pd metal2 0 [expr {$middle(pd) - 0.15}] 0.6 [expr {$middle(pd) + 0.15}]
pin vb_cm metal2 0 [expr {$middle(vb_cm) - 0.15}] 0.6 [expr {$middle(vb_cm) + 0.15}]
pin ct metal2 0 [expr {$middle(ct) - 0.15}] 0.6 [expr {$middle(ct) + 0.15}]
pin vdd metal2 0 [expr {$middle(vdd) - 0.15}] 0.6 [expr {$middle(vdd) + 0.15}]
foreach net {vbp pdb vcmfb vbn vk vb_gm vb} {
    pin $net metal2 [expr {$width - 0.6}] [expr {$upper($net) - 0.15}] $width [expr {$upper($net) + 0.15}]
}
pin vss metal1 0 1.5 0.6 2.5

# Write, then check
# The GDS goes out before the full DRC, since that check leaves Magic's output without the RPM
# implant of the resistors, and the layout would then read back as plain poly resistors.
select top cell
file mkdir build/layout
gds write build/layout/virbel_cmfb.gds
drc style drc(full)
drc on
drc check
drc catchup
puts "virbel_cmfb DRC errors: [drc list count total]"
quit -noprompt
