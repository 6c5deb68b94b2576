Design notes
============

Each failure met while the macro was built, with its cause and its fix. Figures come from
schematic simulations at tt unless a corner is named.

Line capacitance five times the plan's figure
---------------------------------------------

The first sensor, on a line of 32 cells, sampled 8 to 9 mV for a good write and moved by only
about 2 mV when the cell carried a 500 kOhm pull-up drain open. The plan had counted 1.2 fF a
cell on the line. A cell sized for matching puts about 7.5 fF there, because every idle cell's
high node and the gates on it hang on the line through a conducting pull-up. With the hold
capacitor on VS the node held about 500 fF, so the drop was set by charge rather than by
current times resistance, and the 0.3 ns time constant was out of reach.

The fix has three parts. The lines are split by column parity as well as by row pair, 16 lines
of 16 cells, which halves the line (the neighbor of a cell has the same parity, so a compare
still stays on one line). The hold capacitors went from 100 fF to 60 fF with the kick tap scaled
to keep the trim step. The detecting write direction was changed to the one in which the open
pull-up must charge the rising node, where the good cell draws about twice the faulty cell's
charge (12 against 6 mV on a 32-cell line, scratch bench of the sensor with a line of cells).
The threshold at the mid trim code was lowered from 9 mV to 5 mV to match the smaller sample.
The sense time constant stays at about 1 to 2 ns, so the ripple row carries the R2 risk.

Sample direction of the plan
----------------------------

The plan carried detection by the write in which the open pull-up is on the falling side,
where the open removes the contention current. In the schematic the contention charge is only
about 1.2 fC of the 6 fC that a write draws, so that direction moves the sample by about 2 mV.
The write that raises the open side loses the pull-up's share of the rising node's charge,
about 2.5 fC, because the node then rises only through the access device and the 500 kOhm.
The sequencer's four compares per pair include both directions, so the open is still tested
in the direction that shows it.

Sensor comparator and resets
----------------------------

Three faults were found and fixed in the sensor's own benches. The latch comparator drove the
flag latch directly, whose state loaded it unevenly and asked for about 10 mV more input, so
inverters now isolate it. Comparator kickback wiped out the preamplifier's difference, so each
preamplifier output has 100 fF to VDD. Reset switches of 0.5 um left about 7 mV on the hold
node, which carried into the next compare, so they are now 6 um.

Control timing
--------------

The hold reset cannot start at 0.1 ns after CLK, because the guard decode settles about 0.31 ns
after CLK at tt. It now runs from about 0.52 ns for 0.23 ns, and a test write starts its word
line later (about 0.91 ns) so that the sample window opens before the word line. The replica's
flip is detected on its BLB because the bit cell exposes no inner node, which closes the window
about 0.4 ns after the replica's own node crosses mid-supply.

Generated decoder names
-----------------------

The first generated row decoder gave two devices the same name (an inverter of row 10 and the
first device of the NAND of row 1), which ngspice refuses. Gate devices now carry an underscore
before their index.

Operating point of the whole macro
----------------------------------

The operating point of the whole macro took minutes in gmin stepping and did not finish in
one run, so every macro bench starts from given states (``uic``) with the cells, the output
latches, the flag latch and the hold nodes preset, and the first clock edge 2 ns later.

Package resonance and simulation time
-------------------------------------

A package of 0.5 Ohm and 1 nH on 9.6 pF of decoupling rang near 1.6 GHz after every clock edge
and held the simulator to small steps for most of each cycle (794 accepted points in the
first 22 ns). Plate and via resistance of 4 Ohm in series with 21.6 pF of decoupling and a
2 Ohm package resistance damp it (545 points). A macro cycle still costs about one CPU minute,
five to ten times the plan's estimate, because the PSP model costs about 11 us a device and
iteration and every edge cluster needs 100 to 200 points. The pattern, false-flag and opens
benches therefore run outside CI.

Mismatch draws do not carry between netlists
--------------------------------------------

A threshold measured on the sensor alone changed by 0.2 to 0.4 mV when two unrelated devices
were added before or after the sensor in the same deck, with the same seed. ngspice draws each
device's mismatch from one stream in netlist order, so the sensor inside the macro does not
get the draws of the sensor alone. A trim code found on the sensor alone therefore does not
trim the macro's sensor, which the false-flag bench has to solve before its row can be met.

CPU time of a run
-----------------

``rusage totcputime`` prints nothing in this ngspice build, so every bench printed ``nan`` for
its CPU time. The benches now take the CPU seconds of each finished ngspice process from the
operating system (``getrusage`` of the children).

The compare on the TEST edge sensed another line
------------------------------------------------

The first smoke run on the finished macro wrote the cell under test and its neighbor without
a flag. The cycle that tries a compare on the TEST edge addressed the other column of the
pair (``ADDR[0] = 1``), which is the other line of the row pair, so the cell-under-test write
that followed was a line change and ctrl rightly opened no A window. The blocked compare now
addresses the same line as the pair that follows it. This was a bench fault, not a design one.

Hold reset too short and glitching
----------------------------------

Waveforms of the smoke bench at tt showed reset pulses of 85 to 240 ps against the 160 ps
meant, a reset that left hold A about 60 mV short of VDD, and an 85 ps reset glitch in a
guarded cycle while the guard decode settled after the delay tap. The short reset made the
A sample draw its shortfall from VS, which moved the A sample by about 20 mV against B and
hid the open. The reset now runs from tc (0.55 ns, 0.16 ns after the guard decode settles) to
a new tap tr (0.95 ns), the sample window opens two gates after tr, and a test write raises
its word line at a new tap tw (1.25 ns) so that the hold node has settled onto VS before the
cell is written. The write word line ends at tg, moved from 1.64 to 2.46 ns, which keeps
1.2 ns of test-write word line. Reads keep their timing; ``td`` and the sense enable did not
move. (All taps later moved 0.2 ns with ``ta``, see below.)

Charge injection of the sample and reset switches
-------------------------------------------------

With the reset fixed, the open was flagged by less than 1 mV at the pair gates. The 6 um
reset switch and the 2 um sample switch dumped their channel charge on the hold node (about
+10 to +15 mV) and the opening sample switch shared it onto VS, which sat up to 10 mV above
VDD at the start of the write. Half-width dummy switches, turned on by one more inverter as
each switch turns off, now sit on the hold side of every reset and sample switch and on the
VS side of every sample switch. Before the write, VS and the hold nodes now sit within about
1 mV of VDD (smoke bench waveforms at tt, schematic).

Threshold placed at the middle of the signal
--------------------------------------------

The smoke bench at tt then held about 11 mV of drop for a fault-free write and about 4.4 mV
for the write into the open cell, at the moment the window closes, so a fault-free pair held
a difference of about 0.3 mV and the faulty pair about 6.6 mV. The 5 mV threshold at the mid
code left 1.6 mV on one side and 4.7 mV on the other. The fixed kick capacitor was halved (to
1.22 um, just over the MIM minimum), which puts the mid-code threshold near 3.5 mV, and the
trim search aims at 3.5 mV. A 4 um sample switch, tried for a closer follow of VS, gained
only 0.3 mV and once stopped the sensor bench on a too small time step, so the switch stays
at 2 um. Most of the fault-free signal is lost to capacitance: the hold node (about 125 fF
with its trim units), VS and the 16-cell line share about 2.5 fC of difference charge.

Write enable in a read after a write at ss_cold
-----------------------------------------------

CI's first whole run failed the smoke bench at ss_cold: the cell carrying the open, written to
1 and held for 100 ns, read back 0. Its waveforms showed WE pulsing to 0.76 V for about 0.3 ns
at the start of the read, while the word line rose. The first tap ``ta`` (0.26 ns after CLK at
tt, a plain inverter chain) reached the write-enable gate before the registered WEN had fallen
after the previous cycle's write, because the input registers' clock-to-output is slower than
four inverters at ss_cold. The pulse drove the bit line of the read column low and wrote the
cell with the weak pull-up to 0; a healthy cell survived it. ``ta`` now starts with a MIM delay
stage and sits at about 0.46 ns at tt, after the registers have settled at every corner, and
every later tap moved with it. Read access grows by about 0.2 ns.

Metastable comparator in the threshold search
---------------------------------------------

