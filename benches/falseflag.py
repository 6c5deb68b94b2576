#!/usr/bin/env python3
"""False-flag testbench of the COMET macro

For one mismatch sample at typical: chooses the trim code on the macro itself, then runs the
eight fault-free neighbor pairs of one column through the macro, each in both orders and
both write directions (one guard read and eight writes a pair), and prints the flags raised.

The code is chosen by the CAL procedure through the pins: compares of two test writes that
store what the cells already hold, so that no cell flips and the pair input is nearly zero,
with CAL high, which adds the known input q to B; TRIM is stepped by bisection in one ngspice
process (alter of the TRIM sources and repeated tran), and the code kept is the lowest at
which that compare reads 0. The threshold then lies between q and q plus one step above the
zero-input level. The pair decks run
the same netlist with the same seed in processes of their own, so they draw the same mismatch
(a repeated run of one netlist and seed gave identical figures, design notes).

The worst margin is the macro's own: at each compare, how far the pair-gate difference with the
threshold kick included stays below zero as the compare clock rises (the latch offset is not in
it, which the trim bench measures on the chain deck).
"""
import concurrent.futures
import os
import re
import sys

import macro
from macro import Cycle

COLUMN_BIT, SELECT = 1, 0
PAIRS = 8
WORKERS = 8


def pair_cycles(pair):
    """Guard read, then four compares: CUT first and neighbor first, rising and falling."""
    cut, neighbor = 2 * pair, 2 * pair + 1
    one = 1 << COLUMN_BIT

    def write(row, data, tsel):
        return Cycle(enable=1, write=1, address=row << 1 | SELECT, data=data, test=1, tsel=tsel, tcmp=tsel)

    return [Cycle(enable=1, write=0, address=cut << 1 | SELECT, test=1, note=f"pair {pair} guard read"),
            write(cut, one, 0), write(neighbor, one, 1),
            write(neighbor, 0, 0), write(cut, 0, 1),
            write(neighbor, one, 0), write(cut, one, 1),
            write(cut, 0, 0), write(neighbor, 0, 1)]


def cleared_memory():
    """Every cell of the array holding 0."""
    return {(row, column): 0 for row in range(macro.ROWS) for column in range(16)}


def program(pairs):
    cycles = []
    for pair in pairs:
        cycles += pair_cycles(pair)
    compares = [index for index, cycle in enumerate(cycles) if cycle.tcmp]
    return macro.Program(cycles=cycles, memory=cleared_memory(), flags={index: 0 for index in compares}, dout_start=0), compares


def zero_input_cycles(pair=0, compares=2):
    """Guard read, then compares of two writes of 0 over the stored 0 with CAL high: no cell flips.

    The search reads the last compare, because a compare that follows another trips at a lower
    held difference than the first one after the presets (design notes).
    """
    cut, neighbor = 2 * pair, 2 * pair + 1

    def write(row, tsel):
        return Cycle(enable=1, write=1, address=row << 1 | SELECT, data=0, test=1, tsel=tsel, tcmp=tsel, cal=1)

    return ([Cycle(enable=1, write=0, address=cut << 1 | SELECT, test=1, note="zero-input guard read")]
            + [write(cut, 0), write(neighbor, 1)] * compares)


ZERO_COMPARE = len(zero_input_cycles()) - 1
FIRST_CODE = 7


def code_search(vdd, settle_ns=19.0):
    """Control lines after the first tran (at FIRST_CODE): bisect for the lowest code whose
    zero-input compare reads 0, printing 'point code flag held' for every tran.

    The search state lives in shell variables (set), since a vector made by let belongs to
    the plot of one tran and is gone after the next.
    """
    flag_at = macro.edge_ns(ZERO_COMPARE) + settle_ns
    # the held-difference measures of the other benches, as control commands after each tran
    holds, _ = macro.held_difference_measures([ZERO_COMPARE])
    measure = ([f"meas tran zflag find v(FLAG) at={flag_at:.3f}n"]
               + [line.removeprefix(".") for line in holds if " hold" in line]
               + [f"let zheld = hold{ZERO_COMPARE}a - hold{ZERO_COMPARE}b",
                  "echo point $code $&zflag $&zheld",
                  f"if zflag > {0.5 * vdd:.4f}", "  set lo = $code", "else", "  set hi = $code", "end"])
    bits = ["let b0 = $code - 2 * floor($code / 2)", "let b1 = floor($code / 2) - 2 * floor($code / 4)",
            "let b2 = floor($code / 4) - 2 * floor($code / 8)", "let b3 = floor($code / 8)"]
    alters = []
    for bit in range(4):
        alters += [f"let level = {vdd} * b{bit}", f"alter vtrim{bit} dc = $&level"]
    stop = macro.edge_ns(ZERO_COMPARE + 1)
    return (["set lo = -1", "set hi = 15", f"set code = {FIRST_CODE}"] + measure
            + ["while $hi - $lo > 1", "  let mid = floor(($lo + $hi) / 2)", '  set code = "$&mid"']
            + ["  " + line for line in bits + alters] + [f"  tran 10p {stop:.3f}n 0 {macro.MAX_STEP_NS}n"]
            + ["  " + line for line in measure] + ["end"])


POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def parse_points(text):
    """(code, flag volts, held difference volts) of every search tran; a garbled line raises."""
    points = []
    for match in POINT.finditer(text):
        try:
            code, flag, held = (float(value) for value in match.groups())
        except ValueError as error:
            raise RuntimeError(f"garbled search line: {match.group(0)!r}") from error
        points.append((int(round(code)), flag, held))
    if not points:
        raise RuntimeError("the code search printed no point")
    return points


def lowest_clear_code(points, vdd):
    """Lowest code whose zero-input compare read a clean 0, proven by a flag one code below.

    A level between 20 % and 80 % of VDD counts as a flag. Raises unless the code below the
    chosen one flagged (or the chosen one is 0), since then the crossing is not bracketed.
    """
    levels = {code: macro.logic_level(flag, vdd) for code, flag, _ in points}
    clear = [code for code, level in levels.items() if level == 0]
    if not clear:
        raise ValueError("every code tried flagged the zero-input compare")
    code = min(clear)
    if code > 0 and (code - 1 not in levels or levels[code - 1] == 0):
        raise ValueError(f"code {code} is clear but code {code - 1} was not seen to flag")
    flagged_above = [other for other, level in levels.items() if other > code and level != 0]
    if flagged_above:
        raise ValueError(f"not monotonic: code {code} clear, codes {flagged_above} flag")
    return code


def macro_code(folder):
    """Trim code chosen on the macro's own netlist and draw by zero-input compares."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    search_folder = folder / "code"
    search_folder.mkdir(exist_ok=True)
    text = macro.deck("zero-input trim search on the COMET macro", zero_input_cycles(), trim=FIRST_CODE,
                      memory=cleared_memory(), saves=["v(FLAG)"] + macro.HOLD_SAVES,
                      extra=macro.dout_presets(0, vdd), after=code_search(vdd))
    macro.simulate(search_folder, "code", text, [])
    points = parse_points((search_folder / "code.log").read_text())
    for code, flag, held in points:
        print(f"macro code {code}: FLAG {flag:.3f} V, zero-input held difference {held * 1e3:.3f} mV", flush=True)
    code = lowest_clear_code(points, vdd)
    return code, dict((point[0], point[2]) for point in points)[code]


def margins(values, compares):
    """Pair-gate difference below zero at each compare clock, threshold kick included, in volts."""
    return [-macro.net_difference(values, index) for index in compares]


def false_flags(levels):
    """Compares that did not read a clean 0; a level between the rails (None) counts as a flag."""
    return sum(1 for level in levels if level != 0)


def worst_margin(values):
    """The smallest margin; an empty list raises."""
    if not values:
        raise ValueError("no compares")
    return min(values)


def run_pair(folder, pair, code):
    pair_folder = folder / f"pair{pair}"
    pair_folder.mkdir(exist_ok=True)
    run, compares = program([pair])
    lines, names = macro.held_difference_measures(compares)
    result, values = macro.run_program(pair_folder, "falseflag", run, trim=code, more=(lines, names),
                                       saves=macro.HOLD_SAVES)
    for line in result["failures"]:
        print(f"falseflag: pair {pair}: {line}", file=sys.stderr, flush=True)
    for index in compares:
        print(f"held_p{pair}_c{index}_mv = {macro.held_difference(values, index) * 1e3:.3f}", flush=True)
    return [result["flags"][index] for index in compares], margins(values, compares)


def main():
    folder = macro.work_folder()
    code, zero_held = macro_code(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda pair: run_pair(folder, pair, code), range(PAIRS)))
    levels = [level for pair_levels, _ in results for level in pair_levels]
    print(f"code = {code}")
    print(f"zero_input_held_mv = {zero_held * 1e3:.3f}")
    print(f"flags = {false_flags(levels)}")
    print(f"worst_margin_mv = {worst_margin([m for _, pair_margins in results for m in pair_margins]) * 1e3:.3f}")
    print(f"cpu_s = {macro.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
