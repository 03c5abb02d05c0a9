cavpa closed-loop calibration and the rows at the calibrated code

.include spice/cavpa_cal.sp
.include spice/cavpa.sp

.param f0=2.44g
.param drive=0.1002       $ open-circuit amplitude, -16 dBm available from 50 ohm
.param small=0.006325     $ -40 dBm available
.param tstep=1.3u         $ drive step, after the calibrated window

* KLU takes a tenth off every time point of this circuit.
.option klu

* SUPPLIES
Vpa vpa_source 0 PWL(0 0 100n {vdd})
Rpa vpa_source vpa 0.05
Vcore vcore_source 0 PWL(0 0 100n {vcore})
Rcore vcore_source vddc 0.1

* RF DRIVE AND REFERENCE
* After the small-signal window the drive climbs from -30 to 0 dBm available in
* eight levels of 22 ns, for Psat and P1dB at the calibrated code. pwl() carries
* its last slope on past its last point, so the list ends on a flat segment.
Bdrive rfsrc 0 V=(time < {tstep} ? {drive} : pwl(time, 0, {small}, 1.37u, {small}, 1.3701u, 0.0200,
+ 1.392u, 0.0200, 1.3921u, 0.0632, 1.414u, 0.0632, 1.4141u, 0.1002, 1.436u, 0.1002, 1.4361u, 0.1589,
+ 1.458u, 0.1589, 1.4581u, 0.2245, 1.48u, 0.2245, 1.4801u, 0.3170, 1.502u, 0.3170, 1.5021u, 0.4477,
+ 1.524u, 0.4477, 1.5241u, 0.6325, 3u, 0.6325)) * sin(2 * pi * {f0} * time)
Rdrive rfsrc rfin 50
Vref refsrc 0 SIN(0 0.2 {f0})
Rref refsrc refin 50

* CLOCK AND RESET
* Rising clock edges fall at 20 ns + k * 50 ns. RSTN rises 25 ns away from them,
* after the bias has settled at every corner (to 0.5% by 250 ns at ss_cold).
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
save v(rfout) v(rfsrc) v(rstn) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vpa) v(vddc) i(vpa) i(vcore)
save v(xdut.xdrv.xp) v(xdut.xdrv.xn) v(xdut.xdrv.dp) v(xdut.xdrv.dn)
save v(xdut.xpa.x1p) v(xdut.xpa.x1n) v(xdut.xpa.x2p) v(xdut.xpa.x2n)
save v(xdut.d1p) v(xdut.d1n) v(xdut.d2p) v(xdut.d2n)
save v(xdut.xdet.dm) v(xdut.xdet.dr)
option interp

* ngspice lowers trtol from 7 to 1 in any circuit with XSPICE devices, which
* more than doubled the time points here. With trtol at 7 the 8 ps limit sets
* every step, and gear's numerical damping then took 0.14 dB off the tanks'
* output, so this run integrates with trap, which has none.
set xtrtol=7
option method=trap
tran 8p 1.546u 0.35u 8p

* WAVEFORMS FOR THE POST
let rfout = v(rfout)
let rfsrc = v(rfsrc)
let rstn = v(rstn)
let done = v(done)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
let vpa = v(vpa)
let ipa = -i(vpa)
let vcore = v(vddc)
let icore = -i(vcore)
let vds_lv_drv_p = v(xdut.xdrv.xp)
let vds_lv_drv_n = v(xdut.xdrv.xn)
let vds_lv_pa_1p = v(xdut.xpa.x1p)
let vds_lv_pa_1n = v(xdut.xpa.x1n)
let vds_lv_pa_2p = v(xdut.xpa.x2p)
let vds_lv_pa_2n = v(xdut.xpa.x2n)
let vds_lv_det_m = v(xdut.xdet.dm)
let vds_lv_det_r = v(xdut.xdet.dr)
let vds_hv_drv_p = v(xdut.xdrv.dp) - v(xdut.xdrv.xp)
let vds_hv_drv_n = v(xdut.xdrv.dn) - v(xdut.xdrv.xn)
let vds_hv_pa_1p = v(xdut.d1p) - v(xdut.xpa.x1p)
let vds_hv_pa_1n = v(xdut.d1n) - v(xdut.xpa.x1n)
let vds_hv_pa_2p = v(xdut.d2p) - v(xdut.xpa.x2p)
let vds_hv_pa_2n = v(xdut.d2n) - v(xdut.xpa.x2n)
set wr_vecnames
set wr_singlescale
wrdata pa_cal.dat rfout rfsrc rstn done code4 code3 code2 code1 code0 vpa ipa vcore icore vds_lv_drv_p vds_lv_drv_n vds_lv_pa_1p vds_lv_pa_1n vds_lv_pa_2p vds_lv_pa_2n vds_lv_det_m vds_lv_det_r vds_hv_drv_p vds_hv_drv_n vds_hv_pa_1p vds_hv_pa_1n vds_hv_pa_2p vds_hv_pa_2n
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
