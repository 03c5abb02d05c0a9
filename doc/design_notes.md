# Design notes

Each failure met while designing cavpa, with its cause and the fix that is now in the
design. Figures come from schematic simulations at typical unless a corner is named.
Those of the RF path, the detectors, the comparator and the reference were taken from
scratch decks during design, which are not kept. Figures after a fix that a make target
prints (settling, detector pair, comparator) are in `doc/results.md` with their runs.

## RF path

- **Interstage peaked at 2.6 GHz and moved with the code.** The undamped coupled pair
  (6 nH windings, k = 0.75, Q = 12) peaks sharply, and the PA gate capacitance grows
  from 0.9 to 1.3 fF/um between 0.35 and 0.6 V of gate bias. The gate swing fell from
  2.3 to 1.0 V peak-to-peak as the bias rose, so the output stopped rising with the
  code. A hand calculation also gave 7 dB of loss at the 0.9x MIM corner. Fix: 1.2 kohm
  rppd across each winding (loaded Q near 4), with the driver widened to 120 um to
  win the gain back. The gate swing now stays within 0.1 V over the code range.
- **The cascode held the output near +10 dBm.** With 480 um sg13_hv cascodes and the
  gates at VPA, 40 mA of peak current needs about 1.4 V of gate-source voltage, which
  pulls the sg13_lv drain into triode at the current peak. Fix: 960 um cascodes. The
  extra drain capacitance is absorbed by the combiner's tuning.
- **A wider sg13_lv device gave no more power.** At 240 um the gate capacitance
  detuned the interstage and the gate swing fell by a third. The common-source device
  stays at 160 um.
- **The driver was far too weak at first.** At 30 um and 0.5 V of gate bias it drew
  0.17 mA a side, and the interstage gave less than unity gain. The driver now runs
  from a 1:48 replica at about 0.64 V.

- **The output crept up for 300 ns after every start.** The cascode gates were fed
  from VPA through 10 kohm into 5 pF. When the drive starts, the charge that the
  cascodes' nonlinear gate capacitance takes pulls VCAS down by 40 mV, and it came back
  with a 50 ns time constant, moving the output by 0.4 dB. Fix: 500 ohm, so VCAS
  recovers in a few nanoseconds.
- **VG_PA settled in 33 ns after the full code step.** The 1.35 pF centre-tap capacitor
  was larger than the centre tap needs. At 0.6 pF the full step settles to 1% in 21.5 ns.

## Detectors, comparator and reference

- **The reference current moved 5% per 100 mV of VDDC.** The drain of the
  resistor-side device of the beta multiplier followed VDDC. A cascode on that device,
  biased from a long diode, cut this to about 2% per 100 mV.
- **The detectors settled slowly after an amplitude change.** The gate's DC level moves
  with the RF amplitude and recovered through a 54 kohm gate feed, leaving 4.7% of a
  step after 50 ns. The gate feed is now 4.3 kohm. It takes about 1% of REFIN, so the tap
  units are 29 against 5 (a ratio of 5.80) to centre the balance.
- **The first StrongARM always decided one way.** The NAND latch behind it loaded its
  two outputs unequally, depending on its state. Inverters now sit in front of a NOR
  latch.
- **OUT glitched low at every strobe.** Both latch outputs pass mid-rail together. Each
  inverter's pmos now takes its source from the opposite latch output.
- **The StrongARM alone had 3 mV of offset (one sigma) and kicked 0.5 pF onto the
  detector filters.** A static resistor-loaded preamp (80 um2 input pair, gain 5 to 9,
  about 27 uA) with neutralising capacitors now sits ahead of the latch. It isolates
  the filters and brings the offset to about 1.2 mV (one sigma, 20 fixed-seed samples
  at tt). That is 3.5 mV at three sigma against the 3 mV budget, which stays open for
  the mismatch work.

## Benches

- **A `>` in a `let` expression became an output redirect.** ngspice read
  `let drive = ... (level > 0)` as "write to a file named 0". The benches use `gt`
  and `lt` in `let`.
- **A second transient after `alter` stopped with "timestep too small".** Repeated
  transients from a fresh operating point failed at the start on the core supply
  branch. The code and drive sweeps are now one transient each, with the code counted
  by pulse sources and the drive stepped by a piecewise-linear envelope.

## Calibration logic

- **vlnggen named its output `.so`.** It takes the library name from the first source
  ending in `.v`. The Makefile passes the source through a link named `cavpa_sar.v`.
- **ngspice took the Verilator flags as its own.** The build calls `ngspice -- vlnggen`.
- **A reset that starts low never reached the logic.** d_cosim gives the inputs their
  first values with no edge, so the asynchronous reset never fired. Every flop now
  clears to zero in its reset state (the code is stored as its offset from 10000), and
  Verilator builds with `--x-initial 0`.
- **Two cavpa_cal instances in one deck crash ngspice.** Instances of one d_cosim
  library share its static state. Only one may be placed in a deck. This is noted in
  the subcircuit and is not fixed.

## Measurement

- **`wrs2p` wrote nothing.** It needs a vector `Rbase`, which the `.sp` analysis does
  not make. The sparam deck sets `let Rbase = 50` before each write.
- **wrdata heads node voltages `v(name)`.** The reader takes `v(name)` as `name`.
- **Empty and unordered inputs only warned.** numpy's `loadtxt` warns on a file with a
  header and no rows, and scikit-rf warns on frequencies out of order. Both now fail.
