Virbel IF bandwidth bank alone: capacitance, balance and unit zeros
.include $ROOT/benches/fixtures.spice

vdd vdd 0 {vdd}
vss vss 0 0
vbw1 bw1 0 0
vbw0 bw0 0 0

* IF pins at the output common mode, 0.69 vdd
vifp ifp 0 dc {0.69 * vdd} ac 0
vifn ifn 0 dc {0.69 * vdd} ac 0
xbank ifp ifn bw1 bw0 vdd vss virbel_ifbw

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = "$&supply"

* Capacitance across the outputs from a differential drive at 50 MHz, and the capacitance
* that each output sees with the other held, for the balance
set imbalance_ff = 0
set ordered = 1
set previous = 0
foreach code 00 01 10 11
  let high = $supply * floor($code / 10)
  let low = $supply * ($code - 10 * floor($code / 10))
  alter vbw1 dc = $&high
  alter vbw0 dc = $&low

  alter @vifp[acmag] = 0.5
  alter @vifn[acmag] = 0.5
  alter @vifn[acphase] = 180
  ac lin 1 50meg 50meg
  let cdiff_{$code}_pf = -imag(i(vifp)) / (2 * pi * 50e6) * 1e12
  print cdiff_{$code}_pf
  let across = cdiff_{$code}_pf
  if across <= $previous
    set ordered = 0
  end
  set previous = "$&across"

  alter @vifn[acmag] = 0
  alter @vifn[acphase] = 0
  alter @vifp[acmag] = 1
  ac lin 1 50meg 50meg
  let positive = -imag(i(vifp)) / (2 * pi * 50e6)
  set positive = "$&positive"
  alter @vifp[acmag] = 0
  alter @vifn[acmag] = 1
  ac lin 1 50meg 50meg
  let negative = -imag(i(vifn)) / (2 * pi * 50e6)
  alter @vifn[acmag] = 0
  let imbalance = abs($positive - negative) * 1e15
  if imbalance > $imbalance_ff
    set imbalance_ff = "$&imbalance"
  end
end
let imbalance_ff = $imbalance_ff
print imbalance_ff

* 1 when the capacitance across the IF rises at every step of the code
let ordered = $ordered
print ordered

* Each unit alone at 1 GHz: the zero of its switch resistance against its series capacitance,
* the lower of the two
alter @vifp[acmag] = 0.5
alter @vifn[acmag] = 0.5
alter @vifn[acphase] = 180
set zero_ghz = 1e3
foreach code 01 10
  let high = $supply * floor($code / 10)
  let low = $supply * ($code - 10 * floor($code / 10))
  alter vbw1 dc = $&high
  alter vbw0 dc = $&low
  ac lin 1 1g 1g
  let impedance = -1 / i(vifp)
  let zero = abs(imag(impedance)) / real(impedance)
  if zero < $zero_ghz
    set zero_ghz = "$&zero"
  end
end
let zero_ghz = $zero_ghz
print zero_ghz
.endc
.end
