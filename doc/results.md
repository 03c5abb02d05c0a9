# Design-bench results

The figures here are printed by the make target named beside them and kept in `runs/`
as `BENCH.CORNER.txt`. The design benches read `benches/design.toml`, which simulates
every block from its schematic, so the drawn blocks' parasitics are not in their
figures. Where a figure comes from the extracted power stage (sparam at the
crossings, and some recorded attempts), its section says so. The sign-off figures of the whole circuit,
with both drawn blocks extracted, are in the README.

## Detector pair

`make detpair CORNER=...`, with RFOUT driven from 50 ohm around the balance and REFIN at
0.200 V open-circuit from 50 ohm in antiphase (the worst phase for ripple).

| figure | budget | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| RFOUT amplitude at balance (V) | 1.148 within 0.1 dB | 1.1463 | 1.1473 | 1.1449 |
| balance error (dB) | within 0.1 | -0.013 | -0.005 | -0.024 |
| slope of DETM - DETR (mV/dB) | at least 30 | 52.9 | 42.2 | 64.5 |
| f0 ripple at the comparator inputs, difference (mV) | at most 0.5 | 0.24 | 0.16 | 0.41 |
| REFIN input capacitance (fF) | at most 150 | 67.2 | 66.4 | 69.7 |

The detector gate bias in this bench is a fixed 10 uA bench source into the same diode
that the bias block uses. In the chip that current follows the reference, which gives
5.6 to 11 uA at the four corners.

## Comparator and calibration path

| bench | figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| `make cmp` | clock to output at 10 mV overdrive (ns) | 4.34 | 6.96 | 4.95 | 2.73 |
| `make cmp` | clock to output below 0.1 mV overdrive (ns) | 8.39 | 13.24 | 9.78 | 5.35 |
| `make cmp` | glitch on OUT between decisions (mV) | 2.5 | 2.1 | 2.6 | 2.9 |
| `make cmp_offset` | offset without mismatch (mV) | -0.002 | -0.002 | -0.002 | 0.002 |
| `make cmp_offset` | supply current (uA) | 47.7 | 37.7 | 31.9 | 59.7 |
| `make det_cal` | calibration error without mismatch (dB) | -0.016 | -0.008 | -0.009 | -0.025 |
| `make cal` | final code against a stand-in comparator tripping above code 11 | 11 | | | |

The 20-sample mismatch runs of the offset and calibration-error benches are rows of the
sign-off run (README). The records `runs/cmp_offset.tt.samples20.txt` and
`runs/det_cal.tt.samples20.txt` hold the same runs made with `signoff sim` before the
sign-off: -2.69 to +2.19 mV (mean plus and minus three sigma) and -0.183 to +0.251 dB,
the latter with the extracted detector pair.

### The comparator at the detectors' own common mode

`make cmp-grid` runs det_cal at the 27 crossings of process (tt, ss and ff, with their
passives), temperature (-40, 27 and 85 C) and supplies (1.4 V and 1.08 V, 1.5 V and
1.2 V, 1.6 V and 1.32 V), with the extracted detector pair and VB_DET from the
reference and the bias block. The comparator then sees the detectors' own common mode
near the balance, which sits 0.25 to 0.37 V under VDDC (scratch decks, not kept).
The records are in `runs/cmp_grid/`.

| process | least calibration error (dB) | greatest calibration error (dB) |
|---|---|---|
| tt | 0.051 | 0.063 |
| ss | 0.047 | 0.059 |
| ff | 0.055 | 0.067 |

The search steps by 0.012 dB, and at each process the figure moves only with
temperature, by one step. The comparator's own benches (`make cmp`,
`make cmp_offset`) hold the inputs at VDDC - 0.3 V.

## Bias settling

`make settle CORNER=...` steps all five bits together from code 0 to 31 and back, with
100 ps edges. The figure is the time to 1% of the step.

| figure | budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| VG_PA step (mV) | | 23.5 | 22.5 | 18.4 | 21.9 |
| VG_PA up, down (ns) | 40 | 23.5, 24.2 | 29.2, 29.9 | 29.6, 30.3 | 20.8, 21.1 |
| VG_DRV step (mV) | | 116.7 | 121.3 | 99.3 | 109.3 |

