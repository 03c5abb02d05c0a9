Calibration balance of the detector pair and comparator

* SUPPLIES
VSUP SUP 0 {vcore}
RSUP SUP VDDC 1
CDEC VDDC 0 100p
VPA VPA 0 {vdd}

* DETECTOR BIAS
* VB_DET comes from the reference and the bias block at the reset code
* (10000), so the detectors' current follows the reference over the corners.
VB4 B4 0 {vcore}
VB3 B3 0 0
VB2 B2 0 0
VB1 B1 0 0
VB0 B0 0 0
XREF PB NB VDDC 0 cavpa_ref
XBIAS B4 B3 B2 B1 B0 PB NB VG_PA VG_DRV VCAS VCP VB_DET VPA VDDC 0 cavpa_bias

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

.option klu

.csparam abal_cs={abal}
.csparam fc_cs={fc}

.control
save v(rfout) v(srf) v(cmp) v(vddc)
let fc = fc_cs
let tstep = 1/(20*fc)

* SEARCH
* Each trial is a 100 ns transient from the operating point at one RFOUT
* amplitude, with trap at 20 points a carrier period. At tt that reads the
* balance within 0.001 dB of 40 points a period in half the CPU time, where gear
* at 20 points a period moved it by 0.021 dB. The detectors settle within the first strobe, and CMP is read
* 20 ns after the second. Read 5 ns after it, the balance came out 0.02 dB
* higher, because near the balance the latch is slow to resolve. CMP is high
* once RFOUT lies above the balance. The search spans 0.75 dB either side and
* stops at 0.012 dB. A balance outside the span leaves every decision the
* same, and the result then sits at an end and is not printed.
let lower = -0.75
let upper = 0.75
let trials = 7
let undecided = 0
let pin_ratio = 1
let k = 0
while k < trials
  let trial = (lower+upper)/2
  let amplitude = abal_cs*10^(trial/20)
  alter vamp dc = amplitude
  option method=trap
  tran $&tstep 100n 0 $&tstep
  meas tran vsupply find v(vddc) at=95n
  meas tran vcmp find v(cmp) at=95n
  if abs(vcmp/vsupply-0.5) lt 0.3
    let undecided = undecided+1
  end
  if vcmp gt vsupply/2
    let upper = trial
  else
    let lower = trial
  end

* RFOUT at the pin against the source, over the 20 carrier periods before the
* last strobe
  linearize v(rfout) v(srf)
  let i1 = floor(74n/tstep)
  let i0 = i1-399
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
let flip_db = (lower+upper)/2
if undecided gt 0
  echo "error: CMP had not settled to a rail 20 ns after the strobe"
else
  if abs(flip_db) gt 0.74
    echo "error: the balance lies outside 0.75 dB either side"
  else
    let flip_v = abal_cs*10^(flip_db/20)*pin_ratio
    let cal_error_db = 20*log10(flip_v/1.148)
    print flip_v cal_error_db pin_ratio
  end
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
