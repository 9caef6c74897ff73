# virbel_lo_in layout, written to build/layout/virbel_lo_in.gds

drc off

cellname create virbel_lo_in
load virbel_lo_in

# Outline (um): the quad's edge at y = 0, the LO pins at the top
set half_width 35.0
set height 26.0
set coupling_x -18.5
set coupling_y 13.0
set bias_x -33.2
set bias_y 13.0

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
set coupling [generate cap_mim_m3_1 coupling w 22 l 22 nx 1 ny 1]
set bias [generate res_high_po_0p69 bias w 0.69 l 9.5]

place_pair $coupling $coupling_x $coupling_y 1
place_pair $bias $bias_x $bias_y

# Quad gate: the resistor's upper end onto the coupling capacitor's bottom plate
mirror metal1 [expr {$bias_x - 0.295}] 18.3 -31.6 18.9
via via1 -31.9 18.6
via via2 -31.3 18.6
mirror metal2 -31.9 18.47 -31.3 18.73
mirror metal3 -31.47 18.43 -30.3 18.77
mirror metal3 -29.0 0 -27.0 2.5

# Bias line along the quad's edge
mirror metal1 [expr {$bias_x - 0.295}] 0.2 [expr {$bias_x + 0.295}] 8.3
mirror metal1 [expr {$bias_x - 0.295}] 0.2 0.01 0.8

# Ground: both resistors' guard rings on a strap along the top
mirror locali [expr {$bias_x - 0.2}] 20.3 [expr {$bias_x + 0.2}] 25.7
mirror mcon [expr {$bias_x - 0.085}] 25.415 [expr {$bias_x + 0.085}] 25.585
mirror metal1 [expr {$bias_x - 0.2}] 25.2 0.01 25.8

# LO inputs from the top plates
mirror metal4 -20.0 23.0 -15.0 $height

# Ports
pin lop metal4 -20.0 [expr {$height - 0.6}] -15.0 $height
pin lon metal4 15.0 [expr {$height - 0.6}] 20.0 $height
pin qgp metal3 -29.0 0 -27.0 0.6
pin qgn metal3 27.0 0 29.0 0.6
pin vb_lo metal1 -0.4 0.2 0.4 0.8
pin vss metal1 -0.4 25.2 0.4 25.8

# Write before the DRC run, since Magic's full DRC leaves its own output style behind and the
# resistors would lose their RPM layer
file mkdir build/layout
gds write build/layout/virbel_lo_in.gds

select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "virbel_lo_in DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "DRC: $why at [lindex $boxes 0]"
}
quit -noprompt
