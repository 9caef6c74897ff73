* Bench sources and loads around the Virbel pins

* RF: 100 ohm differential source, peak emf per side; -40 dBm available is 4.472 mV
.subckt rf_source rfp rfn amplitude=4.472m frequency=2.44g
vp sp 0 dc 0 sin(0 {amplitude} {frequency})
vn sn 0 dc 0 sin(0 {-amplitude} {frequency})
rp sp rfp 50
rn sn rfn 50
.ends rf_source

* RF two-tone: equal tones at 2.44 and 2.45 GHz in series, peak emf per side and tone as in rf_source
.subckt two_tone_source rfp rfn amplitude=4.472m
vp1 sp mp dc 0 sin(0 {amplitude} 2.44g)
vp2 mp 0 dc 0 sin(0 {amplitude} 2.45g)
vn1 sn mn dc 0 sin(0 {-amplitude} 2.44g)
vn2 mn 0 dc 0 sin(0 {-amplitude} 2.45g)
rp sp rfp 50
rn sn rfn 50
.ends two_tone_source

* LO: -6 dBm available per side from 50 ohm
.subckt lo_source lop lon amplitude=0.3169 frequency=2.39g
vp sp 0 dc 0 sin(0 {amplitude} {frequency})
vn sn 0 dc 0 sin(0 {-amplitude} {frequency})
rp sp lop 50
rn sn lon 50
.ends lo_source

* input of the next IF stage
.subckt if_load ifp ifn
rdiff ifp ifn 10k
cp ifp 0 1p
cn ifn 0 1p
.ends if_load