VG_DRV settles in 11 to 19 ns at every corner. These runs take the schematic of the
power stage. The VG_PA step is small, since the PA copy moves only on the top eight
codes, and its slow part is the recovery of the cascode gates through their DC feeds
(design notes).

## Gain against drive

`make drivesweep CORNER=... AT=code=...` holds each of nine drive levels (-40 to
-10 dBm available) for 40 ns at a fixed code, chosen as the code that the loop lands on
at that corner in the sign-off run. These runs were not repeated for the present
reference and code laws, so their old records were removed. pa_cal prints the
small-signal gain and the expansion at the calibrated code at every corner (README).

## Crossings

`make -j4 crossings` runs each block's shortest bench once at slow and cold (ss_cold), at
fast and hot at the low supplies (ff, 85 C, 1.4 V and 1.08 V), and with passives against
transistors at 27 C and the middle supplies (ss devices with bcs passives, ff devices
with wcs passives). The records are in `runs/crossings/`. The sparam runs take
cavpa_pa from its merged extraction, as the sign-off run does, and every other run
takes the schematics.

| bench | ss_cold | ff_hot_low | ss_passive_bcs | ff_passive_wcs |
|---|---|---|---|---|
| sparam: least Rollett K, codes 0 to 31 | 4.73 | 6.68 | 7.72 | 5.85 |
| drivesweep at code 17: small-signal gain (dB) | 25.2 | 27.5 | 27.9 | 26.7 |
| startup: reference settled after VDDC's 90% point (us) | 0.02 | 0.00 | 0.00 | 0.00 |
| settle: slowest of VG_PA and VG_DRV (ns) | 30.0 | 20.2 | 20.8 | 27.9 |
| det: balance error (dB) | -0.013 | -0.016 | -0.018 | -0.010 |
| cmp_offset: offset without mismatch (mV) | -0.002 | -0.002 | 0.002 | -0.002 |
| cal: final code against the stand-in comparator | 11 | 11 | 11 | 11 |

Every block works at these four crossings and no row is missed there. The det
records are from the design before the present reference and code laws, since that
bench contains neither the reference nor the bias block. Before the power stage was
enlarged, the amplifier was potentially unstable at code 31 with fast devices and slow
passives (K of 0.30 near 2.39 GHz), because the neutralising MIMs follow the MIM corner
while the overlap capacitance that they cancel follows the devices. That case is now
kept as a row: `signoff/cavpa_crossings.toml` runs sparam at these four crossings and
at fast and hot with the middle and high supplies (ff_hot_mid, ff_hot_high) in every
sign-off run, and holds K above 1 and |delta| below 1.

These four crossings left out fast and hot with the middle and high supplies, where the
comparator's preamp had lost its headroom (design notes). The same configuration now
holds the whole circuit's calibrated output within 10 to 12 dBm at ff_hot_high and
det_cal's calibration error within 0.4 dB at ff_hot_mid and ff_hot_high (README).

## Recorded attempts

An attempt at a missed row is a patch of the design, kept in `runs/attempts/` with its
records, and run by `make attempt PATCH=... BENCH=... CORNER=...` on a copy of the
committed tree. Each patch begins with its analysis. The figures below are from those
records; the baselines are the same benches on the design committed at the time
(the records `runs/headroom.*.txt` and `runs/crossings/` of that commit). The headroom
records now in `runs/` are from the design before the present reference and code
laws, and were not repeated.

### Psat at the slow corners and the top of the code range

The three attempts below were made against the design of the previous sign-off run,
on the headroom bench (schematic of every block, code 31, output at the calibration
drive of -16 dBm and at 0 dBm available). Their records serve both psat_slow and
code_range_top.

