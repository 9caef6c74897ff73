v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -760 -300 0 1 {name=p1 lab=ifp}
C {devices/iopin.sym} 760 -300 0 0 {name=p2 lab=ifn}
C {devices/ipin.sym} -760 -610 0 0 {name=p3 lab=bw1}
C {devices/ipin.sym} -760 210 0 0 {name=p4 lab=bw0}
C {devices/iopin.sym} -760 -720 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -760 320 0 1 {name=p6 lab=vss}
N -760 -300 -600 -300 {lab=ifp}
N -600 -460 -600 -300 {lab=ifp}
N -600 -300 -600 -60 {lab=ifp}
N -600 -460 -530 -460 {lab=ifp}
N -600 -380 -530 -380 {lab=ifp}
N -600 -300 -530 -300 {lab=ifp}
N -600 -140 -530 -140 {lab=ifp}
N -600 -60 -530 -60 {lab=ifp}
N -470 -460 -400 -460 {lab=n1p}
N -470 -380 -400 -380 {lab=n1p}
N -470 -300 -400 -300 {lab=n1p}
N -400 -460 -400 -300 {lab=n1p}
N -400 -300 -300 -300 {lab=n1p}
N -300 -300 -30 -300 {lab=n1p}
N -300 -300 -300 -260 {lab=n1p}
N -470 -140 -400 -140 {lab=n0p}
N -470 -60 -400 -60 {lab=n0p}
N -400 -140 -400 -60 {lab=n0p}
N -400 -60 -300 -60 {lab=n0p}
N -300 -60 -30 -60 {lab=n0p}
N -300 -60 -300 -20 {lab=n0p}
N 760 -300 600 -300 {lab=ifn}
N 600 -460 600 -300 {lab=ifn}
N 600 -300 600 -60 {lab=ifn}
N 600 -460 530 -460 {lab=ifn}
N 600 -380 530 -380 {lab=ifn}
N 600 -300 530 -300 {lab=ifn}
N 600 -140 530 -140 {lab=ifn}
N 600 -60 530 -60 {lab=ifn}
N 470 -460 400 -460 {lab=n1n}
N 470 -380 400 -380 {lab=n1n}
N 470 -300 400 -300 {lab=n1n}
N 400 -460 400 -300 {lab=n1n}
N 400 -300 300 -300 {lab=n1n}
N 300 -300 30 -300 {lab=n1n}
N 300 -300 300 -260 {lab=n1n}
N 470 -140 400 -140 {lab=n0n}
N 470 -60 400 -60 {lab=n0n}
N 400 -140 400 -60 {lab=n0n}
N 400 -60 300 -60 {lab=n0n}
N 300 -60 30 -60 {lab=n0n}
N 300 -60 300 -20 {lab=n0n}
N 0 -300 0 -260 {lab=vss}
N 0 -60 0 -100 {lab=vss}
N -760 -610 -240 -610 {lab=bw1}
N -240 -660 -240 -610 {lab=bw1}
N -240 -610 -240 -560 {lab=bw1}
N -200 -630 -200 -610 {lab=b1n}
N -200 -610 -200 -590 {lab=b1n}
N -200 -610 -40 -610 {lab=b1n}
N -40 -660 -40 -610 {lab=b1n}
N -40 -610 -40 -560 {lab=b1n}
N 0 -630 0 -610 {lab=g1}
N 0 -610 0 -590 {lab=g1}
N 0 -610 60 -610 {lab=g1}
N -200 -720 0 -720 {lab=vdd}
N -200 -720 -200 -690 {lab=vdd}
N 0 -720 0 -690 {lab=vdd}
N -200 -530 -200 -500 {lab=vss}
N 0 -530 0 -500 {lab=vss}
N -200 -500 0 -500 {lab=vss}
N 60 -610 60 -360 {lab=g1}
N 60 -360 0 -360 {lab=g1}
N 0 -360 0 -340 {lab=g1}
N -760 -720 -200 -720 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -220 -660 0 0 {name=MP1A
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
C {sky130_fd_pr/nfet_01v8.sym} -220 -560 0 0 {name=MN1A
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
C {sky130_fd_pr/pfet_01v8.sym} -20 -660 0 0 {name=MP1B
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
C {sky130_fd_pr/nfet_01v8.sym} -20 -560 0 0 {name=MN1B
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
C {devices/lab_pin.sym} -200 -660 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -200 -560 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 0 -660 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 0 -560 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} -200 -500 0 1 {name=l5 lab=vss}
T {static code, minimum inverters} -420 -770 0 0 0.2 0.2 {}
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
N -200 100 0 100 {lab=vdd}
N -200 100 -200 130 {lab=vdd}
N 0 100 0 130 {lab=vdd}
N -200 290 -200 320 {lab=vss}
N 0 290 0 320 {lab=vss}
N -200 320 0 320 {lab=vss}
N 60 210 60 0 {lab=g0}
N 60 0 0 0 {lab=g0}
N 0 0 0 -20 {lab=g0}
N -760 320 -200 320 {lab=vss}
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
C {devices/lab_pin.sym} -200 160 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -200 260 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 0 160 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 0 260 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} -200 100 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -460 3 0 {name=C1P1 model=cap_mim_m3_1 W=24.15 L=24.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -380 3 0 {name=C1P2 model=cap_mim_m3_1 W=24.15 L=24.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -300 3 0 {name=C1P3 model=cap_mim_m3_1 W=24.15 L=24.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -460 1 1 {name=C1N1 model=cap_mim_m3_1 W=24.15 L=24.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -380 1 1 {name=C1N2 model=cap_mim_m3_1 W=24.15 L=24.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -300 1 1 {name=C1N3 model=cap_mim_m3_1 W=24.15 L=24.15 MF=1 spiceprefix=X}
T {unit 1: three 1.18 pF plates a side, 1.77 pF across the IF} -700 -540 0 0 0.2 0.2 {}
T {mirror of the ifp side} 700 -540 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 1 0 {name=MS1
L=0.15
W=25
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {25 um, zero near 2 GHz with vdd on the gate} 40 -290 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} -300 -200 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -320 -230 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 0 -260 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -140 3 0 {name=C0P1 model=cap_mim_m3_1 W=24.15 L=24.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -60 3 0 {name=C0P2 model=cap_mim_m3_1 W=24.15 L=24.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -140 1 1 {name=C0N1 model=cap_mim_m3_1 W=24.15 L=24.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -60 1 1 {name=C0N2 model=cap_mim_m3_1 W=24.15 L=24.15 MF=1 spiceprefix=X}
T {unit 0: two plates a side, 1.18 pF across the IF} -700 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 3 0 {name=MS0
L=0.15
W=15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {15 um, the same zero as unit 1} 40 -110 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} -300 40 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} -320 10 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 300 40 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 320 10 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l20 lab=vss}
