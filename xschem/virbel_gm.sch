v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -220 -180 3 0 {name=p1 lab=xp}
C {devices/iopin.sym} 220 -180 3 0 {name=p2 lab=xn}
C {devices/ipin.sym} -560 0 0 0 {name=p3 lab=gp}
C {devices/ipin.sym} 560 0 0 1 {name=p4 lab=gn}
C {devices/iopin.sym} -220 260 1 0 {name=p5 lab=sp}
C {devices/iopin.sym} 220 260 1 0 {name=p6 lab=sn}
C {devices/iopin.sym} -560 220 0 1 {name=p7 lab=vss}
N -560 0 -260 0 {lab=gp}
N 560 0 260 0 {lab=gn}
N -220 -30 -220 -180 {lab=xp}
N 220 -30 220 -180 {lab=xn}
N -220 30 -220 260 {lab=sp}
N 220 30 220 260 {lab=sn}
N -440 110 -440 90 {lab=vss}
N -440 90 -500 90 {lab=vss}
N -500 90 -500 140 {lab=vss}
N -500 140 -500 220 {lab=vss}
N -480 140 -500 140 {lab=vss}
N -440 170 -440 220 {lab=vss}
N -500 220 -440 220 {lab=vss}
N 440 110 440 90 {lab=vss}
N 440 90 500 90 {lab=vss}
N 500 90 500 140 {lab=vss}
N 500 140 500 220 {lab=vss}
N 480 140 500 140 {lab=vss}
N 440 170 440 220 {lab=vss}
N 500 220 440 220 {lab=vss}
N -560 220 -500 220 {lab=vss}
N 500 220 560 220 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -240 0 0 0 {name=M1
L=0.15
W=120
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {gm 20 mS at 1.5 mA, moderate inversion} -210 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 1 {name=M2
L=0.15
W=120
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {matches M1} 100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -460 140 0 0 {name=MD1
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {row end dummy} -500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 140 0 1 {name=MD2
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {row end dummy} 370 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -220 0 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -440 140 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 440 140 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 560 220 0 1 {name=l5 lab=vss}
