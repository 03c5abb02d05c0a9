.subckt cavpa_bias B4 B3 B2 B1 B0 PB NB VG_PA VG_DRV VCAS VCP VB_DET VPA VDDC VSS

* The code sets two currents from the reference unit (10 uA on PB and NB). The
* driver replica takes a law near 1.4x for every eight codes, and the PA
* replica a fixed pedestal with a slope over the top eight codes only. The
* output moves fastest with the code in the middle of the range, where the PA
* is still far from compression, so neither copy adds steps there.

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

* TOP EIGHT CODES
XG1P T43N B4 VDDC VDDC sg13_lv_pmos w=1u l=0.13u
XG2P T43N B3 VDDC VDDC sg13_lv_pmos w=1u l=0.13u
XG1N T43N B4 NG43 VSS sg13_lv_nmos w=1u l=0.13u
XG2N NG43 B3 VSS VSS sg13_lv_nmos w=1u l=0.13u
XG3P T43 T43N VDDC VDDC sg13_lv_pmos w=1u l=0.13u
XG3N T43 T43N VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* PA DAC
* One finger is 1.5 reference units. The fingers are 3u/0.5u, 1.5 times the
* width to length of the reference's 4u/1u at under half its gate area,
* because at 4u/1u the DAC's 2.7 pF on PB held the reference's start-up at
* ss_cold to 1.3 us.
XP10 REP PB VDDC VDDC sg13_lv_pmos w=312u l=0.5u ng=104  ; pedestal, 1.56 mA at tt, for at most 90 mW at ss_hot
XP2 S2 PB VDDC VDDC sg13_lv_pmos w=24u l=0.5u ng=8      ; a third of the former slope, which the cascode headroom made steeper
XP1 S1 PB VDDC VDDC sg13_lv_pmos w=12u l=0.5u ng=4
XP0 S0 PB VDDC VDDC sg13_lv_pmos w=6u l=0.5u ng=2

* PA DAC STEERING
* Each bit current flows all the time, into the replica or into a dummy of it,
* so a code change hardly moves the sources' drains. A bit reaches the replica
* through two switches in series, T43N and its own, and the node between them
* always has a path, to the replica or to the dummy.
XS2C U2 T43N S2 VDDC sg13_lv_pmos w=36u l=0.13u
XS2A REP B2N U2 VDDC sg13_lv_pmos w=36u l=0.13u
XS2B DUMP B2 U2 VDDC sg13_lv_pmos w=36u l=0.13u
XS2D DUMP T43 S2 VDDC sg13_lv_pmos w=18u l=0.13u
XS1C U1 T43N S1 VDDC sg13_lv_pmos w=18u l=0.13u
XS1A REP B1N U1 VDDC sg13_lv_pmos w=18u l=0.13u
XS1B DUMP B1 U1 VDDC sg13_lv_pmos w=18u l=0.13u
XS1D DUMP T43 S1 VDDC sg13_lv_pmos w=9u l=0.13u
XS0C U0 T43N S0 VDDC sg13_lv_pmos w=9u l=0.13u
XS0A REP B0N U0 VDDC sg13_lv_pmos w=9u l=0.13u
XS0B DUMP B0 U0 VDDC sg13_lv_pmos w=9u l=0.13u
XS0D DUMP T43 S0 VDDC sg13_lv_pmos w=4.5u l=0.13u

* PA GATE REPLICA
* 36 fingers of the PA device, about 1:11 to each side. The four PA units'
* gates and their coupling MIMs need that gm: a single finger settled in 185 ns
* after a code step, and 24 fingers in 42 ns against the extracted core.
* The cascode gates' DC feed sets the tail of the settling, so VCAS and the
* feeds are kept low in resistance as well.
XMR REP REP VSS VSS sg13_lv_nmos w=135u l=0.13u ng=36   ; 1.725 to 2.36 mA at tt
XMRD DUMP DUMP VSS VSS sg13_lv_nmos w=45u l=0.13u ng=12  ; dummy replica at the same density
XRR REP VG_PA VSS rppd w=2u l=0.4u b=0                  ; about 0.1 kohm into the gates and coupling MIMs
XCR VG_PA VSS cap_cmim w=20u l=20u                      ; 0.6 pF holds the centre tap at RF

* SEGMENT CASCODE
* The segment fingers (2u/2u, 2.5 uA, gates on NB) sit under cascodes, like
* the reference's own NB finger, so every finger sees the same drain voltage.
* Without cascodes the drains followed VDDC, and the driver current read 15%
* high at ff_cold and 15% low at ss_cold against the reference.
XPC NCB PB VDDC VDDC sg13_lv_pmos w=4u l=1u
XNC NCB NCB VSS VSS sg13_lv_nmos w=2u l=4u              ; cascode gate at 0.5 to 0.6 V, the density of the reference's VC

