* Virbel macro: the eight drawn cells and the straps between them, for LVS and the macro's own
* sign-off. The inductors stay outside, so the RF pins are the inner end of each Lg (ginp, ginn)
* and the upper end of each Ls (ls_p, ls_n).

.subckt virbel_macro vdd vss ginp ginn ls_p ls_n lop lon ifp ifn vctrl pd bw1 bw0
* signal path
xrf ginp ginn gp gn ls_p ls_n vb_gm vss virbel_rf_in
xlo lop lon qgp qgn vb_lo vss virbel_lo_in
xcore gp gn ls_p ls_n vk vb qgp qgn ifp ifn vdd vss virbel_core
xload ifp ifn ct vcmfb vbn pd vdd vss virbel_load
xifbw ifp ifn bw1 bw0 pd vdd vss w1p w1n w2p w2n w3p w3n virbel_ifbw

* control, bias and the common-mode loop
xctrl vctrl vk vb vr vbn vbp pd pdb vdd vss virbel_ctrl
xbias vdd vss pd pdb vbn vbp vb_gm vb_lo vr vb_cm virbel_bias
xcmfb ct vb_cm vcmfb vbn vbp vb_gm vk vb pd pdb vdd vss virbel_cmfb
.ends virbel_macro
