# Virbel datasheet

Virbel is a double-balanced active down-conversion mixer for the 2.4 GHz ISM band on SKY130, built
as a hard macro for a duty-cycled IoT receiver that shares its die and supply with a baseband
processor. It converts RF at 2.44 GHz to a 50 MHz IF with the LO at 2.39 GHz. One analog pin,
vctrl, sets the conversion gain over about 70 dB by steering part of the RF current away from the
quad, and a power-down pin switches every bias path off between bursts.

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
outside the core. The other cells are schematics with estimated wire loads.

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

Every figure below was printed by `signoff run signoff/virbel.toml` in `.ci/run` on a clean clone of commit 28c085a (empty HOME, 8 cores), except the two-tone IIP3, which is named where it stands. That run ended in SIGNOFF PASS, as did signoff/virbel_core.toml (DRC, LVS and extraction of the core) and signoff/virbel_passives.toml.

In the source column, "extracted" means a transistor simulation with virbel_core taken from its
capacitance-only extraction and the six undrawn cells from their schematics with wire loads.
"Model" means the Python model with its parameters from block simulations of the same netlists at
the same corner.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| conversion gain at maximum control | at least 8 dB | 14.97 dB | 15.38 dB | 15.32 dB | 11.57 dB | extracted (conv) |
| gain-control range | at least 30 dB (40 dB stretch) | 71.8 dB | 68.8 dB | 47.7 dB | 67.7 dB | extracted (conv) |
| monotonic, largest fall | no fall over 0.05 dB | 0 dB | 0 dB | 0 dB | 0 dB | extracted (conv) |
| gain at vctrl = 1.1 V | | -4.1 dB | -1.5 dB | 4.7 dB | -7.8 dB | extracted (conv) |
| input match at 2.44 GHz, maximum control | | -31.6 dB | -18.2 dB | -21.5 dB | -17.3 dB | extracted, AC (model bench) |
| power at maximum control | at most 12 mW at tt | 7.57 mW | 4.58 mW | 7.25 mW | 11.55 mW | extracted (conv) |
| wake-up to within 1 dB | at most 500 ns | 203 ns | 201 ns | 221 ns | 183 ns | extracted (wake) |
| gain after wake-up | at least 8 dB | 14.97 dB | 15.38 dB | 15.31 dB | 11.59 dB | extracted (wake) |
| power-down current | at most 2 uA at ff_hot | | | | 0.083 uA | extracted (pd) |
| CMFB phase margin, worst end | at least 45 degrees | 57.6 | 58.7 | 62.7 | 58.1 | extracted (cmfb) |
| CMFB crossover, lowest end | | 4.1 MHz | 4.0 MHz | 2.7 MHz | 3.7 MHz | extracted (cmfb) |
| bias start-up, worst ratio | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | 1.000 | extracted (startup) |
| DSB noise figure, estimate | at most 12 dB (stretch) | 13.5 dB | 13.4 dB | 14.7 dB | 15.0 dB | extracted (noise) |
| model gain at maximum control | at least 8 dB | 14.98 dB | 15.58 dB | 15.44 dB | 11.46 dB | model |
| model gain error | at most 1 dB | 0.01 dB | 0.20 dB | 0.12 dB | 0.10 dB | model against extracted |
| model range | | 71.6 dB | 67.9 dB | 50.7 dB | 70.6 dB | model |
| IIP3 at maximum control | at least -18 dBm | +1.1 dBm | +2.1 dBm | -3.6 dBm | +4.4 dBm | model |
| input 1 dB compression | | -10.0 dBm | -12.1 dBm | -8.4 dBm | -7.6 dBm | model (IF swing) |
| DSB noise figure | | 10.1 dB | 10.0 dB | 11.0 dB | 11.1 dB | model |
| supply to IF common mode at 10 MHz | | +9.6 dB | +13.0 dB | +14.6 dB | +7.8 dB | model (load) |
| supply rejection with a 1% load imbalance | | 30.4 dB | 27.0 dB | 25.4 dB | 32.2 dB | model (load) |

Over 16 mismatch seeds at tt (same run, extracted):

