# Common-mode loop margin lost to the MOS bank

With the MOS-capacitor bank in place, the CMFB loop's phase margin fell from 58.6 to 52.0 degrees
at tt (60.3 to 53.0 at ss_cold, 58.9 to 52.9 at ff_hot), and the worst of 16 seeds from 55.8 to
50.2, while the crossover rose from 4.3 to 4.5 MHz (`signoff run signoff/virbel.toml` on commit
0df079b, outside CI). The rows (at least 45 degrees) held, but the budget asks for 60.

Cause: two parts, found by rerunning that run's tt cmfb deck with the bank changed. Without the
well junctions the margin is 54.1 degrees, and without the bank at all 54.4. So the wells, about
0.33 pF per side on the common mode, cost about 2 degrees, and the other 4 degrees were a gift
of the MIM bank. Its inner nodes were held by 100 kOhm, which at the crossover put a resistive,
lossy load on the IF common mode that damped the loop. The MOS bank's holds are gigaohms and damp
nothing.

Fix: the integrator capacitor CI went from one 32 um MIM to two of 27 um (1.42 times the area),
which lowers the crossover to 3.5 MHz and gives 61.1 degrees on the same deck. In the signoff run
in .ci/run on commit a4f7b03 the margin is 61.0, 61.7, 66.0 and 62.4 degrees at tt, ss_cold,
ss_hot and ff_hot (the same within 0.05 degrees at code 11), and 58.1 degrees at the worst of 16
seeds at either code.

The price is the crossover, now 3.55, 3.43, 2.41 and 3.20 MHz, so ss_hot falls under the
budget's 3 MHz, where it was 3.0 MHz before. No size of CI meets both budget figures at once:
ss_hot's crossover is about 0.68 of tt's, and 3 MHz there needs about 4.4 MHz at tt, where the
margin is back near 52 degrees. We kept the margin. The crossover serves the wake-up and the
supply rejection, and both hold with room: wake-up 205 to 239 ns against 500 ns at codes 00 and
11, and 62.8 dB of supply rejection at the worst seed against 35 dB.
