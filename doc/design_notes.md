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

- **N43 floated at codes 0 to 7.** The driver DAC's B4 and B3 product node had no DC
  path where both of its series switches are off. XT43E (gate B4N) now ties it to VDDC,
  as the PA steering does for its own middle nodes. settle and codesweep moved by under
  0.3 ns and 0.001 dB.

## Power stage and gain control at the corners

The figures in this section come from scratch decks of the power stage alone or
of the RF path with bench-fed replica currents, which are not kept, unless a make
target is named.

- **The sg13_hv cascode held the stage at +10.5 dBm at ss_hot.** With its gate at
  VPA (1.4 V) and its source near 0.1 V at the current peak, the 960 um cascode
  passes about 28 mA. In class AB the sg13_lv device turns off for part of the
  cycle, the cascode's source node (2 to 3 pF) charges up to about 1 V, and most
  of the sg13_lv current at 2.44 GHz goes into charging it again, so the
  cascode's current lags the gate by about 60 degrees. Widening the cascode to
  1920 or 2880 um made the output lower, not higher. Fix: each cascode gate now
  follows its own side's drive through a 1.55 pF MIM and takes its DC level from
  VCAS through 2.2 kohm. With bench-driven gates and ideal loads the two units
  then reach +16 dBm at the drains at ss_hot, against +14 dBm for the plain
  cascode with the same 480 um sg13_lv device.
- **The coupled cascode gates load the driver heavily.** Each PA gate became about
  2 to 3 pF in parallel with 60 to 80 ohm per unit, so the 6 nH secondary of the
  interstage peaked near 1.8 GHz and the whole path lost about 8 dB of
  small-signal gain. Fix: a 1.2 nH secondary, a 240 um driver under a 720 um
  cascode, and a retuned balun.
- **The wider driver detuned the balun.** The input match and the gate swing at
  2.44 GHz fell by 6 dB, because the 240 um driver doubled the gate capacitance
  on the balun's secondary. Fix: 0.7 nH primary with 0.6 pF at RFIN and no
  tuning MIM on the secondary.
- **The driver's law stepped back at every segment edge.** The segment current
  came from single devices of scaled width (2.25, 4.5 and 5.62 um at 1 um
  length), whose ratios missed 1.5 by enough that VG_DRV fell from code 7 to 8
  and from 23 to 24. Fix: every branch is built from the same 1u/1u finger.
- **The amplifier was potentially unstable at the upper codes.** With the new
  stages, |S22| reached 2.3 near 2.2 GHz at code 31 at tt and Rollett K fell to
  -2. Grounding the PA gates at RF removed it, so the loop runs from each drain
  back to its own gate through the sg13_hv overlap and the coupled cascode gate,
  with the interstage's inductance. A smaller coupling MIM, a MIM from the
  cascode gate to ground and resistive damping alone each left K below zero.
  Fix: a 0.3 pF MIM from each drain to the opposite gate, which alone brought K
  to 1.3 or more on the schematic.
- **The drawn core undid the neutralisation.** Its hv devices' interleaved
  stripes put 190 fF from each drain to its cascode's source, a path around the
  cascode that the schematic does not have, and K fell to 0.18 at ff_cold at
  code 31. No MIM value alone held K above 1 at both ff_cold and tt, since the
  window between too little and too much neutralisation closed. Fix: 0.25 kohm
  across the PA gates and 0.9 kohm across the driver's primary, which widen the
  window. K was then at least 1.93 at the four corners, but 0.30 at code 31 with
  fast devices and slow passives, where the MIMs over-compensate. The larger
  core of the notes below holds K at 3.17 at that crossing, which is now a row of
  `signoff/cavpa_crossings.toml`.
- **VG_PA settled in 41 to 53 ns after the full code step.** A 12-finger replica took
  41 ns at ff_cold, and 24 fingers still took 46 ns at ss_hot and 53 ns at ss_cold
  against the extracted core. Probing the bias showed two causes. The 0.5 kohm
  between the replica and VG_PA, into about 15 pF of gates and coupling MIMs, gave
  a 7.5 ns time constant. The DAC bits were dumped to ground, so each source's
  drain swung 0.5 V on a code change and kicked PB by 2 mV, which the reference
  took about 100 ns to recover. Fix: a 36-finger replica, 0.15 kohm, and the
  bits that are off dumped into a dummy replica. The full step now settles to 1%
  in 14 to 30 ns over the four corners (``make settle``).
