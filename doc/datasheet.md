# Virbel datasheet

Virbel is a double-balanced active down-conversion mixer for the 2.4 GHz ISM band on SKY130, built
as a hard macro for a duty-cycled IoT receiver that shares its die and supply with a baseband
processor. It converts RF at 2.44 GHz to a 50 MHz IF with the LO at 2.39 GHz. One analog pin,
vctrl, sets the conversion gain over about 70 dB by steering part of the RF current away from the
quad, and a power-down pin switches every bias path off between bursts. Two static pins, bw1 and
bw0, narrow the IF bandwidth from about 450 MHz to about 90 MHz at tt.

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

The transconductor, the steering pair and the quad are drawn as one layout, virbel_core
(31.05 um by 44.55 um). The inductors Lg and Ls are lumped models with Q = 10 at 2.44 GHz and sit
outside the core. The other cells are schematics with estimated wire loads, and the gate
resistance of M1, M2 and the quad is an estimate in series with the core's gates.

![Core layout](virbel_core.png)

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| rfp, rfn | input | RF, differential, 100 ohm differential at 2.44 GHz |
| lop, lon | input | LO, differential, AC-coupled, -6 dBm available per side from 50 ohm |
| ifp, ifn | output | IF, differential, common mode at 0.69 vdd, pulled to vss in power-down |
| vctrl | input | gain control, 0 V (minimum gain) to vdd (maximum gain), gate load only |
| pd | input | power-down, active high, CMOS levels |
| bw1, bw0 | input | IF bandwidth code, static CMOS levels, 00 the widest; must be driven, never left open |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| RF | 2.44 GHz from a 100 ohm differential source |
| LO | 2.39 GHz, 0.317 V peak emf per side behind 50 ohm (-6 dBm available per side) |
| IF load | 10 kohm differential, 1 pF from each output to vss |

Four corners are signed off: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, high res and cap), ss_hot
(1.7 V, 85 C, high res and cap) and ff_hot (1.9 V, 85 C, low res and cap). The gain is the
differential IF amplitude at 50 MHz over the differential RF amplitude at the pins. Input powers
are the available power of the 100 ohm source. Every figure is untrimmed.

## Results

Every figure below was printed by `signoff run signoff/virbel.toml` in `.ci/run` on a clean clone of commit c372eb6 (empty HOME, 8 cores), except where a section names another run. That run ended in SIGNOFF OPEN, with only the three bandwidth rows of codes 01, 10 and 11 missed (see IF bandwidth), and signoff/virbel_core.toml (DRC, LVS and extraction of the core) and signoff/virbel_passives.toml ended in SIGNOFF PASS.

