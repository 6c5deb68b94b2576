#!/usr/bin/env python3
"""False-flag testbench of the COMET macro

For one mismatch sample at typical: chooses the trim code on the sensor alone, then runs the
eight fault-free neighbor pairs of one column through the macro, each in both orders and
both write directions (one guard read and eight writes a pair). Prints the flags raised and
the worst margin, the threshold less the largest held difference seen at a compare (at the
hold nodes, which reach the pair input through the transfer switches). Each pair runs in a
deck of its own, side by side with the others. The decks hold the same devices in the same
order and differ only in their source values; that they draw the same mismatch under one
seed is not checked here.
"""
import concurrent.futures
import os
import pathlib
import sys

import macro
import sensor_bench
from macro import Cycle

COLUMN_BIT, SELECT = 1, 0
PAIRS = 8
WORKERS = 8


def pair_cycles(pair):
    """Guard read, then four compares: CUT first and neighbor first, rising and falling."""
    cut, neighbor = 2 * pair, 2 * pair + 1
    one = 1 << COLUMN_BIT

    def write(row, data, tsel):
        return Cycle(enable=1, write=1, address=row << 1 | SELECT, data=data, test=1, tsel=tsel, tcmp=tsel)

    return [Cycle(enable=1, write=0, address=cut << 1 | SELECT, test=1, note=f"pair {pair} guard read"),
            write(cut, one, 0), write(neighbor, one, 1),
            write(neighbor, 0, 0), write(cut, 0, 1),
            write(neighbor, one, 0), write(cut, one, 1),
            write(cut, 0, 0), write(neighbor, 0, 1)]


def program(pairs):
    cycles = []
    for pair in pairs:
        cycles += pair_cycles(pair)
    compares = [index for index, cycle in enumerate(cycles) if cycle.tcmp]
    memory = {(row, column): 0 for row in range(macro.ROWS) for column in range(16)}
    return macro.Program(cycles=cycles, memory=memory, flags={index: 0 for index in compares}, dout_start=0), compares


def margins(values, compares, threshold):
    """Threshold less the held difference of each compare, in volts."""
    return [threshold - macro.held_difference(values, index) for index in compares]


def false_flags(levels):
    """Compares that did not read a clean 0; a level between the rails (None) counts as a flag."""
    return sum(1 for level in levels if level != 0)


def worst_margin(values):
    """The smallest margin; an empty list raises."""
    if not values:
        raise ValueError("no compares")
    return min(values)


def tt_code(folder, header, netlist):
    """Trim code chosen on the sensor alone at typical, and the thresholds seen on the way."""
    return sensor_bench.choose_code(
        lambda trim: sensor_bench.threshold(folder, header, netlist, trim, 1.2, "tt"))


def run_pair(folder, pair, code, threshold):
    pair_folder = folder / f"pair{pair}"
    pair_folder.mkdir(exist_ok=True)
    run, compares = program([pair])
    lines, names = macro.held_difference_measures(compares)
    result, values = macro.run_program(pair_folder, "falseflag", run, trim=code, extra=macro.sensor_presets(),
                                       more=(lines, names), saves=macro.HOLD_SAVES)
    for line in result["failures"]:
        print(f"falseflag: pair {pair}: {line}", file=sys.stderr, flush=True)
    for index in compares:
        print(f"held_p{pair}_c{index}_mv = {macro.held_difference(values, index) * 1e3:.3f}", flush=True)
    return [result["flags"][index] for index in compares], margins(values, compares, threshold)


def main():
    folder = macro.work_folder()
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    code, seen = tt_code(folder, header, netlist)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda pair: run_pair(folder, pair, code, seen[code]), range(PAIRS)))
    levels = [level for pair_levels, _ in results for level in pair_levels]
    print(f"code = {code}")
    print(f"flags = {false_flags(levels)}")
    print(f"worst_margin_mv = {worst_margin([m for _, pair_margins in results for m in pair_margins]) * 1e3:.3f}")
    print(f"cpu_s = {macro.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
