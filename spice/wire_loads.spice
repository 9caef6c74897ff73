* Wires between the drawn cells, taken from the drawn macro (virbel_macro)

* Each capacitance is what the macro's extraction adds to the net beyond the leaves' own
* extractions, to ground and to every other net, lumped to vss (layout/virbel_macro.tcl, run
* through make pex). Resistance is the strap's length in squares of metal 3 (47 mOhm per square),
* split as a pi, where a few ohms count. These stay estimates, since the main configuration
* simulates each leaf from its own extraction and no parent cell.
.subckt virbel_wires gp gn gate_p gate_n sp sn ls_p ls_n lop lon qgp qgn qcp qcn ifp ifn ifbw_p
+ ifbw_n ct vcmfb vk vb vb_gm vb_lo vr vbn vbp vb_cm bw1 bw0 vss
* RF gates, input network to core, 14 um
cgp gp vss 0.95f
rgp gp gate_wire_p 0.3
cgp_core gate_wire_p vss 0.95f
cgn gn vss 0.9f
rgn gn gate_wire_n 0.3
cgn_core gate_wire_n vss 0.9f

* Gate resistance of M1 and M2, an estimate: 24 fingers of 5 um fed at both ends. The
* extraction is capacitance only, so the poly's resistance is put in at the core's edge.
rgate_p gate_wire_p gate_p 5.6
rgate_n gate_wire_n gate_n 5.6

* RF sources, core to Ls and the ls pins, 23 um
csp sp vss 1.85f
rsp sp ls_p 0.4
csp_ls ls_p vss 1.85f
csn sn vss 1.7f
rsn sn ls_n 0.4
csn_ls ls_n vss 1.7f

* LO feed from the pins on the IF side down each outer edge, 180 um
clop lop vss 17.8f
clon lon vss 16.2f

* LO gates, LO network to core, 31 um
cqgp qgp vss 3.3f
cqgn qgn vss 2.9f

* Gate resistance of the quad, an estimate: each LO side drives two devices of 8 fingers,
* 17 Ohm each, fed at both ends
rqgp qgp qcp 8.5
rqgn qgn qcn 8.5

* IF from the core to the load, out to the bank's outer corners and the pins, 223 um of metal 3,
* the bank at the far end of about 185 um of strap 2.5 to 3 um wide
cifp ifp vss 14.9f
rifbw_p ifp ifbw_p 3.4
cifbw_p_bank ifbw_p vss 14.9f
cifn ifn vss 13.05f
rifbw_n ifn ifbw_n 3.4
cifbw_n_bank ifbw_n vss 13.05f

* CMFB sense and PMOS gate line, 252 um and 227 um
cct ct vss 30.4f
cvcmfb vcmfb vss 26.2f

* steering gates from the translator, 161 um and 164 um
cvk vk vss 25.2f
cvb vb vss 24.3f

* bias lines
cvb_gm vb_gm vss 36.6f
cvb_lo vb_lo vss 26.8f
cvr vr vss 7.4f
cvbn vbn vss 40.8f
cvbp vbp vss 18.1f
cvb_cm vb_cm vss 32.8f

* bandwidth code from the pins on the control edge, 158 um
cbw1 bw1 vss 14.7f
cbw0 bw0 vss 14.1f
.ends virbel_wires

* Bandwidth bank's isolated p-wells, taken from the drawn cell. Each inner node is a p-well in
* a deep n-well at vdd, 7.15 um tall and as long as its unit's row. Magic extracts the junction
* as a plain capacitor of 0.136 fF/um2, about 0.4 of the kit's junction at 1.7 V of reverse bias
* and without its leakage, so make leaves those capacitors out of the bank's extraction and the
* kit's junction goes in here with the drawn area and perimeter.
.subckt virbel_wells w1p w1n w2p w2n w3p w3n vdd
dw1p w1p vdd virbel_well_junction area=399.0 pj=125.9
dw1n w1n vdd virbel_well_junction area=399.0 pj=125.9
dw2p w2p vdd virbel_well_junction area=362.1 pj=115.6
dw2n w2n vdd virbel_well_junction area=362.1 pj=115.6
dw3p w3p vdd virbel_well_junction area=389.8 pj=123.3
dw3n w3n vdd virbel_well_junction area=389.8 pj=123.3
.ends virbel_wells

* The kit's pw2dn junction with its corner parameters, but without its 0.9 nohm series
* resistance: at a node held only through gigaohms that makes ngspice's matrix singular.
.model virbel_well_junction d level=3 tlevc=1 area=1e12 cj={sw_pw_dnw_cj*1e-12} mj=0.33982
+ pb=0.58758 cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 cta=0.0016157
+ ctp=0.0008 tpb=0.0025003 tphp=0.001675 js=1.4693e-017 jsw=7.41e-018 n=1.0791 rs=0
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 eg=1.17 xti=3.0 tref=30