* DRIVER SEGMENT CURRENT
* The two upper bits set a segment current of 50, 70, 97.5 or 140 uA at tt,
* about 1.4x a segment. The B4 and B3 product needs its own branch (series
* switches into PS, parallel switches to the dump).
XNS ZB NB VSS VSS sg13_lv_nmos w=40u l=2u ng=20         ; 50 uA, always on
XCSB NSB NCB ZB VSS sg13_lv_nmos w=20u l=0.5u ng=20
XNS3 Z3 NB VSS VSS sg13_lv_nmos w=16u l=2u ng=8          ; 20 uA
XCS3 NS3 NCB Z3 VSS sg13_lv_nmos w=8u l=0.5u ng=8
XNS4 Z4 NB VSS VSS sg13_lv_nmos w=38u l=2u ng=19        ; 47.5 uA
XCS4 NS4 NCB Z4 VSS sg13_lv_nmos w=19u l=0.5u ng=19
XNS43 Z43 NB VSS VSS sg13_lv_nmos w=18u l=2u ng=9        ; 22.5 uA for B4 and B3 together
XCS43 NS43 NCB Z43 VSS sg13_lv_nmos w=9u l=0.5u ng=9
XTB PS VDDC NSB VSS sg13_lv_nmos w=4u l=0.13u           ; matches the switches' drop
XT3A PS B3 NS3 VSS sg13_lv_nmos w=2u l=0.13u
XT3B VDDC B3N NS3 VSS sg13_lv_nmos w=2u l=0.13u
XT4A PS B4 NS4 VSS sg13_lv_nmos w=4u l=0.13u
XT4B VDDC B4N NS4 VSS sg13_lv_nmos w=4u l=0.13u
XT43A PS B4 N43 VSS sg13_lv_nmos w=4u l=0.13u
XT43C N43 B3 NS43 VSS sg13_lv_nmos w=4u l=0.13u
XT43B VDDC B4N NS43 VSS sg13_lv_nmos w=2u l=0.13u
XT43D VDDC B3N NS43 VSS sg13_lv_nmos w=2u l=0.13u
* With B4 and B3 both low, both series switches are off and N43 would float,
* so XT43E ties it to VDDC as the steering's middle nodes are tied.
XT43E VDDC B4N N43 VSS sg13_lv_nmos w=2u l=0.13u

* DRIVER DAC
* Copies of the segment current from 1u/1u fingers: 160/121 always and 32,
* 16 and 8/121 for the three lower bits, so the driver replica takes the
* segment current times 8 (20 + code mod 8) / 121. The 121-finger diode sets
* the gain at code 10000, so code 0 at ff_cold and code 31 at ss_hot sit
* about as far inside their bounds.
XPS PS PS VDDC VDDC sg13_lv_pmos w=121u l=1u ng=121       ; the segment current
XQA DRVA PS VDDC VDDC sg13_lv_pmos w=160u l=1u ng=160   ; always on
XQ2 Q2 PS VDDC VDDC sg13_lv_pmos w=32u l=1u ng=32
XQ1 Q1 PS VDDC VDDC sg13_lv_pmos w=16u l=1u ng=16
XQ0 Q0 PS VDDC VDDC sg13_lv_pmos w=8u l=1u ng=8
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

* PA CASCODE GATE
* One 15 um finger of the PA cascode over 0.25 V sets VCP. It runs at the
* density of the 46 mA peak that the sg13_lv device draws at the top code at
* ss_hot, so the cascode passes that peak with its source near 0.25 V, and
* VCP follows the corner. At ss_hot the replica asks for more than VPA, and
* the 1:1 mirror's output device then sits in triode about 0.1 V below it.
* The 0.24 mA also charges the core's MIMs and cascode gates (about 30 pF)
* to within 0.3% about 0.4 us after the supplies ramp.
XNV ZV NB VSS VSS sg13_lv_nmos w=192u l=2u ng=96         ; 0.24 mA
XCV NV NCB ZV VSS sg13_lv_nmos w=96u l=0.5u ng=96
XPV NV NV VPA VPA sg13_hv_pmos w=480u l=0.45u ng=48
XPVO VCP NV VPA VPA sg13_hv_pmos w=480u l=0.45u ng=48
XMV VCP VCP VT VSS sg13_hv_nmos w=15u l=0.45u ng=1       ; 0.016 mA/um, as the 2880 um cascode at 46 mA
XRV VT VSS VSS rppd w=0.5u l=2u b=0                     ; about 1.1 kohm, 0.25 V

* DETECTOR BIAS
XPB DET PB VDDC VDDC sg13_lv_pmos w=4u l=1u             ; 10 uA, one reference unit
XMB DET DET VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8     ; replica of the detector device
XRB DET VB_DET VSS rppd w=1u l=1.6u b=0
XCB VB_DET VSS cap_cmim w=10u l=10u

* WIRE LOADS
XCW1 VG_PA VSS cparasitic c=30f                         ; 300 um to the interstage centre tap
XCW2 VG_DRV VSS cparasitic c=30f                        ; 300 um to the balun centre tap

.ends cavpa_bias
