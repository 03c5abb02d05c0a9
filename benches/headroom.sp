cavpa output and power-stage headroom against drive at a fixed code

* The RF path and its bias are wired as in the top cell, with the code from
* the bench. The drive climbs from the calibration level to 0 dBm available,
* so the first level gives the output at that code and the last its Psat.

.param f0=2.44g

* SUPPLIES
Vpa vpa 0 {vdd}
Vcore vddc 0 {vcore}

* CODE
.param code=31
Vb4 code4 0 {vcore * floor(code / 16)}
Vb3 code3 0 {vcore * (floor(code / 8) - 2 * floor(code / 16))}
Vb2 code2 0 {vcore * (floor(code / 4) - 2 * floor(code / 8))}
Vb1 code1 0 {vcore * (floor(code / 2) - 2 * floor(code / 4))}
Vb0 code0 0 {vcore * (code - 2 * floor(code / 2))}

* RF DRIVE AND REFERENCE
* -16, -10, -6, -3 and 0 dBm available. The first level lasts 60 ns for the
* bias to settle, the others 40 ns. pwl() carries its last slope on past its
* last point, so the list ends on a flat segment.
Bdrive rfsrc 0 V=pwl(time, 0, 0.1002, 60n, 0.1002, 60.1n, 0.2000, 100n, 0.2000, 100.1n, 0.3170, 140n, 0.3170,
+ 140.1n, 0.4477, 180n, 0.4477, 180.1n, 0.6325, 240n, 0.6325) * sin(2 * pi * {f0} * time)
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
save v(rfout) v(gp) v(gn) i(vpa) v(d1p) v(xpa.x1p) v(vcp)
tran 5p 220n 0 10p
let gate = v(gp) - v(gn)
compose drives values (-16) (-10) (-6) (-3) (0)
compose stops values 59.9n 99.9n 139.9n 179.9n 219.9n
let level = 0
while level lt 5
  let stop = stops[level]
  let start = stop - 40 / 2.44g
  meas tran vrms rms v(rfout) from=$&start to=$&stop
  meas tran gate_rms rms gate from=$&start to=$&stop
  meas tran ipa avg i(vpa) from=$&start to=$&stop
  meas tran drain_min min v(d1p) from=$&start to=$&stop
  meas tran drain_max max v(d1p) from=$&start to=$&stop
  meas tran lv_drain_min min v(xpa.x1p) from=$&start to=$&stop
  meas tran cascode_gate_max max v(vcp) from=$&start to=$&stop
  let drive = drives[level]
  let pout = 10 * log10(vrms^2 / 50 / 1m)
  let supply_ma = -1000 * ipa
  echo "drive $&drive dBm: pout $&pout dBm, gate $&gate_rms V rms, VPA $&supply_ma mA, drain $&drain_min to $&drain_max V, lv drain $&lv_drain_min V, cascode gate $&cascode_gate_max V"
  if level eq 0
    let pout_cal_drive_dbm = pout
  end
  let level = level + 1
end
let psat_dbm = pout
print pout_cal_drive_dbm psat_dbm
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
