Virbel macro conversion gain at maximum control, with the inductors outside the macro
.include $ROOT/spice/inductors.spice
.include $ROOT/benches/fixtures.spice

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vctl vctrl 0 {vdd}

* bandwidth code 00, the widest
vbw1 bw1 0 0
vbw0 bw0 0 0

xrf rfp rfn rf_source
xlo lop lon lo_source
xlgp rfp ginp virbel_lg
xlgn rfn ginn virbel_lg
xlsp ls_p vss virbel_ls
xlsn ls_n vss virbel_ls
xdut vdd vss ginp ginn ls_p ls_n lop lon ifp ifn vctrl pd bw1 bw0 virbel_macro
xnext ifp ifn if_load

* KLU, about a fifth faster on one conversion point run alone
.options klu

.save v(rfp) v(rfn) v(ifp) v(ifn)

.control
set wr_singlescale
set wr_vecnames
tran 10p 130n 29n 10p
wrdata gain.dat v(rfp) v(rfn) v(ifp) v(ifn)
.endc
.end
