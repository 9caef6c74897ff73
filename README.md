# Virbel

Virbel is a double-balanced down-conversion mixer for the 2.4 GHz ISM band on SKY130, built as a
hard macro for a duty-cycled IoT receiver that shares its die and supply with a baseband
processor. It converts 2.44 GHz RF to a 50 MHz IF with an LO at 2.39 GHz. A current-bleeding stage
at the transconductor output sets the conversion gain from one analog control pin, and a power-down
pin switches every bias path off between bursts.

```
             vdd ──────────┬──────────────────┬─────────────────┐
                   PMOS sources + R_L    bleed pair drains   constant-gm bias ◄── pd
                   (virbel_load)                              (virbel_bias)
                     │ ifp ifn │◄── CMFB (virbel_cmfb)            │ vb_gm vb_lo vr vbn vbp vb_cm
 lop,lon ─ C, R ─► LO quad (virbel_quad)                          │
 (virbel_lo_in)          │ Y+ Y−                                  │
                 steering pair (virbel_bleed) ◄── translator (virbel_ctrl) ◄── vctrl
                         │ X+ X−
 rfp,rfn ─ Lg, C, R ─► transconductor (virbel_gm)
 (virbel_rf_in)          │ sources
                        Ls+ Ls− to vss
```

The transconductor is a pseudo-differential common-source pair with inductive degeneration, matched
to 50 ohm per side. At each drain a keep device passes part of the RF current to the quad and a bleed
device sends the rest to vdd. The translator moves the keep and bleed gates in opposite directions,
so the split follows vctrl while the supply current stays about the same. The quad commutates the
kept current into 330 ohm loads with PMOS sources in parallel. The PMOS gates come from a master
diode fed by a replica of the kept current, folded so that it works at the core's own levels,
and an integrating CMFB loop trims the keep-alive share and the rest, so the output common mode
holds from minimum to maximum control and wakes up with the bias.
A bank of three switched units of MOS capacitors in isolated p-wells between ifp and ifn
(virbel_ifbw) narrows the IF from about 300 MHz at code 00 to about 93 MHz at code 11 at tt, set by
the static pins bw1 and bw0 through a thermometer decoder. It loads mainly the differential mode,
so the common-mode loop, the wake-up and the supply rejection hold at every code.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| rfp, rfn | input | RF, differential, 50 ohm per side at 2.44 GHz |
| lop, lon | input | LO, differential, AC-coupled, -6 dBm available per side |
| ifp, ifn | output | IF, differential, common mode at 0.69 vdd, pulled to vss in power-down |
| vctrl | input | gain control, 0 V (minimum) to vdd (maximum), gate load only |
| pd | input | power-down, active high, CMOS levels |
| bw1, bw0 | input | IF bandwidth code, static CMOS levels, 00 the widest; must be driven, never left open |

## Results

