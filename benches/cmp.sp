Comparator threshold and clock-to-output delay

* SUPPLY
VSUP SUP 0 {vcore}
RSUP SUP VDDC 1
CDEC VDDC 0 100p

* INPUTS
* The differential input steps to +10, -10 and +10 mV for the delay, then ramps
* from -5 to +5 mV and back at 0.1 mV a strobe for the threshold. Each side
* is a source behind a copy of the detector's drain load and filter, at the
* detectors' common mode.
.param vcm={vcore-0.3}
VP SP 0 pwl(0 {vcm+5m} 200n {vcm+5m} 201n {vcm-5m} 300n {vcm-5m} 301n {vcm+5m} 400n {vcm+5m}
+ 401n {vcm-2.5m} 450n {vcm-2.5m} 5450n {vcm+2.5m} 5650n {vcm+2.5m} 10650n {vcm-2.5m})
VN SN 0 pwl(0 {vcm-5m} 200n {vcm-5m} 201n {vcm+5m} 300n {vcm+5m} 301n {vcm-5m} 400n {vcm-5m}
+ 401n {vcm+2.5m} 450n {vcm+2.5m} 5450n {vcm-2.5m} 5650n {vcm-2.5m} 10650n {vcm+2.5m})
XRLP SP DP 0 rppd w=1u l=13u b=0
XCDP DP 0 cap_cmim w=26u l=26u
XRFP DP INP 0 rppd w=1u l=58u b=0
XCFP INP 0 cap_cmim w=8u l=8u
XCWP INP 0 cparasitic c=10f
XRLN SN DN 0 rppd w=1u l=13u b=0
XCDN DN 0 cap_cmim w=26u l=26u
XRFN DN INN 0 rppd w=1u l=58u b=0
XCFN INN 0 cap_cmim w=8u l=8u
XCWN INN 0 cparasitic c=10f

* CLOCK
VCLK CLKS 0 pulse(0 {vcore} 24.9n 200p 200p 24.8n 50n)
RCLK CLKS CLKA 100
XBUF CLK CLKA VDDC 0 sg13g2_buf_2

* DEVICE UNDER TEST
XCMP INP INN CLK OUT VDDC 0 cavpa_cmp
XLOAD OUTB OUT VDDC 0 sg13g2_buf_2

.control
save v(inp) v(inn) v(clk) v(out) v(vddc)
tran 20p 10700n 0 50p
meas tran vsupply avg v(vddc) from=100n to=200n
let vhalf = vsupply/2
let vdiff = v(inp)-v(inn)

* DELAY
* OUT rises on the strobe at 225 ns and falls on the one at 325 ns.
meas tran tclk0 when v(clk)=$&vhalf rise=1
meas tran tclkr when v(clk)=$&vhalf rise=5
meas tran toutr when v(out)=$&vhalf rise=1 td=220n
meas tran tclkf when v(clk)=$&vhalf rise=7
meas tran toutf when v(out)=$&vhalf fall=1 td=320n
let delay_rise_ns = (toutr-tclkr)*1e9
let delay_fall_ns = (toutf-tclkf)*1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)

* THRESHOLD
* The input is read 1 ns before the strobe that flips OUT and before the one
* ahead of it, and the threshold is taken midway. Each threshold is known to
* the 0.1 mV step, so a hysteresis inside 0.1 mV is quantization.
meas tran tup when v(out)=$&vhalf fall=1 td=500n
let tsu = tclk0 + floor((tup-tclk0)/50n)*50n - 1n
let tsu0 = tsu - 50n
meas tran vup1 find vdiff at=$&tsu
meas tran vup0 find vdiff at=$&tsu0
meas tran tdown when v(out)=$&vhalf rise=1 td=5500n
let tsd = tclk0 + floor((tdown-tclk0)/50n)*50n - 1n
let tsd0 = tsd - 50n
meas tran vdn1 find vdiff at=$&tsd
meas tran vdn0 find vdiff at=$&tsd0
let vth_up = (vup1+vup0)/2
let vth_down = (vdn1+vdn0)/2
let offset_mv = (vth_up+vth_down)/2*1e3
let hysteresis_mv = (vth_up-vth_down)*1e3
let delay_slow_ns = (tup-tsu)*1e9 - 1

* HOLD
* OUT must not move between decisions 4 mV and more from balance.
meas tran outlow min v(out) from=500n to=1000n
meas tran outhigh max v(out) from=4950n to=5650n
let glitch_mv = max(vsupply-outlow, outhigh)*1e3

print offset_mv hysteresis_mv glitch_mv delay_ns delay_rise_ns delay_fall_ns delay_slow_ns
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
