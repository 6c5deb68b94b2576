#!/usr/bin/env python3
"""Sample-window margin testbench of the COMET macro

Moves the close of both sample windows later and earlier than the replica sets it, in copies
of the control block, and repeats the open compare and a fault-free compare with each. The
late copy passes the replica detector through one more MIM delay stage. The early copy raises
the replica's word line from the hold-reset tap tr through a delay stage like the one that
makes tw, instead of through the word-line gates after tw, so the replica flips and closes the
window sooner. The shifts are measured against the unmodified netlist and printed with
the flags, because a delay stage cannot set them to exactly 0.2 ns at every corner.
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
LATE_CW, EARLY_CW = "3.2u", "4.4u"
WINDOW_NANDS = (re.compile(r"^(xsman twga tr2 )detn( clkt )", re.M), re.compile(r"^(xsmbn twgb tr2 )detn( clkt )", re.M))
REPLICA_WORD_LINE = re.compile(r"^(xrwln )WLEN( twg rst rwln )", re.M)


def moved_control(text, variant):
    """Netlist text with ctrl's window close moved; variant is nominal, late or early."""
    if variant == "nominal":
        return text
    start, end = text.index(".subckt ctrl "), text.index(".ends ctrl\n")
    body = text[start:end]
    if variant == "late":
        for nand in WINDOW_NANDS:
            body, count = nand.subn(r"\1detm\2", body)
            if count != 1:
                raise RuntimeError(f"window gate {nand.pattern} not found once in ctrl")
        body += f"* window margin: close one delay stage after the detector\nxmargin detn detm VDD VSS ctrl_delay cw={LATE_CW}\n"
    elif variant == "early":
        # taking the close from the replica's own QB closed the window no sooner at tt, and tr
        # alone on the replica word line closed it 0.53 ns early, so a stage sits after tr
        body, count = REPLICA_WORD_LINE.subn(r"\1trm\2", body)
        if count != 1:
            raise RuntimeError("replica word-line gate not found once in ctrl")
        body += f"* window margin: replica word line from tr\nxmargin tr trm VDD VSS ctrl_delay cw={EARLY_CW}\n"
    else:
        raise ValueError(f"unknown variant {variant}")
    return text[:start] + body + text[end:]


def program():
    flipped = 1 << BIT
    cycles = [
        Cycle(enable=1, write=0, address=CUT_ROW << 1, test=1, note="line select, guard cycle"),
        Cycle(enable=1, write=1, address=CUT_ROW << 1, data=flipped, test=1, tsel=0),
        Cycle(enable=1, write=1, address=NEIGHBOR_ROW << 1, data=flipped, test=1, tsel=1, tcmp=1),
        Cycle(enable=1, write=0, address=GOOD_ROWS[0] << 1, test=1, note="line change, guard cycle"),
        Cycle(enable=1, write=1, address=GOOD_ROWS[0] << 1, data=flipped, test=1, tsel=0),
        Cycle(enable=1, write=1, address=GOOD_ROWS[1] << 1, data=flipped, test=1, tsel=1, tcmp=1),
    ]
    memory = {(row, column): 0 for row in range(macro.ROWS) for column in range(16)}
    return macro.Program(cycles=cycles, memory=memory, flags={2: 1, 5: 0}, dout_start=0)


def close_measures(vdd):
    windows = ((1, "xdut.smpa"), (2, "xdut.smpb"), (4, "xdut.smpa"), (5, "xdut.smpb"))
    return ([macro.crossing(f"close{index}", node, macro.edge_ns(index), vdd, "fall") for index, node in windows],
            [f"close{index}" for index, _ in windows])


def run_variant(folder, variant, netlist_text):
    variant_folder = folder / variant
    variant_folder.mkdir(exist_ok=True)
    netlist = variant_folder / "cells.spice"
    netlist.write_text(moved_control(netlist_text, variant))
    replaced = macro.faulty_hierarchy(variant_folder, CASE, CUT_ROW, macro.column_of(BIT, 0))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    lines, names = macro.held_difference_measures([2, 5])
    closes = close_measures(vdd)
    result, values = macro.run_program(variant_folder, "window", program(), replaced=replaced,
                                       extra=[".param ropen=500k"] + macro.sensor_presets(),
                                       more=(lines + closes[0], names + closes[1]),
                                       saves=macro.HOLD_SAVES + ["v(xdut.smpa)"], netlist=netlist)
    return variant, result, values


def main():
    folder = macro.work_folder()
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    variants = ["nominal"] + os.environ.get("WINDOW_VARIANTS", "late early").split()
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(variants)) as pool:
        runs = {variant: (result, values) for variant, result, values in
                pool.map(lambda variant: run_variant(folder, variant, text), variants)}
    base = runs["nominal"][1]
    for variant, (result, values) in runs.items():
        shifts = [(values[f"close{index}"] - base[f"close{index}"]) * 1e9 for index in (1, 2, 4, 5)]
        flag_open, flag_good = result["flags"][2], result["flags"][5]
        print(f"{variant}_shift_min_ns = {min(shifts):.3f}")
        print(f"{variant}_shift_max_ns = {max(shifts):.3f}")
        print(f"{variant}_flag_open = {-1 if flag_open is None else flag_open}")
        print(f"{variant}_flag_good = {-1 if flag_good is None else flag_good}")
        print(f"{variant}_held_open_mv = {macro.held_difference(values, 2) * 1e3:.2f}")
        print(f"{variant}_held_good_mv = {macro.held_difference(values, 5) * 1e3:.2f}")
        for line in result["failures"]:
            print(f"window: {variant}: {line}", file=sys.stderr)
    print(f"cpu_s = {macro.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
