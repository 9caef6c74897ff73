v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -280 240 1 0 {name=p1 lab=xp}
C {devices/iopin.sym} 280 240 1 0 {name=p2 lab=xn}
C {devices/iopin.sym} -160 -240 3 0 {name=p3 lab=yp}
C {devices/iopin.sym} 160 -240 3 0 {name=p4 lab=yn}
C {devices/ipin.sym} 0 240 3 0 {name=p5 lab=vk}
C {devices/ipin.sym} -600 0 0 0 {name=p6 lab=vb}
C {devices/iopin.sym} -600 -160 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 240 0 1 {name=p8 lab=vss}
N -120 0 0 0 {lab=vk}
N 0 0 120 0 {lab=vk}
N 0 0 0 240 {lab=vk}
N -160 -30 -160 -240 {lab=yp}
N 160 -30 160 -240 {lab=yn}
N -400 30 -400 100 {lab=xp}
N -400 100 -280 100 {lab=xp}
N -280 100 -160 100 {lab=xp}
N -160 100 -160 30 {lab=xp}
N -280 100 -280 240 {lab=xp}
N 400 30 400 100 {lab=xn}
N 400 100 280 100 {lab=xn}
N 280 100 160 100 {lab=xn}
N 160 100 160 30 {lab=xn}
N 280 100 280 240 {lab=xn}
N -600 0 -440 0 {lab=vb}
N 600 0 440 0 {lab=vb}
N -600 -160 -400 -160 {lab=vdd}
N -400 -160 -400 -30 {lab=vdd}
N 600 -160 400 -160 {lab=vdd}
N 400 -160 400 -30 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -140 0 0 1 {name=MK1
L=0.15
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {keep, 12.5 uA/um at mid control} -170 60 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 0 0 0 {name=MK2
L=0.15
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {matches MK1} 170 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 0 0 0 {name=MB1
L=0.15
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {bleed, same as keep so the split is set by vk - vb} -600 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 1 {name=MB2
L=0.15
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {matches MB1} 600 140 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -160 0 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 160 0 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -400 0 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 400 0 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 600 0 0 1 {name=l5 lab=vb}
C {devices/lab_pin.sym} 600 -160 0 1 {name=l6 lab=vdd}
