Virbel CMFB amplifier alone: range of the integrating trim at the output's lowest level
.include $ROOT/benches/fixtures.spice

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vpdb pdb 0 {vdd}

* Sink bias from a copy of one keep-alive sink at its design current, the replica source's bias
* from a copy of MPT twice its width at 28 uA. The replicas of the kept current are off, since only the trim is
* measured.
isink vdd vbn 150u
xsink vbn vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
isource vbp 0 28u
xsource vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
vgm vb_gm 0 0
vkeep vk 0 0
vbleed vb 0 0

* Common-mode reference at 0.69 vdd, the centre tap stepped either side of it
vref vb_cm 0 {0.69 * vdd}
vct ct 0 {0.69 * vdd}

* The PMOS gate line held at 0.35 V, the lowest level the output stage must reach
vout vcmfb 0 0.35

xcmfb ct vb_cm vcmfb vbn vbp vb_gm vk vb pd pdb vdd vss virbel_cmfb

.save i(vout) v(vb_cm)

.control
op
let low = v(vb_cm) - 0.1
let high = v(vb_cm) + 0.1
set low = "$&low"
set high = "$&high"

* Below the reference the amplifier drives the trim to its top, above it to its floor.
alter vct dc = $low
op
let top = i(vout)
set top = "$&top"
alter vct dc = $high
op
let trim_max_ua = (i(vout) - $top) * 1e6
print trim_max_ua
.endc
.end
