.subckt cavpa_bias B4 B3 B2 B1 B0 PB NB VG_PA VG_DRV VCAS VB_DET VPA VDDC VSS

* The code sets two currents from the reference unit (10 uA on PB and NB). The
* PA replica takes a pedestal and a shallow linear slope, which holds class AB
* at the bottom code. The driver replica takes a law near 1.5x for every
* eight codes, so each code step moves the gain by a similar number of dB.

* BIT INVERTERS
XI4P B4N B4 VDDC VDDC sg13_lv_pmos w=1u l=0.13u
XI4N B4N B4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI3P B3N B3 VDDC VDDC sg13_lv_pmos w=1u l=0.13u
XI3N B3N B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI2P B2N B2 VDDC VDDC sg13_lv_pmos w=1u l=0.13u
XI2N B2N B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI1P B1N B1 VDDC VDDC sg13_lv_pmos w=1u l=0.13u
XI1N B1N B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI0P B0N B0 VDDC VDDC sg13_lv_pmos w=1u l=0.13u
XI0N B0N B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* PA DAC
* One LSB is about 4.5 reference units. Each bit is one device so that it takes
* one mismatch draw. The fingers are 3u/0.5u, 1.5 times the width to length of
* the reference's 4u/1u at under half its gate area, because at 4u/1u the DAC's
* 2.7 pF on PB held the reference's start-up at ss_cold to 1.3 us.
XP10 REP PB VDDC VDDC sg13_lv_pmos w=108u l=0.5u ng=36  ; pedestal of 12 LSB keeps code 0 in class AB at ff_cold
XP4 S4 PB VDDC VDDC sg13_lv_pmos w=144u l=0.5u ng=48    ; 16 LSB
XP3 S3 PB VDDC VDDC sg13_lv_pmos w=72u l=0.5u ng=24     ; 8 LSB
XP2 S2 PB VDDC VDDC sg13_lv_pmos w=36u l=0.5u ng=12     ; 4 LSB
XP1 S1 PB VDDC VDDC sg13_lv_pmos w=18u l=0.5u ng=6      ; 2 LSB
XP0 S0 PB VDDC VDDC sg13_lv_pmos w=9u l=0.5u ng=3       ; 1 LSB

* PA DAC STEERING
* Each bit current flows all the time, into the replica or into a dummy of it,
* so a code change hardly moves the sources' drains. Dumped to ground, they
* swung 0.5 V and kicked PB by 2 mV, which the reference took 100 ns to recover.
XS4A REP B4N S4 VDDC sg13_lv_pmos w=24u l=0.13u
XS4B DUMP B4 S4 VDDC sg13_lv_pmos w=24u l=0.13u
XS3A REP B3N S3 VDDC sg13_lv_pmos w=12u l=0.13u
XS3B DUMP B3 S3 VDDC sg13_lv_pmos w=12u l=0.13u
XS2A REP B2N S2 VDDC sg13_lv_pmos w=6u l=0.13u
XS2B DUMP B2 S2 VDDC sg13_lv_pmos w=6u l=0.13u
XS1A REP B1N S1 VDDC sg13_lv_pmos w=3u l=0.13u
XS1B DUMP B1 S1 VDDC sg13_lv_pmos w=3u l=0.13u
XS0A REP B0N S0 VDDC sg13_lv_pmos w=1.5u l=0.13u
XS0B DUMP B0 S0 VDDC sg13_lv_pmos w=1.5u l=0.13u

* PA GATE REPLICA
* 36 fingers of the PA device, about 1:11 to each side. The four PA units'
* gates and their coupling MIMs need that gm: a single finger settled in 185 ns
* after a code step, and 24 fingers in 42 ns against the extracted core.
* The cascode gates' DC feed sets the tail of the settling, so VCAS and the
* feeds are kept low in resistance as well.
XMR REP REP VSS VSS sg13_lv_nmos w=135u l=0.13u ng=36   ; 0.54 to 2 mA, 15 to 54 uA a finger at tt
XMRD DUMP DUMP VSS VSS sg13_lv_nmos w=135u l=0.13u ng=36 ; dummy replica takes the bits that are off
XRR REP VG_PA VSS rppd w=2u l=0.4u b=0                  ; about 0.1 kohm into the gates and coupling MIMs
XCR VG_PA VSS cap_cmim w=20u l=20u                      ; 0.6 pF holds the centre tap at RF

