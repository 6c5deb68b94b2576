# COMET

COMET is a 6T SRAM hard macro on IHP SG13G2 (sg13_lv devices) with a built-in transient
supply current (IDDT) sensor. The sensor screens resistive opens in bit cells that march tests
miss. It compares the drop that one write causes across a sense element in the cell supply
with the drop of the neighboring cell in the same column on the next write, so shared process,
supply and temperature cancel and only mismatch sets the tolerance band.

The array has 16 rows and 16 columns and is read as 32 words of 8 bits through a 2:1 column
mux, which holds 256 bits. The specification's headline calls the macro 512-bit, which its own
organization contradicts, so the design follows the organization. Supply is 1.08 to 1.32 V,
temperature 0 to 85 C, and the 50 MHz clock comes from outside.

## Quick start

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 and the `signoff` command, which is a
required tool of this project. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list.

```
make setup     # Debian and Python packages
make test      # netlist generators, unit tests, then signoff run signoff/comet.toml
```

`bash .ci/run` does the same and prints the pending list. While you work, `make sim BENCH=smoke
CORNER=tt` runs one bench at one corner. The benches too long for CI run through make targets:
`make long BENCH=pattern CORNER=tt` (likewise falseflag and opens), `make opens-sweep` for
the 63-case sweep of opens, `make window-margin` for the sample close moved each way at
every corner, `make chain-check` for the chain deck against the macro's smoke figures, and
`make noise` for the noise estimate.

## Block diagram

