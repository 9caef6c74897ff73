v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -760 -100 0 1 {name=p1 lab=ginp}
C {devices/iopin.sym} 760 -100 0 0 {name=p2 lab=ginn}
C {devices/opin.sym} -260 -220 3 0 {name=p3 lab=gp}
C {devices/opin.sym} 260 -220 3 0 {name=p4 lab=gn}
C {devices/iopin.sym} -480 220 1 0 {name=p5 lab=sp}
C {devices/iopin.sym} 480 220 1 0 {name=p6 lab=sn}
C {devices/ipin.sym} 0 220 3 0 {name=p7 lab=vb_gm}
C {devices/iopin.sym} -700 220 0 1 {name=p8 lab=vss}
N -760 -100 -650 -100 {lab=ginp}
N -590 -100 -480 -100 {lab=gp}
N -480 -100 -260 -100 {lab=gp}
N -480 -100 -480 -30 {lab=gp}
N -260 -100 -260 -30 {lab=gp}
N -260 -100 -260 -220 {lab=gp}
N -480 30 -480 220 {lab=sp}
N 760 -100 650 -100 {lab=ginn}
N 590 -100 480 -100 {lab=gn}
N 480 -100 260 -100 {lab=gn}
N 480 -100 480 -30 {lab=gn}
N 260 -100 260 -30 {lab=gn}
N 260 -100 260 -220 {lab=gn}
N 480 30 480 220 {lab=sn}
N -260 30 -260 120 {lab=vb_gm}
N -260 120 0 120 {lab=vb_gm}
N 0 120 260 120 {lab=vb_gm}
N 260 120 260 30 {lab=vb_gm}
N 0 120 0 220 {lab=vb_gm}
C {sky130_fd_pr/cap_mim_m3_1.sym} -620 -100 3 0 {name=CC1 model=cap_mim_m3_1 W=22 L=22 MF=4 spiceprefix=X}
T {4 pF, 16 ohm at 2.44 GHz, four plates as the kit stops at 30 um} -760 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -100 1 1 {name=CC2 model=cap_mim_m3_1 W=22 L=22 MF=4 spiceprefix=X}
T {4 pF, 16 ohm at 2.44 GHz, four plates as the kit stops at 30 um} 760 10 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -260 0 2 0 {name=RB1
W=1.41
L=7.8
model=res_high_po
spiceprefix=X
mult=1
}
T {2 kohm, 9 ns with CC1} -240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 2 1 {name=RB2
W=1.41
L=7.8
model=res_high_po
spiceprefix=X
mult=1
}
T {2 kohm, 9 ns with CC2} 240 50 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 0 0 0 {name=CX1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {0.46 pF, sets input Q near 1} -490 50 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 1 {name=CX2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {0.46 pF, sets input Q near 1} 490 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -240 0 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 240 0 0 0 {name=l2 lab=vss}
