#!/usr/bin/env python3
"""Sample-window margin testbench of the COMET macro

Sweeps the close of both sample windows from 0.5 ns earlier to 0.8 ns later than ctrl sets it,
in 0.1 ns steps, and repeats the open compare and a fault-free compare with each. A first run
of the unmodified netlist measures, at each window, how long after the test-write word-line
tap tw the close signal detm falls. Each swept copy of ctrl then drives detm from tw through
an ideal delay of that mean time plus the shift, in place of the replica detector's close
stage, so the kick and the bypass, which follow detm, move with the close. The shifts reached
are measured against the unmodified run and printed with the flags and held differences.
"""
import concurrent.futures
import os
import pathlib
import re
import sys

import macro
from macro import Cycle

CUT_ROW, NEIGHBOR_ROW, GOOD_ROWS, BIT = 4, 5, (6, 7), 1
CASE = "g3_pullup_drain_q.spice"
SHIFTS_NS = [round(0.1 * step, 1) for step in range(-5, 9)]
# two reads in test mode come first, so that the low-phase resets have set the pair gates, vcm
# and the stored offset before the first compare, as in detect
WARMUP = 2
OPEN_COMPARE, CLEAN_COMPARE = WARMUP + 2, WARMUP + 5
WINDOWS = ((OPEN_COMPARE - 1, "xdut.smpa"), (OPEN_COMPARE, "xdut.smpb"),
           (CLEAN_COMPARE - 1, "xdut.smpa"), (CLEAN_COMPARE, "xdut.smpb"))
CLOSE_STAGE = re.compile(r"^xclose detn detm VDD VSS ctrl_delay .*$", re.M)
WORKERS = 7


def variant_name(shift_ns):
    return f"shift{'m' if shift_ns < 0 else 'p'}{abs(round(shift_ns * 10)):02d}"


def moved_control(text, delay_ns):
    """Netlist text whose ctrl closes the window delay_ns after tw, through an ideal delay.

    An ideal buffer takes VDD less tw onto a matched lossless line, whose far end is detm.
    """
    if delay_ns <= 0:
        raise ValueError(f"a delay of {delay_ns} ns cannot be built")
    start, end = text.index(".subckt ctrl "), text.index(".ends ctrl\n")
    body, count = CLOSE_STAGE.subn(
        "* window margin: detm from tw through an ideal delay, in place of the close stage\n"
        "emargin twinv VSS VDD tw 1\n"
        f"tmargin twinv VSS detm VSS z0=1k td={delay_ns:.4f}n\n"
        "rmargin detm VSS 1k", text[start:end])
    if count != 1:
        raise RuntimeError("the close stage xclose was not found once in ctrl")
    return text[:start] + body + text[end:]


def close_delay_measures(vdd):
    """Measures of tw rising and detm falling at each window."""
    lines, names = [], []
    for index, _ in WINDOWS:
        for name, node, edge in ((f"tw{index}", "xdut.xctrl.tw", "rise"), (f"detm{index}", "xdut.xctrl.detm", "fall")):
            lines.append(macro.crossing(name, node, macro.edge_ns(index), vdd, edge))
            names.append(name)
    return lines, names


def mean_close_delay(values):
    """Mean time from tw rising to detm falling over the four windows, in ns."""
    delays = [(values[f"detm{index}"] - values[f"tw{index}"]) * 1e9 for index, _ in WINDOWS]
    if min(delays) <= 0:
        raise ValueError(f"detm fell before tw rose: {delays}")
    return sum(delays) / len(delays)


