# Drawn bank: well taps and the junction counted twice

Two failures came up while the bandwidth bank was drawn, one in Magic's DRC and one in the bank's
own rows.

## Taps too far from the capacitors

The first layout tapped each isolated p-well only at its outer end, beside the last finger of the
capacitor. Magic's full rules gave 216 errors of LU.2.1 (an n-diffusion in a deep n-well more than
15 um from a p-tap), since u1's capacitor is 56 um long.

Fix: a p-tap strip runs the length of each well under the capacitor's lower gate bar, joined to
the tap at the outer end, so no diffusion is more than about 4 um from its tap. Each well grew
from 6.0 um to 7.15 um in height, and its junction with it.

## The well junction counted twice

With the bank simulated from its extraction, bank_share_01 read 0.437 to 0.453 against its window
of 0.4045 to 0.4295. The extraction already carries each well's junction to the deep n-well as a
plain capacitor from the inner node to vdd (59.2 fF for a u1 well, 0.136 fF/um2 of well with its
edge), and the bank bench still hung the kit's junction diode from virbel_wells on every inner node
as well. The off units' load was counted twice, which raises codes 00 and 01 more than code 11.

Fix: virbel_wells takes each well's area and perimeter from the drawing, and its diodes use
virbel_well_leakage, the same junction with its capacitance set to zero, so they carry only the
leakage that the holds must sink. The share rows then read 0.410 to 0.412 and 0.696 to 0.698, with u2 and u3 still at 36 and 38
fingers.

Note that the two capacitances differ. At 1.7 V of reverse bias the kit's model gives 141.5,
115.3 and 124.0 fF for the u1, u2 and u3 wells at tt (43, 34 and 37 fingers), where the
extraction gives 59.2, 45.3 and 49.4 fF. The simulation now uses the extraction's, which is bias-independent and lower.

## Magic writes picofarads

The deep n-well's capacitance to the substrate (0.45 pF from vdd to vss) came out of ext2spice as
0.44548p, which virbel.extraction refused, since it read only fF. It now reads p as well.
