# cavpa

cavpa is a 2.44 GHz transmit power amplifier IP for a wireless microcontroller on IHP
SG13G2. It calibrates its bias at start-up to +11 dBm into 50 ohm within 1 dB over
process, supply and temperature. The code is then held, so the window holds at the
temperature and supplies present during the calibration, and RSTN is pulsed to calibrate
again after they change. Two differential cascode units (sg13_lv common-source devices
under sg13_hv cascodes) share one parallel-combining output transformer, which adds
their currents and transforms the 50 ohm load for each unit. The cascode gates sit on
their own net, VCP, which an sg13_hv replica sets 0.25 V plus a cascode's gate voltage
at its peak current density above ground, so the sg13_lv drains keep their headroom at
every corner. MIMs from each drain to the other side's cascode source cancel the
coupling of the cascodes' own drain and source stripes. A square-law detector on the
output is compared with a matched replica driven by a reference tone, and a 20 MHz
successive-approximation loop sets the 5-bit code. The code sets the driver's class-A
current (about 1.4x for every eight codes) and the power stage's gate bias (a fixed
pedestal, with a slope over the top eight codes). The reference unit is 60% constant-gm
current and 40% the threshold voltage of an RF-length device over an rppd, so that the
gain at a fixed code moves less over the corners.

```
 RFIN --[balun]-- INP/INN --[drv]-- GP/GN --+--[pa unit 1]-- D1P/D1N --+
 50 ohm           (CT = VG_DRV)   (CT = VG_PA)                          +--[comb]-- RFOUT 50 ohm
                                            +--[pa unit 2]-- D2P/D2N --+      |
 REFIN -------------------------------- tap --[det, replica]-- DETR           |
                             RFOUT ----- tap --[det, main]----- DETM <--------+
 DETM, DETR --[cmp]-- CMP --[cal, SAR]-- CODE[4:0] --[bias, 5-bit DAC]-- VG_PA, VG_DRV
 [ref, gm and Vth]--[bias]-- VCAS, VCP, VB_DET          CLK 20 MHz, RSTN --[cal]-- DONE
```

## Results

Every figure below comes from CI on a fresh clone of commit 5092ee3 (`.ci/run` with an
empty HOME), with cavpa_pa simulated from its extracted layout with each device gathered
into m fingers of ng=1, cavpa_det from its extracted layout and every other block from
its schematic. The rows on the transistors
that the specification locks are met at all four corners.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| calibrated output power (dBm) | 10 to 12 | 11.18 | 10.99 | 11.06 | 11.11 |
| code after calibration |  | 15 | 23 | 20 | 9 |
| output power at the reset code (dBm) | printed | 11.39 | 8.49 | 8.82 | 13.61 |
| small-signal gain at the calibrated code (dB) | at least 20 | 26.07 | 26.25 | 24.72 | 26.02 |
| PAE at the calibrated output (%) | at least 12 | 14.46 | 13.94 | 15.69 | 14.41 |
| DC power at the calibrated output (mW) | at most 100 at tt | 90.7 | 89.9 | 81.2 | 89.3 |
| peak Vds, sg13_lv on the RF path (V) | at most 1.2 | 0.91 | 0.84 | 0.73 | 0.98 |
| peak Vds, sg13_hv (V) | at most 3.3 | 1.49 | 1.39 | 1.45 | 1.63 |
| least Rollett K, 0.1 to 10 GHz, codes 0 to 31 | above 1 | 17.80 | 36.34 | 32.32 | 8.72 |
| greatest abs(delta), 0.1 to 10 GHz | below 1 | 0.89 | 0.89 | 0.89 | 0.89 |
| reference start-up (us) | at most 10 | 0.00 | 0.00 | 0.02 | 0.00 |
| second harmonic, stretch (dBc) | at most -30 | -76.9 | -77.3 | -74.6 | -75.8 |

