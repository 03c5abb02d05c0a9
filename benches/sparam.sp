cavpa small-signal S-parameters from RFIN to RFOUT over the code range

* The RF path and its bias are wired as in the top cell. The code comes from
* the bench in place of the calibration logic, because the two-port analysis
* needs a fixed operating point.

* SUPPLIES
Vpa vpa 0 {vdd}
Vcore vddc 0 {vcore}

* CODE
Vb4 code4 0 0
Vb3 code3 0 0
Vb2 code2 0 0
Vb1 code1 0 0
Vb0 code0 0 0

* PORTS
V1 rfin 0 DC 0 AC 1 portnum 1 z0 50
V2 rfout 0 DC 0 AC 0 portnum 2 z0 50
Rref refin 0 50

* RF PATH AND BIAS
XBALUN rfin inp inn vg_drv 0 cavpa_balun
XDRV inp inn gp gn vg_pa vcas vpa 0 cavpa_drv
XPA gp gn d1p d1n d2p d2n vcp 0 cavpa_pa
XCOMB d1p d1n d2p d2n rfout vpa 0 cavpa_comb
XREF pb nb vddc 0 cavpa_ref
XBIAS code4 code3 code2 code1 code0 pb nb vg_pa vg_drv vcas vcp vb_det vpa vddc 0 cavpa_bias
XDET rfout refin vb_det detm detr vddc 0 cavpa_det
XCMP detm detr 0 cmp vddc 0 cavpa_cmp

* OPERATING POINT
.include benches/bias_nodeset.sp

.control
let supply = @vcore[dc]
foreach code 0 8 16 24 31
  let bits = $code
  let b4 = floor(bits / 16)
  let b3 = floor((bits - 16 * b4) / 8)
  let b2 = floor((bits - 16 * b4 - 8 * b3) / 4)
  let b1 = floor((bits - 16 * b4 - 8 * b3 - 4 * b2) / 2)
  let b0 = bits - 16 * b4 - 8 * b3 - 4 * b2 - 2 * b1
  alter vb4 dc = b4 * supply
  alter vb3 dc = b3 * supply
  alter vb2 dc = b2 * supply
  alter vb1 dc = b1 * supply
  alter vb0 dc = b0 * supply
  sp lin 200 0.1g 10g
  let Rbase = 50
  wrs2p sparam_code{$code}.s2p
end
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
