Virbel conversion gain and input match across the band at maximum control
.include $ROOT/spice/virbel.spice
.include $ROOT/benches/fixtures.spice

.param rf_hz = 2.44g lo_hz = 2.39g

* supplies and static inputs
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vctl vctrl 0 {vdd}

* bandwidth code 00, the widest
vbw1 bw1 0 0
vbw0 bw0 0 0

xrf rfp rfn rf_source frequency={rf_hz}
xlo lop lon lo_source frequency={lo_hz}
xdut vdd vss rfp rfn lop lon ifp ifn vctrl pd bw1 bw0 virbel
xnext ifp ifn if_load

* KLU, about a fifth faster on one conversion point run alone
.options klu

.save v(rfp) v(rfn) v(ifp) v(ifn) v(xrf.sp) v(xrf.sn) v(xlo.sp) v(xlo.sn)

.control
set wr_singlescale
set wr_vecnames

* Input match with 1 V of differential emf. The LO sources rest at 0 V in .ac, so the quad
* sits at its balanced point.
alter @v.xrf.vp[acmag] = 0.5
alter @v.xrf.vn[acmag] = 0.5
alter @v.xrf.vn[acphase] = 180
ac lin 3 2.40g 2.48g
wrdata band_ac.dat v(xrf.sp) v(xrf.sn) v(rfp) v(rfn)

* RF at 2.40, 2.44 and 2.48 GHz with the LO 50 MHz below; 30 ns settling, one 100 ns window
foreach rf 2400 2440 2480
  let rf_freq = $rf * 1e6
  let lo_freq = ($rf - 50) * 1e6
  alterparam rf_hz = $&rf_freq
  alterparam lo_hz = $&lo_freq
  reset
  tran 10p 130n 29n 10p
  wrdata band_{$rf}.dat v(rfp) v(rfn) v(ifp) v(ifn) v(xrf.sp) v(xrf.sn) v(xlo.sp) v(xlo.sn)
end
.endc
.end