def program():
    flipped = 1 << BIT
    cycles = [Cycle(enable=1, write=0, address=CUT_ROW << 1, test=1, note="warm-up read")] * WARMUP + [
        Cycle(enable=1, write=0, address=CUT_ROW << 1, test=1, note="line select, guard cycle"),
        Cycle(enable=1, write=1, address=CUT_ROW << 1, data=flipped, test=1, tsel=0),
        Cycle(enable=1, write=1, address=NEIGHBOR_ROW << 1, data=flipped, test=1, tsel=1, tcmp=1),
        Cycle(enable=1, write=0, address=GOOD_ROWS[0] << 1, test=1, note="line change, guard cycle"),
        Cycle(enable=1, write=1, address=GOOD_ROWS[0] << 1, data=flipped, test=1, tsel=0),
        Cycle(enable=1, write=1, address=GOOD_ROWS[1] << 1, data=flipped, test=1, tsel=1, tcmp=1),
    ]
    memory = {(row, column): 0 for row in range(macro.ROWS) for column in range(16)}
    return macro.Program(cycles=cycles, memory=memory, flags={OPEN_COMPARE: 1, CLEAN_COMPARE: 0}, dout_start=0)


def close_measures(vdd):
    return ([macro.crossing(f"close{index}", node, macro.edge_ns(index), vdd, "fall") for index, node in WINDOWS],
            [f"close{index}" for index, _ in WINDOWS])


def run_variant(folder, variant, netlist_text, extra_measures=((), ())):
    variant_folder = folder / variant
    variant_folder.mkdir(exist_ok=True)
    netlist = variant_folder / "cells.spice"
    netlist.write_text(netlist_text)
    replaced = macro.faulty_hierarchy(variant_folder, CASE, CUT_ROW, macro.column_of(BIT, 0))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    lines, names = macro.held_difference_measures([OPEN_COMPARE, CLEAN_COMPARE])
    closes = close_measures(vdd)
    result, values = macro.run_program(variant_folder, "window", program(), replaced=replaced,
                                       extra=[".param ropen=500k"] + macro.sensor_presets(),
                                       more=(lines + closes[0] + list(extra_measures[0]),
                                             names + closes[1] + list(extra_measures[1])),
                                       saves=macro.HOLD_SAVES + ["v(xdut.smpb)", "v(xdut.xctrl.tw)",
                                                                 "v(xdut.xctrl.detm)"], netlist=netlist)
    return variant, result, values


def report(variant, result, values, base):
    shifts = [(values[f"close{index}"] - base[f"close{index}"]) * 1e9 for index, _ in WINDOWS]
    flag_open, flag_good = result["flags"][OPEN_COMPARE], result["flags"][CLEAN_COMPARE]
    print(f"{variant}_shift_min_ns = {min(shifts):.3f}")
    print(f"{variant}_shift_max_ns = {max(shifts):.3f}")
    print(f"{variant}_flag_open = {-1 if flag_open is None else flag_open}")
    print(f"{variant}_flag_good = {-1 if flag_good is None else flag_good}")
    print(f"{variant}_open_gate_mv = {macro.held_difference(values, OPEN_COMPARE) * 1e3:.2f}")
    print(f"{variant}_clean_gate_mv = {macro.held_difference(values, CLEAN_COMPARE) * 1e3:.2f}")
    print(f"{variant}_open_margin_mv = {macro.net_difference(values, OPEN_COMPARE) * 1e3:.2f}")
    print(f"{variant}_clean_margin_mv = {-macro.net_difference(values, CLEAN_COMPARE) * 1e3:.2f}")
    for line in result["failures"]:
        print(f"window: {variant}: {line}", file=sys.stderr)


def main():
    folder = macro.work_folder()
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    _, base_result, base = run_variant(folder, "nominal", text, close_delay_measures(vdd))
    delay = mean_close_delay(base)
    print(f"close_after_tw_ns = {delay:.3f}")
    shifts = [float(value) for value in os.environ.get("WINDOW_SHIFTS", " ".join(map(str, SHIFTS_NS))).split()]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(lambda shift: run_variant(folder, variant_name(shift),
                                                       moved_control(text, delay + shift)), shifts))
    report("nominal", base_result, base, base)
    for variant, result, values in runs:
        report(variant, result, values, base)
    print(f"cpu_s = {macro.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
