# Virbel datasheet

Virbel is a double-balanced active down-conversion mixer for the 2.4 GHz ISM band on SKY130, built
as a hard macro for a duty-cycled IoT receiver that shares its die and supply with a baseband
processor. It converts RF at 2.44 GHz to a 50 MHz IF with the LO at 2.39 GHz. One analog pin,
vctrl, sets the conversion gain over about 70 dB by steering part of the RF current away from the
quad, and a power-down pin switches every bias path off between bursts. Two static pins, bw1 and
bw0, narrow the IF bandwidth from about 340 MHz to about 93 MHz at tt.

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

Every figure below was printed by `signoff run signoff/virbel.toml` in `.ci/run` on a clean clone of commit a4f7b03 (empty HOME, 8 cores), except where a section names another run. That run and signoff/virbel_core.toml (DRC, LVS and extraction of the core) and signoff/virbel_passives.toml all ended in SIGNOFF PASS.

In the source column, "extracted" means a transistor simulation with virbel_core taken from its
merged capacitance-only extraction and the seven undrawn cells from their schematics with wire loads.
"Model" means the Python model with its parameters from block simulations of the same netlists at
the same corner. Every figure is at bandwidth code 00 unless it says otherwise.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| conversion gain at maximum control | at least 8 dB | 14.85 dB | 15.35 dB | 15.20 dB | 11.51 dB | extracted (conv) |
| gain-control range | at least 30 dB (40 dB stretch) | 71.9 dB | 67.8 dB | 46.9 dB | 68.7 dB | extracted (conv) |
| monotonic, largest fall | no fall over 0.05 dB | 0 dB | 0 dB | 0 dB | 0 dB | extracted (conv) |
| gain at vctrl = 1.1 V | | -4.3 dB | -1.2 dB | 4.8 dB | -8.2 dB | extracted (conv) |
| input match at 2.44 GHz, maximum control | | -30.7 dB | -19.0 dB | -22.3 dB | -17.2 dB | extracted, AC (model bench) |
| power at maximum control | at most 12 mW at tt | 7.57 mW | 4.71 mW | 7.40 mW | 11.37 mW | extracted (conv) |
| wake-up to within 1 dB | at most 500 ns | 220 ns | 213 ns | 239 ns | 211 ns | extracted (wake) |
| gain after wake-up | at least 8 dB | 14.85 dB | 15.34 dB | 15.19 dB | 11.55 dB | extracted (wake) |
| power-down current | at most 2 uA at ff_hot | | | | 0.179 uA | extracted (pd) |
| CMFB phase margin, worst end | at least 45 degrees | 61.0 | 61.7 | 66.0 | 62.4 | extracted (cmfb) |
| CMFB crossover, lowest end | | 3.5 MHz | 3.4 MHz | 2.4 MHz | 3.2 MHz | extracted (cmfb) |
| bias start-up, worst ratio | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | 1.000 | extracted (startup) |
| DSB noise figure, estimate | at most 12 dB (stretch) | 13.6 dB | 13.5 dB | 14.8 dB | 15.0 dB | extracted (noise) |
| model gain at maximum control | at least 8 dB | 14.86 dB | 15.53 dB | 15.31 dB | 11.42 dB | model |
| model gain error | at most 1 dB | 0.01 dB | 0.18 dB | 0.11 dB | 0.09 dB | model against extracted |
| model range | | 71.6 dB | 67.2 dB | 50.0 dB | 71.4 dB | model |
| IIP3 at maximum control | at least -18 dBm | -3.6 dBm | -5.9 dBm | -3.5 dBm | -2.0 dBm | model |
| input 1 dB compression | | -13.0 dBm | -15.0 dBm | -13.1 dBm | -11.6 dBm | model (third-order term) |
| DSB noise figure | | 7.4 dB | 6.9 dB | 8.7 dB | 9.3 dB | model |
| supply to IF common mode at 10 MHz | | +9.3 dB | +12.5 dB | +13.6 dB | +7.7 dB | model (load) |
| supply rejection with 1% of the IF common-mode ripple turned differential | | 30.7 dB | 27.5 dB | 26.4 dB | 32.3 dB | model (load) |

Over 16 mismatch seeds at tt (same run, extracted):

