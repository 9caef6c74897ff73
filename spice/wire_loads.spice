* Estimated wires between the undrawn cells and the core's edge

* Lengths are from the macro floorplan in the design document. Ground capacitance is about
* 0.1 fF per um of metal 2 or 3 over substrate. The RF gate and source wires are 2 um and 4 um
* of metal 3 (47 mOhm per square), so they also get their series resistance, split as a pi.
* The core's own nets come from its extraction.
.subckt virbel_wires gp gn gate_p gate_n sp sn ls_p ls_n lop lon qgp qgn ifp ifn ct vcmfb vk vb
+ vb_gm vb_lo vr vbn vbp vb_cm vss
* RF gates, input network to core, 150 um
cgp gp vss 7.5f
rgp gp gate_p 3.5
cgp_core gate_p vss 7.5f
cgn gn vss 7.5f
rgn gn gate_n 3.5
cgn_core gate_n vss 7.5f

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

* IF to the load and the pins, 150 um
cifp ifp vss 15f
cifn ifn vss 15f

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
.ends virbel_wires
