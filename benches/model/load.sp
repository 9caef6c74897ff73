Virbel model blocks: IF load with its common-mode loop, the core left out
* Ideal sinks draw the quad's DC current from each IF pin, so the load sees no quad
* output conductance; once switched, each quad device is cascoded by the steering pair.

vdd vdd 0 {vdd} ac 0
vss vss 0 0
vpd pd 0 0
vctl vctrl 0 {vdd}

* bandwidth code 00, the widest
vbw1 bw1 0 0
vbw0 bw0 0 0

* quad current, with a differential part from vdiff (1 V per A)
vdiff diff 0 dc 0
iqp ifp 0 dc @QUAD_CURRENT@
iqn ifn 0 dc @QUAD_CURRENT@
gdp ifp 0 diff 0 1
gdn ifn 0 diff 0 -1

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

* differential test current: +1 into ifp, -1 into ifn
iifp 0 ifp dc 0 ac 0
iifn ifn 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* IF impedance, differential
alter @iifp[acmag] = 1
alter @iifn[acmag] = 1
ac lin 3 30meg 50meg
wrdata load_if.dat v(ifp) v(ifn)

* IF noise of the load, the CMFB and the next stage
noise v(ifp, ifn) iifp lin 2 40meg 50meg
setplot previous
wrdata load_noise.dat onoise_spectrum inoise_spectrum

* IF impedance at each bank code, 50 to 300 MHz in 50 MHz steps for the bank IFs
foreach code 00 01 10 11
  let high = @SUPPLY@ * floor($code / 10)
  let low = @SUPPLY@ * ($code - 10 * floor($code / 10))
  alter vbw1 dc = $&high
  alter vbw0 dc = $&low
  ac lin 6 50meg 300meg
  wrdata load_bank_{$code}.dat v(ifp) v(ifn)
end
alter vbw1 dc = 0
alter vbw0 dc = 0
alter @iifp[acmag] = 0
alter @iifn[acmag] = 0

* supply to the IF output
alter @vdd[acmag] = 1
ac lin 3 1meg 10meg
wrdata load_supply.dat v(ifp) v(ifn)
alter @vdd[acmag] = 0

* differential DC swing, up to the whole quad current on one side
dc vdiff -@QUAD_CURRENT@ @QUAD_CURRENT@ @CURRENT_STEP@
wrdata load_swing.dat v(ifp) v(ifn)
.endc
.end
