# Supply rejection lost in the drawn load

With the first virbel_load layout in the whole circuit, the psrr bench at tt read 79.4 dB against
86.8 dB with the load's schematic (the CMFB still a schematic).

Cause: the extraction put unequal wiring capacitance on the two outputs. Each PMOS row had its
straps in the order vdd, ifp, ifn, so ifp lay next to vdd and took 1 fF more from it. In the sink
row the ifp strap was longer than the ifn strap and lay next to the vss strap, and the sink units
of three fingers put more source columns beside the ifp drains. Together ifp carried about 2 fF
more to ground. The common-mode ripple that the supply puts on the IF nodes then turns into a
differential signal at about the 80 dB level.

Fix: vdd runs along the middle of each PMOS row with ifp and ifn 3 um either side, the sink row
has vss and pd at equal distances outside ifp and ifn, both IF straps run the whole row, and each
sink unit has four fingers with sources at both ends. ifp and ifn now differ by 0.01 fF to vdd and
0.4 fF to ground, and the psrr bench reads 85.7 dB.
