Detector pair balance

* SUPPLY
VSUP SUP 0 {vcore}
RSUP SUP VDDC 1
CDEC VDDC 0 100p

* DETECTOR BIAS
* The bias block's diode, fed here from a bench current source.
IBIAS VDDC VB_DET 10u
XMB VB_DET VB_DET 0 0 sg13_lv_nmos w=40u l=0.5u ng=8

* RF SOURCES
* RFOUT steps by 0.3 dB from -0.6 to +0.6 dB about 1.148 V open-circuit.
.param abal=1.148 fc=2.44g
VAMP AMP 0 pwl(0 {abal*0.933} 200n {abal*0.933} 200.1n {abal*0.966} 280n {abal*0.966}
+ 280.1n {abal} 360n {abal} 360.1n {abal*1.035} 440n {abal*1.035} 440.1n {abal*1.072})
BRF SRF 0 v=v(amp)*sin(2*pi*fc*time)
RRF SRF RFOUT 50
VREF SREF 0 dc 0 sin(0 0.2 {fc} 0 0 180)
RREF SREF REFIN 50

* DEVICE UNDER TEST
* Each output carries the comparator's input capacitance.
XDET RFOUT REFIN VB_DET DETM DETR VDDC 0 cavpa_det
XCLM DETM 0 cap_cmim w=13.4u l=13.4u
XCLR DETR 0 cap_cmim w=13.4u l=13.4u

.control
save v(rfout) v(srf) v(amp) v(detm) v(detr)
let fc = 2.44e9
let tstep = 1/(40*fc)
tran $&tstep 520n 0 $&tstep
linearize v(rfout) v(srf) v(amp) v(detm) v(detr)

* LEVELS
* Each window is the last 20 carrier periods of a level.
let levels = 5
let dlevel = vector(5)
let alevel = vector(5)
let vdiff = v(detm)-v(detr)
let k = 0
while k < levels
  let tend = 199n + k*80n
  let i1 = floor(tend/tstep)
  let i0 = i1-799
  let tw = time[i0,i1]
  let yw = v(rfout)[i0,i1]
  let apin = sqrt(mean(yw*cos(2*pi*fc*tw))^2+mean(yw*sin(2*pi*fc*tw))^2)
  let yw = v(srf)[i0,i1]
  let asrc = sqrt(mean(yw*cos(2*pi*fc*tw))^2+mean(yw*sin(2*pi*fc*tw))^2)
  let alevel[k] = mean(v(amp)[i0,i1])*apin/asrc
  let dlevel[k] = mean(vdiff[i0,i1])
  let k = k+1
end

* BALANCE
* DETM - DETR falls through zero as RFOUT rises; no crossing prints nothing.
let found = 0
let k = 0
while k < levels-1
  if dlevel[k] > 0
    if dlevel[k+1] <= 0
      let xa = 20*log10(alevel[k])
      let xb = 20*log10(alevel[k+1])
      let xbal = xa+dlevel[k]*(xb-xa)/(dlevel[k]-dlevel[k+1])
      let balance_error_db = xbal-20*log10(1.148)
      let found = 1
    end
  end
  let k = k+1
end
if found = 0
  echo "error: DETM - DETR does not cross zero over the RFOUT sweep"
else
  print balance_error_db
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
