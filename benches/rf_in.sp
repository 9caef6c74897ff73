Virbel input network alone: coupling capacitance and its balance at 2.44 GHz

vss vss 0 0
vbias vb_gm 0 dc 0.6

* each pin driven, its gate held, the sources held
vinp ginp 0 dc 0 ac 1
vinn ginn 0 dc 0 ac 1
vgp gp 0 dc 0.6
vgn gn 0 dc 0.6
vsp sp 0 dc 0
vsn sn 0 dc 0
xnet ginp ginn gp gn sp sn vb_gm vss virbel_rf_in

.control
ac lin 1 2.44g 2.44g
let coupling_p = imag(i(vgp)) / (2 * pi * 2.44e9)
let coupling_n = imag(i(vgn)) / (2 * pi * 2.44e9)
let coupling_pf = 1e12 * abs(coupling_p)
let imbalance_pct = 100 * abs(coupling_p - coupling_n) / abs(coupling_p)
print coupling_pf imbalance_pct
.endc
.end
