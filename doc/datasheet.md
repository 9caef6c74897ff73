# Virbel datasheet

Virbel is a double-balanced active down-conversion mixer for the 2.4 GHz ISM band on SKY130, built
as a hard macro for a duty-cycled IoT receiver that shares its die and supply with a baseband
processor. It converts RF at 2.44 GHz to a 50 MHz IF with the LO at 2.39 GHz. One analog pin,
vctrl, sets the conversion gain over about 70 dB by steering part of the RF current away from the
quad, and a power-down pin switches every bias path off between bursts. Two static pins, bw1 and
bw0, narrow the IF bandwidth from about 300 MHz to about 93 MHz at tt.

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

Virbel is delivered as the hard macro virbel_macro, 254.0 um by 316.4 um (0.080 mm2), with its
LEF abstract (build/layout/virbel_macro.lef, written by `make layout`). It holds eight drawn cells:
the core (transconductor, steering pair and quad), the input and LO networks, the load, the CMFB,
the bias, the translator and the bandwidth bank. The inductors Lg and Ls stay outside it, as
lumped models with Q = 10 at 2.44 GHz in every bench, so the macro's RF pins are the inner end of
each Lg (ginp, ginn) and the upper end of each Ls (ls_p, ls_n). The gate resistance of M1, M2 and
the quad is an estimate in series with the core's gates, since the extraction is capacitance only.

![Macro layout](virbel_macro.png)

