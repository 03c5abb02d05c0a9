.subckt cavpa_ref PB NB VDDC VSS

* The unit on PB and NB is 60% constant-gm current and 40%
* threshold-referenced current (Vgs over an rppd). The constant-gm current
* alone fell to 0.56x at ss_cold, because it follows the mobility of a 1 um
* device and the square of the resistor corner, while the gain of the
* 0.13 um RF devices follows neither. The threshold share rises at the slow
* corners and holds the unit near 0.78x there.

* MIRROR
XMP1 NG PG VDDC VDDC sg13_lv_pmos w=4u l=1u
XMP2 PG PG VDDC VDDC sg13_lv_pmos w=4u l=1u
XMP3 VC PG VDDC VDDC sg13_lv_pmos w=1u l=1u              ; 2.5 uA for the cascode bias

* CONSTANT-GM CORE
XMN1 NG NG VSS VSS sg13_lv_nmos w=2u l=1u                ; 10 uA at tt
XMN2 D2 NG RS VSS sg13_lv_nmos w=8u l=1u ng=4            ; four NG units, K = 4
XRS RS VSS VSS rppd w=1u l=33.3u b=0                     ; 8.7 kohm sets 10 uA at tt, gm = 1/RS

* CASCODE
* MN2 sits under a cascode because its drain would otherwise follow VDDC, and
* DIBL then moves the current by 5% per 100 mV.
XMC2 PG VC D2 VSS sg13_lv_nmos w=8u l=0.5u               ; holds MN2 at 0.1 to 0.2 V of drain
XMCD VC VC VSS VSS sg13_lv_nmos w=0.5u l=4u              ; long diode puts VC at 0.5 to 0.6 V

* START-UP
* MS1 holds X high while NG is low, and MS3 then pulls PG down into NG. Once
* the core runs, MS2 sinks far more than MS1 can source, and MS3 is held off
* with its gate 0.4 V below its source.
XMS1 X VSS VDDC VDDC sg13_lv_pmos w=0.5u l=10u           ; weak pull-up, 1 to 3 uA
XMS2 X NG VSS VSS sg13_lv_nmos w=2u l=1u
XMS3 PG X NG VSS sg13_lv_nmos w=1u l=0.5u

* THRESHOLD LOOP
* MV3 is an RF-length device at 2.5 uA from the core, and the loop puts its
* Vgs across RV. It starts from the core's current into XV.
XMVK XV PG VDDC VDDC sg13_lv_pmos w=1u l=1u              ; 2.5 uA at tt
XMV3 XV YV VSS VSS sg13_lv_nmos w=2u l=0.13u
XMV4 PV XV VSS VSS sg13_lv_nmos w=4u l=1u ng=4
XMV1 PV PV VDDC VDDC sg13_lv_pmos w=4u l=1u
XMV2 YV PV VDDC VDDC sg13_lv_pmos w=4u l=1u
XRV YV VSS VSS rppd w=0.5u l=85u b=0                     ; 44 kohm, 10 uA at tt
XCV XV VSS cap_cmim w=10u l=10u                          ; dominant pole of the loop

* OUTPUT
* Both shares are pulled from the PB diode by copies that see the same
* terminal voltages as their originals, so the sum does not move with VDDC.
* MNA, RA and MCA are three times MN2, RS and MC2, and MVA is twice MV4,
* whose drain sits one pmos diode below VDDC like PB. The PB diode takes
* 50 uA at tt, so a 4u/1u copy gives the 10 uA unit. At a quarter of that
* current, PB recovered from the DAC's switching in 20 ns and held the
* smaller VG_PA step off its final value for 50 ns.
XMNA DA NG RA VSS sg13_lv_nmos w=24u l=1u ng=12
XRA RA VSS VSS rppd w=1u l=11.1u b=0
XMCA PB VC DA VSS sg13_lv_nmos w=24u l=0.5u
XMVA PB XV VSS VSS sg13_lv_nmos w=8u l=1u ng=8
XMPB PB PB VDDC VDDC sg13_lv_pmos w=20u l=1u ng=5

* NB UNIT
* NB is the gate of four 2u/2u fingers at 2.5 uA under cascodes at VC, the
* finger and cascode of the driver's segment mirror in the bias block.
XMPN NB PB VDDC VDDC sg13_lv_pmos w=4u l=1u              ; 10 uA
XMNC NB VC ZN VSS sg13_lv_nmos w=4u l=0.5u ng=4
XMNB ZN NB VSS VSS sg13_lv_nmos w=8u l=2u ng=4

* DECOUPLING
XCP PB VDDC cap_cmim w=18u l=18u                         ; 0.49 pF
XCN NB VSS cap_cmim w=18u l=18u

.ends cavpa_ref
