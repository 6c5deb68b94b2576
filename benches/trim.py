#!/usr/bin/env python3
"""Trim testbench of the sensor chain

Runs the chain deck (benches/chain.spice: sensor, ctrl and the sensed line, with
ctrl's own timing) and measures at the pair gates, as the macro's compares see them:

1. the CAL procedure at typical: four codes by bisection, each a compare of two equal writes
   (zero input) with CAL high; the lowest code that leaves FLAG low is the code;
2. the threshold at that code, by bisection of B's write current with CAL low, taken as the
   held difference at the pair gates (gate A less gate B as KICK starts to rise) at which FLAG
   trips, less the zero-input level (the same difference in the search's compares);
3. the thresholds at the mid code and at codes 0 and 15, each from one compare near its trip,
   read through the latch inputs' difference with the gain and trip level that the bisection
   measured, and the chain's gain, transfer and pair drain-source voltage from the bisection.

At typical every compare runs in one ngspice process on one mismatch draw. At another corner
the procedure runs in a process of its own on the corner's header rewritten to typical with the
seed kept, since the process sections cannot change inside one run, and the thresholds in the
corner's process, relying on the same seed drawing the same mismatch in both; no compare is
repeated across the two processes to show it.
"""
import os
import pathlib

import chain
import macro

# the threshold that the procedure aims at: q, the CAL input, plus half a step. On the nominal
# netlist at tt q was 1.92 mV at the pair gates (the threshold's shift with CAL high, by bisection
# on this deck) and the step 4.70 mV, a target of 4.27 mV; since the hold nodes' supply
# references, q is 1.86 mV and the step 4.33 to 4.46 mV around code 8 (same bisections), a target
# of about 4.1 mV. The bench keeps 4.3 mV, the figure that the README's procedure states.
TARGET_MV = 4.3
# the nominal step per code at the pair gates (two trim units), for placing the one-compare
# threshold reads near their trip; the reads themselves do not depend on it
STEP_MV = 4.7
MID_CODE = 8
# bisection of B's extra current in uA: -6 to +16 uA holds every code's trip that the search can
# leave (z + q to z + q + a step) for a zero-input level within about +-4 mV
BISECT_UA = (-6.0, 16.0)
BISECT_STEPS = 5
READ_CODES = (MID_CODE, 0, 15)


def read_lines(code_vector, vdd):
    """One compare at each of READ_CODES, placed near its trip by the bisection's slope."""
    lines = ["let slope = (lastgd - firstgd) / (lastdelta - firstdelta)", "let tripdelta = (low + high) / 2",
             f"let fromcode = {code_vector}", "let calv = 0", f"let base = {chain.BASE_UA}"]
    for code in READ_CODES:
        lines += [f"let code = {code}",
                  f"let delta = tripdelta + (code - fromcode) * {STEP_MV * 1e-3} / slope"]
        lines += chain.compare_lines(f"read{code}", vdd)
    return lines


def bisection_with_ends(code_vector, vdd):
    """The bisection at the chosen code, keeping its first and last points for the slope."""
    lines = chain.bisection_lines("bisect", code_vector, *BISECT_UA, BISECT_STEPS, vdd)
    # record the first and the last point inside the loop
    at = lines.index("let count = count + 1")
    lines[at:at] = ["if count = 0", "let firstgd = gd", "let firstdelta = delta", "end",
                    "let lastgd = gd", "let lastdelta = delta"]
    return lines


def repeat_lines(vdd):
    """At typical: the first bisection compare again, and the search's read at the chosen code
    as the second of two identical compares, as a tester primes it."""
    lines = ["let code = found", "let calv = 0", f"let base = {chain.BASE_UA}",
             f"let delta = {(BISECT_UA[0] + BISECT_UA[1]) / 2}"]
    lines += chain.compare_lines("repeat", vdd)
    lines += [f"let calv = {vdd}", "let delta = 0"]
    lines += chain.compare_lines("primed", vdd, compares=2)
    return lines


