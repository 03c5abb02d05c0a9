# cavpa datasheet

cavpa is a 2.44 GHz transmit power amplifier IP for a wireless microcontroller on IHP
SG13G2. It delivers +11 dBm into 50 ohm and holds it within 1 dB over process, supply
and temperature by calibrating its bias once at start-up. Two differential cascode units
(sg13_lv under sg13_hv) share one parallel-combining output transformer. A square-law
detector on the output is compared with a matched replica driven by a reference tone,
and a 20 MHz successive-approximation loop sets the 5-bit code that biases the driver
and the power stage.

## Ports

| port | direction | description |
|---|---|---|
| RFIN | input | RF drive, 50 ohm; the calibration runs at -16 dBm available |
| REFIN | input | reference tone at the carrier, 0.2 V amplitude behind 50 ohm |
| RFOUT | output | RF output into a 50 ohm load |
| CLK | input | 20 MHz calibration clock at VDDC levels |
| RSTN | input | active-low reset of the calibration; its release starts the search |
| DONE | output | high once the code is settled |
| CODE4 to CODE0 | output | the calibrated code, MSB first |
| VPA | supply | PA supply, 1.4 to 1.6 V |
| VDDC | supply | core supply, 1.08 to 1.32 V |
| VSS | supply | ground |

The temperature range is -40 to 85 C.

## Start-up and calibration

- Both supplies come up with RSTN low. The bias reference and VG_PA settle within
  0.02 us of VDDC reaching 90% at every corner. RSTN must stay low for at least 20 us
  after both supplies are valid, with the drive and the reference tone present.
- While RSTN is low the code is 16 (10000).
- RSTN is released through a two-flop synchronizer. The search then takes one bit
  every two clocks, from the MSB, and clears the bit under trial when the comparator
  reports the output above the balance.
- DONE rises on the twelfth rising clock edge after RSTN rises, 550 to 600 ns after
  the release at 20 MHz. The code then holds until the next reset.
- The balance sits at 1.148 V amplitude on RFOUT (+11.2 dBm into 50 ohm), set by the
  5:29 tap ratio between the main and replica detectors and the 0.2 V reference.

![Output and code during the calibration at tt](calibration_tt.png)

## Curves

![Output against code at the calibration drive, at the four corners](pout_vs_code.png)

![Output and gain against drive at each corner's calibrated code, from the model](pout_vs_drive.png)

The layouts of the two drawn blocks are in `cavpa_pa_layout.png` and
`cavpa_det_layout.png`.

## Rows at every corner

ROWS
