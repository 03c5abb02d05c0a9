cavpa detector laws and taps for the real-number model

* RFOUT and REFIN are driven from 50 ohm and stepped together through three
* levels, 1.5 dB below, at and 1.5 dB above the balance, so that the comparator
* always sees nearly equal inputs and its kickback reaches both detectors
* alike. The detector outputs and the gate amplitudes are read over whole
* carrier periods just before the strobe that ends each level. REFIN runs in
* antiphase, as in the calibration balance bench.

.option method=gear reltol=1e-4
.param f0=2.44g
.param rf_low=0.9664 rf_mid=1.148 rf_high=1.3637
.param ref_low=0.1684 ref_mid=0.2 ref_high=0.2376
.param first=55n level=50n

* SUPPLIES
Vpa vpa 0 {vdd}
Vcore vddc 0 {vcore}

* DETECTOR BIAS
* VB_DET comes from the reference and the bias block, here at the reset code.
Vb4 code4 0 {vcore}
Vb3 code3 0 0
Vb2 code2 0 0
Vb1 code1 0 0
Vb0 code0 0 0
XREF pb nb vddc 0 cavpa_ref
XBIAS code4 code3 code2 code1 code0 pb nb vg_pa vg_drv vcas vcp vb_det vpa vddc 0 cavpa_bias

* RF SOURCES
Vrfamp rfamp 0 PWL(0 {rf_low} {first} {rf_low} {first + 0.1n} {rf_mid} {first + level} {rf_mid}
+ {first + level + 0.1n} {rf_high} {first + 2 * level} {rf_high})
Brf rfsrc 0 V=v(rfamp) * sin(2 * pi * {f0} * time)
Rrf rfsrc rfout 50
Vrefamp refamp 0 PWL(0 {ref_low} {first} {ref_low} {first + 0.1n} {ref_mid} {first + level} {ref_mid}
+ {first + level + 0.1n} {ref_high} {first + 2 * level} {ref_high})
Bref refsrc 0 V=-v(refamp) * sin(2 * pi * {f0} * time)
Rref refsrc refin 50

* CLOCK
* The clock runs at 20 MHz with its rising edges 0.1 ns before the end of each
* level, so every reading comes after one whole clock period.
Vclk clk_source 0 PULSE(0 {vcore} {first - 50.1n} 200p 200p 24.8n 50n)
Rclk clk_source clk_in 100
Xclk_buffer clk clk_in vddc 0 sg13g2_buf_2

* DETECTOR PAIR AND COMPARATOR
XDET rfout refin vb_det detm detr vddc 0 cavpa_det
XCMP detm detr clk cmp vddc 0 cavpa_cmp
XLOAD cmpb cmp vddc 0 sg13g2_buf_2

.csparam stop_cs={first + 2 * level + 1n}

.control
set num_threads=1
save v(rfout) v(rfsrc) v(refin) v(refsrc) v(xdet.gm) v(xdet.gr) v(detm) v(detr) v(clk) v(vddc)
tran 10p $&stop_cs 0 10p
set wr_vecnames
set wr_singlescale
wrdata det_law.dat v(rfout) v(rfsrc) v(refin) v(refsrc) v(xdet.gm) v(xdet.gr) v(detm) v(detr) v(clk) v(vddc)
.endc

.end
