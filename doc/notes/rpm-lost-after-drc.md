# Load resistors read back as plain poly

The first virbel_load layout passed Magic's full DRC, but both its own extraction and signoff's
LVS found every R_L segment as a sky130_fd_pr__res_generic_po, so the layout did not match the
schematic's res_high_po.

Cause: the GDS held no RPM implant (86/20) over the resistors. Magic's full DRC loads its DRC CIF
style, and a `gds write` after it leaves the RPM out of the generated resistor cells, even with
`cif ostyle gdsii` set again. Read back, poly with its resistor marker but no RPM is plain poly.
The same script wrote the implant when the GDS went out before the check.

Fix: the layout scripts of virbel_load and virbel_cmfb write the GDS first and then run the full
DRC and print its count.
