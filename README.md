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
the 63-case sweep of opens, and `make window-margin` for the sample close moved each way at
every corner.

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
                                                  the trim, threshold and CAL MIM units,
                                                  series MIM onto pair gates reset to VDD/2,
                                                  NMOS pair with rppd loads, offset stored
                                                  on MIMs to the latch --> FLAG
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
| TRIM[3:0] | input | threshold trim, about 4.7 mV a step at the pair gates (trim bench, tt); each step moves one unit from B's bank to A's |
| CAL | input | 1 during the trim search only: adds a known input q (about 1.9 mV at the pair gates at tt) to B as the kick lands; 0 in every other compare |
| FLAG | output | set when the B drop exceeds the A drop by more than the threshold, held to the next compare; undefined from power-up to the first compare |
| VDD, VSS | supply | 1.08 to 1.32 V |

A compare writes the cell under test with TSEL=0, then its neighbor (row r XOR 1, same column,
same line) with TSEL=1 and TCMP=1. Each write flips only the target bit. ctrl opens no sample
window and clocks no compare in the cycle after TEST or the sensed line changes, so put a read
there.

Choosing the trim code (the CAL procedure), once per part at tt:

1. Write a background into the cells of one line, for example all 0.
2. For four codes, by bisection from 7 (then 3 or 11, and so on): set TRIM, and run two
   compares with CAL high whose two writes store what the cells already hold, so that no cell
   flips and the pair input is only the offset of the two sample paths, z. The first compare
   primes, the second is read: FLAG at 0 means the code clears.
3. Keep the lowest code that clears (the bisection ends on it; code 15 if none of those tried
   did). With CAL low the threshold then lies between z + q and z + q + one step, within half
   a step of its target q + step/2 (about 4.3 mV at tt).
4. Set CAL low for every compare after the search; a compare with CAL high flags fault-free
   pairs.

The trim bench runs this procedure on the chain deck for each mismatch sample (one compare
per code from the low-phase reset, with a primed compare shown once to give the same
reading), and the smoke and detect benches hold code 8, the code it picks on the nominal
netlist at tt.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `generate.py` writes the regular ones (rowdec, cellsupply) and the hierarchy (column, array, comet) |
| `benches/` | the testbenches and their measurement code; `chain.spice` is the sensor chain deck (sensor, ctrl and the sensed line) that the trim bench runs, `long.toml` holds the benches too long for CI |
| `tables/` | gm/ID and delay tables of sg13_lv at the corners and their generator |
| `tests/` | unit tests; `tests/cases/opens/` holds the open-defect cells and their generator, `tests/fixtures/` a corner header that signoff wrote |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |

## Results

Every figure comes from the schematic, since no layout is drawn yet. Rows judged in CI come
from the whole `signoff run signoff/comet.toml` inside `.ci/run` on a clean clone of commit
941fdc1 with an empty HOME on 2026-12-23 (8 cores, 4833 s). The same `.ci/run` on a clean clone
of commit 8fa5228 with an empty HOME, later the same day, ended in SIGNOFF OPEN with the same 6
of 17 rows met. Its figures for ripple (1.04 mV at ff_cold), droop (23.06 mV at fs_hot) and the
smoke and detect verdicts were the same as in the table, and 8 of the 100 trim runs stopped as
before. It took 2782 s. Rows outside CI come from single `signoff sim` runs, named in the table.

