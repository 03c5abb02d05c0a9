cavpa comparator threshold for the real-number model

* Each input is a DC source behind a copy of the detector's drain load and
* filter, at the detectors' common mode near the balance. The threshold is
* found by bisection and given as v(INN) - v(INP), that is v(DETR) - v(DETM),
* over the same window before the deciding strobe that the detector laws are
* read in, so that the kickback's share is counted alike in both.

.option method=gear reltol=1e-4
.param f0=2.44g
.param vcm={vcore-0.3}

* SUPPLY
VSUP SUP 0 {vcore}
RSUP SUP VDDC 1
CDEC VDDC 0 100p

* INPUTS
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

* COMPARATOR
XCMP INP INN CLK OUT VDDC 0 cavpa_cmp
XLOAD OUTB OUT VDDC 0 sg13g2_buf_2

.csparam vcm_cs={vcm}
.csparam f0_cs={f0}

.control
set num_threads=1
save v(inp) v(inn) v(out) v(vddc)

* SEARCH
* Each trial is its own transient from the operating point. OUT is read 20 ns
* after the third strobe, so the earlier strobes' kickback is in the decision,
* and it is high while v(INP) - v(INN) lies below the threshold. Both ends are
* checked first, and the search stops at 40 uV.
let window_stop = 124.7n
let window_start = window_stop - 20 / f0_cs
let lower = -40m
let upper = 40m
let trial = lower
let trials = 13
let k = 0
let decisions = vector(2)
let node_difference = 0
let last_trial = 0
while k < trials
  if k = 0
    let trial = lower
  else
    if k = 1
      let trial = upper
    else
      let trial = (lower + upper) / 2
    end
  end
  let vplus = vcm_cs + trial / 2
  let vminus = vcm_cs - trial / 2
  alter vp dc = vplus
  alter vn dc = vminus

* A 200 ps step limit left one mismatch sample at tt with "timestep too small"
* on the supply node at a strobe.
  tran 20p 150n 0 100p
  meas tran vsupply find v(vddc) at=145n
  meas tran vout find v(out) at=145n
  let difference = v(inn) - v(inp)
  meas tran node_mean avg difference from=$&window_start to=$&window_stop
  let node_difference = node_mean
  let last_trial = trial
  let high = vout gt vsupply / 2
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
  let k = k + 1
end

* RESULT
* The node difference follows the sources' difference with a small share of
* kickback, so it is taken at the last trial and moved to the middle of the
* final bracket.
if decisions[0] = 1
  if decisions[1] = 0
    let flip_v = node_difference + last_trial - (lower + upper) / 2
    let flip_source_v = -(lower + upper) / 2
    print flip_v flip_source_v
  else
    echo "error: OUT stays high at +40 mV"
  end
else
  echo "error: OUT stays low at -40 mV"
end
.endc

.end