| figure | limit | lowest | highest | sigma |
|---|---|---|---|---|
| conversion gain at maximum control | at least 8 dB | 14.44 dB | 15.03 dB | 0.19 dB |
| gain-control range | at least 30 dB | 62.2 dB | 84.8 dB | 6.4 dB |
| monotonic | 1 | 1 | 1 | |
| gain at vctrl = 1.1 V | | -6.1 dB | -2.6 dB | 1.0 dB |
| IF DC offset at maximum control | | -6.1 mV | +4.4 mV | 2.9 mV |
| power at maximum control | | 6.38 mW | 9.57 mW | 0.82 mW |
| supply rejection, 10 MHz ripple, code 00 | at least 35 dB | 63.1 dB | 83.5 dB | 5.9 dB |
| supply rejection, 10 MHz ripple, code 11 | at least 35 dB | 62.8 dB | 83.6 dB | 6.0 dB |
| CMFB phase margin, code 00 | at least 45 degrees | 58.1 | 64.9 | 1.8 |
| CMFB phase margin, code 11 | at least 45 degrees | 58.1 | 64.9 | 1.8 |
| bias start-up ratio | 0.9 to 1.1 | 1.000 | 1.000 | |

The seeds draw other numbers than in earlier runs, because the kit draws mismatch once per device
in netlist order and the bandwidth bank now holds 40 MOS devices where it held 10.

Without mismatch the IF offset is under 0.1 mV at every corner, so the spread above is set by
the seeds. The supply rejection is judged only on the seeds, since at nominal devices the
differential output carries no ripple. The common-mode ripple at the IF is larger than the ripple
on vdd, because the PMOS sources' gates are held by the CMFB, whose crossover lies below 10 MHz,
and the model's row takes 1% of that ripple as differential. What turns it differential on the
transistors is an imbalance of the PMOS sources, not of the resistors: R_L carries no
common-mode current. The psrr bench at tt without mismatch, rerun on copies of the load netlist
(`signoff sim signoff/virbel.toml psrr --corner tt --samples 0` on a4f7b03, its deck then rerun
with the patched load), gives:

| load | supply rejection at tt |
|---|---|
| as designed | 86.8 dB |
| RLN, the resistor half on ifn, 1% longer | 86.7 dB |
| MPN, the PMOS source of ifn, 1% wider | 59.5 dB |

A 1% imbalance of the sources leaves 29 dB more than the model's row, whose 1% applies to the
whole common-mode ripple.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise bench takes
the RF stage's noise at the RF and image frequencies into the quad sources, translates it by the
conversion gain of a transient with the LO running, and adds the quad, load and CMFB noise at the
IF with the quad at its balanced operating point. It misses the 12 dB stretch row at every corner,
and that row stays unmet in signoff/pending. The model reads about 6 dB lower. It averages the
quad's own noise over the LO period, where the bench counts the balanced quad all the time, and
the bench divides its IF-side noise by a source path 3.6 dB below the conversion gain
(doc/notes/model-noise-against-bench.md). Both include the estimated gate resistance.

## IF bandwidth

The bank's codes at maximum control, from the ifbw and bank benches of the same run. The bandwidth
is each code's -3 dB frequency, code 00's own pole included. Each code runs by transient
conversion at a 50, 100, 200 and 300 MHz IF with the RF held at 2.44 GHz and the LO moved, and
one fit of all codes gives each code a level and a first-order pole, with one LO-path factor per
IF common to every code (the fit leaves 0.0007 to 0.003 dB rms). The model's figure comes from
the load and bank's IF impedance with the quad's weighted admittance, fitted the same way (model
bench, same run). The capacitance is the bank's across the IF at 50 MHz.

| code | figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| 00 | bandwidth | at least 200 MHz | 338 MHz | 281 MHz | 276 MHz | 439 MHz |
| 00 | bandwidth, model | | 351 MHz | 291 MHz | 286 MHz | 459 MHz |
| 00 | capacitance across the IF | | 0.18 pF | 0.21 pF | 0.22 pF | 0.15 pF |
| 00 | gain at 50 MHz | | 14.85 dB | 15.35 dB | 15.20 dB | 11.51 dB |
| 01 | bandwidth | 135 to 225 MHz | 169 MHz | 145 MHz | 144 MHz | 212 MHz |
| 01 | bandwidth, model | | 173 MHz | 148 MHz | 147 MHz | 218 MHz |
| 01 | capacitance across the IF | | 0.97 pF | 0.98 pF | 0.99 pF | 0.96 pF |
| 01 | gain at 50 MHz | | 14.59 dB | 15.00 dB | 14.86 dB | 11.36 dB |
| 10 | bandwidth | 97.5 to 162.5 MHz | 120 MHz | 104 MHz | 104 MHz | 151 MHz |
| 10 | bandwidth, model | | 123 MHz | 106 MHz | 106 MHz | 155 MHz |
| 10 | capacitance across the IF | | 1.64 pF | 1.63 pF | 1.63 pF | 1.63 pF |
| 10 | gain at 50 MHz | | 14.27 dB | 14.60 dB | 14.46 dB | 11.15 dB |
| 11 | bandwidth | 75 to 125 MHz | 92.7 MHz | 80.7 MHz | 80.9 MHz | 116.0 MHz |
| 11 | bandwidth, model | | 94.2 MHz | 81.7 MHz | 82.0 MHz | 118.6 MHz |
| 11 | capacitance across the IF | | 2.34 pF | 2.31 pF | 2.31 pF | 2.34 pF |
| 11 | gain at 50 MHz | at least 8 dB | 13.86 dB | 14.09 dB | 13.96 dB | 10.87 dB |

