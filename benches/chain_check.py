#!/usr/bin/env python3
"""Chain deck against the macro

Runs the trim bench's chain deck on the nominal netlist at the held code, as the smoke bench
holds it, after the CAL procedure at tt, which must choose that code, and prints what the smoke bench prints for its open and fault-free compares (held
differences and net gate differences at the compare clock), the thresholds at the held code
and its two neighbors, and the first compare (writes that flip no cell) again in a transient
of its own, which a noiseless transient must repeat exactly.
"""
import os

import chain
import macro
import trim

NEIGHBORS = (macro.NOMINAL_CODE - 1, macro.NOMINAL_CODE + 1)


def body(vdd, search):
    lines = chain.search_lines(vdd) if search else []
    lines += [f"let code = {macro.NOMINAL_CODE}"] + trim.verdict_lines(vdd)
    lines += chain.bisection_lines("bisect", trim.BISECT_STEPS["tt"], vdd)
    lines += trim.read_lines(NEIGHBORS, vdd)
    lines += ["let delta = 0"] + chain.compare_lines(["repeat"], [0], vdd)
    return lines


def main():
    folder = macro.work_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    typical = os.environ.get("SIGNOFF_CORNER") == "tt"
    text = chain.run(folder, "chain_check", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                     body(vdd, search=typical))
    expected = {"zero": 1, "open": 1, "clean": 1, "bisect": trim.BISECT_STEPS["tt"], "repeat": 1}
    if typical:
        expected["search"] = 4
        code = chain.chosen_code(text)
        print(f"code = {code}")
        print(f"code_is_held = {int(code == macro.NOMINAL_CODE)}")
    expected.update({f"read{code}": 1 for code in NEIGHBORS})
    points = chain.parse_points(text, expected)
    points = [point for point in points if point["tag"] != "search"]
    tagged = {point["tag"]: point for point in points}
    zero = tagged["zero"]["gd"]
    measured = [point for point in points if point["tag"] != "repeat"]
    result = trim.figures(measured, macro.NOMINAL_CODE, zero, vdd)
    thresholds, _, _ = trim.code_thresholds(measured, macro.NOMINAL_CODE, vdd)
    for name in ("zero_mv", "open_held_mv", "clean_held_mv", "open_margin_mv", "clean_margin_mv", "flip_shift_mv",
                 "latch_trip_mv",
                 "resolve_ns", "resolve_input_mv", "unresolved_far", "clock_high_ns"):
        print(f"{name} = {result[name]:.4f}")
    print(f"open_gate_mv = {(tagged['open']['gd'] - zero) * 1e3:.4f}")
    print(f"open_net_mv = {tagged['open']['gp'] * 1e3:.4f}")
    print(f"clean_net_mv = {-tagged['clean']['gp'] * 1e3:.4f}")
    for code, value in sorted(thresholds.items()):
        print(f"threshold_code{code}_mv = {(value - zero) * 1e3:.4f}")
        moved = (value - thresholds[macro.NOMINAL_CODE]) * 1e3
        print(f"open_margin_code{code}_mv = {result['open_margin_mv'] - moved:.4f}")
        print(f"clean_margin_code{code}_mv = {result['clean_margin_mv'] + moved:.4f}")
    print(f"step_mv = {(thresholds[NEIGHBORS[1]] - thresholds[NEIGHBORS[0]]) / 2 * 1e3:.4f}")
    print(f"repeat_gate_uv = {abs(tagged['repeat']['gd'] - zero) * 1e6:.3f}")
    print(f"repeat_latch_uv = {abs(tagged['repeat']['ld'] - tagged['zero']['ld']) * 1e6:.3f}")
    print(f"cpu_s = {macro.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
