Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and
the plan. Each finding below was worked by hand against the plan, fixed in the plan, and is
kept here with the bench or run that covers it. A later review of the plan added case S1.
A second round read the first landing's netlists, benches and CI logs and the revised plan,
and added cases R11 to R24 and S2 to S6. Where the fix of a case is not built yet, its row
says so and the case stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One cell-supply node for the whole array carries every idle cell's high node, over
       0.3 pF, so one write gave 4 to 8 mV, under the threshold.
     - serious
     - Cell supply split into lines that are fed through the sense element one at a time.
       The schematic then showed about 7.5 fF a cell instead of 1.2 fF, so the lines were
       split again by column parity (16 lines of 16 cells, see the design notes).
     - droop bench prints the sense-node capacitance and time constant; droop_mv
   * - R2
     - The sampled drop includes the sense node's lag behind a rippling supply, about
       1.5 mV per ns of time constant.
     - serious
     - Small line node and added capacitance returned to VDD. The charge-mode sense element
       chosen later has a longer time constant, so the ripple row carries this risk.
     - ripple_shift_mv at every corner, four phases against a clean run
   * - R3
     - At 60 % of a 15 mV sample the open gave 9 mV against a 6 mV threshold plus error.
     - serious
     - Detection is carried by the write direction that the open weakens most. In the
       schematic that is the write in which the open pull-up must charge the rising node.
     - smoke and detect benches, opens bench
   * - R4
     - Hold nodes carried charge from one compare into the next.
     - serious
     - Hold capacitors reset before every window, pair gates reset before every transfer.
     - smoke: a fault-free compare right after a flagged one
   * - R5
     - A window close timed from the word line moves 1.8 times over corners and hides the open.
     - serious
     - The window closes when a replica cell, written on every test write, has flipped.
     - window-margin bench (make window-margin). At every corner a close 0.17 to 0.36 ns
       early misses the open, so the case is open and on the pending list
   * - R6
     - A trim step made from the pair's own devices drifts 19 to 30 % over corners.
     - serious
     - Threshold and trim are charge kicks from binary MIM units switched from a resistor
       tap of VDD.
     - threshold_error_mv, 20 samples at every corner
   * - R7
     - The inverter ring sets a timepoint every stage delay, about 150 CPU minutes for detect.
     - serious
     - The ring runs only during the compare writes.
     - detect bench CPU time in the README
   * - R8
     - Switching a line's bypass off lifts the line by up to 44 mV through channel charge.
     - moderate
     - ctrl blocks windows and compares in the cycle after TEST or the sensed line changes.
     - smoke: a compare on the TEST edge must leave the sensor timing low
   * - R9
     - The false-flag bench had no room for a trim search.
     - moderate
     - The trim search runs on the sensor alone before the macro run.
     - falseflag bench (outside CI, see the pending list)
   * - R10
     - The headline says 512 bits, the organization gives 256.
     - moderate
     - The design follows the organization, 256 cells.
     - pattern bench writes and reads every cell (outside CI, see the pending list)
   * - S1
     - The detection row cannot tell a flag caused by the open from one caused by the ring or
       the corner, and an ideal supply would let the ring disturb nothing.
     - serious
     - Ring and macro share one package resistance and inductance. The detect bench repeats
       the ring-on compare with the open removed, and counts the open as flagged only where
       that compare stays low.
     - open_flagged at every corner
   * - R11
     - The open's held difference (6.4 mV at tt, 5.3 mV at sf_hot) is about one trim step, so
       the code chosen at tt can put the threshold anywhere within about 2 mV of its target.
     - serious
     - Not fixed yet. The signal budget of the revised plan (at least 8 mV at the pair input
       at the weakest corner, offset stored) needs the sensor redesign.
     - smoke prints the open and fault-free held differences; false_flags and
       threshold_error_mv stay pending
   * - R12
     - Gain from hold node to latch is 0.7 to 1.8 and moves 2.5 times over corners, so the
       latch offset referred to the input is largest at fs_hot, which matches the trimmed
       errors of the first CI run (7.06 mV at fs_hot).
     - serious
     - Not fixed yet. Offset storage in every compare and a lower input common mode are part of
       the sensor redesign.
     - threshold_error_mv (pending)
   * - R13
     - Trim figures were taken at the hold nodes, where the span looks like -31 to +34 mV, but
       at the pair input the span is only about -17 to +18 mV at tt.
     - serious
     - Not fixed yet. The trim bench still measures at the hold nodes and says so; the span at
       the pair input needs the sensor redesign.
     - trim bench (pending row threshold_error_mv)
   * - R14
     - The tt rewrite of a mismatch header kept the corner's resistor, capacitor and bipolar
       mismatch sections, so most trim codes were not chosen at tt.
     - serious
     - Fixed. The rewrite matches the mismatch suffix and raises on any section, temperature or
       supply it leaves at the corner.
     - unit tests on a header copied from a signoff run folder (ss_cold, sample 1)
   * - R15
     - The trim bench trims an operating point that the macro never reaches (about 60 mV of
       drop against 4 to 11 mV, and 40 fF on VS against about 170 fF).
     - serious
     - Not fixed yet. Trimming on the macro's own draw is part of the sensor redesign.
     - threshold_error_mv, false_flags (both pending)
   * - R16
     - The false-flag bench chooses its code on the sensor alone, whose mismatch draw is not the
       macro's, so a clean false-flag count shows nothing about the row.
     - serious
     - Partly fixed. The false-flag bench now chooses its code on the macro's own netlist and
       seed, by bisection over compares that flip no cell in one ngspice process (alter of the
       TRIM sources), and its pair decks run that netlist and seed. With the sensor-alone code
       four of six samples flagged up to 32 compares; with the macro's own search seeds 1 and
       2 raised none. Two runs of one netlist and seed in separate processes gave the same
       figures to every digit. Open: the search places the threshold only within a step above
       the sample paths' offset, and 18 of the 20 samples have not run.
     - false_flags (pending)
   * - R17
     - The pattern bench read in address order, so 30 of 64 reads in each pass changed no
       output and rows 1 to 15 of the even columns were never timed.
     - serious
     - Fixed. Every read follows a read of the opposite word, so each read toggles all eight
       outputs.
     - unit test that every address is timed on all bits in both passes; access_ns (the
       bench itself runs outside CI, see the pending list)
   * - R18
     - A macro cycle costs far more CPU than the plan held, so the pattern and false-flag rows
       never ran in CI.
     - serious
     - Partly fixed. KLU, the ring only around the sample windows, two ripple runs instead of
       four, and parallel decks in the opens and pattern benches. On this machine a macro
       cycle still costs about 90 CPU seconds, so the pattern and false-flag benches remain
       outside CI.
     - CPU table in the README
   * - R19
     - The smoke flag check could pass without detection, because FLAG can power up high and
       a missing A window also flags.
     - serious
     - Fixed. The smoke bench runs a fault-free compare first, so FLAG must rise from 0 at the
       open compare, and a second fault-free compare after it. Every compare's held A drop must
       reach 1 mV.
     - function_typical, function_corners; unit tests of the order and the floor
   * - R20
     - The hold, gate and kick-tap nodes carry no wire estimate.
     - serious
     - Not fixed yet; waits for the sensor redesign and its layout.
     - ripple_shift_mv (pending)
   * - R21
     - The verdicts of detect, falseflag and opens were untested.
     - moderate
     - Fixed. The verdicts of detect, opens and falseflag are small functions with known-answer
       tests in both orders and with a level between the rails counted as a flag; the false-flag
       margin has its own test.
     - unit tests
   * - R22
     - The corner crossings were neither run nor listed.
     - moderate
     - Not done yet.
     - pending list (crossings)
   * - R23
     - The droop bench did not check that the cell flipped, and four ripple phases fixed to
       t = 0 reach only about 0.84 of the worst shift.
     - moderate
     - Fixed. The ripple bench takes the amplitude from two runs 90 degrees apart, and the
       droop bench fails unless the written cell flipped.
     - ripple_shift_mv, droop_mv, unit tests of the amplitude
   * - R24
     - The largest drop in a test write comes about 3.8 ns after CLK, after the window, and
       is not the written cell's, so it sets the droop row without carrying signal.
     - serious
     - Not fixed yet. The droop bench prints the in-window peak beside the whole-cycle peak
       (14.96 against 17.90 mV at tt), but the event is neither identified nor removed.
     - droop_mv
   * - S2
     - A 12 mV open difference cannot coexist with the 35 mV droop cap, by the charge bound.
     - serious
     - Plan budget set from the charge bound (at least 8 mV at the pair input); the sensor is
       not redesigned to it yet.
     - open_flagged, droop_mv
   * - S3
     - Trim units parked off the hold node divide the held signal when connected afterwards.
     - serious
     - The units stay on the hold node through the window (as built).
     - threshold_error_mv (pending)
   * - S4
     - A pair gain of 6 has no headroom with the gates near VDD at fs_hot.
     - serious
     - Not fixed yet; part of the sensor redesign.
     - trim bench (pending)
   * - S5
     - The ripple budget counted too little lag per ns of time constant and left out the
       supply step that each hold node keeps through its VSS-referred capacitance.
     - serious
     - Not fixed yet; part of the sensor redesign.
     - ripple_shift_mv at every corner
   * - S6
     - The revised CPU budget did not total.
     - serious
     - The README carries the measured CPU of each bench from the CI run.
     - CPU table in the README
