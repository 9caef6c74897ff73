Virbel model blocks: two tones of differential current into the IF load, the core left out
* Ideal sinks draw the quad's DC current from each IF pin, as in load.sp, and two tones of
* differential current stand for what the quad delivers at each input power.

.param tone_current = 0

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vctl vctrl 0 {vdd}

* bandwidth code 00, the widest
vbw1 bw1 0 0
vbw0 bw0 0 0

* quad current, DC and two tones, drawn from ifp and put back into ifn
iqp ifp 0 dc @QUAD_CURRENT@
iqn ifn 0 dc @QUAD_CURRENT@
itone1 ifp ifn dc 0 sin(0 {tone_current} 50meg)
itone2 ifp ifn dc 0 sin(0 {tone_current} 60meg)

* the tone current as a voltage, so that the record shows what was driven
vtone tone 0 dc 0 sin(0 {tone_current} 50meg)

xload ifp ifn ct vcmfb vbn pd vdd vss virbel_load
xifbw ifbw_p ifbw_n bw1 bw0 pd vdd vss w1p w1n w2p w2n w3p w3n virbel_ifbw
xwells w1p w1n w2p w2n w3p w3n vdd virbel_wells
xcmfb ct vb_cm vcmfb vbn vbp vb_gm vk vb pd pdb vdd vss virbel_cmfb
xctrl vctrl vk vb vr vbn vbp pd pdb vdd vss virbel_ctrl
xbias vdd vss pd pdb vbn vbp vb_gm vb_lo vr vb_cm virbel_bias
xwires gp gn gate_p gate_n sp sn ls_p ls_n lop lon qgp qgn qcp qcn ifp ifn ifbw_p ifbw_n ct vcmfb
+ vk vb vb_gm vb_lo vr vbn vbp vb_cm bw1 bw0 vss virbel_wires
xnext ifp ifn if_load

* wire nets of the cells left out
rgp gp 0 1g
rgn gn 0 1g
rgate_p gate_p 0 1g
rgate_n gate_n 0 1g
rsp sp 0 1g
rsn sn 0 1g
rls_p ls_p 0 1g
rls_n ls_n 0 1g
rlop lop 0 1g
rlon lon 0 1g
rqgp qgp 0 1g
rqgn qgn 0 1g
rqcp qcp 0 1g
rqcn qcn 0 1g

* KLU, about a fifth faster on one conversion point run alone
.options klu

.save v(tone) v(ifp) v(ifn)

.control
set wr_singlescale
set wr_vecnames

* the differential-mode current per tone that the quad delivers at -30 and -25 dBm
alterparam tone_current = @CURRENT_M30@
reset
tran 10p 130n 29n 10p
wrdata load_two_tone_m30.dat v(tone) v(ifp) v(ifn)

alterparam tone_current = @CURRENT_M25@
reset
tran 10p 130n 29n 10p
wrdata load_two_tone_m25.dat v(tone) v(ifp) v(ifn)
.endc
.end
