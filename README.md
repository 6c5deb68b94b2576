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
| CLK | input | 50 MHz clock, every input but TRIM[3:0] is registered at its rising edge |
| CEN | input | macro enable, high active |
| WEN | input | 1 writes DIN, 0 reads |
| ADDR[4:0] | input | ADDR[4:1] picks the row, ADDR[0] the column of each bit's pair (bit b uses columns 2b and 2b+1). In test mode ADDR[4:2] and ADDR[0] pick the sensed line |
| DIN[7:0] | input | write data |
| DOUT[7:0] | output | read data, held until the next read |
| TEST | input | feeds the addressed line through the sense element |
| TSEL | input | hold capacitor that samples this write, 0 for A and 1 for B |
| TCMP | input | clocks the comparator at the falling edge of this cycle |
| TRIM[3:0] | input | threshold trim, about 4.3 mV a step at the pair gates (trim bench, tt); each step moves one unit from B's bank to A's. Not registered. Keep it steady from the rising edge of each compare cycle (the cycle registered with TCMP=1) to the next rising edge. |
| CAL | input | 1 during the trim search only: adds a known input q (about 0.86 mV at the pair gates at tt) to B as the kick lands; 0 in every other compare |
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
another run, the figures come from **the CI of c54bd19**: the whole `.ci/run` of commit
c54bd19 on a clean clone with an empty HOME, on this machine (8 cores, 2026-12-26), which took
4145 s (69.1 minutes) and ended SIGNOFF OPEN with exit 0. The macro benches (smoke,
detect, ripple, droop, power) hold code 8 on the nominal netlist and start each transient from
the operating point, with the cells, the output latches and the input registers held at their
states while it is found. Each run's figures are the lines that it printed, under
`build/signoff/comet/spec/`.