The figures below were printed by `signoff run` in `.ci/run` on a clean clone of commit 0195521
(empty HOME, 8 cores). All eleven configurations ended in SIGNOFF PASS: signoff/virbel.toml
(every row of the specification and the project's own rows, four planted faults caught), the
seven leaves' own configurations, signoff/virbel_core.toml, signoff/virbel_passives.toml and
signoff/virbel_macro.toml. The datasheet (doc/datasheet.md) holds the same run's figures with
the model's beside them. Every one comes from transistors in ngspice, with every cell simulated
from the project's merged capacitance-only extraction of its own layout, and the wires between
the cells, the gate resistance and the bank's well junctions as loads in the wire file taken from
the drawn macro.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| conversion gain at maximum control | at least 8 dB | 15.20 dB | 15.48 dB | 15.11 dB | 12.22 dB | conv |
| gain-control range | at least 30 dB (40 dB stretch) | 73.8 dB | 72.3 dB | 47.0 dB | 69.3 dB | conv |
| monotonic (largest fall) | no fall over 0.05 dB | 1 (0 dB) | 1 (0 dB) | 1 (0 dB) | 1 (0 dB) | conv |
| gain at vctrl = 1.1 V | | -3.7 dB | -0.7 dB | 4.9 dB | -7.6 dB | conv |
| power at maximum control | at most 12 mW at tt | 8.14 mW | 5.28 mW | 8.08 mW | 11.89 mW | conv |
| wake-up to within 1 dB, vctrl 1.0 V, 1.2 V and vdd | at most 500 ns | 261 ns | 293 ns | 281 ns | 221 ns | wake |
| gain after wake-up | at least 8 dB | 15.17 dB | 15.44 dB | 15.06 dB | 12.22 dB | wake |
| supply rejection, worst of 16 seeds | at least 35 dB at tt | 56.9 dB | | | | psrr |
| power-down current | at most 2 uA at ff_hot | | | | 0.179 uA | pd |
| CMFB phase margin, worst end | at least 45 degrees | 53.9 | 55.5 | 55.4 | 54.5 | cmfb |
| CMFB crossover | (design target 3 MHz) | 11.5 MHz | 10.6 MHz | 5.0 MHz | 6.2 MHz | cmfb |
| bias start-up, lowest and highest ratio | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | 1.000 | startup |
| DSB noise figure, estimate | at most 12 dB (stretch) | 13.5 dB | 13.3 dB | 14.9 dB | 14.8 dB | noise |
| IIP3 at maximum control, model | at least -18 dBm | -2.8 dBm | -4.3 dBm | -3.0 dBm | -2.1 dBm | model |
| model gain error at maximum control | at most 1 dB | 0.01 dB | 0.15 dB | 0.12 dB | 0.10 dB | model |
| model gain at maximum control | at least 8 dB | 15.21 dB | 15.63 dB | 15.23 dB | 12.12 dB | model |
| IF bandwidth, code 00 | at least 200 MHz | 298 MHz | 248 MHz | 246 MHz | 389 MHz | ifbw |
| IF bandwidth, code 01 | 135 to 225 MHz | 166 MHz | 142.5 MHz | 142.3 MHz | 210 MHz | ifbw |
| IF bandwidth, code 10 | 97.5 to 162.5 MHz | 120 MHz | 104.0 MHz | 104.4 MHz | 151 MHz | ifbw |
| IF bandwidth, code 11 | 75 to 125 MHz | 92.6 MHz | 80.6 MHz | 81.2 MHz | 116.0 MHz | ifbw |
| bandwidth narrows at every code step | 1 | 1 | 1 | 1 | 1 | ifbw |
| gain at 50 MHz, code 11 | at least 8 dB | 14.23 dB | 14.26 dB | 13.92 dB | 11.59 dB | ifbw |
| wake-up to within 1 dB, code 11, vctrl 1.0 V, 1.2 V and vdd | at most 500 ns | 264 ns | 321 ns | 279 ns | 223 ns | wake |
| CMFB phase margin at code 11 | at least 45 degrees | 53.9 | 55.5 | 55.4 | 54.5 | cmfb |
| bank capacitance imbalance, worst code | at most 20 fF | 2.3 fF | 2.2 fF | 2.6 fF | 2.6 fF | bank |
| bank unit zero, lowest unit | at least 1 GHz | 1.90 GHz | 1.79 GHz | 1.41 GHz | 1.90 GHz | bank |
| bank share of code 11, code 01 | 0.4074 to 0.4326 | 0.420 | 0.430 | 0.432 | 0.409 | bank |
| bank share of code 11, code 10 | 0.6761 to 0.7179 | 0.697 | 0.703 | 0.704 | 0.692 | bank |

Lower control settings, on the steep part of the gain curve, wake more slowly, and these figures do not cover them.

The bandwidth is each code's -3 dB bandwidth, fitted to transient conversion at 50, 100, 200 and
300 MHz with one LO-path factor common to every code. Each code is centred in its window, with its
lowest and highest corner at equal ratios inside it, and keeps this much room at its edges:

| code | lowest corner | highest corner | room, low and high |
|---|---|---|---|
| 01 | 142.3 MHz | 210.0 MHz | 5.4 % and 6.7 % |
| 10 | 104.0 MHz | 151.0 MHz | 6.7 % and 7.0 % |
| 11 | 80.6 MHz | 116.0 MHz | 7.5 % and 7.2 % |

The bank's capacitors are nfet_01v8 devices in strong inversion in isolated p-wells, whose
capacitance moves by at most about 3 % over the corners, so each code spreads with the IF resistance.
Its differential capacitance is 0.25, 0.98, 1.62 and 2.32 pF at codes 00 to 11 at tt. The earlier
MIM bank spread by more than its windows allowed (doc/notes/ifbw-corner-spread.md).

Over 16 mismatch seeds at tt (same run):

| figure | limit | lowest | highest | sigma |
|---|---|---|---|---|
| conversion gain at maximum control | at least 8 dB | 14.71 dB | 15.31 dB | 0.15 dB |
| gain-control range | at least 30 dB | 61.4 dB | 79.3 dB | 5.5 dB |
| monotonic | 1 | 1 | 1 | |
| gain at vctrl = 1.1 V | | -6.5 dB | 0.1 dB | 1.6 dB |
| IF offset at maximum control | | -5.9 mV | 2.7 mV | 2.7 mV |
| CMFB phase margin, code 00 | at least 45 degrees | 50.2 | 56.3 | 1.6 |
| CMFB phase margin, code 11 | at least 45 degrees | 50.1 | 56.3 | 1.6 |
| supply rejection, code 00 | at least 35 dB | 56.9 dB | 80.8 dB | 7.2 dB |
| supply rejection, code 11 | at least 35 dB | 56.8 dB | 80.6 dB | 7.1 dB |
| bias start-up ratio | 0.9 to 1.1 | 1.000 | 1.000 | |

Against the run with only the core drawn (commit a4f7b03), the gain at maximum control rose by
0.35 dB at tt and the wake-up takes up to 321 ns where it took 239 ns. The CMFB margin is 54
degrees at tt and at least 50 degrees over the seeds, under its 60 degree budget but above the
45 degree row (design review, DM5). Its crossover is 5 to 11.5 MHz, with the keep replica folded
and the trim's range doubled (doc/notes/cmfb-keep-replica-headroom.md).

Every drawn cell passes DRC (zero errors in the kit's KLayout deck and in Magic's full rules),
LVS and the check of its extraction in its own configuration, with rows on that block alone:

| cell | size | own rows, tt / ss_cold / ff_hot |
|---|---|---|
| virbel_core | 31.05 x 44.55 um | gain at maximum control, the other cells as schematics, 15.02 / 15.55 / 11.65 dB (at least 8); planted layout fault |
| virbel_rf_in | 61.0 x 112.0 um | coupling capacitance 4.10 / 4.59 / 3.64 pF (3.55 to 4.70); balance 0 % |
| virbel_lo_in | 68.6 x 26.0 um | coupling capacitance 1.025 / 1.147 / 0.909 pF (0.89 to 1.17); balance 0 % |
| virbel_load | 39.5 x 49.1 um | differential resistance at 50 MHz, 629 / 688 / 561 ohm (538 to 790) |
| virbel_cmfb | 61.3 x 68.3 um | trim range with the PMOS gate line at 0.35 V, 72.4 / 69.0 / 70.7 uA (57.6 to 86.4) |
| virbel_bias | 72.7 x 86.7 um | start-up ratio after a supply ramp and a power-down release, 1.000 at each (0.9 to 1.1) |
| virbel_ctrl | 48.3 x 52.0 um | steering drive at vctrl = 0 and vdd, 0.325 and 0.317 / 0.244 and 0.264 / 0.404 and 0.346 V (0.19 to 0.48) |
| virbel_ifbw | 121.3 x 46.7 um | the bank's balance (2.3 / 2.2 / 2.6 fF), order, zero (1.90 / 1.79 / 1.90 GHz) and shares (0.420, 0.697 at tt) |

The assembled macro, virbel_macro, passes DRC, LVS, its extraction and the check of its LEF
abstract (signoff/virbel_macro.toml), and its planted strap fault is caught by LVS. It measures
254.0 um by 316.4 um (0.080 mm2), with ginp, ginn, ls_p and ls_n on the bottom edge, ifp, ifn,
lop and lon on the top edge, and vdd, vss, vctrl, pd, bw1 and bw0 on the left (doc/datasheet.md
gives each position). Its gain at maximum control, extracted flat with the inductor models outside
it, is 15.30 dB at tt, 15.57 dB at ss_cold and 12.34 dB at ff_hot. At the two passives crossings
kept as rows (signoff/virbel_passives.toml, on the drawn cells) the gain is 14.65 and 13.46 dB
and the CMFB margin 51.0 and 59.8 degrees, at ss_res_low and ff_res_high. Over 16 mismatch
seeds at ss_res_low the gain is 14.20 to 14.76 dB and the CMFB margin 46.7 to 53.4 degrees. The
other crossings are in doc/crossings.md (`make crossings` on commit 61bf358, with only documents
and the pending list changed in the tree), where every row is met and the lowest CMFB margin is
50.7 degrees, at ff_cold.

The noise figure is an estimate from `.noise` with the quad at its balanced operating point, since
ngspice has no periodic noise analysis, and it misses the 12 dB stretch row. The gap to the
model's figure is in the bench's approximations (doc/notes/model-noise-against-bench.md). The
model rows come from the model bench, which simulates the blocks at each corner and then runs the
whole circuit once at maximum control for the gain it is compared with. Its IIP3 comes from
two-tone runs of its blocks and is compared with the two-tone transient on the transistors at
codes 00 and 11 in doc/two_tone.md (`make two-tone`). The four planted circuit faults were caught
in the same run, each made in both the schematic and the layout: the CMFB amplifier's inputs
exchanged by cmfb_stability, the vb_gm replica drawn ten times wide by model_gain_max, the bank's
code pins the wrong way round by bank_order, and the bank's OR and AND exchanged by
bank_share_01. What is not met is listed in signoff/pending.

The signoff runs took 2021 s for signoff/virbel.toml (spec 1781 s, faults 239 s), 47 s for
signoff/virbel_core.toml, 60 s for signoff/virbel_macro.toml, 69 s for
signoff/virbel_passives.toml and 6 to 10 s for each leaf's own configuration, 2249 s in all.
That misses the 28 minutes (1680 s) that the project allows itself and the 30 minutes that CI
aims at, and it is listed in signoff/pending (doc/notes/signoff-time.md).

## Running it

The project needs ngspice, xschem, Magic, netgen, KLayout, the SKY130 kit under `PDK_ROOT`,
Python 3 and `signoff`, the sign-off command that judges the benches, the layout and the
extraction against the specification. Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list.

On a fresh machine, from the top of a clone:

```
python3 -m pip install -r requirements.txt && make test
make signoff
```

The first command installs the Python packages, netlists the schematics and runs the tests. The
second builds every layout, its extraction and the macro's LEF abstract (build/layout/virbel_macro.lef)
and runs `signoff run` on every configuration in signoff/, printing the wall time of each run. `.ci/run` does both, then prints the pending list.

| configuration | what it signs off |
|---|---|
| signoff/virbel.toml | every row of the specification at tt, ss_cold, ss_hot and ff_hot, with every cell simulated from its extraction, and 16 mismatch seeds at tt; the bandwidth bank's rows; four planted circuit faults |
| signoff/virbel_core.toml | DRC, LVS and extraction of the drawn core, its conversion gain with the other cells as schematics, and the planted layout fault |
| signoff/virbel_rf_in.toml, virbel_lo_in.toml, virbel_load.toml, virbel_cmfb.toml, virbel_bias.toml, virbel_ctrl.toml, virbel_ifbw.toml | DRC, LVS and extraction of each drawn leaf at tt, ss_cold and ff_hot, with rows on that block alone |
| signoff/virbel_passives.toml | gain and CMFB margin at the two passives crossings that needed a mend, and both over 16 mismatch seeds at ss_res_low, on the drawn cells |
| signoff/virbel_macro.toml | DRC, LVS, extraction and LEF abstract of the assembled macro, its conversion gain with the inductor models, and its planted strap fault |

Every configuration simulates each drawn cell from the project's own extraction, which `make pex`
writes to build/pex: Magic's netlist with the parallel fingers merged by `virbel.extraction` into
one device each, written as the schematic writes it (w summed, nf fingers, no m). The bank's
well junctions are left out of its extraction there, since the wire file carries them as the
kit's diodes. signoff matches each extraction against the schematic and holds it to Magic's
capacitance.

While designing, one bench at one corner is enough:

```
make
signoff sim signoff/virbel.toml conv --corner tt
```

`make crossings` runs the shortest benches at the crossings of the supply, temperature and
process ranges, outside CI, and writes doc/crossings.md. `make two-tone` runs the two-tone
bench on the transistors at tt, ss_cold, ss_hot and ff_hot, each at bandwidth codes 00 and 11,
two runs at a time and outside CI (about 15 minutes), and writes the IIP3 of every corner and code
to doc/two_tone.md.
`make records` runs the datasheet's records that CI leaves out (gain and input match at 2.40,
2.44 and 2.48 GHz and the wake-up at bandwidth code 11 at every corner, and the gain against IF
frequency at each code at tt), writes doc/records.md and draws doc/virbel_if_response.png.
`make plot` draws doc/virbel_core.png and doc/virbel_macro.png from the layouts with
`$PYTHON_EXE`, which must have the klayout module.

