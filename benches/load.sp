Virbel IF load alone: differential resistance at 50 MHz
.include $ROOT/benches/fixtures.spice

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

* sink bias from a diode-connected copy of one sink at its design current
isink vdd vbn 150u
xsink vbn vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58

* The quad at maximum control, 1.5 mA per side, also carries the differential test current.
iqp ifp 0 dc 1.5m ac 0.5
iqn ifn 0 dc 1.5m ac 0.5 180

* An ideal common-mode loop holds the centre tap at 0.69 vdd. A differential drive leaves ct
* still, so the loop does not load the measurement.
bcm vcmfb 0 v = {0.7 * vdd} + 100 * (v(ct) - {0.69 * vdd})

xload ifp ifn ct vcmfb vbn pd vdd vss virbel_load

.save v(ifp) v(ifn)

.control
ac lin 1 50meg 50meg
let zdiff = (v(ifn) - v(ifp)) / 0.5
let rdiff_ohm = real(zdiff)
print rdiff_ohm
.endc
.end
