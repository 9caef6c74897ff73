Virbel supply current in power-down
.include $ROOT/spice/virbel.spice
.include $ROOT/benches/fixtures.spice

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 {vdd}
vctl vctrl 0 0

* bandwidth code 00, the widest
vbw1 bw1 0 0
vbw0 bw0 0 0

* RF and LO sources present but idle
xrf rfp rfn rf_source amplitude=0
xlo lop lon lo_source amplitude=0
xdut vdd vss rfp rfn lop lon ifp ifn vctrl pd bw1 bw0 virbel
xnext ifp ifn if_load

.save v(vdd) i(vdd)

* A failed operating point falls back to a transient one, so the current is taken
* from the end of a real transient, at both ends of the control range. Each
* printed value is judged.
.control
tran 10n 2u 0 10n
meas tran idd avg i(vdd) from=1.5u to=2u
let idd_ua = -1e6 * idd
print idd_ua
let supply = v(vdd)[0]
alter vctl dc = $&supply
tran 10n 2u 0 10n
meas tran idd avg i(vdd) from=1.5u to=2u
let idd_ua = -1e6 * idd
print idd_ua
.endc
.end