The threshold search steps the B sink current by bisection, so its last steps put the latch
comparator next to its trip point. About one run in twenty then stopped on a too small time
step at an unrelated node (tenb or VS), the same way with a 2 or 4 um sample switch and with
or without dummies on VS, and again when the run was repeated alone with the same seed. In
two such runs repeated alone, a resistance of 1 TOhm from every node to ground (``rshunt``)
and a current tolerance of 100 pA (``abstol``, default 1 pA) together let both finish, where
each alone let only one finish; they move the held differences of the other steps by about
3 uV. Trapezoidal integration also finished but moved the trip by 0.7 to 2 mV, so it was not
used.

Hold nodes half referred to VSS
-------------------------------

CI's first whole run measured a ripple shift of 9.0 to 9.6 mV at every corner against a 2 mV
limit. The A hold is sampled a cycle (20 ns) before B, and a 10 MHz ripple of 20 mV moves VDD
by up to about 23 mV between the two samples. Each hold node carried its 60 fF capacitor to VDD
but also about 58 fF of kick and trim units whose plates sat at VSS, so it kept about half of
that supply step as a false difference. The kick plates and the tap now sit at VDD and step
down toward a tap about 0.067 VDD below it, with the fixed threshold unit and the bank that
steps with TRIMi moved to A (a downward kick on A is the same threshold as the upward kick on
B was). The ripple bench at tt then measured 0.99 mV (signoff sim ripple at tt, schematic).
What is left is mostly VS lagging VDD through the sense element (time constant 0.5 to 1.1 ns
over corners, droop bench) and the dummies' gate capacitance to VSS.

Compare clock at power-up
-------------------------

CI's second whole run failed the smoke bench at ff_cold and fs_hot: FLAG read 1 in the cycle
that tries a compare on the TEST edge, while the window and compare clocks stayed low in that
cycle. Waveforms of the first 6 ns at ff_cold showed the supply dipping to 0.1 V as the macro
started from 0 V nodes, ringing to 1.67 V, and CMPCLK firing once near 1 ns, before the first
clock edge, because the input registers (and with them the compare decode) power up in no
defined state. That compare set FLAG. The design has no reset pin and FLAG is defined only
from the first compare on, so the bench no longer judges FLAG before the first compare; in
the blocked cycle it now checks that FLAG holds whatever it held, besides the quiet window
and compare clocks.

Bench stops in CI's first whole run
-----------------------------------

Two macro benches stopped rather than reporting. The detect bench at fs_hot stopped on a too
small time step at 1.2 ns on the node between the package resistance and inductance, which had
no capacitance while the macro charged its nodes from 0 V; a 1 pF pin capacitance there let
the same deck pass 4 ns. The same kind of stop came back in CI's second run on the ripple bench
at ss_cold at 26.7 ns under the ripple source, and is on the pending list. The detect bench at
ss_cold raised on an output edge that never came (the read error itself); a missing access
edge is now counted as a read error with infinite access time instead of ending the bench.

Macro cycle cost on the CI machine
----------------------------------

The first two cycles of the smoke deck at tt (42 ns, KLU, gear) took 253 s of CPU at reltol
3e-4 (1060 accepted and 468 rejected timepoints, 5498 iterations) and 166 s at reltol 1e-3,
on the 2.0 GHz machine that runs CI here. A Newton iteration costs about 40 ms, of which the
device load is over 90 %. The whole smoke bench (13 cycles) took 22 CPU minutes at tt, so a
macro cycle costs about 90 to 100 CPU seconds, twice the figure the plan measured elsewhere.
Accepted timepoints gather at the rising clock edge, the falling clock edge and the input
changes 5 ns before each edge, about 300 a cycle. At that cost the pattern bench (128 cycles
a corner) and the false-flag bench (72 cycles a sample) cannot join CI beside the other
benches within its time limit, so both stay outside CI and on the pending list.

Newton tolerances are not a lever. The first three cycles of a false-flag pair deck (tt,
mismatch sample 1, run by hand with ngspice's ``rusage all`` beside other runs) took 2,161
timepoints (662 rejected) and 7,948 iterations, 3.7 a timepoint, in 174 CPU seconds, of which
the device load was 91 %. With ``abstol=1e-10`` the iterations fell by 0.5 % and with
``vntol=1e-5`` added by 3 %; the held A and B values moved by 4 microvolts at most. The cost
is the device count, not the iteration count, so the settings stay as they are.

Ring cost in the detect bench
-----------------------------

The inverter ring ran for the whole of both compare writes and set a timepoint at nearly every
stage delay. It now runs from 0.3 ns to 6 ns after each compare write's clock edge, and the
detect bench fails unless both sample windows closed inside that span. At tt the bench
(eleven cycles in two runs) took 28 CPU minutes on the CI machine.

Power bench ammeter not saved
-----------------------------

The first power run stopped on a failed measure, because the deck saved only the nodes it
named and the ammeter's branch current was not among them. The bench now saves
``vmacro#branch``. This was a bench fault.

Sample window closed early hides the open
-----------------------------------------

The window-margin bench moves the close of both sample windows in copies of the control block
and repeats the open compare and a fault-free compare (``signoff sim benches/long.toml window``
at tt, schematic). A close 0.19 ns late still flagged the open (held difference 7.28 mV
against 6.50 mV at the unmoved close) and passed the fault-free pair (0.95 mV). A close
0.23 ns early missed the open (0.19 mV held), and so did one 0.53 ns early (1.12 mV). The
same bench at all five corners (the runs of ``make window-margin``, bench code of commit 941fdc1) gave the same picture:
closes 0.12 to 0.35 ns late flag the open, and closes 0.17 to 0.36 ns early miss it at every
corner. The
open's deficit builds up late in the write, while the faulty node still charges through the
open, so a window that closes before it has built up holds almost none of it. The replica
close therefore has no margin on its early side. Two ways of making the early copy were
discarded first: taking the close from the replica's own QB, through a skewed inverter or with
a delay stage, moved it by +0.02 and +0.14 ns, not earlier. This is not fixed yet. The sensor
and window redesign has to place the close late enough in the write that 0.2 ns either way
keeps the open's difference, and the row stays on the pending list until then.

Trim search stops after the typical header was corrected
--------------------------------------------------------

The trim bench's rewrite of a mismatch header to typical kept the corner's resistor, capacitor
and bipolar sections, so the code was chosen partly at the corner. With the rewrite fixed, the
code search of a sample is the same at every corner, and in the CI run of commit 941fdc1 the
search of sample 16 at the mid code stopped on a too small time step at all five corners,
about 0.3 ns after the compare clock with the latch next to its trip. Three other runs stopped
the same way in their corner measurement (sf_hot 8, ff_cold 13, fs_hot 9), so 8 of 100 runs
gave no figure against 4 before. The worst trimmed error of the runs that finished went from
7.06 to 8.50 mV at fs_hot and from 5.58 to 4.59 mV at sf_hot. Neither the stops nor the error
are fixed yet. Both belong to the sensor redesign, in which offset storage takes the latch
out of the search's trip decision.

Looser tolerance for the pattern bench stopped two of its decks
----------------------------------------------------------------

The pattern bench's figures are logic levels and ns timing, so it was run once at reltol 1e-3
(gear and KLU kept, a later ``.option`` line overriding the header's) against its run at
3e-4 (``signoff sim benches/long.toml pattern --corner tt``, schematic, eight decks of 16
cycles). The six decks that finished read every bit right and moved the worst access from
1.820 to 1.841 ns (+1.2 %), and each took about 1,260 s of ngspice analysis time against
about 2,590 s at 3e-4, about half, with other runs sharing the machine during the 1e-3 run. Two
decks stopped on a too small time step at the package node (vpkgl), one at 14.7 ns and one
at 174.7 ns, as the smoke deck had at reltol 1e-3 with ``trtol=20``. The setting was
therefore not adopted: the pattern bench stays at reltol 3e-4, and its cost (about 200 CPU
minutes a corner) keeps it outside CI. This is the first recorded attempt at bringing the
pattern rows into CI.

A trim search repeats its draw in a new process
-----------------------------------------------

The same threshold deck of the sensor alone (mid code, tt, mismatch sections with seed 3) was
run in two separate ngspice processes. Both gave 2.29102 mV, to every printed digit. So
``sensor_bench.choose_code``, which runs one threshold deck a code, measures every code on
the same draw, and the chosen code serves the threshold measured on that draw. The code is not yet chosen inside one ngspice process
by ``alter``; that is still open (R16).

Lean pair deck
--------------

The false-flag row needs 20 mismatch samples of 72 macro cycles, about 2,300 CPU minutes on
the whole macro, so a lean deck of one row pair was built (``benches/lean_pair.spice``, run by
``benches/falseflag_lean.py``): ctrl, cellsupply and the sensor whole, the sixteen cells of
the sensed line, two word-line drivers, bit 1's column path, the precharge of the bitlines it
keeps, and devices of the same total width for the gate loads it drops. Its first lines say
what it leaves out and why. Without mismatch at tt it was run against the whole macro on the
same 32 compares (the whole-macro decks of the false-flag bench at tt, nominal, run as
``signoff sim benches/long.toml falseflag_chain``, a bench whose per-compare prints are now
part of ``benches/falseflag.py``; the lean decks by the same pair program, schematic).

- The first lean run held differences of -0.04 to -0.55 mV where the macro held +0.14 to
  +0.46 mV. Waveforms of three cycles of pair 0 showed two omissions: the line's 10 fF of
  wire (the line drooped 29.6 mV against 25.4 mV) and register outputs 0.2 ns later than the
  macro's (TSELQ, TCMPQ and WENQ cross 0.41 to 0.49 ns after the CLK source edge in the
  macro). Both were mended.
- After the mend the lean deck still lies 0.35 to 1.00 mV below the macro (mean 0.52 mV) on
  every compare. The waveforms show one difference: in the macro the input registers,
  decoder and the other bit slices switch at each clock edge and dip VDD by 3 to 7 mV through
  the package around both sample windows (1193.4 mV half a nanosecond after the A cycle's
  edge and 1196.8 to 1197.0 mV at the B cycle's, against 1199.7 to 1199.95 mV in the lean
  deck). A diagnostic deck of pair 0 with the input registers and the row decoder put back on
  the same VDD, driven as in the macro with their outputs unused, held -0.13 to -0.41 mV
  against the macro's +0.20 to +0.37 mV, no closer, so that is not the cause. The cause is
  not found yet; the other bit slices' writes and the odd-column cells, kept here only as
  gate loads, are still to be put back one at a time.
- A lean pair deck cost 251 to 255 CPU seconds for its nine cycles, about 28 s a cycle
  against 80 to 95 s on the whole macro, so even a faithful lean deck would cost about 700
  CPU minutes for 20 samples, beyond CI's budget beside the other benches.

The lean deck is therefore not the row's bench; ``benches/falseflag.py`` still runs the whole
macro. Finding what the lean deck misses is the next step; the sensor redesign, which stores the pair's
offset in every compare and rejects common supply movement, is the other way. This is the
first recorded attempt at bringing false_flags into CI.

A trim code from the sensor alone does not trim the macro
---------------------------------------------------------

The false-flag bench ran with mismatch for the first time at tt on the whole macro (``signoff
sim benches/long.toml falseflag --corner tt``, clean clones of commit 387bfa7, schematic):
three samples of the row's draw (seeds 1 to 3) and three of another (``--seed 4``, seeds
40001 to 40003). Its code was still chosen on the sensor alone. The macro's own FLAG rose at
0, 32 and 17 of the 32 compares of seeds 1 to 3 and at 32, 0 and 29 of seeds 40001 to 40003,
while the held differences of every compare lay between -0.88 and +1.52 mV at the hold nodes.
The hierarchical margin, the sensor-alone threshold at its own code less the largest held
difference of the macro, was +0.71 to +2.86 mV in all six samples, so the flags come from the
threshold and not from the pairs. Cause: the sensor-alone deck draws mismatch of its own, and
over these six draws its untrimmed threshold spread from -10.7 to +16.3 mV (codes 5 to 11
chosen), so a code found there leaves the macro's threshold anywhere within about one such
spread, below zero in four of the six samples. This is the failure that review finding R16
predicted. A sample cost 71 to 74 CPU minutes, so 20 samples cost about 1,450 CPU minutes.