| attempt | change | ss_hot, -16 / 0 dBm (dBm) | ss_cold, -16 / 0 dBm (dBm) | other |
|---|---|---|---|---|
| baseline | | 11.56 / 13.65 | 11.70 / 15.19 | |
| psat_slow.1 | gate damping 0.25 to 0.5 kohm, driver's top segment 1.26x | 12.20 / 13.82 | 13.57 / 15.30 | K 0.55 at ff_cold (extracted core) |
| psat_slow.2 | combiner secondary 2.0 nH with 0.6 pF, the best of a 4 by 2 grid | 11.64 / 13.76 | 11.70 / 15.26 | |
| psat_slow.3 | sg13_lv 720 um, coupling MIMs twice the area | 13.11 / 15.12 | 13.95 / 16.48 | schematic only |

Neither the gate drive nor the load line moves Psat at ss_hot by more than 0.2 dB,
while the wider sg13_lv device and the stronger cascode coupling add 1.5 dB. The third
change was taken into the design, drawn, and combined with more damping of the gate
network to keep Rollett K above 1 (see the design notes). In the sign-off run that
followed, Psat was met at both slow corners, while code 31 still gave 11.8 dBm at ss_hot
at the calibration drive, against 13.2 dBm.

A fourth attempt, code_range_top.1, was made on the law of the present design
(code sweep on the extracted core). Since code 0 at ff_cold is held 0.25 dB under the
bottom of the range, the top at ss_hot can only rise with steeper steps. It steps the
driver copy by (18 + code mod 8) / 18 inside 1.45x segments.

| run | code 31 at ss_hot (dBm) | code 0 at ff_cold (dBm) | largest step (dB) | smallest step (dB) |
|---|---|---|---|---|
| design before the PA steering was rebuilt (codesweep, four corners) | 11.42 | 8.95 | 0.378 (ss_cold) | 0.119 (ss_hot) |
| code_range_top.1 (ss_hot, ss_cold, ff_cold) | 11.65 | 8.97 | 0.411 (ss_cold) | -0.075 (ss_hot, into code 24) |

The steeper law gains 0.23 dB at the top at ss_hot and turns the step into code 24
negative there, where the top segment's driver current meets the low core supply.
Scaled until its largest step at ss_cold (0.378 dB) reaches the 0.45 dB that code_step_max
allows, the present law would give about 9.5 dB of range at ss_hot above a code 0 of
3.45 dBm, so code 31 would reach about 12.9 dBm, still short of 13.2 dBm and with no
margin on the step. code_range_top at ss_hot therefore stays unmet, and the
configuration names these four records as the attempts that show it out of reach.

### Stability at fast devices with slow passives

These three attempts were made against the design of the previous sign-off run. Each
brings Rollett K at ff_passive_wcs above 1 with K above 1 at the four locked corners
(sparam on the extracted core). The headroom figures are at ss_hot, code 31.

| attempt | change | K at ff_passive_wcs | least K at the four corners | headroom at ss_hot, -16 / 0 dBm |
|---|---|---|---|---|
| baseline | | 0.30 | 1.93 | 11.56 / 13.65 |
| crossing_stability.1 | neutralising MIMs 14 to 13.5 um | 2.34 | 1.30 | 11.50 / 13.66 |
| crossing_stability.2 | 9.5 um MIM beside a 360 um sg13_hv device held off, gate damping 0.68 kohm | 4.21 | 3.07 | 11.54 / 13.74 |
| crossing_stability.3 | 0.81 kohm across each combiner primary, gate damping 0.36 kohm | 1.49 | 3.67 | 11.18 / 13.14 |

With everything else at ff_passive_wcs, taking only the four neutralising MIMs back to
typical raises K to 3.1, while typical or bcs resistors leave it at 0.27, so the
neutralisation over-compensates at the top of the MIM corner. The design that was
taken for Psat (wider sg13_lv device, larger coupling MIMs, more gate damping) holds K
at 3.17 at this crossing without any of these changes, and the present design at 5.85
(see Crossings above).

### The code law: largest step and output spread at code 16

These three attempts were made against the design of the previous sign-off run
(before the power stage above was enlarged). The spread is of the output at code 16
at the calibration drive over tt, ss_hot, ss_cold and ff_cold. Headroom runs take the
schematics; codesweep runs take the extracted power stage.