* DRIVER SEGMENT CURRENT
* The two upper bits set a segment current of 40, 60, 100 or 160 uA at tt,
* sunk from NB by 1u/1u fingers of 5 uA. The steps into codes 16 and 24 are the
* larger, because the PA DAC's carries there lose a few mV of VG_PA at the
* lowest core supply, where its sources have little headroom, and the output is
* already compressed at ss_hot. Every branch is built
* from the same finger because single devices of scaled width missed the 1.5
* ratio by enough to make the code step back at each segment edge. The B4 and
* B3 product needs its own branch (series switches into PS, parallel switches
* to the dump).
XNS NSB NB VSS VSS sg13_lv_nmos w=8u l=1u ng=8          ; 40 uA, always on
XNS3 NS3 NB VSS VSS sg13_lv_nmos w=4u l=1u ng=4         ; 20 uA
XNS4 NS4 NB VSS VSS sg13_lv_nmos w=12u l=1u ng=12       ; 60 uA
XNS43 NS43 NB VSS VSS sg13_lv_nmos w=8u l=1u ng=8       ; 40 uA for B4 and B3 together
XTB PS VDDC NSB VSS sg13_lv_nmos w=4u l=0.13u           ; matches the switches' drop
XT3A PS B3 NS3 VSS sg13_lv_nmos w=2u l=0.13u
XT3B VDDC B3N NS3 VSS sg13_lv_nmos w=2u l=0.13u
XT4A PS B4 NS4 VSS sg13_lv_nmos w=4u l=0.13u
XT4B VDDC B4N NS4 VSS sg13_lv_nmos w=4u l=0.13u
XT43A PS B4 N43 VSS sg13_lv_nmos w=4u l=0.13u
XT43C N43 B3 NS43 VSS sg13_lv_nmos w=4u l=0.13u
XT43B VDDC B4N NS43 VSS sg13_lv_nmos w=2u l=0.13u
XT43D VDDC B3N NS43 VSS sg13_lv_nmos w=2u l=0.13u

* DRIVER DAC
* Copies of the segment current from 1u/0.5u fingers: 144/64 always and 36,
* 18 and 9/64 for the three lower bits, so the driver replica takes the
* segment current times 9 (16 + code mod 8) / 64.
XPS PS PS VDDC VDDC sg13_lv_pmos w=64u l=0.5u ng=64     ; the segment current
XQA DRVA PS VDDC VDDC sg13_lv_pmos w=144u l=0.5u ng=144 ; always on
XQ2 Q2 PS VDDC VDDC sg13_lv_pmos w=36u l=0.5u ng=36
XQ1 Q1 PS VDDC VDDC sg13_lv_pmos w=18u l=0.5u ng=18
XQ0 Q0 PS VDDC VDDC sg13_lv_pmos w=9u l=0.5u ng=9
XSDA DRV VSS DRVA VDDC sg13_lv_pmos w=8u l=0.13u        ; matches the switches' drop
XSD2A DRV B2N Q2 VDDC sg13_lv_pmos w=4u l=0.13u
XSD2B VSS B2 Q2 VDDC sg13_lv_pmos w=4u l=0.13u
XSD1A DRV B1N Q1 VDDC sg13_lv_pmos w=2u l=0.13u
XSD1B VSS B1 Q1 VDDC sg13_lv_pmos w=2u l=0.13u
XSD0A DRV B0N Q0 VDDC sg13_lv_pmos w=1u l=0.13u
XSD0B VSS B0 Q0 VDDC sg13_lv_pmos w=1u l=0.13u

* DRIVER GATE REPLICA
XMD DRV DRV VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4      ; four fingers of the driver device, 1:24
XRD DRV VG_DRV VSS rppd w=1u l=1.6u b=0
XCD VG_DRV VSS cap_cmim w=20u l=20u                     ; 0.6 pF holds the balun centre tap

* CASCODE GATE
XRC VPA VCAS VSS rppd w=2u l=0.9u b=0                   ; about 0.16 kohm, so a code step leaves no slow tail on VCAS
XCC VCAS VSS cap_cmim w=58u l=58u                       ; 5 pF returns the cascode gates' RF to ground

* DETECTOR BIAS
XPB DET PB VDDC VDDC sg13_lv_pmos w=4u l=1u             ; 10 uA, one reference unit
XMB DET DET VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8     ; replica of the detector device
XRB DET VB_DET VSS rppd w=1u l=1.6u b=0
XCB VB_DET VSS cap_cmim w=10u l=10u

* WIRE LOADS
XCW1 VG_PA VSS cparasitic c=30f                         ; 300 um to the interstage centre tap
XCW2 VG_DRV VSS cparasitic c=30f                        ; 300 um to the balun centre tap

.ends cavpa_bias
