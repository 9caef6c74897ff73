# Model gain high by the quad's output conductance

The first cut of the model took the IF impedance from the whole circuit with the quad balanced
and predicted 13.2 dB at tt against 15.0 dB on the transistors. With the load measured without the
core it predicted 15.6 dB at tt and 13.1 dB at ff_hot, against 11.6 dB on the transistors (both
`signoff sim signoff/virbel.toml model`, before the bench was committed).

Cause: a scratch copy of the gain bench with 0 V sources in the core's IF leads showed the split.
The transistor run sees 587 Ohm from the load alone at tt, but the IF current that the quad
delivers is 0.555 of the static RF current, against 0.601 from the quad's DC transfer. The
difference is the quad's own output conductance. It is large while both devices of a pair conduct
(the balanced quad gives 442 Ohm at tt) and vanishes once one device is off, because the other is
then cascoded by the steering pair.

Fix: the model weights the admittance of the balanced quad by the share of the LO period in which
both devices of a pair conduct, the mean of 1 - s^2 over the LO cycle, where s is the quad's DC
transfer scaled to 1 at the LO peak. The gain error is now 0.01, 0.20, 0.12 and 0.10 dB at tt,
ss_cold, ss_hot and ff_hot (same command).
