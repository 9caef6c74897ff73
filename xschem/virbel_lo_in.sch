v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -560 -100 0 1 {name=p1 lab=lop}
C {devices/iopin.sym} 560 -100 0 0 {name=p2 lab=lon}
C {devices/opin.sym} -220 -220 3 0 {name=p3 lab=qgp}
C {devices/opin.sym} 220 -220 3 0 {name=p4 lab=qgn}
C {devices/ipin.sym} 0 200 3 0 {name=p5 lab=vb_lo}
C {devices/iopin.sym} -560 200 0 1 {name=p6 lab=vss}
N -560 -100 -470 -100 {lab=lop}
N -410 -100 -220 -100 {lab=qgp}
N -220 -100 -220 -30 {lab=qgp}
N -220 -100 -220 -220 {lab=qgp}
N 560 -100 470 -100 {lab=lon}
N 410 -100 220 -100 {lab=qgn}
N 220 -100 220 -30 {lab=qgn}
N 220 -100 220 -220 {lab=qgn}
N -220 30 -220 100 {lab=vb_lo}
N -220 100 0 100 {lab=vb_lo}
N 0 100 220 100 {lab=vb_lo}
N 220 100 220 30 {lab=vb_lo}
N 0 100 0 200 {lab=vb_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} -440 -100 3 0 {name=CL1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF, ten times the quad gates} -560 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -100 1 1 {name=CL2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF, ten times the quad gates} 560 10 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -220 0 2 0 {name=RL1
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1
}
T {5 kohm, 5.5 ns with CL1} -240 60 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 0 2 1 {name=RL2
W=0.69
L=9.5
model=res_high_po
spiceprefix=X
mult=1
}
T {5 kohm, 5.5 ns with CL2} 240 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -200 0 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 200 0 0 0 {name=l2 lab=vss}
