Virbel DSB noise figure, an estimate from .noise with the quad balanced
.include $ROOT/spice/virbel.spice
.include $ROOT/benches/fixtures.spice

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vctl vctrl 0 {vdd}

* bandwidth code 00, the widest
vbw1 bw1 0 0
vbw0 bw0 0 0

* one input for .noise: an ideal balun feeds the two 50 ohm source resistors;
* the transient also uses it, at -40 dBm available
vin in 0 dc 0 ac 1 sin(0 8.944m 2.44g)
ebalp sp 0 in 0 0.5
ebaln sn 0 in 0 -0.5
rsrcp sp rfp 50
rsrcn sn rfn 50

* the LO sources sit at 0 V in .noise, so the quad is at its balanced point
xlo lop lon lo_source
xdut vdd vss rfp rfn lop lon ifp ifn vctrl pd bw1 bw0 virbel
xnext ifp ifn if_load

.control
set wr_singlescale
set wr_vecnames

* RF stage into the quad sources, at the RF and image frequencies
noise v(xdut.xmixer.xcore.yp, xdut.xmixer.xcore.yn) vin lin 2 2.34g 2.44g
setplot noise1
wrdata noise_rf.dat onoise_spectrum inoise_spectrum

* quad, load and CMFB at the IF
noise v(ifp, ifn) vin lin 2 49meg 50meg
setplot noise3
wrdata noise_if.dat onoise_spectrum inoise_spectrum

* conversion from the quad sources to the IF output, LO running
tran 10p 130n 29n 10p
wrdata noise_tran.dat v(xdut.xmixer.xcore.yp) v(xdut.xmixer.xcore.yn) v(ifp) v(ifn)
.endc
.end
