cavpa balance of the two power-stage units and its cost in output power and H2

* The gates are driven from bench sources through 25 ohm about the VG_PA that
* the bias block makes at code 16, with the drive that gives about +11 dBm at
* typical. Under mismatch each sample draws both units apart.

.param f0=2.44g drive=0.6

* SUPPLIES
Vpa vpa 0 {vdd}
Vcore vddc 0 {vcore}

* CODE
Vb4 code4 0 {vcore}
Vb3 code3 0 0
Vb2 code2 0 0
Vb1 code1 0 0
Vb0 code0 0 0

* GATE DRIVE
Bgp gps 0 V=v(vg_pa) + {drive} * sin(2 * pi * {f0} * time)
Bgn gns 0 V=v(vg_pa) - {drive} * sin(2 * pi * {f0} * time)
Rgp gps gp 25
Rgn gns gn 25

* POWER STAGE, COMBINER AND BIAS
XPA gp gn d1p d1n d2p d2n vcp 0 cavpa_pa
XCOMB d1p d1n d2p d2n rfout vpa 0 cavpa_comb
XREF pb nb vddc 0 cavpa_ref
XBIAS code4 code3 code2 code1 code0 pb nb vg_pa vg_drv vcas vcp vb_det vpa vddc 0 cavpa_bias
Rload rfout 0 50

.control
save v(rfout) v(d1p) v(d1n) v(d2p) v(d2n)
tran 2p 30n 0 4p
linearize v(rfout) v(d1p) v(d1n) v(d2p) v(d2n)

* The last 40 carrier periods, on the 2 ps grid of linearize
let last = length(time) - 1
let first = last - 8197
let tw = time[first, last]
let wc = cos(2 * pi * 2.44e9 * tw)
let ws = sin(2 * pi * 2.44e9 * tw)
let wc2 = cos(4 * pi * 2.44e9 * tw)
let ws2 = sin(4 * pi * 2.44e9 * tw)
let y = v(rfout)[first, last]
let a1 = 2 * sqrt(mean(y * wc)^2 + mean(y * ws)^2)
let a2 = 2 * sqrt(mean(y * wc2)^2 + mean(y * ws2)^2)
let y = v(d1p)[first, last] - v(d1n)[first, last]
let u1 = 2 * sqrt(mean(y * wc)^2 + mean(y * ws)^2)
let y = v(d2p)[first, last] - v(d2n)[first, last]
let u2 = 2 * sqrt(mean(y * wc)^2 + mean(y * ws)^2)
let pout_dbm = 10 * log10(a1^2 / 100 / 1m)
let h2_dbc = 20 * log10(a2 / a1)
let imbalance_db = 20 * log10(u1 / u2)
print pout_dbm h2_dbc imbalance_db
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
