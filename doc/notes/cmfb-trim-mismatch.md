# CMFB trim out of range under mismatch

The first 16-seed run of the cmfb bench at tt (`signoff sim signoff/virbel.toml cmfb --samples 16`)
gave no crossover in 2 of 16 seeds at maximum control. In both, the integrating trim sat at zero
current (its source at 6 to 9 mV) and could not take the master current down any further. The
output common mode was 38 mV and 240 mV above vb_cm, and the loop gain was 0.4 at 1 kHz.

Cause: at maximum control most of the master current comes from a replica of one finger of M1
(W = 5 um, L = 0.15 um). Its current spreads by about 8 % (one sigma) against the core's 24
fingers, about 5 uA of a 76 uA master current. The trim was set to 8 uA nominal, with 25 kohm of
degeneration, so it had about 1.5 sigma of room below nominal and the corners took part of that.

Fix: the master PMOS is a load side / 20 instead of / 24, so the replicas leave more of the master
current to the trim, which now sits at about 28 uA at maximum control. The trim device is twice as
wide and its degeneration is 10 kohm, so it reaches about 70 uA before the amplifier's output
runs out of headroom. Its wake-up reference (MPT) is raised to 28 uA to match.

Operating points of the same 16 seeds at maximum control, taken in a trial step with 9.1 kohm
of degeneration and the narrower trim device, put the trim between 15 and 42 uA and the common
mode within 20 mV of vb_cm. The trim current is set by what the loop needs, so the kept sizes
should give the same spread, but that operating-point run was not repeated on them.

The stronger trim costs phase margin. The loop now crosses over at 3.3 to 4.4 MHz and keeps 54 to
60 degrees over the seeds (cmfb, 16 seeds at tt, schematic core before the layout), against 65 degrees at 2.9 MHz before. A 12 kohm
degeneration gave 60 degrees but ran one seed into the top of the trim range, where the loop gain
fell by ten times.
