Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and
the plan. Each finding below was worked by hand against the plan, fixed in the plan, and is
kept here with the bench or run that covers it. A later review of the plan added case S1.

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
     - window-margin sweep (not built yet, listed as pending)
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
     - pattern bench writes and reads every cell (outside CI)
   * - S1
     - The detection row cannot tell a flag caused by the open from one caused by the ring or
       the corner, and an ideal supply would let the ring disturb nothing.
     - serious
     - Ring and macro share one package resistance and inductance. The detect bench repeats
       the ring-on compare with the open removed, and counts the open as flagged only where
       that compare stays low.
     - open_flagged at every corner
