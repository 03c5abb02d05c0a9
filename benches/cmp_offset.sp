Comparator input offset by bisection

* SUPPLY
VSUP SUP 0 {vcore}
RSUP SUP VDDC 1
CDEC VDDC 0 100p

* INPUTS
* Each side is a DC source behind a copy of the detector's drain load and
* filter, at the detectors' common mode.
.param vcm={vcore-0.3}
VP SP 0 dc {vcm}
VN SN 0 dc {vcm}
XRLP SP DP 0 rppd w=1u l=13u b=0
XCDP DP 0 cap_cmim w=26u l=26u
XRFP DP INP 0 rppd w=1u l=58u b=0
XCFP INP 0 cap_cmim w=8u l=8u
XCWP INP 0 cparasitic c=10f
XRLN SN DN 0 rppd w=1u l=13u b=0
XCDN DN 0 cap_cmim w=26u l=26u
XRFN DN INN 0 rppd w=1u l=58u b=0
XCFN INN 0 cap_cmim w=8u l=8u
XCWN INN 0 cparasitic c=10f

* CLOCK
VCLK CLKS 0 pulse(0 {vcore} 24.9n 200p 200p 24.8n 50n)
RCLK CLKS CLKA 100
XBUF CLK CLKA VDDC 0 sg13g2_buf_2

* DEVICE UNDER TEST
VIDD VDDC VDDQ dc 0
XCMP INP INN CLK OUT VDDQ 0 cavpa_cmp
XLOAD OUTB OUT VDDC 0 sg13g2_buf_2

.csparam vcm_cs={vcm}

.control
save v(inp) v(inn) v(out) v(vddc) i(vidd)

* SEARCH
* Each trial is its own short transient from the operating point, and OUT is
* read 20 ns after the third strobe, so the earlier strobes' kickback is in
* the decision. OUT is high while INP - INN lies below the threshold. The search
* starts with both ends checked and stops at 5 uV.
let lower = -40m
let upper = 40m
let trial = lower
let trials = 16
let k = 0
let decisions = vector(2)
let idd_ua = 0
while k < trials
  if k = 0
    let trial = lower
  else
    if k = 1
      let trial = upper
    else
      let trial = (lower+upper)/2
    end
  end
  let vplus = vcm_cs+trial/2
  let vminus = vcm_cs-trial/2
  alter vp dc = vplus
  alter vn dc = vminus
  tran 20p 150n 0 50p
  meas tran vsupply find v(vddc) at=145n
  meas tran vout find v(out) at=145n
  meas tran idd avg i(vidd) from=74.9n to=124.9n
  let idd_ua = idd*1e6
  let high = vout gt vsupply/2
  if k lt 2
    let decisions[k] = high
  else
    if high
      let lower = trial
    else
      let upper = trial
    end
  end
  destroy all
  let k = k+1
end

* RESULT
* idd_ua is the comparator's mean supply current over the last clock period.
if decisions[0] = 1
  if decisions[1] = 0
    let offset_mv = (lower+upper)/2*1e3
    print offset_mv idd_ua
  else
    echo "error: OUT stays high at +10 mV"
  end
else
  echo "error: OUT stays low at -10 mV"
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
