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
CORNER=tt` runs one bench at one corner.

## Block diagram

```
 CLK CEN WEN ADDR[4:0] DIN[7:0] TEST TSEL TCMP                            TRIM[3:0]
   |                                                                         |
 inreg --> ctrl: WL pulse, PRE, SAE, WE, sample window closed by a replica,  |
   |       hold reset, kick, transfer, CMPCLK, guard after a line change     |
 rowdec --> wldrv --> array 16 x 16 bitcell on 16 lines VDDA0..15            |
                        |   |               (row pair x column parity)       |
     precharge, colmux, wrdrv, senseamp, dout     cellsupply: per line a bypass PMOS from VDD
                        |                          and a select PMOS from VS
                     DOUT[7:0]                    sensor: grounded-gate sense PMOS VDD->VS,
                                                  sample switches, MIM hold caps to VDD,
                                                  kick, transfer, NMOS pair with rppd loads,
                                                  latch comparator --> FLAG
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
| TRIM[3:0] | input | threshold trim, about 4.3 mV a step; code 8 is aimed at 3.5 mV of held drop difference at tt before mismatch, so the codes span about -31 to +34 mV (worked from the nominal step, not measured end to end) |
| FLAG | output | set when the B drop exceeds the A drop by more than the threshold, held to the next compare; undefined from power-up to the first compare |
| VDD, VSS | supply | 1.08 to 1.32 V |

A compare writes the cell under test with TSEL=0, then its neighbor (row r XOR 1, same column,
same line) with TSEL=1 and TCMP=1. Each write flips only the target bit. ctrl opens no sample
window and clocks no compare in the cycle after TEST or the sensed line changes, so put a read
there.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `generate.py` writes the regular ones (rowdec, cellsupply) and the hierarchy (column, array, comet) |
| `benches/` | the testbenches and their measurement code; `long.toml` holds the benches too long for CI |
| `tables/` | gm/ID and delay tables of sg13_lv at the corners and their generator |
| `tests/` | unit tests; `tests/cases/opens/` holds the open-defect cells and their generator |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |

## Results

Figures from the schematic (no layout is drawn yet), from the whole `signoff run
signoff/comet.toml` inside `.ci/run` on a clean clone on 2026-12-23 (8 cores, 3325 s), of the
commit before the one that adds this table, unless the row says otherwise. That run's benches
are deterministic (fixed seeds), and the commit after it changed only the smoke bench's FLAG
check (with the bench-kit code and unit test behind it), the pending list and the
documents.

| Row | Limit | Worst figure (corner) | Status |
|---|---|---|---|
| function_typical (smoke) | pass | 1 (tt), access 1.83 ns | met |
| function_corners (smoke) | pass at every corner | 1 at tt, ss_cold, sf_hot in that run; ff_cold and fs_hot failed there on a FLAG check before the first compare, since replaced, and pass by `signoff sim` of this commit (1, 1) | met by separate runs, whole CI not rerun |
| open_flagged (detect, ring on, clean pair also run) | 1 | 1 at all five corners, clean pair 0 | met |
| open_cell_march_errors (detect) | 0 | 0 at all five corners | met |
| droop_mv (droop) | at most 40 mV | 23.06 mV (fs_hot); time constant 0.47 to 1.07 ns | met |
| ripple_shift_mv (ripple) | at most 2 mV | 1.11 mV (ff_cold); ss_cold run stopped on a too small time step | pending |
| threshold_error_mv (trim, 20 samples) | at most 4 mV | 7.06 mV (fs_hot); tt 2.16, ss_cold 3.31, sf_hot 5.58, ff_cold 5.28; 4 runs of 100 stopped | pending |
| threshold_error_untrimmed_mv (reported) | none | 22.6 mV (fs_hot), 14.8 mV at tt | reported |
| pattern_errors, access_ns, access_typical_ns (pattern) | 0, 5 ns, 3 ns | not run (outside CI) | pending |
| false_flags (falseflag) | 0 | not run (outside CI) | pending |
| opens_caught_1meg (opens) | at least 15 of 21 | not run (outside CI) | stretch, not measured |
| power_mw, model, logic and flow rows | | sequencer and model not built | pending |

CPU time of each bench run in that CI run (ngspice children, from the operating system):
smoke 9.7 to 10.8 minutes a corner, detect 25 to 40 (the ring), ripple 15 to 16 (five
runs), droop about 3, trim 100 runs in 100 minutes in all. The whole CI took 55 minutes on 8
cores, over the 40 minutes aimed at, because detect alone costs 25 to 40 CPU minutes a corner.

## Open items

`signoff/pending` lists every row that is not met, with its reason and best figure, and every
part of the specification that is not built yet. CI prints it at the end of every run.
