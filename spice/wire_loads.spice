* Estimated wire loads between the undrawn cells and the core's edge

* Lengths are from the macro floorplan in the design document, at about 0.1 fF per um of
* metal 2 or 3 over substrate. The core's own nets come from its extraction instead.
.subckt virbel_wires gp gn sp sn qgp qgn ifp ifn ct vcmfb vk vb vb_gm vb_lo vr vbn vbp vb_cm vss
* RF gates and sources, 100 um and 50 um
cgp gp vss 10f
cgn gn vss 10f
csp sp vss 5f
csn sn vss 5f

* LO gates, 100 um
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