| attempt | change | spread at code 16 (dB) | largest step (dB) | code 31 at ss_hot (dBm) |
|---|---|---|---|---|
| baseline | | 12.0 (headroom), 11.9 (codesweep) | 1.04 to 1.18 | 11.54 |
| uncal_spread.1 | reference unit 60% constant-gm and 40% threshold-referenced; driver segment mirror under cascodes | 7.60 (headroom) | not run | not run |
| code_step_max.1 | driver law 1.4x for every eight codes over (20 + code mod 8); PA pedestal of 1.15 mA with its slope on codes 24 to 31 | not run | 0.731 at ss_cold, 0.369 at ff_cold | not run |
| code_step_max.2 | both of the above | 6.11 (headroom), 6.67 (codesweep) | 0.387, 0.388, 0.448, 0.382 (tt, ss_hot, ss_cold, ff_cold) | 11.19 |

The constant-gm unit falls to 0.56x at ss_cold because its 1 um devices follow the
mobility and the square of the resistor corner, while the gain of the 0.13 um RF
devices follows neither. The driver's segment mirror, whose drains follow VDDC, read
15% low at ss_cold and 15% high at ff_cold. code_step_max.2 met both rows at the four
corners on the previous power stage, with 0.002 dB of margin on the largest step (at
ss_cold, right after the code 7 to 8 segment edge), and lowered the top code at ss_hot
below the +11.2 dBm balance. It is now in the design, combined with the enlarged power
stage, with the driver currents raised 1.15x to bring the top at ss_hot back over the
balance (design notes). The code sweep on the extracted core then gives:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| code 0 (dBm) | 6.60 | 3.45 | 4.58 | 8.95 |
| code 16 (dBm) | 10.73 | 7.74 | 9.55 | 12.64 |
| code 31 (dBm) | 14.39 | 11.42 | 13.87 | 15.78 |
| largest step (dB) | 0.346 | 0.386 | 0.394 | 0.291 |
| smallest step (dB) | 0.143 | 0.108 | 0.157 | 0.123 |

These are the sign-off run's figures (README), where code 16 spreads over 4.9 dB. The
largest step is into code 25 at tt, ss_hot and ss_cold, where the PA copy's slope begins.

### The code step on the redesigned power stage

With the cascode on VCP the stage expands by about 2 dB at ss_cold at its landing code,
and that expansion multiplies the driver's first step in each segment (20 to 21 units,
5%). These three attempts were made on commit 80c5cef, with the combiner at
0.65 nH, the driver's segment diode at 121 fingers and the PA pedestal at 104 fingers,
with the code sweep on the extracted core at ss_cold (`make attempt ...
CONFIG=signoff/cavpa.toml`).

| attempt | change | largest step at ss_cold (dB) | code 0 / code 31 at ss_cold (dBm) |
|---|---|---|---|
| baseline (scratch copy of that design) | | 0.509 (into code 17) | 3.08 / 15.26 |
| code_step_max.3 | driver law on a base of 22 with 1.35x to 1.37x segments, segment diode 133 fingers | 0.493 | 3.10 / 14.47 |
| code_step_max.4 | PA pedestal 115 fingers | 0.485 | 3.76 / 15.46 |
| code_step_max.5 | PA pedestal 130 fingers | 0.453 | 4.58 / 15.70 |

The base of 22 lowers the top code at ss_hot to 13.10 dBm (scratch copy), under the
13.2 dBm of code_range_top. A higher pedestal narrows the step but buys it with DC
power, and 130 fingers still miss 0.45 dB while the baseline already reads 89.9 mW at
ss_hot against the 90 mW row (scratch pa_cal run). code_step_max is therefore listed
as out of reach with the three records.

## Finger by finger

`make fingers` runs sparam at tt and ff_cold on Magic's own netlist of the core, one
device a finger (1,536 transistors), and on the signed-off view, where each device is
gathered into m fingers of ng=1 (`runs/fingers/`, commit 5092ee3).

| view | K at tt | K at ff_cold | abs(delta) |
|---|---|---|---|
| Magic's finger-by-finger netlist | 17.805 | 8.717 | 0.8867 |
| signed-off view (m fingers) | 17.802 | 8.7151 | 0.8867 |

Both views reach their least K at code 31 near 2.59 GHz.