In the source column, "extracted" means a transistor simulation with virbel_core taken from its
merged capacitance-only extraction and the seven undrawn cells from their schematics with wire loads.
"Model" means the Python model with its parameters from block simulations of the same netlists at
the same corner. Every figure is at bandwidth code 00 unless it says otherwise.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| conversion gain at maximum control | at least 8 dB | 14.84 dB | 15.34 dB | 15.20 dB | 11.50 dB | extracted (conv) |
| gain-control range | at least 30 dB (40 dB stretch) | 71.9 dB | 67.7 dB | 46.9 dB | 68.7 dB | extracted (conv) |
| monotonic, largest fall | no fall over 0.05 dB | 0 dB | 0 dB | 0 dB | 0 dB | extracted (conv) |
| gain at vctrl = 1.1 V | | -4.3 dB | -1.2 dB | 4.8 dB | -8.2 dB | extracted (conv) |
| input match at 2.44 GHz, maximum control | | -30.7 dB | -19.0 dB | -22.3 dB | -17.2 dB | extracted, AC (model bench) |
| power at maximum control | at most 12 mW at tt | 7.57 mW | 4.71 mW | 7.40 mW | 11.37 mW | extracted (conv) |
| wake-up to within 1 dB | at most 500 ns | 198 ns | 227 ns | 238 ns | 179 ns | extracted (wake) |
| gain after wake-up | at least 8 dB | 14.83 dB | 15.34 dB | 15.19 dB | 11.52 dB | extracted (wake) |
| power-down current | at most 2 uA at ff_hot | | | | 0.147 uA | extracted (pd) |
| CMFB phase margin, worst end | at least 45 degrees | 58.6 | 60.3 | 64.2 | 58.9 | extracted (cmfb) |
| CMFB crossover, lowest end | | 4.3 MHz | 4.1 MHz | 3.0 MHz | 4.0 MHz | extracted (cmfb) |
| bias start-up, worst ratio | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | 1.000 | extracted (startup) |
| DSB noise figure, estimate | at most 12 dB (stretch) | 13.6 dB | 13.5 dB | 14.8 dB | 15.0 dB | extracted (noise) |
| model gain at maximum control | at least 8 dB | 14.85 dB | 15.53 dB | 15.32 dB | 11.40 dB | model |
| model gain error | at most 1 dB | 0.01 dB | 0.18 dB | 0.11 dB | 0.10 dB | model against extracted |
| model range | | 71.6 dB | 67.2 dB | 50.0 dB | 71.4 dB | model |
| IIP3 at maximum control | at least -18 dBm | -3.6 dBm | -6.0 dBm | -3.5 dBm | -2.1 dBm | model |
| input 1 dB compression | | -13.0 dBm | -15.0 dBm | -13.1 dBm | -11.6 dBm | model (third-order term) |
| DSB noise figure | | 7.4 dB | 6.9 dB | 8.7 dB | 9.3 dB | model |
| supply to IF common mode at 10 MHz | | +9.1 dB | +12.5 dB | +13.5 dB | +7.5 dB | model (load) |
| supply rejection with a 1% load imbalance | | 30.9 dB | 27.5 dB | 26.5 dB | 32.5 dB | model (load) |

Over 16 mismatch seeds at tt (same run, extracted):

| figure | limit | lowest | highest | sigma |
|---|---|---|---|---|
| conversion gain at maximum control | at least 8 dB | 14.07 dB | 14.97 dB | 0.23 dB |
| gain-control range | at least 30 dB | 56.5 dB | 78.1 dB | 6.4 dB |
| monotonic | 1 | 1 | 1 | |
| gain at vctrl = 1.1 V | | -7.1 dB | -1.0 dB | 1.7 dB |
| IF DC offset at maximum control | | -4.1 mV | +6.7 mV | 2.7 mV |
| power at maximum control | | 5.88 mW | 9.69 mW | 0.95 mW |
| supply rejection, 10 MHz ripple, code 00 | at least 35 dB | 60.0 dB | 86.6 dB | 7.6 dB |
| supply rejection, 10 MHz ripple, code 11 | at least 35 dB | 63.8 dB | 86.7 dB | 7.8 dB |
| CMFB phase margin | at least 45 degrees | 55.8 | 60.7 | 1.5 |
| bias start-up ratio | 0.9 to 1.1 | 1.000 | 1.000 | |

These seeds draw other numbers than those of the finger-by-finger core, since the core now
makes 11 mismatch draws where it made 140 and every device after it in the netlist gets another
draw. One seed whose LO bias (vb_lo) sits 90 mV low sets the lowest gain and range. Over 48 seeds
the bias nodes spread alike on both netlists (vb_lo 53.7 against 47.3 mV sigma), so the wider
spreads here are the sample, not the merge.

