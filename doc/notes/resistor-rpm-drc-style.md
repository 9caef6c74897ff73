# Poly resistors lost their RPM in the written GDS

The first drawn translator passed Magic's DRC, but signoff's extraction found five
res_generic_po where the schematic has res_high_po, and the match failed. The input network and
the load showed the same.

Cause: the script ran the full DRC before `gds write`. Loading the drc(full) style also loads
its own CIF output style, and in that style the resistor cells are written without their RPM
(86/20) layer. Magic reads poly under POLYRES without RPM back as the generic poly resistor.

Setting `cif ostyle gdsii` before the write does not bring the layer back. Fix: each cell's
script writes the GDS first and runs the DRC after it. The core's script still checks first,
which is harmless there because the core has no resistor. The resistors now read
back as res_high_po_0p35 to _2p85, which the match takes as the schematic's res_high_po of the
same width.
