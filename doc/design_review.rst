Design review of the plan
=========================

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and who worked concrete cases through it by hand.
Each fault they showed is listed below with the fix that is now in the design
and the test or run that covers it. A second review of the plan added R11 and
R12. "Run" means that the covering run was made and its result is in the README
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
     - gain_ss at every corner in ``signoff run`` (run: 24.6 dB at tt, missed
       at ss_cold and ff_cold where the loop ends on an end code). Drive sweep
       at the calibrated code, ``make drivesweep AT=code=21`` (run at tt: 3.0 dB
       of expansion against the 1.5 dB budget, listed as pending; ff_cold at
       the bottom code to come).
   * - R2
     - A SAR that clears a bit when the output is high ends on the last code
       below balance, so the output lies up to one step under the target.
     - Blocks pout_cal
     - The balance is placed half a step above +11.0 dBm (1.148 V on RFOUT),
       and every step must stay at or below 0.3 dB.
     - Logic testbench with the balance placed mid-step at every code,
       ``make -C rtl test`` (run, 138 checks pass). pout_cal at every corner
       (run: steps of at most 0.30 dB at tt, ss_hot and ff_cold in the code
       sweep).
   * - R3
     - A linear DAC from a fixed current gives 0.7 to 1.4 dB steps at the
       bottom codes where ff_cold lands, and a range short of the 9.6 dB that
       temperature alone needs.
     - Blocks pout_cal and model_agreement
     - The driver and the DAC are biased from a constant-gm reference, the DAC
       sits on a 10 LSB pedestal, and the model takes gain against code.
     - startup at every corner (run, at most 0.70 us). Code sweep, ``make
       codesweep`` (run at tt, ss_hot and ff_cold: 2.3 to 3.8 dB of range, see
       R11). model_agreement (to come).
   * - R4
     - One 5 ns pole leaves 7 to 9 mV of carrier on each detector output, and
       since 2.44 GHz / 20 MHz is exactly 122 the strobe sees the same 19 mV
       difference every time.
     - Costs the calibration budget
     - A pole of at least 1 ns at each detector drain ahead of the 5 ns
       filter, and a budget of 0.5 mV of carrier at the comparator inputs.
     - Detector-pair bench, ``make detpair`` (run: 0.16 to 0.40 mV of carrier
       difference at tt, ss_hot and ff_cold). pout_cal (run).
   * - R5
     - The tap ratio holds each detector gate's own capacitance, so the MIM
       corner moves the balance by 0.5 dB, and a 0.42 pF replica tap loses
       0.4 dB of the reference in its 50 ohm source.
     - Costs margin
     - Equal total capacitance on both gates so that only the unit count of the
       series capacitors sets the ratio, and at most 0.15 pF on REFIN.
     - Detector-pair bench at tt, ss_hot and ff_cold (run: balance within
       0.033 dB of 1.148 V, 88 fF on REFIN).
   * - R6
     - A resistor feeding the PA gates behind a coupling capacitor loads the
       driver tank, so 5 ns of settling costs about 4 dB of driver gain.
     - Costs margin
     - The driver is loaded by an interstage transformer whose secondary
       centre tap carries VG_PA with no series resistor.
     - Code-step transient on the bias and interstage, ``make settle`` (run at
       tt: 1% of the full step in 21.5 ns). pa_cal (run).
   * - R7
     - The power-stage DC budget of 45 mW sat below the 51 mW that ideal class B
       needs for +11 dBm behind 1.3 dB of combiner loss.
     - Costs margin
     - The stage is budgeted at 62 mW and the total at 72 mW. The stretch PAE
       of 20% at typical is expected to stay unmet.
     - pae, pdc_tt and pae_tt in ``signoff run`` (run: 18.6% and 69.6 mW at
       tt, so pae_tt is missed as expected; pae is missed at ss_hot and
       ss_cold, where the output stays far under the target).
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
       that exist: pa_cal takes 10 CPU-minutes against its 6; the model and
       agree benches to come).
   * - R10
     - With k = 0.75 from each primary to the secondary, the combiner's
       coupling matrix is positive semi-definite only if the primaries couple
       with k of at least 0.125.
     - Costs every RF row
     - The primaries couple with k = 0.5.
     - Unit test of every transformer's inductance matrix, ``pytest`` (run:
       the combiner's least eigenvalue is 0.21 nH). sparam (run: K at least
       24 at every corner).
   * - R11
     - The bias range must cover 6 dB of corner spread plus 2 dB at each end
       with steps of at most 0.3 dB. A 31-code linear DAC on a 10 LSB pedestal
       gives about 6 dB in gm, and a steeper law makes the first step too large
       for the model to agree.
     - Blocks pout_cal at the corners
     - Open. The code moves the output by 2.3 to 3.8 dB, because the PA runs
       near compression at the calibration drive, while the output before
       calibration spreads over 10.7 dB across the corners. Steering the
       driver bias with the code is a change of architecture and waits for
       its own review.
     - Code sweep, ``make codesweep`` (run at tt, ss_hot and ff_cold).
       pout_cal at every corner (run, missed at three corners and listed as
       pending).
   * - R12
     - RSTN released before the reference has started leaves the output far
       below balance, so every bit is kept and code 31 is held, about 2 dB high,
       until the next reset.
     - Costs pout_cal in the field
     - RSTN must stay low for 20 us after VPA and VDDC are valid with both tones
       present. The start-up bench also times VG_PA.
     - startup prints the settling of VG_PA, held to 20 us by a row of the
       project's own configuration (run: at most 0.70 us). pa_cal releases
       RSTN after VG_PA has settled at every corner (run).
