.subckt cavpa_pa GP GN D1P D1N D2P D2N VCAS VSS

* UNIT 1
XM1P X1P GP VSS VSS sg13_lv_nmos w=160u l=0.13u ng=64    ; 26 mA peak at 0.95 V gate with 0.2 V of drain
XM1N X1N GN VSS VSS sg13_lv_nmos w=160u l=0.13u ng=64
XM1PC D1P VCAS X1P VSS sg13_hv_nmos w=960u l=0.45u ng=192 ; 40 mA peak with the lv drain above 0.2 V
XM1NC D1N VCAS X1N VSS sg13_hv_nmos w=960u l=0.45u ng=192

* UNIT 2
XM2P X2P GP VSS VSS sg13_lv_nmos w=160u l=0.13u ng=64
XM2N X2N GN VSS VSS sg13_lv_nmos w=160u l=0.13u ng=64
XM2PC D2P VCAS X2P VSS sg13_hv_nmos w=960u l=0.45u ng=192
XM2NC D2N VCAS X2N VSS sg13_hv_nmos w=960u l=0.45u ng=192

* WIRE LOADS
XCW1 D1P VSS cparasitic c=30f         ; drain straps to the combiner, 150 um on Metal5
XCW2 D1N VSS cparasitic c=30f
XCW3 D2P VSS cparasitic c=30f
XCW4 D2N VSS cparasitic c=30f
XCW5 GP VSS cparasitic c=25f          ; gate bus across both units
XCW6 GN VSS cparasitic c=25f

.ends cavpa_pa