Attempt 2 chose the code on the macro itself with compares that flip no cell: the cells hold
0, both writes of a compare store 0 over 0, and TRIM is stepped by bisection in one ngspice
process (``alter`` of the TRIM sources and repeated ``tran``), keeping the lowest code at
which the compare leaves FLAG at 0; the pair decks then run the same netlist and seed at that
code. On seeds 1 to 3 (same command, a clean clone of 387bfa7 with the new bench) the search
chose codes 4, 9 and 9 where the sensor alone had chosen 6, 7 and 8, and the zero-input
compare held 0.79 to 0.86 mV, the offset of the two sample paths. Seeds 2 and 3 then raised no
flag; seed 1 raised 27 of 32. In seed 1 the first compare of a pair deck flagged in three of
the eight pairs and every later compare flagged in all eight, at held differences of -0.28 to
+0.64 mV, below the 0.79 mV that the search's compare had held without a flag at the same
code. The search's compare was the first after the presets, like the first compare of each
pair deck, and a compare that follows another trips lower. The lowest clear code also puts
the threshold just above the zero-input level by construction (anywhere within one step
above it), which leaves no margin for that shift. A sample cost 81 CPU minutes with the
search.

Attempt 3 reads the second of two zero-input compares, so that the search sees a compare
that follows another one, as every compare after the first does. On seeds 1 and 2 (same
command, ``--samples 2``, schematic) the code of seed 1 moved from 4 to 5 (code 4 now flagged
at the second compare) and that of seed 2 stayed at 9; the zero-input compare held 0.58 and
0.77 mV. Both samples then raised no flag on the 32 compares (held differences -0.31 to +0.89
mV; hierarchical margins +2.75 and +0.72 mV). Seed 3 and the other 17 samples of the row were
not run with this search, which costs about 104 CPU minutes a sample (about 2,100 for the
row), so the row stays pending. The procedure still places the threshold anywhere within one
step above the sample paths' offset; a known calibration input is needed to place it within
half a step of its target.

The first version of the macro's code search kept its bisection state in vectors made by
``let`` after the first ``tran``. Such a vector belongs to that run's plot and is gone after
the next ``tran``, so the loop could not have read it (a small test deck showed this before
any sample finished, and that run was stopped). The state now lives in shell variables
(``set``), which a test deck with a stand-in FLAG showed to bisect correctly.

Sensor chain rebuilt for the pair gates
---------------------------------------

The third review measured why the sensor could not carry the specification: the transfer
switches shared the held charge onto about 89 fF of pair gate and kept 0.55 of it, the pair
sat with its gates near VDD and fell into triode at fs_hot (gain 1.86), and the latch offset
was stored nowhere. The sensor was rebuilt around the pair gates. The trim, threshold and
CAL units are now the hold capacitance itself (their plates sit at VDD or at the tap), with
no separate hold capacitor; a 320 fF series MIM couples each hold node onto its pair gate,
which a reset NMOS sets to vcm (half VDD) in the low phase, so no transfer switch divides the
charge; and the preamp outputs store the pair's offset on 40 fF MIMs onto latch inputs reset
to VDD, so the latch compares only what changed after the reset. The trim bench (chain deck,
nominal netlist at tt) measures a transfer of 0.915 from hold node to gate, a preamp gain of
7.60 and 386 mV across the pair; over the 20 samples at tt the gain is 7.51 to 7.65 and the
pair keeps 372 to 407 mV (``signoff sim signoff/comet.toml trim --corner tt``, schematic).

This is attempt 1 at the open's 8 mV budget at the pair gates. The smoke bench (``signoff sim
signoff/comet.toml smoke`` at each corner, final netlist, code 7) holds 5.06 mV of open
difference at the gates at tt and 3.41 mV at sf_hot, against about 3 mV at tt before, and the
open clears the threshold by 2.76 to 5.18 mV. The open's deficit is about 2.5 fC on about
260 fF of window capacitance (120 fF of line, about 45 fF on VS, about 95 fF on the hold node
with the series path to the gate), so the bound is about 9.6 mV at the hold node at tt and
the close keeps about 0.55 of it. Attempt 2 halved the trim units (two MIMs in series, tap
doubled) on the chain deck at tt: the gate signal per uA of write current fell from 0.678 to
0.640 mV, because the smaller node recovers faster through the sense element between the
write's end and the close, so less capacitance alone does not help; the held signal follows
the close's place on the droop and the sense node's time constant, which is already over its
0.8 ns budget at ss_cold. The next attempts are a later close (the window sweep) and a
sense element whose recovery is slower only inside the window.

