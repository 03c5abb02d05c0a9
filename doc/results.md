# Design-bench results

Every figure here comes from a schematic simulation, printed by the make target named
beside it and kept in `runs/` as `BENCH.CORNER.txt`. The design benches read
`benches/design.toml`, which simulates every block from its schematic, so the drawn
blocks' parasitics are not in these figures. The sign-off figures of the whole circuit,
with both drawn blocks extracted, are in the README.

## Detector pair

`make detpair CORNER=...`, with RFOUT driven from 50 ohm around the balance and REFIN at
0.200 V open-circuit from 50 ohm in antiphase (the worst phase for ripple).

| figure | budget | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| RFOUT amplitude at balance (V) | 1.148 within 0.1 dB | 1.1463 | 1.1473 | 1.1449 |
| balance error (dB) | within 0.1 | -0.013 | -0.005 | -0.023 |
| slope of DETM - DETR (mV/dB) | at least 30 | 52.9 | 42.3 | 64.5 |
| f0 ripple at the comparator inputs, difference (mV) | at most 0.5 | 0.23 | 0.15 | 0.37 |
| REFIN input capacitance (fF) | at most 150 | 67.2 | 66.4 | 69.7 |

The detector gate bias in this bench is a fixed 10 uA bench source into the same diode
that the bias block uses. In the chip that current follows the reference, which gives
5.6 to 11 uA at the four corners.

## Comparator and calibration path

| bench | figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| `make cmp` | clock to output at 10 mV overdrive (ns) | 4.31 | 6.76 | 4.93 | 2.90 |
| `make cmp` | clock to output below 0.1 mV overdrive (ns) | 8.36 | 12.95 | 9.77 | 5.53 |
| `make cmp` | glitch on OUT between decisions (mV) | 2.5 | 2.0 | 2.6 | 2.5 |
| `make cmp_offset` | offset without mismatch (mV) | 0.002 | 0.002 | -0.002 | 0.002 |
| `make cmp_offset` | supply current (uA) | 53.6 | 42.2 | 32.2 | 69.1 |
| `make det_cal` | calibration error without mismatch (dB) | -0.017 | -0.009 | -0.009 | -0.025 |
| `make cal` | final code against a stand-in comparator tripping above code 11 | 11 | | | |

The 20-sample mismatch runs of the offset and calibration-error benches are rows of the
sign-off run (README). The records `runs/cmp_offset.tt.samples20.txt` and
`runs/det_cal.tt.samples20.txt` hold the same runs on the schematic detector pair:
-2.48 to +2.06 mV (mean plus and minus three sigma) and -0.134 to +0.077 dB.

## Bias settling

`make settle CORNER=...` steps all five bits together from code 0 to 31 and back, with
100 ps edges. The figure is the time to 1% of the step.

| figure | budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| VG_PA step (mV) | | 82.2 | 85.6 | 60.8 | 73.9 |
| VG_PA up, down (ns) | 40 | 13.5, 16.6 | 16.1, 19.9 | 24.9, 30.0 | 11.5, 14.3 |
| VG_DRV step (mV) | | 142.0 | 146.2 | 102.6 | 133.3 |

VG_DRV settles in 7 to 14 ns at every corner.

## Gain against drive

`make drivesweep CORNER=... AT=code=...` holds each of nine drive levels (-40 to
-10 dBm available) for 40 ns at a fixed code, chosen as the code that the loop lands on
at that corner in the sign-off run.

| run | small-signal gain (dB) | greatest gain less small-signal gain up to -10 dBm (dB) |
|---|---|---|
| tt, code 14 | 25.1 | 1.5 |
| ff_cold, code 9 | 23.9 | 3.4 |

## Crossings

`make -j4 crossings` runs each block's shortest bench once at slow and cold (ss_cold), at
fast and hot at the low supplies (ff, 85 C, 1.4 V and 1.08 V), and with passives against
transistors at 27 C and the middle supplies (ss devices with bcs passives, ff devices
with wcs passives). The records are in `runs/crossings/`. The sparam runs take
cavpa_pa from its merged extraction, as the sign-off run does, and every other run
takes the schematics.

| bench | ss_cold | ff_hot_low | ss_passive_bcs | ff_passive_wcs |
|---|---|---|---|---|
| sparam: least Rollett K, codes 0 to 31 | 5.81 | 6.68 | 11.17 | 0.30 |
| drivesweep at code 17: small-signal gain (dB) | 16.6 | 30.0 | 26.4 | 28.0 |
| startup: reference settled (us) | 0.65 | 0.20 | 0.39 | 0.22 |
| settle: slowest of VG_PA and VG_DRV (ns) | 30.0 | 11.0 | 12.6 | 20.6 |
| det: balance error (dB) | -0.013 | -0.016 | -0.018 | -0.010 |
| cmp_offset: offset without mismatch (mV) | -0.002 | 0.002 | 0.002 | 0.002 |
| cal: final code against the stand-in comparator | 11 | 11 | 11 | 11 |

Every block works at every crossing. One row is missed there: with fast devices and slow
passives the amplifier is potentially unstable at code 31 (K of 0.30 near 2.39 GHz),
because the neutralising MIMs follow the MIM corner while the overlap capacitance that
they cancel follows the devices. This case is listed in `signoff/pending`.
