# Poly resistors came out of the GDS as generic poly

The first extraction of the input network found two res_generic_po where the schematic has
res_high_po, and LVS failed on both bias resistors. The kit's generator had drawn them
correctly, and a resistor written straight after generation extracted as res_high_po_1p41.

The cause was the order in the layout script. Magic's full DRC run (`drc style drc(full)`,
`drc check`) leaves its own output style selected, and a `gds write` after it no longer
writes the RPM layer (86/20) that marks a high-resistance poly resistor. Reading the GDS
back, Magic then sees plain poly with a resistor marker. Setting `cif ostyle gdsii` before
the write did not bring the layer back.

Each layout script now writes its GDS before the DRC run and prints the DRC count after it.
The core script had the old order, which was harmless there because the core has no resistor.
