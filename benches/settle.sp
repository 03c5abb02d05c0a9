cavpa PA gate bias settling after the full code step

* The RF path and its bias are wired as in the top cell, with the code from
* the bench. All five bits rise together at 50 ns with 100 ps edges, as the
* kit buffers of the logic give them, from code 0 to code 31.

.param f0=2.44g

* SUPPLIES
Vpa vpa 0 {vdd}
Vcore vddc 0 {vcore}

* CODE
Vb4 code4 0 PWL(0 0 50n 0 50.1n {vcore})
Vb3 code3 0 PWL(0 0 50n 0 50.1n {vcore})
Vb2 code2 0 PWL(0 0 50n 0 50.1n {vcore})
Vb1 code1 0 PWL(0 0 50n 0 50.1n {vcore})
Vb0 code0 0 PWL(0 0 50n 0 50.1n {vcore})

* RF DRIVE AND REFERENCE
Vdrive rfsrc 0 0
Rdrive rfsrc rfin 50
Vref refsrc 0 SIN(0 0.2 {f0})
Rref refsrc refin 50
Rload rfout 0 50

* RF PATH AND BIAS
XBALUN rfin inp inn vg_drv 0 cavpa_balun
XDRV inp inn gp gn vg_pa vcas vpa 0 cavpa_drv
XPA gp gn d1p d1n d2p d2n vcas 0 cavpa_pa
XCOMB d1p d1n d2p d2n rfout vpa 0 cavpa_comb
XREF pb nb vddc 0 cavpa_ref
XBIAS code4 code3 code2 code1 code0 pb nb vg_pa vg_drv vcas vb_det vpa vddc 0 cavpa_bias
XDET rfout refin vb_det detm detr vddc 0 cavpa_det
XCMP detm detr 0 cmp vddc 0 cavpa_cmp

.control
save v(vg_pa)
tran 10p 150n 0 20p
meas tran v_start avg v(vg_pa) from=40n to=50n
meas tran v_final avg v(vg_pa) from=140n to=150n
let band = 0.01 * (v_final - v_start)
let lower = v_final - band
meas tran t_lower when v(vg_pa)=lower cross=last
meas tran v_peak max v(vg_pa) from=50n to=150n
let settle_ns = (t_lower - 50n) * 1e9
let step_mv = (v_final - v_start) * 1e3
let overshoot_pct = 100 * (v_peak - v_final) / (v_final - v_start)
print step_mv settle_ns overshoot_pct
.endc

.end