- **The loop judged trial codes on an output that was still rising.** In pa_cal at
  ss_cold the output at the reset code rose from -10 to -1 dBm between 970 and
  1170 ns, and the loop ended on code 28 at +12.3 dBm. The DAC's pmos sources at
  4u/1u put 2.7 pF on PB, and the reference then took 1.3 us to start at
  ss_cold. Fix: 2u/0.5u fingers, a quarter of the gate area, and the start-up
  bench's figure at ss_cold fell to 0.65 us, inside the 995 ns at which pa_cal
  releases RSTN.
- **Psat at ss_hot stayed 1.2 dB short after the coupled cascode gates.** The
  sign-off run gave 13.3 dBm at 0 dBm available. On the headroom bench at code 31
  each drain swung from 0.51 to 2.30 V, the sg13_lv drain fell to 0.08 V at the
  current peak and the cascode gate rose only to 1.69 V. More gate drive (less
  gate damping and a stronger top segment) added 0.2 dB and cost Rollett K at
  ff_cold (0.55). A grid of combiner loads added at most 0.1 dB. Fix: sg13_lv
  720 um (3.75 um fingers) and coupling MIMs of 3.0 pF, which added 1.5 dB on the
  same bench. The recorded attempts are in `runs/attempts/psat_slow.*`.
- **The larger core made the amplifier potentially unstable again.** Rollett K fell
  to 0.61 at ff_cold at code 31 near 2.0 GHz on the extracted core. Neutralising
  MIMs of 12, 13 and 16 um instead of 14 um each made it worse (-0.97 to -0.27),
  and a smaller interstage secondary too. Fix: about 0.16 kohm across the PA
  gates and a 1.35 nH interstage secondary, which gave K of 1.66 and kept Psat
  (1.26 after the segment change below, and 1.54 with the present reference and
  code laws, sign-off run).
- **VG_PA took 40 to 60 ns to settle after the full code step with the larger
  core.** Probing the bias at ss_cold showed a 21 ns tail that VCAS and every
  cascode gate share. A code step moves each cascode gate through its 3.0 pF
  coupling MIM, and it recovers through its 2.2 kohm feed from VCAS, which hung
  on 500 ohm with about 24 pF on it. The current of that recovery flows back
  through the MIMs into VG_PA. Fix: 1.1 kohm feeds, VCAS from 0.16 kohm, a replica
  of 3.75 um fingers like the PA device with the PA DAC's sources 1.5x wider,
  and about 0.1 kohm between replica and VG_PA. The step then settles in
  37 ns at ss_cold on the extracted core. A 0.6 kohm feed settled in 33 ns but
  cost K (1.11 at ff_cold) and 0.4 dB at the top code at ss_hot, and a DAC 2.25x
  wider slowed the reference's start-up at ss_cold to 1.17 us, past the 995 ns at
  which pa_cal releases RSTN.
- **A code step went negative at ss_hot.** With the DAC sources 1.5x wider, VG_PA
  at code 16 came out 3 mV below code 15 at ss_hot, because at the low core
  supply the MSB source has only about 0.15 V across it under its steering
  switch. Code 16 then gave 0.02 dB less than code 15, where the driver's segment
  edge added only 4% of current. Wider switches made it worse (6 mV). Fix: the
  driver's segments are 40, 60, 100 and 160 uA, so the edges into codes 16 and 24
  add 16% and 11%. The smallest step is then 0.11 dB (sign-off run), and Rollett
  K at ff_cold, where the top codes now carry more driver current, is 1.26.

- **The output at code 10000 spread 8.4 dB over the corners.** The constant-gm
  unit fell to 0.56x at ss_cold (5.61 uA against 10.0 uA at tt, startup bench),
  because its 1 um devices follow the mobility and the square of the rppd
  corner while the gain of the 0.13 um RF devices follows neither. The driver's
  segment mirror, whose drains followed VDDC, read 15% low at ss_cold and 15%
  high at ff_cold. Fix: 40% of the unit is the Vgs of a 0.13 um device over a
  44 kohm rppd, which holds it at 0.78x at ss_cold, and the segment fingers and
  their reference sit under cascodes. The spread is then 4.9 dB (code sweep on
  the extracted core).
