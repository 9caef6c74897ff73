# virbel_rf_in layout, written to build/layout/virbel_rf_in.gds

drc off

cellname create virbel_rf_in
load virbel_rf_in

# Outline (um): the spiral edge at y = 0, the core's edge at the top
set half_width 31.0
set height 112.0
set coupling_x -16.5
set coupling_y 47.8
set shunt_x -12.6
set shunt_y 103.5
set bias_x -1.7
set bias_y 103.0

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

# Pads first, then the cut, since painting metal over a via keeps the via
proc via {type x y} {
    switch $type {
        via1 {set pads {metal1 0.16 metal2 0.16} ; set size 0.13}
        via2 {set pads {metal2 0.185 metal3 0.17} ; set size 0.14}
        via3 {set pads {metal3 0.2 metal4 0.2} ; set size 0.16}
    }
    foreach {layer half} $pads {
        mirror $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    mirror $type [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}

# From metal1 up to metal4, the cuts side by side so that no pad lands on another's cut
proc stack {x y} {
    via via1 $x $y
    via via2 [expr {$x + 0.6}] $y
    via via3 [expr {$x + 1.2}] $y
    mirror metal2 $x [expr {$y - 0.13}] [expr {$x + 0.6}] [expr {$y + 0.13}]
    mirror metal3 [expr {$x + 0.6}] [expr {$y - 0.17}] [expr {$x + 1.2}] [expr {$y + 0.17}]
}

proc generate {device name args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    return $cell
}

# Place a generated cell on the p side and its mirror image on the n side
proc place_pair {cell x y {turn 0}} {
    set p_side [expr {$turn ? "h" : "0"}]
    set n_side [expr {$turn ? "0" : "h"}]
    getcell $cell $p_side child 0 0 parent [um $x] [um $y]
    getcell $cell $n_side child 0 0 parent [um [expr {-$x}]] [um $y]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Devices
# The coupling capacitor is four 22 um plates in a column, since the kit's plate stops at 30 um.
set coupling [generate cap_mim_m3_1 coupling w 22 l 22 nx 1 ny 4]
set shunt [generate cap_mim_m3_1 shunt w 15 l 15 nx 1 ny 1]
set bias [generate res_high_po_1p41 bias w 1.41 l 7.8]

place_pair $coupling $coupling_x $coupling_y
place_pair $shunt $shunt_x $shunt_y 1
place_pair $bias $bias_x $bias_y

# Gate node: the coupling plates' bottom strip, the shunt capacitor's top plate, the bias resistor
set strip [expr {$coupling_x + 11.41}]
mirror metal4 $strip 94.0 [expr {$strip + 0.52}] 96.5
stack -4.1 93.0
mirror metal4 $strip 92.8 -2.7 93.2
mirror metal1 -4.26 92.84 -3.4 93.16
mirror metal1 -3.4 92.84 -3.1 $height
mirror metal1 -3.4 97.3 [expr {$bias_x - 0.3}] 98.3

# Bias line across the axis
mirror metal1 [expr {$bias_x - 0.655}] 107.4 0.01 108.2
rect metal1 -0.4 108.2 0.4 $height

# Ground: both resistors' guard rings joined on the axis and taken to the spiral edge
rect locali -0.6 96.4 0.6 96.9
rect mcon -0.085 96.565 0.085 96.735
rect metal1 -0.4 0 0.4 96.95

# Source node: the shunt capacitor's bottom plate, out at the top and round to the spiral edge
mirror metal2 [expr {-$half_width + 0.5}] 0 [expr {-$half_width + 1.3}] 100.3
mirror metal2 [expr {-$half_width + 0.5}] 99.7 -19.5 100.3
via via2 -19.8 100.0
mirror metal3 -16.0 110.0 -13.0 $height

# Ports
pin ginp metal4 -20.0 0 -14.0 1.0
pin ginn metal4 14.0 0 20.0 1.0
pin gp metal1 -3.4 [expr {$height - 0.6}] -3.1 $height
pin gn metal1 3.1 [expr {$height - 0.6}] 3.4 $height
pin sp metal3 -16.0 [expr {$height - 0.6}] -13.0 $height
pin sn metal3 13.0 [expr {$height - 0.6}] 16.0 $height
pin sp metal2 [expr {-$half_width + 0.5}] 0 [expr {-$half_width + 1.3}] 0.6
pin sn metal2 [expr {$half_width - 1.3}] 0 [expr {$half_width - 0.5}] 0.6
pin vb_gm metal1 -0.4 [expr {$height - 0.6}] 0.4 $height
pin vss metal1 -0.4 0 0.4 0.6

# Write before the DRC run, since Magic's full DRC leaves its own output style behind and the
# resistors would lose their RPM layer
file mkdir build/layout
gds write build/layout/virbel_rf_in.gds

select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "virbel_rf_in DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "DRC: $why at [lindex $boxes 0]"
}
quit -noprompt
