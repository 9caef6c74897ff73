Virbel conversion gain against IF frequency at maximum control
.include $ROOT/spice/virbel.spice
.include $ROOT/benches/fixtures.spice

.param lo_hz = 2.39g

* supplies and static inputs
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vctl vctrl 0 {vdd}

* bandwidth code, 00 (the widest) unless the run sets bw1 and bw0
.param bw1 = 0 bw0 = 0
vbw1 bw1 0 {bw1 * vdd}
vbw0 bw0 0 {bw0 * vdd}

* RF held at 2.44 GHz, the LO moved below it
xrf rfp rfn rf_source
xlo lop lon lo_source frequency={lo_hz}
xdut vdd vss rfp rfn lop lon ifp ifn vctrl pd bw1 bw0 virbel
xnext ifp ifn if_load

* KLU, about a fifth faster on one conversion point run alone
.options klu

.save v(vdd) v(bw1) v(bw0) v(rfp) v(rfn) v(ifp) v(ifn) v(xrf.sp) v(xrf.sn) v(xlo.sp) v(xlo.sn)

.control
set wr_singlescale
set wr_vecnames

* IF from 20 to 300 MHz; 30 ns settling, one 100 ns window
foreach mhz 0020 0050 0100 0150 0200 0250 0300
  let lo_freq = (2440 - $mhz) * 1e6
  alterparam lo_hz = $&lo_freq
  reset
  tran 10p 130n 29n 10p
  wrdata if_response_{$mhz}.dat v(rfp) v(rfn) v(ifp) v(ifn) v(xrf.sp) v(xrf.sn) v(xlo.sp) v(xlo.sn) v(vdd) v(bw1) v(bw0)
end
.endc
.end
