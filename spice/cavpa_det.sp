.subckt cavpa_det RFOUT REFIN VB_DET DETM DETR VDDC VSS

* TAPS
* Every tap capacitor is the same 20.6 fF unit and each gate carries 29 units,
* so with equal detector devices the 29:5 unit count alone sets the tap ratio.
* The ratio is 5.80 rather than 1.148 V / 0.2 V = 5.74 because the replica
* input, mostly its gate feed, takes about 1% of REFIN from its 50 ohm source.
XCSM1 RFOUT GM cap_cmim w=3.65u l=3.65u                 ; 5 units in series from RFOUT
XCSM2 RFOUT GM cap_cmim w=3.65u l=3.65u
XCSM3 RFOUT GM cap_cmim w=3.65u l=3.65u
XCSM4 RFOUT GM cap_cmim w=3.65u l=3.65u
XCSM5 RFOUT GM cap_cmim w=3.65u l=3.65u
XCHM1 GM VSS cap_cmim w=3.65u l=3.65u                   ; 24 shunt units bring the main gate to 29
XCHM2 GM VSS cap_cmim w=3.65u l=3.65u
XCHM3 GM VSS cap_cmim w=3.65u l=3.65u
XCHM4 GM VSS cap_cmim w=3.65u l=3.65u
XCHM5 GM VSS cap_cmim w=3.65u l=3.65u
XCHM6 GM VSS cap_cmim w=3.65u l=3.65u
XCHM7 GM VSS cap_cmim w=3.65u l=3.65u
XCHM8 GM VSS cap_cmim w=3.65u l=3.65u
XCHM9 GM VSS cap_cmim w=3.65u l=3.65u
XCHM10 GM VSS cap_cmim w=3.65u l=3.65u
XCHM11 GM VSS cap_cmim w=3.65u l=3.65u
XCHM12 GM VSS cap_cmim w=3.65u l=3.65u
XCHM13 GM VSS cap_cmim w=3.65u l=3.65u
XCHM14 GM VSS cap_cmim w=3.65u l=3.65u
XCHM15 GM VSS cap_cmim w=3.65u l=3.65u
XCHM16 GM VSS cap_cmim w=3.65u l=3.65u
XCHM17 GM VSS cap_cmim w=3.65u l=3.65u
XCHM18 GM VSS cap_cmim w=3.65u l=3.65u
XCHM19 GM VSS cap_cmim w=3.65u l=3.65u
XCHM20 GM VSS cap_cmim w=3.65u l=3.65u
XCHM21 GM VSS cap_cmim w=3.65u l=3.65u
XCHM22 GM VSS cap_cmim w=3.65u l=3.65u
XCHM23 GM VSS cap_cmim w=3.65u l=3.65u
XCHM24 GM VSS cap_cmim w=3.65u l=3.65u
XCSR1 REFIN GR cap_cmim w=3.65u l=3.65u                 ; 29 units put 0.17 V on the gate, 87 fF at REFIN
XCSR2 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR3 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR4 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR5 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR6 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR7 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR8 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR9 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR10 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR11 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR12 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR13 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR14 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR15 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR16 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR17 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR18 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR19 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR20 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR21 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR22 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR23 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR24 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR25 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR26 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR27 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR28 REFIN GR cap_cmim w=3.65u l=3.65u
XCSR29 REFIN GR cap_cmim w=3.65u l=3.65u

* GATE FEED
XRGM VB_DET GM VSS rppd w=0.5u l=8u b=0                 ; 4.3 kohm lets the gate follow its DC shift in 3 ns
XRGR VB_DET GR VSS rppd w=0.5u l=8u b=0
XCB VB_DET VSS cap_cmim w=36u l=36u                     ; 1.9 pF keeps the gates' RF off each other

* DETECTORS
XMDM DM GM VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8       ; the VB_DET diode's size, 20 uA idle at 1.1 V of drain
XMDR DR GR VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8

* DRAIN LOAD AND POLE
XRLM VDDC DM VSS rppd w=1u l=13u b=0                    ; 3.4 kohm, over 40 mV/dB at ss_hot
XRLR VDDC DR VSS rppd w=1u l=13u b=0
XCDM DM VSS cap_cmim w=26u l=26u                        ; 1.0 pF, 3.5 ns with the load
XCDR DR VSS cap_cmim w=26u l=26u

* OUTPUT FILTER
* The comparator's input adds about 0.23 pF to each MIM below, and the pole
* sits at 5 ns with it.
XRFM DM DETM VSS rppd w=1u l=58u b=0                    ; 15 kohm
XRFR DR DETR VSS rppd w=1u l=58u b=0
XCFM DETM VSS cap_cmim w=8u l=8u                        ; 97 fF
XCFR DETR VSS cap_cmim w=8u l=8u

.ends cavpa_det