Reset net named like the replica's reset
----------------------------------------

With the sensor's new low-phase reset, ctrl got an output port ``RST``, while its replica
cell already had an internal reset net ``rst``. SPICE names are not case sensitive, so both
were one net, and the replica's reset drove the sensor's. The internal net is now ``rrst``.

Compare clock falling on the stored offset
------------------------------------------

The chain deck showed the second of two identical compares 5.85 mV of gate difference away
from the first. The comparator clock ran while CLK was low and fell at the rising edge, as
the low-phase reset let go of the latch inputs. As it falls, the latch precharges its
internal nodes, and the gate capacitance of its 4 um input devices kicked both latch inputs
up by about 0.45 V, onto the offset just stored, which moved the preamp outputs too. CMPCLK
now falls when the reset starts, about 1 ns after the falling edge, so the kick lands while
the latch inputs are still held; the latch decides within 0.5 ns. The two compares now
differ by 0.13 mV on the nominal netlist at tt (trim bench, final netlist).

Trim plates following the hold node
-----------------------------------

The zero-input difference at the pair gates moved by 1.3 mV between codes 7 and 8 (chain
deck, nominal, tt; 1.30 mV at reltol 3e-5 as well, so not a tolerance effect). A plate that
the code selects was held at VDD through the window by one 1 um pull-up, one not selected by
two, so selected plates followed the hold node a little, and A and B select complementary
plates. The pull-ups gated by KICK are now 4 um, and the code moves the zero-input level by
0.13 mV.

Bypass edge lifted VS into the window
-------------------------------------

To take the event about 3.8 ns after CLK off the sense element (R24), the first change kept
the sensed line on its bypass except from tb until the window closed. Turning the 6 um bypass
off at tb then lifted VS about 9 to 11 mV above VDD, still settling through the sense element
when the window opened 0.5 ns later, and the hold node read as KICK rose sat above VDD for
the open's A write. The bypass of the sensed line is now off all through test mode except
from the window's close (the kick's tap, after both sample switches are off) to the falling
clock edge, so VS has the whole low phase to settle after the bypass lets go, and the line's
later draw still goes to the bypass. The smoke bench's floor on hold A now checks how far
hold A moved through its window rather than its drop below VDD, since hold A starts from the
reset level and ends at VS.

Included files lose their first line
------------------------------------

The chain deck's control block, written to a file that the deck includes, first started with
``.control``; ngspice dropped that line, took the block for netlist lines and expanded every
``$&`` to nothing, so the first run printed empty points. Both included files now start with a
comment. Vectors made by ``let`` after a ``tran`` belong to its plot and vanish with the next
one (see the false-flag note), so the chain deck's search state lives in the const plot, to
which each compare returns after it has printed its point.

Trim bench on the chain deck
----------------------------

