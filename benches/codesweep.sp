cavpa output power against code at the calibration drive

* The RF path and its bias are wired as in the top cell, with the code from
* the bench, so each code is held while the output settles.

.param f0=2.44g

* SUPPLIES
Vpa vpa 0 {vdd}
Vcore vddc 0 {vcore}

* CODE
Vb4 code4 0 0
Vb3 code3 0 0
Vb2 code2 0 0
Vb1 code1 0 0
Vb0 code0 0 0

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
let supply = @vcore[dc]
let previous = 0
let step_max = 0
let step_min = 100
let code = 0
while code < 32
  let b4 = floor(code / 16)
  let b3 = floor((code - 16 * b4) / 8)
  let b2 = floor((code - 16 * b4 - 8 * b3) / 4)
  let b1 = floor((code - 16 * b4 - 8 * b3 - 4 * b2) / 2)
  let b0 = code - 16 * b4 - 8 * b3 - 4 * b2 - 2 * b1
  alter vb4 dc = b4 * supply
  alter vb3 dc = b3 * supply
  alter vb2 dc = b2 * supply
  alter vb1 dc = b1 * supply
  alter vb0 dc = b0 * supply
  tran 5p 40n 0 10p
  meas tran vrms rms v(rfout) from=23.606557n to=39.999999n
  meas tran vgpa avg v(vg_pa) from=23.606557n to=39.999999n
  let pout = 10 * log10(vrms^2 / 50 / 1m)
  if code = 0
    let first = pout
  else
    let step = pout - previous
    if step > step_max
      let step_max = step
    end
    if step < step_min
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
print range_db step_max_db step_min_db pout_code0_dbm pout_code31_dbm
.endc

.end
