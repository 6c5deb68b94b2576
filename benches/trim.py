#!/usr/bin/env python3
"""Trim testbench of the sensor chain

Runs the chain deck (benches/chain.spice: sensor, ctrl and the sensed line with its sixteen
real cells, word-line drivers and write path) and measures at the pair gates, as the macro's
compares see them:

1. the CAL procedure at typical: four codes by bisection, each a compare of writes that flip
   no cell, with CAL high; the lowest code that leaves FLAG low is the code;
2. at that code with CAL low, a compare of writes that flip no cell (the zero-input level), the
   open compare (the cell with the 500 kOhm pull-up drain open and its neighbor) and a
   fault-free compare, each read once;
3. the threshold at the code: held difference at the pair gates (gate A less gate B as KICK
   starts to rise) at which FLAG trips, less the zero-input level, bracketed by compares whose
   B write draws a bench current from the line beside the cells (no cell flipped);
4. thresholds at other codes, each from one compare near its trip, read through the latch
   inputs' difference with the gain and latch trip level of the compares at the code.

At typical every compare runs in one ngspice process on one mismatch draw. At another corner
the search runs in a process of its own on the corner's header rewritten to typical with the
seed kept, since the process sections cannot change inside one run, and the corner's own
process runs the rest. The two processes must draw the same mismatch: every drawn instance
value of a parse-only run under each header is compared, and any difference stops the bench.

The search of a sample is the same ngspice computation at every corner (the same typical
header and seed, netlist and deck), so each run records its search's point lines and chosen
code beside its own folder, under a key made of those inputs, and a corner's run takes a
record of the same key in place of running the search again. A run that finds none runs the
search itself; either way the code and points are the same.
"""
import hashlib
import math
import os
import pathlib
import re

import chain
import macro

# the threshold that the procedure aims at: q, the CAL input, plus half a step. On the nominal
# netlist at tt q is 0.86 mV at the pair gates (compares that flip no cell at code 8 with CAL
# high and low) and the step 4.19 mV around code 8 (make chain-check), a target of 2.96 mV.
TARGET_MV = 3.0
# the nominal step per code at the pair gates (two trim units), for placing the one-compare
# threshold reads near their trip; the reads themselves do not depend on it
STEP_MV = 4.5
MID_CODE = 8
BISECT_STEPS = {"tt": 3, "corner": 2}
# the spread that a margin is stated against: the fault-free pair's held difference over
# mismatch, 0.25 mV sigma over 20 samples at tt on this deck's real cells before the second
# comparator stage (0.35 mV in the CI of commit c54bd19, README), and the noise at the
# pair gates by corner, estimated from .noise runs (make noise, nominal models; design notes,
# "Noise estimate")
MISMATCH_MV = 0.25
NOISE_MV = {"tt": 0.48, "ss_cold": 0.45, "sf_hot": 0.55, "ff_cold": 0.45, "fs_hot": 0.55}
SPAN_CODES = (0, 15)
# compares at the held code whose writes flip no cell, which set the threshold
CODE_TAGS = ("zero", "bisect")


def read_lines(codes, vdd, skip_held=False):
    """One compare at each code, aimed near its trip from the bracket at the held code; with
    skip_held, no read at a code that is the held one."""
    lines = ["let tripgd = (lo + hi) / 2", "let fromcode = code", "let calv = 0"]
    for code in codes:
        read = [f"let code = {code}", f"let delta = (tripgd + (code - fromcode) * {STEP_MV * 1e-3} - zgd) / kk"]
        read += chain.compare_lines([f"read{code}"], [0], vdd) + ["let code = fromcode"]
        lines += ([f"if abs(fromcode - {code}) > 0.5"] + read + ["end"]) if skip_held else read
    return lines


def verdict_lines(vdd):
    """The zero-input, open and fault-free compares at the vector code, one transient, and the
    threshold's bracket started from the zero-input compare alone."""
    lines = ["let calv = 0", "let delta = 0"]
    lines += chain.compare_lines(["zero", "open", "clean"], [0, chain.OPEN_WORD, chain.CLEAN_WORD], vdd)
    return lines + ["let zgd = gd_zero", "let zld = ld_zero"] + chain.bracket_lines(["zero"], vdd)


def typical_body(vdd):
    """Search, verdicts, threshold and the reads at the mid code and the span ends, in one
    process at tt; no read at a code that the search chose."""
    body = chain.search_lines(vdd) + ["let code = found"] + verdict_lines(vdd)
    body += chain.bisection_lines("bisect", BISECT_STEPS["tt"], vdd)
    body += read_lines((MID_CODE,) + SPAN_CODES, vdd, skip_held=True)
    return body


