.subckt cavpa_ref PB NB VDDC VSS

* MIRROR
XMP1 NB PB VDDC VDDC sg13_lv_pmos w=4u l=1u              ; the 10 uA unit that the bias block copies
XMP2 PB PB VDDC VDDC sg13_lv_pmos w=4u l=1u
XMP3 VC PB VDDC VDDC sg13_lv_pmos w=1u l=1u              ; 2.5 uA for the cascode bias

* CONSTANT-GM CORE
XMN1 NB NB VSS VSS sg13_lv_nmos w=2u l=1u                ; the NB unit, 10 uA
XMN2 D2 NB RS VSS sg13_lv_nmos w=8u l=1u ng=4            ; four NB units, K = 4
XRS RS VSS VSS rppd w=1u l=33.3u b=0                     ; 8.7 kohm sets 10 uA at tt, gm = 1/RS

* CASCODE
* MN2 sits under a cascode because its drain would otherwise follow VDDC, and
* DIBL then moves the current by 5% per 100 mV.
XMC2 PB VC D2 VSS sg13_lv_nmos w=8u l=0.5u               ; holds MN2 at 0.1 to 0.2 V of drain
XMCD VC VC VSS VSS sg13_lv_nmos w=0.5u l=4u              ; long diode puts VC at 0.5 to 0.6 V

* START-UP
* MS1 holds X high while NB is low, and MS3 then pulls PB down into NB. Once
* the core runs, MS2 sinks far more than MS1 can source, and MS3 is held off
* with its gate 0.4 V below its source.
XMS1 X VSS VDDC VDDC sg13_lv_pmos w=0.5u l=10u           ; weak pull-up, 1 to 3 uA
XMS2 X NB VSS VSS sg13_lv_nmos w=2u l=1u
XMS3 PB X NB VSS sg13_lv_nmos w=1u l=0.5u

* DECOUPLING
XCP PB VDDC cap_cmim w=18u l=18u                         ; 0.49 pF
XCN NB VSS cap_cmim w=18u l=18u

.ends cavpa_ref
