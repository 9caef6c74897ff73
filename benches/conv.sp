Virbel conversion gain against the control voltage
.include $ROOT/spice/virbel.spice
.include $ROOT/benches/fixtures.spice

* supplies and static inputs
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vctl vctrl 0 {vdd}

* bandwidth code 00, the widest
vbw1 bw1 0 0
vbw0 bw0 0 0

xrf rfp rfn rf_source
xlo lop lon lo_source
xdut vdd vss rfp rfn lop lon ifp ifn vctrl pd bw1 bw0 virbel
xnext ifp ifn if_load

* KLU, about a fifth faster on one conversion point run alone
.options klu

.save v(vdd) v(rfp) v(rfn) v(ifp) v(ifn) i(vdd)

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = "$&supply"

* 0.1 V steps from 0 to vdd; 30 ns settling, then one 100 ns window
foreach code 0000 0100 0200 0300 0400 0500 0600 0700 0800 0900 1000 1100 1200 1300 1400 1500 1600 1700 1800 1900
  let control = $code / 1000
  if control < $supply + 0.001
    alter vctl dc = $&control
    tran 10p 130n 29n 10p
    wrdata conv_{$code}.dat v(rfp) v(rfn) v(ifp) v(ifn)
    meas tran idd avg i(vdd) from=30n to=130n
    let power_mw = -idd * $supply * 1000
  end
end

* the last point run is maximum control
print power_mw
.endc
.end
