# virbel_load layout, written to build/layout/virbel_load.gds

drc off

cellname create virbel_load
load virbel_load

# Outline and row heights (um)
set half_width 19.6
set height 48.8
set sink_row 6.8
set res_row 17.5
set pmos_row0 29.7
set pmos_row1 40.9
set ntap_low 46.8
set ntap_bottom 23.2

# Straps of the sink row and of each PMOS row, as offsets from the row centre
set sink_vss -3.5
set sink_ifp -1.5
set sink_ifn 1.5
set sink_pd 3.5
set pmos_vdd 0.0
set pmos_ifp 3.0
set pmos_ifn -3.0

# IF and centre tap verticals on metal3
set ifp_x -1.0
set ifn_x 1.0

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
        $draw metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        set size 0.13
    } else {
        $draw metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
        $draw metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
        set size 0.14
    }
    $draw $type [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}

proc device {name type args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$type $name guard 0 {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    return $cell
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# Substrate tap on vss and well tap on vdd, with li and metal1 over them
proc tap {x1 y1 x2 y2 {kind p}} {
    rect [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}] $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect [expr {$kind eq "p" ? "psc" : "nsc"}] [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    rect mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Generated units
set pmos_unit [device pmos_unit sky130_fd_pr__pfet_01v8 w 10 l 0.5 nf 10]
set sink_unit [device sink_unit sky130_fd_pr__nfet_01v8 w 7.5 l 1 nf 4]
set clamp_unit [device clamp_unit sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1]
set res_unit [device res_unit sky130_fd_pr__res_high_po_2p85 w 2.85 l 4.7]

# Keep-alive sinks P N N P
# Each unit has four fingers with sources at both ends, so every drain column sits between two
# source columns and ifp and ifn see the same neighbours.
set y $sink_row
foreach {x side} {-9.87 p -3.29 n} {
    place $sink_unit $x $y
    place $sink_unit [expr {-$x}] $y
    for {set column 0} {$column <= 4} {incr column} {
        set offset [expr {-2.58 + 1.29 * $column}]
        if {$column % 2} {
            set level [expr {$side eq "p" ? $sink_ifp : $sink_ifn}]
        } else {
            set level $sink_vss
        }
        via mirror via1 [expr {$x + $offset}] [expr {$y + $level}]
    }
}
mirror metal1 -12.3 [expr {$y + 3.91}] 12.3 [expr {$y + 4.14}]

# Power-down clamps at the row ends, sources straight to the ring
place $clamp_unit -14.3 $y
place $clamp_unit 14.3 $y
mirror metal1 -19.3 [expr {$y - 0.25}] -14.405 [expr {$y + 0.25}]
via rect via1 -14.08 $y
via rect via1 14.08 $y
rect metal2 -14.24 [expr {$y + $sink_ifp - 0.25}] -13.92 [expr {$y + 0.13}]
rect metal2 13.92 [expr {$y - 0.13}] 14.24 [expr {$y + $sink_ifn + 0.25}]
mirror metal1 -14.45 [expr {$y + 0.66}] -14.15 [expr {$y + $sink_pd + 0.16}]
mirror metal1 -14.5 [expr {$y - 0.89}] -14.1 [expr {$y - 0.66}]
via mirror via1 -14.3 [expr {$y + $sink_pd}]

# Sink row straps
rect metal2 -$half_width [expr {$y + $sink_vss - 0.25}] $half_width [expr {$y + $sink_vss + 0.25}]
foreach level [list $sink_ifp $sink_ifn] {
    rect metal2 -14.24 [expr {$y + $level - 0.25}] 14.24 [expr {$y + $level + 0.25}]
}
rect metal2 -$half_width [expr {$y + $sink_pd - 0.25}] 14.46 [expr {$y + $sink_pd + 0.25}]
via mirror via1 -19.3 [expr {$y + $sink_vss}]
via rect via1 -11.805 [expr {$y + 4.025}]
rect metal2 -$half_width [expr {$y + 3.895}] -11.645 [expr {$y + 4.155}]

# Load resistor D P N N P D, centre tap across the tops
set y $res_row
set pitch 4.1
set near [expr {$pitch / 2}]
set far [expr {1.5 * $pitch}]
set dummy [expr {2.5 * $pitch}]
foreach x [list -$dummy -$far -$near $near $far $dummy] {
    place $res_unit $x $y
}
rect metal1 [expr {-$far - 1.405}] [expr {$y + 2.325}] [expr {$far + 1.405}] [expr {$y + 4.37}]
via mirror via1 -$near [expr {$y - 2.9}]
via mirror via1 -$far [expr {$y - 3.9}]
rect metal2 [expr {-$far - 0.16}] [expr {$y - 3.15}] [expr {$far + 0.16}] [expr {$y - 2.65}]
rect metal2 [expr {-$far - 0.16}] [expr {$y - 4.15}] [expr {$far + 0.16}] [expr {$y - 3.65}]

# Dummies tied to the ring
mirror metal1 [expr {-$dummy - 1.405}] [expr {$y - 4.37}] [expr {-$dummy - 1.0}] [expr {$y + 4.37}]
mirror metal1 -19.3 [expr {$y - 0.25}] [expr {-$dummy - 1.0}] [expr {$y + 0.25}]

# PMOS sources, A B B A over B A A B with A on ifp
foreach {y outer} [list $pmos_row1 p $pmos_row0 n] {
    foreach {x side} [list -13.2 $outer -4.4 [expr {$outer eq "p" ? "n" : "p"}]] {
        place $pmos_unit $x $y
        place $pmos_unit [expr {-$x}] $y
        for {set column 0} {$column <= 10} {incr column} {
            set offset [expr {-3.95 + 0.79 * $column}]
            if {$column % 2} {
                set level [expr {$side eq "p" ? $pmos_ifp : $pmos_ifn}]
            } else {
                set level $pmos_vdd
            }
            via mirror via1 [expr {$x + $offset}] [expr {$y + $level}]
        }
    }
    foreach level [list $pmos_vdd $pmos_ifp $pmos_ifn] {
        rect metal2 -17.3 [expr {$y + $level - 0.4}] 17.3 [expr {$y + $level + 0.4}]
    }
}

# Gate bars and side bars on vcmfb
rect metal1 -17.9 [expr {$pmos_row0 - 5.435}] 17.9 [expr {$pmos_row0 - 5.205}]
rect metal1 -17.9 [expr {$pmos_row0 + 5.205}] 17.9 [expr {$pmos_row1 - 5.205}]
rect metal1 -17.9 [expr {$pmos_row1 + 5.205}] 17.9 [expr {$pmos_row1 + 5.435}]
mirror metal1 -17.9 [expr {$pmos_row0 - 5.435}] -17.6 [expr {$pmos_row1 + 5.435}]

# Well, well tap and supply
rect nwell -18.1 [expr {$ntap_bottom - 0.3}] 18.1 [expr {$ntap_low + 0.8}]
tap -17.3 $ntap_low 17.3 [expr {$ntap_low + 0.6}] n
tap -17.3 $ntap_bottom 17.3 [expr {$ntap_bottom + 0.6}] n
foreach y [list $pmos_row0 $pmos_row1] {
    rect metal2 -$half_width [expr {$y + $pmos_vdd - 0.4}] -17.3 [expr {$y + $pmos_vdd + 0.4}]
}
rect metal2 -$half_width [expr {$ntap_bottom + 0.05}] -19.1 [expr {$ntap_low + 0.55}]
foreach y [list $ntap_bottom $ntap_low] {
    rect metal2 -$half_width [expr {$y + 0.05}] -16.84 [expr {$y + 0.55}]
    via rect via1 -17.0 [expr {$y + 0.3}]
}

# IF and centre tap up to the top edge
rect metal3 [expr {$ifp_x - 0.3}] [expr {$sink_row + $sink_ifp - 0.3}] [expr {$ifp_x + 0.3}] $height
rect metal3 [expr {$ifn_x - 0.3}] [expr {$sink_row + $sink_ifp - 0.3}] [expr {$ifn_x + 0.3}] $height
foreach y [list [expr {$sink_row + $sink_ifp}] [expr {$res_row - 3.9}] [expr {$pmos_row0 + $pmos_ifp}] \
        [expr {$pmos_row1 + $pmos_ifp}]] {
    via rect via2 $ifp_x $y
}
foreach y [list [expr {$sink_row + $sink_ifn}] [expr {$res_row - 2.9}] [expr {$pmos_row0 + $pmos_ifn}] \
        [expr {$pmos_row1 + $pmos_ifn}]] {
    via rect via2 $ifn_x $y
}
rect metal3 -0.15 [expr {$res_row + 3.5}] 0.15 $height
via rect via1 0 [expr {$res_row + 3.7}]
via rect via2 0 [expr {$res_row + 3.7}]

# Guard ring
set inner [expr {$half_width - 0.6}]
tap -$half_width 0 $half_width 0.6
tap -$half_width [expr {$height - 0.6}] $half_width $height
tap -$half_width 0 -$inner $height
tap $inner 0 $half_width $height

# Ports
pin ifp metal3 [expr {$ifp_x - 0.3}] [expr {$height - 0.6}] [expr {$ifp_x + 0.3}] $height
pin ifn metal3 [expr {$ifn_x - 0.3}] [expr {$height - 0.6}] [expr {$ifn_x + 0.3}] $height
pin ct metal3 -0.15 [expr {$height - 0.6}] 0.15 $height
via rect via1 17.75 $pmos_row0
rect metal2 17.6 [expr {$pmos_row0 - 0.13}] $half_width [expr {$pmos_row0 + 0.13}]
pin vcmfb metal2 $inner [expr {$pmos_row0 - 0.13}] $half_width [expr {$pmos_row0 + 0.13}]
pin vbn metal2 -$half_width [expr {$sink_row + 3.895}] -$inner [expr {$sink_row + 4.155}]
pin pd metal2 -$half_width [expr {$sink_row + $sink_pd - 0.25}] -$inner [expr {$sink_row + $sink_pd + 0.25}]
pin vdd metal2 -$half_width [expr {$pmos_row1 + $pmos_vdd - 0.4}] -$inner [expr {$pmos_row1 + $pmos_vdd + 0.4}]
pin vss metal1 -$half_width 1.5 -$inner 2.5

# Write, then check
# The GDS goes out before the full DRC, since that check leaves Magic's output without the RPM
# implant of the resistors, and the layout would then read back as plain poly resistors.
select top cell
file mkdir build/layout
gds write build/layout/virbel_load.gds
drc style drc(full)
drc on
drc check
drc catchup
puts "virbel_load DRC errors: [drc list count total]"
quit -noprompt
