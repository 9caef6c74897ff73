# Bias points higher than planned

The first operating points assumed lower thresholds than the kit gives. The operating-point table
of the design document (Operating point) now carries the values below. nfet_01v8 has a threshold
near 0.7 V and pfet_01v8 near 1.0 V at tt (1.1 V at ss_cold).

Fixes:
- vb_gm is about 0.8 V, not 0.65 V, for 1.5 mA in each transconductor device.
- The transconductor replica is one 4.8 um finger. A 2.4 um finger gave only 1.18 mA in M1, because
  the narrow device has a higher threshold and the replica runs at Vds = 0.8 V while M1 sees 0.4 V,
  which matters at L = 0.15 um.
- The PMOS sources are 400 um wide at L = 0.5 um so that their gates stay above 0.35 V at ss_cold.
