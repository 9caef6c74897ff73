# Common mode lost where the passives cross the devices

The first `make crossings` (on commit aff20f9, on the schematic core, record committed in 83963b6) found no
CMFB crossover at maximum control at two corners: ss 1.7 V -40 C with res and cap low (ss_res_low)
and ff 1.9 V 85 C with res and cap high (ff_res_high). The loop gain at 1 kHz was 0.016 and 0.65.
Every other row held at every crossing, and the gain stayed above 14 dB at both corners.

Cause: the trim ran out of range, so the loop lost its gain. We took the operating points at
vctrl = vdd from the decks of those cmfb runs, with the control block replaced by `op`:

| corner | ct minus vb_cm | trim |
|---|---|---|
| ss_res_low | -166 mV | at its top: vi at 1.678 V, 10 mV across MT |
| ff_res_high | +65 mV | at its floor: vi at 0.62 V, 2.4 uA, MB with 50 mV across it |

- At ss_res_low the low resistors raise every bias current, so the PMOS gates must go down to
  0.35 V. The keep replica (MRK) then has 50 mV across it and part of its current moves to the bleed
  replica, while the trim's source already sits at 0.34 V on RT. Neither can sink more, so the
  common mode falls.
- At ff_res_high the keep replica carries 11 % more than a 24th of the core's keep device (62.0
  against 56.0 uA), so the feedforward alone gives nearly the whole master current. The trim would
  have to go below its floor of 2.4 uA.

Extra cmfb runs with `--at` on the same circuit place the failure. Low passives with ss devices fail
at 1.7 V at both -40 and 85 C, and pass at 1.8 V (62.1 degrees) and 1.9 V. High passives with ff
devices pass at 1.9 V and -40 C (64.8 degrees), at 27 C and at 1.7 V.

Fix: the trim was widened in the same way as for mismatch (the note on the CMFB trim out of range
under mismatch, design review B7). The master PMOS is a load side / 20, so the trim carries about
28 uA at tt and maximum control, with room down to zero and up to about 70 uA. A narrower mend
made alongside on the schematic alone (MRA at 1.0 um, RT at 12.9 kohm, on commit a966a51, record
in d43d476) also held both corners, but it left the trim about 13 uA above its floor, less than
the 16-seed spread needs, so it was not kept.

With the kept mend, and the translator of the note on the gain law's floor, the passives rows
give 53.4 degrees at ss_res_low and 62.3 degrees at ff_res_high (`signoff run
signoff/virbel_passives.toml` in `.ci/run` on a clean clone of commit bc09e76). At ss_res_low the
PMOS gates sit at 0.35 V, the lowest the CMFB output reaches, and the lowest crossover is only
0.77 MHz, so this corner has the least room of all. Both corners are kept as rows in
signoff/virbel_passives.toml, and the whole crossings record is doc/crossings.md.
