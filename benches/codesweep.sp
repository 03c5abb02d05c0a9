cavpa output power against code at the calibration drive

* The RF path, its bias and the detector pair are wired as in the top cell. The
* bench counts the code up from 0 to 31, one code every 40 ns, with 100 ps
* edges.

* The comparator is left out. With its clock held low it only loads DETM and
* DETR behind the detectors. Without it, and with KLU, the run took 330 s of
* CPU at tt against 535 s, and no code's output moved by more than 0.001 dB.

.param f0=2.44g
.option klu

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
XPA gp gn d1p d1n d2p d2n vcp 0 cavpa_pa
XCOMB d1p d1n d2p d2n rfout vpa 0 cavpa_comb
XREF pb nb vddc 0 cavpa_ref
XBIAS code4 code3 code2 code1 code0 pb nb vg_pa vg_drv vcas vcp vb_det vpa vddc 0 cavpa_bias
XDET rfout refin vb_det detm detr vddc 0 cavpa_det

* OPERATING POINT
.include benches/bias_nodeset.sp

.control
save v(rfout) v(vg_pa) v(vg_drv)
tran 5p 1280n 0 10p

* SETTLED START
* An operating point from ngspice's transient fallback can leave the gate
* biases moving, so they must be flat at code 0 before the first output is
* read: under 0.2 mV (about 5% of a driver code step) between 5-15 ns and
* 25-35 ns.
meas tran vgpa_early avg v(vg_pa) from=5n to=15n
meas tran vgpa_late avg v(vg_pa) from=25n to=35n
meas tran vgdrv_early avg v(vg_drv) from=5n to=15n
meas tran vgdrv_late avg v(vg_drv) from=25n to=35n
let start_drift_mv = 1e3*max(abs(vgpa_late-vgpa_early), abs(vgdrv_late-vgdrv_early))
echo "start drift $&start_drift_mv mV"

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
if start_drift_mv lt 0.2
  print range_db step_max_db step_min_db pout_code0_dbm pout_code16_dbm pout_code31_dbm
else
  echo "error: the gate biases still move at code 0"
end
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
