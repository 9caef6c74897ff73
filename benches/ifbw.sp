Virbel IF bandwidth of each bank code at maximum control
.include $ROOT/spice/virbel.spice
.include $ROOT/benches/fixtures.spice

* The RF stays at 2.44 GHz and the LO moves, so the input match takes no part in the fall
.param lo_frequency = 2.39g

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vctl vctrl 0 {vdd}
vbw1 bw1 0 0
vbw0 bw0 0 0

xrf rfp rfn rf_source
xlo lop lon lo_source frequency={lo_frequency}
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

* IF of 50, 100, 200 and 300 MHz, each code with 30 ns of settling and one 100 ns window.
* The LO then runs at 2.39, 2.34, 2.24 and 2.14 GHz, and RF, LO and IF all hold whole cycles
* in the window.
foreach intermediate 050 100 200 300
  let lo = 2.44e9 - $intermediate * 1e6
  alterparam lo_frequency = $&lo
  reset
  foreach code 00 01 10 11
    let high = $supply * floor($code / 10)
    let low = $supply * ($code - 10 * floor($code / 10))
    alter vbw1 dc = $&high
    alter vbw0 dc = $&low
    tran 10p 130n 29n 10p
    wrdata ifbw_{$code}_{$intermediate}.dat v(rfp) v(rfn) v(ifp) v(ifn)
  end
end
.endc
.end
