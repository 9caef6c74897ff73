Virbel bias alone: core current after a supply ramp and after a power-down release

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0
vpd pd 0 dc 0 pwl(0 0 1 0)
xdut vdd vss pd pdb vbn vbp vb_gm vb_lo vr vb_cm virbel_bias

* A copy of RS turns the core's drop into its current. Keep its size equal to RS.
vrs rs_top 0 1
xrs rs_top 0 0 sky130_fd_pr__res_high_po W=1.41 L=38 mult=1

* reference: the intended state, reached from a guess near it
.nodeset v(vbn)=0.8 v(vbp)=0.6

.save v(vdd) v(pd) v(xdut.ns) i(vrs)

.control
op
let supply = v(vdd)
set supply = "$&supply"
let core_ref = v(xdut.ns)
set core_ref = "$&core_ref"
let rs_ohm = -1 / i(vrs)
let core_ua = 1e6 * core_ref / rs_ohm
echo reference core current
print core_ua

* 1 us supply ramp, pd low
tran 2n 4u 0 2n uic
meas tran core_a avg v(xdut.ns) from=3.5u to=4u
let ratio = core_a / $core_ref
print ratio

* supply up with pd high, pd released 1 us later
alter @vpd[pwl] = [ 0 0 1u $supply 2u $supply 2.0002u 0 ]
tran 2n 5u 0 2n uic
meas tran core_c avg v(xdut.ns) from=4.5u to=5u
let ratio = core_c / $core_ref
print ratio
.endc
.end
