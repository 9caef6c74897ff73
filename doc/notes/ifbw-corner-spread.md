# IF bandwidth rows wider than the corners allow

The project's rows hold the IF bandwidth of codes 01, 10 and 11 within 25 % of 180, 130 and
100 MHz at every corner. No sizing of the two-unit bank met all three rows at all four corners.
Each attempt below was run with `signoff sim signoff/virbel.toml ifbw bank -j 2` at tt, ss_cold,
ss_hot and ff_hot. The figures are the lowest and highest over the four corners.

| attempt | across the IF, unit 0 / unit 1 | code 01 (MHz) | code 10 (MHz) | code 11 (MHz) |
|---|---|---|---|---|
| 1, first cut (commit 0c7a1ee) | 0.75 / 1.48 pF | 195.3 to 317.3 | 119.9 to 198.0 | 88.1 to 146.2 |
| 2, binary and larger (0c7a1ee with the MIMs edited to 32.25 um, not committed) | 1.06 / 2.10 pF | 150.6 to 244.9 | 91.2 to 149.7 | 66.8 to 109.2 |
| 3, two and three plates a side (commit f1fcfbf) | 1.19 / 1.78 pF | 140.4 to 230.7 | 104.6 to 173.5 | 70.5 to 116.7 |
| row | | 135 to 225 | 97.5 to 162.5 | 75 to 125 |

Cause: each code's figure moves by a factor of 1.64 to 1.66 between the slow corners and ff_hot,
while a window of plus and minus 25 % spans 1.67. The bank's pole is the IF resistance against
the bank's capacitance. The MIM moves by 12.5 % up and 11.8 % down with the cap corner, which the
slow corners take high and ff_hot low. Fitting the IF resistance and the intrinsic IF capacitance
of each corner to its three codes (the fit leaves under 0.2 % of error) gives 329 Ohm per side at
ss_cold and ss_hot, 283 Ohm at tt and 223 Ohm at ff_hot, a factor of 1.48. R_L alone moves by
1.29 (res_high_po is 15 % high at ss_hot and 11 % low at ff_hot). The rest is the quad's output
conductance, which the switching weights by the share of the LO period in which both devices of a
pair conduct, and which is about four times larger at ff_hot than at the slow corners.

Dividing by code 00 compresses the spread a little, but two units are only two sizes for three
codes. The same fit puts the best two-unit bank at about 6 % outside one corner for every code,
and a bank with the units in a ratio of two, as in attempt 2, at 11 %. Attempt 3 is close to the
best. Its units are two and three plates of 1.18 pF a side, so every MIM is the same 24.15 um
square, under the kit's 30 um.

Not fixed with the MIM bank. It kept attempt 3's sizes, and the three rows stood in
signoff/pending with these figures. A third unit with its own decoding would let each code be centred, but with under
1 % of room at the corners, which the drawn bank's parasitics would use up. What would fix it is
an IF resistance that moves less with the corner (a quad whose output conductance depends less on
the corner, through longer devices or more LO overdrive) or a trim of the bank against an RC
replica. Both change more than the bank.

Code 11 costs 1.4 dB of gain at 50 MHz at tt against code 00, more than the 1 dB that the first
estimate gave, because its capacitance is set by the bandwidth rows. The gain row at code 11
(at least 8 dB) holds at every corner.

Fixed later, in two steps. The figure itself read high: dividing each code by code 00 gives the
pole that the bank adds, not the -3 dB bandwidth, and takes out code 00's own pole. Read as the
-3 dB bandwidth of a joint fit at 50, 100, 200 and 300 MHz, attempt 3 gave 120.7, 91.3 and
61.2 MHz for codes 01, 10 and 11 at ss_cold and 203.6, 157.8 and 108.3 MHz at ff_hot (ifbw bench
at those two corners, run outside CI), so all three missed at the slow corners. Then the MIMs
went. A three-unit thermometer bank of nfet_01v8 capacitors in isolated p-wells, whose gate
capacitance moves by under 1 % over the corners, spreads each code by 1.44 to 1.47 only, the IF
resistance's own spread, and each code is centred on its window's geometric mean, with 5.9 to
7.6 % of room at each edge (signoff run in .ci/run on commit a4f7b03). The design document gives
the sizes and each code's room.
