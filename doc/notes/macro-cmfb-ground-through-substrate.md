# CMFB ground joined only through the substrate

The first virbel_macro layout passed Magic's full DRC and netgen matched it to the schematic,
but the sign-off's LVS failed: the CMFB's replica device at (-119.7, 177.7) reached the rest of
its net only through the well or substrate.

Cause: the CMFB's vss pin is on its left edge, away from the channel, so the assembly takes it
out on metal1 to a metal3 riser beside the cell and down to a metal2 strap under the cell. The
riser had a via at its top and none at its foot, so the strap ended on the riser without
touching it. The CMFB's substrate taps still joined its ground to the macro's through the
substrate, which is why the netlists matched.

Fix: two via2 cuts at the foot of the riser, where the strap under the CMFB meets it. Every
other riser beside the CMFB already had its via at both ends.