The project's own rows hold the plan's budgets. "no figure" marks a run that stopped
with an error, listed in `signoff/pending` with its reason.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| P1dB at the calibrated code, pa_cal's sweep on the transistors (dBm) | at least 12.5 | 17.84 | 14.96 | 16.52 | 19.03 |
| Psat at 0 dBm available, calibrated code (dBm) | at least 14.5 at ss_hot and ss_cold | 18.35 | 16.32 | 16.88 | 19.30 |
| least sg13_lv drain of the power stage, calibrated window (V) | at least 0.2 at ss_hot | 0.270 | 0.232 | 0.179 | 0.250 |
| DC power at the calibrated output (mW) | at most 90 | 90.7 | 89.9 | 81.2 | 89.3 |
| least Rollett K with margin | at least 1.2 | 17.80 | 36.34 | 32.32 | 8.72 |
| small-signal gain with margin (dB) | at least 22 | 26.07 | 26.25 | 24.72 | 26.02 |
| expansion at the calibration drive (dB) | at most 4.3 | 1.14 | 0.76 | 2.37 | 1.10 |
| output at code 31 (dBm) | at least 13.2 | 16.90 | 13.78 | 15.26 | 18.50 |
| output at code 0 (dBm) | at most 9.2 | 5.83 | 3.09 | 3.09 | 8.02 |
| output at code 16 (dBm) | printed | 11.53 | 8.58 | 9.36 | 13.77 |
| largest code step (dB) | at most 0.45 | 0.451 | 0.449 | 0.508 | 0.453 |
| smallest code step (dB) | at least 0 | 0.213 | 0.188 | 0.230 | 0.129 |
| bias settling after the full code step (ns) | at most 40 | 15.3 | 17.1 | 17.7 | 13.9 |
| VG_PA settled after VDDC, read after 36 us (us) | at most 20 | 0.00 | 0.00 | 0.02 | 0.00 |
| kick: late against reference ringing, worst mode | at most 0.01 | 0.000025 | 0.000062 | 0.000040 | 0.000024 |
| kick: late against middle ringing, worst mode | at most 1 | 0.180 | 0.346 | 0.149 | 0.154 |
| model against transistors at the transistors' code, calibration drive (dB) | at most 0.3 | 0.047 | 0.047 | no figure | no figure |
| model against transistors at the transistors' code, P1dB (dB) | at most 0.3 | 0.081 | 0.111 | no figure | no figure |

The rows on the model, the logic and its flow. Model figures come from the real-number
model with parameters from the same run's block simulations.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| calibrated output on the model (dBm) | printed | 11.17 | 10.97 | no figure | no figure |
| code after calibration, model |  | 15 | 23 | no figure | no figure |
| output 1 dB compression point, model (dBm) | at least 12 | 17.84 | 14.98 | no figure | no figure |
| model against the transistors' closed loop (dB) | at most 0.5 | 0.019 | 0.019 | no figure | no figure |
| calibrated output of the transistors' loop in agree (dBm) |  | 11.18 | 10.99 | no figure | no figure |

| row | limit | result |
|---|---|---|
| calibrated output on the model, 20 mismatch samples at tt (dBm) | 10 to 12 | 10.79 to 11.39 |
| calibrated output on the model, 20 mismatch samples at ss_hot (dBm) | 10 to 12 | 10.84 to 11.29 (codes 21 to 25, `runs/model_mismatch.ss_hot.txt`) |
| failed checks of the logic's bench around the model | 0 | 0 |
| unknown outputs after reset in Icarus | 0 | 0 |
| routing and antenna violations of the routed SAR | 0 | 0 |
| worst setup and hold slack, slow corner, 5% derate (ns) | at least 0 | 0.588 |
| worst setup and hold slack, fast corner, 5% derate (ns) | at least 0 | 0.189 |

The mismatch rows hold over 20 fixed-seed samples at tt.

