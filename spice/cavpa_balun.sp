.subckt cavpa_balun RFIN INP INN CT VSS

* PRIMARY
LP RFIN NP 0.7n                       ; with 0.6 pF at RFIN, a 50 ohm match onto 1.2 kohm and the driver gates
RP NP VSS 0.89                        ; Q = 12 at 2.44 GHz

* CENTRE-TAPPED SECONDARY
LSA INP NSA 6.33n                     ; 19 nH differential, about 1:4 turns
RSA NSA CT 12.1                       ; Q = 12 of the differential winding
LSB CT NSB 6.33n
RSB NSB INN 12.1

* COUPLING
* The halves couple 0.5, so 0.65 from each half gives k = 0.75 from the
* primary to the whole secondary.
KAB LSA LSB 0.5
KPA LP LSA 0.65
KPB LP LSB 0.65

* TUNING AND TERMINATION
XC1 RFIN VSS cap_cmim w=20u l=20u     ; 0.6 pF input match
XRT INP INN VSS rppd w=1u l=4.35u b=0 ; 1.2 kohm, sets the input match and the gate swing
XCW1 INP VSS cparasitic c=10f         ; 100 um secondary feed to the driver gates
XCW2 INN VSS cparasitic c=10f

.ends cavpa_balun
