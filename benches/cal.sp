cavpa calibration logic in d_cosim against a stand-in comparator

.include spice/cavpa_cal.sp

.param threshold=11        $ the stand-in comparator trips above this code

* SUPPLY
Vvddc vddc 0 {vcore}

* CLOCK AND RESET
* RSTN rises 25 ns from the nearest rising clock edge.
Vclk clk_source 0 PULSE(0 {vcore} 20n 200p 200p 24.8n 50n)
Rclk clk_source clk_in 50
Xclk_buf clk clk_in vddc 0 sg13g2_buf_2
Vrstn rstn_source 0 PWL(0 0 195n 0 195.2n {vcore})
Rrstn rstn_source rstn_in 50
Xrstn_buf rstn rstn_in vddc 0 sg13g2_buf_2

* DEVICE UNDER TEST
Xcal clk rstn cmp b4 b3 b2 b1 b0 done vddc 0 cavpa_cal

* DAC SWITCH GATES
XCb4 b4 0 cparasitic c=10f
XCb3 b3 0 cparasitic c=10f
XCb2 b2 0 cparasitic c=10f
XCb1 b1 0 cparasitic c=10f
XCb0 b0 0 cparasitic c=10f
XCdone done 0 cparasitic c=10f

* COMPARATOR STAND-IN
* High when the code on the bench side of the buffers lies above the threshold,
* with a smooth step so that the solver sees no discontinuity.
Bcmp cmp_source 0 V={0.5*vcore*(1 + tanh(20*((16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0))/vcore - threshold - 0.5)))}
Rcmp cmp_source cmp 1k
XCcmp cmp 0 cparasitic c=20f

.csparam vcore_cs={vcore}
.csparam threshold_cs={threshold}

.control
tran 50p 1u
meas tran done_s when v(done)=$&vcore_cs/2 rise=1
let read_time = done_s + 20n
meas tran b4_v find v(b4) at=$&read_time
meas tran b3_v find v(b3) at=$&read_time
meas tran b2_v find v(b2) at=$&read_time
meas tran b1_v find v(b1) at=$&read_time
meas tran b0_v find v(b0) at=$&read_time
let code = 16*(b4_v gt vcore_cs/2) + 8*(b3_v gt vcore_cs/2) + 4*(b2_v gt vcore_cs/2) + 2*(b1_v gt vcore_cs/2) + (b0_v gt vcore_cs/2)
let done_ns = done_s*1e9
echo "threshold = $&threshold_cs"
echo "code = $&code"
echo "done_ns = $&done_ns"
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
