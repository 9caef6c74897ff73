# Sign-off runs over their time budget

The signoff runs must take at most 28 minutes in all on 8 cores. With the bandwidth bank, its
benches and the new model they took 1941 + 38 + 35 s (.ci/run on commit f740c76), and after the
fixes below 1838 + 34 + 40 = 1912 s, 32 minutes (.ci/run on commit 6e54655). All of .ci/run took
2000 s.

Cause: signoff/virbel.toml is bound by CPU. Its benches took 12,845 CPU-seconds in the second run
(read from each run folder's file times), and 8 cores give about 1,600 s of wall time for that.
The conversion sweeps alone take 8,693 (20 sweeps of 20 points at about 22 s a point), wake 1,544,
psrr 1,096 (16 seeds at code 00 and 16 at code 11), ifbw 745 and the model bench 328. This
session added ifbw, the 16 psrr seeds at code 11 and about 55 s a corner of two-tone blocks to
the model bench, and every simulation carries the bank's devices. The faults grew from 31 to
357 s, because the bank's fault reran ifbw at four corners and the vb_gm fault reran the longer
model bench.

Tried:
- The bank's fault moved from ifbw to the bank bench's order row (ifbw still catches it too).
  Faults went from 357 to 211 s.
- KLU in the transient benches. One conversion point alone ran in 20.0 s against 25.1 s with
  the default solver (two runs side by side), but in the full run the conversion sweeps took
  8,693 CPU-seconds against 8,646 without it, so with eight simulations at once it gains
  nothing. It is left in, since its figures agree with the default solver's.

Not fixed. The sweeps' points cannot be shortened without changing the benches' rules (30 ns of
settling, a 100 ns window on the 10 MHz grid, a 10 ps step), and no row's samples may be cut.
What would help is a flatter extraction of the core (132 one-finger devices where the schematic
has ten), which is the next thing to try once every leaf is drawn.

Fixed by the merged extraction. Each finger of the core had been its own device, 140 of the
whole circuit's 217 MOS devices. With the fingers merged (the design document, Extraction for
simulation) one conversion point at tt takes 7.3 CPU-s against 18.3 CPU-s, each run alone, and
the whole circuit has 88 MOS devices. The signoff runs took 636 + 16 + 12 = 664 s (virbel.toml
spec 559 s and faults 76 s), 11 minutes, and all of .ci/run 738 s (.ci/run on a clean clone of
commit c372eb6, 8 cores). KLU stays in the transient benches.

With the MOS-capacitor bank the signoff runs took 1151 + 19 + 16 = 1186 s (virbel.toml spec
1031 s and faults 118 s), 20 minutes, and all of .ci/run 1351 s (.ci/run on a clean clone of
commit a4f7b03, 8 cores). The main configuration gained the bandwidth fit's four IFs (ifbw 799
CPU-s, read from the run folders' file times), the wake-up at code 11 (wake 1,818 CPU-s in all),
the CMFB loop over 16 seeds at code 11 and the bank's second fault. The conversion sweeps still
take the most, 3,995 CPU-s.

With every leaf drawn and simulated from its own extraction, the first run took 1558 s for
signoff/virbel.toml alone, and with the seven leaves' own configurations, the core's, the
passives' and the macro's about 1730 s, over the 28 minutes (CI on commit 6006015, which also
failed two rows; see the notes on the IF strap and on the CMFB trim). The next run, after those
two mends and with nothing else changed in the benches, took 1367 s for signoff/virbel.toml
(spec 1191 s, faults 175 s), 36 s for the core's, 40 s for the macro's, 19 s for the passives'
and 5 to 7 s for each leaf's, 1502 s in all, and all of .ci/run about 29 minutes (.ci/run on a
clean clone of commit 8ef4590, 8 cores). No bench was made cheaper between the two runs, and the
191 s that the main configuration lost is not explained. The margin to 28 minutes is now about
3 minutes, so the next addition must be timed against it. One conversion sweep at tt with every
leaf extracted took 280 s alone.

After the CMFB's keep replica was folded and the passives rows gained 16 seeds at ss_res_low, the
signoff runs took 2021 s for signoff/virbel.toml (spec 1781 s, faults 239 s), 69 s for the
passives', 60 s for the macro's, 47 s for the core's and 6 to 10 s for each leaf's, 2249 s in
all, 37 minutes (.ci/run on a clean clone of commit 0195521, 8 cores). That is over the 28
minutes and over the 30 minutes that CI aims at, and it stands as unmet in signoff/pending. The
conversion sweeps took 7,385 s and the wake-up runs 3,056 s, read from the run folders' file
times. The change itself costs little: run side by side on this machine, the conversion sweep and
the bandwidth fit at tt took 705 s on commit 6e07e4f and 722 s on 0195521, and the two wake-up
runs at tt 659 s and 680 s (`signoff sim signoff/virbel.toml conv ifbw --corner tt` and the same
for wake). The rest of the rise from 1367 s was not traced, and no bench was made cheaper. Every run of
`make records` on commit 61bf358 took about twice as long as the same run in the record made on
8ef4590 (a band point 70 to 80 s against 35 to 37 s, a code 11 wake-up 418 to 489 s against 235
to 241 s, doc/records.md), which points at this machine rather than the change.
