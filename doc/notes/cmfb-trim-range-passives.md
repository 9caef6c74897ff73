# Common mode lost where the passives cross the devices

The first `make crossings` (on commit aff20f9, record committed in 83963b6) found no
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

Fix: a larger share of the master current goes through the trim, and the trim is stronger.
- MRA (the keep-alive replica) is 1.0 um wide instead of 1.9 um, so it takes 4.4 uA instead of
  9.3 uA at tt and maximum control.
- RT and RTR are 12 um long instead of 23 um (12.9 kohm against 24 kohm), so the trim carries
  13.1 uA at tt with 0.17 V on RT and still reaches its current when the PMOS gates are low.
- MPT is 9.8 um wide instead of 6.4 um, so the replica carries 12.1 uA and the trim still wakes
  up near its running value.

The same operating-point decks with the mended cell keep the trim in range at the four locked
corners and the four crossings, at both ends of the control range, with the common mode within
13 mV of vb_cm. The second `make crossings` (commit c87307b) met every row, with 58.1 to 65.1 degrees
of margin. The margin is set at minimum control and falls by 2.5 to 5 degrees, while the lowest
crossover, at maximum control, rises to 2.3 to 6.8 MHz.

Figures at the locked corners before (commit aff20f9) and after (commit a966a51), from
`signoff sim signoff/virbel.toml conv|wake|cmfb --corner CORNER` and
`signoff sim signoff/virbel_core.toml gain --corner CORNER --schematic`, each cell giving the
figure before and then after:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| conv gain at maximum control (dB) | 15.519, 15.517 | 16.152, 16.151 | 15.958, 15.955 | 12.444, 12.457 |
| conv gain-control range (dB) | 87.341, 87.339 | 82.818, 82.817 | 61.435, 61.431 | 80.341, 80.207 |
| conv monotonic | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| conv power (mW) | 7.7867, 7.7972 | 4.8245, 4.8315 | 7.5496, 7.5596 | 11.711, 11.73 |
| wake-up (ns) | 205, 201 | 194, 194 | 177, 174 | 181, 171 |
| gain after wake-up (dB) | 15.512, 15.512 | 16.149, 16.146 | 15.954, 15.945 | 12.484, 12.481 |
| CMFB phase margin (degrees) | 65.312, 61.968 | 65.949, 63.404 | 67.404, 64.69 | 67.376, 62.383 |
| CMFB crossover (MHz) | 2.9229, 4.0361 | 3.1706, 4.2517 | 2.0237, 2.9119 | 2.0495, 3.3471 |
| core gain (dB) | 15.519, 15.517 | 16.152, 16.151 | | 12.444, 12.457 |

Every row of those runs is met before and after. The core configuration has no ss_hot corner.
