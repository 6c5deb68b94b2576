#!/usr/bin/env python3
"""Open detection testbench of the COMET macro

Runs a fault-free compare on one bit of a row pair, writes its cells back, then compares a
cell of the same rows that carries a 500 kOhm pull-up drain open with its neighbor, while an
inverter ring switches on the same supply from shortly before each sample window until after
it closes, and then runs a march read and write on the faulty cell. The open counts as flagged
only where its compare flags and the fault-free compare stays low. The compare writes take Q
from 0 to 1, so the open pull-up is the one that must charge the rising node.
"""
import os
import sys

import macro
import smoke
from macro import Cycle

CUT_ROW, NEIGHBOR_ROW, BIT, CLEAN_BIT = 4, 5, 1, 3
CASE = "g3_pullup_drain_q.spice"
# the run starts from the operating point; reads in test mode come first, since the input
# registers hold nothing until the first edge, and the first of them selects the line.
# DETECT_WARMUP sets more of them, to show that the verdict does not move with the start.
WARMUP = int(os.environ.get("DETECT_WARMUP", "1"))
FIRST = WARMUP + 1
COMPARE = FIRST + 4


def address(row):
    return row << 1


def compare_pair(bit):
    """A write of the cut row and B write of its neighbor, each flipping one bit from 0 to 1."""
    word = 1 << bit
    return [Cycle(enable=1, write=1, address=address(CUT_ROW), data=word, test=1, tsel=0, ring=1),
            Cycle(enable=1, write=1, address=address(NEIGHBOR_ROW), data=word, test=1, tsel=1, tcmp=1, ring=1)]


def compare_cycles():
    # write the fault-free pair back as B writes, so that each of their cycles ends in a reset
    write_back = [Cycle(enable=1, write=1, address=address(row), data=0x00, test=1, tsel=1, note="write back")
                  for row in (CUT_ROW, NEIGHBOR_ROW)]
    return ([Cycle(enable=1, write=0, address=address(CUT_ROW), test=1, note="line select, guard cycle")] * WARMUP
            + compare_pair(CLEAN_BIT) + write_back + compare_pair(BIT))


def march_cycles():
    cut = address(CUT_ROW)
    flipped = 1 << BIT
    cycles, reads = [], {}
    for word, write in ((flipped, None), (0x00, 0x00), (0x00, None), (flipped, flipped), (flipped, None)):
        if write is None:
            reads[COMPARE + 1 + len(cycles)] = word
            cycles.append(Cycle(enable=1, write=0, address=cut))
        else:
            cycles.append(Cycle(enable=1, write=1, address=cut, data=write))
    return cycles, reads


def open_flagged(flag_open, *fault_free):
    """1 where the faulty compare flagged and every fault-free one stayed low.

    A level between the rails (None) counts as a flag, so it passes neither compare.
    """
    return int(flag_open == 1 and bool(fault_free) and all(flag == 0 for flag in fault_free))


def window_measures(vdd):
    """Close of each compare's A window in the cycle before it and of its B window."""
    windows = [(index + step, node) for index in (FIRST, COMPARE)
               for step, node in ((-1, "xdut.smpa"), (0, "xdut.smpb"))]
    lines = [macro.crossing(f"close{index}", node, macro.edge_ns(index), vdd, "fall") for index, node in windows]
    return lines, [f"close{index}" for index, _ in windows]


def windows_inside_ring(values):
    """Closes that came after the ring had stopped, as messages; the ring must cover each window."""
    late = []
    for index in (FIRST - 1, FIRST, COMPARE - 1, COMPARE):
        after_ns = values[f"close{index}"] * 1e9 - macro.edge_ns(index)
        if not 0 < after_ns < macro.RING_STOP_NS:
            late.append(f"cycle {index}: window closed {after_ns:.2f} ns after CLK, ring stops at "
                        f"{macro.RING_STOP_NS} ns")
    return late


def main():
    folder = macro.work_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    windows = window_measures(vdd)
    held = macro.held_difference_measures([FIRST, COMPARE])
    droops, droop_names = smoke.droop_measures([COMPARE])
    more = (windows[0] + held[0], windows[1] + held[1] + droop_names)
    saves = ["v(xdut.smpa)", "v(xdut.smpb)", "v(xdut.vs)"] + macro.HOLD_SAVES
    memory = {(row, column): 0 for row in range(macro.ROWS) for column in range(16)}
    march, reads = march_cycles()
    program = macro.Program(cycles=compare_cycles() + march, memory=memory, reads=reads,
                            flags={FIRST: 0, COMPARE: 1}, dout_start=0x00)
    replaced = macro.faulty_hierarchy(folder, CASE, CUT_ROW, macro.column_of(BIT, 0))
    result, values = macro.run_program(folder, "detect", program, replaced=replaced, with_ring=True,
                                       extra=[".param ropen=500k"], more=more, saves=saves, after=droops)
    late = windows_inside_ring(values)
    if late:
        raise RuntimeError("; ".join(late))
    for line in result["failures"]:
        print(f"detect: {line}", file=sys.stderr)
    flag_open, flag_clean = result["flags"][COMPARE], result["flags"][FIRST]
    print(f"flagged = {open_flagged(flag_open, flag_clean)}")
    print(f"flag_open = {-1 if flag_open is None else flag_open}")
    print(f"flag_clean = {-1 if flag_clean is None else flag_clean}")
    print(f"march_errors = {result['errors']}")
    for name, value in smoke.gate_figures(values, COMPARE, values, FIRST).items():
        print(f"{name} = {value:.3f}")
    print(f"open_latch_mv = {macro.latch_difference(values, COMPARE) * 1e3:.2f}")
    print(f"clean_latch_mv = {macro.latch_difference(values, FIRST) * 1e3:.2f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    main()