- **Every corner missed the 0.45 dB code step.** The PA copy's slope over all 32
  codes and the driver's (16 + code mod 8) law with 1.5x segments put steps of
  0.8 to 1.3 dB at the bottom of each range and at code 16. Fix: the driver
  steps by (20 + code mod 8) / 20 inside 1.4x segments, and the PA copy is a
  fixed pedestal with its slope on codes 24 to 31 only. The largest step is
  then 0.39 dB at ss_cold, into code 25 where both copies move (sign-off run).
- **With the gentler law the top code at ss_hot fell below the balance.** The
  top-code driver current dropped from 518 to 302 uA, and code 31 gave
  10.99 dBm at ss_hot, so the loop would have run to the end of the range.
  Fix: the driver DAC's reference is 87 fingers instead of 100. Code 31 then
  gives 11.42 dBm at ss_hot, and code 0 at ff_cold 8.95 dBm, 0.25 dB under the
  bottom of the range. A steeper law (code_range_top.1) turned the step into
  code 24 negative at ss_hot.
- **NB had no load in the first cut of the new law.** The cascoded segment
  mirror took its reference from PB. Fix: NB is now the reference's own
  cascoded 2.5 uA finger, and the segment fingers take their gates from it.
- **The PA steering left its middle nodes floating.** With a bit's own switch
  first and T43N second, the node between them had no path when the bit was off
  below code 24. Fix: T43N comes first, and the node goes to the replica or to
  the dummy through the bit's pair of switches. The largest step at tt moved
  from 0.336 to 0.346 dB.
- **pa_cal timed out at 40 minutes.** The present reference and bias block add
  about 30 devices, and each time step took about 20% longer, so the 2.05 us
  transient no longer finished. Fix: RSTN rises at 495 ns instead of 995 ns,
  since every bias node settles to 0.5% by 250 ns after pa_cal's 100 ns supply
  ramps (scratch deck, not kept), and the transient is 1.55 us. pa_cal then
  takes 1618 to 1741 s a corner.

- **The redesigned stage rested on its own net for the cascode gates.** The coupled
  cascode gates and their neutralisation were stable only with the merged devices'
  35 ohm of gate resistance (design review R36). The cascode gates now sit on VCP,
  an AC ground for the differential and odd modes, and the cascode is 2880 um so that
  a gate below VPA passes the top code's peak at ss_hot (R37, R48). On the finger view
  of the schematic Rollett K was then 9.8 at tt and 5.7 at ff_cold with no
  neutralisation at all.
- **A series resistor in each cascode gate made the stage unstable.** 12 ohm of rppd
  per gate, proposed against the gates' negative resistance (R50), let each gate follow
  its source: K fell from 9.0 to 0.90 at tt, and the top code at ss_hot gave 9.8 dBm
  instead of 14.3 dBm. Fix: the gates are strapped to VCP directly.
