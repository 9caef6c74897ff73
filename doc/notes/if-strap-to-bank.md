# IF strap resistance broke the one-pole fit

The first CI run with every leaf drawn (commit 6006015) gave no bandwidth at ss_hot: the ifbw post
refused the fit, because the gains of the four codes departed from one pole each by 0.0063 dB rms,
over its 0.005 dB limit. The residual had risen at every corner (tt 0.0041, ss_cold 0.0049,
ff_hot 0.0028 dB), where the same bank gave 0.0014 to 0.0030 dB a run earlier.

Cause: the wire file had just taken its loads from the drawn macro, and with them the IF strap's
series resistance to the bank, 8.7 Ohm for about 185 um of 1 um metal 3, where the estimate had
been 1.2 Ohm. The bank sits at the far end of that strap, so its capacitance comes with a series
resistance, and each code's response is no longer a single pole. At code 11 the bank is about
4.7 pF a side, so the strap puts a zero near 4 GHz, and the small loss it adds at 300 MHz is
enough to show in a fit that resolves a tenth of the bandwidth rows' room.

Fix: the IF turn is 2.5 um and the rise beside the load and bank 3 um wide, which brings the
strap to 3.4 Ohm. The fit's limit stays where it was. The wider strap adds about 7 fF a side,
now 29.8 and 26.1 fF in the wire file.
