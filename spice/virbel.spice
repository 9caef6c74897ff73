* Virbel down-conversion mixer, top level

.include inductors.spice
.include virbel_core.spice
.include wire_loads.spice

.subckt virbel vdd vss rfp rfn lop lon ifp ifn vctrl pd bw1 bw0
xmixer vdd vss rfp rfn lop lon ifp ifn vctrl pd bw1 bw0 pdb vbn vbp vb_gm vk vb vb_cm ct vcmfb
+ virbel_mixer
xcmfb ct vb_cm vcmfb vbn vbp vb_gm vk vb pd pdb vdd vss virbel_cmfb
.ends virbel

* Everything but the CMFB amplifier, so that a bench can open the loop at vcmfb
.subckt virbel_mixer vdd vss rfp rfn lop lon ifp ifn vctrl pd bw1 bw0 pdb vbn vbp vb_gm vk vb vb_cm
+ ct vcmfb
* input match
xlgp rfp ginp virbel_lg
xlgn rfn ginn virbel_lg
xlsp ls_p vss virbel_ls
xlsn ls_n vss virbel_ls
xrf ginp ginn gp gn sp sn vb_gm vss virbel_rf_in
xlo lop lon qgp qgn vb_lo vss virbel_lo_in

* signal path
xcore gate_p gate_n sp sn vk vb qcp qcn ifp ifn vdd vss virbel_core
xload ifp ifn ct vcmfb vbn pd vdd vss virbel_load
xifbw ifbw_p ifbw_n bw1 bw0 pd vdd vss w1p w1n w2p w2n w3p w3n virbel_ifbw
xwells w1p w1n w2p w2n w3p w3n vdd virbel_wells

* control and bias
xctrl vctrl vk vb vr vbn vbp pd pdb vdd vss virbel_ctrl
xbias vdd vss pd pdb vbn vbp vb_gm vb_lo vr vb_cm virbel_bias

* wires between the cells
xwires gp gn gate_p gate_n sp sn ls_p ls_n lop lon qgp qgn qcp qcn ifp ifn ifbw_p ifbw_n ct vcmfb vk
+ vb vb_gm vb_lo vr vbn vbp vb_cm bw1 bw0 vss virbel_wires
.ends virbel_mixer
