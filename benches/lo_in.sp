Virbel LO network alone: coupling capacitance and its balance at 2.39 GHz

vss vss 0 0
vbias vb_lo 0 dc 1.0

* each pin driven, its gate held
vinp lop 0 dc 0 ac 1
vinn lon 0 dc 0 ac 1
vgp qgp 0 dc 1.0
vgn qgn 0 dc 1.0
xnet lop lon qgp qgn vb_lo vss virbel_lo_in

.control
ac lin 1 2.39g 2.39g
let coupling_p = imag(i(vgp)) / (2 * pi * 2.39e9)
let coupling_n = imag(i(vgn)) / (2 * pi * 2.39e9)
let coupling_pf = 1e12 * abs(coupling_p)
let imbalance_pct = 100 * abs(coupling_p - coupling_n) / abs(coupling_p)
print coupling_pf imbalance_pct
.endc
.end
