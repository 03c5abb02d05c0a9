.subckt cavpa_bias B4 B3 B2 B1 B0 PB NB VG_PA VG_DRV VCAS VB_DET VPA VDDC VSS

* Every current here is a pmos copy of the reference unit on PB. NB is not
* used inside this block.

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

* DAC CURRENT SOURCES
* One LSB is 0.8 uA, a unit of 1u/3.12u against the reference's 4u/1u.
* Each bit is one device of 1 um fingers so that it takes one mismatch draw.
XP10 REP PB VDDC VDDC sg13_lv_pmos w=10u l=3.12u ng=10  ; pedestal of 10 LSB keeps code 0 in class AB
XP4 S4 PB VDDC VDDC sg13_lv_pmos w=16u l=3.12u ng=16    ; 16 LSB
XP3 S3 PB VDDC VDDC sg13_lv_pmos w=8u l=3.12u ng=8      ; 8 LSB
XP2 S2 PB VDDC VDDC sg13_lv_pmos w=4u l=3.12u ng=4      ; 4 LSB
XP1 S1 PB VDDC VDDC sg13_lv_pmos w=2u l=3.12u ng=2      ; 2 LSB
XP0 S0 PB VDDC VDDC sg13_lv_pmos w=1u l=3.12u           ; 1 LSB

* STEERING
* Each bit current flows all the time, into the replica or to ground, so a
* code change moves no charge on the source drains.
XS4A REP B4N S4 VDDC sg13_lv_pmos w=2u l=0.13u
XS4B VSS B4 S4 VDDC sg13_lv_pmos w=2u l=0.13u
XS3A REP B3N S3 VDDC sg13_lv_pmos w=1u l=0.13u
XS3B VSS B3 S3 VDDC sg13_lv_pmos w=1u l=0.13u
XS2A REP B2N S2 VDDC sg13_lv_pmos w=0.5u l=0.13u
XS2B VSS B2 S2 VDDC sg13_lv_pmos w=0.5u l=0.13u
XS1A REP B1N S1 VDDC sg13_lv_pmos w=0.5u l=0.13u
XS1B VSS B1 S1 VDDC sg13_lv_pmos w=0.5u l=0.13u
XS0A REP B0N S0 VDDC sg13_lv_pmos w=0.5u l=0.13u
XS0B VSS B0 S0 VDDC sg13_lv_pmos w=0.5u l=0.13u

* PA GATE REPLICA
XMR REP REP VSS VSS sg13_lv_nmos w=2.5u l=0.13u         ; one finger of the PA device, 1:64
XRR REP VG_PA VSS rppd w=1u l=1.6u b=0                  ; 0.5 kohm isolates the replica from gate RF
XCR VG_PA VSS cap_cmim w=20u l=20u                      ; 0.6 pF holds the centre tap at RF

* DRIVER GATE REPLICA
XPD DRV PB VDDC VDDC sg13_lv_pmos w=32u l=1u ng=8       ; 80 uA, 8 reference units
XMD DRV DRV VSS VSS sg13_lv_nmos w=2.5u l=0.13u         ; one finger of the driver device, 1:48
XRD DRV VG_DRV VSS rppd w=1u l=1.6u b=0
XCD VG_DRV VSS cap_cmim w=20u l=20u                     ; 0.6 pF holds the balun centre tap

* CASCODE GATE
XRC VPA VCAS VSS rppd w=2u l=3.6u b=0                   ; 500 ohm, so the gates recover from RF charge in 3 ns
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
