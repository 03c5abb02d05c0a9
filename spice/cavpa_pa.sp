.subckt cavpa_pa GP GN D1P D1N D2P D2N VCAS VSS

* UNIT 1
XM1P X1P GP VSS VSS sg13_lv_nmos w=720u l=0.13u ng=192     ; 3.75 um fingers; with the 3.0 pF coupling, 1.5 dB more Psat at ss_hot
XM1N X1N GN VSS VSS sg13_lv_nmos w=720u l=0.13u ng=192
XM1PC D1P C1P X1P VSS sg13_hv_nmos w=960u l=0.45u ng=192   ; wider only adds charge on X1P and loses power
XM1NC D1N C1N X1N VSS sg13_hv_nmos w=960u l=0.45u ng=192

* UNIT 2
XM2P X2P GP VSS VSS sg13_lv_nmos w=720u l=0.13u ng=192
XM2N X2N GN VSS VSS sg13_lv_nmos w=720u l=0.13u ng=192
XM2PC D2P C2P X2P VSS sg13_hv_nmos w=960u l=0.45u ng=192
XM2NC D2N C2N X2N VSS sg13_hv_nmos w=960u l=0.45u ng=192

* CASCODE GATES
* Each cascode gate follows its own side's drive through a MIM, so at the
* current peak it rises above VPA. With the gate held at VPA the sg13_hv device
* limits the stage to about +10.5 dBm at ss_hot, and its source node swings
* 1 V every cycle. The rppd feeds only the DC level.
XRC1P VCAS C1P VSS rppd w=0.5u l=2u b=0                     ; about 1.1 kohm, 5 ns with the MIM and gate
XRC1N VCAS C1N VSS rppd w=0.5u l=2u b=0
XRC2P VCAS C2P VSS rppd w=0.5u l=2u b=0
XRC2N VCAS C2N VSS rppd w=0.5u l=2u b=0
XCC1P GP C1P cap_cmim w=54u l=37.5u                        ; 3.0 pF against about 1.3 pF of sg13_hv gate
XCC1N GN C1N cap_cmim w=54u l=37.5u
XCC2P GP C2P cap_cmim w=54u l=37.5u
XCC2N GN C2N cap_cmim w=54u l=37.5u

* NEUTRALISATION
* Each drain feeds back to its own side's gate through the sg13_hv overlap and
* the coupled cascode gate, and with the interstage's inductance that showed
* as negative output resistance (|S22| up to 2.3 near 2.2 GHz, Rollett K down to
* -2). A MIM from each drain to the opposite gate cancels it. The value is
* sharp: on the extracted core at code 31, 13.2 um leaves K at 0.93 at ff_cold
* and 14.5 um at 0.83 at tt.
XCN1P D1N GP cap_cmim w=14u l=14u                          ; 0.3 pF
XCN1N D1P GN cap_cmim w=14u l=14u
XCN2P D2N GP cap_cmim w=14u l=14u
XCN2N D2P GN cap_cmim w=14u l=14u

.ends cavpa_pa