`make plots COMMIT=0195521` draws the datasheet's plots into doc/ from the records that
`signoff run signoff/virbel.toml` leaves in build/signoff/virbel/spec (another folder can be given
as `RECORDS`). They show the gain against control and the wake-up envelope at each corner, measured
by the same functions as the post scripts, and the model's gain over the transistors'. COMMIT must
be the commit of that run, because every plot names it. The model plot needs the model bench's
model_gain.csv at every corner. Without one the command stops with an error before it writes
any plot, and `PLOTS="gain wake"` leaves the model plot out.

## Layout of the repository

| folder | holds |
|---|---|
| xschem/ | leaf schematics, netlisted into build/xschem by `make` |
| spice/ | the hand-written levels (virbel, virbel_core, virbel_macro), inductor models and the wire loads taken from the drawn macro |
| layout/ | one Magic script per drawn cell, the one that assembles virbel_macro and writes its LEF abstract, the one that extracts a drawn cell for simulation, and the script that plots a layout |
| benches/ | one ngspice deck per bench, and the bench sources and loads |
| virbel/ | spectrum, envelope, sweep, intercept, loop-gain and noise measurements, the model, the post scripts and the datasheet plots |
| tests/ | pytest on signals of known answer; tests/cases holds inputs written here, tests/faults the planted faults |
| signoff/ | the configurations, the copied limits and the pending list |
| crossings/ | the crossing corners and the script that writes their record |
| two_tone/ | the two-tone configuration and the script that writes its record |
| records/ | the configuration of the band, IF response and code 11 wake-up records, and the script that writes them |
| doc/ | the design document, the design review, the crossings, two-tone and other records, and notes on design failures |
