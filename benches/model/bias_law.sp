cavpa bias law for the real-number model: VG_DRV and VG_PA at every code

* The code counts up from 0 to 31, one code every hold, with 100 ps edges.
* The RF path is in place with no drive, so VG_DRV and VG_PA carry the balun's,
* the driver's and the power stage's gate networks as in the top cell. The
* detector pair is left out, because its gates take no DC from VB_DET and
* VB_DET does not reach VG_DRV or VG_PA.

.option method=gear reltol=1e-4
.param hold=50n

* SUPPLIES
Vpa vpa 0 {vdd}
Vcore vddc 0 {vcore}

* CODE
Vb4 code4 0 PULSE(0 {vcore} {16 * hold} 100p 100p {16 * hold - 0.1n} {32 * hold})
Vb3 code3 0 PULSE(0 {vcore} {8 * hold} 100p 100p {8 * hold - 0.1n} {16 * hold})
Vb2 code2 0 PULSE(0 {vcore} {4 * hold} 100p 100p {4 * hold - 0.1n} {8 * hold})
Vb1 code1 0 PULSE(0 {vcore} {2 * hold} 100p 100p {2 * hold - 0.1n} {4 * hold})
Vb0 code0 0 PULSE(0 {vcore} {hold} 100p 100p {hold - 0.1n} {2 * hold})

* RF PATH WITHOUT DRIVE
Vdrive rfsrc 0 0
Rdrive rfsrc rfin 50
Rload rfout 0 50

* The instances keep the order of the RF table's deck, so that a mismatch
* sample gives the blocks that they share the same draws.
XBALUN rfin inp inn vg_drv 0 cavpa_balun
XDRV inp inn gp gn vg_pa vcas vpa 0 cavpa_drv
XPA gp gn d1p d1n d2p d2n vcp 0 cavpa_pa
XCOMB d1p d1n d2p d2n rfout vpa 0 cavpa_comb
XREF pb nb vddc 0 cavpa_ref
XBIAS code4 code3 code2 code1 code0 pb nb vg_pa vg_drv vcas vcp vb_det vpa vddc 0 cavpa_bias

.csparam stop_cs={32 * hold + 0.1n}

.control
set num_threads=1
save v(vg_drv) v(vg_pa) v(code4) v(code3) v(code2) v(code1) v(code0) v(vddc)
tran 10p $&stop_cs 0 1n
set wr_vecnames
set wr_singlescale
wrdata bias_law.dat v(vg_drv) v(vg_pa) v(code4) v(code3) v(code2) v(code1) v(code0) v(vddc)
.endc

.end