The trim bench no longer runs the sensor alone with PWL timing (R31): ``benches/chain.spice``
holds the sensor, ctrl with its replica, and the sensed line (its bypass, select and NOR as
cellsupply draws them, 120 fF of cells, the other selects' junctions as 30 fF), with a write
current on the line from the word line's rise until the replica flips. Each compare is one
transient from the operating point, which is the low-phase reset. The CAL search, the
bisection of the threshold and the reads at codes 8, 0 and 15 run in one ngspice process at
tt. At another corner the search runs in a process of its own on the header rewritten to
typical with the seed kept, since the process sections cannot change inside a run. A run
costs about 130 CPU seconds at tt (15 transients) and a little less at the other corners, so
the 100 runs cost about 210 CPU minutes against the plan's 100. At reltol 1e-3 a run cost 82
seconds, but the zero-input level moved by 0.7 mV and the chosen code by one, so the bench
stays at 3e-4.

Lean pair deck leaves the product
---------------------------------

``benches/falseflag_lean.py`` and ``benches/lean_pair.spice`` were removed with the sensor
rebuild: no row used them, they drove the old sensor's ports, and their held differences lay
0.35 to 1.0 mV below the whole macro's ("Lean pair deck" above keeps the record). The third
review traced that gap to the lean deck's idle bits of the written word and to hold B being
read while its switch was still closing. The chain deck of the trim bench is the first part
of the hierarchical false-flag route that takes their place.

Pair gates stuck above VDD in the macro
---------------------------------------

The first macro runs of the rebuilt sensor read the pair gates at 0.8 to 1.4 V instead of half
VDD, and once the bench preset vcm, FLAG came out inverted at every corner. The macro benches
start from given node levels (uic), and the hold nodes rising to VDD in the first nanoseconds
pushed the gates up through the series MIMs. The gate reset was an NMOS alone, which cannot
pull a node down from above VDD less its threshold, and vcm itself was off with TEN: outside
test mode the divider let it float toward VDD, and after TEST rose it came back with a 16 ns
time constant while the first compares reset the gates onto it. The chain deck, which starts
from an operating point with TEST high, never showed it. The gate reset is now a transmission
gate, and the divider stays on (11 uA). On the nominal netlist at tt the CAL procedure then
picks code 7 (code 8 before), which the macro benches now hold.

Detect and ripple after the rebuild
-----------------------------------

The whole CI of commit 566724f (clean clone, schematic, 4105 s) failed two rows that the
single runs of the rebuild had not covered. The detect bench flagged the fault-free compare
at every corner and missed the open at tt, ff_cold and fs_hot, although the open's gates stood
5.5 to 8.9 mV beyond the threshold; the ripple bench measured 3.4 to 4.8 mV against 2 mV. Both
benches compared in the third cycle from the start, after one low-phase reset, while smoke
compares in the fifth. The macro benches start from given node levels, and the series MIMs
carry the hold nodes' start-up into the pair gates, so one reset left the gates, vcm and the
offset stored on the latch inputs short of their settled levels. Both benches now read twice
in test mode first. The detect bench then flags the open and passes the fault-free pair at tt
(margins 4.39 and 1.16 mV), sf_hot (3.14 and 0.64 mV), ss_cold (3.84 and 0.31 mV), ff_cold
(4.09 and 2.09 mV) and fs_hot (6.12 and 1.35 mV) in single runs (``signoff sim
signoff/comet.toml detect --corner C``, schematic, working tree of commit 12e3657); the
fault-free pair's margin at ss_cold is thin. The ripple shift fell to 2.67 mV at ff_cold (same kind of run), still over the row:
the series MIM refers about 40 of the hold node's 95 fF to the gate side rather than to VDD,
so each hold node keeps part of the supply's move between the A and B samples. That is
attempt 1 at the ripple row on the rebuilt sensor, on the pending list.

Hold nodes following the supply ripple
--------------------------------------

After the warm-up reads the ripple shift was still 2.67 mV at ff_cold (attempt 1 above). The
chain deck reproduces it: with VDD carrying the bench's 20 mV, 10 MHz ripple at 0 and 90
degrees, the held difference at the pair gates moved by 2.54 mV at ff_cold and 2.45 mV at tt.
Logging each hold node less VDD through the run showed why: between A's close and B's, each
hold node followed the supply by only about 0.81, because the 320 fF series MIM ties it to a
pair gate whose own capacitance (pair, reset switches, wire) follows the supply much less. So
A, held for a cycle, kept about a fifth of the supply's move, and B did not. Moving the 2 fF
gate wire from VSS to VDD gave 2.06 mV; 10 fF from each gate to VDD gave 1.85 to 2.20 mV and
cut the transfer to 0.88; 20 and 40 fF from each hold node to VDD gave 2.00 and 1.58 mV. Attempt 2
adds a 40 fF MIM from each hold node to VDD and shields the gate wires to VDD, as the layout
will (R20): the chain deck gives 1.38 to 1.60 mV at the five corners, and the gate signal per
uA of write current moved by less than 1 % (0.669 mV/uA at tt), since the held drop follows
the sense node's recovery rather than the hold capacitance. The macro's ripple bench then gave
1.44 mV at ff_cold and 1.38 mV at sf_hot (``signoff sim signoff/comet.toml ripple --corner C``,
schematic, commits 755f943 and 6bb5620), and the row is met. The chain runs were exploratory,
in a run folder outside the repository, on the nominal netlist.

The larger hold nodes divide every kick by more: the step per code at the gates fell to 0.70
of its value (3.97 to 2.77 mV at tt, chain deck), so the tap moved from 0.058 to 0.083 VDD,
which brought it back to 3.96 mV on the same measure and 4.42 to 4.53 mV over the trim bench's
20 samples at tt (``signoff sim signoff/comet.toml trim --corner tt``, commit 755f943).

Threshold unit on A centred the trim range off zero
---------------------------------------------------

The trim span at the pair input reached +31.5 mV at code 15 but only -22.7 mV at code 0 in the
whole CI of commit 566724f: the range was centred near +4.4 mV. A's threshold unit kicked A at
every compare and raised the threshold at every code by about q, while the CAL procedure
already places the threshold between q and q plus a step above the zero-input level at
whatever code it picks, so the fixed kick only moved the range. Attempt 2 at the span keeps
A's unit as a match of B's CAL unit (B's devices with CAL held low), so both hold nodes still
carry the same capacitance, and never kicks it. On the nominal netlist at tt the procedure now
picks code 8 and leaves the threshold 1.9 mV above q, about the middle of a step (code 7 left
it 0.6 mV above q before); the macro benches hold code 8. Over the 20 samples at tt the span
is -35.8 to -26.2 mV at code 0 and +30.8 to +40.6 mV at code 15 (trim bench at tt, commit
755f943): each sample's comparator offset, which its code takes out, moves both ends together
by up to about 4 mV, so the range of about 67 mV is just short of covering -30 to +30 mV in
every sample. Attempt 3 raised the tap to 0.097 VDD on the chain deck (exploratory, nominal):
the step at the gates rose by 15 % at ss_cold and fs_hot, which would cover the span but puts
the step above the 4.7 mV budget at every corner but ss_cold, so it was not kept. With four
trim bits, the span and the step budgets meet only if the step stays near 4.6 mV at every
corner and the offsets stay near their tt spread.

With the threshold higher in its step, the detect bench's margins moved toward each other: at
sf_hot the open clears the threshold by 1.57 mV and the fault-free pair by 2.19 mV, at ss_cold
by 2.26 and 1.86 mV (``signoff sim signoff/comet.toml detect --corner C``, commit 755f943),
against 3.14 and 0.64, 3.84 and 0.31 mV at code 7 before.

Sense time constant and the line selects
----------------------------------------

The sense node's time constant was 1.07 ns at ss_cold against the plan's 0.8 ns. On the chain
deck (exploratory, nominal, ss_cold) a wider sense element gave 0.82 ns at 0.6 um (attempt 1)
and 0.68 ns at 0.7 um (attempt 2), but cut the gate signal per uA of write current by 10 and
19 %. The line's select PMOS sits between the line's 120 fF and VS, and the fifteen idle
selects hang about 30 fF of junction on VS. A 1 um select gave 0.88 ns at 2 % more signal on
the chain deck, a 0.5 um one 0.71 ns at 4 % less (attempt 3). The selects are now 0.5 um; the
droop bench measures 0.69 ns and 123 fF at ss_cold (``signoff sim signoff/comet.toml droop
--corner ss_cold``, commit 6bb5620), and the whole-cycle peak droop fell to 24.3 mV there. In
the macro the open's held difference at the pair gates fell more than on the chain deck, whose
write is an ideal current: 3.43 mV at ss_cold in smoke (3.99 before) and 3.38 mV at sf_hot in
detect (3.59 with the 2 um selects), where the open still clears the threshold by 1.50 and
1.47 mV (same kind of runs, commit 6bb5620).

The open's signal against the sense resistance
----------------------------------------------

Attempt 3 at the 8 mV budget for the open at the pair gates raised the sense element's
resistance on the chain deck (exploratory, nominal netlist of commit 755f943): 0.4 um wide
gave 12 % more gate signal per uA of write current at ss_cold and 9 % at tt, 0.5 by 0.16 um 9
and 10 %, for 31 and 22 % more time constant at ss_cold. The held signal grows about a third as fast as
the time constant, so no sense element reaches 8 mV from about 3.4 mV at the weakest corner;
the open's charge deficit on the window's capacitance bounds it (attempt 1). A shorter line
(fewer cells behind each select) would raise the bound and is a change of the array's
partition, not of the sensor.

Window sweep stopped unfinished
-------------------------------

The window bench (``make window-margin``) was started on the netlists of commit 6bb5620 at the
five corners side by side, seven swept runs per corner at a time. After 80 minutes its first
seven runs per corner had not ended, and with seven more per corner to follow it could not
finish inside the bench's 120 minutes, so it was stopped. A reduced sweep of four shifts
(-0.3, -0.2, +0.2 and +0.3 ns, through WINDOW_SHIFTS) was stopped too, after 55 minutes, to
leave the machine to CI: its unswept runs had ended in about 7 CPU minutes for 8 macro cycles,
but each swept run had used 22 CPU minutes without ending, with twenty runs on eight cores.
The only difference in a swept run is the close taken from tw through an ideal lossless line;
that the line holds ngspice's time step down is a guess, not measured. The unswept runs give the close 1.49 ns after tw at ss_cold, 1.16 at sf_hot, 0.91 at
tt, 0.77 at fs_hot and 0.60 at ff_cold. The next step is a delay that does not hold the time
step down (a lossy line, or the close stage with a trimmed load), timed on one swept run
before the whole sweep, and the sweep run one or two corners at a time.

Window sweep
------------

Cause of the slow swept runs, measured on the window decks of commit 6bb5620 at tt (single
ngspice runs outside the bench, three to six side by side on eight cores): the first 20 ns of
the unmodified deck took 538 accepted time points (231 rejected) and 93 s of CPU. Driving detm
through XSPICE bridges and a digital inverter of the same delay took 1182 points and 178 s, and
still 1139 points with detm held high by a constant source while the bridges stayed in the
deck; the whole 162 ns swept run (+0.2 ns) took 942 s of CPU against 535 s unmodified, and the
lossless-line copy had used 43 CPU minutes at 102 ns of 162 when it was stopped. With no
bridge and no line, detm from a piecewise-linear source took 542 points and 81 s, and 557 points
and 88 s when the source is scaled by the local VDD through a behavioural source. An extra
voltage source elsewhere in ctrl (538 points) or the sparse solver switched off (1139 points
with the bridges) changed nothing. So the line and the bridges each doubled the time points of
the whole deck, not only near the close; the line's own delay was not the cause. The line also
dropped detm in every cycle, reads as well, after tw, where the close stage drops it only
when the replica detector fires in a test write.

Fix: the bench's unmodified run writes detm and VDD, and each swept copy replaces the close
stage with a piecewise-linear source, scaled by the local VDD, that repeats each of detm's
edges at its measured 20 to 80 % time, moved by the shift. Nothing before detm depends on it,
so the edges are those that the copy's own detector gives. The source drives detm with no
output resistance, where the close stage's output has some; the shifts are measured at the
sample switches against the unmodified run.

The sweep then ran whole (``make window-margin``: ``signoff sim benches/long.toml window`` at
the five corners side by side, two swept copies each, schematic, commit b8ca548, whose
netlists are those of 78397d6): 93 minutes on eight cores, 7736 to 8054
CPU seconds a corner. Every shift reached its target within 0.01 ns at the sample switches,
and the copy at 0 ns repeated the unmodified run's open margin within 0.12 mV. The open was
flagged from -0.5 to +0.8 ns at ss_cold, from -0.5 to +0.5 ns at sf_hot, from -0.4 to +0.8 ns
at tt, from -0.3 to +0.8 ns at fs_hot and from -0.2 to +0.4 ns at ff_cold, the narrowest; the
fault-free pair stayed clear at all fourteen shifts at every corner, by 1.85 mV at least. With
the close 0.2 ns early the open cleared the threshold by 1.21 mV at ff_cold (worst) to 2.35 mV
at ss_cold; with it 0.2 ns late the fault-free pair stayed clear by 2.18 mV at ss_cold (worst)
to 3.39 mV at ff_cold. An early close loses the open where the write has not yet ended (ff_cold
and fs_hot at -0.4 ns, where both pairs read about -3.5 mV); a late one loses it as the
pull-ups of the neighbour catch up (ff_cold from +0.5 ns, sf_hot from +0.6 ns).

Trim bench on the line's real cells
-----------------------------------

The chain deck's behavioural write current drew 7.9 fC at tt, 10.2 at sf_hot and 5.4 at
ff_cold, the wrong way over corners for a cell (R35), and its search wrote 20 uA where the
procedure writes cells that flip nothing. ``benches/chain.spice`` now drives the sensed line
with its sixteen cells (rows 0 and 1 of the eight even columns), the two word-line drivers,
and for every bit the precharge, the write half of the column mux (its decode and write pass;
the read decode, which a write holds off, is left out) and the write driver, with estimated
bitline and word-line loads for the cells not drawn. Every bit of the word is written in every
write. The cell of row 0, bit 1 carries the 500 kOhm pull-up drain open; the fault-free compare
uses bit 3's pair. The only bench stimulus is a current source on the line, zero except in the
B write of the threshold's compares. A compare costs about 17.6 CPU seconds at tt on the
nominal netlist (nine compares in 158 s), against about 8.7 s on the old deck; leaving out the
column mux's read decode, the odd columns' precharges and the data buffers saved only 8 %.

The threshold is no longer found by bisecting a write current over a fixed range. A compare
of writes that flip no cell at the held code gives the zero-input level and the lower end of the
bracket, the first compare with the line current aims where the latch inputs' difference would
cross zero, and each later one bisects the bracket; tt takes three such compares, the other
corners two. The bracket ends about 0.9 mV wide at tt, and the threshold is its middle.

The first corner runs read the fault-free pair about 4 mV below its true held difference. The
clock-phase sources of the deck (TSEL, TCMP) covered only two compares, so the third compare of
a transient wrote A with TSEL high. They now cover four.

Each run at a corner other than tt repeated its sample's CAL search at tt, four of its nine or
so compares, which is the same ngspice computation as the search in that sample's tt run: the
point lines of the tt run's search and of the ss_cold and fs_hot runs' searches of sample 1
were identical to the last digit in the CI of commit 2c0db86. Each run now records its search's
point lines and chosen code beside its folder, under a key of the typical header without its
comment lines, the netlist, the deck, the open case and the search's control lines, and a
corner's run takes a record of its key in place of the search, or runs the search where no run
has recorded it yet. The fs_hot run of sample 1 then printed the same figures in 118.8 CPU
seconds in place of 242.2 (``benches/trim.py`` run alone in a copy of that run's folder with
the record beside it, schematic).

Noise estimate
--------------

ngspice's devices are silent in transient, so the noise at the pair gates is an estimate from
``.noise`` runs of each phase at its operating point (``make noise``: ``benches/noise/``,
nominal models, schematic, no KLU), added by hand as independent terms. Charge that reaches a
storage node by conduction counts as stored; output noise of the preamp stored 30 ns before the
compare is weighted by 2 sin^2(pi f 30 ns). A lone 220 um rppd load gave 1.000 of 4kTR at every
corner, so the loads make noise, and they contribute 56 to 94 uV at the gates at the compare.
The kit's on-state sense PMOS gives 1.38 times the density of 4kTR for its DC resistance, which
puts hold sampling above plain kT/C (272 uV on one hold node at tt against 188 uV for 117.6 fF).
Terms in uV rms of gate A less gate B, on the sensor with its second comparator stage (whose
devices count with the preamp's in the two preamp terms):

======================================  =====  =======  ======  =======  ======
Term                                    tt     ss_cold  sf_hot  ff_cold  fs_hot
======================================  =====  =======  ======  =======  ======
hold sampling, A and B                  357.0  332.4    382.9   347.1    401.3
gate reset, hold resets included        190.3  162.3    207.6   193.0    220.1
offset storage, preamp                  171.1  176.7    217.0   144.6    203.5
preamp at the compare                   190.0  182.3    240.4   164.1    223.6
offset storage, reset switches          40.8   41.4     68.3    33.0     62.3
comparator at the compare               5.4    5.3      8.6     4.5      9.1
latch                                   12.5   11.2     21.6    10.7     22.4
total                                   480.5  450.7    547.5   454.8    552.6
======================================  =====  =======  ======  =======  ======

On the single latch the same runs gave 472, 433, 532, 452 and 546 uV, with 59 to 83 uV from
the latch alone; behind the second stage the latch term falls to 11 to 22 uV. The write
current's own noise and supply noise are not included.

Reads per code in the CAL procedure: with 0.48 mV rms at tt and a step of 4.34 mV, a
compare near its trip reads wrong with the probability Q(d / sigma) at a distance d. Over a
part's uniformly placed trip, and the two codes either side of it, a single read per code
leaves the threshold more than 0.5 mV off its place in 1.7 % of parts and more than 1 mV off
in 0.15 %; a majority of three reads gives 0.39 % and 0.004 %, of five 0.12 % and less than
0.001 %. The README's procedure asks for five reads per code. The bench reads each code once,
since a noiseless transient repeats its reads exactly (``make chain-check``: the first compare
again in a transient of its own gave the same gate and latch differences to 1 uV).

Latch offset behind a second stage
----------------------------------

Only the preamp's output offset was stored, so the latch's own offset reached the gates divided
by the preamp's gain alone: on the chain deck with real cells at tt (20 samples, schematic, the
single latch) the latch trip level referred to the gates spread from -4.05 to +6.40 mV, sigma
2.50 mV, against the plan's 1 mV (R36). Larger latch inputs cannot close that (S16). A second
resistor-loaded stage now sits between the 40 fF storage capacitors and the latch: its 2/0.26
pair takes its inputs from the storage capacitors, reset to vcm like the pair gates, and its
outputs store their own offset on a second pair of 40 fF capacitors onto the latch inputs,
which are released one MIM delay stage (0.10 ns at ff_cold to 0.31 ns at ss_cold) after the
second stage's inputs, and still 0.44 to 1.27 ns before A's window opens. The stage draws a
10 uA tail from the same bias and has a gain of 5.0 (sf_hot) to 6.7 (ff_cold), so the gain from
the gates to the latch inputs is about 30 at tt on the chain deck. Its first cut also took the
latch's cross-coupled NMOS from 1/0.26 to 2/0.5, which cut a lone latch's offset from 22 to
15 mV sigma, and resolved a 2 mV input at the gates in 107 ps at ff_cold and 177 ps at ff with
85 C and 1.08 V on the old chain deck. On the real-cell deck at fs_hot, though, both latch
outputs sat near 0.5 V through CMPCLK's 0.52 ns, and a compare 0.5 mV beyond the threshold had
not split them by half VDD when the clock fell (the flag latch still set, from a partial
split); at ff_cold the measure failed the same way. The trim bench now prints the latch's slowest resolution
beside the compare clock's high time. At 2/0.26 the same compare at fs_hot resolved in 0.41 ns
and a 74 mV input at the latch in 0.27 ns (chain deck, one sample, schematic), and the cross pair
stays there. The smoke bench passed at tt with the first cut (signoff sim,
schematic). The latch trip level is printed for every sample by the trim bench. The second
pair's width trades the preamp gain that the trim bench reads (the preamp outputs still settle
at the compare, so every fF on them counts) against the transfer: on the old chain deck a 2u
pair left the gain at sf_hot at 5.99 in its worst sample and a 1u pair cost about 0.003 of
transfer; the macro keeps 2u, and the trim bench's gain row says where it stands.

Trim range recentred after the second stage
-------------------------------------------

With the second stage the systematic offset of the chain moved, and the nominal netlist's
threshold at code 8 sat 1.45 mV above its zero-input level at tt (chain deck, nominal), below
q. The CAL procedure then chose code 9 on the nominal netlist, whose threshold (5.25 mV at tt,
4.78 at sf_hot) misses the open (held 4.91 and 3.77 mV above the zero level), so smoke and
detect would have held a code that misses it. The trim span at tt ran from -33.7 to +31.5 mV
(two samples), centred about 1 mV below zero. A's calibration match unit now kicks with every
compare, as B's CAL unit does with CAL high, which raises the threshold at every code by about
q: the span moved to -32.5 to +33.1 mV (two samples at tt), and on the nominal netlist the
procedure chooses code 8 again, with the threshold 3.38 mV above the zero level at tt, inside
q to q plus a step (``make chain-check``). The unit kicked A once before and was stopped then
because it centred the range near +4.4 mV with the single latch (design notes, "Threshold unit
on A centred the trim range off zero").

Chain deck against the macro
----------------------------

``make chain-check`` runs the chain deck on the nominal netlist at code 8, the code that the
CAL procedure chooses there at tt (the check runs the procedure first at tt), and prints what
smoke prints beside the thresholds at codes 7, 8 and 9. On the netlists of this change
(schematic), with the smoke bench at sf_hot from a single ``signoff sim`` run:

=====================================  ==========  ==========  =========
Figure at sf_hot, code 8 (mV)          chain deck  smoke       apart
=====================================  ==========  ==========  =========
open pair, held at the gates           3.60        3.49        0.11
fault-free pair, held at the gates     -0.39       -0.90       0.51
open, net at the compare clock         -0.44       -0.22       0.22
fault-free, net at the compare clock   4.41        4.08        0.33
=====================================  ==========  ==========  =========

The fault-free pairs differ (smoke's is rows 6 and 7 of bit 1, on line 3, after a checkerboard
write and a blocked compare; the chain deck's is bit 3 of rows 0 and 1 after the open compare),
so their 0.5 mV apart is an upper bound on the decks' own difference. The net difference at the
compare clock includes the threshold kick but not the offsets stored after the gates, so it no
longer says where FLAG trips; the chain deck's margins do: at sf_hot the open clears the
threshold at code 8 by 0.96 mV and the fault-free pair by 3.03 mV, code 7 flags the fault-free
pair (-0.79 mV) and code 9 misses the open (-2.62 mV), so the window is still one code wide on
the nominal netlist, as the fourth review found on the macro (-0.50 and -2.51 mV then). The
step from code 7 to 9 is 3.70 mV at sf_hot and 4.18 mV at tt on the chain deck, against about
3.45 mV from the macro's codes 7 to 9 at sf_hot in that review and 4.14 to 4.23 mV on the old
chain deck. At tt the chain deck holds the open 4.94 mV and the fault-free pair -0.26 mV from
the zero level, with the threshold at code 8 3.38 mV above it (open margin 1.57 mV, fault-free
3.63 mV).

Compares that flip cells reach the latch lower
----------------------------------------------

The trim bench first bracketed the threshold with the open and fault-free compares as well as
the compares that flip no cell, as if the latch saw only the held difference at the gates. In
the CI run of commit 2fb9a8c (stopped before its end, see below) the latch input difference of
a compare whose writes flip cells stood below the line through the compares that flip none: in
sample 4 at ss_cold by 48 mV at the latch for the fault-free compare and 27 mV for the open one,
about 1.7 and 1.0 mV at the gates at a chain gain of about 28. So a clear open compare pulled
the bracket up, and at tt that sample's threshold read 5.10 mV above its zero level where the
compares that flip no cell put it near 3.4 mV. What moves the flipping compares after KICK
starts to rise, where the held difference is read, is not traced yet; the write restores its
bitlines and the line draws the after-window event then, which is the likely source. The
threshold now comes from compares that flip no cell alone, its bracket starting from a
zero-input compare (also at tt), and the verdicts' margins are taken at the latch, each
compare's latch input difference less the trip level over the chain gain; the bench prints
the shift as flip_shift_mv. The verdicts themselves, FLAG after each compare, were never in
question.

Trim runs that stopped
----------------------

In the trim run of commit c867933 (all five corners, 20 samples), six runs at ss_cold stopped
because the compare clock there falls about 1.3 ns after it rises, after the transient's end at
33.6 ns, so its high time could not be measured; one run at sf_hot (sample 11) stopped when the
time step stalled at the clock buffer during the replica's flip, as one sample of the second
stage's first cut had on the old deck. Each compare now runs to 34.6 ns, and a transient that
stalls is rerun once with 1 nA more on the line (about 2 uV at the gates); a second stall still
stops the bench. ss_cold sample 1 and sf_hot sample 11 then finished when rerun alone (commit
29a6b3d); the other five were not rerun.

Latch trip level read through a coarse bracket
----------------------------------------------

In the CI of commit b7c4a7c the latch trip level referred to the gates spread 1.12 mV sigma
at sf_hot, above the plan's 1 mV, and 0.95 and 0.96 mV at ss_cold and fs_hot. Most of that
spread comes from the bench. At a corner other than tt the threshold is bisected in two
compares. The first aims near the trip, and the second reaches 3 mV beyond it or halves a
bracket that runs back to the zero-input compare, so the bracket ends 1.4 to 3.1 mV wide and
the bench reads the trip at its middle. Each sample's latch trip level then takes one of two
values about 2 mV apart (about -0.4 or +1.8 mV at sf_hot). Fitting one normal spread to each
corner's 20 brackets of that CI, with the trip anywhere inside its bracket, gave 0.40 (tt),
0.54 (ss_cold), 0.46 (sf_hot), 0.30 (ff_cold) and 0.46 mV (fs_hot). The same brackets blur
each threshold, and so threshold_error_mv, by up to half their width.

A fix was tried in commit 6891338: a later step moves at most 1 mV from the compare just run
and reaches 1 mV beyond a missing end, and up to two more steps run while an end is missing
or the bracket is still wider than 1.2 mV. In its CI the brackets ended 0.50 to 1.08 mV wide,
the latch trip level spread 0.40 to 0.58 mV sigma at the five corners, and threshold_error_mv
stayed at most 3.86 mV (ss_cold). A compare 2 mV or more from the threshold then need not
exist, so that commit also timed the latch resolution on the farthest resolved compare where
none stands that far off. The commit was reverted with the loads below, since they failed the
ripple row in the same CI, and the fix waits to land on its own.

Preamp and second-stage loads
-----------------------------

The preamp gain that the trim bench reads fell to 5.97 at sf_hot (CI of b7c4a7c), under the
plan's 6, and the gain from the gates to the latch inputs there was only 18.8 to 19.4. Loads
were tried at sf_hot on 20 samples with the two-step bisection (signoff sim of the trim bench,
schematic; runs stopped early where fewer samples are given):

==============================  ========  ==========  ==============  ==================
Loads, first and second stage   samples   gain        gates to latch  latch trip sigma
==============================  ========  ==========  ==============  ==================
220 and 200 um (CI of b7c4a7c)  20        5.97-6.07   18.8-19.4       1.12 mV
220 and 250 um                  14        5.94-6.05   20.0-20.6       0.79 mV
240 and 200 um                  8         6.15-6.23   19.2-19.8       1.11 mV
240 and 250 um                  16        6.13-6.22   20.5-21.0       0.56 mV
==============================  ========  ==========  ==============  ==================

The latch trip sigmas in this table carry the coarse bracket of the note above. With 240 and
250 um and the finer bisection, the CI of commit 6891338 met the gain (6.13 at sf_hot) and the
latch budget at every corner, and kept function, detection, droop and threshold_error_mv, but
the ripple row failed: shift_mv 2.277 mV at fs_hot and 2.094 at ff_cold against 2 mV (1.71
and 1.58 with 220 and 200 um), so the larger loads raise the chain's response to the supply
ripple at the fast, high-VDD corners. The commit was reverted. The first pair's drain-source
voltage also fell from 257 to about 200 mV at fs_hot. In a trim run on those loads (before that
CI), sf_hot sample 11 stalled at 24.8 ns at the clock buffer in every transient and in each
rerun with 1 nA more on the line; the same compare run alone stalled with a 7 ps first step but
ran through with a largest step of 0.4 or 0.25 ns in place of 0.5 ns, so 6891338 reran a stalled
transient with a 0.4 ns largest step instead, which went with the revert. Which of the two loads carries the ripple,
and whether a load referred to a quieter node keeps the gain without it, is not yet measured.
That CI took 5,179 s (86.3 minutes) for 649 CPU minutes of benches, where the CI of b7c4a7c had
taken 70.5 minutes for 531: one compare of the chain deck run alone took 20.6 and then 28.4 CPU
seconds a few minutes apart that day, so the machine's speed varies by a third.

Open missed once the sensor has settled
---------------------------------------

The macro benches started their transient with ``uic`` from preset sensor levels (hold nodes,
latch inputs, vcm, pair gates and kick plates) and compared after two or three low-phase
resets. Started from the operating point instead, with the cells held at their states while it
is found, the nominal netlist at code 8 missed the open at sf_hot: the detect bench's open
compare reached the latch inputs at -6.32 mV where the preset start had given +7.9 mV, at the
same held difference at the gates (3.48 against 3.70 mV). With six reads in test mode ahead of
the compare in place of two, the latch read -6.28 mV, so the operating point is a settled
start. At the other corners the open was flagged by 5.5 (tt) to 17.9 mV (ss_cold) at the latch,
about 0.2 to 0.7 mV at the gates. (``signoff sim signoff/comet.toml detect``, five corners, and
``DETECT_WARMUP=6`` at sf_hot, schematic, netlists of commit c7620a4.)

The cause is the placement of the threshold against the open's signal. On the chain deck
(nominal netlist, code 8, one compare from the reset, exploratory runs outside the repository)
the open stood 3.7 (sf_hot) to 5.7 mV (ff_cold) beyond the zero-input level at the gates, and
the CAL procedure places the threshold from compares that flip no cell, q (1.86 mV) to q plus
a step above that level. A compare whose writes flip cells reaches the latch 1.1 to 2.3 mV
lower than one of the same held difference that flips none, so the open cleared code 8 by
-0.20 mV at sf_hot and 0.49 to 0.86 mV elsewhere, about one sigma of the noise estimate. That
shift has two parts. The preamp outputs swing with the held difference between the A and B
samples and couple back into the pair gates through the pair's gate-drain capacitance, and
the preamp has not fully settled on B's sample when the comparator fires. Driving the pair's
drains from fixed sources (a test only) removed the part at the gates. Both parts scale with
A's held drop, so the open, whose A write is the weak one, loses 1.2 mV at tt where the
fault-free pair loses 1.7 mV, and the separation between the two is what the sensor has.

Attempt 1 raised that separation. The sense element went from 0.13 to 0.26 um long and the
line selects from 0.5 to 1 um wide. The open's deficit lands on the line, whose 120 fF sits
behind the select, and the hold node sees it only as the sense element refills both, so a
stiffer select and a weaker refill keep more of it. On the chain deck the separation of the
open from the fault-free pair at the latch, referred to the gates, rose from 3.84 to 5.46 mV
at sf_hot, 4.38 to 6.18 at ss_cold, 5.15 to 7.05 at tt, 5.63 to 7.98 at ff_cold and 5.61 to
7.99 at fs_hot. The peak droop comes as the sample switch opens, not from the write, and it
fell (26.6 to 21.9 mV at tt, 30.2 to 25.5 mV at fs_hot), since the larger selects put more
junction on VS; the write's own drop rose from 8.3 to 12.7 mV at tt. The chain deck's ripple
shift moved from 1.26 to 1.30 mV to 1.14 to 1.49 mV. A 0.35 um sense element with 2 um selects gave 5.68 mV at sf_hot
but 1.95 mV of ripple shift on the chain deck, so it was not kept.

Attempt 2 moved the threshold into the separation. The CAL unit and its match on A now kick
from a tap halfway between VDD and the trim tap, so q fell from 1.86 to 0.86 mV at tt (0.75 mV
at sf_hot), and the threshold at every code fell by 0.6 to 0.9 mV. The fault-free compares keep
their distance, because the flip shift puts them 1.5 to 2 mV below the zero-input level that
the search uses.

Cross-coupled capacitors of 1.5 to 3.5 fF from each pair gate to the opposite preamp output
cancelled the gate part of the flip shift but moved the open and fault-free compares together,
so the separation did not change, and they raised the chain deck's ripple shift from 1.26 to
1.67 mV at tt and 1.76 mV at fs_hot. A close stage with a 3 um MIM in place of 4 um gave
0.14 mV more at sf_hot and less early margin at the fast corners. Neither was kept.

The benches now start every macro transient from the operating point, with the cells, the
output latches and the input registers held at their states while it is found. The detect bench runs, in one
transient, a read on the line, a fault-free compare on bit 3 of the cut cell's row pair, B
writes that put those cells back to 0 (so that each of their cycles ends in a reset), and then
the open compare, with the ring switching around all four windows. Its separate run with the
open removed is gone, since the fault-free compare of the same rows runs before the open one.
The ripple bench compares after one read in place of three.

In the CI of commit c54bd19 (schematic, nominal, code 8, from the operating point) the detect
bench flags the open at every corner, with the latch input at +13.05 mV at sf_hot, +30.62 at
ss_cold, +59.29 at tt, +69.11 at fs_hot and +84.83 at ff_cold, and the fault-free compare of
the same rows before it stays clear; run alone at sf_hot with six warm-up reads it gave +13.03
mV. On the trim bench every one of the 20 trimmed samples flags the open and clears its
fault-free pair at every corner, with the weakest open margin 0.24 mV (0.4 sigma) at sf_hot.
Two plan budgets are now missed: the sense time constant (1.75 ns at ss_cold against 0.8) and
q against 3.5 sigma of the fault-free pair (0.86 against 1.23 mV); both are on the pending list
with the rows they stand for.

Macro decks stalled from the operating point
---------------------------------------------

The first whole run with the operating-point start stopped the droop bench at fs_hot 0.23 ns
into the transient, and the CI of commit 2c0db86 stopped the smoke and ripple benches at fs_hot
0.5 and 1.4 ns in, each on a too small time step with ngspice naming the package node. The
cause was the input registers. The operating point is found with the clock low, when each
flip-flop's slave latch only holds, and at fs_hot the slaves of TEST and WEN sat at their
metastable point, 0.643 V. They resolved after the transient began, which stalled the step,
and until the first edge the sensor's bias stayed off, so its common mode was still settling
40 ns later. The ripple bench's clean run and its phase runs then started from different
states: its shift read 2.227 mV at sf_hot in that CI, against 1.325 mV once the registers are
preset. Every macro deck now holds each input register at what its first cycle registers, the
second stage at the registered values it delays, and the flag latch low, through ``.ic``, as it
holds the cells.

A first attempt had blamed the supply's ``.ic``, which holds VDD and the package nodes at vdd
while the operating point is found, and removed it; the droop deck at fs_hot then ran through,
but the smoke and ripple decks still stalled at fs_hot in CI. With the registers preset the
supply's ``.ic`` is back: without it the droop deck at tt had used 657 CPU seconds and not yet
finished when it was stopped, with it the same deck took 206 s (single ngspice runs, nominal,
schematic). With both, smoke ran through at fs_hot in 815 CPU seconds, ripple in 652 and droop
in 205 (``signoff sim`` at fs_hot, schematic).

The smoke deck at sf_hot stopped on a too small time step at 125 ns, as the word line of
cycle 6's A write rose, with ngspice naming the package node, with and without the supply
held. With a 0.4 ns largest step it stopped at the same point; with 0.3 and 0.25 ns it ran
through in 751 and 722 CPU seconds, where the same bench took 735 s at ss_cold with 0.5 ns
(single ngspice runs of that deck). Every macro transient now has a 0.25 ns largest step.

TRIM read through the compare cycle
-----------------------------------

The pin table said that every input is registered at the clock's rising edge. TRIM0 to TRIM3
are not: they go from the pins through one inverter each to the kick plates' switches, which
set the kick while KICK is high, from the sample close of a compare cycle to its low-phase
reset. A TRIM change inside a compare cycle therefore gives that compare the kick of the new
code, a threshold one step (about 4.3 mV at the pair gates at tt, trim bench) away. In the CAL
search a user who changed TRIM with the other inputs for the next cycle would corrupt the last
compare read at the old code, and the bisection could end on a wrong code. The pin table now
says that TRIM is not registered and must stay steady from the rising edge of each compare
cycle to the next rising edge. The benches hold TRIM as a DC source, set between runs, and do
not exercise a change during a compare.
