cavpa closed-loop calibration on transistors, for the model's agreement

* pa_cal's loop up to the calibrated window, with the same sources, clock and
* reset. The command writes the kit's header, the cells and the buffer above
* this deck.

.include spice/cavpa_cal.sp
.include spice/cavpa.sp

.param f0=2.44g
.param drive=0.1002       $ open-circuit amplitude, -16 dBm available from 50 ohm

* SUPPLIES
Vpa vpa_source 0 PWL(0 0 100n {vdd})
Rpa vpa_source vpa 0.05
Vcore vcore_source 0 PWL(0 0 100n {vcore})
Rcore vcore_source vddc 0.1

* RF DRIVE AND REFERENCE
Vdrive rfsrc 0 SIN(0 {drive} {f0})
Rdrive rfsrc rfin 50
Vref refsrc 0 SIN(0 0.2 {f0})
Rref refsrc refin 50

* CLOCK AND RESET
* Rising clock edges fall at 20 ns + k * 50 ns, so DONE rises just after
* 1070 ns and the calibrated window of the post ends by 1140 ns.
Vclk clk_source 0 PULSE(0 {vcore} 20n 200p 200p 24.8n 50n)
Rclk clk_source clk_in 50
Xclk_buffer clk clk_in vddc 0 sg13g2_buf_2
Vrstn rstn_source 0 PWL(0 0 495n 0 495.2n {vcore})
Rrstn rstn_source rstn_in 50
Xrstn_buffer rstn rstn_in vddc 0 sg13g2_buf_2

* DEVICE UNDER TEST
Xdut rfin refin rfout clk rstn done code4 code3 code2 code1 code0 vpa vddc 0 cavpa
Rload rfout 0 50
XCdone done 0 cparasitic c=20f

.control
set num_threads=1
save v(rfout) v(rfsrc) v(rstn) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vddc)
option interp
tran 8p 1.15u 0.95u 8p
let rfout = v(rfout)
let rfsrc = v(rfsrc)
let done = v(done)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
let vcore = v(vddc)
set wr_vecnames
set wr_singlescale
wrdata agree_loop.dat rfout rfsrc done code4 code3 code2 code1 code0 vcore
.endc

.end
