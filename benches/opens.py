#!/usr/bin/env python3
"""Open-location testbench of the COMET macro

Puts each of the 21 open locations of the 6T cell, at 1 MOhm, into one cell in turn and runs
the compare of that cell against its neighbor in both write directions, cell under test
first. An open counts as caught where either compare flags. Prints the count and the misses.
The cases are independent decks, each in its own folder, run WORKERS at a time.
"""
import concurrent.futures
import os
import sys

import macro
from opens_common import CASES, compare_program

CUT_ROW, BIT = 4, 1
WORKERS = 4


def caught(flags, compares):
    """True where a compare flagged cleanly; a level between the rails (None) is no catch,
    because a tester cannot rely on reading it as a flag."""
    return any(flags[index] == 1 for index in compares)


def run_case(folder, case, resistance):
    case_folder = folder / f"{case}_{resistance}"
    case_folder.mkdir(exist_ok=True)
    replaced = macro.faulty_hierarchy(case_folder, f"{case}.spice", CUT_ROW, macro.column_of(BIT, 0))
    program, compares = compare_program(CUT_ROW, BIT)
    result, _ = macro.run_program(case_folder, "opens", program, replaced=replaced,
                                  extra=[f".param ropen={resistance}"])
    flagged = caught(result["flags"], compares)
    print(f"opens: {case} {resistance} flagged={int(flagged)} read_errors={result['errors']}",
          file=sys.stderr, flush=True)
    return case, flagged


def sweep(folder, resistance):
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda case: run_case(folder, case, resistance), CASES))
    misses = [case for case, flagged in results if not flagged]
    print(f"caught_{resistance} = {len(results) - len(misses)}")
    print(f"missed_{resistance} = {len(misses)}")
    for case in misses:
        print(f"opens: missed {case} at {resistance}", file=sys.stderr)


def main():
    folder = macro.work_folder()
    for resistance in os.environ.get("OPEN_VALUES", "1meg").split():
        sweep(folder, resistance)
    print(f"cpu_s = {macro.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
