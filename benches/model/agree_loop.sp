cavpa closed-loop calibration on transistors, for the model's agreement

* pa_cal's loop up to the calibrated window, then a short drive sweep at the
* landing code. The command writes the kit's header, the cells and the buffer
* above this deck.

.include spice/cavpa_cal.sp
.include spice/cavpa.sp

.option klu

.param f0=2.44g
.param drive=0.1002       $ open-circuit amplitude, -16 dBm available from 50 ohm
.param tsweep=690n        $ drive sweep, after the calibrated window

* SUPPLIES
* Both supplies stand at their full value from t=0, so the transient starts
* from the settled bias. Start-up is pa_cal's.
Vpa vpa_source 0 {vdd}
Rpa vpa_source vpa 0.05
Vcore vcore_source 0 {vcore}
Rcore vcore_source vddc 0.1

* RF DRIVE AND REFERENCE
* After the calibrated window the drive steps through -40, -20, -12, -9 and
* -6 dBm available in levels of 14 ns. The calibrated window itself gives the
* -16 dBm level. pwl() carries its last slope on past its last point, so the
* list ends on a flat segment.
Bdrive rfsrc 0 V=(time < {tsweep} ? {drive} : pwl(time, 0, 0.0063246, 704n, 0.0063246,
+ 704.1n, 0.063246, 718n, 0.063246, 718.1n, 0.158866, 732n, 0.158866, 732.1n, 0.224404,
+ 746n, 0.224404, 746.1n, 0.316979, 1u, 0.316979)) * sin(2 * pi * {f0} * time)
Rdrive rfsrc rfin 50
Vref refsrc 0 SIN(0 0.2 {f0})
Rref refsrc refin 50

* CLOCK AND RESET
* Rising clock edges fall at 20 ns + k * 50 ns. RSTN rises 25 ns after the
* first, so DONE rises just after 620 ns and the calibrated window ends near
* 687 ns.
Vclk clk_source 0 PULSE(0 {vcore} 20n 200p 200p 24.8n 50n)
Rclk clk_source clk_in 50
Xclk_buffer clk clk_in vddc 0 sg13g2_buf_2
Vrstn rstn_source 0 PWL(0 0 45n 0 45.2n {vcore})
Rrstn rstn_source rstn_in 50
Xrstn_buffer rstn rstn_in vddc 0 sg13g2_buf_2

* DEVICE UNDER TEST
Xdut rfin refin rfout clk rstn done code4 code3 code2 code1 code0 vpa vddc 0 cavpa
Rload rfout 0 50
XCdone done 0 cparasitic c=20f

.control
set num_threads=1
* ngspice drops trtol from 7 to 1 when the circuit holds XSPICE devices, which
* more than doubles the accepted time points. xtrtol puts it back, and trap
* integrates as pa_cal does.
set xtrtol=7
option method=trap
save v(rfout) v(rfsrc) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vddc)
option interp
tran 8p 761n 580n 8p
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
