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

The whole `.ci/run` of commit 49da30e on a clean clone with an empty HOME (2026-12-24, 8 cores,
3764 s) ended SIGNOFF OPEN: every failure is on the pending list. In it the ripple shift was
1.38 to 1.79 mV (fs_hot) against 2 mV, the threshold error after trim at most 3.32 mV (fs_hot),
the whole-cycle peak droop at most 31.96 mV (fs_hot), and the open was flagged at all five
corners. The table gives the figures of that run where it says so; single runs are named where they
are used. Its per-bench CPU minutes are in the CPU table.

Every figure comes from the schematic, since no layout is drawn yet. The sensor chain was
rebuilt in an earlier landing (design notes, "Sensor chain rebuilt for the pair gates" and the notes
after it). The CI of commit 566724f before it (4105 s) ended SIGNOFF FAIL on open_flagged and
ripple_shift_mv; both benches now read twice before their compare, and both rows are met.

| Row or figure | Limit or budget | Figures (corner) | Run | Status |
|---|---|---|---|---|
| function_typical, function_corners (smoke) | pass | 1 at all five corners, with the fault-free compares before and after the open clear | CI of 49da30e | met |
| open_gate_mv (smoke), the open's held difference at the pair gates | at least 8 mV (plan) | 3.14 (sf_hot), 3.43 (ss_cold), 4.38 (tt), 4.84 (ff_cold), 4.98 (fs_hot) | CI of 49da30e | pending (open_gate_budget) |
| margins at the gates beyond the threshold (smoke, code 8) | | open 0.95 (sf_hot) to 2.09 mV (fs_hot); fault-free 2.11 (ss_cold) to 4.24 mV (fs_hot) | CI of 49da30e | reported |
| switch_off_spare_ns (smoke): sample switch fully off to the next KICK or bypass edge | at least 0.2 ns at ss_cold (plan) | 0.42 (ss_cold), 0.30 (sf_hot), 0.22 (tt), 0.17 (fs_hot), 0.13 (ff_cold) | CI of 49da30e | met at ss_cold; under 0.2 ns at ff_cold and fs_hot |
| open_flagged, open_cell_march_errors (detect, two warm-up reads) | 1, 0 | 1 and 0 at all five corners; margins beyond the threshold: open 1.47 (sf_hot) to 2.66 mV (fs_hot), fault-free 1.70 (ss_cold) to 2.97 mV (ff_cold) | CI of 49da30e | met |
| window sweep (window, outside CI): open flagged with the close 0.2 ns early, fault-free clear with it 0.2 ns late | at every corner (plan) | open margin at -0.2 ns 1.21 (ff_cold) to 2.35 mV (ss_cold); fault-free margin at +0.2 ns 2.18 (ss_cold) to 3.39 mV (ff_cold); open flagged from -0.5 to +0.8 ns at ss_cold, -0.5 to +0.5 at sf_hot, -0.4 to +0.8 at tt, -0.3 to +0.8 at fs_hot, -0.2 to +0.4 at ff_cold | `make window-margin`, commit b8ca548 | met on the schematic |
| ripple_shift_mv (ripple) | at most 2 mV | 1.38 (sf_hot), 1.38 (ss_cold), 1.41 (ff_cold), 1.46 (tt), 1.79 (fs_hot) | CI of 49da30e | met on the schematic |
| droop_mv (droop) | at most 40 mV (row), 35 mV (plan) | 31.96 mV (fs_hot), 31.59 (ff_cold), 26.12 (tt), 24.31 (ss_cold), 20.40 (sf_hot); the in-window peak is the same at every corner | CI of 49da30e | met |
| sense time constant (droop) | at most 0.8 ns at ss_cold (plan) | 0.69 ns (ss_cold), 0.28 to 0.48 ns elsewhere | CI of 49da30e | met |
| threshold_error_mv (trim, 20 samples, CAL procedure at tt) | at most 4 mV | 3.32 (fs_hot), 2.97 (sf_hot), 2.75 (ss_cold), 2.54 (ff_cold), 2.41 (tt) | CI of 49da30e | met on the schematic |
| threshold_error_untrimmed_mv (trim, stretch, 20 samples, code 8 in every sample) | none (stretch row) | at most 7.06 (fs_hot), 6.30 (sf_hot), 5.18 (ff_cold), 5.15 (tt), 4.93 (ss_cold); 0.03 mV at least | CI of 49da30e | reported |
| preamp gain (trim) | at least 6 (plan) | 6.01 to 6.16 (sf_hot), 6.65 to 6.73 (fs_hot), 7.4 to 7.7 (tt, ss_cold), 8.4 to 8.5 (ff_cold) | CI of 49da30e | met |
| transfer, hold node to pair gate (trim) | at least 0.85 (plan) | 0.905 (ff_cold) to 0.933 (sf_hot) | CI of 49da30e | met |
| pair drain-source voltage (trim) | saturated at fs_hot (plan) | 263 to 316 mV at fs_hot, 284 mV or more elsewhere | CI of 49da30e | met |
| trim span at codes 0 and 15 (trim) | -30 to +30 mV (plan) | code 0 at -22.4 mV and code 15 at +26.3 mV in the worst samples (ss_cold) | CI of 49da30e | pending (trim_span) |
| step per code (trim) | 4.3 to 4.7 mV (plan) | 3.79 (ss_cold) to 4.89 mV (fs_hot); 4.47 to 4.58 at tt | CI of 49da30e | pending (trim_step) |
| zero-input level over mismatch (trim) | q at least 3.5 sigma (plan) | sigma 0.30 mV over 20 samples at tt against q = 1.86 mV | trim at tt, `signoff sim signoff/comet.toml trim --corner tt`, commit 755f943; q by bisections on the chain deck, nominal netlist, run outside the repository | reported |
| pattern_errors, access_ns (pattern) | 0, at most 5 ns | 0 errors at all five corners; access 3.10 ns (ss_cold) to 1.18 ns (ff_cold) | `signoff sim benches/long.toml pattern` on netlists before the rebuild (commits aa499ac to 387bfa7) | met outside CI, pending because it does not run in CI |
| false_flags (falseflag) | 0 | not run on the rebuilt sensor | | pending |
| opens_caught_1meg (opens, stretch) | at least 15 of 21 | 18 on the netlists before the rebuild | `signoff sim benches/long.toml opens --corner tt` before commit aa499ac | met outside CI, not rerun |
| power_mw (power) | at most 0.6 mW with the sequencer | the sequencer is not built | | pending |
| model, logic and flow rows | | not built | | pending |

