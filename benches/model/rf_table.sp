cavpa output against drive at one code for the real-number model

* The RF path, its bias and the detector pair and comparator as loads are
* wired as in the top cell, with the code from DC sources. The drive steps
* through its levels with 100 ps edges, and the output is read over the last
* carrier period of each level.

.option reltol=1e-4 klu
.param f0=2.44g
.param code=16
.param stop=52n

* SUPPLIES
Vpa vpa 0 {vdd}
Vcore vddc 0 {vcore}

* CODE
Vb4 code4 0 {vcore * floor(code / 16)}
Vb3 code3 0 {vcore * (floor(code / 8) - 2 * floor(code / 16))}
Vb2 code2 0 {vcore * (floor(code / 4) - 2 * floor(code / 8))}
Vb1 code1 0 {vcore * (floor(code / 2) - 2 * floor(code / 4))}
Vb0 code0 0 {vcore * (code - 2 * floor(code / 2))}

* RF DRIVE AND REFERENCE
* Vamp holds the open-circuit amplitude of each level. The card is written
* afresh for every run, and holds its last value past its last point.
Vamp amp 0 PWL(0 0.1002 52n 0.1002)
Bdrive rfsrc 0 V=v(amp) * sin(2 * pi * {f0} * time)
Rdrive rfsrc rfin 50
Vref refsrc 0 SIN(0 0.2 {f0})
Rref refsrc refin 50
Rload rfout 0 50

* RF PATH, BIAS AND LOADS
XBALUN rfin inp inn vg_drv 0 cavpa_balun
XDRV inp inn gp gn vg_pa vcas vpa 0 cavpa_drv
XPA gp gn d1p d1n d2p d2n vcp 0 cavpa_pa
XCOMB d1p d1n d2p d2n rfout vpa 0 cavpa_comb
XREF pb nb vddc 0 cavpa_ref
XBIAS code4 code3 code2 code1 code0 pb nb vg_pa vg_drv vcas vcp vb_det vpa vddc 0 cavpa_bias
XDET rfout refin vb_det detm detr vddc 0 cavpa_det
XCMP detm detr 0 cmp vddc 0 cavpa_cmp

.csparam stop_cs={stop}

.control
set num_threads=1
save v(rfout) v(rfsrc)
* Trap at the 8 ps limit, as in the whole-circuit benches. Gear damps the
* matching networks by an amount that follows the step, and at 8 ps it read the
* output 0.13 dB under a 4 ps run at the calibration drive.
option method=trap
tran 5p $&stop_cs 0 8p
set wr_vecnames
set wr_singlescale
wrdata rf_table.dat v(rfout) v(rfsrc)
.endc

.end