| row | limit | result |
|---|---|---|
| comparator offset, mean plus and minus three sigma (mV) | within 3 | -2.69 to +2.19 |
| calibration error of the detector pair, comparator and their bias (dB) | within 0.4 | -0.18 to +0.25 |
| drain swing of unit 1 against unit 2 (dB) | within 0.5 | +0.05 to +0.09 |
| second harmonic of the two units (dBc) | at most -30 | -75.6 to -50.7 |
| output of the two units at a fixed gate drive (dBm) | at least 11 | 17.47 to 18.16 |

At the crossings of the specification's ranges (`signoff/cavpa_crossings.toml`: slow
and cold, fast and hot at low, middle and high supplies, and passives against
transistors) the least Rollett K is 8.46, at fast and hot with the high supplies, and
abs(delta) is 0.89. At fast and hot with both supplies high (ff, 85 C, 1.6 V and
1.32 V) the whole circuit calibrates to 11.05 dBm on code 3, and the comparator,
driven by the detector pair at the balance, flips 0.067 dB above 1.148 V there and
with the middle supplies (det_cal). There the loop lands on 107.9 mW of DC power and
11.785% PAE, under the 12% of the row crossing_pae_cal.
On Magic's own finger-by-finger netlist of the core, sparam gives the same K as the
signed-off view to 0.003 at tt and ff_cold (`make fingers` on commit 5092ee3,
`runs/fingers/`).

What is open, each in `signoff/pending` with its reason:

- op1db and the three agreement rows have no figure at ss_cold and ff_cold. VCP, the
  cascode gates' bias, recovers from a change of RF level in about 50 ns, longer than
  the model's 16 ns table levels and the agreement loop's 14 ns sweep levels, whose
  drift checks then stop the run. At ss_cold the agreement loop's operating point also
  needs Newton's fallbacks (design review R57).
- The DC power at the calibrated output is 90.7 mW at tt against the project's 90 mW
  (89.9 mW at ss_hot). The locked row at tt (100 mW) is met.
- code_step_max is out of reach with three recorded attempts (0.508 dB at ss_cold).
- The planted fault bias_replica_resistor is no longer caught by bias_settle.
- pae_tt, a stretch row, reads 14.46%.
- crossing_pae_cal is out of reach with four recorded attempts: 11.785% PAE at fast and hot
  with both supplies high, against 12% (best attempt 12.90%, which breaks the 90 mW row at
  ff_cold and the largest code step at ss_hot).
- `make test` used 459.5 CPU-minutes against the 200 CPU-minute budget (see Run time).

The design-bench results, the crossings of the specification's ranges and the review
findings that they cover are in `doc/results.md` and `doc/design_review.rst`.

## Model and calibration logic

The real-number model (`model/`, SystemVerilog run in Icarus) holds the output against
drive and code, the two detectors as square laws with their taps and the 50 ohm
reference, and the comparator's offset, around the unchanged SAR RTL. Its parameters
come from block simulations that the model bench makes at its own corner or mismatch
sample through the netlist that signoff gives it (`cavpa_meas/model_params.py`, decks
in `benches/model/`):

- the RF path at codes 0, 8, 16, 24 and 31, with the drive stepped through -40, -20,
  -16, -12, -9 and -6 dBm in 16 ns levels, integrated like the whole-circuit benches
  (trap at an 8 ps step limit). A level whose output moves more than 0.05 dB over its
  last 5 ns fails the run. A mismatch sample holds only the calibration drive, for
  16 ns from the operating point, since only the calibrated output is judged there
  (10 ns left the redesigned stage 0.053 dB from settled at code 8 at ss_hot, because
  VCP follows the onset of the drive);
- VG_DRV and VG_PA at every code, which set the weight between tabulated codes;
- the detector pair with its real bias, RFOUT and REFIN stepped together, fitted to
  square laws;
- the comparator's threshold by bisection.

