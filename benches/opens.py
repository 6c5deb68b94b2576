#!/usr/bin/env python3
"""Open-location testbench of the COMET macro

Puts each of the 21 open locations of the 6T cell, at 1 MOhm, into one cell in turn and runs
the compare of that cell against its neighbor in both write directions, cell under test
first. An open counts as caught where either compare flags. Prints the count and the misses.
"""
import os
import sys

import macro
from opens_common import CASES, compare_program

CUT_ROW, BIT = 4, 1


def main():
    folder = macro.work_folder()
    values = os.environ.get("OPEN_VALUES", "1meg").split()
    for resistance in values:
        sweep(folder, resistance)


def sweep(folder, resistance):
    caught, misses, cpu = 0, [], 0.0
    for case in CASES:
        case_folder = folder / f"{case}_{resistance}"
        case_folder.mkdir(exist_ok=True)
        replaced = macro.faulty_hierarchy(case_folder, f"{case}.spice", CUT_ROW, macro.column_of(BIT, 0))
        program, compares = compare_program(CUT_ROW, BIT)
        result, _ = macro.run_program(case_folder, "opens", program, replaced=replaced,
                                      extra=[f".param ropen={resistance}"] + macro.sensor_presets())
        flagged = any(result["flags"][index] == 1 for index in compares)
        errors = result["errors"]
        print(f"opens: {case} {resistance} flagged={int(flagged)} read_errors={errors}", file=sys.stderr, flush=True)
        caught += int(flagged)
        if not flagged:
            misses.append(case)
        cpu += result["cpu_s"]
    print(f"caught_{resistance} = {caught}")
    print(f"missed_{resistance} = {len(misses)}")
    print(f"cpu_{resistance}_s = {cpu:.1f}")
    for case in misses:
        print(f"opens: missed {case} at {resistance}", file=sys.stderr)


if __name__ == "__main__":
    main()