- **The replica first asked for too little gate voltage.** Sized for the 30 mA that
  +11 dBm needs (0.01 mA/um), VCP came to 1.25 V at ss_hot and the sg13_lv drain fell
  to 0.06 V at the top code's peak, because the sg13_lv device then draws 46 mA.
  Fix: the replica runs at 0.016 mA/um, the density of that peak, and VCP is 1.32 V at
  ss_hot (the mirror's output device is then in triode).
- **Removing the combiner's tuning MIMs cost 3 dB, keeping them cost more.** With
  the coupling MIMs gone the drains carry more sg13_hv capacitance. At ss_hot and the
  top code the 0.49 pF MIMs gave 11.3 dBm and 0.06 pF gave 14.7 dBm. Fix: no tuning
  MIMs, and 0.8 nH halves in the primaries (14.7 dBm there against 14.3 dBm with
  0.9 nH and 15.1 dBm with 0.7 nH, on the extracted core).
- **The extracted cascodes oscillated.** The drain and source stripes of each
  15 um-finger cascode couple 0.50 pF (0.19 pF with 5 um fingers). With the gate on an
  AC ground that capacitance and the source node's make a divider, and the drain
  shows negative conductance: K was -52 at tt on the extracted core and the odd mode
  ran away to 3.5 V RMS in the kick run. Deleting those capacitors from the netlist
  gave K of 8.6, and MIMs from each source node to the other side's gate made it
  worse (K of -89 to -218). Fix: a 0.5 pF MIM from each drain to the other side's
  source node of the same unit, the value with the least abs(S12) at 2.44 GHz
  (R55).
- **The cross MIMs made the common mode ring.** They double the common-mode coupling
  from drain to source node, and with the centre taps on VPA the common mode near
  5 GHz grew to 0.14 V RMS in the kick run. Fix: 0.5 nH beside 10 ohm in each
  primary's centre tap, which the differential current does not reach (R56).
- **The wider stage moved the gain law's ends.** With the cascode's headroom the
  output at code 31 at ss_hot rose from 11.4 to 14.8 dBm and code 0 at ff_cold from
  under 9.2 to 10.4 dBm, and the PA's slope over the top eight codes gave steps of
  0.57 dB. Fix: the driver's gain is set by the segment diode (97 fingers), and the
  PA's slope is a third of its former size (R51).
- **The 90 mW row sits on the edge at tt and ss_hot.** With the PA pedestal at 104
  fingers the DC power at the calibrated output is 90.7 mW at tt and 89.9 mW at
  ss_hot (CI of commit b828676). At 100 fingers tt fell to 88.7 mW, but ss_hot landed
  one code higher, where the driver draws more, and rose to 91.1 mW (CI of commit
  afd61cc). The pedestal stays at 104 fingers and the row is listed as missed.
- **VCP moves with the RF level.** The cascode gates' charge follows the drive, and
  VCP recovers through the replica (about 1.7 kohm) and about 30 pF in some 50 ns. The
  model's 16 ns table levels at ss_cold and ff_cold and the agreement loop's 14 ns
  sweep levels at ff_cold then drift by 0.053 to 0.066 dB over their last 5 ns, and
  those runs give no figure (CI of commit b828676). Twice the replica current with
  29 pF more on VCP halved the step and cleared the table at ss_cold, but VCP was then
  still 2% short when pa_cal releases RSTN at 495 ns, and the sweep at ff_cold read its
  -40 dBm level moving by 6.4 dB (scratch runs, not kept). Not fixed, see design review
  R57.
- **The PAE at the calibrated output fell under 12% at fast and hot with both supplies
  high.** At ff, 85 C, 1.6 V and 1.32 V the four sides of the power stage draw 43.9 mA
  with no drive, against 25.6 mA at ff_cold and 27.8 mA at tt (scratch DC runs of the
  reference, bias, driver and extracted core, not kept). The unit on PB rises 40%
  from -40 to 85 C at ff, as its constant-gm share nearly doubles, and VCP rises by
  0.17 V, which lifts the stage's sg13_lv drains above the replica's and adds about a
  fifth to the stage's share. Below code 24 the code moves only the driver, so the loop
  lands on code 3 and keeps the excess: 107.9 mW and 11.78% (crossing_pae_cal, CI of
  commit c0b7fe1, core and detectors extracted). Four attempts took part of the
  pedestal from a new threshold-referenced line of the reference (`make attempt` on
  commit 285bdfe, `runs/attempts/crossing_pae_cal.*`):
  - all of it: 12.90%, but 91.06 mW at ff_cold and a 0.479 dB step into code 25 at
    ss_hot;
  - about half, scaled to hold ss_hot: 11.99%;
  - the same with the replica and its DAC halved to save VDDC current: 12.10%, but the
    agreement loop at tt read its -12 dBm level moving by 0.056 dB over its last 5 ns
    and gave no figure;
  - a third, with VCP's current from the new line as well: 12.23%, but 90.07 mW at
    ff_cold.

  The step into code 25 at ss_hot (0.449 dB) and the DC power at ss_hot (89.9 mW) and
  ff_cold (89.35 mW, all CI of commit c0b7fe1) sit on their limits, so the pedestal can neither fall at ss_hot
  nor rise at ff_cold. Within them the stage's current at fast and hot falls by about
  a tenth, worth about 0.2 points of PAE, while a landing 0.2 dB low costs about as
  much. A review of the plan of attempt 3, given only the specification and the plan,
  found the same lack of margin. Not fixed, and the row is listed as out of reach.
- **The agreement loop's operating point at ss_cold needs Newton's fallbacks.** With
  the replica on VPA, gmin and source stepping fail at ss_cold and ngspice reaches the
  operating point only by its transient method, which the agreement bench rightly
  reads as an error. Nodesets on the bias nets and VCP, as the block benches carry
  them, did not change that in a scratch deck, ngspice ignores nodesets on nets inside
  the top cell's blocks, and with those nodesets in the bench the loop's -40 dBm sweep
  level no longer settled at any corner (CI of commit afd61cc), so they were taken out
  again. Not fixed.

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
  detector filters.** A static resistor-loaded preamp with neutralising capacitors
  now sits ahead of the latch. It isolates the filters and brings the offset down.
- **The comparator's offset stood at the edge of its 3 mV (three sigma) budget.**
  The offset bench gave mean plus and minus three sigma of -2.87 and +2.40 mV over
  20 fixed-seed samples at tt. A larger StrongARM input pair raised its share of
  the offset, because its gate load slows the preamp outputs' recovery, and a
  larger pmos cross pair cost 15 uA of switching current. More preamp gain pushes
  the input pair into triode. Fix: a 96 um2 preamp pair and loads of four times
  the area at the same 36 kohm, which gives -2.48 and +2.06 mV over the same
  samples (recorded in ``runs/cmp_offset.tt.samples20.txt``) at 16% more input
  capacitance.
- **The kit's rppd mismatch terms shift every resistor by about +1 sigma.** The
  shift is common to both sides of the preamp, so the offset does not move.
- **The comparator answered with the wrong sense at fast and hot.** The preamp's tail
  was mirrored from a 130 kohm rhigh on VDDC, whose resistance falls by a quarter at
  the fast corner and by 13% from 27 to 85 C, while its loads are rppd. Its drop grew
  from 0.38 V at tt to 0.64 V at ff, 85 C and 1.32 V, where the detectors' common mode
  sits only 0.25 V under VDDC, and the pair's drains fell to within 5 mV of its common
  source (scratch decks). The latch then decided on its own kickback. The closed loop at ff, 85 C,
  1.6 V and 1.32 V landed on code 11 at 13.52 dBm, and det_cal found no balance within
  0.75 dB at ff, 85 C with 1.2 V and with 1.32 V
  (`runs/crossings/cmp_fault/`). The project's comparator benches hold the inputs at
  VDDC - 0.3 V and ran at the four corners only, where the pair kept 0.18 V. Fix: the
  reference resistor is a 218 kohm rppd, so the loads' drop follows only VDDC less a
  Vgs (0.29 V at tt, 0.36 V at ff, 85 C, 1.32 V). Over the 27 crossings of process,
  supply and temperature, with the inputs at the detectors' own common mode near the
  balance, the pair keeps at least 0.115 V and a gain of 4.9 to 8.8 (scratch decks,
  not kept), and det_cal finds the balance within 0.07 dB of 1.148 V at every one
  (`make cmp-grid`). The lower drop costs gain at tt (6.3 against 7.1), which widens
  the offset over the mismatch run to -2.69 to +2.19 mV. Each strobe's kick on the
  detector outputs grows by about a tenth (0.069 V peak to peak at tt against 0.062 V,
  scratch decks), and the carrier ripple at the comparator inputs reads 0.41 mV at
  ff_cold against 0.37 mV, inside its 0.5 mV (`make detpair`). Halving the loads would
  also have restored the headroom, but at half the gain at every corner.

## Layout

- **Two wide-line spaces of the power-stage core were under the kit's rules.** In each
  column the lv source and drain straps on Metal3 (2.3 and 0.97 um wide, 98 um long)
  were 0.21 um apart, where a line wider than 0.39 um over a run of more than 1 um
  needs 0.24 um (M3.e). The Metal5 VSS strips ended 0.35 um below the cross MIM's
  bottom plate (19.2 um wide), where a line wider than 10 um over a run of more than
  10 um needs 0.6 um (M5.f). The sign-off's DRC passed both. Fix: the source strap
  ends 0.04 um lower (0.25 um space) and the Metal5 strips 0.3 um lower (0.65 um).

## Benches

- **A `>` in a `let` expression became an output redirect.** ngspice read
  `let drive = ... (level > 0)` as "write to a file named 0". The benches use `gt`
  and `lt` in `let`.
- **The drive sweeps ended on a ramp to tens of volts.** A B-source's `pwl()`
  carries its last segment's slope on past the last point, and both sweeps ended
  on a 0.1 ns edge. pa_cal's top level climbed to 40 V of drive, so its Psat was
  read one level lower (-3 dBm), and the drive sweep's last level at -10 dBm was
  overdriven, which inflated the expansion that it printed. Both lists now end
  on a flat segment, and a row of the project's configuration checks that the
  top level of pa_cal's sweep is within 0.5 dB of 0 dBm.
- **startup's VG_PA settling read as not measured.** With the threshold share
  the reference settles within 20 ns of VDDC's 90% point, and signoff took
  0.019 us for a figure in the wrong unit. The bench says that it prints in us.
- **A second transient after `alter` stopped with "timestep too small".** Repeated
  transients from a fresh operating point failed at the start on the core supply
  branch. The code and drive sweeps are now one transient each, with the code counted
  by pulse sources and the drive stepped by a piecewise-linear envelope.

- **The comparator offset bench could not measure a slipped load.** Its search
  spanned 10 mV either side, and a preamp load drawn at 104 um for 140 um puts the
  threshold near 10 mV, so most samples ended with "OUT stays low" and no figure. The
  search now spans 40 mV either side in 16 trials, which keeps its 5 uV resolution.
- **pa_cal timed out beside the agreement bench.** pa_cal takes 27 to 29 minutes a
  corner on an otherwise idle machine. In a clean-clone CI run its four corners ran
  beside the agreement bench's four whole-circuit loops, every core carried a
  whole-circuit transient, and pa_cal passed its 40-minute limit at every corner
  (an earlier CI run that shared the machine with three other simulations did the
  same). Both benches had a 75-minute limit for a while. With pa_cal at about 9
  CPU-minutes and the agreement loop starting from the settled bias, both now have
  30 minutes, and CI on a fresh clone took 25.5 minutes (see the next notes).

- **The start-up row could not fail.** The bench ended at 20 us and read VG_PA's final
  value from its last 2 us, so a VG_PA with an 8 us time constant read 19.1 us and
  passed. The bench now runs to 40 us and reads both final values from 36 to 40 us,
  with a drift check against 28 to 32 us, and the same slowed VG_PA reads 39.1 us and
  fails (`runs/attempts/startup_vg_pa_slowed.startup.tt.txt`).
- **The core's analog row read its figure too early.** pa_core read the output 6 ns
  after the start, 0.03 to 0.05 dB under the settled value, because the cascode gates'
  DC feed (about 5 ns) was still settling. It now reads the last 8 periods of 60 ns and
  gives no figure if they differ from 8 periods 9.8 ns earlier by more than 0.01 dB.
- **The detector bias came from an ideal source.** det_cal fed the detector replica
  from 10 uA, while the chip's detector bias follows the reference (5.6 to 11 uA over
  the corners). The bench now takes VB_DET from cavpa_ref and cavpa_bias at the reset
  code. Their 91 transistors doubled its CPU time, and trap at 20 points a carrier
  period (0.001 dB from 40 points at tt) took it back. Reading CMP 5 ns after the
  strobe instead of 20 ns moved the balance by 0.02 dB, since near balance the latch
  resolves slowly, so the read stays at 20 ns.
