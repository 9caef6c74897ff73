# Model IIP3 against the two-tone record

The model's IIP3 used to come from DC sweeps: a polynomial fit of the transconductor's drain
current with a Volterra sum for its source feedback, and the load's DC third-order term. It was
4.8 to 8.7 dB optimistic at three corners. It now comes from two two-tone block runs in the model
bench (see Model in the design document), and it agrees with the record within 0.3 dB at tt,
ss_cold and ss_hot. At ff_hot it is 2.3 dB optimistic, which is more than the 1.5 dB we aimed
for. That gap is not closed.

| corner | record | old model | new model | conversion alone | load alone |
|---|---|---|---|---|---|
| tt | -3.84 | +1.00 | -3.62 | -3.47 | +10.58 |
| ss_cold | -5.78 | +2.24 | -6.07 | -6.03 | +13.56 |
| ss_hot | -3.84 | -3.56 | -3.63 | -3.35 | +8.31 |
| ff_hot | -4.23 | +4.49 | -1.93 | -1.73 | +10.70 |

All figures are IIP3 in dBm. The record is doc/two_tone.md. The old model is
`signoff sim signoff/virbel.toml model --corner CORNER` on commit 0c7a1ee, and the new model and
its blocks are the same command on commit 03fb5ce.

## What sets the IIP3

Most of the third-order product is made in the transconductor and the quad, but how much depends
on what happens at the IF pins. Three effects were found with scratch decks built from the model
bench's decks and run on the netlists that the bench wrote at commit 0c7a1ee. None of the decks
was committed. The figures are for -30 dBm per tone, on the side that gives the lower figure, so
they are point figures and not fits.

- The quad commutates. With the LO held at its peak and the IF pins held, the front end gives
  -0.36 dBm at tt. With the LO running and the IF pins still held it gives -2.23 dBm, because
  the current is steered through the overlap of each pair, where the quad is least linear.
- The IF common mode moves. The tones' second-order current at the 10 MHz spacing reaches the IF
  pins as a common-mode current, and above the CMFB's crossover the load gives it 2 to 3 kohm
  at ss_cold. The common-mode swing (25 to 35 mV at -30 dBm) modulates the conversion gain. With
  the IF difference held at zero and the common mode left on the load, ss_cold goes from -4.10 to
  -5.77 dBm and tt from -2.23 to -3.17 dBm.
- The IF difference moves. With the IF pins on plain resistors that give the load's differential
  resistance, ff_hot goes from -1.81 to -3.25 dBm and ss_cold from -4.10 to -4.51 dBm. The IF swing
  shifts the split of the RF current between the two devices of a pair while both conduct, and
  ff_hot has the most overlap (0.35 of the LO period, against 0.18 to 0.27 elsewhere).

The load's own third-order term is small at every corner (+8.3 to +13.6 dBm referred to the
input).

The second and third effects are products of the RF current in the quad and the IF voltage. A
block boundary at the IF pins can only hold one of them, since one block has the RF current with
the IF fixed and the other has the IF voltage without the RF current. The extracted core has no
pin at the quad's sources (Y) where a current could be injected instead.

## Attempts

1. The front end with the LO held at its peak and the IF pins held, then the load. Run at tt only
   (scratch): -0.7 dBm, 3.1 dB optimistic. The LO at its peak leaves out the commutation.
2. The front end, steering pair and quad with the LO running and the IF pins held, then the load
   (scratch, the committed load block): -2.38, -4.01, -2.60 and -2.00 dBm at tt, ss_cold, ss_hot
   and ff_hot, 1.2 to 2.2 dB optimistic. Neither IF effect is there.
3. As 2, but with the IF difference held at zero and the common mode on the load, CMFB, bank and
   next stage (benches/model/conversion_two_tone.sp, committed): the table above. The common-mode
   effect is there, the differential one is not, which leaves ff_hot 2.3 dB optimistic.

A fourth arrangement put the IF difference on the plain resistors and the common mode on the load
(scratch). It gave -4.78, -6.55, -5.2 and -3.1 dBm, within 1.5 dB of the record at every corner
but 0.8 to 1.4 dB pessimistic at three of them, and at ff_hot its products rose by 3.5 dB per dB,
so its figure there depends on the powers it is taken at. Adding the load would have put ss_hot
past 1.5 dB. It was not kept.

## Remaining gap

| corner | gap (model minus record) | cause |
|---|---|---|
| tt | +0.22 dB | the IF difference's effect on the quad is missing, and the conversion block carries its own settling error (below); the two were not separated |
| ss_cold | -0.29 dB | as tt |
| ss_hot | +0.21 dB | as tt |
| ff_hot | +2.30 dB | the IF difference's effect on the quad during the overlap, about 1.4 dB of it by the scratch run above |

The conversion block starts its tones with a step of DC current taken off the IF common node, so
that the CMFB does not have to settle within the block's 30 ns (doc/notes/two-tone-settle.md).
The step is estimated from the transconductor's DC second-order term and is 15 % (ss_cold) to
120 % (ff_hot) larger than the DC rise measured with the IF pins held. At ss_cold an exact step gave
-5.77 dBm at -30 dBm where a run settled for 330 ns gave -6.34 dBm, so the block's figure carries
about 0.5 dB of its own settling.

Both figures stay more than 12 dB above the specification's -18 dBm at every corner, so the gap
does not change whether the iip3 row is met. Closing it needs a block that holds the RF current
and the IF difference together, which with the core drawn as one extraction is the whole mixer.
