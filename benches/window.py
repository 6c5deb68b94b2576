#!/usr/bin/env python3
"""Sample-window margin testbench of the COMET macro

Sweeps the close of both sample windows from 0.5 ns earlier to 0.8 ns later than ctrl sets it,
in 0.1 ns steps, and repeats the open compare and a fault-free compare with each. A first run
of the unmodified netlist records the close signal detm, which falls one stage after the
replica detector in each test write. Each swept copy of ctrl then drives detm from a
piecewise-linear source that repeats those edges, each moved by the shift, in place of the close
stage, so the kick and the bypass, which follow detm, move with the close. Nothing before detm
depends on it, so the repeated edges are those the copy's own detector would give. The shifts
reached at the sample switches are measured against the unmodified run and printed with the
flags and held differences.

A lossless line and an XSPICE digital delay were tried for the move first; each doubled the
time points of the whole deck (design notes, "Window sweep").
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
# the swept copies run side by side, a thread each; WINDOW_WORKERS sets how many
WORKERS = int(os.environ.get("WINDOW_WORKERS", "7"))


def variant_name(shift_ns):
    return f"shift{'m' if shift_ns < 0 else 'p'}{abs(round(shift_ns * 10)):02d}"


def moved_control(text, points):
    """Netlist text whose ctrl drives detm from a source of normalised points (ns, 0 to 1),
    scaled by the local VDD, in place of the close stage."""
    if len(points) < 2 or points[0][0] != 0 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError(f"the close points do not start at 0 and rise in time: {points}")
    start, end = text.index(".subckt ctrl "), text.index(".ends ctrl\n")
    pwl = " ".join(f"{time:.4f}n {level:g}" for time, level in points)
    body, count = CLOSE_STAGE.subn(
        "* window margin: detm repeats the unmodified run's close edges, moved, in place of the close stage\n"
        f"vmargin detmu VSS pwl({pwl})\n"
        "bmargin detm VSS v=v(detmu)*v(VDD,VSS)", text[start:end])
    if count != 1:
        raise RuntimeError("the close stage xclose was not found once in ctrl")
    return text[:start] + body + text[end:]


def level_crossings(time, level, at):
    """Times, interpolated, where level crosses at, each with +1 rising or -1 falling."""
    found = []
    for i in range(1, len(time)):
        before, now = level[i - 1] - at, level[i] - at
        if before < 0 <= now or before >= 0 > now:
            fraction = before / (before - now)
            found.append((time[i - 1] + fraction * (time[i] - time[i - 1]), 1 if now >= 0 else -1))
    return found


def close_edges(time_s, detm, supply):
    """Edges of detm, normalised to the local VDD, after the first clock edge: a list of
    (middle ns, full-swing ramp ns, level after). The ramp is the 20 to 80 % time over 0.6."""
    time = [value * 1e9 for value in time_s]
    level = [d / s for d, s in zip(detm, supply)]
    first = next((i for i, t in enumerate(time) if t >= macro.FIRST_EDGE_NS), None)
    if first is None or level[first] < 0.8:
        raise ValueError("detm is not settled high at the first clock edge")
    time, level = time[first:], level[first:]
    lows, highs = level_crossings(time, level, 0.2), level_crossings(time, level, 0.8)
    edges = []
    for middle, direction in level_crossings(time, level, 0.5):
        start = [t for t, d in (highs if direction < 0 else lows) if d == direction and t <= middle]
        end = [t for t, d in (lows if direction < 0 else highs) if d == direction and t >= middle]
        if not start or not end:
            raise ValueError(f"the detm edge at {middle:.3f} ns has no 20 or 80 % crossing")
        edges.append((middle, (end[0] - start[-1]) / 0.6, 1 if direction > 0 else 0))
    if [after for _, _, after in edges] != [0, 1] * (len(edges) // 2):
        raise ValueError(f"detm does not fall and rise again in turn: {edges}")
    falls = [middle for middle, _, after in edges if after == 0]
    cycles = [index for index, _ in WINDOWS]
    if len(falls) != len(cycles) or any(not macro.edge_ns(index) < middle < macro.edge_ns(index + 1)
                                        for index, middle in zip(cycles, falls)):
        raise ValueError(f"detm fell at {falls} ns, not once in each window's cycle {cycles}")
    return edges


def moved_points(edges, shift_ns):
    """Normalised points of detm, high from 0 ns, with each edge moved by shift_ns."""
    points = [(0.0, 1)]
    for middle, ramp, after in edges:
        points += [(middle + shift_ns - ramp / 2, 1 - after), (middle + shift_ns + ramp / 2, after)]
    return points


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


def run_variant(folder, variant, netlist_text, extra_measures=((), ()), after=()):
    variant_folder = folder / variant
    variant_folder.mkdir(exist_ok=True)
    netlist = variant_folder / "cells.spice"
    netlist.write_text(netlist_text)
    replaced = macro.faulty_hierarchy(variant_folder, CASE, CUT_ROW, macro.column_of(BIT, 0))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    lines, names = macro.held_difference_measures([OPEN_COMPARE, CLEAN_COMPARE])
    closes = close_measures(vdd)
    result, values = macro.run_program(variant_folder, "window", program(), replaced=replaced,
                                       extra=[".param ropen=500k"],
                                       more=(lines + closes[0] + list(extra_measures[0]),
                                             names + closes[1] + list(extra_measures[1])),
                                       saves=macro.HOLD_SAVES + ["v(VDD)", "v(xdut.smpb)", "v(xdut.xctrl.tw)",
                                                                 "v(xdut.xctrl.detm)"], netlist=netlist,
                                       after=after)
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
    _, base_result, base = run_variant(folder, "nominal", text, close_delay_measures(vdd),
                                       after=["wrdata close.dat v(xdut.xctrl.detm) v(VDD)"])
    print(f"close_after_tw_ns = {mean_close_delay(base):.3f}")
    time, detm, _, supply = macro.read_wrdata(folder / "nominal" / "close.dat", columns=4)
    edges = close_edges(time, detm, supply)
    shifts = [float(value) for value in os.environ.get("WINDOW_SHIFTS", " ".join(map(str, SHIFTS_NS))).split()]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(lambda shift: run_variant(folder, variant_name(shift),
                                                       moved_control(text, moved_points(edges, shift))),
                             shifts))
    report("nominal", base_result, base, base)
    for variant, result, values in runs:
        report(variant, result, values, base)
    print(f"cpu_s = {macro.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
