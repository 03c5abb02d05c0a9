Constant-gm reference start-up from a core-supply ramp

* SUPPLIES
* VDDC ramps from 0 V in 1 us through the pad and package resistance.
VCORE SUP 0 pwl(0 0 1u {vcore})
RCORE SUP VDDC 2
CCORE VDDC 0 100p
VPA VPA 0 {vdd}

* DEVICE UNDER TEST
XREF PB NB VDDC 0 cavpa_ref

* LOAD
* The bias block at the reset code (10000) loads PB as it does in the chip.
XBIAS VDDC 0 0 0 0 PB NB VG_PA VG_DRV VCAS VCP VB_DET VPA VDDC 0 cavpa_bias

* CURRENT PROBE
* One PMOS unit copies the reference current into a diode, and the meter sits
* outside the loop.
XMP PROBE PB VDDC VDDC sg13_lv_pmos w=4u l=1u
VMEAS PROBE SINK 0
XMD SINK SINK 0 0 sg13_lv_nmos w=2u l=1u

.control
save v(vddc) i(vmeas) v(vg_pa)

* The run goes on to twice the 20 us that RSTN waits, so that a late or slow
* VG_PA shows up as a figure over the limit. The final values are taken from
* the last 4 us, well after the limit.
tran 2n 40u 0 2n
meas tran ifinal avg i(vmeas) from=36u to=40u
meas tran iearly avg i(vmeas) from=28u to=32u
meas tran vfinal avg v(vddc) from=36u to=40u
meas tran vgfinal avg v(vg_pa) from=36u to=40u
meas tran vgearly avg v(vg_pa) from=28u to=32u
let vlevel = 0.9*vfinal
meas tran tsupply when v(vddc)=$&vlevel rise=1

* DRIFT
* A node that still moves by more than a quarter of VG_PA's 1% band between
* the two windows has no final value yet.
let iref_drift_pct = 100*abs(ifinal-iearly)/abs(ifinal)
let vgpa_drift_pct = 100*abs(vgfinal-vgearly)/abs(vgfinal)
let t_end_us = 40
print iref_drift_pct vgpa_drift_pct

* SETTLING
* Each time runs from VDDC at 90% to the last time that the node is outside
* its band about the final value. A node that is already inside its band when
* VDDC reaches 90% reads 0. A drifting node reads the end of the run, a lower
* bound on its settling time.
let low = i(vmeas) lt 0.9*ifinal
let tcurrent = vecmax(low*time)
let t_vddc90_us = tsupply*1e6
let t_iref90_us = tcurrent*1e6
let iref_ua = ifinal*1e6
print iref_ua t_vddc90_us t_iref90_us

* A copy under 2 uA means that the reference never started, and the settling
* time is then left unprinted so that the run fails.
if iref_ua gt 2
  if iref_drift_pct gt 0.25
    echo "the reference current has not settled: it still moves between 28-32 us and 36-40 us"
    let settle_us = t_end_us-t_vddc90_us
  else
    let settle_us = max(t_iref90_us-t_vddc90_us, 0)
  end
  print settle_us

* VG_PA must be within 1% of its final value before RSTN may rise.
  if vgpa_drift_pct gt 0.25
    echo "VG_PA has not settled: it still moves between 28-32 us and 36-40 us"
    let vgpa_settle_us = t_end_us-t_vddc90_us
  else
    let off = abs(v(vg_pa) - vgfinal) gt 0.01*vgfinal
    let vgpa_settle_us = max(vecmax(off*time)*1e6 - t_vddc90_us, 0)
  end
  print vgpa_settle_us
else
  echo "error: reference current $&iref_ua uA at the end of the run"
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