Each code moves by 1.44 to 1.47 between the slow corners and ff_hot, which is the IF
resistance's own spread (334 to 230 Ohm per side, the quad's output conductance included), since
the bank's MOS capacitors move by at most about 3 %. Each code is centred on its window's
geometric mean and keeps this much room:

| code | lowest corner | highest corner | room, low and high |
|---|---|---|---|
| 01 | 144.3 MHz | 211.8 MHz | 6.9 % and 5.9 % |
| 10 | 104.3 MHz | 150.8 MHz | 7.0 % and 7.2 % |
| 11 | 80.7 MHz | 116.0 MHz | 7.6 % and 7.2 % |

The order of the codes holds at every corner, and codes 01 and 10 hold 0.408 to 0.428 and 0.696
to 0.706 of code 11's capacitance, within 3 % of their design shares (0.417 and 0.700). ifp and
ifn see capacitances within 0.45 fF of each other at every code and corner, and each unit's zero,
read from the admittance it adds at its own code, stays above 1.30 GHz (bank bench). The bank
loads the common mode by about 0.33 pF per side, its well junctions, and with it the CMFB margin
is 61.0 to 65.9 degrees at code 11 and the supply rejection 62.8 dB at its worst seed. The
bank's capacitance depends on bias, and at code 11 the two-tone intercept is within a few tenths
of a dB of code 00's (Linearity). The power-down current at ff_hot is 0.179 uA, against 0.147 uA
with the MIM bank, from the bank's 40 devices and their well junctions.

![Gain against IF](virbel_if_response.png)

The gain against IF frequency at tt comes from `make records` on commit a4f7b03, with only
documents changed in the tree (doc/records.md). Each curve's mark is where it falls 3 dB below its
gain at 20 MHz (172, 123 and 97 MHz for codes 01, 10 and 11). They sit 2 to 5 % above the fitted
bandwidths, since the 20 MHz point is already up to 0.2 dB down on each code's pole and the LO
path's gain rises by about 0.1 dB up to 300 MHz, which the fit takes out. Read that way, each
curve agrees with its fitted pole.

| IF | code 00 | code 01 | code 10 | code 11 |
|---|---|---|---|---|
| 20 MHz | 14.93 dB | 14.89 dB | 14.83 dB | 14.76 dB |
| 50 MHz | 14.85 dB | 14.59 dB | 14.27 dB | 13.86 dB |
| 100 MHz | 14.61 dB | 13.68 dB | 12.71 dB | 11.64 dB |
| 150 MHz | 14.22 dB | 12.49 dB | 10.95 dB | 9.44 dB |
| 200 MHz | 13.74 dB | 11.24 dB | 9.30 dB | 7.53 dB |
| 250 MHz | 13.18 dB | 10.04 dB | 7.84 dB | 5.92 dB |
| 300 MHz | 12.59 dB | 8.93 dB | 6.55 dB | 4.54 dB |

The same record gives the wake-up at code 11 (220, 205, 237 and 211 ns at tt, ss_cold, ss_hot and
ff_hot, each within the 500 ns of the wakeup row) and the gain after it (13.86, 14.08, 13.97 and
10.90 dB). When the IF rises on wake-up, the bank's inner nodes are pumped up with it and the
capacitors start partly out of inversion. Their diode holds clamp the nodes within the rise, and
at code 11 the gain 700 ns after pd falls is within 0.04 dB of its final value at every corner
(wake benches of the signoff run on a4f7b03).

## Across the band

