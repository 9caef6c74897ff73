v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1080 0 0 0 {name=p1 lab=vctrl}
C {devices/opin.sym} 1080 -200 0 0 {name=p2 lab=vk}
C {devices/opin.sym} -1080 -200 0 1 {name=p3 lab=vb}
C {devices/ipin.sym} 0 -460 1 0 {name=p4 lab=vr}
C {devices/ipin.sym} -1080 260 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -1080 -280 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -1080 -130 0 0 {name=p7 lab=pd}
C {devices/ipin.sym} 1080 180 0 1 {name=p8 lab=pdb}
C {devices/iopin.sym} -1080 -380 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -1080 320 0 1 {name=p10 lab=vss}
N -420 -300 -390 -300 {lab=vbp}
N -390 -300 -360 -300 {lab=vbp}
N -390 -300 -390 -250 {lab=vbp}
N -320 -330 -320 -380 {lab=vdd}
N -460 -330 -460 -380 {lab=vdd}
N -320 -270 -320 -200 {lab=vb}
N -460 -270 -460 -200 {lab=vb}
N -320 -200 -320 -30 {lab=vb}
N -320 -200 -190 -200 {lab=vb}
N -130 -200 0 -200 {lab=vr}
N -460 -200 -560 -200 {lab=vb}
N -560 -200 -760 -200 {lab=vb}
N -320 -200 -460 -200 {lab=vb}
N -560 -200 -560 -170 {lab=vb}
N -760 -200 -760 -160 {lab=vb}
N -560 -110 -560 -60 {lab=vss}
N -560 -60 -760 -60 {lab=vss}
N -760 -60 -840 -60 {lab=vss}
N -760 -100 -760 -60 {lab=vss}
N -320 30 -320 120 {lab=sa}
N -320 120 -320 160 {lab=sa}
N -320 160 -320 190 {lab=sa}
N -320 160 -460 160 {lab=sa}
N -460 160 -460 190 {lab=sa}
N -420 220 -390 220 {lab=vbn}
N -390 220 -360 220 {lab=vbn}
N -390 220 -390 260 {lab=vbn}
N -320 250 -320 320 {lab=vss}
N -460 250 -460 320 {lab=vss}
N 420 -300 390 -300 {lab=vbp}
N 390 -300 360 -300 {lab=vbp}
N 390 -300 390 -250 {lab=vbp}
N 320 -330 320 -380 {lab=vdd}
N 460 -330 460 -380 {lab=vdd}
N 320 -270 320 -200 {lab=vk}
N 460 -270 460 -200 {lab=vk}
N 320 -200 320 -30 {lab=vk}
N 320 -200 190 -200 {lab=vk}
N 130 -200 0 -200 {lab=vr}
N 460 -200 560 -200 {lab=vk}
N 560 -200 760 -200 {lab=vk}
N 320 -200 460 -200 {lab=vk}
N 560 -200 560 -170 {lab=vk}
N 760 -200 760 -160 {lab=vk}
N 560 -110 560 -60 {lab=vss}
N 560 -60 760 -60 {lab=vss}
N 760 -60 840 -60 {lab=vss}
N 760 -100 760 -60 {lab=vss}
N 320 30 320 120 {lab=sb}
N 320 120 320 160 {lab=sb}
N 320 160 320 190 {lab=sb}
N 320 160 460 160 {lab=sb}
N 460 160 460 190 {lab=sb}
N 420 220 390 220 {lab=vbn}
N 390 220 360 220 {lab=vbn}
N 390 220 390 260 {lab=vbn}
N 320 250 320 320 {lab=vss}
N 460 250 460 320 {lab=vss}
N -320 120 -30 120 {lab=sa}
N 320 120 30 120 {lab=sb}
N 0 -200 0 -460 {lab=vr}
N -1080 -380 -460 -380 {lab=vdd}
N -460 -380 -320 -380 {lab=vdd}
N 1080 -380 460 -380 {lab=vdd}
N 460 -380 320 -380 {lab=vdd}
N -1080 320 -460 320 {lab=vss}
N -460 320 -320 320 {lab=vss}
N -320 320 320 320 {lab=vss}
N 320 320 460 320 {lab=vss}
N 460 320 960 320 {lab=vss}
N 960 320 1080 320 {lab=vss}
N -1080 0 -360 0 {lab=vctrl}
N -1080 -200 -760 -200 {lab=vb}
N 1080 -200 760 -200 {lab=vk}
N -1080 -130 -800 -130 {lab=pd}
N 800 -130 860 -130 {lab=pd}
N 960 -60 960 -100 {lab=vdd}
N 960 0 960 30 {lab=vref}
N 960 0 360 0 {lab=vref}
N 960 90 960 150 {lab=vrefs}
N 960 210 960 320 {lab=vss}
N 1080 180 1000 180 {lab=pdb}
C {sky130_fd_pr/nfet_01v8.sym} -340 0 0 0 {name=MA
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {input side, gate load only} -310 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 1 {name=MB
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {reference side} 310 40 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -340 220 0 0 {name=MTA1
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {tail unit, 10 uA} -300 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -440 220 0 1 {name=MTA2
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {tail unit, 10 uA} -480 360 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 220 0 1 {name=MTB1
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {tail unit, 10 uA} 300 270 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 220 0 0 {name=MTB2
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {tail unit, 10 uA} 480 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 120 3 0 {name=RS
W=0.69
L=33
model=res_high_po
spiceprefix=X
mult=1
}
T {17.5 kohm, spreads the law over about 0.7 V} -110 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 -300 0 0 {name=MPA1
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {source unit, cancels a tail unit} -300 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -440 -300 0 1 {name=MPA2
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {source unit, cancels a tail unit} -480 -420 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -300 0 1 {name=MPB1
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {source unit, cancels a tail unit} 300 -420 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -300 0 0 {name=MPB2
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {source unit, cancels a tail unit} 480 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -160 -200 3 0 {name=RLA
W=0.69
L=17.7
model=res_high_po
spiceprefix=X
mult=1
}
T {9.4 kohm, 0.19 V at full steer} -290 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 -200 1 1 {name=RLB
W=0.69
L=17.7
model=res_high_po
spiceprefix=X
mult=1
}
T {9.4 kohm, 0.19 V at full steer} 290 -120 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -140 0 0 {name=CKD model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF, 5 ns with RLB} 560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -560 -140 0 0 {name=CBD model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF, 5 ns with RLA} -560 -40 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 -30 0 0 {name=RD1
W=0.35
L=25.7
model=res_high_po
spiceprefix=X
mult=1
}
T {28 kohm, vref at 0.72 vdd} 1120 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 60 0 0 {name=RD2
W=0.35
L=66
model=res_high_po
spiceprefix=X
mult=1
}
T {72 kohm} 1120 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 180 0 1 {name=MSD
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {opens the divider in power-down} 1120 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -130 0 1 {name=MCK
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
T {keep gate low in power-down} 960 -250 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 -130 0 0 {name=MCB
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
T {bleed gate low in power-down} -960 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -320 -300 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -460 -300 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -390 -250 1 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} -320 0 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} -160 -180 1 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} -760 -130 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -840 -60 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -320 220 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} -460 220 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} -390 260 1 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 390 -250 1 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 320 0 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 160 -180 1 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 760 -130 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 840 -60 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 320 220 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 460 220 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 390 260 1 0 {name=l20 lab=vbn}
C {devices/lab_pin.sym} 0 140 1 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} -320 120 0 0 {name=l22 lab=sa}
C {devices/lab_pin.sym} 320 120 0 1 {name=l23 lab=sb}
C {devices/lab_pin.sym} 960 0 0 1 {name=l24 lab=vref}
C {devices/lab_pin.sym} 1080 -380 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 860 -130 0 1 {name=l27 lab=pd}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 940 60 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 960 180 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 960 -100 3 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 960 120 0 1 {name=l32 lab=vrefs}