The agreement bench runs pa_cal's closed loop on the transistors from the settled
bias (both supplies at their full value from the start, RSTN released at 45 ns), since
start-up is pa_cal's to show. After the calibrated window it steps the drive through the
table's other levels at the landing code, 14 ns each. It then makes the block
simulations and runs the model at the same corner, both in the model's own loop and held
at the transistors' code, and compares the calibrated outputs (model_agreement), the
outputs at the calibration drive at that code (model_fixed_code_pout) and the P1dB at
that code (model_fixed_code_op1db). Both P1dB figures come from the same drive levels,
with the gain at -40 dBm as the small-signal gain. The logic's own bench
(`tests/logic/logic_tb.sv`) drives the SAR through the four corners' laws
(`tests/cases/model_*.par`, generated from a code-sweep run by
`tests/cases/make_model_cases.py`), with balances mid-step and beyond both ends,
comparator offsets and resets at 15 clock phases. The reset test
(`tests/logic/reset_x_tb.sv`) counts every unknown on CODE and DONE after reset. The
flow script (`rtl/flow/run_flow.sh`) reads the RTL with slang, routes it on the
kit's stock flow with CORNERS slow and fast, and times each corner alone with a 5%
derate. RSTN's assertion is asynchronous and its release is synchronised, so it is
held to a 5 ns bound rather than timed as data.

## Start-up

RSTN must stay low for at least 20 us after VPA and VDDC are valid, with the drive and
the reference tone present. The reference and VG_PA settle within 0.02 us of VDDC
reaching 90% at every corner (start-up bench above). The start-up bench runs to 40 us
and takes the final values of the reference current and VG_PA from 36 to 40 us, with a
drift check against 28 to 32 us, so a VG_PA still moving at the 20 us limit fails its
row. A deliberately slowed VG_PA (an 8 us time constant) reads 39.1 us and fails
(`runs/attempts/startup_vg_pa_slowed.startup.tt.txt`), where the former 20 us bench
read 19.1 us and passed. With that rule the loop never calibrates against a bias that
is still moving. The pa_cal bench itself releases RSTN
at 495 ns to keep its run short. Its supplies ramp in 100 ns, and in a scratch deck of
the reference and the bias block with those ramps (not kept) every bias node settled to
0.5% by 250 ns at ss_cold and by 200 ns at the other corners. VCP, which charges the
core's MIMs and cascode gates (about 30 pF) from the replica's 0.24 mA, was within 0.3%
of its final value at 495 ns at ss_hot, tt and ff_cold in a scratch deck of the RF path
and its bias with the extracted core (not kept).

## Use

| command | what it does |
|---|---|
| `make` | sets up what is missing (see `make setup`), then runs the whole circuit at typical (`pa_cal`) into `build/sim/pa_cal.tt` and prints its figures |
| `make setup` | makes the Python environment `build/venv` (numpy, scikit-rf, klayout, pytest and this project, installed editable), the calibration logic for d_cosim, both layouts and the merged extraction of cavpa_pa; each step runs once and again only when its sources change |
| `make test` | what CI runs: the set-up, the measurement tests, the logic testbenches, and `signoff run` on every configuration in `signoff/`, then the pending list |
| `make runtime` | prints the run-time table of the last `make test` or `make signoff` from the run folders under `build/signoff/` (see Run time) |
| `make clean` | removes `build/`, the environment included |
| `make layout` | draws cavpa_det and cavpa_pa with Magic into `build/layout/` |
| `make extract` | extracts cavpa_pa with Magic and gathers each device's fingers into one instance of m fingers for simulation |
| `make layout-png` | redraws the two layout pictures in `doc/` |
| `make -j4 crossings` | runs each block's shortest bench at the crossings of the specification's ranges and keeps the results under `runs/crossings/` |
| `make -j4 cmp-grid` | runs det_cal, the comparator at the detectors' own common mode, at the 27 crossings of process, supplies and temperature and keeps the results under `runs/cmp_grid/` |
| `make attempt PATCH=... BENCH=... CORNER=...` | applies a recorded attempt's patch to a copy of the committed tree, runs one bench there and keeps the record under `runs/attempts/` |
| `make fingers` | runs sparam at tt and ff_cold on Magic's own finger-by-finger netlist of the core and on the signed-off view, and keeps both under `runs/fingers/` |
| `make model-mismatch` | runs the model bench over 20 fixed-seed mismatch samples at ss_hot and keeps the record in `runs/model_mismatch.ss_hot.txt` |
| `make model CORNER=...` | runs the model bench at one corner and its 20 mismatch samples: the block simulations that set the model's parameters, then the real-number model with the SAR in Icarus |
| `make agree CORNER=...` | runs the transistors' closed loop and the model at one corner and prints their difference |
| `make logic-bench` | runs the logic's self-checking bench around the model and its reset test in Icarus |
| `make flow` | takes the SAR through the kit's OpenROAD flow (`rtl/flow/`) into `build/flow/` and prints its violations and slacks |
| `make datasheet` | redraws the datasheet's curves and its table of rows from the last `make signoff` (needs matplotlib, `build/venv/bin/pip install -e '.[plots]'`) |