| figure | limit | lowest | highest | sigma |
|---|---|---|---|---|
| conversion gain at maximum control | at least 8 dB | 14.39 dB | 15.10 dB | 0.20 dB |
| gain-control range | at least 30 dB | 56.2 dB | 79.4 dB | 6.4 dB |
| monotonic | 1 | 1 | 1 | |
| gain at vctrl = 1.1 V | | -6.7 dB | -1.7 dB | 1.3 dB |
| IF DC offset at maximum control | | -5.2 mV | +7.5 mV | 3.2 mV |
| power at maximum control | | 6.05 mW | 8.78 mW | 0.82 mW |
| supply rejection, 10 MHz ripple | at least 35 dB | 60.1 dB | 75.7 dB | 4.1 dB |
| CMFB phase margin | at least 45 degrees | 53.0 | 59.8 | 1.9 |
| bias start-up ratio | 0.9 to 1.1 | 1.000 | 1.000 | |

Without mismatch the IF offset is under 0.1 mV at every corner, so the spread above is set by
the seeds. The supply rejection is judged only on the seeds, since at nominal devices the
differential output carries no ripple. The model's figure for a 1% imbalance shows why the
rejection depends on matching: the common-mode ripple at the IF is larger than the ripple on vdd,
because the PMOS sources' gates are held by the CMFB, whose crossover lies below 10 MHz.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise bench takes
the RF stage's noise at the RF and image frequencies into the quad sources, translates it by the
conversion gain of a transient with the LO running, and adds the quad, load and CMFB noise at the
IF with the quad at its balanced operating point. It misses the 12 dB stretch row at every corner,
and that row stays unmet in signoff/pending. The model reads lower because the bench divides its
IF-side noise by a source path 3.4 to 4.0 dB below the conversion gain and counts the quad's noise
at RF as well as at the IF (doc/notes/model-noise-against-bench.md).

## Linearity

The IIP3 row of the specification is judged on the model. The two-tone transient on the
transistors (`make two-tone`, doc/two_tone.md) is too long for CI and is run outside it. The figures
in this section are not from the run named above: both come from a later circuit, with the IF
bandwidth bank and the gate resistance estimates in place. The transistor figures are from
`make two-tone` (its record names the commit), and the model's from
`signoff sim signoff/virbel.toml model --corner CORNER` on commit 03fb5ce.

| figure | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|
| IIP3, two tones at 2.44 and 2.45 GHz | -3.84 dBm | -5.78 dBm | -3.84 dBm | -4.23 dBm | transistors, extracted |
| IIP3 | -3.62 dBm | -6.07 dBm | -3.63 dBm | -1.93 dBm | model |
| IIP3 of the conversion alone | -3.47 dBm | -6.03 dBm | -3.35 dBm | -1.73 dBm | model |
| IIP3 of the load alone | +10.6 dBm | +13.6 dBm | +8.3 dBm | +10.7 dBm | model |
| input 1 dB compression | -13.0 dBm | -15.1 dBm | -13.1 dBm | -11.4 dBm | model, set by the third-order term |

The conversion (front end, steering pair and quad, with the IF common mode on the load) sets the
IIP3 at every corner. The model agrees with the transistors within 0.3 dB at tt, ss_cold and
ss_hot and is 2.3 dB optimistic at ff_hot, where the IF swing acting on the quad, which the model
leaves out, matters most (doc/notes/model-iip3-if-interaction.md). Both clear the -18 dBm limit by
more than 12 dB.

## Curves

![Gain against control](virbel_gain.png)

![Wake-up envelope](virbel_wake.png)

![Model gain over the transistors' gain](virbel_model.png)

The three plots were made by `python3 -m virbel.plots --commit 28c085a` (the command behind
`make plots`) from the records of the run named above. The wake-up
figure is the worst of vctrl = 1.0 V, 1.2 V and vdd, which is why the plot shows each of them.

## Power-down

With pd high, RF and LO idle and vctrl at 0 or vdd, the supply current at ff_hot (1.9 V, 85 C)
is 0.083 uA (pd bench, extracted). Every static path is switched off, and the start-up circuit
draws nothing in power-down. The IF outputs are pulled to vss.
