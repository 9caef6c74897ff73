# Model noise figure about 6 dB below the noise bench's estimate

The noise bench puts the DSB noise figure at 13.4 to 15.0 dB over the corners, and the model first
put it at 10.1 to 11.2 dB. Both add the same parts: the RF stage's noise at RF and image carried to
the IF by a conversion gain, and the quad, load and CMFB noise at the IF, over the source's own
noise through the same path. Split by device at tt, they agree on every part of the RF stage
except the quad, and both took the same IF noise voltage from the balanced quad. The difference is
in the bench's approximations, so the model is not brought within 1 dB of it, and the bench is
left as it is.

## Breakdown at tt

Each part is a share of the noise factor, with the source's noise at 290 K as 1. The per-device
split came from copies of each bench's decks with per-device noise output, run outside the
repository on the same commit.

| part | noise bench | model before | model after |
|---|---|---|---|
| source to IF per volt of emf, image and RF | 1.90, 1.84 | 2.87, 2.78 | 2.87, 2.78 |
| M1 and M2 | 0.70 | 0.69 | 0.69 |
| input network, gate and wire resistance | 0.46 | 0.46 | 0.46 |
| steering pair | 0.14 | 0.12 | 0.12 |
| quad, at RF and image | 1.92 | 0.04 | 0.04 |
| quad, at the IF | 14.89 | 6.49 | 0.52 white, 0.32 flicker |
| load, bandwidth bank and next stage, at the IF | 3.58 | 1.56 | 2.37 |
| noise factor | 22.7 | 10.4 | 5.51 |
| noise figure | 13.56 dB | 10.15 dB | 7.41 dB |

The CMFB's noise is common mode and adds less than 0.001. The bench's figures come from
`signoff sim signoff/virbel.toml noise --corner tt` and the model's before from
`signoff sim signoff/virbel.toml model --corner tt`, both on commit 0c7a1ee. The model's after
come from the same model command on commit 5b9d256.

## Cause

The bench makes three approximations, and the model before this change shared the last one.

1. Source path. The bench takes the source's gain to the quad sources from `.noise` with the quad
   balanced (0.80 at RF) and multiplies it by the gain from the quad sources to the IF in its
   transient with the LO running (2.30). With both devices of each pair conducting, the quad
   sources sit at a lower impedance than while the LO switches. In the same transient the RF at
   the quad sources is 1.21 V per volt of emf, so the product (1.84) is 3.6 dB below the gain from
   emf to IF that this transient shows (2.78). The model's path is 2.78, and its gain agrees with
   the gain bench within 0.01 dB. The RF-stage noise passes the same impedance as the source, so
   its share is unaffected, but the IF-side noise is divided by a source path 2.3 times too small
   in power.
2. The quad at RF. The balanced quad's own noise reaches the quad sources at RF and image, and the
   bench carries it to the IF like RF current. The same noise is already in the IF-side figure,
   which holds the quad's noise folded from every LO harmonic. This adds 1.9 at tt.
3. The balanced quad at the IF. With the LO running, both devices of a pair conduct only around
   the crossings. At tt, about three quarters of the balanced quad's noise at 50 MHz is flicker
   noise. The white part averages 0.053 of the balanced quad's noise over the LO period. Flicker
   noise reaches the IF only through the mean of each device's transfer, which keeps its sign,
   and this gives a further 0.033. A per-device split at 24 held phases gave 0.048 and 0.034.
   The quad's output admittance also leaves the IF for most of the period, so the IF impedance
   with the LO running is 543 Ohm against 440 Ohm balanced (a 10 uA differential current at
   50 MHz in a transient of the noise bench's circuit), and the load's noise voltage is 1.8 dB
   higher than at balance.

## Fix in the model

The model bench now takes the load's noise, with the CMFB, the bandwidth bank and the next stage,
as a differential-mode current from a `.noise` run of its load deck. The quad's noise comes from
25 `.noise` runs of its front-end deck with the LO gates held at phases from one peak to the
other, each at 50 MHz and at 2.44 GHz. At each phase the RF stage's own noise passes the quad as
s^2, where s is the quad's DC transfer scaled to 1 at the peak. This share is taken out with the
noise at the first peak, where the quad adds nothing. The white part is read at 2.44 GHz, where
the quad's flicker noise is about an eighth of its white noise at balance, so the white part is
read slightly high. Both currents then flow into the switched IF impedance
(doc/notes/model-quad-output-admittance.md). The bench prints model_quad_noise_share, the quad's
noise over the period against its balanced noise at the IF, and model_nf_rf_stage_db, the RF
stage alone.

Weighting the balanced quad's noise by the share of the period in which both devices conduct, as
the output admittance is weighted, would give a share of 0.244 instead of 0.086 and 8.49 dB at tt
(from the records of the same run), because it neither splits off the flicker noise nor follows
the quad's noise, which falls faster than its admittance away from the crossings.

The parts were checked at tt as follows.

| check | result |
|---|---|
| load current plus balanced quad current, against the balanced whole circuit | 1.067e-21 against 1.066e-21 A^2/Hz |
| RF stage's part of the IF current at each held phase, per device, against s^2 times the peak | within 1 % |
| RF-stage noise folded from 3 LO +- IF, left out | about +0.04 dB, from `.noise` at 7.12 and 7.22 GHz and the third harmonic of s (0.21 of the first) |
| settling of the quad sources, taken as instant | 17.9 mS against 90 fF at balance, about 5 ps against an LO period of 418 ps |
| LO-path noise, left out | the quad gate resistance adds under 1e-11 of the quad's noise at the held phases, since gate noise steers the DC currents of the two pairs oppositely and cancels at the IF |

## Remaining gap

Noise figure in dB. The bench's figures come from `signoff sim signoff/virbel.toml noise --corner
CORNER` on commit 0c7a1ee and the model's from `signoff sim signoff/virbel.toml model --corner
CORNER` on 0c7a1ee (before) and 5b9d256 (after). The third column divides the bench's IF-side
noise by the gain from emf to IF of the bench's own transient instead of its source path.

| corner | noise bench | source path low by | bench, IF side over the transient's gain | model before | model after | gap |
|---|---|---|---|---|---|---|
| tt | 13.56 | 3.59 | 10.90 | 10.15 | 7.41 | 6.15 |
| ss_cold | 13.44 | 3.45 | 10.83 | 10.07 | 6.94 | 6.50 |
| ss_hot | 14.73 | 3.77 | 11.98 | 11.06 | 8.65 | 6.08 |
| ff_hot | 15.04 | 4.04 | 11.98 | 11.21 | 9.33 | 5.71 |

From left to right the steps are the bench's source path (2.6 to 3.1 dB), the quad counted at RF
as well (0.75 to 0.92 dB), and the IF-side noise taken with the quad balanced over the whole
period (1.9 to 3.1 dB). The stretch row nf_dsb stays on the noise bench, so its estimate still
reads 13.4 to 15.0 dB.

## Not covered

ngspice has no periodic noise analysis, so neither figure was compared with one. The held phases
treat the quad as settling at once and take flicker and white noise as one process each, scaled
over the LO period. The flicker noise that the quad folds from around each LO harmonic is left
out. At 2.39 GHz the quad's flicker noise is about a twenty-fifth of its value at 50 MHz.