def figures(search, bisect, reads, vdd):
    """Figures in mV (gain and transfer as ratios) from the parsed points."""
    zero = sum(point["gd"] for point in search) / len(search)
    trip = chain.trip(bisect, vdd)
    gain_latch = chain.slope(bisect, "gd", "ld")
    level = chain.value_at(bisect, "gd", "ld", trip)
    thresholds = {point["code"]: point["gd"] + (level - point["ld"]) / gain_latch for point in reads}
    result = {
        "threshold_mv": (trip - zero) * 1e3,
        "error_mv": abs((trip - zero) * 1e3 - TARGET_MV),
        "untrimmed_mv": abs((thresholds[MID_CODE] - zero) * 1e3 - TARGET_MV),
        "span_low_mv": (thresholds[0] - zero) * 1e3,
        "span_high_mv": (thresholds[15] - zero) * 1e3,
        "step_mv": (thresholds[15] - thresholds[0]) / 15 * 1e3,
        "zero_mv": zero * 1e3,
        "zero_spread_mv": (max(p["gd"] for p in search) - min(p["gd"] for p in search)) * 1e3,
        "gain": chain.slope(bisect, "gp", "od"),
        "chain_gain": gain_latch,
        "transfer": chain.slope(bisect, "hd", "gd"),
        "pair_vds_mv": min(min(p["vda"], p["vdb"]) for p in bisect + reads) * 1e3,
    }
    return result


def main():
    folder = macro.work_folder()
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    typical = os.environ.get("SIGNOFF_CORNER") == "tt"
    if typical:
        body = chain.search_lines(vdd) + bisection_with_ends("found", vdd) + read_lines("found", vdd)
        body += repeat_lines(vdd)
        text = chain.run(folder, "chain_tt", header, netlist, body)
        code = chain.chosen_code(text)
        points = chain.parse_points(text, {"search": 4, "bisect": BISECT_STEPS, "read8": 1, "read0": 1,
                                           "read15": 1, "repeat": 1,
                                           "primed1": 1, "primed2": 1})
    else:
        tt_header = folder / "header_tt.spice"
        tt_header.write_text(chain.tt_header(header.read_text()))
        text = chain.run(folder, "chain_search", tt_header, netlist, chain.search_lines(vdd=1.2))
        code = chain.chosen_code(text)
        search = chain.parse_points(text, {"search": 4})
        body = bisection_with_ends(str(code), vdd) + read_lines(str(code), vdd)
        text = chain.run(folder, "chain_corner", header, netlist, body)
        points = search + chain.parse_points(text, {"bisect": BISECT_STEPS, "read8": 1, "read0": 1, "read15": 1})
    by_tag = {tag: [point for point in points if point["tag"] == tag]
              for tag in ("search", "bisect", "read8", "read0", "read15", "repeat", "primed1", "primed2")}
    reads = by_tag["read8"] + by_tag["read0"] + by_tag["read15"]
    print(f"code = {code}")
    for name, value in figures(by_tag["search"], by_tag["bisect"], reads, vdd).items():
        print(f"{name} = {value:.4f}")
    if by_tag["repeat"]:
        first, again = by_tag["bisect"][0], by_tag["repeat"][0]
        print(f"repeat_gate_uv = {abs(first['gd'] - again['gd']) * 1e6:.3f}")
        print(f"repeat_same_flag = {int((first['flag'] > vdd / 2) == (again['flag'] > vdd / 2))}")
        first, primed = by_tag["primed1"][0], by_tag["primed2"][0]
        print(f"primed_gate_shift_mv = {(primed['gd'] - first['gd']) * 1e3:.4f}")
        print(f"primed_same_flag = {int((first['flag'] > vdd / 2) == (primed['flag'] > vdd / 2))}")
    print(f"cpu_s = {macro.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
