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
which lowers the crossover to 3.5 MHz and gives 61.1 degrees on the same deck. The crossover
stays above the budget's 3 MHz.
