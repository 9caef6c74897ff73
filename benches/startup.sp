Virbel bias start-up from supply ramps and from power-down
.include $ROOT/spice/virbel.spice
.include $ROOT/benches/fixtures.spice

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0
vpd pd 0 dc 0 pwl(0 0 1 0)
vctl vctrl 0 {vdd}

* bandwidth code 00, the widest
vbw1 bw1 0 0
vbw0 bw0 0 0

* RF and LO idle
xrf rfp rfn rf_source amplitude=0
xlo lop lon lo_source amplitude=0
xdut vdd vss rfp rfn lop lon ifp ifn vctrl pd bw1 bw0 virbel
xnext ifp ifn if_load

* Copies of the start-up sense resistor and the core resistor of virbel_bias, to turn
* the two voltages into a current ratio. Keep their sizes equal to RSU and RS.
vrsu rsu_top 0 1
xrsu rsu_top 0 0 sky130_fd_pr__res_high_po W=0.69 L=19 mult=1
vrs rs_top 0 1
xrs rs_top 0 0 sky130_fd_pr__res_high_po W=1.41 L=38 mult=1

* reference: the intended state, reached from a guess near it
.nodeset v(xdut.vbn)=0.8 v(xdut.vbp)=0.6

.save v(vdd) v(pd) v(xdut.xmixer.xbias.ns) v(xdut.xmixer.xbias.sr) i(vrsu) i(vrs)

.control
op
let supply = v(vdd)
set supply = "$&supply"
let core_ref = v(xdut.xmixer.xbias.ns)
let rsu_ohm = -1 / i(vrsu)
let rs_ohm = -1 / i(vrs)
set core_ref = "$&core_ref"
set rsu_ohm = "$&rsu_ohm"
set rs_ohm = "$&rs_ohm"
echo reference core drop $core_ref V, RSU $rsu_ohm ohm, RS $rs_ohm ohm

* 1 us supply ramp, pd low
alter @vdd[pwl] = [ 0 0 1u $supply ]
tran 2n 4u 0 2n uic
meas tran core_a avg v(xdut.xmixer.xbias.ns) from=3.5u to=4u
meas tran leg_a avg v(xdut.xmixer.xbias.sr) from=3.5u to=4u
let ratio_a = core_a / $core_ref
let leg_a_pct = 100 * (leg_a / $rsu_ohm) / (core_a / $rs_ohm)
set ratio_a = "$&ratio_a"
set leg_a_pct = "$&leg_a_pct"

* 100 us supply ramp, pd low
alter @vdd[pwl] = [ 0 0 100u $supply ]
tran 50n 110u 0 50n uic
meas tran core_b avg v(xdut.xmixer.xbias.ns) from=108u to=110u
meas tran leg_b avg v(xdut.xmixer.xbias.sr) from=108u to=110u
let ratio_b = core_b / $core_ref
let leg_b_pct = 100 * (leg_b / $rsu_ohm) / (core_b / $rs_ohm)
set ratio_b = "$&ratio_b"
set leg_b_pct = "$&leg_b_pct"

* supply up with pd high, pd released 1 us later
alter @vdd[pwl] = [ 0 0 1u $supply ]
alter @vpd[pwl] = [ 0 0 1u $supply 2u $supply 2.0002u 0 ]
tran 2n 5u 0 2n uic
meas tran core_c avg v(xdut.xmixer.xbias.ns) from=4.5u to=5u
meas tran leg_c avg v(xdut.xmixer.xbias.sr) from=4.5u to=5u
let ratio_c = core_c / $core_ref
let leg_c_pct = 100 * (leg_c / $rsu_ohm) / (core_c / $rs_ohm)
set ratio_c = "$&ratio_c"
set leg_c_pct = "$&leg_c_pct"

echo cases: 1 us ramp $ratio_a, 100 us ramp $ratio_b, pd release $ratio_c
compose ratios values $ratio_a $ratio_b $ratio_c
compose legs values $leg_a_pct $leg_b_pct $leg_c_pct
let ratio_min = vecmin(ratios)
let ratio_max = vecmax(ratios)
let release_pct = vecmax(abs(legs))
print ratio_min ratio_max release_pct
.endc
.end
