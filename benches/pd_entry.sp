Virbel power-down entry with RF and LO running: bank wells and substrate junctions
.include $ROOT/spice/virbel.spice
.include $ROOT/benches/fixtures.spice

vdd vdd 0 {vdd}
vss vss 0 0
vctl vctrl 0 {vdd}

* bandwidth code 11 (the narrowest, every unit on) unless a row sets bw1 and bw0
.param bw1 = 1 bw0 = 1
vbw1 bw1 0 {bw1 * vdd}
vbw0 bw0 0 {bw0 * vdd}

* pd from a CMOS driver: 100 ohm, 200 ps rise at 20 ns
vpd pdsrc 0 pwl(0 0 20n 0 20.2n {vdd})
rpd pdsrc pd 100

xrf rfp rfn rf_source
xlo lop lon lo_source
xdut vdd vss rfp rfn lop lon ifp ifn vctrl pd bw1 bw0 virbel
xnext ifp ifn if_load

.options klu

* inner nodes
.save v(vdd) v(pd) v(ifp) v(ifn)
.save v(xdut.xmixer.w1p) v(xdut.xmixer.w1n) v(xdut.xmixer.w2p) v(xdut.xmixer.w2n)
+ v(xdut.xmixer.w3p) v(xdut.xmixer.w3n)

* Well to deep n-well junctions. In a transient the diode's [id] includes its charging current.
.save @d.xdut.xmixer.xwells.dw1p[id] @d.xdut.xmixer.xwells.dw1n[id]
+ @d.xdut.xmixer.xwells.dw2p[id] @d.xdut.xmixer.xwells.dw2n[id]
+ @d.xdut.xmixer.xwells.dw3p[id] @d.xdut.xmixer.xwells.dw3n[id]

* Decoder junctions to the substrate. BSIM4's [ibd] and [ibs] leave out the junction charging
* current, which the decoder's static nodes hardly draw.
.save @m.xdut.xmixer.xifbw.xmnr1.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xmixer.xifbw.xmnr1.msky130_fd_pr__nfet_01v8[ibs]
+ @m.xdut.xmixer.xifbw.xmnr0.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xmixer.xifbw.xmnr0.msky130_fd_pr__nfet_01v8[ibs]
+ @m.xdut.xmixer.xifbw.xmni1.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xmixer.xifbw.xmni1.msky130_fd_pr__nfet_01v8[ibs]
+ @m.xdut.xmixer.xifbw.xmnb1.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xmixer.xifbw.xmnb1.msky130_fd_pr__nfet_01v8[ibs]
+ @m.xdut.xmixer.xifbw.xmni2.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xmixer.xifbw.xmni2.msky130_fd_pr__nfet_01v8[ibs]
+ @m.xdut.xmixer.xifbw.xmna1.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xmixer.xifbw.xmna1.msky130_fd_pr__nfet_01v8[ibs]
+ @m.xdut.xmixer.xifbw.xmna0.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xmixer.xifbw.xmna0.msky130_fd_pr__nfet_01v8[ibs]
+ @m.xdut.xmixer.xifbw.xmni3.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xmixer.xifbw.xmni3.msky130_fd_pr__nfet_01v8[ibs]

* The wells are kicked below vss at the edge and the pd clamps bring them back within tens of
* ns. The last 500 ns of the microsecond show that they stay there.
.control
set wr_singlescale
set wr_vecnames
tran 10p 1u 0 10p
wrdata pd_entry.dat v(vdd) v(pd) v(ifp) v(ifn)
+ v(xdut.xmixer.w1p) v(xdut.xmixer.w1n) v(xdut.xmixer.w2p) v(xdut.xmixer.w2n)
+ v(xdut.xmixer.w3p) v(xdut.xmixer.w3n)
+ @d.xdut.xmixer.xwells.dw1p[id] @d.xdut.xmixer.xwells.dw1n[id]
+ @d.xdut.xmixer.xwells.dw2p[id] @d.xdut.xmixer.xwells.dw2n[id]
+ @d.xdut.xmixer.xwells.dw3p[id] @d.xdut.xmixer.xwells.dw3n[id]
+ @m.xdut.xmixer.xifbw.xmnr1.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xmixer.xifbw.xmnr1.msky130_fd_pr__nfet_01v8[ibs]
+ @m.xdut.xmixer.xifbw.xmnr0.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xmixer.xifbw.xmnr0.msky130_fd_pr__nfet_01v8[ibs]
+ @m.xdut.xmixer.xifbw.xmni1.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xmixer.xifbw.xmni1.msky130_fd_pr__nfet_01v8[ibs]
+ @m.xdut.xmixer.xifbw.xmnb1.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xmixer.xifbw.xmnb1.msky130_fd_pr__nfet_01v8[ibs]
+ @m.xdut.xmixer.xifbw.xmni2.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xmixer.xifbw.xmni2.msky130_fd_pr__nfet_01v8[ibs]
+ @m.xdut.xmixer.xifbw.xmna1.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xmixer.xifbw.xmna1.msky130_fd_pr__nfet_01v8[ibs]
+ @m.xdut.xmixer.xifbw.xmna0.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xmixer.xifbw.xmna0.msky130_fd_pr__nfet_01v8[ibs]
+ @m.xdut.xmixer.xifbw.xmni3.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xmixer.xifbw.xmni3.msky130_fd_pr__nfet_01v8[ibs]
.endc
.end
