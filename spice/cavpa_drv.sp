.subckt cavpa_drv INP INN GP GN VG_PA VCAS VPA VSS

* DIFFERENTIAL CASCODE
XM1 XP INP VSS VSS sg13_lv_nmos w=120u l=0.13u ng=48    ; 3 mA a side at VG_DRV, gm near 40 mS
XM2 XN INN VSS VSS sg13_lv_nmos w=120u l=0.13u ng=48
XM3 DP VCAS XP VSS sg13_hv_nmos w=120u l=0.45u ng=48    ; keeps the lv drain below 0.8 V
XM4 DN VCAS XN VSS sg13_hv_nmos w=120u l=0.45u ng=48

* INTERSTAGE TRANSFORMER
* Both windings are centre tapped. The halves couple 0.5, so 0.65 between
* halves of different windings gives k = 0.75 between the whole windings.
LPA DP NPA 2.0n                       ; 6 nH differential primary
RPA NPA VPA 3.83                      ; Q = 12 of the differential winding
LPB VPA NPB 2.0n
RPB NPB DN 3.83
LSA GP NSA 2.0n                       ; 6 nH differential secondary, 1:1
RSA NSA VG_PA 3.83                    ; PA gate bias enters at the centre tap with no series resistor
LSB VG_PA NSB 2.0n
RSB NSB GN 3.83
KPAB LPA LPB 0.5
KSAB LSA LSB 0.5
KPASA LPA LSA 0.65
KPASB LPA LSB 0.65
KPBSA LPB LSA 0.65
KPBSB LPB LSB 0.65

* TUNING AND DAMPING
* The shunt resistors hold each winding near a loaded Q of 4. Undamped, the
* coupled pair peaks so sharply that the PA gate capacitance, which moves by
* 0.07 pF over the code range, and the MIM corner each cost several dB.
XC1 DP DN cap_cmim w=16u l=16u        ; 0.38 pF with the cascode drains
XC2 GP GN cap_cmim w=9.5u l=9.5u      ; 0.14 pF with the PA gates, about 0.4 pF in all
XR1 DP DN VSS rppd w=2u l=9u b=0      ; 1.2 kohm damping
XR2 GP GN VSS rppd w=2u l=9u b=0      ; 1.2 kohm damping
XCW1 GP VSS cparasitic c=20f          ; 200 um gate feed to both PA units
XCW2 GN VSS cparasitic c=20f

.ends cavpa_drv
