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

RESULTS_TABLE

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

RUN_TIME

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
