Virbel IF bandwidth bank alone: capacitance, shares, balance and unit zeros
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/wire_loads.spice

vdd vdd 0 {vdd}
vss vss 0 0
vbw1 bw1 0 0
vbw0 bw0 0 0
vpd pd 0 0

* IF pins at the output common mode, 0.69 vdd
vifp ifp 0 dc {0.69 * vdd} ac 0
vifn ifn 0 dc {0.69 * vdd} ac 0
xbank ifp ifn bw1 bw0 pd vdd vss w1p w1n w2p w2n w3p w3n virbel_ifbw
xwells w1p w1n w2p w2n w3p w3n vdd virbel_wells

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
  set cdiff_{$code} = "$&across"
  if across <= $previous
    set ordered = 0
  end
  set previous = "$&across"

  alter @vifn[acphase] = 0
  alter @vifn[acmag] = 0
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

* each code's capacitance as a share of code 11's
let share_00 = $cdiff_00 / $cdiff_11
let share_01 = $cdiff_01 / $cdiff_11
let share_10 = $cdiff_10 / $cdiff_11
print share_00 share_01 share_10

* Each unit's zero at 1 GHz from the admittance it adds at its own code, where the thermometer
* turns it on: u1 from 00 to 01, u2 from 01 to 10, u3 from 10 to 11
alter @vifp[acmag] = 0.5
alter @vifn[acmag] = 0.5
alter @vifn[acphase] = 180
foreach code 00 01 10 11
  let high = $supply * floor($code / 10)
  let low = $supply * ($code - 10 * floor($code / 10))
  alter vbw1 dc = $&high
  alter vbw0 dc = $&low
  ac lin 1 1g 1g
  let admittance = -i(vifp)
  let part = real(admittance)
  set real_$code = "$&part"
  let part = imag(admittance)
  set imag_$code = "$&part"
end
let added_u1 = ($real_01 - $real_00) + j($imag_01 - $imag_00)
let added_u2 = ($real_10 - $real_01) + j($imag_10 - $imag_01)
let added_u3 = ($real_11 - $real_10) + j($imag_11 - $imag_10)
let zero_u1_ghz = abs(imag(1 / added_u1)) / real(1 / added_u1)
let zero_u2_ghz = abs(imag(1 / added_u2)) / real(1 / added_u2)
let zero_u3_ghz = abs(imag(1 / added_u3)) / real(1 / added_u3)
let zero_ghz = min(zero_u1_ghz, min(zero_u2_ghz, zero_u3_ghz))
print zero_u1_ghz zero_u2_ghz zero_u3_ghz zero_ghz
.endc
.end