| Row | Limit | Worst figure (corner) | Run | Status |
|---|---|---|---|---|
| function_typical (smoke) | pass | 1 at tt, read access 1.83 ns | CI run | met |
| function_corners (smoke) | pass at every corner | 1 at all five; held open difference 5.24 mV (sf_hot) to 7.41 mV (ff_cold), fault-free 0.45 mV at most; read access 3.12 ns at ss_cold | CI run | met |
| open_flagged (detect, ring around the windows, clean pair also run) | 1 | 1 at all five corners, clean pair 0 | CI run | met |
| open_cell_march_errors (detect) | 0 | 0 at all five corners | CI run | met |
| droop_mv (droop) | at most 40 mV | 23.06 mV (fs_hot) over the whole cycle, 17.72 mV inside the window; time constant 0.47 (ff_cold) to 1.07 ns (ss_cold), node 182 to 192 fF | CI run | met |
| ripple_shift_mv (ripple, amplitude from 0 and 90 degrees) | at most 2 mV | 1.04 mV (ff_cold), 0.86 to 1.00 mV at the other corners | CI run | met on the schematic; the row asks for the extracted sensor |
| threshold_error_mv (trim, 20 samples) | at most 4 mV | 8.50 mV (fs_hot); tt 2.16, ss_cold 3.31, sf_hot 4.59, ff_cold 5.28; 8 of 100 runs stopped | CI run | pending |
| threshold_error_untrimmed_mv (reported) | none | 22.6 mV (fs_hot), 14.8 mV at tt | CI run | reported |
| pattern_errors, access_ns (pattern) | 0, at most 5 ns | 0 errors at all five corners; access 3.10 ns (ss_cold), 2.38 ns (sf_hot), 1.82 ns (tt), 1.52 ns (fs_hot), 1.18 ns (ff_cold) | `signoff sim benches/long.toml pattern --corner tt` on the working tree just before commit aa499ac; the same at ss_cold on commit 6e461ed (208 CPU minutes) and at sf_hot, ff_cold and fs_hot on clean clones of commit 387bfa7 (106, 112 and 107 CPU minutes, run side by side with other runs) | met outside CI, pending because it does not run in CI |
| access_typical_ns (pattern, stretch) | at most 3 ns | 1.82 ns | same run | met outside CI |
| false_flags (falseflag) | 0 | 0 in the two samples run with the current bench (seeds 1 and 2, code chosen on the macro by compares that flip no cell); 27 in seed 1 with that search read at the first compare, and up to 32 with the code chosen on the sensor alone (six samples); 18 samples not run | `signoff sim benches/long.toml falseflag --corner tt` on clean clones of commit 387bfa7, the last with the bench of this commit (104 CPU minutes a sample) | pending (outside CI) |
| opens_caught_1meg (opens, stretch) | at least 15 of 21 | 18; missed g1_ground_contact, g1_pulldown_source_qb, g3_pulldown_drain_qb | `signoff sim benches/long.toml opens --corner tt` on the working tree just before commit aa499ac | met outside CI |
| power_mw (power) | at most 0.6 mW with the sequencer | macro alone 0.243 mW at tt; the sequencer is not built | CI run | pending |
| model, logic and flow rows | | model and sequencer not built | | pending |

The window-margin bench moves the sample close in copies of the control block. Its runs at
all five corners (those of `make window-margin`, with the bench code of commit 941fdc1) show
that a close moved 0.12 to 0.35 ns late still flags the open at every corner and passes the
fault-free pair, but one moved 0.17 to 0.36 ns early misses the open at every corner, which
the design notes explain. The 63-case opens sweep has not run.

## CPU time

A macro cycle costs about 55 to 100 CPU seconds on the CI machine (Intel Xeon at 2.0 GHz)
with KLU and gear at reltol 3e-4, up to twice the figure that the plan measured elsewhere.
CPU minutes of each bench in the two CI runs above, summed over its runs (ngspice children, from
the operating system), against the plan's targets:

| Bench | Runs in CI | CPU minutes (941fdc1, 8fa5228) | Plan target |
|---|---|---|---|
| smoke | 5 corners, 13 cycles each | 108.5, 61.6 | 40 |
| detect | 5 corners, two runs of 8 and 3 cycles | 138.8, 82.4 | 50 |
| ripple | 5 corners, three runs of 3 cycles | 78.4, 49.3 | 30 |
| droop | 5 corners, 3 cycles | 25.2, 16.1 | part of 60 |
| trim | 5 corners, 20 samples, sensor alone | 207.8, 109.2 (92 runs that finished, both times) | 60 |
| power | tt, 9 cycles | 14.8, 9.6 | part of 60 |
| pattern | outside CI, one run a corner (203 at tt, 208 at ss_cold, 106 at sf_hot, 112 at ff_cold, 107 at fs_hot; 736 in all) | | 220 |
| falseflag | outside CI (about 104 a sample with the code search on the macro; 2 of 20 samples run) | | 100 |
| opens | outside CI (185 at tt, one run) | | 40 |
| total in CI | | 573.5, 328.2 | 630 with every bench |

The whole CI took 81 minutes on 8 cores in the first run and 46 minutes in the second, with the same benches and settings. The same work cost about 0.57 of the CPU the second time, so the host's speed varies from run to run. The benches that stay outside CI would add
736 CPU minutes for the pattern bench at five corners (measured, one run a corner) and about
2,100 for the false-flag bench's 20 samples (72 cycles and a code search of about 25 cycles a
sample, 104 CPU minutes a sample measured), so with every row inside CI a run would take about
seven hours on 8 cores, some fourteen times the specification's
30-minute aim and well beyond CI's 120-minute limit. Two attempts to bring them in failed and
are in the design notes: the pattern bench at reltol 1e-3 cost about half but stopped two of
its eight decks on a too small time step, and a lean pair deck for the false-flag bench cost
about a third of the macro a cycle (about 700 CPU minutes for 20 samples) while its held
differences lay 0.35 to 1.0 mV below the whole macro's. Both rows stay on the pending list.

## Open items

`signoff/pending` lists every row that is not met, with its reason and best figure, and every
part of the specification that is not built yet. CI prints it at the end of every run.
