# Shorts in the first bias layout

The first extraction of the drawn bias cell had vdd, vss and ns on one net, although Magic's
DRC was clean.

Causes: RS, a single 38 um bar, took its top end straight up to the ns track, and its strap ran
down the last tap column of the NMOS row, which is on vss. The MIMs' vss metal3 stopped below
the NMOS channel's vss track, so that track's via2 landed in CCM's vdd metal3 instead.

Fix: RS is placed after the NMOS row, beyond its right end. The MIMs now sit over the
resistors and reach their risers on metal4 lanes, the bottom plates' vss and vdd among them, so
no MIM's metal3 comes near a riser.
