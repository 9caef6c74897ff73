# CMFB capacitor plates shorted by their join

The first virbel_cmfb layout failed LVS with vi and vrep as one net, so the integrating capacitor
CI had both plates on it and the two clamps MVI and MVR merged into one device.

Cause: the kit's MIM generator, asked for two units (nx 2), leaves the units unjoined and ties
each bottom plate up to a metal4 column along its right edge. A metal4 bar drawn across the gap
to join the two top plates landed on the left unit's column and shorted vi to vrep.

Fix: the bottom plates are joined on metal3 between the units, and each top plate drops on metal4
to its own via3 below the capacitor, where a metal3 strap joins them and meets the vi spine. The
via3 pads keep 1.4 um from the capacitor, above the 1.34 um of capm.11.
