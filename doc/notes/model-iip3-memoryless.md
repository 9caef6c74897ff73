# Model IIP3 above the transistor record

The model gives an IIP3 of +1.1 dBm at tt and maximum control (`signoff sim signoff/virbel.toml
model`), while the two-tone transient on the transistors gives -3.65 dBm (`make two-tone`,
doc/two_tone.md). Both meet the specification's -18 dBm by a wide margin, but the model is about
4.7 dB optimistic.

Cause: the model's transconductor is memoryless. Its terms come from a DC sweep of the drain
current, and the source feedback is applied to them at RF by a Volterra sum that includes the
second-order products at twice RF and at the tone spacing. A two-tone transient of the front end
alone, with the LO held at its peak and the IF pins held (a scratch deck built from the model
bench's front-end deck, not committed), gives -0.4 dBm against the model's +3.4 dBm for the same
stage. The nonlinear gate and junction capacitances and the steering pair at X are not in a DC
fit. The remaining 3 dB come from the quad and the load, where the model counts only the load's
DC third-order term.

Not fixed. An RF extraction of the third-order term (AC transconductance at a few DC gate offsets)
would take the gate capacitance into account. Until then the datasheet sets the transistor record
beside the model's figure, and the iip3 row is judged on the model as the specification asks.
