Power-stage core output power at a fixed gate drive

.param fc=2.44g
.param drive=1.0          $ open-circuit amplitude on each side
.param lload=5.5n

* SUPPLY
VPA VPA 0 {vdd}

* GATE BIAS
* One finger of the PA device as a diode at 25 uA, in the middle of the bias
* block's range for one finger.
IBIAS VPA VG 25u
XMR VG VG 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1
EBP BP 0 VG 0 1
EBN BN 0 VG 0 1

* GATE DRIVE
VSP SP BP dc 0 sin(0 {drive} {fc})
VSN SN BN dc 0 sin(0 {drive} {fc} 0 0 180)
RSP SP GP 10
RSN SN GN 10

* CASCODE BIAS
XRC VPA VCP 0 rppd w=2u l=0.9u b=0
XCC VCP 0 cap_cmim w=58u l=58u

* LOADS
* Each unit drives its own centre-tapped pair and a 150 ohm rppd across its
* drains. The sense sources give the resistor current for the power.
L1P D1P VPA {lload}
L1N D1N VPA {lload}
VS1 D1P R1 dc 0
XRL1 R1 D1N 0 rppd w=14u l=8u b=0
L2P D2P VPA {lload}
L2N D2N VPA {lload}
VS2 D2P R2 dc 0
XRL2 R2 D2N 0 rppd w=14u l=8u b=0

* DEVICE UNDER TEST
XPA GP GN D1P D1N D2P D2N VCP 0 cavpa_pa

.control
save v(d1p) v(d1n) v(d2p) v(d2n) i(vs1) i(vs2)
let fc = 2.44e9
let tstep = 1/(40*fc)

* VCP settles through the 0.15 kohm feed and its MIMs in a few ns, and the
* drift check below shows that it has.
tran $&tstep 60n 0 $&tstep
linearize v(d1p) v(d1n) v(d2p) v(d2n) i(vs1) i(vs2)

* OUTPUT POWER
* Mean of v times i over the last 8 carrier periods, and over 8 periods that
* end 24 periods (9.8 ns) earlier.
let power = (v(d1p)-v(d1n))*i(vs1)+(v(d2p)-v(d2n))*i(vs2)
let i1 = length(time)-1
let i0 = i1-319
let late_dbm = 10*log10(mean(power[i0,i1])/1e-3)
let i1 = i1-960
let i0 = i1-319
let early_dbm = 10*log10(mean(power[i0,i1])/1e-3)
let drift_db = late_dbm-early_dbm
print late_dbm early_dbm drift_db

* DRIFT
* An output that still moves by more than 0.01 dB between the windows gives no
* figure, so the row fails.
if abs(drift_db) lt 0.01
  let pout_dbm = late_dbm
  print pout_dbm
else
  echo "error: the output still moves by $&drift_db dB over the last 10 ns"
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
