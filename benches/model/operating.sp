Virbel model blocks: operating point, LO path and IF impedance on the whole circuit
* RF idle and the LO sources at 0 V, so the quad sits at its balanced point

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vctl vctrl 0 {vdd}

* bandwidth code 00, the widest
vbw1 bw1 0 0
vbw0 bw0 0 0

* RF and LO through ideal baluns into the 50 ohm source resistors
vin in 0 dc 0 ac 0
ebalp rsp 0 in 0 0.5
ebaln rsn 0 in 0 -0.5
rsrcp rsp rfp 50
rsrcn rsn rfn 50
vlo lo 0 dc 0 ac 0
elop lsp 0 lo 0 0.5
elon lsn 0 lo 0 -0.5
rlop lsp lop 50
rlon lsn lon 50

xdut vdd vss rfp rfn lop lon ifp ifn vctrl pd bw1 bw0 virbel
xnext ifp ifn if_load

* differential test current: +1 into ifp, -1 into ifn
iifp 0 ifp dc 0 ac 0
iifn ifn 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* operating point at the two highest control steps
dc vctl @CONTROL_BELOW@ @SUPPLY@ 0.1
wrdata operating_op.dat v(ifp) v(ifn) v(xdut.vb_gm) v(xdut.xmixer.vb_lo) i(vdd)

* IF impedance with the quad balanced
alter @iifp[acmag] = 1
alter @iifn[acmag] = 1
ac lin 3 30meg 50meg
wrdata operating_if.dat v(ifp) v(ifn)
ac lin 6 50meg 300meg
wrdata operating_bank.dat v(ifp) v(ifn)
alter @iifp[acmag] = 0
alter @iifn[acmag] = 0

* LO path to the quad gates
alter @vlo[acmag] = 1
ac lin 3 2.29g 2.39g
wrdata operating_lo.dat v(xdut.xmixer.qcp) v(xdut.xmixer.qcn)
alter @vlo[acmag] = 0
.endc
.end