Every recipe runs with `build/venv/bin` at the head of `PATH`, so the benches that
signoff starts (`python3 -m cavpa_meas...`) use the same environment. pip keeps no
cache, and an empty `HOME` is enough. A failed set-up step stops make.

`make CORNER=ss_hot pa_cal` runs the whole circuit at another corner. `make`, `model`
and `agree` write under `build/sim/`, so they leave the last sign-off's folders under
`build/signoff/` alone. The design benches (`make detpair`, `cmp`, `cmp_offset`,
`det_cal`, `cal`, `codesweep`, `drivesweep`, `headroom`, `settle`, `units`) print their
figures and keep them under `runs/`.

`.ci/run` installs the Debian packages that a clean machine lacks, checks that the tools
below are there, and calls `make test`. At the end it prints the CPU time of all that
`make test` ran and the run-time table, whatever the verdict.

## Tools

Beyond make, Python 3.11 and PyPI for the first set-up, a new machine needs:

- ngspice 45 with XSPICE (d_cosim and vlnggen)
- Verilator, for the logic that ngspice loads
- Icarus Verilog, for the logic testbenches and the model
- Magic, for the layouts and their extraction
- the IHP SG13G2 PDK under `$PDK_ROOT`
- OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD, Yosys and KLayout
- `signoff`, the sign-off command of this design flow

`signoff run` judges every row of `signoff/cavpa.limits.toml` and of the project's own
rows. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI
prints.

## Drawn blocks

The power-stage core and the detector pair are drawn in Magic from the kit's device
generators (`layout/`). Each has a configuration of kind analog with one row on the
block alone (`signoff/cavpa_pa.toml`, `signoff/cavpa_det.toml`), and both are
simulated from their extracted layouts (capacitance only) in `signoff/cavpa.toml`.

The core is drawn as four columns in the order 1P 2P 2N 1N, so both units share the
centroid. Each column holds one sg13_hv cascode (192 fingers of 15 um) across the full
pitch, with its sg13_lv device (192 fingers of 3.75 um) below it on the outer side and
its 3.0 pF VCP MIM below it on the inner side. The drains leave at the top on TopMetal1,
and the lv sources and the MIMs' bottom plates go down to the VSS bus along the bottom
edge. Every cascode gate bar is strapped along its length to a Metal3 VCP line, which
rises through a 54 um wide via stack to its own column's MIM, and a TopMetal2 line over
the four MIMs joins the columns. From Magic's sheet resistances, the Metal3 from the far
end of a gate bar to its stack is 1.6 ohm, and the TopMetal2 line is 0.44 ohm from end
to end. The core measures 664 by 81.4 um.

Each column also holds one of the four neutralisation MIMs (18 by 18 um, `neut_w` in
`layout/cavpa_pa.tcl`). It lies over the column's own X plate, on the lv side, with its
bottom plate strapped down to the plate on Metal5. The other side's drain reaches its top
plate from a TopMetal2 track, and the four tracks (D2P, D2N, D1P, D1N from the bottom up)
run over the TopMetal1 drain straps, which screen them from the X plates. The MIM grows
outwards from a fixed inner edge, so a retune only needs `neut_w` (up to about 80 um) and
the schematic's w. The four MIMs and their spurs are drawn alike in every column.

