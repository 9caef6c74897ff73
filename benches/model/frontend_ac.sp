Virbel model blocks: input network, transconductor and steering pair at RF
* The extracted core with its LO gates held at the LO peak and its IF pins held at their
* DC level, so the currents in vifp and vifn are the RF current that the quad passes.
* The last runs hold the LO gates at each phase for the quad's own noise at the IF.

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vctl vctrl 0 {vdd}

* RF through an ideal balun into the 50 ohm source resistors
vin in 0 dc 0 ac 1
ebalp rsp 0 in 0 0.5
ebaln rsn 0 in 0 -0.5
rsrcp rsp rfp 50
rsrcn rsn rfn 50

* input match, as in virbel_mixer
xlgp rfp ginp virbel_lg
xlgn rfn ginn virbel_lg
xlsp ls_p vss virbel_ls
xlsn ls_n vss virbel_ls
xrf ginp ginn gp gn sp sn vb_gm vss virbel_rf_in

xcore gate_p gate_n sp sn vk vb qcp qcn ifp ifn vdd vss virbel_core
xctrl vctrl vk vb vr vbn vbp pd pdb vdd vss virbel_ctrl
xbias vdd vss pd pdb vbn vbp vb_gm vb_lo vr vb_cm virbel_bias
xwires gp gn gate_p gate_n sp sn ls_p ls_n lop lon qgp qgn qcp qcn ifp ifn ifbw_p ifbw_n ct vcmfb
+ vk vb vb_gm vb_lo vr vbn vbp vb_cm bw1 bw0 vss virbel_wires

* held inputs
vqgp qgp 0 dc @LO_HIGH@
vqgn qgn 0 dc @LO_LOW@
vifp ifp 0 dc @IF_LEVEL@
vifn ifn 0 dc @IF_LEVEL@

* wire nets of the cells left out
rlop lop 0 1g
rlon lon 0 1g
rct ct 0 1g
rvcmfb vcmfb 0 1g
rifbw_p ifbw_p 0 1g
rifbw_n ifbw_n 0 1g
rbw1 bw1 0 1g
rbw0 bw0 0 1g

* IF currents as voltages for .noise
hifp outp 0 vifp 1
hifn outn 0 vifn 1

.control
set wr_singlescale
set wr_vecnames

* RF transfer at each control step, image and RF
foreach code 0000 0100 0200 0300 0400 0500 0600 0700 0800 0900 1000 1100 1200 1300 1400 1500 1600 1700 1800 1900
  let control = $code / 1000
  if control < @SUPPLY@ + 0.001
    alter vctl dc = $&control
    ac lin 3 2.34g 2.44g
    wrdata frontend_ac_{$code}.dat v(rfp) v(rfn) v(gate_p) v(gate_n) v(sp) v(sn) i(vifp) i(vifn)
  end
end

* noise of the RF stage into the held IF pins, image and RF
alter @vin[acmag] = 1
noise v(outp, outn) vin lin 2 2.34g 2.44g
setplot previous
wrdata frontend_noise.dat onoise_spectrum inoise_spectrum

* noise at the IF and at RF, where the quad's flicker noise has faded, with the LO gates held at
* each phase from one peak to the other, for the quad's share
foreach phase @PHASES@
  let lo = @LO_SWING@ * cos(pi * $phase / @PHASE_STEPS@)
  let high = @LO_LEVEL@ + lo / 2
  let low = @LO_LEVEL@ - lo / 2
  alter vqgp dc = $&high
  alter vqgn dc = $&low
  noise v(outp, outn) vin lin 2 50meg 2.44g
  setplot previous
  wrdata frontend_phase_{$phase}.dat onoise_spectrum inoise_spectrum
end
.endc
.end
