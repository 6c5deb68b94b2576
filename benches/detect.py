#!/usr/bin/env python3
"""Open detection testbench of the COMET macro

Compares a cell that carries a 500 kOhm pull-up drain open with its neighbor while an
inverter ring switches on the same supply from shortly before each sample window until after
it closes, repeats the same compare with the open removed, then runs a march read and write
on the faulty cell. The open counts as flagged only where the faulty compare flags and the
fault-free one does not. The compare writes take Q from 0 to 1, so the open pull-up is the
one that must charge the rising node.
"""
import os
import sys

import macro
import smoke
from macro import Cycle

CUT_ROW, NEIGHBOR_ROW, BIT = 4, 5, 1
CASE = "g3_pullup_drain_q.spice"
# two reads in test mode come first, so that the low-phase resets have set the pair gates, vcm
# and the stored offset before the first compare, as in every compare after power-up
WARMUP = 2
COMPARE = WARMUP + 2


def address(row):
    return row << 1


def compare_cycles():
    flipped = 1 << BIT
    return [Cycle(enable=1, write=0, address=address(CUT_ROW), test=1, note="warm-up read")] * WARMUP + [
        Cycle(enable=1, write=0, address=address(CUT_ROW), test=1, note="line select, guard cycle"),
        Cycle(enable=1, write=1, address=address(CUT_ROW), data=flipped, test=1, tsel=0, ring=1),
        Cycle(enable=1, write=1, address=address(NEIGHBOR_ROW), data=flipped, test=1, tsel=1, tcmp=1, ring=1),
    ]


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


def open_flagged(flag_open, flag_clean):
    """1 where the faulty compare flagged and the fault-free one stayed low.

    A level between the rails (None) counts as a flag, so it passes neither compare.
    """
    return int(flag_open == 1 and flag_clean == 0)


def window_measures(vdd):
    """Close of the A window in the cycle before the compare and of the B window in the compare."""
    windows = ((COMPARE - 1, "xdut.smpa"), (COMPARE, "xdut.smpb"))
    lines = [macro.crossing(f"close{index}", node, macro.edge_ns(index), vdd, "fall") for index, node in windows]
    return lines, [f"close{index}" for index, _ in windows]


def windows_inside_ring(values):
    """Closes that came after the ring had stopped, as messages; the ring must cover each window."""
    late = []
    for index in (COMPARE - 1, COMPARE):
        after_ns = values[f"close{index}"] * 1e9 - macro.edge_ns(index)
        if not 0 < after_ns < macro.RING_STOP_NS:
            late.append(f"cycle {index}: window closed {after_ns:.2f} ns after CLK, ring stops at "
                        f"{macro.RING_STOP_NS} ns")
    return late


def main():
    folder = macro.work_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    windows = window_measures(vdd)
    held = macro.held_difference_measures([COMPARE])
    droops, droop_names = smoke.droop_measures([COMPARE])
    more = (windows[0] + held[0], windows[1] + held[1] + droop_names)
    saves = ["v(xdut.smpa)", "v(xdut.smpb)", "v(xdut.vs)"] + macro.HOLD_SAVES
    memory = {(row, column): 0 for row in range(macro.ROWS) for column in range(16)}
    march, reads = march_cycles()
    faulty = macro.Program(cycles=compare_cycles() + march, memory=memory, reads=reads,
                           flags={COMPARE: 1}, dout_start=0x00)
    clean = macro.Program(cycles=compare_cycles(), memory=memory, flags={COMPARE: 0}, dout_start=0x00)
    replaced = macro.faulty_hierarchy(folder, CASE, CUT_ROW, macro.column_of(BIT, 0))
    open_result, open_values = macro.run_program(folder, "detect_open", faulty, replaced=replaced, with_ring=True,
                                                 extra=[".param ropen=500k"] + macro.sensor_presets(), more=more,
                                                 saves=saves, after=droops)
    clean_result, clean_values = macro.run_program(folder, "detect_clean", clean, with_ring=True,
                                                   extra=macro.sensor_presets(), more=more, saves=saves,
                                                   after=droops)
    late = windows_inside_ring(open_values) + windows_inside_ring(clean_values)
    if late:
        raise RuntimeError("; ".join(late))
    for line in open_result["failures"] + clean_result["failures"]:
        print(f"detect: {line}", file=sys.stderr)
    flag_open = open_result["flags"][COMPARE]
    flag_clean = clean_result["flags"][COMPARE]
    print(f"flagged = {open_flagged(flag_open, flag_clean)}")
    print(f"flag_open = {-1 if flag_open is None else flag_open}")
    print(f"flag_clean = {-1 if flag_clean is None else flag_clean}")
    print(f"march_errors = {open_result['errors']}")
    for name, value in smoke.gate_figures(open_values, COMPARE, clean_values, COMPARE).items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_s = {open_result['cpu_s'] + clean_result['cpu_s']:.1f}")


if __name__ == "__main__":
    main()
