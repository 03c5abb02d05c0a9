Calibration balance of the detector pair and comparator

* SUPPLY
VSUP SUP 0 {vcore}
RSUP SUP VDDC 1
CDEC VDDC 0 100p

* DETECTOR BIAS
* Made as the bias block makes it, from one 10 uA reference unit.
IBIAS VDDC VB_DET 10u
XMB VB_DET VB_DET 0 0 sg13_lv_nmos w=40u l=0.5u ng=8

* RF SOURCES
* VAMP sets RFOUT's open-circuit amplitude and is stepped by the search below.
* REFIN runs in antiphase, the worst phase for the ripple at the strobe.
.param abal=1.148 fc=2.44g
VAMP AMP 0 dc {abal}
BRF SRF 0 v=v(amp)*sin(2*pi*fc*time)
RRF SRF RFOUT 50
VREF SREF 0 sin(0 0.2 {fc} 0 0 180)
RREF SREF REFIN 50

* CLOCK
VCLK CLKS 0 pulse(0 {vcore} 24.9n 200p 200p 24.8n 50n)
RCLK CLKS CLKA 100
XBUF CLK CLKA VDDC 0 sg13g2_buf_2

* DEVICE UNDER TEST
XDET RFOUT REFIN VB_DET DETM DETR VDDC 0 cavpa_det
XCMP DETM DETR CLK CMP VDDC 0 cavpa_cmp
XLOAD CMPB CMP VDDC 0 sg13g2_buf_2

.csparam abal_cs={abal}
.csparam fc_cs={fc}

.control
save v(rfout) v(srf) v(cmp) v(vddc)
let fc = fc_cs
let tstep = 1/(40*fc)

* SEARCH
* Each trial is a 100 ns transient from the operating point at one RFOUT
* amplitude. The detectors settle within the first strobe, and CMP is read
* 20 ns after the second. CMP is high once RFOUT lies above the balance. The
* search spans 1.5 dB either side and stops at 0.012 dB.
let lower = -1.5
let upper = 1.5
let trial = 0
let trials = 10
let decisions = vector(2)
let pin_ratio = 1
let k = 0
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
  let amplitude = abal_cs*10^(trial/20)
  alter vamp dc = amplitude
  tran $&tstep 100n 0 $&tstep
  meas tran vsupply find v(vddc) at=95n
  meas tran vcmp find v(cmp) at=95n
  let high = vcmp gt vsupply/2
  if k lt 2
    let decisions[k] = high
  else
    if high
      let upper = trial
    else
      let lower = trial
    end
  end

* RFOUT at the pin against the source, over the 20 carrier periods before the
* last strobe
  linearize v(rfout) v(srf)
  let i1 = floor(74n/tstep)
  let i0 = i1-799
  let tw = time[i0,i1]
  let yw = v(rfout)[i0,i1]
  let apin = sqrt(mean(yw*cos(2*pi*fc*tw))^2+mean(yw*sin(2*pi*fc*tw))^2)
  let yw = v(srf)[i0,i1]
  let asrc = sqrt(mean(yw*cos(2*pi*fc*tw))^2+mean(yw*sin(2*pi*fc*tw))^2)
  let pin_ratio = apin/asrc

  destroy all
  let k = k+1
end

* BALANCE
* The flip level is referred to the pin, where the specification sets 1.148 V.
if decisions[0] = 0
  if decisions[1] = 1
    let flip_db = (lower+upper)/2
    let flip_v = abal_cs*10^(flip_db/20)*pin_ratio
    let cal_error_db = 20*log10(flip_v/1.148)
    print flip_v cal_error_db pin_ratio
  else
    echo "error: CMP stays low at +1.5 dB"
  end
else
  echo "error: CMP stays high at -1.5 dB"
end
.endc
.end
