#!/usr/bin/env python3
"""Smoke testbench of the COMET macro

Writes and reads words, passes a fault-free pair, flags a cell that carries a 500 kOhm
pull-up drain open, then passes a fault-free pair again right after the flagged compare, and
checks that a compare tried on the TEST edge is blocked: no window, no compare clock, and FLAG
holds whatever it held. FLAG is not judged before the first compare, because the input
registers and with them the compare decode are undefined until the first clock edge, so the
fault-free compare comes first and FLAG must then rise from 0. The A window of every compare
must open and close inside its cycle's high phase, so that a compare without its A window,
which flags on B's drop alone, cannot pass for a flag.

Prints pass as 1 or 0 with the figures it rests on. The open compare takes Q from 0 to 1, so
the open pull-up is the one that must charge the rising node.
"""
import os
import sys

import macro
from macro import Cycle

CUT_ROW, NEIGHBOR_ROW, GOOD_ROWS = 4, 5, (6, 7)
BIT = 1
CASE = "g3_pullup_drain_q.spice"
COMPARES = {4: 0, 7: 1, 10: 0}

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


def window_measures(compares, vdd):
    """Measures of each compare's A window: its switch control rising past 0.9 VDD and falling
    back below 0.1 VDD, from the A cycle's edge on."""
    lines, names = [], []
    for index in compares:
        edge = macro.edge_ns(index - 1)
        lines += [f".meas tran aopen{index} when v(xdut.smpa)={0.9 * vdd:.4f} rise=1 td={edge:.3f}n",
                  f".meas tran aclose{index} when v(xdut.smpa)={0.1 * vdd:.4f} fall=1 td={edge:.3f}n"]
        names += [f"aopen{index}", f"aclose{index}"]
    return lines, names


def missing_windows(values, compares):
    """Compares whose A window did not open and close inside the A cycle, as messages.

    Without its A window a compare holds A at the reset level and flags on B's drop alone.
    """
    missing = []
    for index in compares:
        start, stop = macro.edge_ns(index - 1), macro.edge_ns(index - 1) + macro.CYCLE_NS / 2
        opened, closed = values[f"aopen{index}"] * 1e9, values[f"aclose{index}"] * 1e9
        if not start < opened < closed < stop:
            missing.append(f"cycle {index}: A window opened at {opened - start:.2f} ns and closed at "
                           f"{closed - start:.2f} ns after its edge, not inside the high phase")
    return missing


def droop_measures(indices):
    """Control lines that measure the peak drop across the sense element over each listed cycle.

    A .meas line cannot take the difference of two nodes, so these run after the transient.
    """
    lines = ["let sensedrop = v(VDD) - v(xdut.vs)"]
    lines += [f"meas tran droop{index} max sensedrop from={macro.edge_ns(index):.3f}n "
              f"to={macro.edge_ns(index + 1):.3f}n" for index in indices]
    return lines, [f"droop{index}" for index in indices]


def spare_measures(compare, vdd):
    """Measures for switch_off_spare: each sample switch's gate reaching 0.9 VDD (fully off)
    and the next KICK and bypass edge starting (0.1 VDD), in the A and B cycles of a compare."""
    sensor = "xdut.xsensor"
    points = (("aoff", f"{sensor}.smpab", compare - 1, 0.9), ("abypass", "xdut.sensen", compare - 1, 0.1),
              ("boff", f"{sensor}.smpbb", compare, 0.9), ("bkick", "xdut.kick", compare, 0.1),
              ("bbypass", "xdut.sensen", compare, 0.1))
    lines = [f".meas tran {name} when v({node})={level * vdd:.4f} rise=1 td={macro.edge_ns(index):.3f}n"
             for name, node, index, level in points]
    return lines, [name for name, *_ in points]


def switch_off_spare(values):
    """Shortest time from a sample switch fully off to the next KICK or bypass edge, in ns."""
    spares = [values["abypass"] - values["aoff"], values["bkick"] - values["boff"],
              values["bbypass"] - values["boff"]]
    return min(spares) * 1e9


def gate_figures(open_values, open_index, clean_values, clean_index):
    """Held differences and margins at the pair gates, in mV, of an open and a fault-free compare.

    A margin is how far the net gate difference, threshold kick included, stands on the side
    that the compare must take: above zero for the open, below it for the fault-free pair.
    The open's held difference is also given over the peak droop of its B write.
    """
    open_mv = macro.held_difference(open_values, open_index) * 1e3
    return {"open_gate_mv": open_mv,
            "clean_gate_mv": macro.held_difference(clean_values, clean_index) * 1e3,
            "open_margin_mv": macro.net_difference(open_values, open_index) * 1e3,
            "clean_margin_mv": -macro.net_difference(clean_values, clean_index) * 1e3,
            "open_over_droop": open_mv / (open_values[f"droop{open_index}"] * 1e3)}


def main():
    folder = macro.work_folder()
    column = macro.column_of(BIT, 0)
    replaced = macro.faulty_hierarchy(folder, CASE, CUT_ROW, column)
    lines, names = macro.held_difference_measures(sorted(COMPARES))
    droops, droop_names = droop_measures(sorted(COMPARES))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    spares, spare_names = spare_measures(7, vdd)
    windows = window_measures(sorted(COMPARES), vdd)
    lines, names = lines + spares + windows[0], names + spare_names + windows[1]
    saves = macro.HOLD_SAVES + ["v(xdut.vs)", "v(xdut.sensen)", "v(xdut.xsensor.smpab)", "v(xdut.xsensor.smpbb)"]
    result, values = macro.run_program(folder, "smoke", program(), replaced=replaced,
                                       extra=[".param ropen=500k"],
                                       more=(lines, names + droop_names), saves=saves, after=droops)
    failures = result["failures"] + missing_windows(values, sorted(COMPARES))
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
    for name, value in gate_figures(values, 7, values, 4).items():
        print(f"{name} = {value:.3f}")
    print(f"after_gate_mv = {macro.held_difference(values, 10) * 1e3:.3f}")
    print(f"after_margin_mv = {-macro.net_difference(values, 10) * 1e3:.3f}")
    print(f"droop_open_mv = {values['droop7'] * 1e3:.2f}")
    print(f"switch_off_spare_ns = {switch_off_spare(values):.3f}")
    for index in sorted(COMPARES):
        print(f"window_move_a_cycle{index}_mv = {macro.window_move(values, index) * 1e3:.2f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    main()
