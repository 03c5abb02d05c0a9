Detector pair balance, slope, ripple and REFIN load

* SUPPLY
VSUP SUP 0 {vcore}
RSUP SUP VDDC 1
CDEC VDDC 0 100p

* DETECTOR BIAS
* Made as the bias block makes it, from one 10 uA reference unit.
IBIAS VDDC VB_DET 10u
XMB VB_DET VB_DET 0 0 sg13_lv_nmos w=40u l=0.5u ng=8

* RF SOURCES
* RFOUT steps by 0.3 dB from -0.6 to +0.6 dB about 1.148 V open-circuit, and
* REFIN runs in antiphase so that the two outputs' ripples add.
.param abal=1.148 fc=2.44g
VAMP AMP 0 pwl(0 {abal*0.933} 300n {abal*0.933} 300.1n {abal*0.966} 400n {abal*0.966}
+ 400.1n {abal} 500n {abal} 500.1n {abal*1.035} 600n {abal*1.035} 600.1n {abal*1.072})
BRF SRF 0 v=v(amp)*sin(2*pi*fc*time)
RRF SRF RFOUT 50
VREF SREF 0 dc 0 ac 1 sin(0 0.2 {fc} 0 0 180)
RREF SREF REFIN 50

* CLOCK
VCLK CLKS 0 pulse(0 {vcore} 24.9n 200p 200p 24.8n 50n)
RCLK CLKS CLKA 100
XBUF CLK CLKA VDDC 0 sg13g2_buf_2

* DEVICE UNDER TEST
XDET RFOUT REFIN VB_DET DETM DETR VDDC 0 cavpa_det
XCMP DETM DETR CLK CMP VDDC 0 cavpa_cmp
XLOAD CMPB CMP VDDC 0 sg13g2_buf_2

.control
save v(rfout) v(srf) v(amp) v(detm) v(detr) v(refin) i(vref)
let fc = 2.44e9
let tstep = 1/(40*fc)
tran $&tstep 700n 0 $&tstep
linearize v(rfout) v(srf) v(amp) v(detm) v(detr)

* LEVELS
* Each window is the last 20 carrier periods before a strobe, one per level.
let levels = 5
let dlevel = vector(5)
let alevel = vector(5)
let ripm = vector(5)
let ripr = vector(5)
let ripd = vector(5)
let vdiff = v(detm)-v(detr)
let k = 0
while k < levels
  let tend = 274n + k*100n
  let i1 = floor(tend/tstep)
  let i0 = i1-799
  let tw = time[i0,i1]
  let tm = mean(tw)

* RFOUT amplitude at the pin, as a fraction of the known source amplitude so
* that the resampling's loss cancels
  let yw = v(rfout)[i0,i1]
  let apin = sqrt(mean(yw*cos(2*pi*fc*tw))^2+mean(yw*sin(2*pi*fc*tw))^2)
  let yw = v(srf)[i0,i1]
  let asrc = sqrt(mean(yw*cos(2*pi*fc*tw))^2+mean(yw*sin(2*pi*fc*tw))^2)
  let alevel[k] = mean(v(amp)[i0,i1])*apin/asrc
  let dlevel[k] = mean(vdiff[i0,i1])

* f0 amplitude after removing the kickback's slow recovery
  let yw = v(detm)[i0,i1]
  let yd = yw-mean(yw)-mean((tw-tm)*(yw-mean(yw)))/mean((tw-tm)^2)*(tw-tm)
  let ripm[k] = 2*sqrt(mean(yd*cos(2*pi*fc*tw))^2+mean(yd*sin(2*pi*fc*tw))^2)
  let yw = v(detr)[i0,i1]
  let yd = yw-mean(yw)-mean((tw-tm)*(yw-mean(yw)))/mean((tw-tm)^2)*(tw-tm)
  let ripr[k] = 2*sqrt(mean(yd*cos(2*pi*fc*tw))^2+mean(yd*sin(2*pi*fc*tw))^2)
  let yw = vdiff[i0,i1]
  let yd = yw-mean(yw)-mean((tw-tm)*(yw-mean(yw)))/mean((tw-tm)^2)*(tw-tm)
  let ripd[k] = 2*sqrt(mean(yd*cos(2*pi*fc*tw))^2+mean(yd*sin(2*pi*fc*tw))^2)
  let ashow = alevel[k]
  let dshow = dlevel[k]*1e3
  echo "level $&k: RFOUT $&ashow V, DETM - DETR $&dshow mV"
  let k = k+1
end

* BALANCE
* DETM - DETR falls through zero as RFOUT rises. No crossing leaves the
* balance figures unprinted, and the run fails.
let found = 0
let k = 0
while k < levels-1
  if dlevel[k] > 0
    if dlevel[k+1] <= 0
      let xa = 20*log10(alevel[k])
      let xb = 20*log10(alevel[k+1])
      let xbal = xa+dlevel[k]*(xb-xa)/(dlevel[k]-dlevel[k+1])
      let balance_v = 10^(xbal/20)
      let balance_error_db = xbal-20*log10(1.148)
      let slope_mv_db = (dlevel[k]-dlevel[k+1])/(xb-xa)*1e3
      let found = 1
    end
  end
  let k = k+1
end
if found = 0
  echo "error: DETM - DETR does not cross zero over the RFOUT sweep"
else
  print balance_v balance_error_db slope_mv_db
end
let ripple_detm_mv = vecmax(ripm)*1e3
let ripple_detr_mv = vecmax(ripr)*1e3
let ripple_diff_mv = vecmax(ripd)*1e3
let ripple_mv = max(max(ripple_detm_mv, ripple_detr_mv), ripple_diff_mv)
print ripple_mv ripple_detm_mv ripple_detr_mv ripple_diff_mv

* REFIN LOAD
* Small signal at the operating point, with the pad wire.
ac lin 1 2.44g 2.44g
let yin = -i(vref)/v(refin)
let cin_refin_ff = imag(yin)/(2*pi*2.44e9)*1e15
print cin_refin_ff
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
