Virbel control translator alone: steering drive at both ends of the control range

* Bias nets at the whole circuit's operating point (vctrl at vdd, pd low) of each corner,
* picked by the corner's supply: 1.7 V is ss_cold, 1.8 V tt, 1.9 V ff_hot.
.param vr_bias = {vdd < 1.75 ? 1.1629 : (vdd > 1.85 ? 1.3207 : 1.2306)}
.param vbn_bias = {vdd < 1.75 ? 0.79272 : (vdd > 1.85 ? 0.7979 : 0.78537)}
.param vbp_bias = {vdd < 1.75 ? 0.44164 : (vdd > 1.85 ? 0.75549 : 0.60999)}

vdd vdd 0 {vdd}
vss vss 0 0
vvr vr 0 {vr_bias}
vvbn vbn 0 {vbn_bias}
vvbp vbp 0 {vbp_bias}
vpd pd 0 0
vpdb pdb 0 {vdd}
vctl vctrl 0 0
xdut vctrl vk vb vr vbn vbp pd pdb vdd vss virbel_ctrl

.save v(vdd) v(vk) v(vb)

* The drive is printed in the direction each end asks for: the bleed gate above the keep
* gate at vctrl = 0, the keep gate above the bleed gate at vctrl = vdd.
.control
op
let steer_v = v(vb) - v(vk)
print steer_v
let supply = v(vdd)
alter vctl dc = $&supply
op
let steer_v = v(vk) - v(vb)
print steer_v
.endc
.end
