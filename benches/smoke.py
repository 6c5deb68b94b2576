#!/usr/bin/env python3
"""Smoke testbench of the COMET macro

Writes and reads words, passes a fault-free pair, flags a cell that carries a 500 kOhm
pull-up drain open, then passes a fault-free pair again right after the flagged compare, and
checks that a compare tried on the TEST edge is blocked: no window, no compare clock, and FLAG
holds whatever it held. FLAG is not judged before the first compare, because the input
registers and with them the compare decode are undefined until the first clock edge, so the
fault-free compare comes first and FLAG must then rise from 0. The held A drop of every
compare must reach a floor, so that a window which never opened cannot pass for a flag.
Prints pass as 1 or 0 with the figures it rests on. The open compare takes Q from 0 to 1, so
the open pull-up is the one that must charge the rising node.
"""
import sys

import macro
from macro import Cycle

CUT_ROW, NEIGHBOR_ROW, GOOD_ROWS = 4, 5, (6, 7)
BIT = 1
CASE = "g3_pullup_drain_q.spice"
COMPARES = {4: 0, 7: 1, 10: 0}
# a window that opens keeps a few mV of a written cell's drop at every corner; one that
# never opened keeps only the residue of the reset and switch charge, well under 1 mV
HELD_FLOOR_MV = 1.0


def address(row, select=0):
    return row << 1 | select


def program():
    memory = {(row, column): 0 for row in range(macro.ROWS) for column in range(16)}
    flipped = 1 << BIT
    cycles = [
        Cycle(enable=1, write=1, address=3, data=0x5A, note="functional write"),
        Cycle(enable=1, write=0, address=3, note="read back"),
        Cycle(enable=1, write=1, address=address(GOOD_ROWS[0]), data=0x00, test=1, tsel=1, tcmp=1,
              note="compare tried on the TEST edge, must be blocked; same line as the next cycle"),
        Cycle(enable=1, write=1, address=address(GOOD_ROWS[0]), data=flipped, test=1, tsel=0, note="good pair"),
        Cycle(enable=1, write=1, address=address(GOOD_ROWS[1]), data=flipped, test=1, tsel=1, tcmp=1,
              note="fault-free compare, must not flag"),
        Cycle(enable=1, write=0, address=address(CUT_ROW), test=1, note="line change, guard cycle"),
        Cycle(enable=1, write=1, address=address(CUT_ROW), data=flipped, test=1, tsel=0, note="cell under test"),
        Cycle(enable=1, write=1, address=address(NEIGHBOR_ROW), data=flipped, test=1, tsel=1, tcmp=1,
              note="neighbor and compare, must flag"),
        Cycle(enable=1, write=0, address=address(GOOD_ROWS[0]), test=1, note="line change, guard cycle, read"),
        Cycle(enable=1, write=1, address=address(GOOD_ROWS[1]), data=0x00, test=1, tsel=0, note="good pair falling"),
        Cycle(enable=1, write=1, address=address(GOOD_ROWS[0]), data=0x00, test=1, tsel=1, tcmp=1,
              note="compare right after a flagged one, must not flag"),
        Cycle(enable=1, write=0, address=address(CUT_ROW), note="read the cell under test"),
        Cycle(enable=1, write=0, address=address(NEIGHBOR_ROW), note="read the neighbor"),
    ]
    sensor_nodes = ["xdut.smpa", "xdut.smpb", "xdut.cmpclk"]
    return macro.Program(
        cycles=cycles, memory=memory, dout_start=0x00,
        reads={1: 0x5A, 5: 0x00, 8: flipped, 11: flipped, 12: flipped},
        flags=dict(COMPARES), steady=[2],
        quiet={2: sensor_nodes, 5: sensor_nodes, 8: sensor_nodes})


def short_holds(values, compares, floor_mv=HELD_FLOOR_MV):
    """Compares whose held A drop stayed under the floor, as messages."""
    short = []
    for index in compares:
        drop_mv = macro.held_drop(values, index, "a") * 1e3
        if drop_mv < floor_mv:
            short.append(f"cycle {index}: held A drop {drop_mv:.2f} mV under the {floor_mv} mV floor")
    return short


def main():
    folder = macro.work_folder()
    column = macro.column_of(BIT, 0)
    replaced = macro.faulty_hierarchy(folder, CASE, CUT_ROW, column)
    lines, names = macro.held_difference_measures(sorted(COMPARES))
    result, values = macro.run_program(folder, "smoke", program(), replaced=replaced,
                                       extra=[".param ropen=500k"] + macro.sensor_presets(),
                                       more=(lines, names), saves=macro.HOLD_SAVES)
    failures = result["failures"] + short_holds(values, sorted(COMPARES))
    for line in failures:
        print(f"smoke: {line}", file=sys.stderr)
    passed = result["errors"] == 0 and not failures and result["quiet_ok"] and result["steady_ok"]
    print(f"pass = {int(passed)}")
    print(f"read_errors = {result['errors']}")
    print(f"access_ns = {result['access_ns']:.3f}")
    for index, level in result["flags"].items():
        print(f"flag_cycle{index} = {-1 if level is None else level}")
    print(f"guard_ok = {int(result['quiet_ok'])}")
    print(f"flag_held_cycle2 = {int(result['steady_ok'])}")
    print(f"held_difference_good_mv = {macro.held_difference(values, 4) * 1e3:.2f}")
    print(f"held_difference_open_mv = {macro.held_difference(values, 7) * 1e3:.2f}")
    print(f"held_difference_after_mv = {macro.held_difference(values, 10) * 1e3:.2f}")
    for index in sorted(COMPARES):
        print(f"held_a_cycle{index}_mv = {macro.held_drop(values, index, 'a') * 1e3:.2f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    main()