| Row or figure | Limit or budget | Figures (corner) | Run | Status |
|---|---|---|---|---|
| function_typical, function_corners (smoke) | pass | 1 at all five corners, with the fault-free compares before and after the open clear | CI of c54bd19 | met |
| open_flagged, open_cell_march_errors (detect, nominal, code 8) | 1, 0 | 1 and 0 at all five corners; the open's latch input difference at the compare clock +13.05 mV (sf_hot), +30.62 (ss_cold), +59.29 (tt), +69.11 (fs_hot), +84.83 (ff_cold), after a fault-free compare of the same rows that stays clear (-68.7 to -129.1 mV) | CI of c54bd19 | met |
| the same at sf_hot after six warm-up reads in place of one | verdict independent of the start | +13.03 mV at the latch, flagged | `DETECT_WARMUP=6 python3 benches/detect.py` alone at sf_hot, netlists of c54bd19 | met |
| open_gate_mv (smoke), the open's held difference at the pair gates, nominal netlist | at least 8 mV (plan) | 4.95 (ss_cold), 5.05 (sf_hot), 6.56 (tt), 7.67 (fs_hot), 7.91 (ff_cold) | CI of c54bd19 | pending (open_gate_budget) |
| net gate difference at the compare clock (smoke, code 8, nominal) | | open 1.39 (sf_hot) to 3.09 mV (fs_hot); fault-free 3.75 (ss_cold) to 4.80 mV (fs_hot). It includes the threshold kick but not the offsets stored after the gates, so it does not say where FLAG trips (the trim bench's margins do) | CI of c54bd19 | reported |
| switch_off_spare_ns (smoke) | at least 0.2 ns at ss_cold (plan) | 0.42 (ss_cold), 0.29 (sf_hot), 0.22 (tt), 0.17 (fs_hot), 0.13 (ff_cold) | CI of c54bd19 | met at ss_cold; under 0.2 ns at ff_cold, fs_hot |
| window sweep (window, outside CI) | at every corner (plan) | open flagged with the close 0.2 ns early and fault-free clear with it 0.2 ns late at every corner, before the second comparator stage | `make window-margin`, commit b8ca548 | met on the schematic of b8ca548; not rerun |
| ripple_shift_mv (ripple) | at most 2 mV | 1.52 (ss_cold), 1.38 (sf_hot), 1.31 (tt), 1.29 (fs_hot), 1.13 (ff_cold) | CI of c54bd19 | met |
| droop_mv (droop) | at most 40 mV (row), 35 mV (plan) | 28.49 (ff_cold), 26.34 (fs_hot), 21.74 (tt), 18.40 (ss_cold), 16.52 (sf_hot) | CI of c54bd19 | met |
| sense time constant (droop) | at most 0.8 ns at ss_cold (plan) | 1.75 (ss_cold), 1.64 (sf_hot), 1.37 (fs_hot), 1.36 (tt), 1.00 (ff_cold) | CI of c54bd19 | not met (sense_time_constant); the ripple shift it stands for is met |
| threshold_error_mv (trim, 20 samples, CAL procedure at tt) | at most 4 mV | at most 1.50 (tt); 2.27 (ss_cold); 2.14 (sf_hot); 2.22 (ff_cold); 2.24 (fs_hot) | CI of c54bd19 | met on the schematic |
| threshold_error_untrimmed_mv (trim, stretch) | none | the same figures, since every sample picks code 8 | CI of c54bd19 | reported |
| open verdicts of trimmed samples (trim, open_flagged_trimmed) | every sample (S12) | 20 of 20 flag the open at each of the five corners | CI of c54bd19 | met; the weakest margins are thin (below) |
| fault-free verdicts of trimmed samples (trim, clean_flagged_trimmed) | none flagged | 20 of 20 clear at each of the five corners | CI of c54bd19 | met |
| margins of trimmed samples at the latch, referred to the gates | | tt: open 1.89 to 4.73 mV (3.5 to 8.7 sigma), fault-free 3.83 to 6.09 mV (7.1 to 11.3 sigma); ss_cold: open 2.13 to 3.75 mV (4.1 to 7.3 sigma), fault-free 3.28 to 4.78 mV (6.4 to 9.3 sigma); sf_hot: open 0.24 to 4.06 mV (0.4 to 6.7 sigma), fault-free 2.62 to 5.77 mV (4.3 to 9.6 sigma); ff_cold: open 2.52 to 4.79 mV (4.9 to 9.3 sigma), fault-free 3.47 to 6.34 mV (6.7 to 12.3 sigma); fs_hot: open 0.59 to 6.29 mV (1.0 to 10.4 sigma), fault-free 3.47 to 8.26 mV (5.8 to 13.7 sigma) | CI of c54bd19 | reported |
| compares that flip cells, shift at the latch referred to the gates (flip_shift_mv) | | -2.10 to -1.92 (tt); -2.27 to -1.71 (ss_cold); -1.82 to -1.65 (sf_hot); -2.85 to -2.58 (ff_cold); -2.17 to -1.99 (fs_hot) mV | CI of c54bd19 | reported |
| latch trip level at the gates (latch_trip_mv) | sigma at most 1 mV over 20 samples (plan) | sigma 0.53 mV, -0.89 to 0.45 (tt); 0.10 mV, -0.40 to -0.02 (ss_cold); 0.96 mV, -1.26 to 0.96 (sf_hot); 0.32 mV, -1.37 to 0.16 (ff_cold); 0.86 mV, -2.09 to 2.45 (fs_hot) | CI of c54bd19 | met |
| latch resolution (resolve_ns) against the compare clock's high time | within it at ff_cold and at ff, 85 C, 1.08 V (plan) | at most 0.32 ns against at least 0.60 ns (tt); 0.46 against 1.09 (ss_cold); 0.48 against 0.84 (sf_hot); 0.23 against 0.37 (ff_cold); 0.33 against 0.48 (fs_hot); no compare 2 mV or more from the threshold unresolved. At ff, 85 C, 1.08 V: 0.38 ns for a 2.3 mV input against 0.57 ns, on older netlists | CI of c54bd19; the crossing by `signoff sim benches/long.toml chaincheck --corner ff_cold --at temp=85 --at vdd=1.08`, nominal netlist, before the sense element and selects changed, not rerun | met at the five corners; the crossing not rerun |
| zero-input level and fault-free pair over mismatch (trim, tt) | fault-free sigma at most 0.5 mV, and q at least 3.5 sigma (plan) | zero-input level sigma 0.30 mV, fault-free pair held difference sigma 0.35 mV, against q of 0.86 mV (2.5 sigma) | CI of c54bd19; q from chain-deck compares at code 8 with CAL high and low, nominal | sigma met; q not met (cal_input_q) |
| noise at the pair gates (estimate from `.noise`) | | 0.48 (tt), 0.45 (ss_cold), 0.55 (sf_hot), 0.45 (ff_cold), 0.55 mV rms (fs_hot) | `make noise`, nominal models, netlists of 2c0db86 | reported |
| preamp gain (trim) | at least 6 (plan) | 7.36 to 7.53 (tt); 7.27 to 7.62 (ss_cold); 5.91 to 6.10 (sf_hot); 8.32 to 8.42 (ff_cold); 6.59 to 6.68 (fs_hot) | CI of c54bd19 | not met at sf_hot (5.91 in the worst sample) |
| transfer, hold node to pair gate (trim) | at least 0.85 (plan) | 0.896 to 0.927 | CI of c54bd19 | met |
| pair drain-source voltage (trim) | saturated at fs_hot (plan) | 300 mV or more (tt); 424 (ss_cold); 308 (sf_hot); 247 (ff_cold); 236 (fs_hot), where the gain is 6.59 or more | CI of c54bd19 | met |
| trim span at codes 0 and 15 (trim, tt) | -30 to +30 mV (plan) | code 0 at -32.95 to -31.23 mV and code 15 at 31.83 to 33.59 mV at tt, so every sample covers the span there; the other corners are not read since the bench was put on the real cells (at ss_cold -22.4 and +26.3 mV in the CI of 49da30e, on the behavioural deck and the single latch) | CI of c54bd19 | met at tt; pending (trim_span) at the other corners |
| step per code (trim, tt) | 4.3 to 4.7 mV (plan) | 4.28 to 4.35 mV at tt; 3.79 (ss_cold) to 4.89 mV (fs_hot) in the CI of 49da30e | CI of c54bd19 | pending (trim_step) |
| pattern_errors, access_ns (pattern) | 0, at most 5 ns | 0 errors at all five corners; access 3.10 ns (ss_cold) to 1.18 ns (ff_cold). Smoke's read access on the present netlists: 3.09 (ss_cold), 2.38 (sf_hot), 1.81 (tt), 1.51 (fs_hot), 1.18 ns (ff_cold) | `signoff sim benches/long.toml pattern` on netlists before the rebuild (commits aa499ac to 387bfa7); smoke from the CI of c54bd19 | met outside CI, pending because it does not run in CI |
| false_flags (falseflag) | 0 | not run on the rebuilt sensor | | pending |
| opens_caught_1meg (opens, stretch) | at least 15 of 21 | 18 on the netlists before the rebuild | `signoff sim benches/long.toml opens --corner tt` before commit aa499ac | met outside CI, not rerun |
| power_mw (power) | at most 0.6 mW with the sequencer | the sequencer is not built; the macro alone drew 0.255 mW at tt | CI of c54bd19 | pending |
| model, logic and flow rows | | not built | | pending |

Detection on trimmed parts. A part is trimmed at tt and then used at every corner, so the
trim bench runs, in each of its 20 samples, the CAL procedure at tt and then, at the chosen
code, an open compare and a fault-free compare at every corner on the sensed line's real
cells. The margins above are taken at the latch: each compare's latch input difference less
the latch's trip level, referred to the pair gates by the chain gain, in mV and in sigma of the
fault-free pair's mismatch and the corner's noise estimate together. The bench takes that
mismatch as 0.25 mV, an earlier measurement; this CI measured 0.35 mV at tt, which would lower
each sigma figure by 7 to 10 %. Every sample picks code 8, flags the open and keeps its
fault-free pair clear at every corner. The open's margin is thin in a few samples: 0.24 mV
(0.4 sigma) in the weakest at sf_hot and 0.59 mV (1.0 sigma) at fs_hot. The open stands 4.2
(ss_cold) to 9.1 mV (ff_cold) beyond its zero level at the gates, its flipping writes reach the
latch 1.7 to 2.9 mV lower, and the procedure leaves the threshold anywhere from q (0.86 mV) to
q plus a step (4.3 mV at tt) above the zero level; every part flags the open with margin only
once the separation reaches the plan's 8 mV, the open_gate_budget, pending until the
specification is built.

The window-margin bench (`make window-margin`) sweeps the close from -0.5 to +0.8 ns in 0.1 ns
steps: each swept copy drives the close signal from a piecewise-linear source that repeats the
unmodified run's edges, moved. It ran once at the five corners outside CI (signoff sim of
benches/long.toml, schematic, commit b8ca548; 93 minutes on eight cores, 7736 to 8054 CPU
seconds a corner), before the second comparator stage (design notes, "Window sweep").