- **The benches' operating points fell back to stepping.** Newton does not reach the
  reference's and the bias block's operating point from zero, so sparam, codesweep and
  settle went through gmin or source stepping and, at ss_cold, ngspice's transient
  operating point, on which sparam's AC runs then rested. Nodeset guesses on 28
  reference and bias nodes (the mean of the four corners' solutions at code 0) give
  direct convergence for sparam at every corner and code, and for codesweep and settle
  at tt, ss_cold and ff_cold. codesweep and settle also check that the gate biases are
  flat before their first reading.
- **pa_cal spent its time on time points that the XSPICE bridges forced.** Profiled
  at tt over the first 300 ns of its deck, on one core of an idle machine (scratch decks
  from the run's own netlist, not kept): 932 equations, 64,911 accepted and 22,519
  rejected time points, 2.9 Newton iterations a point, and 222 s of CPU, 89% of it in
  device evaluation, 6% in factoring and 2% in truncation-error control. ngspice lowers
  trtol from 7 to 1 in any circuit with XSPICE devices (here the bridges and d_cosim of
  the calibration logic), and the truncation error of the carrier then held the step
  near 4.4 ps over the whole carrier period (3.8 ps at the extremes of the gate swing,
  where the power stage turns on and off), well under the 8 ps limit. No single node
  holds it: the step varies by about 10% over the period. Raising the limit to 16 ps
  changed nothing (224 s). With `set xtrtol=7` the 8 ps limit sets every step (37,818
  accepted against a floor of 37,500, 440 rejected) and the window took 107 s, and KLU
  took it to 97 s. The written columns (75 MB a corner) cost under 1 s to write and the
  post reads them in 1 s. The calibration logic's events (about 60 clock edges and
  11 output changes a run) add under 1% of the time points.
- **At a fixed 8 ps step gear took 0.14 dB off the output.** Gear's numerical damping
  of the 2.44 GHz tanks grows with the step, and with trtol at 7 the calibrated output
  at tt read 11.012 dBm against 11.149 dBm, while Psat, which the stage's saturation
  sets, stayed within 0.002 dB. In a convergence study over 40 periods at 200 ns (the
  reset code, scratch decks) the output at the calibration drive read 10.566 dBm with the
  old settings, 10.431 dBm with gear at 8 ps, 10.560 dBm with trap at 8 ps and about
  10.596 dBm converged (gear at 2 ps and trap at 4 ps agree within 0.005 dB); at
  -40 dBm of drive the same four read -13.211, not run, -13.180 and about -13.133 dBm.
  The old settings were 0.03 dB low at the calibration drive and 0.08 dB low at -40 dBm,
  because the truncation-error control lets a small signal take longer steps, so their
  small-signal gain read about 0.05 dB low. Fix: pa_cal integrates with trap at the
  8 ps limit, which reads 0.04 to 0.05 dB low at both levels. Against the old settings
  the calibrated output moves by -0.023 to +0.004 dB at the four corners, the gain at
  -40 dBm by +0.045 to +0.055 dB, and P1dB, read from a slowly compressing curve against
  that gain, by -0.04 to -0.22 dB. Every code is the same, PAE moves by at most 0.07
  percentage point and the peak Vds by at most 0.002 V, and the second harmonic, near
  the numerical floor at -88 to -90 dBc, by up to 1.1 dB (`runs/pa_cal_speed.txt`).
  pa_cal now takes about 9 CPU-minutes a corner, down from 24 to 27.
- **The kick bench's second transient started from a false operating point.** After
  one transient, an `alter` and a new `tran` (or `op`) put the drains at -0.02 V and
  7.5 V at the start while every bias node was right, and the drains took about 1 ns
  to come back to 1.48 V. A `reset` before each case gives the operating point of a
  fresh run (1.483 V at code 31 in both). The reset also drops the altered sources and
  the options set in the control section, so the deck sets them again after it.
- **The kick bench's late windows hold only rounding.** On the schematic every mode
  that a kick excites rings at 2.0 to 2.5 GHz (differential, Q of 2 to 6), near 4.2
  GHz (odd, Q of 8 to 9) or near 7 GHz (common mode of the drain kick, Q of 6 to 14),
  and reaches the numerical floor 10 to 20 ns after the kick, before the middle
  window. The floor is 0.01 to 0.3 pV RMS in a 10 ns window, both in runs with no kick
  and in the late windows, and it is the same with reltol at 1e-4 and 1e-6. It is
  rounding shaped by the tanks, so it wanders by up to three times between windows,
  and late against middle reads 0.4 to 2.0 at tt, ff_cold and ss_hot. A 200 ns run at
  ss_hot and code 0 shows that floor flat after both kicks. The gate kick does not
  excite the odd mode of the symmetric schematic, whose reference window then holds
  rounding too (0.03 pV), so its late against reference reads 0.6 to 1.4. Only the
  common mode of the gate kick stays above the floor, a bias recovery at 0.3 to 0.5
  GHz whose remainder after the moving average reads 3.0e-6 to 4.6e-6 of its reference
  at 40 to 50 ns.
- **The kick rows are now judged against the floor of the same run.** At each code the
  deck runs a third transient, written like the kicked ones but with a pulse of zero,
  and the post takes the floor of every mode and window from it. A case excites a mode
  when its RMS from 2 to 12 ns is at least 1000 times the floor in that window. Decay is
  judged on the excited pairs alone, and each mode must be excited by the gate or the
  drain kick at both codes, or the post stops with an error that names the mode. Pairs
  that are not excited are printed with their reference against the floor. Growth is
  the late RMS against the larger of the middle RMS and 100 times the late floor. A mode
  that still rings above 100 floors at 40 ns must therefore not exceed its middle
  window, and one that has gone below 100 floors reads under 1. A floor run that is
  missing, or exactly zero in any window, stops the post like a missing kicked record.
- **The kicked runs carry more rounding than the unkicked ones, so the growth rule
  stands on 100 floors.** Once the ringing has died out, the late windows of the kicked
  runs hold 0.9 to 10 times the unkicked floor, mostly at the differential tank (1.5 to
  3 GHz). With ten floors the gate kick at code 31 at tt read 1.001 on the schematic and
  failed on noise. A 200 ns run of that case and of its unkicked run (scratch decks,
  not kept) showed the differential mode flat at 0.15 to 0.33 pV from 20 to 200 ns
  against 0.018 to 0.067 pV with no kick, and reltol at 1e-7 or 1e-8 left it at 0.21
  to 0.23 pV, so it is rounding that the kick leaves behind and not Newton's error.
- **A mode that grows below 100 floors is beyond the bench.** 100 late floors are at most
  about 1.2e-5 of the smallest excited reference (the common mode of the drain kick at
  code 31 on the schematic). A growing mode that stays below that through 50 ns after
  the kick passes both rows. The post prints this fraction for each run as
  `resolution_max`.

## Model

- **A mismatch sample's table level no longer settled in 10 ns.** With the redesigned
  stage, the model's sample run at ss_hot read code 8's calibration level 0.053 dB from
  settled over its last 5 ns, against the 0.05 dB drift check, and all 20 samples
  failed (`make model-mismatch`, first run). VCP and the centre taps follow the onset of
  the drive from the operating point. Fix: a sample's level lasts 16 ns, as the
  corner's levels do.
- **The model took mismatch samples only at tt.** Its parameter reader knew sample
  names only as tt_sample_N, so the mismatch run at ss_hot stopped on "unknown corner
  ss_hot_sample_1". Fix: a sample of any of the four corners is read.
- **The comparator's kickback skewed the detector fits.** Each strobe moves DETM and
  DETR by about 60 mV in common mode, and they recover over about 25 ns at rates that
  differ when their levels are far apart. With RFOUT stepped alone the square-law fits
  were 2 to 5 mV off. The detector deck now steps RFOUT and REFIN together (-1.5, 0 and
  +1.5 dB), and the fits' residuals are then equal on both detectors and cancel.
- **A sampled tone read 0.2% low.** The phasor of a tone sampled at 40 points a period
  reads slightly low, so the RF table scales each level by the source's set amplitude
  over its own reading on the same points.
- **The model lands one code above the transistors at three corners.** From the
  fitted laws the balance sits about 0.06 dB above 1.148 V at tt, so the model stops
  one code higher at ss_hot, ss_cold and ff_cold. The difference stays under 0.15 dB,
  inside the 0.5 dB of model_agreement, and is not corrected.

- **The model's P1dB at ss_hot missed the transistors' by 0.33 dB at first.** The RF
  table ran at a 10 ps step limit and read the small-signal output 0.09 to 0.12 dB below
  the whole circuit at 8 ps, because gear's damping of the matching networks follows
  the step. At tt and code 17 on the table's deck the output at -40 dBm read -12.769,
  -12.642 and -12.467 dBm at 10, 8 and 4 ps (scratch runs of the agreement work, not
  kept). At ss_hot the gain falls only 0.24 dB per dB of drive between -20 and -16 dBm,
  so an error in the small-signal gain returns about 3.1 times larger in P1dB. Fix: the
  table and the agreement loop integrate as pa_cal does, with trap at the 8 ps limit.
  At ss_hot the fixed-code P1dB difference is then 0.16 dB, and at tt 0.06 dB
  (`signoff sim` of agree at both corners on commit 1b71bc8).
- **The agreement sweep's -40 dBm level rang for 8 ns at ss_hot.** After the step down
  from the calibration drive, the output over the last 5 ns of a 12 ns level still moved
  by 0.068 dB and the drift check failed the run. The sweep's levels last 14 ns.

- **The table's 10 ns levels did not settle at ss_cold.** With trap, at code 0 the
  -12 dBm level still rose by 0.07 dB over its last 5 ns, and the drift check failed
  the run. After each step the output comes within 0.1 dB in about 4 ns and then
  creeps up more slowly, and the -9 dBm level moves as much. The levels last 16 ns,
  and agree at ss_cold then passes every drift check (`signoff sim` on commit 8ec6350
  with this change).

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
