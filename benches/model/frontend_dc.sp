Virbel model blocks: DC transfer of the transconductor and the quad
* The extracted core at maximum control with its RF gates, LO gates and IF pins held.
* The M1 source currents are read in vsrcp and vsrcn below the degeneration inductors.

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vctl vctrl 0 {vdd}

* differential and common drive of the RF gates
vrfd rfd 0 dc 0
vrfcp rfcp 0 dc @GATE_LEVEL@
vrfcn rfcn 0 dc @GATE_LEVEL@
egp gp rfcp rfd 0 0.5
egn gn rfcn rfd 0 -0.5

* the same for the LO gates
vlod lod 0 dc @LO_SWING@
vlocp locp 0 dc @LO_LEVEL@
vlocn locn 0 dc @LO_LEVEL@
eqp qgp locp lod 0 0.5
eqn qgn locn lod 0 -0.5

xlsp ls_p srcp virbel_ls
xlsn ls_n srcn virbel_ls
vsrcp srcp 0 dc 0
vsrcn srcn 0 dc 0

xcore gate_p gate_n sp sn vk vb qcp qcn ifp ifn vdd vss virbel_core
xctrl vctrl vk vb vr vbn vbp pd pdb vdd vss virbel_ctrl
xbias vdd vss pd pdb vbn vbp vb_gm vb_lo vr vb_cm virbel_bias
xwires gp gn gate_p gate_n sp sn ls_p ls_n lop lon qgp qgn qcp qcn ifp ifn ifbw_p ifbw_n ct vcmfb
+ vk vb vb_gm vb_lo vr vbn vbp vb_cm bw1 bw0 vss virbel_wires

vifp ifp 0 dc @IF_LEVEL@
vifn ifn 0 dc @IF_LEVEL@

rlop lop 0 1g
rlon lon 0 1g
rct ct 0 1g
rvcmfb vcmfb 0 1g
rifbw_p ifbw_p 0 1g
rifbw_n ifbw_n 0 1g
rbw1 bw1 0 1g
rbw0 bw0 0 1g

.control
set wr_singlescale
set wr_vecnames

* differential gate sweep, LO held at its peak
dc vrfd -0.3 0.3 0.01
wrdata frontend_dc_differential.dat v(gate_p) v(gate_n) v(sp) v(sn) i(vsrcp) i(vsrcn) i(vifp) i(vifn)

* one gate alone, for the even-order term of each side
alter vrfcn dc = @GATE_LEVEL@
dc vrfcp @GATE_LOW@ @GATE_HIGH@ 0.005
wrdata frontend_dc_single.dat v(gate_p) v(sp) i(vsrcp)

* quad transfer: LO swept with a small differential RF offset of each sign
alter vrfcp dc = @GATE_LEVEL@
alter vrfd dc = @GATE_STEP@
dc vlod @LO_SWEEP_LOW@ @LO_SWEEP_HIGH@ 0.01
wrdata frontend_dc_quad_plus.dat i(vifp) i(vifn)
alter vrfd dc = -@GATE_STEP@
dc vlod @LO_SWEEP_LOW@ @LO_SWEEP_HIGH@ 0.01
wrdata frontend_dc_quad_minus.dat i(vifp) i(vifn)

* IF pins pulled down at the LO peak, for the swing limit on the quad side
alter vrfd dc = 0
alter vlod dc = @LO_SWING@
dc vifp @IF_LOW@ @IF_LEVEL@ 0.01
wrdata frontend_dc_swing.dat i(vifp) i(vifn)
.endc
.end