| macro pin | edge | layer | position (um, axis at x = 0, input network's lower edge at y = 0) |
|---|---|---|---|
| ginp, ginn | bottom | metal4 | x = -20.0 to -14.0 and 14.0 to 20.0 |
| ls_p, ls_n | bottom | metal2 | x = -30.5 to -29.7 and 29.7 to 30.5 |
| ifp, ifn | top | metal3 | x = -60.3 to -59.7 and 59.7 to 60.3 |
| lop, lon | top | metal4 | x = -80.0 to -78.0 and 78.0 to 80.0 |
| vss, vdd | left | metal2 | y = 87.4 to 88.4 and 88.9 to 89.9 |
| pd, vctrl | left | metal2 | y = 90.5 to 90.8 and 91.4 to 91.7 |
| bw1, bw0 | left | metal2 | y = 258.85 to 259.15 and 260.35 to 260.65 |

The outline runs from (-174.0, -4.0) to (80.0, 312.4) in these coordinates. The LEF gives vdd and
vss as the power and ground pins and covers everything else with OBS.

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

Every figure below was printed by `signoff run signoff/virbel.toml` in `.ci/run` on a clean clone of commit 0195521 (empty HOME, 8 cores), except where a section names another run. That run and the ten other configurations (each leaf's own, the core's, the passives' and the macro's) all ended in SIGNOFF PASS.

In the source column, "extracted" means a transistor simulation with every cell taken from its
merged capacitance-only extraction, and the wires between the cells from the drawn macro.
"Model" means the Python model with its parameters from block simulations of the same netlists at
the same corner. Every figure is at bandwidth code 00 unless it says otherwise.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| conversion gain at maximum control | at least 8 dB | 15.20 dB | 15.48 dB | 15.11 dB | 12.22 dB | extracted (conv) |
| gain-control range | at least 30 dB (40 dB stretch) | 73.8 dB | 72.3 dB | 47.0 dB | 69.3 dB | extracted (conv) |
| monotonic, largest fall | no fall over 0.05 dB | 0 dB | 0 dB | 0 dB | 0 dB | extracted (conv) |
| gain at vctrl = 1.1 V | | -3.7 dB | -0.7 dB | 4.9 dB | -7.6 dB | extracted (conv) |
| input match at 2.44 GHz, maximum control | | -21.6 dB | -13.8 dB | -15.1 dB | -30.5 dB | extracted, AC (model bench) |
| power at maximum control | at most 12 mW at tt | 8.14 mW | 5.28 mW | 8.08 mW | 11.89 mW | extracted (conv) |
| wake-up to within 1 dB, vctrl 1.0 V, 1.2 V and vdd | at most 500 ns | 261 ns | 293 ns | 281 ns | 221 ns | extracted (wake) |
| gain after wake-up | at least 8 dB | 15.17 dB | 15.44 dB | 15.06 dB | 12.22 dB | extracted (wake) |
| power-down current | at most 2 uA at ff_hot | | | | 0.179 uA | extracted (pd) |
| CMFB phase margin, worst end | at least 45 degrees | 53.9 | 55.5 | 55.4 | 54.5 | extracted (cmfb) |
| CMFB crossover | | 11.5 MHz | 10.6 MHz | 5.0 MHz | 6.2 MHz | extracted (cmfb) |
| bias start-up, worst ratio | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | 1.000 | extracted (startup) |
| DSB noise figure, estimate | at most 12 dB (stretch) | 13.5 dB | 13.3 dB | 14.9 dB | 14.8 dB | extracted (noise) |
| model gain at maximum control | at least 8 dB | 15.21 dB | 15.63 dB | 15.23 dB | 12.12 dB | model |
| model gain error | at most 1 dB | 0.01 dB | 0.15 dB | 0.12 dB | 0.10 dB | model against extracted |
| model range | | 73.3 dB | 70.6 dB | 50.2 dB | 72.3 dB | model |
| IIP3 at maximum control | at least -18 dBm | -2.8 dBm | -4.3 dBm | -3.0 dBm | -2.1 dBm | model |
| input 1 dB compression | | -12.2 dBm | -13.3 dBm | -12.6 dBm | -11.7 dBm | model (third-order term) |
| DSB noise figure | | 7.4 dB | 6.8 dB | 8.8 dB | 9.2 dB | model |
| supply to IF common mode at 10 MHz | | +9.1 dB | +10.4 dB | +9.2 dB | +7.6 dB | model (load) |
| supply rejection with 1% of the IF common-mode ripple turned differential | | 30.9 dB | 29.6 dB | 30.8 dB | 32.4 dB | model (load) |

Lower control settings, on the steep part of the gain curve, wake more slowly, and these figures do not cover them.

The input match is worse than with only the core drawn (-30.7 dB at tt). The drawn input network
hangs about 44 fF from each gate to ground, mostly the coupling plates' bottom plate, where the
wire estimate gave 15 fF, and that is the likely cause, read from the extraction but not isolated
in a run. At 2.44 GHz the match stays under -13 dB at every corner.

Over 16 mismatch seeds at tt (same run, extracted):

| figure | limit | lowest | highest | sigma |
|---|---|---|---|---|
| conversion gain at maximum control | at least 8 dB | 14.71 dB | 15.31 dB | 0.15 dB |
| gain-control range | at least 30 dB | 61.4 dB | 79.3 dB | 5.5 dB |
| monotonic | 1 | 1 | 1 | |
| gain at vctrl = 1.1 V | | -6.5 dB | +0.1 dB | 1.6 dB |
| IF DC offset at maximum control | | -5.9 mV | +2.7 mV | 2.7 mV |
| power at maximum control | | 6.10 mW | 9.97 mW | 0.88 mW |
| supply rejection, 10 MHz ripple, code 00 | at least 35 dB | 56.9 dB | 80.8 dB | 7.2 dB |
| supply rejection, 10 MHz ripple, code 11 | at least 35 dB | 56.8 dB | 80.6 dB | 7.1 dB |
| CMFB phase margin, code 00 | at least 45 degrees | 50.2 | 56.3 | 1.6 |
| CMFB phase margin, code 11 | at least 45 degrees | 50.1 | 56.3 | 1.6 |
| bias start-up ratio | 0.9 to 1.1 | 1.000 | 1.000 | |

The seeds draw other numbers than in earlier runs, because the kit draws mismatch once per device
in netlist order and the bandwidth bank now holds 40 MOS devices where it held 10.

Without mismatch the IF offset is under 0.1 mV at every corner, so the spread above is set by
the seeds. The supply rejection is judged only on the seeds, since at nominal devices the
differential output carries no ripple. The common-mode ripple at the IF is larger than the ripple
on vdd, because the PMOS sources' gates are held by the CMFB, whose loop gain at 10 MHz is near 1,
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
| 00 | bandwidth | at least 200 MHz | 298 MHz | 248 MHz | 246 MHz | 389 MHz |
| 00 | bandwidth, model | | 309 MHz | 256 MHz | 253 MHz | 406 MHz |
| 00 | capacitance across the IF | | 0.25 pF | 0.28 pF | 0.29 pF | 0.22 pF |
| 00 | gain at 50 MHz | | 15.20 dB | 15.48 dB | 15.11 dB | 12.22 dB |
| 01 | bandwidth | 135 to 225 MHz | 166 MHz | 142.5 MHz | 142.3 MHz | 210 MHz |
| 01 | bandwidth, model | | 170 MHz | 145 MHz | 145 MHz | 216 MHz |
| 01 | capacitance across the IF | | 0.98 pF | 0.99 pF | 0.99 pF | 0.95 pF |
| 01 | gain at 50 MHz | | 14.95 dB | 15.16 dB | 14.79 dB | 12.07 dB |
| 10 | bandwidth | 97.5 to 162.5 MHz | 120 MHz | 104.0 MHz | 104.4 MHz | 151 MHz |
| 10 | bandwidth, model | | 122 MHz | 106 MHz | 106 MHz | 155 MHz |
| 10 | capacitance across the IF | | 1.62 pF | 1.61 pF | 1.61 pF | 1.61 pF |
| 10 | gain at 50 MHz | | 14.64 dB | 14.77 dB | 14.41 dB | 11.87 dB |
| 11 | bandwidth | 75 to 125 MHz | 92.6 MHz | 80.6 MHz | 81.2 MHz | 116.0 MHz |
| 11 | bandwidth, model | | 94.1 MHz | 81.7 MHz | 82.2 MHz | 118.8 MHz |
| 11 | capacitance across the IF | | 2.32 pF | 2.30 pF | 2.29 pF | 2.33 pF |
| 11 | gain at 50 MHz | at least 8 dB | 14.23 dB | 14.26 dB | 13.92 dB | 11.59 dB |

The fit leaves 0.0011 to 0.0039 dB rms in this run. Each code moves by about 1.45 between the slow
corners and ff_hot, which is the IF resistance's own spread, since the bank's MOS capacitors move
by at most about 3 %. Each code is centred in its window, its lowest and highest corner at equal
ratios inside it, and keeps this much room:

| code | lowest corner | highest corner | room, low and high |
|---|---|---|---|
| 01 | 142.3 MHz | 210.0 MHz | 5.4 % and 6.7 % |
| 10 | 104.0 MHz | 151.0 MHz | 6.7 % and 7.0 % |
| 11 | 80.6 MHz | 116.0 MHz | 7.5 % and 7.2 % |

The units are 39, 35 and 38 fingers of 5 um by 1 um per side, each side's capacitor in its own
isolated p-well, and the wells' junctions to the deep n-well are the kit's diodes with each drawn
well's area and edge. The order of the codes holds at every corner, and codes 01 and 10 hold
0.409 to 0.432 and 0.692 to 0.704 of code 11's capacitance, within 3 % of their design shares
(0.420 and 0.697). ifp and ifn see capacitances within 2.6 fF of each other at every code and
corner, most of it from the drawn bank's rows, and each unit's zero, read from the admittance it
adds at its own code, stays above 1.41 GHz (bank bench). With the bank, the CMFB margin is 53.9 to
55.5 degrees at code 11 and the supply rejection 56.8 dB at its worst seed. The power-down current
at ff_hot is 0.179 uA.

![Gain against IF](virbel_if_response.png)

The gain against IF frequency at tt comes from `make records` on commit 61bf358, with only
documents and the pending list changed in the tree (doc/records.md). Each curve's
mark is where it falls 3 dB below its gain at 20 MHz. The marks sit a few % above the fitted
bandwidths, since the 20 MHz point is already a little down on each code's pole and the LO
path's gain rises by about 0.1 dB up to 300 MHz, which the fit takes out.

| IF | code 00 | code 01 | code 10 | code 11 |
|---|---|---|---|---|
| 20 MHz | 15.29 dB | 15.20 dB | 15.25 dB | 15.12 dB |
| 50 MHz | 15.20 dB | 14.64 dB | 14.95 dB | 14.22 dB |
| 100 MHz | 14.88 dB | 13.08 dB | 14.02 dB | 12.01 dB |
| 150 MHz | 14.40 dB | 11.32 dB | 12.81 dB | 9.81 dB |
| 200 MHz | 13.80 dB | 9.67 dB | 11.54 dB | 7.90 dB |
| 250 MHz | 13.13 dB | 8.20 dB | 10.33 dB | 6.28 dB |
| 300 MHz | 12.44 dB | 6.91 dB | 9.20 dB | 4.90 dB |

The same record gives the wake-up at code 11 (264, 321, 279 and 223 ns at tt, ss_cold, ss_hot and
ff_hot, each within the 500 ns of the wakeup row) and the gain after it (14.27, 14.41, 13.99 and
11.62 dB), with the signoff run's wake-up figures. When the IF rises on wake-up, the bank's inner nodes are
pumped up with it and the capacitors start partly out of inversion, until their diode holds
clamp the nodes within the rise.

## Across the band

Gain at maximum control and input match at three RF frequencies with the LO 50 MHz below, code
00, from `make records` on commit 61bf358 with only documents and the pending list changed in the
tree (doc/records.md). S11 is taken from an AC run of the differential input impedance against
100 ohm with the quad balanced.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain at 2.40 GHz | 15.42 dB | 15.89 dB | 15.47 dB | 12.30 dB |
| gain at 2.44 GHz | 15.20 dB | 15.48 dB | 15.11 dB | 12.22 dB |
| gain at 2.48 GHz | 14.92 dB | 15.05 dB | 14.71 dB | 12.08 dB |
| S11 at 2.40 GHz | -24.7 dB | -15.1 dB | -16.6 dB | -23.4 dB |
| S11 at 2.44 GHz | -21.2 dB | -13.6 dB | -14.9 dB | -29.6 dB |
| S11 at 2.48 GHz | -18.4 dB | -12.4 dB | -13.4 dB | -31.8 dB |

## Linearity

The IIP3 row of the specification is judged on the model. The two-tone transient on the
transistors (`make two-tone` on commit 61bf358, with only documents and the pending list changed in the tree,
doc/two_tone.md) is too long for CI and is run outside it, at codes 00 and 11.

| figure | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|
| IIP3, two tones at 2.44 and 2.45 GHz, code 00 | -3.18 dBm | -3.99 dBm | -3.66 dBm | -4.11 dBm | transistors, extracted |
| IIP3, two tones at 2.44 and 2.45 GHz, code 11 | -3.04 dBm | -3.86 dBm | -3.38 dBm | -3.92 dBm | transistors, extracted |
| IIP3 | -2.83 dBm | -4.30 dBm | -3.04 dBm | -2.12 dBm | model |
| input 1 dB compression | -12.2 dBm | -13.3 dBm | -12.6 dBm | -11.7 dBm | model, set by the third-order term |

The conversion (front end, steering pair and quad, with the IF common mode on the load) sets the
IIP3 at every corner. The model agrees with the transistors at code 00 within 0.7 dB at tt,
ss_cold and ss_hot and is 2.0 dB optimistic at ff_hot, where the IF swing acting on the quad,
which the model leaves out, matters most (doc/notes/model-iip3-if-interaction.md). The bank's MOS
capacitors cost no linearity: code 11 reads 0.13 to 0.28 dB higher than code 00 at every corner,
partly because its IF pole takes a little more off the 70 MHz product than off the 60 MHz tone.
Both codes clear the -18 dBm limit by more than 13 dB.

## Curves

![Gain against control](virbel_gain.png)

![Wake-up envelope](virbel_wake.png)

![Model gain over the transistors' gain](virbel_model.png)

The three plots were made by `python3 -m virbel.plots --commit 0195521` (the command behind
`make plots`) from the records of the run named above. The wake-up
figure is the worst of vctrl = 1.0 V, 1.2 V and vdd, which is why the plot shows each of them.
At ss_cold and ss_hot with vctrl at vdd the envelope dips to about half of its final amplitude
near 220 to 250 ns before it settles, and its last entry into the 1 dB band comes after that dip.
The cause of the dip has not been traced.

## Power-down

With pd high, RF and LO idle and vctrl at 0 or vdd, the supply current at ff_hot (1.9 V, 85 C)
is 0.179 uA (pd bench, extracted, code 00). Every static path is switched off, and the start-up circuit
draws nothing in power-down. The IF outputs are pulled to vss.

Entering power-down, the IF falls to vss within about 10 ns and kicks the bank's inner nodes,
each an isolated p-well in a deep n-well at vdd, below vss until a pd-gated clamp in each well
pulls it back. The pd-entry bench runs the whole circuit at code 11 with RF and LO on and raises
pd at 20 ns (benches/pd_entry.sp, `make records`, doc/records.md). It runs on the schematics,
since it reads the bank's decoder devices by name and the extractions renumber them. The wells'
junctions are the wire file's diodes with the drawn wells' areas either way:

| figure | ff_hot |
|---|---|
| peak well-junction current, 1 ns mean | 37.8 uA |
| charge through the well junctions | 0.011 pC |
| peak substrate junction current, 1 ns mean | 6.6 pA |
| charge through the substrate junctions | -6.4e-6 pC |
| lowest inner node | -61 mV |
| lowest inner node 1 us later | -0.0 mV |

The well-junction current is the sum over the six wells, charging current included, taken in the
forward direction. The substrate current is the sum of the junction currents of the decoder's
NMOS, whose bodies are on vss, and is the steady reverse leakage, the same before and after the
edge. No junction of the bank is forward-biased.