Gain at maximum control and input match at three RF frequencies with the LO 50 MHz below, code
00, from `make records` on commit a4f7b03 (doc/records.md). S11 is taken from an AC run of the
differential input impedance against 100 ohm with the quad balanced.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain at 2.40 GHz | 14.94 dB | 15.61 dB | 15.43 dB | 11.47 dB |
| gain at 2.44 GHz | 14.85 dB | 15.34 dB | 15.20 dB | 11.51 dB |
| gain at 2.48 GHz | 14.72 dB | 15.02 dB | 14.92 dB | 11.51 dB |
| S11 at 2.40 GHz | -23.9 dB | -20.9 dB | -26.0 dB | -15.1 dB |
| S11 at 2.44 GHz | -32.1 dB | -18.6 dB | -21.7 dB | -17.2 dB |
| S11 at 2.48 GHz | -37.5 dB | -16.4 dB | -18.6 dB | -19.8 dB |

## Linearity

The IIP3 row of the specification is judged on the model. The two-tone transient on the
transistors (`make two-tone` on commit a4f7b03, with only documents changed in the tree,
doc/two_tone.md) is too long for CI and is run outside it, at codes 00 and 11.

| figure | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|
| IIP3, two tones at 2.44 and 2.45 GHz, code 00 | -3.83 dBm | -5.62 dBm | -3.83 dBm | -4.26 dBm | transistors, extracted |
| IIP3, two tones at 2.44 and 2.45 GHz, code 11 | -3.54 dBm | -5.36 dBm | -3.46 dBm | -4.11 dBm | transistors, extracted |
| IIP3 | -3.63 dBm | -5.94 dBm | -3.53 dBm | -2.04 dBm | model |
| IIP3 of the conversion alone | -3.48 dBm | -5.89 dBm | -3.22 dBm | -1.84 dBm | model |
| IIP3 of the load alone | +10.6 dBm | +13.2 dBm | +7.9 dBm | +10.8 dBm | model |
| input 1 dB compression | -13.0 dBm | -15.0 dBm | -13.1 dBm | -11.6 dBm | model, set by the third-order term |

The conversion (front end, steering pair and quad, with the IF common mode on the load) sets the
IIP3 at every corner. The model agrees with the transistors at code 00 within 0.35 dB at tt,
ss_cold and ss_hot and is 2.2 dB optimistic at ff_hot, where the IF swing acting on the quad,
which the model leaves out, matters most (doc/notes/model-iip3-if-interaction.md). The bank's MOS
capacitors cost no linearity: code 11 reads 0.15 to 0.37 dB higher than code 00 at every corner,
partly because its IF pole takes a little more off the 70 MHz product than off the 60 MHz tone.
Both codes clear the -18 dBm limit by more than 12 dB.

## Curves

![Gain against control](virbel_gain.png)

![Wake-up envelope](virbel_wake.png)

![Model gain over the transistors' gain](virbel_model.png)

The three plots were made by `python3 -m virbel.plots --commit a4f7b03` (the command behind
`make plots`) from the records of the run named above. The wake-up
figure is the worst of vctrl = 1.0 V, 1.2 V and vdd, which is why the plot shows each of them.

## Power-down

With pd high, RF and LO idle and vctrl at 0 or vdd, the supply current at ff_hot (1.9 V, 85 C)
is 0.179 uA (pd bench, extracted, code 00). Every static path is switched off, and the start-up circuit
draws nothing in power-down. The IF outputs are pulled to vss.

Entering power-down, the IF falls to vss within about 10 ns and kicks the bank's inner nodes,
each an isolated p-well in a deep n-well at vdd, below vss until a pd-gated clamp in each well
pulls it back. The pd-entry bench runs the whole circuit at code 11 with RF and LO on and raises
pd at 20 ns (benches/pd_entry.sp, `make records`, doc/records.md):

| figure | ff_hot |
|---|---|
| peak well-junction current, 1 ns mean | 27.6 uA |
| charge through the well junctions | 0.019 pC |
| peak substrate junction current, 1 ns mean | 6.6 pA |
| charge through the substrate junctions | -6.4e-6 pC |
| lowest inner node | -67 mV |
| lowest inner node 1 us later | -0.0 mV |

The well-junction current is the sum over the six wells, charging current included, taken in the
forward direction. The substrate current is the sum of the junction currents of the decoder's
NMOS, whose bodies are on vss, and is the steady reverse leakage, the same before and after the
edge. No junction of the bank is forward-biased.
