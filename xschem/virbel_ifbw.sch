v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -760 -300 0 1 {name=p1 lab=ifp}
C {devices/iopin.sym} 760 -300 0 0 {name=p2 lab=ifn}
C {devices/ipin.sym} -760 -530 0 0 {name=p3 lab=bw1}
C {devices/ipin.sym} -760 210 0 0 {name=p4 lab=bw0}
C {devices/iopin.sym} -760 -640 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -760 320 0 1 {name=p6 lab=vss}
N -760 -300 -600 -300 {lab=ifp}
N -600 -380 -600 -300 {lab=ifp}
N -600 -300 -600 -60 {lab=ifp}
N -600 -380 -530 -380 {lab=ifp}
N -600 -300 -530 -300 {lab=ifp}
N -600 -60 -530 -60 {lab=ifp}
N 760 -300 600 -300 {lab=ifn}
N 600 -380 600 -300 {lab=ifn}
N 600 -300 600 -60 {lab=ifn}
N 600 -380 530 -380 {lab=ifn}
N 600 -300 530 -300 {lab=ifn}
N 600 -60 530 -60 {lab=ifn}
N -470 -380 -400 -380 {lab=n1p}
N -470 -300 -400 -300 {lab=n1p}
N -400 -380 -400 -300 {lab=n1p}
N -400 -300 -300 -300 {lab=n1p}
N -300 -300 -30 -300 {lab=n1p}
N -300 -300 -300 -260 {lab=n1p}
N 470 -380 400 -380 {lab=n1n}
N 470 -300 400 -300 {lab=n1n}
N 400 -380 400 -300 {lab=n1n}
N 400 -300 300 -300 {lab=n1n}
N 300 -300 30 -300 {lab=n1n}
N 300 -300 300 -260 {lab=n1n}
N 0 -300 0 -260 {lab=vss}
N -470 -60 -300 -60 {lab=n0p}
N -300 -60 -30 -60 {lab=n0p}
N -300 -60 -300 -20 {lab=n0p}
N 470 -60 300 -60 {lab=n0n}
N 300 -60 30 -60 {lab=n0n}
N 300 -60 300 -20 {lab=n0n}
N 0 -60 0 -100 {lab=vss}
N -760 -530 -240 -530 {lab=bw1}
N -240 -580 -240 -530 {lab=bw1}
N -240 -530 -240 -480 {lab=bw1}
N -200 -550 -200 -530 {lab=b1n}
N -200 -530 -200 -510 {lab=b1n}
N -200 -530 -40 -530 {lab=b1n}
N -40 -580 -40 -530 {lab=b1n}
N -40 -530 -40 -480 {lab=b1n}
N 0 -550 0 -530 {lab=g1}
N 0 -530 0 -510 {lab=g1}
N 0 -530 60 -530 {lab=g1}
N 60 -530 60 -360 {lab=g1}
N 60 -360 0 -360 {lab=g1}
N 0 -360 0 -340 {lab=g1}
N -760 -640 -200 -640 {lab=vdd}
N -200 -640 0 -640 {lab=vdd}
N -200 -640 -200 -610 {lab=vdd}
N 0 -640 0 -610 {lab=vdd}
N -200 -450 -200 -420 {lab=vss}
N 0 -450 0 -420 {lab=vss}
N -200 -420 0 -420 {lab=vss}
N -760 210 -240 210 {lab=bw0}
N -240 160 -240 210 {lab=bw0}
N -240 210 -240 260 {lab=bw0}
N -200 190 -200 210 {lab=b0n}
N -200 210 -200 230 {lab=b0n}
N -200 210 -40 210 {lab=b0n}
N -40 160 -40 210 {lab=b0n}
N -40 210 -40 260 {lab=b0n}
N 0 190 0 210 {lab=g0}
N 0 210 0 230 {lab=g0}
N 0 210 60 210 {lab=g0}
N 60 210 60 0 {lab=g0}
N 60 0 0 0 {lab=g0}
N 0 0 0 -20 {lab=g0}
N -200 100 0 100 {lab=vdd}
N -200 100 -200 130 {lab=vdd}
N 0 100 0 130 {lab=vdd}
N -760 320 -200 320 {lab=vss}
N -200 320 0 320 {lab=vss}
N -200 290 -200 320 {lab=vss}
N 0 290 0 320 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -380 3 0 {name=C1P1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -300 3 0 {name=C1P2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -380 1 1 {name=C1N1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -300 1 1 {name=C1N2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
T {unit 1: 1.5 pF plates, 1.5 pF in series across the IF} -560 -460 0 0 0.2 0.2 {}
T {mirror of the ifp side} 560 -460 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 1 0 {name=MS1
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {45 ohm on with vdd on the gate, zero near 2.4 GHz} 40 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -230 0 0 {name=R1P
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 300 -230 0 1 {name=R1N
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
T {100 kohm, holds the inner plates at vss} -280 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -200 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} -320 -230 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 0 -260 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -60 3 0 {name=C0P model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -60 1 1 {name=C0N model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
T {unit 0: half of unit 1} -560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 3 0 {name=MS0
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {half of MS1 for the same zero} 40 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 10 0 0 {name=R0P
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 300 10 0 1 {name=R0N
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} -300 40 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -320 10 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 300 40 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 320 10 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -220 -580 0 0 {name=MP1A
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -220 -480 0 0 {name=MN1A
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -20 -580 0 0 {name=MP1B
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -20 -480 0 0 {name=MN1B
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -200 -580 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -200 -480 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 0 -580 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 0 -480 0 1 {name=l14 lab=vss}
T {static code, minimum inverters} -420 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -220 160 0 0 {name=MP0A
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -220 260 0 0 {name=MN0A
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -20 160 0 0 {name=MP0B
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -20 260 0 0 {name=MN0B
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -200 160 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -200 260 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 0 160 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 0 260 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} -200 100 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -200 -420 0 1 {name=l20 lab=vss}
