# cavpa

cavpa is a 2.44 GHz transmit power amplifier IP for a wireless microcontroller on IHP
SG13G2. It delivers +11 dBm into 50 ohm and holds it within 1 dB by calibrating its
class-AB bias once at start-up. Two differential cascode units (sg13_lv common-source
devices under sg13_hv cascodes) share one parallel-combining output transformer, which
adds their currents and presents about 95 ohm differential to each unit. A square-law
detector on the output is compared with a matched replica driven by a reference tone,
and a 20 MHz successive-approximation loop sets the 5-bit bias code.

```
 RFIN --[balun]-- INP/INN --[drv]-- GP/GN --+--[pa unit 1]-- D1P/D1N --+
 50 ohm           (CT = VG_DRV)   (CT = VG_PA)                          +--[comb]-- RFOUT 50 ohm
                                            +--[pa unit 2]-- D2P/D2N --+      |
 REFIN -------------------------------- tap --[det, replica]-- DETR           |
                             RFOUT ----- tap --[det, main]----- DETM <--------+
 DETM, DETR --[cmp]-- CMP --[cal, SAR]-- CODE[4:0] --[bias, 5-bit DAC]-- VG_PA
 [ref, constant gm]--[bias]-- VG_DRV, VCAS, VB_DET       CLK 20 MHz, RSTN --[cal]-- DONE
```

## Results

The figures below come from `signoff run signoff/cavpa.toml` on commit 96019ba, every
block simulated from its schematic (nothing is drawn yet). At typical the loop settles
on code 21 and meets +11 dBm. At the other three corners it runs to the end of the code
range (code 31 at ss_hot and ss_cold, code 0 at ff_cold), because the code moves the
output by only 2.3 to 3.8 dB while the output before calibration spreads over 10.7 dB. Those
rows stand in `signoff/pending`, with every part that is not built yet.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| calibrated output power (dBm) | 10 to 12 | 11.12 | 5.10 | 6.35 | 13.01 |
| code after calibration | | 21 | 31 | 31 | 0 |
| output power at the reset code (dBm) | printed | 10.83 | 3.90 | 5.23 | 14.58 |
| small-signal gain at the calibrated code (dB) | at least 20 | 24.62 | 21.37 | 18.65 | 19.37 |
| PAE at the calibrated output (%) | at least 12 | 18.56 | 7.86 | 10.97 | 23.81 |
| DC power at the calibrated output (mW) | at most 100 | 69.62 |  |  |  |
| peak Vds, sg13_lv on the RF path (V) | at most 1.2 | 0.90 | 0.95 | 0.94 | 1.09 |
| peak Vds, sg13_hv (V) | at most 3.3 | 1.53 | 1.41 | 1.33 | 1.52 |
| least Rollett K, 0.1 to 10 GHz | above 1 | 35.9 | 63.3 | 88.1 | 24.4 |
| greatest abs(delta), 0.1 to 10 GHz | below 1 | 0.87 | 0.87 | 0.87 | 0.87 |
| reference start-up (us) | at most 10 | 0.34 | 0.54 | 0.70 | 0.18 |
| VG_PA settled after VDDC (us) | at most 20 | 0.37 | 0.57 | 0.70 | 0.20 |
| second harmonic, stretch (dBc) | at most -30 | -83.5 | -90.1 | -86.8 | -80.2 |
| PAE at typical, stretch (%) | at least 20 | 18.56 |  |  |  |

The model rows (P1dB, the mismatch run and the agreement), the logic's own benches and
its OpenROAD flow are not built yet. The design-bench results and the review findings
that they cover are in `doc/results.md` and `doc/design_review.rst`.

## Start-up

RSTN must stay low for at least 20 us after VPA and VDDC are valid, with the drive and
the reference tone present. The reference and VG_PA settle within 0.7 us at every corner
(start-up bench above). With that rule the loop never calibrates against a bias that is
still moving. The pa_cal bench itself releases RSTN at 995 ns to keep its run short. That is after
VG_PA has settled at every corner, since VDDC reaches 90% at 90 ns there.

## Use

Two commands cover the work:

| command | what it does |
|---|---|
| `make` | builds the calibration logic and runs the whole circuit at typical (`pa_cal`), printing its figures |
| `make test` | what CI runs: the logic build, the measurement tests, the logic testbenches and `signoff run signoff/cavpa.toml`, then the pending list |

`make CORNER=ss_hot pa_cal` runs the whole circuit at another corner. The design benches
(`make detpair`, `cmp`, `cal`, `codesweep`, `drivesweep`, `settle`) print their figures
and keep them under `runs/`.

`.ci/run` installs what the project needs (Debian packages, a Python virtual environment
under `build/` with numpy, scikit-rf and pytest) and calls `make test`.

## Tools

The project needs ngspice 45 with XSPICE, Verilator, Icarus Verilog, the IHP SG13G2 PDK
under `$PDK_ROOT`, and `signoff`, the sign-off command of this design flow. `signoff run`
judges every row of `signoff/cavpa.limits.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, which CI prints.

## Run time

CI (`.ci/run` on a fresh clone of commit b8838fc, 8 cores, empty HOME) took 12 minutes
(39 CPU-minutes), most of it in `signoff run`, whose twelve bench runs (three benches at
four corners) run in parallel. The CPU time of one run of each bench:

| bench | CPU a run | budget |
|---|---|---|
| pa_cal | about 9 min (36 min for its four corners) | 6 min |
| sparam | 2 s at tt | 1 min |
| startup | 10 s at tt | 1 min |

pa_cal runs over its budget because the transient covers 1.93 us of the whole circuit
at 8 ps steps. The four corners of pa_cal set the length of the sign-off run (11 minutes
of wall time, 37 CPU-minutes in all).

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top cell `cavpa` |
| `rtl/` | the SAR calibration logic and its Verilator build for d_cosim |
| `benches/` | ngspice decks, sign-off benches and design benches |
| `cavpa_meas/` | the measurement code (tone, PAE, stresses, S-parameter stability) |
| `tests/` | pytest tests of the measurement code, Icarus testbenches of the logic, and their cases |
| `signoff/` | the sign-off configuration, the copy of the locked limits, the pending list |
| `doc/` | design review, design notes and results |
| `runs/` | recorded outputs of the design benches |
