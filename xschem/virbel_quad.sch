v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -320 300 1 0 {name=p1 lab=yp}
C {devices/iopin.sym} 320 300 1 0 {name=p2 lab=yn}
C {devices/ipin.sym} -680 0 0 0 {name=p3 lab=qgp}
C {devices/ipin.sym} 680 0 0 1 {name=p4 lab=qgn}
C {devices/iopin.sym} -60 -280 3 0 {name=p5 lab=ifp}
C {devices/iopin.sym} 60 -280 3 0 {name=p6 lab=ifn}
C {devices/iopin.sym} -680 300 0 1 {name=p7 lab=vss}
N -500 30 -500 80 {lab=yp}
N -500 80 -320 80 {lab=yp}
N -320 80 -180 80 {lab=yp}
N -180 80 -180 30 {lab=yp}
N -320 80 -320 300 {lab=yp}
N 180 30 180 80 {lab=yn}
N 180 80 320 80 {lab=yn}
N 320 80 500 80 {lab=yn}
N 500 80 500 30 {lab=yn}
N 320 80 320 300 {lab=yn}
N -500 -30 -500 -170 {lab=ifp}
N -500 -170 -60 -170 {lab=ifp}
N -60 -170 500 -170 {lab=ifp}
N 500 -170 500 -30 {lab=ifp}
N -60 -170 -60 -280 {lab=ifp}
N -180 -30 -180 -100 {lab=ifn}
N -180 -100 60 -100 {lab=ifn}
N 60 -100 180 -100 {lab=ifn}
N 180 -100 180 -30 {lab=ifn}
N 60 -100 60 -280 {lab=ifn}
N -680 0 -600 0 {lab=qgp}
N -600 0 -540 0 {lab=qgp}
N -600 0 -600 200 {lab=qgp}
N -600 200 80 200 {lab=qgp}
N 80 200 80 0 {lab=qgp}
N 80 0 140 0 {lab=qgp}
N 680 0 600 0 {lab=qgn}
N 600 0 540 0 {lab=qgn}
N 600 0 600 150 {lab=qgn}
N 600 150 -80 150 {lab=qgn}
N -80 150 -80 0 {lab=qgn}
N -80 0 -140 0 {lab=qgn}
C {sky130_fd_pr/nfet_01v8.sym} -520 0 0 0 {name=MQ1
L=0.15
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {switches fully with 0.3 V LO peak} -490 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 0 0 1 {name=MQ2
L=0.15
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {same as MQ1} -190 45 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MQ3
L=0.15
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {same as MQ1} 190 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 1 {name=MQ4
L=0.15
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {same as MQ1} 490 45 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -500 0 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} -180 0 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 180 0 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l4 lab=vss}
