#!/usr/bin/env python3
"""False-flag testbench of the COMET macro

For one mismatch sample at typical: chooses the trim code on the sensor alone, then runs the
eight fault-free neighbor pairs of one column through the macro, each in both orders and
both write directions (one guard read and eight writes a pair). Prints the flags raised and
the worst margin, the threshold less the largest pair-input difference seen at a compare.
"""
import os
import pathlib
import sys

import macro
import sensor_bench
from macro import Cycle

COLUMN_BIT, SELECT = 1, 0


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
    """Threshold less the pair-input difference of each compare, in volts."""
    return [threshold - macro.held_difference(values, index) for index in compares]


def main():
    folder = macro.work_folder()
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    code, seen = sensor_bench.choose_code(
        lambda trim: sensor_bench.threshold(folder, header, netlist, trim, 1.2, "tt"))
    run, compares = program(range(8))
    lines, names = macro.held_difference_measures(compares)
    result, values = macro.run_program(folder, "falseflag", run, trim=code, extra=macro.sensor_presets(),
                                       more=(lines, names), saves=macro.HOLD_SAVES)
    for line in result["failures"]:
        print(f"falseflag: {line}", file=sys.stderr)
    flags = sum(1 for level in result["flags"].values() if level != 0)
    worst = min(margins(values, compares, seen[code]))
    print(f"code = {code}")
    print(f"flags = {flags}")
    print(f"worst_margin_mv = {worst * 1e3:.3f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    main()