The window-margin bench (`make window-margin`) sweeps the close from -0.5 to +0.8 ns in 0.1 ns
steps: each swept copy drives the close signal from a piecewise-linear source that repeats the
unmodified run's edges, moved. It ran once at the five corners outside CI (signoff sim of
benches/long.toml, schematic, commit b8ca548; 93 minutes on eight cores, 7736 to 8054 CPU
seconds a corner). The open was flagged from -0.2 to +0.4 ns at ff_cold, the narrowest, and
over a wider range at every other corner; the fault-free pair stayed clear at every shift and
corner (design notes, "Window sweep").

## CPU time

CPU minutes of each bench, summed over its runs (ngspice children, from the operating system),
against the plan's priced targets. The whole CI of commit 69aaafe (clean clone, empty HOME)
took 3667 s, 61 minutes, for 467 CPU minutes, and that of 73b8648 3800 s for 484; in both, open_gate_mv, the margins, the switch-off spare,
the time constant and the threshold errors, read against this table, are those of the CI of
49da30e, whose circuits they share; that of commit 49da30e took 63 minutes for 483 CPU minutes, that of commit
566724f 68 minutes for 503;
before the rebuild, that of commit 8fa5228 took 46 minutes for 328 and that of 941fdc1
81 minutes for 574, so the host's speed varies by about a factor of two between runs.

| Bench | Runs in CI | CPU minutes, CI of 69aaafe | CPU minutes, CI of 49da30e | CPU minutes, CI of 566724f | Plan target |
|---|---|---|---|---|---|
| smoke | 5 corners, 13 cycles each | 63.9 | 62.3 | 69.7 | 65 |
| detect | 5 corners, two runs of 10 and 3 cycles | 97.2 | 99.1 | 89.8 | 80 |
| ripple | 5 corners, three runs of 5 cycles | 71.5 | 71.5 | 58.5 | 50 |
| droop | 5 corners, 3 cycles | 14.8 | 15.8 | 19.1 | 16 |
| trim | 5 corners, 20 samples, chain deck with the CAL search | 210.9 | 224.9 | 255.4 | 100 |
| power | tt, 9 cycles, macro alone | 9.1 | 8.9 | 10.6 | 40 with the sequencer |
| total | | 467.4 (61 minutes on 8 cores) | 482.5 (63 minutes on 8 cores) | 503.1 (68 minutes on 8 cores) | 591 with every bench |
| window (outside CI) | 5 corners, 15 runs of 8 cycles each | 660 (`make window-margin`, commit b8ca548, 93 minutes on 8 cores) | | | |

Each CI's figures are the sums of the cpu_s lines that each bench printed in that
run (ngspice children, from the operating system).

The detect and ripple benches run two more cycles each since the CI of 566724f, and overrun
their targets by about 19 and 22 CPU minutes; smoke and droop stay inside theirs. Pattern (736
CPU minutes at five corners, before the rebuild) and false flags stay outside CI.

The trim bench overruns its target by about 125 CPU minutes in the CI of 49da30e: each of its 13 to 15 compares is
a transient of about 34 ns on a deck of about 300 devices, and a looser tolerance moved its
figures (design notes, "Trim bench on the chain deck").

## Open items

`signoff/pending` lists every row that is not met, with its reason and best figure, and every
part of the specification that is not built yet. CI prints it at the end of every run.
