v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 400 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -800 0 0 0 {name=p3 lab=pd}
C {devices/opin.sym} 4500 100 0 0 {name=p4 lab=pdb}
C {devices/opin.sym} 4500 140 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} 4500 180 0 0 {name=p6 lab=vbp}
C {devices/opin.sym} 4500 220 0 0 {name=p7 lab=vb_gm}
C {devices/opin.sym} 4500 260 0 0 {name=p8 lab=vb_lo}
C {devices/opin.sym} 4500 300 0 0 {name=p9 lab=vr}
C {devices/opin.sym} 4500 -180 0 0 {name=p10 lab=vb_cm}
N -800 0 -580 0 {lab=pd}
N -540 -100 -580 -100 {lab=pd}
N -580 -100 -580 0 {lab=pd}
N -580 0 -580 100 {lab=pd}
N -580 100 -540 100 {lab=pd}
N -500 -70 -500 0 {lab=pdb}
N -500 0 -500 70 {lab=pdb}
N -500 0 -420 0 {lab=pdb}
N -500 -130 -500 -400 {lab=vdd}
N -500 130 -500 400 {lab=vss}
N 40 -300 100 -300 {lab=vbp}
N 100 -300 160 -300 {lab=vbp}
N 100 -300 100 -240 {lab=vbp}
N 100 -240 200 -240 {lab=vbp}
N 200 -270 200 -240 {lab=vbp}
N 200 -240 200 -180 {lab=vbp}
N 0 -330 0 -400 {lab=vdd}
N 200 -330 200 -400 {lab=vdd}
N 0 -270 0 -120 {lab=vbn}
N 0 -120 0 -60 {lab=vbn}
N 0 -60 0 -30 {lab=vbn}
N 40 0 100 0 {lab=vbn}
N 100 0 100 -60 {lab=vbn}
N 100 -60 0 -60 {lab=vbn}
N 0 30 0 400 {lab=vss}
N 100 0 160 0 {lab=vbn}
N 100 0 100 60 {lab=vbn}
N 100 60 300 60 {lab=vbn}
N 300 60 460 60 {lab=vbn}
N 460 60 620 60 {lab=vbn}
N 300 60 300 0 {lab=vbn}
N 300 0 320 0 {lab=vbn}
N 460 60 460 0 {lab=vbn}
N 460 0 480 0 {lab=vbn}
N 620 60 620 0 {lab=vbn}
N 620 0 640 0 {lab=vbn}
N 200 30 200 120 {lab=ns}
N 200 -30 200 -180 {lab=vbp}
N 360 30 360 120 {lab=ns}
N 360 -30 360 -180 {lab=vbp}
N 520 30 520 120 {lab=ns}
N 520 -30 520 -180 {lab=vbp}
N 680 30 680 120 {lab=ns}
N 680 -30 680 -180 {lab=vbp}
N 200 120 360 120 {lab=ns}
N 360 120 440 120 {lab=ns}
N 440 120 520 120 {lab=ns}
N 520 120 680 120 {lab=ns}
N 440 120 440 190 {lab=ns}
N 440 250 440 400 {lab=vss}
N 400 -300 360 -300 {lab=pdb}
N 440 -330 440 -400 {lab=vdd}
N -140 170 -140 -120 {lab=vbn}
N -140 -120 0 -120 {lab=vbn}
N -180 200 -220 200 {lab=pd}
N -140 230 -140 400 {lab=vss}
N 200 -180 360 -180 {lab=vbp}
N 360 -180 440 -180 {lab=vbp}
N 440 -180 520 -180 {lab=vbp}
N 520 -180 680 -180 {lab=vbp}
N 680 -180 900 -180 {lab=vbp}
N 440 -270 440 -180 {lab=vbp}
N 900 -30 900 -180 {lab=vbp}
N 900 30 900 100 {lab=sr}
N 900 100 900 170 {lab=sr}
N 900 230 900 400 {lab=vss}
N 1120 -300 1160 -300 {lab=pd}
N 1080 -330 1080 -400 {lab=vdd}
N 940 0 1080 0 {lab=su}
N 1080 0 1280 0 {lab=su}
N 1280 0 1280 90 {lab=su}
N 1080 -270 1080 0 {lab=su}
N 1080 0 1080 90 {lab=su}
N 1040 120 1000 120 {lab=vbn}
N 1320 120 1360 120 {lab=pd}
N 1080 150 1080 400 {lab=vss}
N 1280 150 1280 400 {lab=vss}
N 1480 -300 1440 -300 {lab=vbp}
N 1520 -330 1520 -400 {lab=vdd}
N 1520 -270 1520 -180 {lab=vb_gm}
N 1680 -300 1640 -300 {lab=vbp}
N 1720 -330 1720 -400 {lab=vdd}
N 1720 -270 1720 -180 {lab=vb_gm}
N 1880 -300 1840 -300 {lab=vbp}
N 1920 -330 1920 -400 {lab=vdd}
N 1920 -270 1920 -180 {lab=vb_gm}
N 1480 0 1460 0 {lab=vb_gm}
N 1460 0 1460 -180 {lab=vb_gm}
N 1520 -30 1520 -180 {lab=vb_gm}
N 1520 30 1520 400 {lab=vss}
N 1780 -30 1780 -180 {lab=vb_gm}
N 1820 0 1860 0 {lab=pd}
N 1780 30 1780 400 {lab=vss}
N 2000 -30 2000 -180 {lab=vb_gm}
N 2000 30 2000 400 {lab=vss}
N 1460 -180 1520 -180 {lab=vb_gm}
N 1520 -180 1720 -180 {lab=vb_gm}
N 1720 -180 1780 -180 {lab=vb_gm}
N 1780 -180 1920 -180 {lab=vb_gm}
N 1920 -180 2000 -180 {lab=vb_gm}
N 2000 -180 2060 -180 {lab=vb_gm}
N 2280 -300 2240 -300 {lab=vbp}
N 2320 -330 2320 -400 {lab=vdd}
N 2320 -270 2320 -180 {lab=vb_lo}
N 2480 -300 2440 -300 {lab=vbp}
N 2520 -330 2520 -400 {lab=vdd}
N 2520 -270 2520 -180 {lab=vb_lo}
N 2280 0 2260 0 {lab=vb_lo}
N 2260 0 2260 -180 {lab=vb_lo}
N 2320 -30 2320 -180 {lab=vb_lo}
N 2320 30 2320 100 {lab=yr}
N 2320 100 2320 170 {lab=yr}
N 2320 230 2320 400 {lab=vss}
N 2580 -30 2580 -180 {lab=vb_lo}
N 2620 0 2660 0 {lab=pd}
N 2580 30 2580 400 {lab=vss}
N 2800 -30 2800 -180 {lab=vb_lo}
N 2800 30 2800 400 {lab=vss}
N 2260 -180 2320 -180 {lab=vb_lo}
N 2320 -180 2520 -180 {lab=vb_lo}
N 2520 -180 2580 -180 {lab=vb_lo}
N 2580 -180 2800 -180 {lab=vb_lo}
N 2800 -180 2860 -180 {lab=vb_lo}
N 3080 -300 3040 -300 {lab=vbp}
N 3120 -330 3120 -400 {lab=vdd}
N 3120 -270 3120 -180 {lab=vr}
N 3280 -300 3240 -300 {lab=vbp}
N 3320 -330 3320 -400 {lab=vdd}
N 3320 -270 3320 -180 {lab=vr}
N 3480 -300 3440 -300 {lab=vbp}
N 3520 -330 3520 -400 {lab=vdd}
N 3520 -270 3520 -180 {lab=vr}
N 3080 0 3060 0 {lab=vr}
N 3060 0 3060 -180 {lab=vr}
N 3120 -30 3120 -180 {lab=vr}
N 3120 30 3120 100 {lab=xr}
N 3120 100 3120 170 {lab=xr}
N 3120 230 3120 400 {lab=vss}
N 3380 -30 3380 -180 {lab=vr}
N 3420 0 3460 0 {lab=pd}
N 3380 30 3380 400 {lab=vss}
N 3060 -180 3120 -180 {lab=vr}
N 3120 -180 3320 -180 {lab=vr}
N 3320 -180 3380 -180 {lab=vr}
N 3380 -180 3520 -180 {lab=vr}
N 3520 -180 3580 -180 {lab=vr}
N 3900 -330 3900 -400 {lab=vdd}
N 3900 -270 3900 -180 {lab=vb_cm}
N 3900 -180 3900 -110 {lab=vb_cm}
N 3900 -50 3900 70 {lab=cms}
N 3860 100 3820 100 {lab=pdb}
N 3900 130 3900 400 {lab=vss}
N 4200 -270 4200 -400 {lab=vdd}
N 4200 -210 4200 -180 {lab=vb_cm}
N 3900 -180 4200 -180 {lab=vb_cm}
N 4200 -180 4500 -180 {lab=vb_cm}
N -800 -400 -500 -400 {lab=vdd}
N -500 -400 0 -400 {lab=vdd}
N 0 -400 200 -400 {lab=vdd}
N 200 -400 440 -400 {lab=vdd}
N 440 -400 1080 -400 {lab=vdd}
N 1080 -400 1520 -400 {lab=vdd}
N 1520 -400 1720 -400 {lab=vdd}
N 1720 -400 1920 -400 {lab=vdd}
N 1920 -400 2320 -400 {lab=vdd}
N 2320 -400 2520 -400 {lab=vdd}
N 2520 -400 3120 -400 {lab=vdd}
N 3120 -400 3320 -400 {lab=vdd}
N 3320 -400 3520 -400 {lab=vdd}
N 3520 -400 3900 -400 {lab=vdd}
N 3900 -400 4200 -400 {lab=vdd}
N -800 400 -500 400 {lab=vss}
N -500 400 -140 400 {lab=vss}
N -140 400 0 400 {lab=vss}
N 0 400 440 400 {lab=vss}
N 440 400 900 400 {lab=vss}
N 900 400 1080 400 {lab=vss}
N 1080 400 1280 400 {lab=vss}
N 1280 400 1520 400 {lab=vss}
N 1520 400 1780 400 {lab=vss}
N 1780 400 2000 400 {lab=vss}
N 2000 400 2320 400 {lab=vss}
N 2320 400 2580 400 {lab=vss}
N 2580 400 2800 400 {lab=vss}
N 2800 400 3120 400 {lab=vss}
N 3120 400 3380 400 {lab=vss}
N 3380 400 3900 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -520 -100 0 0 {name=MIP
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
T {pd buffer} -490 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -520 100 0 0 {name=MIN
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
T {pd buffer} -490 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 0 0 1 {name=MN1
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
T {NMOS unit, 10 uA} -30 50 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=MN2A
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
T {four units against MN1} 210 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MN2B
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
T {four units against MN1} 370 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN2C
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
T {four units against MN1} 530 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MN2D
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
T {four units against MN1} 690 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 220 0 0 {name=RS
W=1.41
L=38
model=res_high_po
spiceprefix=X
mult=1
}
T {sets gm = 1/R, 10 uA} 460 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -300 0 1 {name=MP1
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
T {PMOS unit, 10 uA} -30 -250 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -300 0 0 {name=MP2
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
T {PMOS unit, diode} 230 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 1 {name=MSU
L=5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {weak pull-up, off in power-down} 1050 -250 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 120 0 0 {name=MSS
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
T {releases the start-up once vbn is up} 1100 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 1 {name=MSI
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
T {pulls vbp down from the zero-current state} 870 50 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=RSU
W=0.69
L=19
model=res_high_po
spiceprefix=X
mult=1
}
T {10 kohm, senses the start-up current} 920 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 120 0 1 {name=MSP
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
T {start-up off in power-down} 1260 230 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=MDP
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
T {PMOS mirror off in power-down} 460 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 200 0 0 {name=MDN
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
T {NMOS mirror off in power-down} -120 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MPG1
L=1
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {three units, 30 uA} 1530 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=MPG2
L=1
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {three units, 30 uA} 1730 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=MPG3
L=1
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {three units, 30 uA} 1930 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MGR
L=0.15
W=4.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {its Vds of 0.8 V sets 1.5 mA in M1} 1530 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 1 {name=MDG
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
T {transconductor off in power-down} 1770 150 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=MPL1
L=1
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {three units, 30 uA} 2330 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=MPL2
L=1
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {three units, 30 uA} 2530 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MQR
L=0.15
W=3.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {quad density at maximum control} 2330 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2320 200 0 0 {name=RY
W=2.85
L=93
model=res_high_po
spiceprefix=X
mult=1
}
T {quad sources, 0.6 V} 2340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 1 {name=MDL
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
T {quad off in power-down} 2570 150 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -300 0 0 {name=MPR1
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
T {mirror unit, 10 uA} 3130 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -300 0 0 {name=MPR2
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
T {mirror unit, 10 uA} 3330 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -300 0 0 {name=MPR3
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
T {mirror unit, 10 uA} 3530 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=MKR
L=0.15
W=2.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {1/25 of the keep device at mid control} 3130 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3120 200 0 0 {name=RX
W=1.41
L=57
model=res_high_po
spiceprefix=X
mult=1
}
T {transconductor drain, 0.4 V} 3140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 1 {name=MDR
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
T {translator reference off in power-down} 3370 150 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3900 -300 0 0 {name=RCM1
W=0.35
L=57
model=res_high_po
spiceprefix=X
mult=1
}
T {62 kohm, vb_cm at 0.69 vdd} 3920 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3900 -80 0 0 {name=RCM2
W=0.35
L=127
model=res_high_po
spiceprefix=X
mult=1
}
T {137 kohm, 9 uA} 3920 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3880 100 0 0 {name=MCM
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
T {divider open in power-down} 3920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CGM model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF, filters the transconductor bias} 2020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=CLO model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {0.25 pF, the LO coupling caps do the rest} 2820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -240 2 0 {name=CCM model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF, vb_cm follows vdd} 4220 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -500 -100 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -500 100 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -420 0 0 1 {name=l3 lab=pdb}
C {devices/lab_pin.sym} 0 -300 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 200 -300 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 0 0 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 100 -60 0 1 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 200 0 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 360 0 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 680 0 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 220 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 680 120 0 1 {name=l13 lab=ns}
C {devices/lab_pin.sym} 440 -300 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 360 -300 0 0 {name=l15 lab=pdb}
C {devices/lab_pin.sym} -140 200 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} -220 200 0 0 {name=l17 lab=pd}
C {devices/lab_pin.sym} 900 0 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 900 -180 0 1 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 880 200 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 900 100 0 0 {name=l21 lab=sr}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1160 -300 0 1 {name=l23 lab=pd}
C {devices/lab_pin.sym} 1080 120 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1080 -100 0 1 {name=l26 lab=su}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l27 lab=vbn}
C {devices/lab_pin.sym} 1360 120 0 1 {name=l28 lab=pd}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1440 -300 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1640 -300 0 0 {name=l32 lab=vbp}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1840 -300 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l37 lab=pd}
C {devices/lab_pin.sym} 2060 -180 0 1 {name=l38 lab=vb_gm}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 2240 -300 0 0 {name=l40 lab=vbp}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2440 -300 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2300 200 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l45 lab=yr}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2660 0 0 1 {name=l47 lab=pd}
C {devices/lab_pin.sym} 2860 -180 0 1 {name=l48 lab=vb_lo}
C {devices/lab_pin.sym} 3120 -300 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 3040 -300 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 3320 -300 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 3240 -300 0 0 {name=l52 lab=vbp}
C {devices/lab_pin.sym} 3520 -300 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 3440 -300 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 3100 200 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 3120 100 0 0 {name=l57 lab=xr}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 3460 0 0 1 {name=l59 lab=pd}
C {devices/lab_pin.sym} 3580 -180 0 1 {name=l60 lab=vr}
C {devices/lab_pin.sym} 3880 -300 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 3880 -80 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 3900 100 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 3900 -20 0 0 {name=l64 lab=cms}
C {devices/lab_pin.sym} 3820 100 0 0 {name=l65 lab=pdb}
