.subckt cavpa_cmp INP INN CLK OUT VDDC VSS

* PREAMP BIAS
* The reference resistor is rppd like the loads, so the loads' drop follows
* only VDDC less the diode's Vgs. It must stay below the pair's Vgs plus the
* 0.25 V by which the detectors' common mode sits under VDDC at fast and hot,
* less the pair's saturation voltage.
XRB VDDC NBIAS VSS rppd w=0.5u l=420u b=0            ; 218 kohm, 3.8 uA at tt
XMB NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=2u
XMT0 S NBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=4     ; 15 uA, 0.29 V on each load at tt and 0.36 V at ff, 85 C, 1.32 V

* PREAMP
* The preamp carries the offset budget and holds the latch's kickback off the
* detector filters. XCN1 and XCN2 cancel the input pair's gate-drain overlap,
* which the gain would otherwise multiply into the filter capacitance.
XA1 AN INP S VSS sg13_lv_nmos w=96u l=1u ng=24       ; 96 um2 for 0.56 mV sigma across the pair at 16% more input capacitance
XA2 AP INN S VSS sg13_lv_nmos w=96u l=1u ng=24
XRD1 VDDC AN VSS rppd w=1u l=140u b=0                ; 36 kohm for a gain of 5 to 9, wide to halve the pair's mismatch
XRD2 VDDC AP VSS rppd w=1u l=140u b=0
XCN1 INP AP cap_cmim w=4.4u l=4.4u                   ; 30 fF, scaled with the pair's width and overlap
XCN2 INN AN cap_cmim w=4.4u l=4.4u

* STRONGARM LATCH
XMT TAIL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM1 P1 AP TAIL VSS sg13_lv_nmos w=8u l=1u ng=2        ; larger pairs load the preamp and raise their offset share
XM2 P2 AN TAIL VSS sg13_lv_nmos w=8u l=1u ng=2
XM3 OM OP P1 VSS sg13_lv_nmos w=16u l=2u ng=4        ; 32 um2, 0.1 mV sigma at the input behind the preamp
XM4 OP OM P2 VSS sg13_lv_nmos w=16u l=2u ng=4
XM5 OM OP VDDC VDDC sg13_lv_pmos w=8u l=1u ng=2      ; 32 um2 would cost 15 uA of switching current for 0.15 mV
XM6 OP OM VDDC VDDC sg13_lv_pmos w=8u l=1u ng=2
XMR1 OM CLK VDDC VDDC sg13_lv_pmos w=1u l=0.13u
XMR2 OP CLK VDDC VDDC sg13_lv_pmos w=1u l=0.13u
XMR3 P1 CLK VDDC VDDC sg13_lv_pmos w=1u l=0.13u
XMR4 P2 CLK VDDC VDDC sg13_lv_pmos w=1u l=0.13u

* OUTPUT LATCH
* Each inverter's PMOS takes its source from the opposite latch output, so it
* only switches once the outputs have split. Plain inverters both fire while
* OM and OP fall together through mid-rail, and OUT then glitches low.
XIMN OMB OM VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIMP OMB OM OP VDDC sg13_lv_pmos w=1u l=0.13u
XIPN OPB OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIPP OPB OP OM VDDC sg13_lv_pmos w=1u l=0.13u
XNA1 OUT OMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNA2 OUT QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPA1 OUT QB N1 VDDC sg13_lv_pmos w=2u l=0.13u
XPA2 N1 OMB VDDC VDDC sg13_lv_pmos w=2u l=0.13u
XNB1 QB OPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNB2 QB OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPB1 QB OUT N2 VDDC sg13_lv_pmos w=2u l=0.13u
XPB2 N2 OPB VDDC VDDC sg13_lv_pmos w=2u l=0.13u

.ends cavpa_cmp
