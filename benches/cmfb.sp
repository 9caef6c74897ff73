Virbel common-mode loop gain by Tian's method
.include $ROOT/spice/virbel.spice
.include $ROOT/benches/fixtures.spice

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vctl vctrl 0 0

* bandwidth code, 00 (the widest) unless a row sets bw1 and bw0
.param bw1 = 0 bw0 = 0
vbw1 bw1 0 {bw1 * vdd}
vbw0 bw0 0 {bw0 * vdd}

* RF idle, LO held at its balanced operating point
xrf rfp rfn rf_source amplitude=0
xlo lop lon lo_source amplitude=0
xnext ifp ifn if_load

* the top level with its CMFB loop opened at vcmfb
xmixer vdd vss rfp rfn lop lon ifp ifn vctrl pd bw1 bw0 pdb vbn vbp vb_gm vk vb vb_cm ct vcmfb_in
+ virbel_mixer
xcmfb ct vb_cm vcmfb_out vbn vbp vb_gm vk vb pd pdb vdd vss virbel_cmfb

* probe: voltage injection through vi, current injection through ii
vi x vcmfb_out dc 0 ac 1
ii 0 x dc 0 ac 0
vs vcmfb_in x dc 0

* The operating point starts from the regulating state, with the common mode at its reference
* (0.69 vdd) and the integrator inside its range. A loop of the wrong sign also solves latched
* towards either rail, where it has no loop gain left to measure.
.nodeset v(ct)={0.69*vdd} v(xcmfb.vi)=0.8

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = "$&supply"
let maxcode = floor(supply * 1000 + 0.5)
set maxcode = "$&maxcode"

* both ends of the control range
foreach code 0000 1700 1800 1900
  if ($code = 0) | ($code = $maxcode)
    let control = $code / 1000
    alter vctl dc = $&control
    alter vi acmag = 1
    alter ii acmag = 0
    ac dec 20 1k 10g
    set voltage_run = $curplot
    alter vi acmag = 0
    alter ii acmag = 1
    ac dec 20 1k 10g
    let v_vinj = {$voltage_run}.v(x)
    let i_vinj = {$voltage_run}.i(vi)
    let v_iinj = v(x)
    let i_iinj = i(vi)
    wrdata cmfb_{$code}.dat v_vinj i_vinj v_iinj i_iinj
  end
end
.endc
.end
