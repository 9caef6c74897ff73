Virbel model blocks: two tones from the RF pins to the current that the quad delivers at the IF
* The extracted core at maximum control with the LO running. ifp and ifn meet the load through
* two 0 V sources, so the IF difference is held at zero while the IF common mode moves on the
* load and CMFB as it does in the mixer.

.param tone_amplitude = 1m
.param common_step = 0

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vctl vctrl 0 {vdd}

* bandwidth code 00, the widest
vbw1 bw1 0 0
vbw0 bw0 0 0

* RF tones and LO from the bench sources
xrf rfp rfn two_tone_source amplitude={tone_amplitude}
xlosrc lop lon lo_source

* input match and LO network, as in virbel_mixer
xlgp rfp ginp virbel_lg
xlgn rfn ginn virbel_lg
xlsp ls_p vss virbel_ls
xlsn ls_n vss virbel_ls
xrf_in ginp ginn gp gn sp sn vb_gm vss virbel_rf_in
xlo_in lop lon qgp qgn vb_lo vss virbel_lo_in

xcore gate_p gate_n sp sn vk vb qcp qcn ifp ifn vdd vss virbel_core
xctrl vctrl vk vb vr vbn vbp pd pdb vdd vss virbel_ctrl
xbias vdd vss pd pdb vbn vbp vb_gm vb_lo vr vb_cm virbel_bias
xwires gp gn gate_p gate_n sp sn ls_p ls_n lop lon qgp qgn qcp qcn ifp ifn ifbw_p ifbw_n ct vcmfb
+ vk vb vb_gm vb_lo vr vbn vbp vb_cm bw1 bw0 vss virbel_wires

* IF difference held at zero, common mode on the load
visp ifp ifc 0
visn ifn ifc 0
xload ifc ifc ct vcmfb vbn pd vdd vss virbel_load
xifbw ifbw_p ifbw_n bw1 bw0 pd vdd vss w1p w1n w2p w2n w3p w3n virbel_ifbw
xwells w1p w1n w2p w2n w3p w3n vdd virbel_wells
xcmfb ct vb_cm vcmfb vbn vbp vb_gm vk vb pd pdb vdd vss virbel_cmfb
xnext ifc ifc if_load

* The tones' second-order products raise the quad's DC current as soon as they start, and the
* CMFB takes about 300 ns to follow. This sink carries that rise before t = 0 and lets go at
* t = 0, so the common mode starts where the CMFB would leave it.
istep ifc 0 dc 0 pwl(0 {common_step} 1n 0)

* KLU, about a fifth faster on one conversion point run alone
.options klu

.save v(xrf.sp) v(xrf.sn) i(visp) i(visn)

.control
set wr_singlescale
set wr_vecnames

* -30 and -25 dBm available per tone
alterparam tone_amplitude = @TONE_M30@
alterparam common_step = @STEP_M30@
reset
tran 10p 130n 29n 10p
wrdata conversion_two_tone_m30.dat v(xrf.sp) v(xrf.sn) i(visp) i(visn)

alterparam tone_amplitude = @TONE_M25@
alterparam common_step = @STEP_M25@
reset
tran 10p 130n 29n 10p
wrdata conversion_two_tone_m25.dat v(xrf.sp) v(xrf.sn) i(visp) i(visn)
.endc
.end