| port | layer | place |
|---|---|---|
| GP, GN | Metal3 | left and right edges, over the lv gate bars of each half |
| D1P, D2P, D2N, D1N | TopMetal1 | top edge, over each cascode |
| VCP | TopMetal2 | line across the cell over the MIMs, labelled at the left edge |
| VSS | TopMetal1 | bus along the bottom edge |

Magic extracts each device of the core as 192 one-finger devices, which makes the
whole-circuit transients about ten times slower. `make extract` gathers each device's
fingers into one instance with the finger width, ng=1 and m=192, as the schematic writes
it, and keeps every extracted capacitor. The configurations sign off on that netlist,
which signoff matches against the schematic and checks for Magic's capacitance. The kit's
subcircuits pass m to the model as a multiplier, so the gathered device counts the
sg13_hv gate resistance and the sg13_lv fringe capacitance once a finger, as Magic's
netlist does. Before the neutralisation MIMs were drawn, Magic's netlist read 19.543 dBm
on the core's own bench at tt in 512 CPU-seconds of ngspice, the gathered netlist
19.545 dBm in 3.7 CPU-seconds and the schematic 19.281 dBm. The bench reads the output
after the cascode gates have settled, over the last 8 periods of 60 ns with a drift
check. With the MIMs, the gathered netlist gives 18.65, 16.69 and 20.28 dBm at tt,
ss_hot and ff_cold against the row's 15.5 dBm (`signoff sim signoff/cavpa_pa.toml
pa_core` of commit 20ae93b, drift at most 6e-5 dB). The bench feeds VCP from VPA through
0.15 kohm, so the cascode gates settle well inside its 60 ns.

Of the extracted wiring, 0.50 pF sits across each cascode from drain to source. It grows
with the finger width and was 0.19 pF with 5 um fingers. The neutralisation wiring adds
0.3 fF to it (0.6 fF on D2P, whose track is the lowest) and 3.8 fF in parallel with each
MIM (4.1 fF on D2P).

Area and extracted wiring are signoff's figures in CI of commit 5092ee3.

| block | area (um2) | extracted wiring (fF) | picture |
|---|---|---|---|
| cavpa_pa | 54,050 | 5,742 | `doc/cavpa_pa_layout.png` |
| cavpa_det | 13,255 | 194 | `doc/cavpa_det_layout.png` |

## Run time

CI on a fresh clone of commit 5092ee3, with an empty HOME on the 8-core machine and
no other job of ours running, took 5016 s of wall time (83.6 minutes) and exited 0.
`make test` used 459.5 CPU-minutes in all (user and system time of everything that it
ran, from GNU time), over the 200 CPU-minutes that let a 2-core machine finish CI in
under two hours. The ngspice runs summed from the run folders come to at least 422.1
CPU-minutes over 147 of 151 runs (`make runtime`). The model and agreement runs at
ss_cold and ff_cold stopped with an error (see Results), so they left no CPU record.

Against CI of commit c0b7fe1 (230.3 CPU-minutes), whose circuits and benches differ
from these only by the two wide-line spaces of the core's layout, every bench took
about twice the CPU time (pa_cal 1183 to 1219 s a run against 606 to 656 s). After
this CI, with nothing else running, one pa_core run at tt alone (`signoff sim` in the
CI clone) took 7.2 CPU-seconds against 3.8 to 4.9 s a run in CI of c0b7fe1, which
points to the machine running slower that day rather than to the change. Earlier CI
runs of unchanged circuits varied by over a tenth (205.7 CPU-minutes in CI of commit
79b315e, 224.2 in CI of 79a1b96). The overrun is listed in `signoff/pending`.

| configuration | bench | runs | CPU minutes in all | least CPU s a run | most CPU s a run |
|---|---|---|---|---|---|
| cavpa | pa_cal | 4 | 80.1 | 1182.9 | 1219.0 |
| cavpa | model | 24 | 76.6 (2 with no CPU record) | 141.7 | 529.8 |
| cavpa | codesweep | 4 | 62.9 | 806.2 | 1075.6 |
| cavpa | det_cal | 20 | 58.7 | 139.2 | 211.9 |
| cavpa | agree | 4 | 36.6 (2 with no CPU record) | 1064.6 | 1134.3 |
| cavpa | kick | 4 | 32.0 | 447.2 | 506.7 |
| cavpa | cmp_offset | 20 | 14.8 | 35.4 | 56.6 |
| cavpa | cmp_offset, fault cmp_load_length | 20 | 13.3 | 32.3 | 56.5 |
| cavpa | units | 20 | 8.2 | 18.5 | 35.0 |
| cavpa | settle, fault bias_replica_resistor | 4 | 4.7 | 63.4 | 82.4 |
| cavpa | settle | 4 | 4.7 | 58.0 | 87.6 |
| cavpa | startup | 4 | 3.1 | 45.3 | 49.9 |
| cavpa | sparam | 4 | 0.1 | 1.9 | 2.0 |
| cavpa | flow | 1 | not ngspice (OpenROAD), 121 s wall |  |  |
| cavpa | logic | 1 | not ngspice (Icarus), 6 s wall |  |  |
| cavpa | logic, fault sar_last_step | 1 | not ngspice (Icarus), 7 s wall |  |  |
| cavpa_crossings | pa_cal | 1 | 18.1 | 1085.6 | 1085.6 |
| cavpa_crossings | det_cal | 2 | 5.8 | 169.3 | 177.7 |
| cavpa_crossings | sparam | 6 | 0.4 | 1.6 | 5.8 |
| cavpa_det | det | 3 | 1.6 | 28.9 | 34.3 |
| cavpa_pa | pa_core | 3 | 0.3 | 5.4 | 8.1 |

These are CPU times of single-threaded runs that shared the 8 cores.

### How the table is made

`make runtime` (`doc/runtime.py`) reads the run folders that `signoff run` leaves under
`build/signoff/`, one for each bench, corner and mismatch sample, and those of each
planted fault's rerun. Every ngspice deck ends its control section with
`shell sh $ROOT/benches/cpu_time.sh`, which logs "ngspice CPU time (seconds)", the
user and system time of that ngspice process from `/proc` (ngspice's own `rusage`
times are wall-clock). A command bench that runs ngspice itself prints the same line
once, with the sum over its ngspice runs from `getrusage`. The table has a row for each
configuration and bench, and it ends with the total CPU minutes of ngspice. A run folder with no CPU line is named as
having no CPU record, and the total is then marked incomplete. A garbled or repeated CPU
line stops the script with an error. The logic bench (Icarus) and the flow (OpenROAD) run
no ngspice and are listed with the wall time of their folder. CI prints the CPU time of
the whole of `make test` (user and system, from GNU time) before the table, which also
covers the set-up, DRC, LVS and extraction that the table leaves out.


## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top cell `cavpa` |
| `rtl/` | the SAR calibration logic and its Verilator build for d_cosim |
| `layout/` | the Magic scripts of the drawn blocks, the GDS finishing and finger-merging scripts, the picture script |
| `benches/` | ngspice decks, sign-off benches, design benches and the crossings configuration |
| `cavpa_meas/` | the measurement code (tone, PAE, stresses, compression, S-parameter stability) |
| `tests/` | pytest tests of the measurement code, Icarus testbenches of the logic, planted faults, and their cases |
| `signoff/` | the sign-off configurations, the copy of the locked limits, the pending list |
| `doc/` | design review, design notes, results and layout pictures |
| `runs/` | recorded outputs of the design benches and crossings |
