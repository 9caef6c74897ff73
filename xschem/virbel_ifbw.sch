v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -250 0 1 {name=p1 lab=ifp}
C {devices/iopin.sym} 900 -250 0 0 {name=p2 lab=ifn}
C {devices/ipin.sym} -900 360 0 0 {name=p3 lab=bw1}
C {devices/ipin.sym} -900 420 0 0 {name=p4 lab=bw0}
C {devices/ipin.sym} -900 300 0 0 {name=p5 lab=pd}
C {devices/iopin.sym} -900 -700 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -900 760 0 1 {name=p7 lab=vss}
C {devices/iopin.sym} -300 -580 3 0 {name=p8 lab=w1p}
C {devices/iopin.sym} 300 -580 3 0 {name=p9 lab=w1n}
C {devices/iopin.sym} -300 -330 3 0 {name=p10 lab=w2p}
C {devices/iopin.sym} 300 -330 3 0 {name=p11 lab=w2n}
C {devices/iopin.sym} -300 -80 3 0 {name=p12 lab=w3p}
C {devices/iopin.sym} 300 -80 3 0 {name=p13 lab=w3n}
N -900 300 -860 300 {lab=pd}
C {devices/lab_pin.sym} -860 300 0 1 {name=l1 lab=pd}
N -900 -250 -600 -250 {lab=ifp}
N 900 -250 600 -250 {lab=ifn}
N -600 -500 -600 -250 {lab=ifp}
N -600 -250 -600 0 {lab=ifp}
N 600 -500 600 -250 {lab=ifn}
N 600 -250 600 0 {lab=ifn}
C {devices/lab_pin.sym} -900 -700 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -900 760 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -500 0 0 {name=MC1P
L=1
W=195
nf=39
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -600 -500 -420 -500 {lab=ifp}
N -380 -530 -380 -500 {lab=w1p}
N -380 -470 -380 -500 {lab=w1p}
N -380 -500 -300 -500 {lab=w1p}
N -300 -500 -230 -500 {lab=w1p}
N -230 -500 -130 -500 {lab=w1p}
N -130 -500 -30 -500 {lab=w1p}
N -300 -580 -300 -500 {lab=w1p}
C {sky130_fd_pr/nfet_01v8.sym} -250 -430 0 0 {name=MH1P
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
N -230 -500 -230 -460 {lab=w1p}
N -230 -460 -230 -430 {lab=w1p}
N -270 -430 -270 -460 {lab=w1p}
N -270 -460 -230 -460 {lab=w1p}
C {devices/lab_pin.sym} -230 -400 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -150 -430 0 0 {name=MR1P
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
N -130 -500 -130 -460 {lab=w1p}
N -130 -460 -130 -430 {lab=w1p}
C {devices/lab_pin.sym} -170 -430 0 1 {name=l5 lab=pd}
C {devices/lab_pin.sym} -130 -400 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 1 {name=MC1N
L=1
W=195
nf=39
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 600 -500 420 -500 {lab=ifn}
N 380 -530 380 -500 {lab=w1n}
N 380 -470 380 -500 {lab=w1n}
N 380 -500 300 -500 {lab=w1n}
N 300 -500 230 -500 {lab=w1n}
N 230 -500 130 -500 {lab=w1n}
N 130 -500 30 -500 {lab=w1n}
N 300 -580 300 -500 {lab=w1n}
C {sky130_fd_pr/nfet_01v8.sym} 250 -430 0 1 {name=MH1N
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
N 230 -500 230 -460 {lab=w1n}
N 230 -460 230 -430 {lab=w1n}
N 270 -430 270 -460 {lab=w1n}
N 270 -460 230 -460 {lab=w1n}
C {devices/lab_pin.sym} 230 -400 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 -430 0 1 {name=MR1N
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
N 130 -500 130 -460 {lab=w1n}
N 130 -460 130 -430 {lab=w1n}
C {devices/lab_pin.sym} 170 -430 0 0 {name=l8 lab=pd}
C {devices/lab_pin.sym} 130 -400 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -520 1 0 {name=MS1A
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 3 0 {name=MS1B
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
N -30 -500 0 -500 {lab=w1p}
N -30 -460 -30 -500 {lab=w1p}
N 30 -460 30 -500 {lab=w1n}
N 0 -460 30 -460 {lab=w1n}
N 0 -540 0 -560 {lab=g1}
N 0 -420 0 -400 {lab=g1}
C {devices/lab_pin.sym} 0 -560 0 1 {name=l10 lab=g1}
C {devices/lab_pin.sym} 0 -400 0 1 {name=l11 lab=g1}
C {sky130_fd_pr/nfet_01v8.sym} -400 -250 0 0 {name=MC2P
L=1
W=175
nf=35
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -600 -250 -420 -250 {lab=ifp}
N -380 -280 -380 -250 {lab=w2p}
N -380 -220 -380 -250 {lab=w2p}
N -380 -250 -300 -250 {lab=w2p}
N -300 -250 -230 -250 {lab=w2p}
N -230 -250 -130 -250 {lab=w2p}
N -130 -250 -30 -250 {lab=w2p}
N -300 -330 -300 -250 {lab=w2p}
C {sky130_fd_pr/nfet_01v8.sym} -250 -180 0 0 {name=MH2P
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
N -230 -250 -230 -210 {lab=w2p}
N -230 -210 -230 -180 {lab=w2p}
N -270 -180 -270 -210 {lab=w2p}
N -270 -210 -230 -210 {lab=w2p}
C {devices/lab_pin.sym} -230 -150 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -150 -180 0 0 {name=MR2P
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
N -130 -250 -130 -210 {lab=w2p}
N -130 -210 -130 -180 {lab=w2p}
C {devices/lab_pin.sym} -170 -180 0 1 {name=l13 lab=pd}
C {devices/lab_pin.sym} -130 -150 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 1 {name=MC2N
L=1
W=175
nf=35
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 600 -250 420 -250 {lab=ifn}
N 380 -280 380 -250 {lab=w2n}
N 380 -220 380 -250 {lab=w2n}
N 380 -250 300 -250 {lab=w2n}
N 300 -250 230 -250 {lab=w2n}
N 230 -250 130 -250 {lab=w2n}
N 130 -250 30 -250 {lab=w2n}
N 300 -330 300 -250 {lab=w2n}
C {sky130_fd_pr/nfet_01v8.sym} 250 -180 0 1 {name=MH2N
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
N 230 -250 230 -210 {lab=w2n}
N 230 -210 230 -180 {lab=w2n}
N 270 -180 270 -210 {lab=w2n}
N 270 -210 230 -210 {lab=w2n}
C {devices/lab_pin.sym} 230 -150 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 -180 0 1 {name=MR2N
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
N 130 -250 130 -210 {lab=w2n}
N 130 -210 130 -180 {lab=w2n}
C {devices/lab_pin.sym} 170 -180 0 0 {name=l16 lab=pd}
C {devices/lab_pin.sym} 130 -150 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -270 1 0 {name=MS2A
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -190 3 0 {name=MS2B
L=0.15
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
N -30 -250 0 -250 {lab=w2p}
N -30 -210 -30 -250 {lab=w2p}
N 30 -210 30 -250 {lab=w2n}
N 0 -210 30 -210 {lab=w2n}
N 0 -290 0 -310 {lab=g2}
N 0 -170 0 -150 {lab=g2}
C {devices/lab_pin.sym} 0 -310 0 1 {name=l18 lab=g2}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l19 lab=g2}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=MC3P
L=1
W=190
nf=38
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -600 0 -420 0 {lab=ifp}
N -380 -30 -380 0 {lab=w3p}
N -380 30 -380 0 {lab=w3p}
N -380 0 -300 0 {lab=w3p}
N -300 0 -230 0 {lab=w3p}
N -230 0 -130 0 {lab=w3p}
N -130 0 -30 0 {lab=w3p}
N -300 -80 -300 0 {lab=w3p}
C {sky130_fd_pr/nfet_01v8.sym} -250 70 0 0 {name=MH3P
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
N -230 0 -230 40 {lab=w3p}
N -230 40 -230 70 {lab=w3p}
N -270 70 -270 40 {lab=w3p}
N -270 40 -230 40 {lab=w3p}
C {devices/lab_pin.sym} -230 100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -150 70 0 0 {name=MR3P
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
N -130 0 -130 40 {lab=w3p}
N -130 40 -130 70 {lab=w3p}
C {devices/lab_pin.sym} -170 70 0 1 {name=l21 lab=pd}
C {devices/lab_pin.sym} -130 100 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 1 {name=MC3N
L=1
W=190
nf=38
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 600 0 420 0 {lab=ifn}
N 380 -30 380 0 {lab=w3n}
N 380 30 380 0 {lab=w3n}
N 380 0 300 0 {lab=w3n}
N 300 0 230 0 {lab=w3n}
N 230 0 130 0 {lab=w3n}
N 130 0 30 0 {lab=w3n}
N 300 -80 300 0 {lab=w3n}
C {sky130_fd_pr/nfet_01v8.sym} 250 70 0 1 {name=MH3N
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
N 230 0 230 40 {lab=w3n}
N 230 40 230 70 {lab=w3n}
N 270 70 270 40 {lab=w3n}
N 270 40 230 40 {lab=w3n}
C {devices/lab_pin.sym} 230 100 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 70 0 1 {name=MR3N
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
N 130 0 130 40 {lab=w3n}
N 130 40 130 70 {lab=w3n}
C {devices/lab_pin.sym} 170 70 0 0 {name=l24 lab=pd}
C {devices/lab_pin.sym} 130 100 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 1 0 {name=MS3A
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 0 60 3 0 {name=MS3B
L=0.15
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
N -30 0 0 0 {lab=w3p}
N -30 40 -30 0 {lab=w3p}
N 30 40 30 0 {lab=w3n}
N 0 40 30 40 {lab=w3n}
N 0 -40 0 -60 {lab=g3}
N 0 80 0 100 {lab=g3}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l26 lab=g3}
C {devices/lab_pin.sym} 0 100 0 1 {name=l27 lab=g3}
T {ifp side: gate on the IF, source, drain and well on the inner node} -780 -600 0 0 0.2 0.2 {}
T {mirror of the ifp side} 780 -600 0 1 0.2 0.2 {}
T {u1: 39 fingers of 5 um by 1 um, about 1.56 pF a side, centres code 01 with the wells' junctions} -560 -450 0 0 0.2 0.2 {}
T {u2: 35 fingers, about 1.40 pF a side, centres code 10 on the extracted bank} -560 -200 0 0 0.2 0.2 {}
T {u3: 38 fingers, about 1.52 pF a side, centres code 11 on the extracted bank} -560 50 0 0 0.2 0.2 {}
T {switch halves 5 um each in u1, 4 um in u2 and u3} 40 -580 0 0 0.2 0.2 {}
T {every unit's zero above 1.3 GHz with vdd on the gate} 40 -560 0 0 0.2 0.2 {}
T {hold: diode to vss, off at the operating point} -560 -380 0 0 0.2 0.2 {}
T {clamps the inner node when the IF rises on wake} -560 -360 0 0 0.2 0.2 {}
T {pd clamp, 2 um: holds the inner node at vss in power-down, so no switch sees more than vdd} -560 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 400 0 0 {name=MPR1
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -600 490 0 0 {name=MPR0
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -600 600 0 0 {name=MNR1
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
C {sky130_fd_pr/nfet_01v8.sym} -500 600 0 0 {name=MNR0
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
C {devices/lab_pin.sym} -580 370 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} -580 400 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -580 490 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} -580 600 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -480 600 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} -580 630 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} -480 630 0 1 {name=l34 lab=vss}
N -580 430 -580 460 {lab=nor_m}
N -580 520 -580 570 {lab=nor_o}
N -580 570 -480 570 {lab=nor_o}
N -480 570 -400 570 {lab=nor_o}
N -400 570 -400 545 {lab=nor_o}
N -900 360 -640 360 {lab=bw1}
N -640 360 -640 400 {lab=bw1}
N -640 400 -620 400 {lab=bw1}
N -640 400 -640 600 {lab=bw1}
N -640 600 -620 600 {lab=bw1}
N -900 420 -660 420 {lab=bw0}
N -660 420 -660 490 {lab=bw0}
N -660 490 -620 490 {lab=bw0}
N -660 490 -660 660 {lab=bw0}
N -660 660 -540 660 {lab=bw0}
N -540 660 -540 600 {lab=bw0}
N -540 600 -520 600 {lab=bw0}
C {sky130_fd_pr/pfet_01v8.sym} -360 490 0 0 {name=MPI1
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
C {sky130_fd_pr/nfet_01v8.sym} -360 600 0 0 {name=MNI1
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
C {devices/lab_pin.sym} -340 460 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} -340 490 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} -340 630 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} -340 600 0 1 {name=l38 lab=vss}
N -380 490 -380 545 {lab=nor_o}
N -380 545 -380 600 {lab=nor_o}
N -340 520 -340 545 {lab=g1}
N -340 545 -340 570 {lab=g1}
N -340 545 -280 545 {lab=g1}
N -400 545 -380 545 {lab=nor_o}
C {devices/lab_pin.sym} -280 545 0 1 {name=l39 lab=g1}
T {u1 on when bw1 or bw0 is high} -640 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -120 490 0 0 {name=l40 lab=bw1}
C {sky130_fd_pr/pfet_01v8.sym} -100 490 0 0 {name=MPB1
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
C {sky130_fd_pr/nfet_01v8.sym} -100 600 0 0 {name=MNB1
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
C {devices/lab_pin.sym} -80 460 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -80 490 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} -80 630 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} -80 600 0 1 {name=l44 lab=vss}
N -120 490 -120 545 {lab=bw1}
N -120 545 -120 600 {lab=bw1}
N -80 520 -80 545 {lab=b1n}
N -80 545 -80 570 {lab=b1n}
N -80 545 -20 545 {lab=b1n}
C {sky130_fd_pr/pfet_01v8.sym} 60 490 0 0 {name=MPI2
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
C {sky130_fd_pr/nfet_01v8.sym} 60 600 0 0 {name=MNI2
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
C {devices/lab_pin.sym} 80 460 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 80 490 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 80 630 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 80 600 0 1 {name=l48 lab=vss}
N 40 490 40 545 {lab=b1n}
N 40 545 40 600 {lab=b1n}
N 80 520 80 545 {lab=g2}
N 80 545 80 570 {lab=g2}
N 80 545 140 545 {lab=g2}
N -20 545 40 545 {lab=b1n}
C {devices/lab_pin.sym} 140 545 0 1 {name=l49 lab=g2}
T {u2 on when bw1 is high} -140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 490 0 0 {name=MPA1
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
C {sky130_fd_pr/pfet_01v8.sym} 500 490 0 0 {name=MPA0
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
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNA1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 690 0 0 {name=MNA0
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 460 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 520 460 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 420 490 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 520 490 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 420 690 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 720 0 1 {name=l56 lab=vss}
N 420 520 420 545 {lab=nand_o}
N 420 545 420 570 {lab=nand_o}
N 520 520 520 545 {lab=nand_o}
N 520 545 420 545 {lab=nand_o}
N 420 630 420 660 {lab=nand_m}
C {devices/lab_pin.sym} 380 490 0 0 {name=l57 lab=bw1}
C {devices/lab_pin.sym} 480 490 0 0 {name=l58 lab=bw0}
C {devices/lab_pin.sym} 380 600 0 0 {name=l59 lab=bw1}
C {devices/lab_pin.sym} 380 690 0 0 {name=l60 lab=bw0}
C {sky130_fd_pr/pfet_01v8.sym} 640 490 0 0 {name=MPI3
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
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MNI3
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
C {devices/lab_pin.sym} 660 460 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 660 490 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 660 630 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 660 600 0 1 {name=l64 lab=vss}
N 620 490 620 545 {lab=nand_o}
N 620 545 620 600 {lab=nand_o}
N 660 520 660 545 {lab=g3}
N 660 545 660 570 {lab=g3}
N 660 545 720 545 {lab=g3}
N 520 545 560 545 {lab=nand_o}
N 560 545 620 545 {lab=nand_o}
C {devices/lab_pin.sym} 720 545 0 1 {name=l65 lab=g3}
T {u3 on when bw1 and bw0 are high} 360 320 0 0 0.2 0.2 {}
T {static CMOS, no current once the code is set; series pairs twice as wide} -560 740 0 0 0.2 0.2 {}
