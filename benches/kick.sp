cavpa power-stage ringing after a current kick into a gate and a drain

* The RF path and its bias are wired as in the top cell, with the code from
* the bench and no RF drive. Each case starts from the operating point and
* puts 1 mA for 100 ps into one node at 5 ns, and the post reads how the
* drains ring down over the next 50 ns. The runs end 1 ns later than that,
* because the post's moving average is centred. A run with a pulse of zero
* at each code gives the post the solver's floor in the same windows.

.option klu

* SUPPLIES
Vpa vpa 0 {vdd}
Vcore vddc 0 {vcore}

* CODE
Vb4 code4 0 0
Vb3 code3 0 0
Vb2 code2 0 0
Vb1 code1 0 0
Vb0 code0 0 0

* PORTS
Rin rfin 0 50
Rref refin 0 50
Rload rfout 0 50

* KICKS
* Both start at zero and are set one at a time by the control section.
Ikick_gp 0 gp PULSE(0 0 5n 10p 10p 100p 1)
Ikick_d1p 0 d1p PULSE(0 0 5n 10p 10p 100p 1)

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
save v(d1p) v(d1n) v(d2p) v(d2n)
set xtrtol=7
* wrdata's default of nine digits would put 10 nV steps on the 1.5 V drains.
set numdgt=15
set wr_vecnames
set wr_singlescale

* A transient that follows another one here started from a false operating
* point (drains at -0.02 and 7.5 V), so every case resets the circuit first.
* The reset also drops the options and the altered sources, which are set
* again after it.

* Tight tolerances keep Newton's error out of the smallest reference, about
* 0.4 uV in the common mode of the drain kick. What is left in the late
* windows is rounding, about 0.1 pV, and reltol=1e-4 leaves the same.
foreach code 0 31
  foreach case floor gp d1p
    * ngspice's if does not compare strings, so strcmp finds the unkicked case
    strcmp unkicked $case floor
    if $unkicked eq 0
      set node = gp
      set amplitude = 0
    else
      set node = $case
      set amplitude = 1m
    end
    reset
    option method=trap reltol=1e-6 vntol=1e-9
    let level = @vcore[dc] * $code / 31
    alter vb4 dc = level
    alter vb3 dc = level
    alter vb2 dc = level
    alter vb1 dc = level
    alter vb0 dc = level
    alter @ikick_{$node}[pulse] = [ 0 $amplitude 5n 10p 10p 100p 1 ]
    tran 2.5p 56n 0 2.5p
    wrdata kick_{$case}_code{$code}.dat v(d1p) v(d1n) v(d2p) v(d2n)
    destroy all
  end
end
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
