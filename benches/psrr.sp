Virbel rejection of a 10 MHz supply ripple at maximum gain
.include $ROOT/spice/virbel.spice
.include $ROOT/benches/fixtures.spice

* 10 mV peak at 10 MHz on the shared supply
vdd vdd 0 dc {vdd} sin({vdd} 10m 10meg)
vss vss 0 0
vpd pd 0 0
vctl vctrl 0 {vdd}

* bandwidth code, 00 (the widest) unless a row sets bw1 and bw0
.param bw1 = 0 bw0 = 0
vbw1 bw1 0 {bw1 * vdd}
vbw0 bw0 0 {bw0 * vdd}

* RF sources present but silent, LO running
xrf rfp rfn rf_source amplitude=0
xlo lop lon lo_source
xdut vdd vss rfp rfn lop lon ifp ifn vctrl pd bw1 bw0 virbel
xnext ifp ifn if_load

* KLU, about a fifth faster on one conversion point run alone
.options klu

.save v(vdd) v(ifp) v(ifn)

.control
set wr_singlescale
set wr_vecnames
tran 10p 130n 29n 10p
wrdata psrr.dat v(vdd) v(ifp) v(ifn)
.endc
.end
