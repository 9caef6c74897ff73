# Extraction refused a capacitance in pF

Once the CMFB capacitor's plates were apart, `make build/pex/virbel_cmfb.spice` stopped with
"cannot read capacitance '0.1404p'".

Cause: Magic's ext2spice writes a coupling of 100 fF or more in pF, and virbel.extraction read
only plain farads and fF. The 140 fF is the wiring of CI's top plate over its own bottom plate,
which no earlier cell had.

Fix: virbel.extraction reads the p suffix too, and its tests check 140.4f, 0.1404p and 3e-15 alike
and still refuse other suffixes.
