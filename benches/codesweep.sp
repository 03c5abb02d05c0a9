cavpa output power against code at the calibration drive

* The RF path and its bias are wired as in the top cell. The bench counts the
* code up from 0 to 31, one code every 40 ns, with 100 ps edges.

.param f0=2.44g

* SUPPLIES
Vpa vpa 0 {vdd}
Vcore vddc 0 {vcore}

* CODE
Vb4 code4 0 PULSE(0 {vcore} 640n 100p 100p 639.9n 1280n)
Vb3 code3 0 PULSE(0 {vcore} 320n 100p 100p 319.9n 640n)
Vb2 code2 0 PULSE(0 {vcore} 160n 100p 100p 159.9n 320n)
Vb1 code1 0 PULSE(0 {vcore} 80n 100p 100p 79.9n 160n)
Vb0 code0 0 PULSE(0 {vcore} 40n 100p 100p 39.9n 80n)

* RF DRIVE AND REFERENCE
Vdrive rfsrc 0 SIN(0 0.1002 {f0})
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
save v(rfout) v(vg_pa)
tran 5p 1280n 0 10p
let step_max = -100
let step_min = 100
let code = 0
while code lt 32
  let stop = (code + 1) * 40n - 0.1n
  let start = stop - 40 / 2.44g
  meas tran vrms rms v(rfout) from=$&start to=$&stop
  meas tran vgpa avg v(vg_pa) from=$&start to=$&stop
  let pout = 10 * log10(vrms^2 / 50 / 1m)
  if code eq 16
    let reset_code = pout
  end
  if code eq 0
    let first = pout
  else
    let step = pout - previous
    if step gt step_max
      let step_max = step
    end
    if step lt step_min
      let step_min = step
    end
  end
  let previous = pout
  echo "code $&code pout_dbm $&pout vg_pa $&vgpa"
  let code = code + 1
end
let range_db = previous - first
let step_max_db = step_max
let step_min_db = step_min
let pout_code0_dbm = first
let pout_code31_dbm = previous
let pout_code16_dbm = reset_code
print range_db step_max_db step_min_db pout_code0_dbm pout_code16_dbm pout_code31_dbm
.endc

.end