Without mismatch the IF offset is under 0.1 mV at every corner, so the spread above is set by
the seeds. The supply rejection is judged only on the seeds, since at nominal devices the
differential output carries no ripple. The model's figure for a 1% imbalance shows why the
rejection depends on matching: the common-mode ripple at the IF is larger than the ripple on vdd,
because the PMOS sources' gates are held by the CMFB, whose crossover lies below 10 MHz.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise bench takes
the RF stage's noise at the RF and image frequencies into the quad sources, translates it by the
conversion gain of a transient with the LO running, and adds the quad, load and CMFB noise at the
IF with the quad at its balanced operating point. It misses the 12 dB stretch row at every corner,
and that row stays unmet in signoff/pending. The model reads about 6 dB lower. It averages the
quad's own noise over the LO period, where the bench counts the balanced quad all the time, and
the bench divides its IF-side noise by a source path 3.6 dB below the conversion gain
(doc/notes/model-noise-against-bench.md). Both include the estimated gate resistance.

## IF bandwidth

The bank's codes at maximum control, from the ifbw bench of the same run. The bandwidth is the
first-order pole that turns each code's fall from a 50 to a 150 MHz IF (RF held at 2.44 GHz, LO
moved) into a -3 dB frequency, after dividing by code 00's fall; code 00 is read from its own.
The model's figure comes from the load and bank's IF impedance with the quad's weighted
admittance (model bench, same run).

| code | figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| 00 | bandwidth | at least 200 MHz | 446 MHz | 382 MHz | 383 MHz | 578 MHz |
| 00 | bandwidth, model | | 467 MHz | 399 MHz | 400 MHz | 600 MHz |
| 00 | gain at 50 MHz | | 14.84 dB | 15.34 dB | 15.20 dB | 11.50 dB |
| 01 | bandwidth | 135 to 225 MHz | 173 MHz | 141 MHz | 141 MHz | **230 MHz** |
| 01 | bandwidth, model | | 175 MHz | 141 MHz | 142 MHz | 234 MHz |
| 01 | gain at 50 MHz | | 14.48 dB | 14.77 dB | 14.63 dB | 11.34 dB |
| 10 | bandwidth | 97.5 to 162.5 MHz | 129 MHz | 105 MHz | 105 MHz | **173 MHz** |
| 10 | bandwidth, model | | 130 MHz | 105 MHz | 106 MHz | 176 MHz |
| 10 | gain at 50 MHz | | 14.19 dB | 14.32 dB | 14.19 dB | 11.18 dB |
| 11 | bandwidth | 75 to 125 MHz | 86 MHz | **71 MHz** | **71 MHz** | 116 MHz |
| 11 | bandwidth, model | | 87 MHz | 70 MHz | 71 MHz | 118 MHz |
| 11 | gain at 50 MHz | at least 8 dB | 13.47 dB | 13.27 dB | 13.15 dB | 10.78 dB |

Figures in bold miss their row. Each code's bandwidth moves by a factor of about 1.65 between the
slow corners and ff_hot, because the IF resistance (329 to 223 Ohm per side, the quad's output
conductance included) and the MIM (plus 12.5 and minus 11.8 %) both move, and two units cannot
centre three codes in windows of plus and minus 25 %. The order of the codes holds at every
corner and at every crossing (doc/crossings.md). The bank's capacitance across the IF is 1.19,
1.78 and 2.95 pF at tt for codes 01, 10 and 11, ifp and ifn see capacitances within 4.3 fF of each
other at every code and corner, and each unit's zero stays above 1.59 GHz (bank bench). At code
11 the CMFB margin is 58.4 to 64.0 degrees and the supply rejection 63.8 dB at its worst seed, so
the bank leaves the common mode as it was. The power-down current at ff_hot rose from 0.083 to
0.147 uA when the bank was added. Its buffers and switches are the only new devices on the
supply, but their share was not measured apart.

![Gain against IF](virbel_if_response.png)

The gain against IF frequency at tt comes from `make records` on commit 8d4ae5a, whose circuit is
that of the run above, with only documents changed in the tree (doc/records.md):

