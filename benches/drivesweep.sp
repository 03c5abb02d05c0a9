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
* Nine drive levels of 40 ns each, -40 to -10 dBm available. pwl() carries its
* last slope on past its last point, so the list ends on a flat segment.
Bdrive rfsrc 0 V=pwl(time, 0, 6.325m, 40n, 6.325m, 40.1n, 20.0m, 80n, 20.0m, 80.1n, 35.57m, 120n, 35.57m,
+ 120.1n, 63.25m, 160n, 63.25m, 160.1n, 79.62m, 200n, 79.62m, 200.1n, 100.2m, 240n, 100.2m,
+ 240.1n, 126.2m, 280n, 126.2m, 280.1n, 158.9m, 320n, 158.9m, 320.1n, 200.0m, 400n, 200.0m) * sin(2 * pi * {f0} * time)
Rdrive rfsrc rfin 50
Vref refsrc 0 SIN(0 0.2 {f0})
Rref refsrc refin 50
Rload rfout 0 50

* RF PATH AND BIAS
XBALUN rfin inp inn vg_drv 0 cavpa_balun
XDRV inp inn gp gn vg_pa vcas vpa 0 cavpa_drv
XPA gp gn d1p d1n d2p d2n vcp 0 cavpa_pa
XCOMB d1p d1n d2p d2n rfout vpa 0 cavpa_comb
XREF pb nb vddc 0 cavpa_ref
XBIAS code4 code3 code2 code1 code0 pb nb vg_pa vg_drv vcas vcp vb_det vpa vddc 0 cavpa_bias
XDET rfout refin vb_det detm detr vddc 0 cavpa_det
XCMP detm detr 0 cmp vddc 0 cavpa_cmp

.control
save v(rfout)
tran 5p 360n 0 10p
compose drives values (-40) (-30) (-25) (-20) (-18) (-16) (-14) (-12) (-10)
let gain_max = -100
let level = 0
while level lt 9
  let stop = (level + 1) * 40n - 0.1n
  let start = stop - 40 / 2.44g
  meas tran vrms rms v(rfout) from=$&start to=$&stop
  let drive = drives[level]
  let gain = 10 * log10(vrms^2 / 50 / 1m) - drive
  if level eq 0
    let gain_small = gain
  end
  if gain gt gain_max
    let gain_max = gain
  end
  echo "drive $&drive dBm gain $&gain dB"
  let level = level + 1
end
let gain_ss_db = gain_small
let expansion_db = gain_max - gain_small
print gain_ss_db expansion_db
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
