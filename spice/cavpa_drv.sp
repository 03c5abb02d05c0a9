.subckt cavpa_drv INP INN GP GN VG_PA VCAS VPA VSS

* DIFFERENTIAL CASCODE
XM1 XP INP VSS VSS sg13_lv_nmos w=240u l=0.13u ng=96    ; 2 to 10 mA a side over the code range
XM2 XN INN VSS VSS sg13_lv_nmos w=240u l=0.13u ng=96
XM3 DP VCAS XP VSS sg13_hv_nmos w=720u l=0.45u ng=288   ; passes the top-code peak at ss_hot with the gate at VPA
XM4 DN VCAS XN VSS sg13_hv_nmos w=720u l=0.45u ng=288

* INTERSTAGE TRANSFORMER
* Both windings are centre tapped. The halves couple 0.5, so 0.5625 between
* halves of different windings gives k = 4 x 0.5625 / 3 = 0.75 between the
* whole windings. The secondary steps down about 2.1:1 into the PA gates.
LPA DP NPA 2.0n                       ; 6 nH differential primary
RPA NPA VPA 3.83                      ; Q = 12 of the differential winding
LPB VPA NPB 2.0n
RPB NPB DN 3.83
LSA GP NSA 0.45n                      ; 1.35 nH differential secondary
RSA NSA VG_PA 0.87                    ; PA gate bias enters at the centre tap with no series resistor
LSB VG_PA NSB 0.45n
RSB NSB GN 0.87
KPAB LPA LPB 0.5
KSAB LSA LSB 0.5
KPASA LPA LSA 0.5625
KPASB LPA LSB 0.5625
KPBSA LPB LSA 0.5625
KPBSB LPB LSB 0.5625

* TUNING AND DAMPING
XC1 DP DN cap_cmim w=13u l=13u        ; 0.26 pF with the cascode drains brings the interstage towards 2.44 GHz
XR1 DP DN VSS rppd w=2u l=6u b=0      ; 0.9 kohm holds the primary's Q down
XR2 GP GN VSS rppd w=2u l=0.7u b=0    ; 126 ohm damps the gate network and sets the gain at code 10000
XCW1 GP VSS cparasitic c=20f          ; 200 um gate feed to both PA units
XCW2 GN VSS cparasitic c=20f

.ends cavpa_drv
