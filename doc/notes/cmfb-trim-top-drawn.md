# Common mode lost at ss_res_low with every cell drawn

With every leaf simulated from its extraction (CI on commit 6006015), the passives row at
ss_res_low found no CMFB crossover at maximum control: the loop gain stayed under 1 from 1 kHz
up. Every row of the main configuration held.

Cause: the trim ran out of range again, as in the first passives failure. An operating point
at vctrl = vdd from that run's deck gave ct 138 mV under vb_cm, the trim amplifier's output at
1.669 V (its top) and RT's top at 0.334 V, so MT had 12 mV across it with the PMOS gate line at
0.346 V. This corner had the least room before the cells were drawn (a 0.59 MHz crossover on the
drawn cells a run earlier, 0.77 MHz on the schematics), and the drawn cells' small shifts took
the rest. RT itself is 9.9 kOhm in the kit's model at tt, not the 8.2 kOhm its label gave.

Fix: RT and its replica RTR are 7 um long instead of 9 um (7.9 kOhm at tt), so the same output
level carries 25 % more trim current. With RT at 8, 7 and 6 um the same operating point put the
trim amplifier at 1.33, 1.16 and 1.08 V. At 7 um the row reads 48.8 degrees at ss_res_low with a
2.3 MHz crossover. The loop gain rises with it, so the margin at tt falls from 56.5 to
52.8 degrees, still above the 45 degree row and under the 60 degree budget (design review DM5).
The CMFB's own trim row moves with RT to a design of 42 uA.
