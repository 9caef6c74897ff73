v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=ct}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=vb_cm}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=vcmfb}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -300 -250 0 0 {name=p6 lab=vb_gm}
C {devices/ipin.sym} -300 -220 0 0 {name=p7 lab=vk}
C {devices/ipin.sym} -300 -190 0 0 {name=p8 lab=vb}
C {devices/ipin.sym} -300 -160 0 0 {name=p9 lab=pd}
C {devices/ipin.sym} -300 -130 0 0 {name=p10 lab=pdb}
C {devices/iopin.sym} -300 -100 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -300 -70 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPM
L=0.5
W=16.67
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l1 lab=vcmfb}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 lab=vcmfb}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 lab=vdd}
T {a load side / 24} 240 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MRG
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
C {devices/lab_pin.sym} 620 -430 0 1 {name=l5 lab=xr}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l6 lab=vb_gm}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l8 lab=vss}
T {one finger of M1, M1 / 24} 640 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MRK
L=0.15
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l9 lab=vcmfb}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l10 lab=vk}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l11 lab=xr}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l12 lab=vss}
T {keep device / 24} 1040 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MRB
L=0.15
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l14 lab=vb}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l15 lab=xr}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l16 lab=vss}
T {bleed device / 24} 1440 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MRA
L=1
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l17 lab=vcmfb}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l20 lab=vss}
T {keep-alive sinks / 24, less the nominal trim} 1840 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MT
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l21 lab=vcmfb}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l22 lab=vi}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l23 lab=st}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l24 lab=vss}
T {trim, 13 uA nominal, covers the corners} 240 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -150 0 0 {name=RT
W=0.35
L=12
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l25 lab=st}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l27 lab=vss}
T {13 kohm, sets the trim range} 640 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MTR
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l28 lab=vrep}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l29 lab=vrep}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l30 lab=str}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l31 lab=vss}
T {copy of MT at its nominal current} 1040 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -150 0 0 {name=RTR
W=0.35
L=12
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1400 -180 0 0 {name=l32 lab=str}
C {devices/lab_pin.sym} 1400 -120 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l34 lab=vss}
T {matches RT} 1440 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -150 0 0 {name=MPT
L=1
W=9.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l35 lab=vrep}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l36 lab=vbp}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l38 lab=vdd}
T {13 uA} 1840 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CI model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=l39 lab=vi}
C {devices/lab_pin.sym} 200 130 0 0 {name=l40 lab=vrep}
T {integrator, referred to vrep so the trim wakes at nominal} 240 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MA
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
C {devices/lab_pin.sym} 620 70 0 1 {name=l41 lab=oa}
C {devices/lab_pin.sym} 580 100 0 0 {name=l42 lab=vb_cm}
C {devices/lab_pin.sym} 620 130 0 1 {name=l43 lab=sa}
C {devices/lab_pin.sym} 620 100 0 1 {name=l44 lab=vss}
T {reference input} 640 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MB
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
C {devices/lab_pin.sym} 1020 70 0 1 {name=l45 lab=vi}
C {devices/lab_pin.sym} 980 100 0 0 {name=l46 lab=ct}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l47 lab=sb}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l48 lab=vss}
T {centre-tap input} 1040 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 100 0 0 {name=RDA
W=0.35
L=25
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l49 lab=sa}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l50 lab=tail}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l51 lab=vss}
T {27 kohm, sets the loop crossover} 1440 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 100 0 0 {name=RDB
W=0.35
L=25
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l52 lab=sb}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l53 lab=tail}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l54 lab=vss}
T {matches RDA} 1840 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=MOT
L=1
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
C {devices/lab_pin.sym} 220 320 0 1 {name=l55 lab=tail}
C {devices/lab_pin.sym} 180 350 0 0 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 220 380 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 220 350 0 1 {name=l58 lab=vss}
T {5 uA, slews the integrator in 100 ns} 240 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 350 0 0 {name=MLA
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 380 0 1 {name=l59 lab=oa}
C {devices/lab_pin.sym} 580 350 0 0 {name=l60 lab=oa}
C {devices/lab_pin.sym} 620 320 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 620 350 0 1 {name=l62 lab=vdd}
T {mirror load} 640 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 350 0 0 {name=MLB
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l63 lab=vi}
C {devices/lab_pin.sym} 980 350 0 0 {name=l64 lab=oa}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l66 lab=vdd}
T {mirror load} 1040 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 350 0 0 {name=MVI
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
C {devices/lab_pin.sym} 1420 320 0 1 {name=l67 lab=vi}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l68 lab=pd}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l70 lab=vss}
T {integrator cleared in power-down} 1440 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 350 0 0 {name=MVR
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
C {devices/lab_pin.sym} 1820 320 0 1 {name=l71 lab=vrep}
C {devices/lab_pin.sym} 1780 350 0 0 {name=l72 lab=pd}
C {devices/lab_pin.sym} 1820 380 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l74 lab=vss}
T {integrator cleared in power-down} 1840 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPU
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 630 0 1 {name=l75 lab=vcmfb}
C {devices/lab_pin.sym} 180 600 0 0 {name=l76 lab=pdb}
C {devices/lab_pin.sym} 220 570 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 220 600 0 1 {name=l78 lab=vdd}
T {load off in power-down} 240 645 0 0 0.2 0.2 {}
