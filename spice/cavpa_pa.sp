.subckt cavpa_pa GP GN D1P D1N D2P D2N VCP VSS

* Every device is written as its drawn fingers (finger width, ng=1, m fingers),
* so the kit counts gate resistance and fringe once a finger, as the silicon has.

* UNIT 1
XM1P X1P GP VSS VSS sg13_lv_nmos w=3.75u l=0.13u ng=1 m=192   ; 720 um
XM1N X1N GN VSS VSS sg13_lv_nmos w=3.75u l=0.13u ng=1 m=192
XM1PC D1P VCP X1P VSS sg13_hv_nmos w=15u l=0.45u ng=1 m=192   ; 2880 um, 0.016 mA/um at the 46 mA peak of the top code at ss_hot
XM1NC D1N VCP X1N VSS sg13_hv_nmos w=15u l=0.45u ng=1 m=192

* UNIT 2
XM2P X2P GP VSS VSS sg13_lv_nmos w=3.75u l=0.13u ng=1 m=192
XM2N X2N GN VSS VSS sg13_lv_nmos w=3.75u l=0.13u ng=1 m=192
XM2PC D2P VCP X2P VSS sg13_hv_nmos w=15u l=0.45u ng=1 m=192
XM2NC D2N VCP X2N VSS sg13_hv_nmos w=15u l=0.45u ng=1 m=192

* CASCODE GATES
* All four gates sit on VCP, so the differential and odd modes meet a virtual
* ground there and only the common mode reaches the MIMs. A series resistor
* in each gate lets the gate follow its source and brought Rollett K from 9.0
* down to 0.90 at tt.
XCG1P VCP VSS cap_cmim w=54u l=37.5u                         ; 3.0 pF beside each cascode
XCG1N VCP VSS cap_cmim w=54u l=37.5u
XCG2P VCP VSS cap_cmim w=54u l=37.5u
XCG2N VCP VSS cap_cmim w=54u l=37.5u

* NEUTRALISATION
* Each cascode's drain and source stripes couple about 0.5 pF along its 15 um
* fingers. With the gate on an AC ground that capacitance and the source node
* make a divider, and the cascode then shows negative conductance at its drain
* (Rollett K of -52 on the extracted core, the odd mode oscillating). A MIM
* from each drain to the other side's source node of the same unit cancels it
* for the differential and odd modes, for the least abs(S12) at 2.44 GHz on
* the extracted core.
XCN1P D1N X1P cap_cmim w=18u l=18u                          ; 0.5 pF
XCN1N D1P X1N cap_cmim w=18u l=18u
XCN2P D2N X2P cap_cmim w=18u l=18u
XCN2N D2P X2N cap_cmim w=18u l=18u

.ends cavpa_pa
