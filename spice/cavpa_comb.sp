.subckt cavpa_comb D1P D1N D2P D2N RFOUT VPA VSS

* PRIMARY 1
L1A D1P N1A 0.65n                     ; 1.95 nH differential, tuned by the 2880 um cascodes' drains alone
R1A N1A CT1 1.25                      ; Q = 12 of the differential winding
L1B CT1 N1B 0.65n
R1B N1B D1N 1.25

* PRIMARY 2
L2A D2P N2A 0.65n
R2A N2A CT2 1.25
L2B CT2 N2B 0.65n
R2B N2B D2N 1.25

* SECONDARY
LS RFOUT NS 1.65n                     ; turns about 1.2:1 from 50 ohm
RS NS VSS 2.11

* COUPLING
* Each centre-tapped primary is split into halves that couple 0.5. The couplings
* below then give exactly k = 0.75 from each primary to the secondary and 0.5
* between the primaries, which keeps the inductance matrix positive definite.
K1AB L1A L1B 0.5
K2AB L2A L2B 0.5
K1A2A L1A L2A 0.375                   ; 2 k' / (1 + 0.5) = 0.5 between primaries
K1A2B L1A L2B 0.375
K1B2A L1B L2A 0.375
K1B2B L1B L2B 0.375
K1AS L1A LS 0.65                      ; 0.65 * sqrt(2 / 1.5) = 0.75 to the secondary
K1BS L1B LS 0.65
K2AS L2A LS 0.65
K2BS L2B LS 0.65

* CENTRE TAPS
* Only the common mode of each unit flows in its centre tap. The neutralising
* MIMs double the common-mode coupling from drain to cascode source, and the
* common mode near 5 GHz then rang at 0.14 V RMS with the taps on VPA. 10 ohm
* beside 0.5 nH in each tap damps it and passes the DC.
LCT1 CT1 VPA 0.5n
RCT1 CT1 VPA 10
LCT2 CT2 VPA 0.5n
RCT2 CT2 VPA 10

* OUTPUT TUNING
XCS RFOUT VSS cap_cmim w=28u l=28u    ; 1.18 pF, sets the real part seen by the units

.ends cavpa_comb