| IF | code 00 | code 01 | code 10 | code 11 |
|---|---|---|---|---|
| 20 MHz | 14.88 dB | 14.85 dB | 14.80 dB | 14.68 dB |
| 50 MHz | 14.84 dB | 14.48 dB | 14.19 dB | 13.47 dB |
| 100 MHz | 14.68 dB | 13.36 dB | 12.52 dB | 10.76 dB |
| 150 MHz | 14.43 dB | 11.98 dB | 10.67 dB | 8.28 dB |
| 200 MHz | 14.10 dB | 10.58 dB | 8.96 dB | 6.22 dB |
| 300 MHz | 13.27 dB | 8.08 dB | 6.13 dB | 3.08 dB |

The same record gives the wake-up at code 11 (191, 230, 237 and 178 ns at tt, ss_cold, ss_hot and
ff_hot, each within the 500 ns of the wakeup row) and the gain after it (13.46, 13.24, 13.11 and
10.80 dB).

## Across the band

Gain at maximum control and input match at three RF frequencies with the LO 50 MHz below, code
00, from `make records` on commit 8d4ae5a (doc/records.md). S11 is taken from an AC run of the
differential input impedance against 100 ohm with the quad balanced.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain at 2.40 GHz | 14.92 dB | 15.61 dB | 15.43 dB | 11.46 dB |
| gain at 2.44 GHz | 14.84 dB | 15.34 dB | 15.20 dB | 11.50 dB |
| gain at 2.48 GHz | 14.70 dB | 15.02 dB | 14.92 dB | 11.50 dB |
| S11 at 2.40 GHz | -23.9 dB | -20.9 dB | -26.0 dB | -15.1 dB |
| S11 at 2.44 GHz | -32.1 dB | -18.6 dB | -21.7 dB | -17.2 dB |
| S11 at 2.48 GHz | -37.5 dB | -16.4 dB | -18.6 dB | -19.8 dB |

## Linearity

The IIP3 row of the specification is judged on the model. The two-tone transient on the
transistors (`make two-tone` on commit 8d4ae5a, whose circuit is that of c372eb6, with only
documents changed in the tree, doc/two_tone.md) is too long for CI and is run outside it.

| figure | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|
| IIP3, two tones at 2.44 and 2.45 GHz | -3.79 dBm | -5.89 dBm | -3.77 dBm | -4.28 dBm | transistors, extracted |
| IIP3 | -3.61 dBm | -5.96 dBm | -3.53 dBm | -2.06 dBm | model |
| IIP3 of the conversion alone | -3.46 dBm | -5.91 dBm | -3.22 dBm | -1.87 dBm | model |
| IIP3 of the load alone | +10.5 dBm | +13.2 dBm | +7.9 dBm | +10.7 dBm | model |
| input 1 dB compression | -13.0 dBm | -15.0 dBm | -13.1 dBm | -11.6 dBm | model, set by the third-order term |

The conversion (front end, steering pair and quad, with the IF common mode on the load) sets the
IIP3 at every corner. The model agrees with the transistors within 0.25 dB at tt, ss_cold and
ss_hot and is 2.2 dB optimistic at ff_hot, where the IF swing acting on the quad, which the model
leaves out, matters most (doc/notes/model-iip3-if-interaction.md). Both clear the -18 dBm limit by
more than 12 dB.

## Curves

![Gain against control](virbel_gain.png)

![Wake-up envelope](virbel_wake.png)

![Model gain over the transistors' gain](virbel_model.png)

The three plots were made by `python3 -m virbel.plots --commit c372eb6` (the command behind
`make plots`) from the records of the run named above. The wake-up
figure is the worst of vctrl = 1.0 V, 1.2 V and vdd, which is why the plot shows each of them.

## Power-down

With pd high, RF and LO idle and vctrl at 0 or vdd, the supply current at ff_hot (1.9 V, 85 C)
is 0.147 uA (pd bench, extracted, code 00). Every static path is switched off, and the start-up circuit
draws nothing in power-down. The IF outputs are pulled to vss.
