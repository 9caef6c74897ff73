v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -80 0 1 {name=p1 lab=ifp}
C {devices/iopin.sym} 800 -80 0 0 {name=p2 lab=ifn}
C {devices/opin.sym} 0 300 1 0 {name=p3 lab=ct}
C {devices/ipin.sym} -800 -340 0 0 {name=p4 lab=vcmfb}
C {devices/ipin.sym} -800 160 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -800 100 0 0 {name=p6 lab=pd}
C {devices/iopin.sym} -800 -280 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -800 220 0 1 {name=p8 lab=vss}
N -800 -340 0 -340 {lab=vcmfb}
N 0 -340 0 -200 {lab=vcmfb}
N -320 -200 0 -200 {lab=vcmfb}
N 0 -200 320 -200 {lab=vcmfb}
N -800 -280 -360 -280 {lab=vdd}
N -360 -280 -360 -230 {lab=vdd}
N 800 -280 360 -280 {lab=vdd}
N 360 -280 360 -230 {lab=vdd}
N -360 -170 -360 -80 {lab=ifp}
N -360 -80 -360 20 {lab=ifp}
N -360 20 -360 70 {lab=ifp}
N -360 -80 -180 -80 {lab=ifp}
N -120 -80 0 -80 {lab=ct}
N 0 -80 120 -80 {lab=ct}
N 0 -80 0 300 {lab=ct}
N 360 -170 360 -80 {lab=ifn}
N 360 -80 360 20 {lab=ifn}
N 360 20 360 70 {lab=ifn}
N 360 -80 180 -80 {lab=ifn}
N -800 -80 -360 -80 {lab=ifp}
N 800 -80 360 -80 {lab=ifn}
N -360 20 -500 20 {lab=ifp}
N -500 20 -660 20 {lab=ifp}
N -660 20 -660 70 {lab=ifp}
N -500 20 -500 70 {lab=ifp}
N -400 100 -430 100 {lab=vbn}
N -430 100 -460 100 {lab=vbn}
N -430 100 -430 140 {lab=vbn}
N -360 130 -360 220 {lab=vss}
N -500 130 -500 220 {lab=vss}
N -660 130 -660 220 {lab=vss}
N -360 220 -500 220 {lab=vss}
N -500 220 -660 220 {lab=vss}
N -660 220 -800 220 {lab=vss}
N -700 100 -800 100 {lab=pd}
N 360 20 500 20 {lab=ifn}
N 500 20 660 20 {lab=ifn}
N 660 20 660 70 {lab=ifn}
N 500 20 500 70 {lab=ifn}
N 400 100 430 100 {lab=vbn}
N 430 100 460 100 {lab=vbn}
N 430 100 430 140 {lab=vbn}
N 360 130 360 220 {lab=vss}
N 500 130 500 220 {lab=vss}
N 660 130 660 220 {lab=vss}
N 360 220 500 220 {lab=vss}
N 500 220 660 220 {lab=vss}
N 660 220 800 220 {lab=vss}
N 700 100 800 100 {lab=pd}
C {sky130_fd_pr/res_high_po.sym} -150 -80 3 0 {name=RLP
W=5.73
L=4.7
model=res_high_po
spiceprefix=X
mult=1
}
T {330 ohm, sets the gain with gm} -40 -30 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 -80 3 0 {name=RLN
W=5.73
L=4.7
model=res_high_po
spiceprefix=X
mult=1
}
T {matches RLP, centre tap senses CM} 40 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 -200 0 1 {name=MPP
L=0.5
W=400
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {1.9 mA at maximum control, gate 0.4 V at ss_cold} -380 -140 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -200 0 0 {name=MPN
L=0.5
W=400
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {matches MPP} 380 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -380 100 0 0 {name=MKP1
L=1
W=30
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {keep-alive, 15 bias units} -340 260 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 100 0 1 {name=MKP2
L=1
W=30
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {keep-alive, 15 bias units} -560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 100 0 1 {name=MKN1
L=1
W=30
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {keep-alive, 15 bias units} 340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 100 0 0 {name=MKN2
L=1
W=30
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {keep-alive, 15 bias units} 560 290 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -680 100 0 0 {name=MCP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {output low in power-down} -640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 100 0 1 {name=MCN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {output low in power-down} 640 260 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -360 -200 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 800 -280 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -150 -60 1 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 150 -60 1 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} -360 100 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -500 100 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -660 100 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 360 100 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 500 100 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 660 100 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -430 140 1 0 {name=l12 lab=vbn}
C {devices/lab_pin.sym} 430 140 1 0 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 800 100 0 1 {name=l14 lab=pd}
C {devices/lab_pin.sym} 800 220 0 1 {name=l15 lab=vss}
