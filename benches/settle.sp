cavpa gate bias settling after the full code step, up and down

* The RF path and its bias are wired as in the top cell, with the code from
* the bench. All five bits rise together at 50 ns and fall together at 150 ns
* with 100 ps edges, as the kit buffers of the logic give them.

.param f0=2.44g

* SUPPLIES
Vpa vpa 0 {vdd}
Vcore vddc 0 {vcore}

* CODE
Vb4 code4 0 PWL(0 0 50n 0 50.1n {vcore} 150n {vcore} 150.1n 0)
Vb3 code3 0 PWL(0 0 50n 0 50.1n {vcore} 150n {vcore} 150.1n 0)
Vb2 code2 0 PWL(0 0 50n 0 50.1n {vcore} 150n {vcore} 150.1n 0)
Vb1 code1 0 PWL(0 0 50n 0 50.1n {vcore} 150n {vcore} 150.1n 0)
Vb0 code0 0 PWL(0 0 50n 0 50.1n {vcore} 150n {vcore} 150.1n 0)

* RF DRIVE AND REFERENCE
Vdrive rfsrc 0 0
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

* OPERATING POINT
.include benches/bias_nodeset.sp

.control
save v(vg_pa) v(vg_drv)
tran 10p 250n 0 20p
let slowest = 0

* Each settling time runs from the step to the last time that the node is more
* than 1% of the step away from its final value.

* A node that still moves before the step by more than a tenth of its band
* (20-30 ns against 40-50 ns) has not left the operating point's settling,
* which can come from ngspice's transient fallback, and voids the run.
let unsettled = 0
foreach node vg_pa vg_drv
  meas tran v_early avg v($node) from=20n to=30n
  meas tran v_low avg v($node) from=40n to=50n
  meas tran v_high avg v($node) from=140n to=150n
  meas tran v_end avg v($node) from=240n to=250n
  let band = 0.01 * (v_high - v_low)
  let off_up = abs(v($node) - v_high) gt band
  let off_down = abs(v($node) - v_end) gt band
  let window_up = (time gt 50n) * (time lt 150n)
  let window_down = time gt 150n
  let up_ns = (vecmax(off_up * window_up * time) - 50n) * 1e9
  let down_ns = (vecmax(off_down * window_down * time) - 150n) * 1e9
  let step_mv = (v_high - v_low) * 1e3
  if abs(v_low - v_early) gt 0.1 * abs(band)
    let unsettled = unsettled + 1
  end
  echo "{$node}_step_mv = $&step_mv"
  echo "{$node}_settle_up_ns = $&up_ns"
  echo "{$node}_settle_down_ns = $&down_ns"
  let slowest = max(slowest, max(up_ns, down_ns))
end
if unsettled eq 0
  let settle_ns = slowest
  print settle_ns
else
  echo "error: the gate biases still move before the code step"
end
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