def corner_body(code, vdd):
    """Zero level, verdicts, threshold and the mid code's read in the corner's process."""
    body = [f"let code = {code}"] + verdict_lines(vdd)
    body += chain.bisection_lines("bisect", BISECT_STEPS["corner"], vdd)
    return body + read_lines((MID_CODE,), vdd, skip_held=True)


def figures(points, code, zero, vdd):
    """Figures in mV (gain and transfer as ratios, verdicts as 1 or 0) from the parsed points.

    points holds the compares at the held code whose writes flip no cell (tags in CODE_TAGS),
    the open and fault-free compares and the reads (readN); zero is the zero-input level in V.
    The threshold comes from the compares that flip no cell. A compare whose writes flip cells
    reaches the latch about 1 to 2 mV lower than one of the same held difference that flips
    none, so the verdicts' margins are taken where the latch decides: each compare's latch
    input difference less the trip level, referred to the gates by the chain gain. A read at the
    mid code stands in for the held code's own threshold only where the held code is another.
    """
    at_code = [point for point in points if point["tag"] in CODE_TAGS]
    thresholds, gain, latch = code_thresholds(points, code, vdd)
    threshold = thresholds[code]
    (open_point,) = [point for point in points if point["tag"] == "open"]
    (clean_point,) = [point for point in points if point["tag"] == "clean"]
    open_level, clean_level = chain.level(open_point["flag"], vdd), chain.level(clean_point["flag"], vdd)

    def shift(point):
        return (point["ld"] - latch) / gain - (point["gd"] - threshold)
    result = {
        "threshold_mv": (threshold - zero) * 1e3,
        "error_mv": abs((threshold - zero) * 1e3 - TARGET_MV),
        "untrimmed_mv": abs((thresholds[MID_CODE] - zero) * 1e3 - TARGET_MV),
        "zero_mv": zero * 1e3,
        "open_flagged_trimmed": int(open_level == 1),
        "clean_flagged_trimmed": int(clean_level != 0),
        "open_margin_mv": (open_point["ld"] - latch) / gain * 1e3,
        "clean_margin_mv": (latch - clean_point["ld"]) / gain * 1e3,
        "open_held_mv": (open_point["gd"] - zero) * 1e3,
        "clean_held_mv": (clean_point["gd"] - zero) * 1e3,
        "flip_shift_mv": (shift(open_point) + shift(clean_point)) / 2 * 1e3,
        "latch_trip_mv": latch / gain * 1e3,
        "bracket_mv": bracket(at_code, vdd) * 1e3,
        "gain": chain.slope(at_code, "gp", "od"),
        "chain_gain": gain,
        "transfer": chain.slope(at_code, "hd", "gd"),
        "pair_vds_mv": min(min(point["vda"], point["vdb"]) for point in points) * 1e3,
    }
    result.update(resolution(at_code + [open_point, clean_point], threshold))
    if all(span in thresholds for span in SPAN_CODES):
        result["span_low_mv"] = (thresholds[SPAN_CODES[0]] - zero) * 1e3
        result["span_high_mv"] = (thresholds[SPAN_CODES[1]] - zero) * 1e3
        result["step_mv"] = (thresholds[SPAN_CODES[1]] - thresholds[SPAN_CODES[0]]) / (SPAN_CODES[1] - SPAN_CODES[0]) * 1e3
    return result


def code_thresholds(points, code, vdd):
    """Thresholds (V at the pair gates) by code, the chain gain and the latch trip level (V at
    the latch inputs): at the held code from its compares' trip, at every read's code from the
    read through the gain and trip level of the compares at the held code."""
    at_code = [point for point in points if point["tag"] in CODE_TAGS]
    if any(point["code"] != code or point["cal"] != 0 for point in at_code):
        raise ValueError("a compare at the held code ran at another code or with CAL high")
    threshold = chain.trip(at_code, vdd)
    gain = chain.slope(at_code, "gd", "ld")
    latch = chain.value_at(at_code, "gd", "ld", threshold)
    thresholds = {code: threshold}
    for point in points:
        if point["tag"].startswith("read"):
            thresholds.setdefault(int(point["code"]), point["gd"] + (latch - point["ld"]) / gain)
    return thresholds, gain, latch


def resolution(points, threshold, least=0.002):
    """The latch's slowest resolution (ns) over the compares at least 2 mV from the threshold at
    the gates, that compare's distance (mV), how many of those never resolved, and the shortest
    compare-clock high time (ns). A compare nearer the trip may stay unresolved and is left out."""
    far = [point for point in points if abs(point["gd"] - threshold) >= least]
    resolved = [point for point in far if point["resolve"] > 0]
    if not resolved:
        raise ValueError("no resolved compare at least 2 mV from the threshold")
    slowest = max(resolved, key=lambda point: (point["resolve"], -abs(point["gd"] - threshold)))
    return {"resolve_ns": slowest["resolve"] * 1e9, "resolve_input_mv": abs(slowest["gd"] - threshold) * 1e3,
            "unresolved_far": len(far) - len(resolved), "clock_high_ns": min(point["clock"] for point in points) * 1e9}


