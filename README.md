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
diode fed by replicas of the kept and keep-alive currents, and an integrating CMFB loop trims the
rest, so the output common mode holds from minimum to maximum control and wakes up with the bias.
A bank of three switched units of MOS capacitors in isolated p-wells between ifp and ifn
(virbel_ifbw) narrows the IF from about 340 MHz at code 00 to about 93 MHz at code 11 at tt, set by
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

The figures below were printed by `signoff run` in `.ci/run` on a clean clone of commit a4f7b03
(empty HOME, 8 cores). All three configurations ended in SIGNOFF PASS: signoff/virbel.toml (every
row of the specification and the project's own rows, four planted faults caught),
signoff/virbel_core.toml and signoff/virbel_passives.toml. The datasheet (doc/datasheet.md)
holds the same run's figures with the model's beside them. Every one comes from transistors in
ngspice, with the drawn core (transconductor, steering pair and quad) taken from the project's
merged capacitance-only extraction and the seven undrawn cells simulated from their schematics
with estimated wire loads, gate resistance and well junctions. signoff calls such a figure "met on
the schematic" because some cells are schematics. The range is the extracted core's.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| conversion gain at maximum control | at least 8 dB | 14.85 dB | 15.35 dB | 15.20 dB | 11.51 dB | conv |
| gain-control range | at least 30 dB (40 dB stretch) | 71.9 dB | 67.8 dB | 46.9 dB | 68.7 dB | conv |
| monotonic (largest fall) | no fall over 0.05 dB | 1 (0 dB) | 1 (0 dB) | 1 (0 dB) | 1 (0 dB) | conv |
| gain at vctrl = 1.1 V | | -4.3 dB | -1.2 dB | 4.8 dB | -8.2 dB | conv |
| power at maximum control | at most 12 mW at tt | 7.57 mW | 4.71 mW | 7.40 mW | 11.37 mW | conv |
| wake-up to within 1 dB | at most 500 ns | 220 ns | 213 ns | 239 ns | 211 ns | wake |
| gain after wake-up | at least 8 dB | 14.85 dB | 15.34 dB | 15.19 dB | 11.55 dB | wake |
| supply rejection, worst of 16 seeds | at least 35 dB at tt | 63.1 dB | | | | psrr |
| power-down current | at most 2 uA at ff_hot | | | | 0.179 uA | pd |
| CMFB phase margin, worst end | at least 45 degrees | 61.0 | 61.7 | 66.0 | 62.4 | cmfb |
| CMFB crossover, lowest end | (design target 3 MHz) | 3.5 MHz | 3.4 MHz | 2.4 MHz | 3.2 MHz | cmfb |
| bias start-up, lowest and highest ratio | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | 1.000 | startup |
| DSB noise figure, estimate | at most 12 dB (stretch) | 13.6 dB | 13.5 dB | 14.8 dB | 15.0 dB | noise |
| IIP3 at maximum control, model | at least -18 dBm | -3.6 dBm | -5.9 dBm | -3.5 dBm | -2.0 dBm | model |
| model gain error at maximum control | at most 1 dB | 0.01 dB | 0.18 dB | 0.11 dB | 0.09 dB | model |
| model gain at maximum control | at least 8 dB | 14.86 dB | 15.53 dB | 15.31 dB | 11.42 dB | model |
| IF bandwidth, code 00 | at least 200 MHz | 338 MHz | 281 MHz | 276 MHz | 439 MHz | ifbw |
| IF bandwidth, code 01 | 135 to 225 MHz | 169 MHz | 145 MHz | 144 MHz | 212 MHz | ifbw |
| IF bandwidth, code 10 | 97.5 to 162.5 MHz | 120 MHz | 104 MHz | 104 MHz | 151 MHz | ifbw |
| IF bandwidth, code 11 | 75 to 125 MHz | 92.7 MHz | 80.7 MHz | 80.9 MHz | 116.0 MHz | ifbw |
| bandwidth narrows at every code step | 1 | 1 | 1 | 1 | 1 | ifbw |
| gain at 50 MHz, code 11 | at least 8 dB | 13.86 dB | 14.09 dB | 13.96 dB | 10.87 dB | ifbw |
| wake-up to within 1 dB, code 11 | at most 500 ns | 220 ns | 205 ns | 237 ns | 211 ns | wake |
| CMFB phase margin at code 11 | at least 45 degrees | 61.0 | 61.7 | 65.9 | 62.3 | cmfb |
| bank capacitance imbalance, worst code | at most 20 fF | 0.12 fF | 0.004 fF | 0.36 fF | 0.45 fF | bank |
| bank unit zero, lowest unit | at least 1 GHz | 1.68 GHz | 1.60 GHz | 1.30 GHz | 1.60 GHz | bank |
| bank share of code 11, code 01 | 0.4045 to 0.4295 | 0.417 | 0.426 | 0.428 | 0.408 | bank |
| bank share of code 11, code 10 | 0.679 to 0.721 | 0.700 | 0.705 | 0.706 | 0.696 | bank |

The bandwidth is each code's -3 dB bandwidth, fitted to transient conversion at 50, 100, 200 and
300 MHz with one LO-path factor common to every code. Each code is centred on its window's
geometric mean over the corners and keeps this much room at its edges:

| code | lowest corner | highest corner | room, low and high |
|---|---|---|---|
| 01 | 144.3 MHz | 211.8 MHz | 6.9 % and 5.9 % |
| 10 | 104.3 MHz | 150.8 MHz | 7.0 % and 7.2 % |
| 11 | 80.7 MHz | 116.0 MHz | 7.6 % and 7.2 % |

The bank's capacitors are nfet_01v8 devices in strong inversion in isolated p-wells, whose
capacitance moves by at most about 3 % over the corners, so each code spreads with the IF resistance
(230 to 334 Ohm per side). The earlier MIM bank spread by more than its windows allowed
(doc/notes/ifbw-corner-spread.md).

Over 16 mismatch seeds at tt (same run):

| figure | limit | lowest | highest | sigma |
|---|---|---|---|---|
| conversion gain at maximum control | at least 8 dB | 14.44 dB | 15.03 dB | 0.19 dB |
| gain-control range | at least 30 dB | 62.2 dB | 84.8 dB | 6.4 dB |
| monotonic | 1 | 1 | 1 | |
| gain at vctrl = 1.1 V | | -6.1 dB | -2.6 dB | 1.0 dB |
| IF offset at maximum control | | -6.1 mV | 4.4 mV | 2.9 mV |
| CMFB phase margin, code 00 | at least 45 degrees | 58.1 | 64.9 | 1.8 |
| CMFB phase margin, code 11 | at least 45 degrees | 58.1 | 64.9 | 1.8 |
| supply rejection, code 00 | at least 35 dB | 63.1 dB | 83.5 dB | 5.9 dB |
| supply rejection, code 11 | at least 35 dB | 62.8 dB | 83.6 dB | 6.0 dB |
| bias start-up ratio | 0.9 to 1.1 | 1.000 | 1.000 | |

The seeds draw other numbers than in earlier runs, because the kit draws mismatch once per device
in netlist order and the bank now holds 40 MOS devices where it held 10.

The drawn core passes DRC (zero errors in the kit's KLayout deck and in Magic's full rules) and
LVS, and its planted layout fault is caught by LVS (signoff/virbel_core.toml). It measures
31.05 um by 44.55 um. Its gain at maximum control, with the other cells as schematics, is 14.85 dB
at tt. At the two passives crossings kept as rows (signoff/virbel_passives.toml) the gain is
13.88 and 13.72 dB and the CMFB margin 56.7 and 66.1 degrees. The other crossings are in
doc/crossings.md (`make crossings` on commit dd50595). There every code's bandwidth stays in its
window too, from 80.7 to 115.6 MHz at code 11 and 145.0 to 210.1 MHz at code 01.

The assembled macro, virbel_macro, passes DRC, LVS, its extraction and the check of its LEF
abstract (signoff/virbel_macro.toml), and its planted strap fault is caught by LVS. It measures
254.0 um by 316.4 um (0.080 mm2). Its gain at maximum control, extracted flat with the inductor
models outside it, is 15.30 dB at tt, 15.57 dB at ss_cold and 12.31 dB at ff_hot, and its
whole sign-off run took 54 s.

The noise figure is an estimate from `.noise` with the quad at its balanced operating point, since
ngspice has no periodic noise analysis, and it misses the 12 dB stretch row. The model, which
averages the quad's own noise over the LO period, reads 7.4, 6.9, 8.7 and 9.3 dB. The gap is in
the bench's approximations (doc/notes/model-noise-against-bench.md). The model rows come from the
model bench, which simulates the blocks at each corner and then runs the whole circuit once at
maximum control for the gain it is compared with. Its IIP3 comes from two-tone runs of its blocks
and is compared with the two-tone transient on the transistors at codes 00 and 11 in
doc/two_tone.md (`make two-tone`). The four planted circuit faults were caught in the same run:
the CMFB amplifier's inputs exchanged by cmfb_stability, the vb_gm replica drawn ten times wide
by model_gain_max, the bank's code pins labelled the wrong way round by bank_order, and the
bank's OR and AND exchanged by bank_share_01. What is not met is listed in signoff/pending.

The run took 1151 s for signoff/virbel.toml (spec 1031 s, faults 118 s), 19 s for
signoff/virbel_core.toml and 16 s for signoff/virbel_passives.toml, 1186 s in all against the 28
minutes (1680 s) that the project allows itself, and all of `.ci/run` took 1351 s (22.5 minutes)
on 8 cores (doc/notes/signoff-time.md).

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
| signoff/virbel_passives.toml | gain and CMFB margin at the two passives crossings that needed a mend, on the drawn cells |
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
two runs at a time and outside CI (about 9 minutes), and writes the IIP3 of every corner and code
to doc/two_tone.md.
`make records` runs the datasheet's records that CI leaves out (gain and input match at 2.40,
2.44 and 2.48 GHz and the wake-up at bandwidth code 11 at every corner, and the gain against IF
frequency at each code at tt), writes doc/records.md and draws doc/virbel_if_response.png.
`make plot` draws doc/virbel_core.png and doc/virbel_macro.png from the layouts with
`$PYTHON_EXE`, which must have the klayout module.

`make plots COMMIT=a4f7b03` draws the datasheet's plots into doc/ from the records that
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