```
 CLK CEN WEN ADDR[4:0] DIN[7:0] TEST TSEL TCMP CAL                        TRIM[3:0]
   |                                                                         |
 inreg --> ctrl: WL pulse, PRE, SAE, WE, sample window closed 0.3 ns after   |
   |       a replica flips, low-phase reset, kick, bypass edge, CMPCLK,      |
   |       guard after a line change                                         |
 rowdec --> wldrv --> array 16 x 16 bitcell on 16 lines VDDA0..15            |
                        |   |               (row pair x column parity)       |
     precharge, colmux, wrdrv, senseamp, dout     cellsupply: per line a bypass PMOS from VDD
                        |                          and a select PMOS from VS
                     DOUT[7:0]                    sensor: grounded-gate sense PMOS VDD->VS,
                                                  sample switches onto hold nodes made of
                                                  the trim and CAL MIM units and a MIM to
                                                  VDD, series MIM onto pair gates reset to VDD/2,
                                                  NMOS pair with rppd loads, offset stored
                                                  on MIMs to a second rppd-loaded stage, its
                                                  offset stored on MIMs to the latch --> FLAG
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | 50 MHz clock, every input is registered at its rising edge |
| CEN | input | macro enable, high active |
| WEN | input | 1 writes DIN, 0 reads |
| ADDR[4:0] | input | ADDR[4:1] picks the row, ADDR[0] the column of each bit's pair (bit b uses columns 2b and 2b+1). In test mode ADDR[4:2] and ADDR[0] pick the sensed line |
| DIN[7:0] | input | write data |
| DOUT[7:0] | output | read data, held until the next read |
| TEST | input | feeds the addressed line through the sense element |
| TSEL | input | hold capacitor that samples this write, 0 for A and 1 for B |
| TCMP | input | clocks the comparator at the falling edge of this cycle |
| TRIM[3:0] | input | threshold trim, about 4.3 mV a step at the pair gates (trim bench, tt); each step moves one unit from B's bank to A's |
| CAL | input | 1 during the trim search only: adds a known input q (about 1.86 mV at the pair gates at tt) to B as the kick lands; 0 in every other compare |
| FLAG | output | set when the B drop exceeds the A drop by more than the threshold, held to the next compare; undefined from power-up to the first compare |
| VDD, VSS | supply | 1.08 to 1.32 V |

A compare writes the cell under test with TSEL=0, then its neighbor (row r XOR 1, same column,
same line) with TSEL=1 and TCMP=1. Each write flips only the target bit. ctrl opens no sample
window and clocks no compare in the cycle after TEST or the sensed line changes, so put a read
there.

Choosing the trim code (the CAL procedure), once per part at tt:

1. Write a background into the cells of one line, for example all 0.
2. For four codes, by bisection from 7 (then 3 or 11, and so on): set TRIM, and run compares
   with CAL high whose two writes store what the cells already hold, so that no cell flips and
   the pair input is only the offset of the two sample paths, z. Prime with one compare, then
   read five compares and take the majority: FLAG at 0 means the code clears. Five reads keep
   the sensor's noise (about 0.48 mV rms at the pair gates at tt, an estimate from `.noise`)
   from misplacing the threshold by more than 0.5 mV in more than about one part in a
   thousand; a single read does so in about 1.7 % of parts (design notes, "Noise estimate").
3. Keep the lowest code that clears (the bisection ends on it; code 15 if none of those tried
   did). With CAL low the threshold then lies between z + q and z + q + one step.
4. Set CAL low for every compare after the search; a compare with CAL high flags fault-free
   pairs.

The trim bench runs this procedure on the chain deck for each mismatch sample (one read per
code, since a noiseless transient repeats its reads exactly), and the smoke and detect benches
hold code 8, the code it picks on the nominal netlist at tt (`make chain-check`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `generate.py` writes the regular ones (rowdec, cellsupply) and the hierarchy (column, array, comet) |
| `benches/` | the testbenches and their measurement code; `chain.spice` is the sensor chain deck (sensor, ctrl and the sensed line with its sixteen cells, word-line drivers and write path) that the trim bench runs, `noise/` the `.noise` decks of the noise estimate, `long.toml` holds the benches too long for CI |
| `tables/` | gm/ID and delay tables of sg13_lv at the corners and their generator |
| `tests/` | unit tests; `tests/cases/opens/` holds the open-defect cells and their generator, `tests/fixtures/` a corner header that signoff wrote |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |

## Results

Every figure comes from the schematic, since no layout is drawn yet. Unless a row names
another run, the figures come from **the CI of b7c4a7c**: the whole `.ci/run` of commit
b7c4a7c on a clean clone with an empty HOME, on this machine (8 cores, 2026-12-25), which took
4230 s (70.5 minutes) and ended SIGNOFF OPEN with exit 0. Every run of its trim bench finished.
Each run's figures are the lines that it printed, under `build/signoff/comet/spec/`.

| Row or figure | Limit or budget | Figures (corner) | Run | Status |
|---|---|---|---|---|
| function_typical, function_corners (smoke) | pass | 1 at all five corners, with the fault-free compares before and after the open clear | CI of b7c4a7c | met |
| open_gate_mv (smoke), the open's held difference at the pair gates, nominal netlist | at least 8 mV (plan) | 3.49 (sf_hot), 3.69 (ss_cold), 4.55 (tt), 5.15 (ff_cold), 5.22 (fs_hot) | CI of b7c4a7c | pending (open_gate_budget) |
| net gate difference at the compare clock (smoke, code 8, nominal) | | open -0.23 (sf_hot) to 0.63 mV (fs_hot); fault-free 3.14 (ss_cold) to 5.17 mV (fs_hot). It includes the threshold kick but not the offsets stored after the gates, so it no longer says where FLAG trips (the trim bench's margins do) | CI of b7c4a7c | reported |
| switch_off_spare_ns (smoke) | at least 0.2 ns at ss_cold (plan) | 0.42 (ss_cold), 0.29 (sf_hot), 0.22 (tt), 0.17 (fs_hot), 0.13 (ff_cold) | CI of b7c4a7c | met at ss_cold; under 0.2 ns at ff_cold, fs_hot |
| open_flagged, open_cell_march_errors (detect, nominal) | 1, 0 | 1 and 0 at all five corners | CI of b7c4a7c | met |
| window sweep (window, outside CI) | at every corner (plan) | open flagged with the close 0.2 ns early and fault-free clear with it 0.2 ns late at every corner, before the second comparator stage | `make window-margin`, commit b8ca548 | met on the schematic of b8ca548; not rerun |
| ripple_shift_mv (ripple) | at most 2 mV | 1.71 (fs_hot), 1.58 (ff_cold), 1.51 (tt), 1.33 (sf_hot), 1.19 (ss_cold) | CI of b7c4a7c | met |
| droop_mv (droop) | at most 40 mV (row), 35 mV (plan) | 32.15 (fs_hot), 31.72 (ff_cold), 27.35 (tt), 24.89 (ss_cold), 20.43 (sf_hot) | CI of b7c4a7c | met |
| sense time constant (droop) | at most 0.8 ns at ss_cold (plan) | 0.69 (ss_cold), 0.48 (sf_hot), 0.44 (tt), 0.43 (fs_hot), 0.28 (ff_cold) | CI of b7c4a7c | met |
| threshold_error_mv (trim, 20 samples, CAL procedure at tt) | at most 4 mV | at most 2.18 (tt); at most 3.48 (ss_cold); at most 2.24 (sf_hot); at most 2.39 (ff_cold); at most 2.29 (fs_hot) | CI of b7c4a7c | met on the schematic |
| threshold_error_untrimmed_mv (trim, stretch) | none | at most 2.18 (tt); at most 3.48 (ss_cold); at most 2.24 (sf_hot); at most 2.39 (ff_cold); at most 2.29 (fs_hot) | CI of b7c4a7c | reported |
| open verdicts of trimmed samples (trim, open_flagged_trimmed) | every sample (S12) | 17 of 20 flag the open (tt); 20 of 20 flag the open (ss_cold); 13 of 20 flag the open (sf_hot); 17 of 20 flag the open (ff_cold); 17 of 20 flag the open (fs_hot) | CI of b7c4a7c | pending (open_gate_budget) |
| fault-free verdicts of trimmed samples (trim, clean_flagged_trimmed) | none flagged | 20 of 20 clear (tt); 20 of 20 clear (ss_cold); 20 of 20 clear (sf_hot); 20 of 20 clear (ff_cold); 20 of 20 clear (fs_hot) | CI of b7c4a7c | reported |
| margins of trimmed samples at the latch, referred to the gates | | tt: open -0.97 to 1.98 mV (-1.8 to 3.7 sigma), fault-free 3.95 to 6.69 mV (7.3 to 12.4 sigma); ss_cold: open -0.32 to 2.63 mV (-0.6 to 5.1 sigma), fault-free 2.74 to 5.59 mV (5.3 to 10.9 sigma); sf_hot: open -2.32 to 1.32 mV (-3.8 to 2.2 sigma), fault-free 3.61 to 6.60 mV (6.0 to 10.9 sigma); ff_cold: open -0.82 to 2.03 mV (-1.6 to 3.9 sigma), fault-free 4.14 to 7.50 mV (8.0 to 14.6 sigma); fs_hot: open -0.51 to 2.68 mV (-0.8 to 4.4 sigma), fault-free 4.07 to 7.47 mV (6.7 to 12.4 sigma) | CI of b7c4a7c | reported |
| compares that flip cells, shift at the latch referred to the gates (flip_shift_mv) | | -1.38 to -1.26 (tt); -1.55 to -0.87 (ss_cold); -1.17 to -0.99 (sf_hot); -2.01 to -1.88 (ff_cold); -1.47 to -1.38 (fs_hot) mV | CI of b7c4a7c | reported |
| latch trip level at the gates (latch_trip_mv) | sigma at most 1 mV over 20 samples (plan) | sigma 0.51 mV, -0.85 to 1.35 (tt); sigma 0.95 mV, -1.29 to 1.05 (ss_cold); sigma 1.12 mV, -0.71 to 1.89 (sf_hot); sigma 0.77 mV, -1.31 to 1.11 (ff_cold); sigma 0.96 mV, -1.34 to 1.15 (fs_hot) | CI of b7c4a7c | not met at sf_hot |
| latch resolution (resolve_ns) against the compare clock's high time | within it at ff_cold and at ff, 85 C, 1.08 V (plan) | at most 0.35 ns against 0.60 ns (tt), 0 unresolved 2 mV or more from the threshold; at most 0.49 ns against 1.09 ns (ss_cold), 0 unresolved 2 mV or more from the threshold; at most 0.51 ns against 0.84 ns (sf_hot), 0 unresolved 2 mV or more from the threshold; at most 0.28 ns against 0.37 ns (ff_cold), 0 unresolved 2 mV or more from the threshold; at most 0.35 ns against 0.48 ns (fs_hot), 0 unresolved 2 mV or more from the threshold; 0.38 ns for a 2.3 mV input against 0.57 ns at ff, 85 C, 1.08 V (nominal) | CI of b7c4a7c; the crossing by `signoff sim benches/long.toml chaincheck --corner ff_cold --at temp=85 --at vdd=1.08`, nominal netlist | met |
| zero-input level and fault-free pair over mismatch (trim, tt) | q at least 3.5 sigma (plan) | zero-input level sigma 0.34 mV, fault-free pair held difference sigma 0.25 mV, against q of about 1.9 mV | CI of b7c4a7c | met |
| noise at the pair gates (estimate from `.noise`) | | 0.48 (tt), 0.45 (ss_cold), 0.55 (sf_hot), 0.45 (ff_cold), 0.55 mV rms (fs_hot) | `make noise`, nominal models | reported |
| preamp gain (trim) | at least 6 (plan) | 7.40 to 7.51 (tt); 7.38 to 7.57 (ss_cold); 5.97 to 6.07 (sf_hot); 8.36 to 8.43 (ff_cold); 6.61 to 6.67 (fs_hot) | CI of b7c4a7c | not met at sf_hot (5.97 in the worst sample) |
| transfer, hold node to pair gate (trim) | at least 0.85 (plan) | 0.897 to 0.926 | CI of b7c4a7c | met |
| pair drain-source voltage (trim) | saturated at fs_hot (plan) | 316 mV or more (tt); 448 mV or more (ss_cold); 327 mV or more (sf_hot); 272 mV or more (ff_cold); 257 mV or more (fs_hot) | CI of b7c4a7c | met |
| trim span at codes 0 and 15 (trim, tt) | -30 to +30 mV (plan) | code 0 at -28.7 mV and code 15 at 32.2 mV in the worst samples at tt; the other corners are not read since the bench was put on the real cells (at ss_cold -22.4 and +26.3 mV in the CI of 49da30e, on the behavioural deck and the single latch) | CI of b7c4a7c | pending (trim_span) |
| step per code (trim, tt) | 4.3 to 4.7 mV (plan) | 4.22 to 4.32 mV at tt; 3.79 (ss_cold) to 4.89 mV (fs_hot) in the CI of 49da30e | CI of b7c4a7c | pending (trim_step) |
| pattern_errors, access_ns (pattern) | 0, at most 5 ns | 0 errors at all five corners; access 3.10 ns (ss_cold) to 1.18 ns (ff_cold) | `signoff sim benches/long.toml pattern` on netlists before the rebuild (commits aa499ac to 387bfa7) | met outside CI, pending because it does not run in CI |
| false_flags (falseflag) | 0 | not run on the rebuilt sensor | | pending |
| opens_caught_1meg (opens, stretch) | at least 15 of 21 | 18 on the netlists before the rebuild | `signoff sim benches/long.toml opens --corner tt` before commit aa499ac | met outside CI, not rerun |
| power_mw (power) | at most 0.6 mW with the sequencer | the sequencer is not built; the macro alone drew 0.258 mW at tt | CI of b7c4a7c | pending |
| model, logic and flow rows | | not built | | pending |

Detection on trimmed parts. A part is trimmed at tt and then used at every corner, so the
trim bench runs, in each of its 20 samples, the CAL procedure at tt and then, at the chosen
code, an open compare and a fault-free compare at every corner on the sensed line's real
cells. The margins above are taken at the latch: each compare's latch input difference less
the latch's trip level, referred to the pair gates by the chain gain, in mV and in sigma of the
fault-free pair's mismatch (0.25 mV) and the corner's noise estimate together. Every trimmed
sample keeps its fault-free pair clear, but at the weak corners a part whose threshold lands
in the upper part of its step misses the open (samples 4, 17 and 18 at tt, ff_cold and fs_hot,
and those with 1, 5, 6 and 20 at sf_hot; at ss_cold every sample flags it): the open stands only
about 3.0 (sf_hot) to 6.2 mV (ff_cold) beyond its zero level while the procedure places the
threshold anywhere in a step (4.3 mV at tt) above q, and the open's flipping writes reach the
latch 0.9 to 2 mV lower than their held difference. This is the plan's open_gate_budget, pending until the specification is built.

The window-margin bench (`make window-margin`) sweeps the close from -0.5 to +0.8 ns in 0.1 ns
steps: each swept copy drives the close signal from a piecewise-linear source that repeats the
unmodified run's edges, moved. It ran once at the five corners outside CI (signoff sim of
benches/long.toml, schematic, commit b8ca548; 93 minutes on eight cores, 7736 to 8054 CPU
seconds a corner), before the second comparator stage (design notes, "Window sweep").

## CPU time

CPU minutes of each bench in the CI of b7c4a7c, summed over its runs from the cpu_s line that
each run printed (ngspice children, from the operating system), against the plan's priced
targets.

| Bench | Runs | CPU minutes, CI of b7c4a7c | CPU minutes, CI of 69aaafe | Plan target |
|---|---|---|---|---|
| smoke | 5 corners, 13 cycles each | 56.1 | 63.9 | 65 |
| detect | 5 corners, two runs of 10 and 3 cycles | 89.2 | 97.2 | 80 |
| ripple | 5 corners, three runs of 5 cycles | 72.9 | 71.5 | 50 |
| droop | 5 corners, 3 cycles | 14.9 | 14.8 | 16 |
| trim | 5 corners, 20 samples, chain deck with real cells | 288.4 | 210.9 (behavioural write) | 150 (100 before) |
| power | tt, 9 cycles, macro alone | 9.3 | 9.1 | 40 with the sequencer |
| total | | 530.8 | 467.4 | 591 with every bench |

The whole `.ci/run` took 4230 s (70.5 minutes, 7.53 CPU minutes of benches a minute), inside
the 90 allowed. Three benches overrun their targets: detect by 9.2 CPU minutes (11 %), ripple
by 22.9 (46 %) and trim by 138.4 (92 %). The trim bench overruns its 150 CPU minutes because each corner's run repeats the CAL search in a
process of its own (4 of its 10 to 11 compares) and a compare on the real cells costs about
twice one on the behavioural deck (17.6 against 8.7 CPU seconds at tt; pending list,
trim_cpu). The window bench (outside CI) took 660 CPU minutes in `make window-margin` at
commit b8ca548.

A later CI, of commit 6891338 (larger preamp and second-stage loads and a finer trim
bisection), took 5,179 s (86.3 minutes) for 649 CPU minutes of benches and ended SIGNOFF FAIL
on ripple_shift_mv at fs_hot (2.277 mV against 2); that commit is reverted, so the netlists and
benches are again those of the CI of b7c4a7c (design notes, "Preamp and second-stage loads").
The same day one compare of the chain deck, run alone, took 20.6 and then 28.4 CPU seconds a
few minutes apart, so this machine's speed, and with it the CI time, varies by about a third.

## Open items

`signoff/pending` lists every row that is not met, with its reason and best figure, and every
part of the specification that is not built yet. CI prints it at the end of every run.
