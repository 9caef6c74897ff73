* Estimated wires between the undrawn cells and the core's edge

* Lengths are from the macro floorplan in the design document. Ground capacitance is about
* 0.1 fF per um of metal 2 or 3 over substrate. The RF gate and source wires are 2 um and 4 um
* of metal 3 (47 mOhm per square), so they also get their series resistance, split as a pi.
* The core's own nets come from its extraction.
.subckt virbel_wires gp gn gate_p gate_n sp sn ls_p ls_n lop lon qgp qgn qcp qcn ifp ifn ifbw_p
+ ifbw_n ct vcmfb vk vb vb_gm vb_lo vr vbn vbp vb_cm bw1 bw0 vss
* RF gates, input network to core, 150 um
cgp gp vss 7.5f
rgp gp gate_wire_p 3.5
cgp_core gate_wire_p vss 7.5f
cgn gn vss 7.5f
rgn gn gate_wire_n 3.5
cgn_core gate_wire_n vss 7.5f

* Gate resistance of M1 and M2, an estimate: 24 fingers of 5 um fed at both ends. The
* extraction is capacitance only, so the poly's resistance is put in at the core's edge.
rgate_p gate_wire_p gate_p 5.6
rgate_n gate_wire_n gate_n 5.6

* RF sources, core to Ls, 150 um
csp sp vss 10f
rsp sp ls_p 1.8
csp_ls ls_p vss 10f
csn sn vss 10f
rsn sn ls_n 1.8
csn_ls ls_n vss 10f

* LO feed from the pins on the IF side to each edge, 200 um
clop lop vss 20f
clon lon vss 20f

* LO gates, LO network to core, 100 um
cqgp qgp vss 10f
cqgn qgn vss 10f

* Gate resistance of the quad, an estimate: each LO side drives two devices of 8 fingers,
* 17 Ohm each, fed at both ends
rqgp qgp qcp 8.5
rqgn qgn qcn 8.5

* IF to the load and the pins, 150 um
cifp ifp vss 15f
cifn ifn vss 15f

* IF to the bandwidth bank beside the load, 50 um of 2 um metal 3
cifbw_p ifp vss 2.5f
rifbw_p ifp ifbw_p 1.2
cifbw_p_bank ifbw_p vss 2.5f
cifbw_n ifn vss 2.5f
rifbw_n ifn ifbw_n 1.2
cifbw_n_bank ifbw_n vss 2.5f

* CMFB sense and PMOS gate line, 100 um
cct ct vss 10f
cvcmfb vcmfb vss 10f

* steering gates from the translator, 150 um
cvk vk vss 15f
cvb vb vss 15f

* bias lines, 200 um
cvb_gm vb_gm vss 20f
cvb_lo vb_lo vss 20f
cvr vr vss 20f
cvbn vbn vss 20f
cvbp vbp vss 20f
cvb_cm vb_cm vss 20f

* bandwidth code from the pins on the control edge, 200 um
cbw1 bw1 vss 20f
cbw0 bw0 vss 20f
.ends virbel_wires

* Bandwidth bank's isolated p-wells, taken from the drawn cell. Each inner node is a p-well in
* a deep n-well at vdd, 7.15 um tall and as long as its unit's row. The bank's extraction already
* carries each well's junction to the deep n-well as a plain capacitor (0.136 fF/um2 of well with
* its edge), so the diodes here carry only the junction's leakage, which the holds must sink.
.subckt virbel_wells w1p w1n w2p w2n w3p w3n vdd
dw1p w1p vdd virbel_well_leakage area=435.9 pj=136.2
dw1n w1n vdd virbel_well_leakage area=435.9 pj=136.2
dw2p w2p vdd virbel_well_leakage area=352.9 pj=113.0
dw2n w2n vdd virbel_well_leakage area=352.9 pj=113.0
dw3p w3p vdd virbel_well_leakage area=380.5 pj=120.7
dw3n w3n vdd virbel_well_leakage area=380.5 pj=120.7
.ends virbel_wells

* The kit's pw2dn junction with its corner parameters, but without its 0.9 nohm series
* resistance: at a node held only through gigaohms that makes ngspice's matrix singular.
.model virbel_well_junction d level=3 tlevc=1 area=1e12 cj={sw_pw_dnw_cj*1e-12} mj=0.33982
+ pb=0.58758 cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 cta=0.0016157
+ ctp=0.0008 tpb=0.0025003 tphp=0.001675 js=1.4693e-017 jsw=7.41e-018 n=1.0791 rs=0
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 eg=1.17 xti=3.0 tref=30

* The same junction's leakage alone, with no capacitance, beside the extraction's capacitor
.model virbel_well_leakage d level=3 tlevc=1 area=1e12 cj=0 mj=0.33982 pb=0.58758 cjsw=0
+ mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675 js=1.4693e-017
+ jsw=7.41e-018 n=1.0791 rs=0 bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 eg=1.17
+ xti=3.0 tref=30
