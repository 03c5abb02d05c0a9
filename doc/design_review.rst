Design review of the plan
=========================

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and who worked concrete cases through it by hand.
Each fault they showed is listed below with the fix that is now in the design
and the test or run that covers it. A second review of the plan added R11 and
R12. The review of the first circuit added R13 to R15, the review of the revised
plan R16 to R20, the review of the coupled cascode gates of the power stage
R21 to R25, and the review of the partly threshold-referenced reference unit and
the new code laws R26 to R31. R32 to R35 are findings of the model and logic work,
each shown by a run before it was fixed or accepted. The review of the drawn core
added R36 to R42, and the review of the plan revised for it R43 to R47. The review
of the power-stage redesign, given only the specification and the changed plan, added
R48 to R54, and R55 and R56 were found by runs during that design. "Run" means
that the covering run was made and its result is in the README (sign-off benches)
or in ``doc/results.md`` (design benches). "Open" means that the fix is not built
yet, with the reason.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Calibrated at -12 dBm drive, the large-signal gain is 23 dB, and class-AB
       expansion of up to 3 dB leaves 19.1 dB of small-signal gain at ff_cold,
       below the 20 dB limit.
     - Blocks gain_ss
     - Calibrate at -16 dBm available (27 dB of large-signal gain) and hold the
       expansion below 1.5 dB at every code with a DAC pedestal of 10 LSB.
     - gain_ss at every corner in ``signoff run`` (run: 26.4 to 28.5 dB). The
       1.5 dB expansion budget was replaced by the 4.3 dB of R19, held by the
       project row expansion (run: at most 0.7 dB, at ss_cold).
   * - R2
     - A SAR that clears a bit when the output is high ends on the last code
       below balance, so the output lies up to one step under the target.
     - Blocks pout_cal
     - The balance is placed half a step above +11.0 dBm (1.148 V on RFOUT),
       and every step must stay at or below 0.3 dB.
     - Logic testbench with the balance placed mid-step at every code,
       ``make -C rtl test`` (run, 138 checks pass). pout_cal at every corner
       (run: 11.00 to 11.15 dBm). The largest step is 0.39 dB, held by the
       project row code_step_max (run).
   * - R3
     - A linear DAC from a fixed current gives 0.7 to 1.4 dB steps at the
       bottom codes where ff_cold lands, and a range short of the 9.6 dB that
       temperature alone needs.
     - Blocks pout_cal and model_agreement
     - The driver and the DAC are biased from the reference unit, 60% constant-gm
       and 40% threshold-referenced (R27), the PA copy sits on a fixed pedestal, and the model takes gain against code.
     - startup at every corner (run, at most 0.02 us after VDDC reaches 90%). codesweep at every
       corner in ``signoff run`` (run, see R14). model_agreement at every corner
       (run: see README).
   * - R4
     - One 5 ns pole leaves 7 to 9 mV of carrier on each detector output, and
       since 2.44 GHz / 20 MHz is exactly 122 the strobe sees the same 19 mV
       difference every time.
     - Costs the calibration budget
     - A pole of at least 1 ns at each detector drain ahead of the 5 ns
       filter, and a budget of 0.5 mV of carrier at the comparator inputs.
     - Detector-pair bench, ``make detpair`` (run: 0.15 to 0.37 mV of carrier
       difference at tt, ss_hot and ff_cold). pout_cal (run).
   * - R5
     - The tap ratio holds each detector gate's own capacitance, so the MIM
       corner moves the balance by 0.5 dB, and a 0.42 pF replica tap loses
       0.4 dB of the reference in its 50 ohm source.
     - Costs margin
     - Equal total capacitance on both gates so that only the unit count of the
       series capacitors sets the ratio, and at most 0.15 pF on REFIN.
     - Detector-pair bench at tt, ss_hot and ff_cold (run: balance within
       0.023 dB of 1.148 V, at most 70 fF on REFIN). The drawn pair's own
       configuration holds its balance within 0.1 dB (run: +0.05 dB).
   * - R6
     - A resistor feeding the PA gates behind a coupling capacitor loads the
       driver tank, so 5 ns of settling costs about 4 dB of driver gain.
     - Costs margin
     - The driver is loaded by an interstage transformer whose secondary
       centre tap carries VG_PA with no series resistor.
     - Code-step transient on the bias and interstage, the project row
       bias_settle (run: 21 to 30 ns over the four corners). pa_cal (run).
   * - R7
     - The power-stage DC budget of 45 mW sat below the 51 mW that ideal class B
       needs for +11 dBm behind 1.3 dB of combiner loss.
     - Costs margin
     - The stage is budgeted at 62 mW and the total at 72 mW. The stretch PAE
       of 20% at typical is expected to stay unmet.
     - pae, pdc_tt and pae_tt in ``signoff run`` (run: pae 14.0 to 17.0%,
       88.1 mW at tt, so pae_tt is missed at 14.8% as expected).
   * - R8
     - RSTN released exactly on a clock edge lets the phase flop and the bit
       pointer leave reset a cycle apart.
     - Costs margin
     - Two-flop reset synchronizer with asynchronous assert and synchronous
       release, RSTN released away from clock edges in the benches, and every
       window placed after DONE.
     - Logic testbench releasing reset at 11 phases of the clock, ``make -C
       rtl test`` (run, 61 checks pass). pa_cal (run). RSTN constrained in the
       flow, whose rows flow_slack_slow and flow_slack_fast are met (run: see README).
   * - R9
     - Twenty-four model runs with 12-level drive sweeps, plus repeated closed
       loops, came to 160 to 200 CPU-minutes.
     - Costs the 30-minute aim
     - signoff runs on all 8 cores, each bench has a CPU budget, and the model
       takes compression from one ramped transient at no more than 5 codes.
     - CI time and each bench's CPU time in the README, from a clean-clone CI
       run (run). See R42 and R47 for what brought the sign-off back within
       200 CPU-minutes.
   * - R10
     - With k = 0.75 from each primary to the secondary, the combiner's
       coupling matrix is positive semi-definite only if the primaries couple
       with k of at least 0.125.
     - Costs every RF row
     - The primaries couple with k = 0.5.
     - Unit test of every transformer's inductance matrix, ``pytest`` (run:
       the combiner's least eigenvalue is 0.21 nH). sparam (run: K at least
       1.54 at every corner).
   * - R11
     - The bias range must cover 6 dB of corner spread plus 2 dB at each end
       with steps of at most 0.3 dB. A 31-code linear DAC on a 10 LSB pedestal
       gives about 6 dB in gm, and a steeper law makes the first step too large
       for the model to agree.
     - Blocks pout_cal at the corners
     - The code now sets the driver's current as well (R14), which moves the
       output by 6.8 to 9.3 dB over the codes at the calibration drive.
     - codesweep at every corner in ``signoff run`` (run). pout_cal at every
       corner (run: met).
   * - R12
     - RSTN released before the reference has started leaves the output far
       below balance, so every bit is kept and code 31 is held, about 2 dB high,
       until the next reset.
     - Costs pout_cal in the field
     - RSTN must stay low for 20 us after VPA and VDDC are valid with both tones
       present. The start-up bench also times VG_PA.
     - startup prints the settling of VG_PA, held to 20 us by a row of the
       project's own configuration (run: at most 0.02 us after VDDC reaches
       90%). pa_cal releases RSTN at 495 ns, after every bias node has settled
       (a scratch deck of the reference and bias block, not kept).
   * - R13
     - With the drive swept to 0 dBm at the code that each loop chose, the
       output of the first circuit stops at +9.3 dBm at ss_hot. Each drain swings
       0.48 V and the sg13_lv drain sits at 0.09 V at the current peak.
     - Blocks pout_cal, pae and op1db
     - The power stage is sized on its load line at ss_hot. Schematic runs of the
       stage alone showed that the sg13_hv cascode with its gate at VPA limits it,
       and that a wider cascode only adds charge on its source node. Each cascode
       gate now follows its own side's drive through a 3.0 pF MIM, the sg13_lv
       device is 720 um, and the combiner presents about 150 ohm to each unit.
     - psat_slow at ss_hot and ss_cold in ``signoff run``, from the drive sweep
       that pa_cal makes after calibration (run: 14.70 dBm at ss_hot and 16.30 dBm at ss_cold, after the sg13_lv device was widened to 720 um and the coupling MIMs to 3.0 pF; three recorded attempts are in ``doc/results.md``).
   * - R14
     - At code 10000 the output spreads from +3.6 to +14.6 dBm over the corners,
       the code moves it by only 2.3 to 3.8 dB, and the tanks peak below
       2.44 GHz at the slow corners.
     - Blocks pout_cal at three corners
     - The code sets the driver's class-A current with a law of 1.4x for every
       eight codes as well as the PA gate bias, the driver's bias comes from a
       replica of its own device fed by the reference unit (R27), and the
       interstage and balun are retuned for the new stages.
     - codesweep at every corner in ``signoff run``, with its range, largest
       step and monotonicity as rows of the project's configuration
       (run: the loops land on codes 8 to 29, code 0 gives +3.5 to +9.0 dBm and code 31 +11.4 to +15.8 dBm; the top misses 13.2 dBm at ss_hot and is listed as out of reach with four recorded attempts, and the largest step is 0.39 dB).
   * - R15
     - At ff_cold and code 0 the first circuit expands by 9.7 dB and gives
       19.2 dB of small-signal gain.
     - Blocks gain_ss at ff_cold
     - The driver carries most of the gain control, and the PA keeps a fixed
       pedestal of 1.725 mA at tt in its replica.
     - gain_ss and the project rows gain_ss_margin and expansion at every corner
       (run: gain_ss 26.4 to 28.5 dB, expansion -1.4 to +0.7 dB).
   * - R16
     - The swing budget of the revised plan could not give its Psat budget.
     - Blocks op1db
     - One load line. The coupled cascode gates move it to about 150 ohm per
       unit.
     - psat_slow (run: 14.70 dBm at ss_hot, 16.30 dBm at ss_cold).
   * - R17
     - The driver's 120 um sg13_hv cascode cannot pass the top-code peaks at
       ss_hot.
     - Blocks pout_cal at ss_hot
     - The driver is 240 um of sg13_lv under 720 um of sg13_hv.
     - codesweep at ss_hot rises to code 31 (run: the output rises to +11.42 dBm at code 31). The driver's sg13_lv drain was read at 0.17 V or above in pa_cal at ss_hot before the power stage was enlarged, and has not been read again since.
   * - R18
     - One shaped law in both replicas either leaves ff_cold near class C or
       breaks the DC budget at ss_hot.
     - Blocks gain_ss or pae
     - The driver's replica takes the shaped law and the PA's replica a
       fixed pedestal, with a slope over the top eight codes.
     - gain_ss and pae at every corner (run: gain_ss at least 26.4 dB, pae 14.0 to 17.0%, 91.6 mW at ss_hot and 88.1 mW at ff_cold at the calibrated output, over the plan's 85 mW).
   * - R19
     - A landing at +10.35 dBm with 4.9 dB of expansion leaves 21.45 dB of
       small-signal gain.
     - Costs margin
     - Expansion at most 4.3 dB at the landing code.
     - The project row expansion, from pa_cal at every corner (run: gain_ss 26.4 to 28.5 dB, expansion -1.4 to +0.7 dB).
   * - R20
     - A step down to the bottom code at ff_cold leaves 2.5% of the step at the
       strobe.
     - Minor
     - The settle bench steps the code up and down, and the PA replica is 24
       fingers.
     - The project row bias_settle at every corner (run: 21 to 30 ns; the planted fault bias_replica_resistor is caught by this row).
   * - R21
     - The coupled cascode gates make each PA gate a lossy load of 2.1 to
       2.9 pF in parallel with 63 to 79 ohm per unit, not the 1.2 to 1.4 pF
       that the changed plan assumed, so an interstage tuned to the plan
       peaks near 1.76 GHz.
     - Blocks pout_cal, gain_ss and op1db if tuned as written
     - The interstage secondary is 1.2 nH differential and the balun was
       retuned, both against the whole RF path at the four corners.
     - codesweep and pa_cal at every corner (run: the loops land on codes 8 to 29, code 0 gives +3.5 to +9.0 dBm and code 31 +11.4 to +15.8 dBm; the top misses 13.2 dBm at ss_hot and is listed as out of reach with four recorded attempts, and the largest step is 0.39 dB).
   * - R22
     - The driver must now deliver 2.3 mW into the PA gates at the calibrated
       output and 7.4 mW at Psat, so the DC budget of 85 mW can break at
       ss_hot.
     - Costs margin
     - The driver is sized for the gates and the DC power is read at every
       corner.
     - pae at every corner and pdc_tt (run: gain_ss at least 26.4 dB, pae 14.0 to 17.0%, 91.6 mW at ss_hot and 88.1 mW at ff_cold at the calibrated output, over the plan's 85 mW).
   * - R23
     - A one-finger PA replica settles in 185 ns down and 125 ns up against the
       four 480 um gates.
     - Costs margin
     - A 36-finger replica of the PA device's 3.75 um fingers, and DC feeds of
       VCAS and the cascode gates low enough in resistance that their recovery
       after a code step does not hold VG_PA.
     - bias_settle (run: 21 to 30 ns; the planted fault bias_replica_resistor is caught by this row).
   * - R24
     - Psat minus 2 dB does not give P1dB: at ss_hot P1dB comes 4.8 dB below
       Psat at the change's own bias.
     - Blocks op1db at the slow corners
     - P1dB is read directly from the drive sweep after calibration.
     - pa_cal prints op1db_dbm at every corner (run: see README). The model's
       op1db row at every corner (run: met at tt, ss_cold and ff_cold; missed at
       ss_hot, where the loop lands in compression, R35 and R37).
   * - R25
     - Wiring next to the drain straps adds 0.16 pF per side to the gate load.
     - Minor
     - The cascode-gate nets are kept away from the drain straps in the layout.
     - The extracted cavpa_pa in the whole circuit (run: Rollett K at least 1.54 at the four corners with the extracted core, and at least 4.73 at the crossings).
   * - R26
     - The threshold loop, taken as a source follower, leaves 0.24 V for its
       2.5 uA source at ss_cold and 1.08 V, so its share reads about 10% low
       there and moves with VDDC.
     - Costs margin
     - None. The loop as built is not a follower: the RF-length device is common
       source and a pmos mirror puts its Vgs across the 44 kohm rppd, with about
       0.4 V across every source. The unit moves 2.3% between 1.08 and 1.32 V at
       ss_cold, against 5.5% for the constant-gm core alone.
     - startup at ss_cold at 1.08 and 1.32 V of core supply (run: 7.76 and
       7.94 uA; the constant-gm core alone gave 5.61 and 5.92 uA). The 1.32 V
       runs were made with ``signoff sim ... startup --corner ss_cold --at
       vcore=1.32`` and are not kept in ``runs/``.
   * - R27
     - An ideal constant-gm core gives 0.78x at ss_cold, not 0.56x, so the
       spread would be mended at the wrong cause if the cascoded core were
       starved at 1.08 V.
     - Blocks uncal_spread if true
     - None. The core in the kit's models with the wcs rppd corner gives 5.61 uA
       at ss_cold against 10.0 uA at tt, and 5.92 uA at 1.32 V, so it is not
       starved. The mixed unit is 7.76 uA at ss_cold (0.78x).
     - startup at ss_cold (run, as R26) and the code sweep at four corners (run:
       the output at code 10000 spreads over 4.9 dB).
   * - R28
     - The gentler driver law takes the top-code driver current from 518 to
       302 uA, so code 31 at ss_hot falls below the +11.2 dBm balance.
     - Costs margin
     - The driver DAC's reference is 87 fingers instead of 100, which raises every
       driver current 1.15x. The top at ss_hot stays under the 13.2 dBm of
       code_range_top, which is listed with its recorded attempts.
     - codesweep at four corners (run: code 31 gives 10.99 dBm at ss_hot before the
       fix and 11.42 dBm after it, with code 0 at ff_cold at 8.95 dBm).
   * - R29
     - The pedestal raises the PA's quiescent current at the codes where ss_hot
       lands, so the DC power there stays over 85 mW.
     - Costs margin
     - None beyond the law. The DC power at the calibrated output is read at
       every corner.
     - pa_cal at every corner (run: 91.6 mW at ss_hot, code 29, and 88.1 mW at
       ff_cold, over 85 mW; 88.1 mW at tt against the locked 100 mW).
   * - R30
     - The new loop's node must slew 0.84 V from 1.23 uA, adding 0.2 us to a
       start-up that had 40 ns of margin at ss_cold.
     - Blocks pa_cal at ss_cold if true
     - None. The reference now settles within 20 ns of VDDC reaching 90% at every
       corner, since the threshold share starts with the supply.
     - startup at four corners (run: at most 0.02 us after VDDC's 90% point).
   * - R31
     - The step into code 25 (driver and PA slope together) comes out at 0.47 dB at
       ss_cold, and one 1u/1u finger group per segment gives the segment edges
       1.3 to 1.6% of sigma against steps of 3.2 to 3.7%.
     - Costs margin
     - The segment fingers are 2u/2u (the same current density, half the sigma).
       The step into code 25 is the largest at tt, ss_hot and ss_cold.
     - codesweep at four corners (run: largest step 0.394 dB at ss_cold, into
       code 25). A mismatch run of the code sweep is not run: it is not in CI,
       and no make target repeats it yet, so this finding's mismatch half stays
       open.
   * - R32
     - Each comparator strobe kicks DETM and DETR by about 60 mV in common mode,
       and with RFOUT stepped alone the two detectors recover at different rates,
       so square-law fits made that way are 2 to 5 mV off, about 0.1 dB of balance.
     - Costs margin
     - The model's detector deck steps RFOUT and REFIN together and reads both
       outputs in the same window before the strobe, so the residuals cancel.
     - model at four corners and agree at four corners (run: see README).
   * - R33
     - Between tabulated codes the model weights by VG_DRV, but at ss_hot the PA
       slope's step from code 27 to 28 is 0.76 mV against about 3.7 mV for its
       neighbours, so the model's law differs from the transistors' near code 28.
     - Costs margin
     - None. The model lands one code above the transistors there (30 against 29),
       and the agreement stays within the row.
     - agree at ss_hot (run: see README).
   * - R34
     - A comparator whose preamp loads differ by a quarter trips near 10 mV, beyond
       the 10 mV span of the offset bench, which then gave no figure and could not
       show the fault.
     - Blocks the planted circuit fault
     - The offset bench searches 40 mV either side. The planted fault
       cmp_load_length is caught by cmp_offset, and it moves the model's landing
       at tt from code 17 (11.17 dBm) to code 18 (11.41 dBm).
     - cmp_offset with the fault at 20 samples (run: caught in CI); model at tt on a
       patched copy (run: ``runs/model_fault.cmp_load_length.tt.txt``).
   * - R35
     - At ss_hot the loop lands with the power stage in compression, so the output
       1 dB compression point at the calibrated code is 10.1 dBm on the model and
       9.8 dBm in pa_cal's drive sweep, under the specification's 12 dBm.
     - Blocks op1db at ss_hot
     - None yet. The cause is the one behind code_range_top at ss_hot, which four
       recorded attempts show out of reach. op1db is listed as missed with no
       recorded attempt.
     - model and pa_cal at ss_hot (run: see README).
   * - R36
     - The sign-off simulates the core with each device's 192 fingers merged into
       one ``ng=192`` instance, which carries sg13_hv's 35 ohm gate resistance once
       and a fraction of sg13_lv's fringe capacitance. On Magic's finger-by-finger
       netlist of the same layout the least Rollett K is -7.4 at tt, -9.8 at
       ss_cold and -0.52 at ff_cold, with abs(S22) up to 1.57 near 2.2 to 2.4 GHz.
     - Blocks stability_k
     - The power stage is written with its finger width, ``ng=1`` and ``m``
       fingers in the schematic, and the extraction keeps each device that way.
       Its cascode gates sit on one net, VCP, decoupled in the core, and MIMs from
       each drain to the other side's cascode source cancel the stripes' coupling
       (R55). The combiner's centre taps damp the common mode (R56).
     - stability_k, stability_delta and stability_k_margin at every corner,
       crossing_stability_k_margin at the crossings, the kick rows (run: see
       README), and sparam on Magic's own finger-by-finger netlist beside the
       signed-off view at tt and ff_cold (run: ``runs/fingers/``).
   * - R37
     - At ss_hot, code 29, the sg13_lv drain of the power stage falls from 0.37 V
       at rest to 0.12 V at the current peak under a cascode gate at VPA, so the
       stage compresses near +10 dBm and the loop lands in compression.
     - Blocks op1db at ss_hot
     - The sg13_hv cascode is three times as wide (2880 um, 15 um fingers) and its
       gate sits on VCP, set by an sg13_hv replica at the density of the top code's
       peak (R44, R48).
     - op1db on the model, p1db_transistors from pa_cal's drive sweep, and
       pa_lv_headroom at ss_hot (run: see README).
   * - R38
     - The interstage transformer's whole windings couple 4 x 0.65 / 3 = 0.867, not
       0.75, so the RF figures rest on less leakage inductance than the plan allows.
     - Costs margin
     - Cross terms of 0.5625, and the interstage retuned with the new gate load.
     - ``tests/test_coupling.py`` computes the whole-winding coupling of the
       balun, the interstage and the combiner from their netlists and fails
       outside 0.75 plus or minus 0.01 (0.5 between the combiner's primaries)
       (run: every CI).
   * - R39
     - Both closed loops end on the last code below the same balance, so
       model_agreement passes whatever the model's gain table says, while op1db
       rests on that table alone, whose 5 ns levels were not checked for settling.
       At tt and code 17 the model's P1dB was 14.54 dBm against pa_cal's 14.14 dBm.
     - op1db unverified
     - The agreement bench also forces the model to the transistors' code and
       compares the output at the calibration drive and P1dB there with a short
       drive sweep on the transistors in the same run. Each level of the model's
       RF table is checked for drift, and a level that has not settled fails the
       run.
     - The project rows model_fixed_code_pout and model_fixed_code_op1db at every
       corner (run: see README).
   * - R40
     - Code 31 at ss_hot gives 11.42 dBm, 0.22 dB above the balance, against about
       1 dB of gain spread from mismatch at a fixed code.
     - Blocks pout_cal with mismatch at ss_hot
     - The range fix of R37, with the driver's gain re-centred (R51).
     - code_range_top at every corner (run: see README) and the model's mismatch
       run at ss_hot (run: ``runs/model_mismatch.ss_hot.txt``).
   * - R41
     - The start-up transient ended at 20 us and read VG_PA's final value as the
       mean of its last 2 us, so the 20 us row could not fail.
     - A row that can't fail
     - The start-up bench runs to 40 us and takes the final values of the
       reference current and VG_PA from a window after the limit, with a drift
       check against an earlier window.
     - startup and startup_vg_pa at every corner (run: see README), and a recorded
       attempt with a deliberately slowed VG_PA that fails startup_vg_pa (run:
       ``runs/attempts/``).
   * - R42
     - pa_cal took 24 to 27 CPU-minutes a corner (the first circuit about 9), and
       CI took about 70 minutes with pa_cal's limit raised to 75 minutes.
     - Costs margin
     - Profiled: ngspice lowered trtol to 1 beside the XSPICE bridges, and the
       carrier's truncation error then held the step near 4.4 ps with a quarter of
       the steps rejected. pa_cal keeps trtol at 7 and integrates with trap at its
       8 ps limit, with KLU (``doc/design_notes.md``, Benches).
     - pa_cal at four corners before and after (run: 24 to 27 CPU-minutes before,
       about 9 after, ``runs/pa_cal_speed.txt``), and the README's run-time table
       from a clean-clone CI run (run).
   * - R43
     - With the cascode gate on a solid AC ground only the sg13_lv gate-drain
       capacitance times its drain's small swing remains, about 0.04 pF, so
       neutralising MIMs matched to the whole capacitance overcompensate by 0.26 to
       0.36 pF.
     - Blocks stability_k
     - The drain-to-opposite-gate MIMs are removed. What the grounded cascode
       leaves is the coupling of its own drain and source stripes (R55), and the
       neutralisation cancels that, sized for the least abs(S12) at 2.44 GHz on
       the extracted core.
     - sparam at every corner and crossing on the extracted core (run: see
       README).
   * - R44
     - A fixed lift of the cascode gate must lie between about 0.16 V (0.2 V on
       the sg13_lv drain at ss_hot) and 0.21 V (1.2 V peak on the sg13_lv drain at
       ff_cold and 1.6 V), and VCAS is shared with the driver and tied to VPA.
     - Blocks vds_lv_peak or op1db at ss_hot
     - The PA cascode gate is on its own net, VCP, from an sg13_hv replica over
       0.25 V, so it follows the corner (about 1.32 V at ss_hot, 1.25 V at tt and
       1.13 V at ff_cold). The driver keeps VCAS.
     - vds_lv_peak at every corner and pa_lv_headroom at ss_hot (run: see README).
   * - R45
     - At the lowest landing (+10.35 dBm) 95 mW of DC power gives 11.4% PAE.
     - Blocks pae
     - At most 90 mW at every corner, as the project row pdc.
     - pae and pdc at every corner (run: see README).
   * - R46
     - A kick figure read from raw drains with the kick's own spike in its first
       window can pass a 2.3 GHz mode that grows threefold by 30 ns.
     - A row that can pass wrongly
     - The kick bench forms the differential, common and odd modes from the four
       drains, removes the slow settling, and compares 40 to 50 ns with 2 to 12 ns
       and 22 to 32 ns. A mode is judged where a kick excites it, and growth is
       judged down to 100 times the floor of an unkicked run in the same run
       (``doc/design_notes.md``, Benches).
     - kick_decay and kick_growth at every corner (run: see README).
   * - R47
     - Benches share no results, so the agreement bench keeps its own loop and
       gains a drive sweep, and the model's table levels grow from 5 ns to about
       16 to 20 ns. An estimate gave about 220 CPU-minutes for the sign-off.
     - Costs margin
     - The agreement bench's loop starts from the settled bias and releases RSTN
       early, its drive sweep is short, and pa_cal takes about a third of its
       former CPU time (R42).
     - The README's run-time table from a clean-clone CI run (run: see README).
   * - R48
     - With a 1920 um cascode the replica asks for VCP above VPA at ss_hot, and a
       1:1 sg13_hv_pmos mirror of 8 to 128 fingers of 10 um gives only 1.27 to
       1.32 V (VPA less 80 to 133 mV). The sg13_lv drain then sits at 0.11 to
       0.15 V at a 46 mA peak, against the 0.2 V budget (reviewer's device
       simulation).
     - Blocks pa_lv_headroom at ss_hot
     - The cascode is 2880 um (192 fingers of 15 um). The replica is one 5 um
       finger at 80 uA, the density of the 46 mA peak of the top code at ss_hot,
       over 3.2 kohm (0.25 V), fed by a 1:1 mirror of 160 um sg13_hv_pmos devices,
       which gives 1.32 V at ss_hot. Its source sits at the sg13_lv drain target,
       so the replica copies the body effect.
     - pa_lv_headroom at ss_hot (run: see README).
   * - R49
     - At +11 dBm into the plan's 95 ohm a unit needs about 27 to 32 mA of peak
       current, not 46 mA, and at 46 mA in class AB the power stage alone would
       take about 101 mW at ss_hot, over 90 mW.
     - Blocks pdc at ss_hot
     - 46 mA is what the sg13_lv device would draw in saturation at the top code
       at ss_hot, so the replica is sized for the top of the code range, where
       the cascode must not limit. The calibrated code draws the current of its
       own output, and the DC power is a row at every corner.
     - pdc and pae at every corner (run: see README).
   * - R50
     - Each cascode gate shows 4 to 7 ohm of negative resistance with the lv
       gate and the drain on AC ground, and the four gates in parallel load VCP
       with 6.75 pF and -1.2 ohm in common mode. The reviewer proposed 10 to
       15 ohm of rppd in each gate.
     - Costs margin
     - Not adopted: 12 ohm in each gate lets the gate follow its source, which
       brought Rollett K from 9.0 to 0.90 at tt and the top code at ss_hot from
       14.3 to 9.8 dBm (schematic, scratch runs). The gates are strapped to VCP on
       Metal3 (1.6 ohm from the far end of a gate bar, extraction) beside their
       own 3 pF MIMs, and the common mode is damped in the combiner (R56).
     - sparam at every corner and crossing and the kick rows (run: see README).
   * - R51
     - 31 steps of at most 0.45 dB span at most 13.95 dB, and the ends (code 0 at
       ff_cold at most +9.2 dBm, code 31 at ss_hot at least +13.2 dBm) need that
       span less the corner spread to exceed 4 dB.
     - Costs margin
     - The driver's gain is set by the 97-finger segment diode, so code 0 at
       ff_cold and code 31 at ss_hot sit about as far inside their bounds, and the
       PA's slope over the top eight codes is a third of its former size, so the
       steps there stay under 0.45 dB with the cascode's new headroom.
     - code_range_top, code_range_bottom, code_step_max and code_step_min at
       every corner (run: see README).
   * - R52
     - The 0.5625 cross-term rule gives a whole-winding coupling of 0.75 only for
       halves coupled 0.5.
     - Minor
     - The project's windings have halves coupled 0.5, and the coupling test
       computes the whole windings from the netlists.
     - ``tests/test_coupling.py`` (run: every CI).
   * - R53
     - The wider cascode doubles or triples each drain's capacitance, which could
       leave the combiner's tuning MIMs with nothing to remove.
     - Minor
     - The combiner's tuning MIMs are removed and its primaries are 0.8 nH a
       half, with the drains' capacitance from the extracted core.
     - pout_cal, psat_slow and the code sweep at every corner (run: see README).
   * - R54
     - VCP takes about 0.2 us to settle after start-up, and a change in RF level
       moves it through about 1.4 kohm and 25 pF (about 37 ns).
     - Minor
     - No change. VCP does not depend on the code, RSTN rises 495 ns into
       pa_cal's run, and the comparison then sees the same RF level at every
       trial code. VCP's settling is not a row of its own.
     - pout_cal at every corner (run: see README).
   * - R55
     - On the extracted core the drain and source stripes of each 15 um-finger
       cascode couple 0.50 pF, and with the gate on an AC ground that makes a
       divider that shows negative conductance at the drain: Rollett K of -52 at
       tt, and in the kick run the odd mode oscillating at 3.5 V RMS.
     - Blocks stability_k
     - A MIM from each drain to the other side's cascode source of the same unit
       cancels the coupling in the differential and odd modes. 0.5 pF gave the
       least abs(S12) at 2.44 GHz (-80 dB against -72 dB at 0.3 pF) and K of 21 at
       tt on the extracted core with ideal capacitors (scratch runs).
     - sparam at every corner and crossing and the kick rows (run: see README).
   * - R56
     - The cross MIMs double the common-mode coupling from drain to cascode
       source, and the common mode then rang up near 5 GHz to 0.14 V RMS in the
       kick run at tt with the centre taps on VPA.
     - Blocks kick_decay
     - Each combiner primary's centre tap reaches VPA through 0.5 nH beside
       10 ohm, which only the common mode sees. The ringing then decays to the
       floor (scratch runs at tt with 0.3 to 1 nH and 5 to 20 ohm).
     - kick_decay and kick_growth at every corner (run: see README).
   * - R57
     - A change of RF level moves the charge on the cascode gates, and VCP recovers
       through the replica (about 1.7 kohm) and its 30 pF in about 50 ns. The
       model's RF table levels (16 ns) and the agreement loop's sweep levels (14 ns)
       then read 0.053 to 0.066 dB of drift over their last 5 ns at ss_cold and
       ff_cold, against the tables' 0.05 dB check (CI of commit b828676).
     - Blocks op1db and model_agreement at ss_cold and ff_cold
     - Open. Twice the replica current with 29 pF more on VCP cleared the table at
       ss_cold (op1db 16.77 dBm), but left VCP 2% short of its final value when
       RSTN rises in pa_cal, and the sweep at ff_cold then read its -40 dBm level
       moving by 6.4 dB (scratch runs). A VCP that recovers within a few ns needs a
       buffer with headroom above VCP, which VPA does not give at ss_hot.
     - The rows stand in ``signoff/pending`` with their reason (run: see README).
   * - R58
     - At ff, 85 C and both supplies high, the comparator's preamp pair sits in
       triode and the loop lands at 13.5 dBm.
     - Blocks pout_cal
     - The tail's reference resistor is rppd, like the loads.
     - crossing_pout_cal and crossing_calibration_error (run: see README).
   * - R59
     - At ff, 85 C and both supplies high the stage draws 44 mA quiescent, and the
       calibrated output's PAE is 11.78%.
     - Blocks crossing_pae_cal
     - Open. Four threshold-referenced pedestals were tried, and each reaching 12%
       broke a held row.
     - crossing_pae_cal, listed (run: see README).
