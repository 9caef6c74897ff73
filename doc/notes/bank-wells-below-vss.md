# Bank wells left below vss in power-down

The first run of the pd-entry bench (benches/pd_entry.sp at ff_hot and tt, `signoff sim
records/virbel.toml pd_entry`, outside CI) showed the bank's inner nodes falling to -1.23 V at
ff_hot and -1.12 V at tt when pd rose, and then rising by leakage alone, under 1 mV/us. They
would sit there for the whole power-down. At code 11 each switch's gate stays at vdd from the
decoder, so its gate oxide would see about 3.1 V at ff_hot, far over a 1.8 V device's rating.
No row checks the voltage across a device.

Cause: the load's clamps pull the IF to vss in about 10 ns, and the capacitors' channel charge
drives the inner nodes down with it. The diode-connected holds conduct only when a node rises,
and the wells' junctions to the deep n-well are only biased further off.

Fix: a 2 um nfet_01v8 in each well, from the inner node to vss with its gate on pd, clamps the
node in power-down. The same bench at ff_hot now reads a kick of 67 mV that is gone within tens
of ns, 27.7 uA of peak well-junction current (1 ns mean) and pA into the substrate.
