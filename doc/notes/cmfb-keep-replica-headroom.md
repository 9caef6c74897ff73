# Common mode lost at ss_res_low under mismatch

With the kit's mismatch on at ss_res_low (ss devices, res and cap low, 1.7 V, -40 C), the
conversion gain at maximum control was 2.85, 4.85 and 7.36 dB on 3 of 16 seeds against 8 dB,
and the cmfb bench found no crossover at maximum control on 7 of 16 seeds (`signoff sim
signoff/virbel_passives.toml gain cmfb --corner ss_res_low --samples 16` on commit 6e07e4f, every
cell from its extraction). Without mismatch the same corner gave 14.66 dB and 48.7 degrees.

Cause: the keep replica MRK had its drain on the PMOS gate line. At ss_res_low that line sits at
0.344 V, while the core's X node sits at 0.381 V, so the replica stack MRG and MRK could not
reach the core's operating point. In the operating point at maximum control (the cmfb deck of
that run with `op`), MRK's source sat at 0.290 V with 54 mV across it, and MRK carried 58.5 uA
where a 24th of the keep device is 71.8 uA. The bleed replica took 17 % of MRG's current, against
1.4 % in the core. The trim then had to carry 44 uA with about 7 uA left to its top. MRK in
triode also turned every shift of the gate line into a change of its current, so the bias
mismatch, which moves M1's current by up to 29 %, spread the trim's need from 21 to 67 uA over
the seeds (with the CMFB's schematic in place of its extraction). The trim's top is about 0.33 V
over RT, and it was short by up to about 20 uA.

The other end of the trim was already tight. At ff_res_high and minimum control the trim sat at
its floor, about 6.6 uA at the amplifier's lowest output, and the common mode was 54 mV above
vb_cm without mismatch.

Tried, each on operating points over the same 16 seeds with the CMFB's schematic in the
extracted circuit, and on the cmfb bench at the crossing corners:
- Replicas, master and trim scaled up twice and four times: the spread of the trim's need at
  ss_res_low hardly moved, and 5 of 16 seeds still ran out. The replicas' own mismatch was not
  what spread it.
- The keep replica folded to the gate line through a PMOS diode (MPK) and two 1:1 mirrors: every
  seed regulated at ss_res_low, but the worst came within 1 uA of the top. At ff_res_high the fold
  raised the feedforward, and the trim sat at its floor at maximum control on 6 seeds.
- The fold with RT and RTR halved and the amplifier's degeneration raised to 45 um to keep the
  loop gain: the margin fell by about 5 degrees, because RTR also sets the integrator's zero,
  and 45 um resistors do not fit the cell's resistor column.

Fix, kept:
- The fold. MRK's drain goes to MPK (40 um by 0.5 um), MPK2 mirrors it into MNK, and MNK2
  (16 um by 1 um) sinks it from the gate line, and by hand it stays saturated with the line down
  to about 0.2 V. At ss_res_low MRK's source now sits 35 mV under the core's X node, where it
  sat 91 mV under it.
- RT is 3.5 um long (4.5 kOhm at tt), so the trim reaches about 72 uA with the gate line at
  0.35 V. RTR stays at 7 um and MPT is halved to 14 uA, so the trim still starts near 28 uA at
  wake-up and the integrator keeps its zero.
- The keep-alive replica MRA is gone. With RT halved the floor rises, and the trim now carries
  the keep-alive share itself, which keeps it above the floor at ff_res_high.

On the same operating points the trim keeps at least 22 uA to its top over the 16 seeds at
ss_res_low, and at ff_res_high and minimum control the common mode stays within 29 mV of vb_cm on
every seed, with at least 2.8 uA left above the floor. The loop crosses over higher, 11.5 MHz at tt where it crossed at 3.5 MHz, with
17 dB of gain margin or more at the corners of the main and crossings configurations, on the
schematic. Both rows now stand in signoff/virbel_passives.toml over 16 seeds at ss_res_low.
