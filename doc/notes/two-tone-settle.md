# Two-tone record read before the IF common mode settled

The first two-tone record at all four corners read each point after 30 ns of settling, as every
other bench does. It gave -3.60 dBm at tt, -5.23 dBm at ss_cold and -3.83 dBm at ff_hot, and failed
at ss_hot, where no step had both products rising by 3 dB per dB within 0.3 (slopes 2.51/2.68,
3.10/3.57, 3.38/3.52 and 4.25/4.26 from -40 to -20 dBm). A repeat at ss_hot with steps of 2.5 dB
failed the same way. These were `make two-tone` with the 130 ns transient, on commit 0c7a1ee with
the four-corner target not yet committed.

Cause: the tones' second-order products add DC current to the quad as soon as they start, which
pulls the IF common mode down, and the CMFB brings it back with a time constant of about 85 ns at
ss_hot. A scratch run of the bench at ss_hot and -25 dBm, recorded from t = 0 for 530 ns, showed the
window's mean common mode rising from 1.090 V (0 to 100 ns) to 1.163 V (430 to 530 ns), and the
point's figure moving from -4.97 dBm (window ending at 130 ns) to -4.27 dBm (330 ns) and -4.04 dBm
(480 and 530 ns). At ss_cold the same lag made the record 0.6 dB optimistic. At ff_hot it produced
a false null in the products at -35 dBm.

Fix: each point now settles for 330 ns, about four time constants at ss_hot, and is read over the
last 100 ns of a 430 ns transient (benches/two_tone.sp). Every corner then measures, with slopes
from 2.82 to 3.15 in its fit (doc/two_tone.md). A point takes about 65 s instead of 19 s, and
`make two-tone` about 12 minutes on two cores.