def bracket(points, vdd):
    """Width (V) of the threshold's bracket: the closest flagged less the closest clear."""
    high_clear, low_flagged = chain.bracket_ends(points, vdd)
    return low_flagged - high_clear


def expected_points(code, typical):
    """Point counts of a typical run or of a corner's own process, once the code is known."""
    if typical:
        expected = {"search": 4, "zero": 1, "open": 1, "clean": 1, "bisect": BISECT_STEPS["tt"]}
        expected.update({f"read{span}": int(span != code) for span in SPAN_CODES})
    else:
        expected = {"zero": 1, "open": 1, "clean": 1, "bisect": BISECT_STEPS["corner"]}
    expected[f"read{MID_CODE}"] = int(code != MID_CODE)
    return {tag: count for tag, count in expected.items() if count}


SEARCH_LINE = re.compile(r"^(point search .*|chosen .*)$", re.M)


def search_key(header_text, netlist, vdd):
    """Key of a search: the header without its comment lines, the netlist, the chain deck, the
    open case and the search's control lines."""
    digest = hashlib.sha256()
    body = "\n".join(line for line in header_text.splitlines() if not line.lstrip().startswith("*"))
    for part in (body, pathlib.Path(netlist).read_text(), chain.DECK.read_text(), chain.OPEN_CASE.read_text(),
                 "\n".join(chain.search_lines(vdd))):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:32]


def records_folder(folder):
    """Where the runs of one bench keep their searches: beside their own folders."""
    return pathlib.Path(folder).resolve().parent / "searches"


def keep_search(records, key, text):
    """Writes the search's point lines and chosen code under key, whole or not at all."""
    lines = SEARCH_LINE.findall(text)
    chain.chosen_code("\n".join(lines))
    chain.parse_points("\n".join(lines), {"search": 4})
    records.mkdir(parents=True, exist_ok=True)
    partial = records / f"{key}.{os.getpid()}.part"
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, records / f"{key}.txt")


def recorded_search(records, key):
    """The recorded search of key, or None where no run has recorded it yet."""
    path = pathlib.Path(records) / f"{key}.txt"
    return path.read_text() if path.exists() else None


def main():
    folder = macro.work_folder()
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        text = chain.run(folder, "chain_tt", header, netlist, typical_body(vdd))
        code = chain.chosen_code(text)
        keep_search(records_folder(folder), search_key(header.read_text(), netlist, vdd), text)
        points = chain.parse_points(text, expected_points(code, typical=True))
        search = [point for point in points if point["tag"] == "search"]
        points = [point for point in points if point["tag"] != "search"]
        print(f"zero_spread_mv = {(max(p['gd'] for p in search) - min(p['gd'] for p in search)) * 1e3:.4f}")
    else:
        tt_header = folder / "header_tt.spice"
        tt_header.write_text(chain.tt_header(header.read_text()))
        differences = chain.draw_differences(chain.draw(folder, "draw_corner", header, netlist),
                                             chain.draw(folder, "draw_tt", tt_header, netlist))
        if differences:
            raise RuntimeError(f"the corner's and the typical process draw differently: {differences[:5]}")
        print("draw_same = 1")
        key, records = search_key(tt_header.read_text(), netlist, 1.2), records_folder(folder)
        text = recorded_search(records, key)
        print(f"search_recorded = {int(text is not None)}")
        if text is None:
            text = chain.run(folder, "chain_search", tt_header, netlist, chain.search_lines(vdd=1.2))
            keep_search(records, key, text)
        code = chain.chosen_code(text)
        chain.parse_points(text, {"search": 4})
        text = chain.run(folder, "chain_corner", header, netlist, corner_body(code, vdd))
        points = chain.parse_points(text, expected_points(code, typical=False))
    print(f"code = {code}")
    (zero_point,) = [point for point in points if point["tag"] == "zero"]
    result = figures(points, code, zero_point["gd"], vdd)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    sigma = math.hypot(MISMATCH_MV, NOISE_MV[os.environ["SIGNOFF_CORNER"]])
    print(f"open_margin_sigma = {result['open_margin_mv'] / sigma:.3f}")
    print(f"clean_margin_sigma = {result['clean_margin_mv'] / sigma:.3f}")
    print(f"cpu_s = {macro.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
