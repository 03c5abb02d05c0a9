cavpa gain against drive at a fixed code

* The RF path and its bias are wired as in the top cell, with the code from
* the bench.

.param f0=2.44g

* SUPPLIES
Vpa vpa 0 {vdd}
Vcore vddc 0 {vcore}

* CODE
.param code=17
Vb4 code4 0 {vcore * floor(code / 16)}
Vb3 code3 0 {vcore * (floor(code / 8) - 2 * floor(code / 16))}
Vb2 code2 0 {vcore * (floor(code / 4) - 2 * floor(code / 8))}
Vb1 code1 0 {vcore * (floor(code / 2) - 2 * floor(code / 4))}
Vb0 code0 0 {vcore * (code - 2 * floor(code / 2))}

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
save v(rfout) v(rfsrc)
let gain_max = -100
let gain_small = 0
foreach dbm -40 -30 -25 -20 -18 -16 -14 -12 -10
  let amplitude = sqrt(8 * 50 * 1m * 10^($dbm / 10))
  alter vdrive sin = [ 0 $&amplitude 2.44g ]
  tran 5p 40n 0 10p
  meas tran vrms rms v(rfout) from=23.606557n to=39.999999n
  let gain = 10 * log10(vrms^2 / 50 / 1m) - $dbm
  if $dbm = -40
    let gain_small = gain
  end
  if gain > gain_max
    let gain_max = gain
  end
  echo "drive $dbm dBm gain $&gain dB"
end
let gain_ss_db = gain_small
let expansion_db = gain_max - gain_small
print gain_ss_db expansion_db
.endc

.end
