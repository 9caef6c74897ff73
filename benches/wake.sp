Virbel wake-up from power-down with RF and LO running
.include $ROOT/spice/virbel.spice
.include $ROOT/benches/fixtures.spice

vdd vdd 0 {vdd}
vss vss 0 0
vctl vctrl 0 {vdd}

* bandwidth code, 00 (the widest) unless a row sets bw1 and bw0
.param bw1 = 0 bw0 = 0
vbw1 bw1 0 {bw1 * vdd}
vbw0 bw0 0 {bw0 * vdd}

* pd from a CMOS driver: 100 ohm, 200 ps fall at t = 0
vpd pdsrc 0 pwl(0 {vdd} 200p 0)
rpd pdsrc pd 100

xrf rfp rfn rf_source
xlo lop lon lo_source
xdut vdd vss rfp rfn lop lon ifp ifn vctrl pd bw1 bw0 virbel
xnext ifp ifn if_load

* KLU, about a fifth faster on one conversion point run alone
.options klu

.save v(vdd) v(rfp) v(rfn) v(ifp) v(ifn)

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = "$&supply"
let maxcode = floor(supply * 1000 + 0.5)
set maxcode = "$&maxcode"

* maximum control, and a low and a middle setting of the gain law
foreach code 1000 1200 1700 1800 1900
  let control = $code / 1000
  if ($code <= 1200) | ($code = $maxcode)
    alter vctl dc = $&control

    * steady: pd low throughout, final amplitude from the last 100 ns
    alter @vpd[pwl] = [ 0 0 1u 0 ]
    tran 10p 130n 29n 10p
    wrdata wake_steady_{$code}.dat v(rfp) v(rfn) v(ifp) v(ifn)

    * release: operating point in power-down, pd falls at t = 0
    alter @vpd[pwl] = [ 0 $supply 200e-12 0 ]
    tran 10p 700n 0 10p
    wrdata wake_release_{$code}.dat v(rfp) v(rfn) v(ifp) v(ifn)
  end
end
.endc
.end
