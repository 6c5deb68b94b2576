Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and
the plan. Each finding below was worked against the plan, fixed in the plan, and is
kept here with the bench or run that covers it. A later review of the plan added case S1.
A second round read the first landing's netlists, benches and CI logs and the revised plan,
and added cases R11 to R24 and S2 to S6. A third round read the landings up to commit 0517123
and added R25 to R33, and a last reviewer of the plan S7 to S11. A fourth round read the
rebuilt sensor chain up to commit b3e44bb and added R34 to R38, and its reviewer of the plan
S12 to S16. Case F1 was found later, by a run from a settled start, and F2 by a run that
changed TRIM during a compare cycle. Where the fix of a case is not built yet, its row says so
and the case stands on the pending list. Every figure below comes from the schematic.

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
     - window-margin bench (make window-margin, commit b8ca548, schematic): the open flagged
       with the close 0.2 ns early and the fault-free pair clear with it 0.2 ns late at every
       corner (R25)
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
     - Partly fixed. The sensor was rebuilt with offset storage and a transfer of 0.91 onto
       the pair gates, and the CAL pin places the threshold within half a step of its target.
       The open holds 5.1 mV at the gates at tt, short of the 8 mV budget (design notes).
     - smoke and detect print open_gate_mv and clean_gate_mv with their margins; the budget
       line is on the pending list
   * - R12
     - Gain from hold node to latch is 0.7 to 1.8 and moves 2.5 times over corners, so the
       latch offset referred to the input is largest at fs_hot, which matches the trimmed
       errors of the first CI run (7.06 mV at fs_hot).
     - serious
     - Fixed. The pair gates sit at half VDD behind series MIMs, the preamp stores the pair's
       offset on MIMs onto the latch inputs in every compare, and the trim bench measures the
       threshold through the latch itself. Gain 7.5 to 7.7 at tt over 20 samples.
     - threshold_error_mv; trim bench prints gain and chain gain at every corner
   * - R13
     - Trim figures were taken at the hold nodes, where the span looks like -31 to +34 mV, but
       at the pair input the span is only about -17 to +18 mV at tt.
     - serious
     - Fixed in the bench. The trim bench measures at the pair gates, end to end at codes 0
       and 15; the span is short of -30 mV at code 0 in some samples (pending list).
     - trim bench: span_low_mv, span_high_mv, step_mv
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
     - Fixed for the trim bench: the chain deck has ctrl, the sensed line and a write current
       of about 6 fC a write, so its drops and timing are the macro's. The false-flag route on
       the sample's own draw is the next step.
     - threshold_error_mv; false_flags (pending)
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
     - Fixed on the schematic: hold wires 4 fF each and gate wires 2 fF each, both shielded to
       VDD, the tap wire 5 fF, each with its length assumption in the sensor netlist, until
       layout. The gate wires went from VSS to VDD with the ripple fix (design notes, "Hold
       nodes following the supply ripple").
     - ripple_shift_mv, threshold_error_mv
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
     - Fixed. The sensed line goes back on its bypass from the window's close to the falling
       edge, so whatever it draws later in the write never reaches the sense element.
     - droop_mv; the droop bench prints the whole-cycle and the in-window peak
   * - S2
     - A 12 mV open difference cannot coexist with the 35 mV droop cap, by the charge bound.
     - serious
     - Plan budget set from the charge bound (at least 8 mV at the pair input); the rebuilt
       sensor holds 5.1 mV at tt (attempt 1, design notes).
     - open_flagged, droop_mv; pending list (open_gate_budget)
   * - S3
     - Trim units parked off the hold node divide the held signal when connected afterwards.
     - serious
     - The units are the hold capacitance and stay on the hold node through the window; their
       plates are held at VDD by 4 um pull-ups so that the code does not move the held signal.
     - threshold_error_mv
   * - S4
     - A pair gain of 6 has no headroom with the gates near VDD at fs_hot.
     - serious
     - Fixed. Gates at half VDD; the pair keeps 372 to 407 mV across it at tt (trim bench).
     - trim bench prints pair_vds_mv and gain at every corner
   * - S5
     - The ripple budget counted too little lag per ns of time constant and left out the
       supply step that each hold node keeps through its VSS-referred capacitance.
     - serious
     - Hold nodes carry only the dummy switch's channel (about 1.6 fF) to VSS; their wires and a
       40 fF MIM each go to VDD, and the gate wires too, so each hold node follows the supply
       between its close and the compare (design notes, "Hold nodes following the supply
       ripple"). With the 0.26 um sense element and 1 um line selects the droop bench measures
       a sense time constant of 1.75 ns at ss_cold, over the plan's 0.8 ns, while the ripple
       shift stays at most 1.52 mV (CI of c54bd19; pending list, sense_time_constant).
     - ripple_shift_mv at every corner; droop bench tau_ns
   * - S6
     - The revised CPU budget did not total.
     - serious
     - The README carries the measured CPU of each bench from the CI run.
     - CPU table in the README
   * - R25
     - The window closed on the rising edge of the open's signal; a close 0.17 to 0.36 ns early
       missed the open at every corner.
     - serious
     - The close waits one MIM delay stage (about 0.3 ns at tt) after the replica detector, and
       the kick and the bypass edge wait one more stage after it.
     - window bench swept from -0.5 to +0.8 ns at the five corners (make window-margin, commit
       b8ca548, schematic): open flagged at -0.2 ns and fault-free clear at +0.2 ns at every
       corner; open_flagged
   * - R26
     - The pin procedure could not place the threshold, only find where it crosses the
       zero-input level.
     - serious
     - CAL pin: B's calibration unit kicks q onto B with KICK during the search; the lowest
       clear code with CAL high leaves the threshold between q and q plus a step above the
       zero-input level (README procedure).
     - trim bench prints threshold_mv (the threshold less the zero-input level) per sample
   * - R27
     - Held figures were read at hold nodes while a switch was still closing, and the lean deck
       left the idle bits of the word unwritten.
     - serious
     - Every held figure is read at the pair gates as KICK starts to rise, both sample switches
       off; the lean deck left the product (design notes).
     - smoke, detect, ripple, trim benches; the false-flag route's check (next step)
   * - R28
     - The pair was in triode at fs_hot with gain 1.86.
     - serious
     - As R12: gates at half VDD behind series MIMs, offset stored, loads raised.
     - trim bench prints gain and pair_vds_mv at every corner
   * - R29
     - Trim figures were taken at the hold nodes, the span was never measured, transfer 0.55.
     - serious
     - Measured at the gates at codes 0, 8 and 15 end to end; transfer 0.91.
     - trim bench; pending list (trim_span)
   * - R30
     - The CPU budget cannot hold every row inside CI.
     - serious
     - Not fixed yet; the hierarchical false-flag route is the next step. The trim bench's cost
       on the chain deck is in the README's CPU table.
     - CPU table in the README
   * - R31
     - The kick rose while B's switch was still closing, and the trim bench kicked at a timing
       the macro never has.
     - moderate
     - The kick and the bypass edge wait one delay stage after the close; the trim bench drives
       the sensor with ctrl's own timing on the chain deck.
     - threshold_error_mv
   * - R32
     - Detection was judged at code 8, not at the code the procedure picks.
     - moderate
     - The CAL procedure picks code 8 on the nominal netlist at tt (chain deck, the trim bench's
       search), the code that smoke and detect hold at every corner; it was code 7 until A's
       threshold unit stopped kicking (design notes, "Threshold unit on A centred the trim range
       off zero").
     - open_flagged, function_corners
   * - R33
     - The open was flagged with about 1 mV to spare at the pair input.
     - serious
     - Smoke and detect print the margin at the gates beyond the threshold for the open and the
       fault-free pair; the open's margin is still small (pending list, open_gate_budget).
     - open_flagged; smoke and detect gate margins
   * - S7
     - A CAL input of target less half a step is only 2.2 sigma of the fault-free spread.
     - serious
     - Not met since F1: q is 0.86 mV at the gates at tt, 2.9 sigma of the zero-input level
       (0.30 mV) and 2.5 of the fault-free pair (0.35 mV) over 20 samples (CI of c54bd19).
       Compares that flip cells sit 1.65 to 2.85 mV lower, so trimmed fault-free pairs clear by
       2.62 mV or more (pending list, cal_input_q).
     - trim bench; false_flags (pending)
   * - S8
     - The hierarchical route had no write-timing mismatch.
     - serious
     - Not built yet (the column deck of the false-flag route).
     - false_flags (pending)
   * - S9
     - The route's cross-check compared two statistical draws.
     - serious
     - Not built yet.
     - pending list (false_flags)
   * - S10
     - The CPU table left out the CAL search and later parts.
     - serious
     - The trim bench's CAL search is measured in the CPU table; the other parts come with
       their issues.
     - CPU table in the README
   * - S11
     - KICK, CAL and the bypass edges could land while a sample switch still conducts.
     - serious
     - KICK and the bypass edge come from detk, one MIM delay stage after the close; CAL is a
       registered input held for the whole cycle and acts only through the kick; the droop
       bench's whole-cycle peak covers the bypass edge.
     - smoke prints switch_off_spare_ns: 0.42 ns at ss_cold, 0.13 ns at ff_cold (single smoke
       runs, final netlist); threshold_error_mv, droop_mv
   * - R34
     - A part trimmed by the CAL procedure misses the open at the weak corners; no bench ran
       detection on a trimmed, mismatched part.
     - serious
     - The trim bench runs, after the search, an open compare and a fault-free compare at the
       chosen code in every sample at every corner, on the line's real cells, and prints
       open_flagged_trimmed, clean_flagged_trimmed and both margins in mV and in sigma. Closing
       it needs about twice the open's separation at the weak corners (open_gate_budget),
       which waits until the specification is built.
     - trim bench; README counts; pending list (open_gate_budget)
   * - R35
     - The chain deck's write was a behavioural current running the wrong way over corners,
       and its search wrote 20 uA where the procedure flips no cell.
     - serious
     - The chain deck drives the line with its sixteen cells, word-line drivers, precharge,
       column mux write pass and write drivers, every bit of the word written; the search
       writes what the cells hold. A line current beside the cells, zero outside the
       threshold's compares, is the only bench stimulus. Checked against smoke on the nominal
       netlist at tt (design notes, "Chain deck against the macro").
     - trim bench; make chain-check
   * - R36
     - Only the preamp's offset was stored; the latch tripped at -10 and +29.6 mV at its inputs
       at sf_hot.
     - serious
     - A second resistor-loaded stage between the 40 fF storage capacitors and the latch stores
       its own output offset on a second pair of 40 fF capacitors, released one MIM delay stage
       after the first; the chain gain to the latch inputs is about 31 at tt, and the latch
       trip level at the gates is printed per sample.
     - trim bench prints latch_trip_mv; design notes, "Latch offset behind a second stage"
   * - R37
     - There was no noise estimate.
     - serious
     - ``.noise`` runs of each phase at the five corners (make noise), added as an estimate:
       0.45 to 0.55 mV rms at the gates; margins are printed in sigma of mismatch and noise;
       the README's procedure reads each code five times.
     - design notes, "Noise estimate"; trim bench margins in sigma
   * - R38
     - At another corner the trim bench took the zero-input level from the typical process,
       and nothing showed that the two processes draw alike.
     - moderate
     - The zero-input level at a corner comes from a compare in the corner's own process.
       Every drawn instance value (MOS w, l, delvto, factuo, the poly resistors' draws, the MIM
       scale) of a parse-only run under the corner's header and its typical rewrite is
       compared, and any difference stops the bench.
     - trim bench prints draw_same at every corner but tt; unit test of the comparison
   * - S12
     - Placement alone cannot close detection on trimmed parts at ss_cold and sf_hot.
     - serious
     - Not fixed: the placement sum of each corner is in the open_gate_budget row of the
       pending list with the counts of trimmed samples that flag the open.
     - pending list (open_gate_budget)
   * - S13
     - A trim finest near the mid code breaks the span and error rows.
     - serious
     - The trim stays uniform. The sequencer's rejection of a search that ends at code 0 or
       15 comes with the sequencer.
     - threshold_error_mv, trim_span; sequencer (pending)
   * - S14
     - The trim bench on real cells would not fit CI as first written.
     - serious
     - One read per code; at the other corners only the search, the zero level, the verdicts,
       a two-compare threshold and the mid code's read. Its CPU is in the README's table; it
       stays above the 150 CPU minutes asked, because the typical search is repeated at every
       corner (pending list, trim_cpu).
     - CPU table in the README
   * - S15
     - The real-cell bench could not measure its own figures, and the deck check compared held
       differences only.
     - serious
     - The line current is the declared stimulus; the draw is compared instance by instance;
       make chain-check prints the thresholds at codes 7, 8 and 9 and the margins beside
       smoke's figures.
     - trim bench; make chain-check; unit tests of the draw comparison
   * - S16
     - Larger latch devices cannot reach a 1 mV latch offset.
     - serious
     - As R36: a second offset-stored stage rather than larger latch devices; resolution times
       measured at ff_cold and at ff, 85 C and 1.08 V.
     - trim bench latch_trip_mv; design notes
   * - F1
     - From a settled start, code 8 missed the open at ss_cold, sf_hot and ff_cold (a review's
       bench) and sf_hot (detect).
     - serious
     - 0.26 um sense element, 1 um selects, CAL unit on a half tap.
     - detect, trim bench
   * - F2
     - TRIM is not registered and sets the kick while KICK is high; a change during a compare
       cycle gives that compare another code's threshold.
     - moderate
     - The pin table asks for TRIM steady from a compare cycle's rising edge to the next.
     - README pin table
