# Gain law dipped at its floor on the extracted core

The first whole sign-off run with the drawn core (`.ci/run` on a clean clone of commit 33a3105)
missed gain_monotonic at tt and in 7 of the 16 mismatch seeds. At tt the gain sat at -93.1 dB
from vctrl = 0 to 0.5 V, fell to -93.3 dB at 0.7 V and then rose, a fall of 0.19 dB. In the worst
seed the fall was 4.1 dB. The schematic sweeps had never shown it.

Cause: the translator drove the keep gates 0.5 V below the bleed gates at minimum control, so the
keep devices were fully off and the gain floor was set by what leaks past them (the off keep
device's own capacitance and the 4.5 fF of extracted X-to-Y coupling). Near vctrl = 0.7 V the kept
current starts to grow, and while it is about as large as the leakage and out of phase with it
the two partly cancel. The schematic sweeps did not show it.

Fix: the translator's load resistors are 9.4 kohm instead of 12.5 kohm, so the keep-minus-bleed
drive spans about 0.75 V in place of 1 V. At vctrl = 0 the keep devices now pass a share that is
still some 35 dB above the leakage, so the floor is set by the control law and the law cannot
cross the leakage. Gain at maximum control falls by 0.2 to 0.6 dB, because the bleed devices are
not quite as far off. A 6.2 kohm load gave a floor of -23.6 dB and only 25 dB of range at ss_hot.

Conv on the extracted core after the fix (`signoff sim signoff/virbel.toml conv`, one run per
corner):

| corner | gain at maximum control | gain at vctrl = 0 | range | largest fall |
|---|---|---|---|---|
| tt | 14.97 dB | -56.8 dB | 71.8 dB | 0 |
| ss_cold | 15.38 dB | -53.4 dB | 68.8 dB | 0 |
| ss_hot | 15.32 dB | -32.4 dB | 47.7 dB | 0 |
| ff_hot | 11.57 dB | -56.1 dB | 67.7 dB | 0 |
