Virbel two-tone intermodulation at maximum control
.include $ROOT/spice/virbel.spice
.include $ROOT/benches/fixtures.spice

.param tone_amplitude = 4.472m

* supplies and static inputs
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vctl vctrl 0 {vdd}

* bandwidth code, 00 (the widest) unless the run sets bw1 and bw0
.param bw1 = 0 bw0 = 0
vbw1 bw1 0 {bw1 * vdd}
vbw0 bw0 0 {bw0 * vdd}

xrf rfp rfn two_tone_source amplitude={tone_amplitude}
xlo lop lon lo_source
xdut vdd vss rfp rfn lop lon ifp ifn vctrl pd bw1 bw0 virbel
xnext ifp ifn if_load

* KLU, about a fifth faster on one conversion point run alone
.options klu

.save v(xrf.sp) v(xrf.sn) v(ifp) v(ifn)

.control
set wr_singlescale
set wr_vecnames

* -40 to -20 dBm available per tone, each read over the last 100 ns. The tones' second-order
* products pull the IF common mode down when they start, and the CMFB takes it back with a time
* constant of about 85 ns at ss_hot, so each point settles for 330 ns rather than 30 ns.
foreach level 40 35 30 25 20
  let amplitude = sqrt(0.2 * 10^(-$level / 10))
  alterparam tone_amplitude = $&amplitude
  reset

  * The shell line is quoted, or ngspice takes the redirection for its own.
  shell 'date +%s.%N > two_tone_m{$level}.clock'
  tran 10p 430n 329n 10p
  shell 'date +%s.%N >> two_tone_m{$level}.clock'
  wrdata two_tone_m{$level}.dat v(xrf.sp) v(xrf.sn) v(ifp) v(ifn)
end
.endc
.end
