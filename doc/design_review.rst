Design review of the plan
=========================

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and who worked concrete cases through it by hand.
Each fault they showed is listed below with the fix that is now in the design
and the test or run that covers it. A second review of the plan added R11 and
R12. The review of the first circuit added R13 to R15, the review of the revised
plan R16 to R20, and the review of the coupled cascode gates of the power stage
R21 to R25. "Run" means that the covering run was made and its result is in the README
(sign-off benches) or in ``doc/results.md`` (design benches). "To come" means that
the covering test is not built or not yet run.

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
     - gain_ss at every corner in ``signoff run`` (run: 24.7 to 28.1 dB). The
       1.5 dB expansion budget was replaced by the 4.3 dB of R19, held by the
       project row expansion (run: at most 2.3 dB at ss_cold).
   * - R2
     - A SAR that clears a bit when the output is high ends on the last code
       below balance, so the output lies up to one step under the target.
     - Blocks pout_cal
     - The balance is placed half a step above +11.0 dBm (1.148 V on RFOUT),
       and every step must stay at or below 0.3 dB.
     - Logic testbench with the balance placed mid-step at every code,
       ``make -C rtl test`` (run, 138 checks pass). pout_cal at every corner
       (run: 10.39 to 11.16 dBm). The steps reach 0.8 to 1.3 dB at the bottom
       of each corner's range and at code 16, so the project row code_step_max
       is missed and listed.
   * - R3
     - A linear DAC from a fixed current gives 0.7 to 1.4 dB steps at the
       bottom codes where ff_cold lands, and a range short of the 9.6 dB that
       temperature alone needs.
     - Blocks pout_cal and model_agreement
     - The driver and the DAC are biased from a constant-gm reference, the DAC
       sits on a 10 LSB pedestal, and the model takes gain against code.
     - startup at every corner (run, at most 0.65 us). codesweep at every
       corner in ``signoff run`` (run, see R14). model_agreement (to come).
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
       bias_settle (run: 24 to 37 ns over the four corners). pa_cal (run).
   * - R7
     - The power-stage DC budget of 45 mW sat below the 51 mW that ideal class B
       needs for +11 dBm behind 1.3 dB of combiner loss.
     - Costs margin
     - The stage is budgeted at 62 mW and the total at 72 mW. The stretch PAE
       of 20% at typical is expected to stay unmet.
     - pae, pdc_tt and pae_tt in ``signoff run`` (run: pae 13.9 to 17.2%,
       78.4 mW at tt, so pae_tt is missed at 13.9% as expected).
   * - R8
     - RSTN released exactly on a clock edge lets the phase flop and the bit
       pointer leave reset a cycle apart.
     - Costs margin
     - Two-flop reset synchronizer with asynchronous assert and synchronous
       release, RSTN released away from clock edges in the benches, and every
       window placed after DONE.
     - Logic testbench releasing reset at 11 phases of the clock, ``make -C
       rtl test`` (run, 61 checks pass). pa_cal (run). RSTN constrained in the
       flow (to come).
   * - R9
     - Twenty-four model runs with 12-level drive sweeps, plus repeated closed
       loops, came to 160 to 200 CPU-minutes.
     - Costs the 30-minute aim
     - signoff runs on all 8 cores, each bench has a CPU budget, and the model
       takes compression from one ramped transient at no more than 5 codes.
     - CI time and each bench's CPU time in the README (run for the benches
       that exist: pa_cal takes 28 to 32 CPU-minutes against its 6; the model
       and agree benches to come).
   * - R10
     - With k = 0.75 from each primary to the secondary, the combiner's
       coupling matrix is positive semi-definite only if the primaries couple
       with k of at least 0.125.
     - Costs every RF row
     - The primaries couple with k = 0.5.
     - Unit test of every transformer's inductance matrix, ``pytest`` (run:
       the combiner's least eigenvalue is 0.21 nH). sparam (run: K at least
       1.26 at every corner).
   * - R11
     - The bias range must cover 6 dB of corner spread plus 2 dB at each end
       with steps of at most 0.3 dB. A 31-code linear DAC on a 10 LSB pedestal
       gives about 6 dB in gm, and a steeper law makes the first step too large
       for the model to agree.
     - Blocks pout_cal at the corners
     - The code now sets the driver's current as well (R14), which moves the
       output by 13.7 to 23.4 dB over the codes.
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
       project's own configuration (run: at most 0.86 us). pa_cal releases
       RSTN after VG_PA has settled at every corner (run).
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
       that pa_cal makes after calibration (run: 14.62 dBm at ss_hot and 16.21 dBm at ss_cold, after the sg13_lv device was widened to 720 um and the coupling MIMs to 3.0 pF; three recorded attempts are in ``doc/results.md``).
   * - R14
     - At code 10000 the output spreads from +3.6 to +14.6 dBm over the corners,
       the code moves it by only 2.3 to 3.8 dB, and the tanks peak below
       2.44 GHz at the slow corners.
     - Blocks pout_cal at three corners
     - The code sets the driver's class-A current with a law of 1.5x for every
       eight codes as well as the PA gate bias, the driver's bias comes from a
       replica of its own device fed by the constant-gm reference, and the
       interstage and balun are retuned for the new stages.
     - codesweep at every corner in ``signoff run``, with its range, largest
       step and monotonicity as rows of the project's configuration
       (run: the loops land on codes 12 to 26, code 0 gives -8.1 to +4.0 dBm and code 31 +11.8 to +16.6 dBm; the top misses 13.2 dBm at ss_hot and ss_cold and the steps reach 0.8 to 1.3 dB, both listed as pending).
   * - R15
     - At ff_cold and code 0 the first circuit expands by 9.7 dB and gives
       19.2 dB of small-signal gain.
     - Blocks gain_ss at ff_cold
     - The driver carries most of the gain control, and the PA keeps a pedestal
       of 12 LSB.
     - gain_ss and the project rows gain_ss_margin and expansion at every corner
       (run: gain_ss 24.7 to 28.1 dB, expansion -1.0 to +2.3 dB).
   * - R16
     - The swing budget of the revised plan could not give its Psat budget.
     - Blocks op1db
     - One load line. The coupled cascode gates move it to about 150 ohm per
       unit.
     - psat_slow (run: 14.62 dBm at ss_hot, 16.21 dBm at ss_cold).
   * - R17
     - The driver's 120 um sg13_hv cascode cannot pass the top-code peaks at
       ss_hot.
     - Blocks pout_cal at ss_hot
     - The driver is 240 um of sg13_lv under 720 um of sg13_hv.
     - codesweep at ss_hot rises to code 31 (run: the output rises to +11.81 dBm at code 31). The driver's sg13_lv drain was read at 0.17 V or above in pa_cal at ss_hot before the power stage was enlarged, and has not been read again since.
   * - R18
     - One shaped law in both replicas either leaves ff_cold near class C or
       breaks the DC budget at ss_hot.
     - Blocks gain_ss or pae
     - The driver's replica takes the shaped law and the PA's replica a
       pedestal of 12 LSB and a linear slope.
     - gain_ss and pae at every corner (run: gain_ss at least 24.7 dB, pae 13.9 to 17.2%, 90.4 mW at the calibrated output at ss_hot, over the plan's 85 mW).
   * - R19
     - A landing at +10.35 dBm with 4.9 dB of expansion leaves 21.45 dB of
       small-signal gain.
     - Costs margin
     - Expansion at most 4.3 dB at the landing code.
     - The project row expansion, from pa_cal at every corner (run: gain_ss 24.7 to 28.1 dB, expansion -1.0 to +2.3 dB).
   * - R20
     - A step down to the bottom code at ff_cold leaves 2.5% of the step at the
       strobe.
     - Minor
     - The settle bench steps the code up and down, and the PA replica is 24
       fingers.
     - The project row bias_settle at every corner (run: 24 to 37 ns; the planted fault bias_replica_resistor is caught by this row).
   * - R21
     - The coupled cascode gates make each PA gate a lossy load of 2.1 to
       2.9 pF in parallel with 63 to 79 ohm per unit, not the 1.2 to 1.4 pF
       that the changed plan assumed, so an interstage tuned to the plan
       peaks near 1.76 GHz.
     - Blocks pout_cal, gain_ss and op1db if tuned as written
     - The interstage secondary is 1.2 nH differential and the balun was
       retuned, both against the whole RF path at the four corners.
     - codesweep and pa_cal at every corner (run: the loops land on codes 12 to 26, code 0 gives -8.1 to +4.0 dBm and code 31 +11.8 to +16.6 dBm; the top misses 13.2 dBm at ss_hot and ss_cold and the steps reach 0.8 to 1.3 dB, both listed as pending).
   * - R22
     - The driver must now deliver 2.3 mW into the PA gates at the calibrated
       output and 7.4 mW at Psat, so the DC budget of 85 mW can break at
       ss_hot.
     - Costs margin
     - The driver is sized for the gates and the DC power is read at every
       corner.
     - pae at every corner and pdc_tt (run: gain_ss at least 24.7 dB, pae 13.9 to 17.2%, 90.4 mW at the calibrated output at ss_hot, over the plan's 85 mW).
   * - R23
     - A one-finger PA replica settles in 185 ns down and 125 ns up against the
       four 480 um gates.
     - Costs margin
     - A 36-finger replica of the PA device's 3.75 um fingers, and DC feeds of
       VCAS and the cascode gates low enough in resistance that their recovery
       after a code step does not hold VG_PA.
     - bias_settle (run: 24 to 37 ns; the planted fault bias_replica_resistor is caught by this row).
   * - R24
     - Psat minus 2 dB does not give P1dB: at ss_hot P1dB comes 4.8 dB below
       Psat at the change's own bias.
     - Blocks op1db at the slow corners
     - P1dB is read directly from the drive sweep after calibration.
     - pa_cal prints op1db_dbm at every corner (run: 11.1 dBm at ss_hot, where the loop lands in compression, and 15.3 to 17.0 dBm at the other corners). The model's op1db
       row is to come.
   * - R25
     - Wiring next to the drain straps adds 0.16 pF per side to the gate load.
     - Minor
     - The cascode-gate nets are kept away from the drain straps in the layout.
     - The extracted cavpa_pa in the whole circuit (run: Rollett K at least 1.26 at the four corners with the extracted core, and at least 3.17 at the crossings).
