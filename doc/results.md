# Design-bench results

Every figure here is from a schematic simulation, printed by the make target named
beside it and kept in `runs/` as `BENCH.CORNER.txt`. The sign-off figures of the whole
circuit are in the README.

## Detector pair

`make detpair CORNER=...`, with RFOUT driven from 50 ohm around the balance and REFIN at
0.200 V open-circuit from 50 ohm in antiphase (the worst phase for ripple).

| figure | budget | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| RFOUT amplitude at balance (V) | 1.148 within 0.1 dB | 1.1449 | 1.1457 | 1.1437 |
| balance error (dB) | within 0.1 | -0.023 | -0.017 | -0.033 |
| slope of DETM - DETR (mV/dB) | at least 30 | 52.7 | 42.1 | 64.4 |
| f0 ripple at the comparator inputs, difference (mV) | at most 0.5 | 0.25 | 0.16 | 0.40 |
| REFIN input capacitance (fF) | at most 150 | 87.2 | 88.4 | 87.7 |

The detector gate bias in this bench is a fixed 10 uA bench source into the same diode
that the bias block uses. In the chip that current follows the reference, which gives
5.6 to 11 uA at the four corners, so these corner figures are not exactly the chip's.

## Comparator and logic

| bench | figure | tt |
|---|---|---|
| `make cmp` | input threshold, no mismatch (mV) | 0.000 |
| `make cmp` | clock to output at 10 mV overdrive (ns) | 4.35 |
| `make cmp` | clock to output below 0.1 mV overdrive (ns) | 8.37 |
| `make cal` | final code against a stand-in comparator tripping above code 11 | 11 |
| `make cal` | DONE after the start of the run (ns) | 770.8 |
| `make -C rtl test` | reset released at 11 clock phases | 61 passed, 0 failed |
| `make -C rtl test` | balance mid-step at every code and beyond both ends | 138 passed, 0 failed |

## Bias and gain

| bench | figure | budget | result |
|---|---|---|---|
| `make settle` (tt) | VG_PA step for code 0 to 31 (mV) | | 96.3 |
| `make settle` (tt) | settling to 1% of that step (ns) | 40 | 21.5 |
| `make drivesweep AT=code=21` (tt) | gain at -40 dBm, code 21 (dB) | at least 24 | 24.2 |
| `make drivesweep AT=code=21` (tt) | gain expansion up to -10 dBm (dB) | at most 1.5 | 3.0 |
| `make codesweep` (tt) | output at code 0 and code 31 (dBm) | | 8.97 and 11.47 |
| `make codesweep` (tt) | range over the codes (dB) | 10 | 2.50 |
| `make codesweep` (tt) | largest and smallest step (dB) | at most 0.3 | 0.23 and 0.03 |

The same sweep at the extreme corners shows why the loop runs to the ends of the range
there (design review R11):

| `make codesweep` | tt | ss_hot | ff_cold |
|---|---|---|---|
| output at code 0 (dBm) | 8.97 | 0.95 | 12.90 |
| output at code 31 (dBm) | 11.47 | 4.79 | 15.21 |
| range (dB) | 2.50 | 3.84 | 2.31 |
| largest step (dB) | 0.23 | 0.30 | 0.22 |

At ss_hot even code 31 leaves the output 6.4 dB short of the +11.2 dBm balance, and at
ff_cold code 0 is still 1.7 dB above it.

The code sweep counts the code up one step every 40 ns in one transient, so each code
is read 40 ns after it is applied. The drive sweep holds each of nine drive levels
(-40 to -10 dBm available) for 40 ns. Both read the output over 40 whole carrier
periods at the end of each step.
