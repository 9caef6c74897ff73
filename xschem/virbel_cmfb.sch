v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1700 -200 0 0 {name=p1 lab=ct}
C {devices/ipin.sym} -1700 -100 0 0 {name=p2 lab=vb_cm}
C {devices/opin.sym} 1640 -280 0 0 {name=p3 lab=vcmfb}
C {devices/ipin.sym} -1700 180 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -1700 260 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -1700 290 0 0 {name=p6 lab=vb_gm}
C {devices/ipin.sym} -1700 320 0 0 {name=p7 lab=vk}
C {devices/ipin.sym} -1700 350 0 0 {name=p8 lab=vb}
C {devices/ipin.sym} -1700 -20 0 0 {name=p9 lab=pd}
C {devices/ipin.sym} -1700 20 0 0 {name=p10 lab=pdb}
C {devices/iopin.sym} -1700 -400 0 1 {name=p11 lab=vdd}
C {devices/iopin.sym} -1700 400 0 1 {name=p12 lab=vss}
N -1360 -300 -1300 -300 {lab=oa}
N -1300 -300 -1240 -300 {lab=oa}
N -1300 -300 -1300 -240 {lab=oa}
N -1300 -240 -1400 -240 {lab=oa}
N -1400 -270 -1400 -240 {lab=oa}
N -1400 -240 -1400 -130 {lab=oa}
N -1200 -270 -1200 -200 {lab=vi}
N -1200 -200 -1200 -130 {lab=vi}
N -1700 -100 -1440 -100 {lab=vb_cm}
N -1160 -100 -1120 -100 {lab=ct}
N -1400 -70 -1400 -30 {lab=sa}
N -1200 -70 -1200 -30 {lab=sb}
N -1400 30 -1400 80 {lab=tail}
N -1400 80 -1300 80 {lab=tail}
N -1300 80 -1200 80 {lab=tail}
N -1200 80 -1200 30 {lab=tail}
N -1300 80 -1300 100 {lab=tail}
N -1300 100 -1300 150 {lab=tail}
N -1700 180 -1340 180 {lab=vbn}
N -1200 -200 -1000 -200 {lab=vi}
N -1000 -200 -820 -200 {lab=vi}
N -820 -200 -500 -200 {lab=vi}
N -500 -200 -120 -200 {lab=vi}
N -1000 -200 -1000 70 {lab=vi}
N -1040 100 -1080 100 {lab=pd}
N -820 -200 -820 -130 {lab=vi}
N -620 -110 -620 -150 {lab=vdd}
N -660 -80 -700 -80 {lab=vbp}
N -820 -70 -820 20 {lab=vrep}
N -820 20 -680 20 {lab=vrep}
N -680 20 -620 20 {lab=vrep}
N -620 20 -380 20 {lab=vrep}
N -380 20 -380 70 {lab=vrep}
N -620 -50 -620 20 {lab=vrep}
N -620 20 -620 70 {lab=vrep}
N -660 100 -680 100 {lab=vrep}
N -680 100 -680 20 {lab=vrep}
N -340 100 -300 100 {lab=pd}
N -620 130 -620 170 {lab=str}
N -80 -170 -80 -140 {lab=st}
N -80 -140 -80 -90 {lab=st}
N 40 -340 0 -340 {lab=pdb}
N 200 -340 180 -340 {lab=vcmfb}
N 180 -340 180 -280 {lab=vcmfb}
N -80 -230 -80 -280 {lab=vcmfb}
N -80 -280 80 -280 {lab=vcmfb}
N 80 -280 180 -280 {lab=vcmfb}
N 180 -280 240 -280 {lab=vcmfb}
N 240 -280 360 -280 {lab=vcmfb}
N 360 -280 680 -280 {lab=vcmfb}
N 680 -280 1160 -280 {lab=vcmfb}
N 1160 -280 1560 -280 {lab=vcmfb}
N 1560 -280 1640 -280 {lab=vcmfb}
N 80 -310 80 -280 {lab=vcmfb}
N 240 -310 240 -280 {lab=vcmfb}
N 680 -130 680 -150 {lab=k}
N 680 -150 1240 -150 {lab=k}
N 640 -100 600 -100 {lab=vk}
N 680 -70 680 40 {lab=xr}
N 680 40 680 90 {lab=xr}
N 680 40 920 40 {lab=xr}
N 920 40 920 10 {lab=xr}
N 640 120 600 120 {lab=vb_gm}
N 880 -20 840 -20 {lab=vb}
N 920 -50 920 -90 {lab=vdd}
N -1400 -330 -1400 -400 {lab=vdd}
N -1200 -330 -1200 -400 {lab=vdd}
N 80 -370 80 -400 {lab=vdd}
N 240 -370 240 -400 {lab=vdd}
N -1700 -400 -1400 -400 {lab=vdd}
N -1400 -400 -1200 -400 {lab=vdd}
N -1200 -400 80 -400 {lab=vdd}
N 80 -400 240 -400 {lab=vdd}
N -1300 210 -1300 400 {lab=vss}
N -1000 130 -1000 400 {lab=vss}
N -620 230 -620 400 {lab=vss}
N -380 130 -380 400 {lab=vss}
N -80 -30 -80 400 {lab=vss}
N 680 150 680 400 {lab=vss}
N -1700 400 -1300 400 {lab=vss}
N -1300 400 -1000 400 {lab=vss}
N -1000 400 -620 400 {lab=vss}
N -620 400 -380 400 {lab=vss}
N -380 400 -80 400 {lab=vss}
N -80 400 360 400 {lab=vss}
N 360 400 680 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 -340 0 0 {name=MPM
L=0.5
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {a load side / 20, so the trim sits mid-range} 260 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 120 0 0 {name=MRG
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
T {one finger of M1, M1 / 24} 700 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -100 0 0 {name=MRK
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
T {keep device / 24} 700 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -20 0 0 {name=MRB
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
T {bleed device / 24} 950 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -200 0 0 {name=MT
L=1
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {trim, keep-alive share and the rest, 17 to 33 uA at tt} -60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -80 -60 0 0 {name=RT
W=0.35
L=3.5
model=res_high_po
spiceprefix=X
mult=1
}
T {4.5 kohm, about 72 uA with the gate line at 0.35 V} -60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -640 100 0 0 {name=MTR
L=1
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {copy of MT at half its start current} -690 150 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -620 200 0 0 {name=RTR
W=0.35
L=7
model=res_high_po
spiceprefix=X
mult=1
}
T {twice RT, so MT starts near 28 uA, and with CI sets the loop's zero} -600 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -640 -80 0 0 {name=MPT
L=1
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {14 uA} -600 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -820 -100 0 0 {name=CI model=cap_mim_m3_1 W=27 L=27 MF=2 spiceprefix=X}
T {integrator referred to vrep, two 27 um plates for a 3.5 MHz crossover} -800 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1420 -100 0 0 {name=MA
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
T {reference input} -1450 -60 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1180 -100 0 1 {name=MB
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
T {centre-tap input} -1170 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1400 0 0 0 {name=RDA
W=0.35
L=25
model=res_high_po
spiceprefix=X
mult=1
}
T {27 kohm, sets the loop crossover} -1450 40 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1200 0 0 1 {name=RDB
W=0.35
L=25
model=res_high_po
spiceprefix=X
mult=1
}
T {matches RDA} -1150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1320 180 0 0 {name=MOT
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
T {5 uA, slews the integrator in 100 ns} -1280 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1380 -300 0 1 {name=MLA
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
T {mirror load} -1430 -240 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1220 -300 0 0 {name=MLB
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
T {mirror load} -1170 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1020 100 0 0 {name=MVI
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
T {integrator cleared in power-down} -1030 150 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 100 0 1 {name=MVR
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
T {integrator cleared in power-down} -360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -340 0 0 {name=MPU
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
T {load off in power-down} 60 -430 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -1400 -300 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -1200 -300 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -1300 -240 0 1 {name=l3 lab=oa}
C {devices/lab_pin.sym} -1400 -100 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} -1200 -100 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} -1120 -100 0 1 {name=l6 lab=ct}
C {devices/lab_pin.sym} -1420 0 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -1180 0 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} -1400 -50 0 0 {name=l9 lab=sa}
C {devices/lab_pin.sym} -1200 -50 0 1 {name=l10 lab=sb}
C {devices/lab_pin.sym} -1300 180 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -1300 100 0 1 {name=l12 lab=tail}
C {devices/lab_pin.sym} -1000 100 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} -1080 100 0 0 {name=l14 lab=pd}
C {devices/lab_pin.sym} -500 -200 3 0 {name=l15 lab=vi}
C {devices/lab_pin.sym} -620 -80 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} -620 -150 3 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -700 -80 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} -620 100 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -380 100 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} -380 20 0 1 {name=l21 lab=vrep}
C {devices/lab_pin.sym} -300 100 0 1 {name=l22 lab=pd}
C {devices/lab_pin.sym} -640 200 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} -620 150 0 1 {name=l24 lab=str}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -80 -140 0 1 {name=l27 lab=st}
C {devices/lab_pin.sym} 80 -340 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 240 -340 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 0 -340 0 0 {name=l30 lab=pdb}
C {devices/lab_pin.sym} 680 -100 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 680 120 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l36 lab=vk}
C {devices/lab_pin.sym} 920 40 0 1 {name=l37 lab=xr}
C {devices/lab_pin.sym} 600 120 0 0 {name=l38 lab=vb_gm}
C {devices/lab_pin.sym} 840 -20 0 0 {name=l39 lab=vb}
C {devices/lab_pin.sym} 920 -90 3 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -200 0 1 {name=MPK
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {keeps MRK out of triode at ss} 1100 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPK2
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {1:1} 1440 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -100 0 1 {name=MNK
L=1
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {saturated with the} 1300 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -100 0 0 {name=MNK2
L=1
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {gate line at 0.3 V} 1580 -40 0 0 0.2 0.2 {}
N 1240 -170 1240 -150 {lab=k}
N 1240 -150 1330 -150 {lab=k}
N 1330 -150 1330 -200 {lab=k}
N 1280 -200 1330 -200 {lab=k}
N 1330 -200 1380 -200 {lab=k}
N 1240 -230 1240 -250 {lab=vdd}
N 1420 -230 1420 -250 {lab=vdd}
N 1240 -250 1330 -250 {lab=vdd}
N 1330 -250 1420 -250 {lab=vdd}
N 1420 -170 1420 -150 {lab=nk}
N 1420 -150 1420 -130 {lab=nk}
N 1420 -150 1490 -150 {lab=nk}
N 1490 -150 1490 -100 {lab=nk}
N 1460 -100 1490 -100 {lab=nk}
N 1490 -100 1520 -100 {lab=nk}
N 1560 -130 1560 -280 {lab=vcmfb}
N 1420 -70 1420 400 {lab=vss}
N 1560 -70 1560 400 {lab=vss}
N 680 400 1420 400 {lab=vss}
N 1420 400 1560 400 {lab=vss}
C {devices/lab_pin.sym} 1330 -250 3 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1240 -200 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1560 -100 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1020 -150 3 1 {name=l46 lab=k}
C {devices/lab_pin.sym} 1490 -125 0 1 {name=l47 lab=nk}
