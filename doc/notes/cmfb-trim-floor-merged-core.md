# CMFB trim short at ss with low passives on the merged core

The first CI run with the core simulated from its merged extraction (`.ci/run` on a clean clone
of commit 291b7ab) failed signoff/virbel_passives.toml. At ss_res_low (ss, 1.7 V, -40 C, res and
cap low) the cmfb bench found no crossover at maximum control, and passives_cmfb_stability had no
value. The same bench on the finger-by-finger extraction gave 58.0 degrees at 0.73 MHz, and on
the core's schematic it also found no crossover.

Cause: the kit shifts each device's threshold at a process corner by an amount that depends on
the instance's w, with a narrow-width factor of 0.035 x 7 / w + 0.965. A merged device, like the
schematic's, gives its whole width there, while a finger gives its own. At ss, M1 with
w = 120 um gets 20.6 mV of shift where a 5 um finger gets 23.2 mV, so the merged core runs about
2.5 mV lower in threshold than its one-finger bias replicas and draws more current (4.310 mA from
vdd at maximum control against 4.214 mA). The device currents themselves agree: ngspice picks a
merged device's model bin by its finger width, since signoff runs it with ngbehavior=hsa, and at
tt a lone M1 written both ways gives the same drain current to seven digits from 0.5 to 1.2 V of
gate drive.

At ss_res_low the loop had almost no room left. Operating points at maximum control (cmfb deck
with `op` in place of the AC runs):

| netlist | ct | vb_cm | PMOS gates | trim source | trim current |
|---|---|---|---|---|---|
| fingers | 1.158 V | 1.173 V | 0.358 V | 0.333 V | 34.8 uA |
| merged | 1.049 V | 1.173 V | 0.356 V | 0.345 V | 36.1 uA |

The PMOS gates sit at the lowest level that the pull-down side reaches, the trim device has only
11 mV across it, and its current is set by its 10 kohm source resistor. The loop needs about
37.8 uA of trim there, so it was 1.7 uA short and the common mode fell by 124 mV. On the
fingers it had been about 1 uA inside the wall.

Fix: RT and its wake-up copy RTR go from 11 to 9 um long (10 to 8.2 kohm). At the gate floor the
trim then reaches about 44 uA, 16 % above what ss_res_low needs, and ss_res_low gives 54.5
degrees at 2.34 MHz. The stronger trim costs about 3 degrees at the signed-off corners (58.6
degrees at tt against 61.9). A 9.1 kohm resistor (10 um) also regulated, with 5 % of room,
and was not kept.