## CPU time

CPU minutes of each bench in the CI of 6fcde88, summed over its runs from the cpu_s line that
each run printed (ngspice children, from the operating system), against the plan's priced
targets. The netlists of 6fcde88 and c54bd19 differ only in a comment.

| Bench | Runs | CPU minutes, CI of 6fcde88 | CPU minutes, CI of c54bd19 | Plan target |
|---|---|---|---|---|
| smoke | 5 corners, 13 cycles each | 72.5 | 80.3 | 65 |
| detect | 5 corners, one run of 12 cycles | 100.4 | 106.4 | 80 |
| ripple | 5 corners, three runs of 3 cycles | 61.2 | 57.2 | 50 |
| droop | 5 corners, 3 cycles | 19.2 | 18.5 | 16 |
| trim | 5 corners, 20 samples, chain deck with real cells | 254.7 | 247.1 | 150 (100 before) |
| power | tt, 9 cycles, macro alone | 11.1 | 9.8 | 40 with the sequencer |
| total | | 519.1 | 519.3 | 591 with every bench |

The whole `.ci/run` of 6fcde88 took 4208 s (70.1 minutes, 7.40 CPU minutes of benches a
minute), inside the 90 allowed; that of c54bd19 took 4145 s. The same work moved by 3 to 13 %
a bench between the two runs. The trim bench ran from about 15 to 55 minutes into the run, and
ripple, droop and power, which the sign-off starts after it, kept fewer than eight cores busy
for about the last 15 minutes. Five benches overrun their targets in the CI of 6fcde88: smoke
by 7.5 CPU minutes (12 %), detect by 20.4 (26 %), ripple by 11.2 (22 %), droop by 3.2 (20 %)
and trim by 104.7 (70 %). The macro decks start from the operating point since commit 28138ff
and run with a 0.25 ns largest step; detect runs its fault-free compare of the same rows and
the ring around four windows in one transient. The trim bench's compares on the real cells
cost about 20 CPU seconds each against 8.7 on the behavioural deck; its corner runs take their
sample's search from the record of the tt run, as all 80 did in the CI of 6fcde88 (pending
list, trim_cpu). The window bench (outside CI) took 660 CPU minutes in `make window-margin` at
commit b8ca548.

The CI of commit 2c0db86 took 5,285 s (88.1 minutes) for 648 CPU minutes, with the trim search
run again in every corner run (360.5 CPU minutes), and ended SIGNOFF FAIL: the smoke and ripple
decks stalled at fs_hot and ripple_shift_mv read 2.227 mV at sf_hot, from input registers left
metastable at the operating point (design notes, "Macro decks stalled from the operating
point"). One compare of the chain deck, run alone, has taken 20.6 and then 28.4 CPU seconds a
few minutes apart on this machine, so its speed, and with it the CI time, varies by about a
third.

## Open items

`signoff/pending` lists every row that is not met, with its reason and best figure, and every
part of the specification that is not built yet. CI prints it at the end of every run.
