#!/usr/bin/env python3
"""Hierarchical false-flag run on a lean pair deck: an attempt, not the row's bench

Its held differences do not yet agree with the whole macro: at tt without mismatch they lie
0.35 to 1.0 mV (mean 0.52 mV) below the whole-macro figures of the same 32 compares, for a
cause not found yet, and it costs about a third of the whole macro a cycle
(doc/design_notes.rst, "Lean pair deck"). The false_flags row is therefore still judged by benches/falseflag.py.

For one mismatch sample at typical, on transistors:

1. the sensor alone (benches/sensor_bench.py): the trim code is chosen by walking the codes
   from the mid code, and the threshold with that code is the held difference at the hold
   nodes (B's drop less A's, before the kick) at which FLAG trips;
2. the eight fault-free neighbor pairs of one column, each in a lean pair deck
   (benches/lean_pair.spice, which says what it leaves out of the macro and why), each pair
   in both orders and both write directions after a guard read: the held difference of
   every compare at the same hold nodes, taken as the B window starts to close.

A compare counts as a false flag where its held difference reaches the threshold. The
figures are hierarchical: the threshold comes from the sensor's own draw, and each pair's
held differences from a deck with a draw of its own (the sample's seed times 100 plus the
pair), so each pair also sees a sensor front end of its own; the sample path is then drawn
eight times a sample, not once. The margins are given at the hold nodes, not at the pair
input. The cross-check of the lean pair deck against the whole macro is in
doc/design_notes.rst ("Lean pair deck").
"""
import concurrent.futures
import os
import pathlib
import re

import falseflag
import macro
from falseflag import pair_cycles

COLUMN_BIT, SELECT = falseflag.COLUMN_BIT, falseflag.SELECT
PAIRS = falseflag.PAIRS
WORKERS = 8
LEAN = macro.ROOT / "benches" / "lean_pair.spice"
# Each register output's source starts to switch this long after the CLK source's edge, so
# that its buffered output crosses half VDD 0.41 to 0.49 ns after it, as TSELQ, TCMPQ and
# WENQ do in the macro at tt (3-cycle macro deck of pair 0 at tt, schematic, nominal). A0Q,
# with eight column multiplexers on it, crosses at 0.60 ns, but it stays constant here.
REGISTER_DELAY_NS = 0.32


def line_bits(cycle):
    """Sensed line of a cycle: row pair ADDR[4:2] and column parity ADDR[0]."""
    return [(cycle.address >> 2) & 1, (cycle.address >> 3) & 1, (cycle.address >> 4) & 1, cycle.address & 1]


def register_levels(cycles, pair):
    """Level of each register output in each cycle, as the input registers give them.

    TESTP and LP hold the previous cycle's TEST and line; before the first cycle they hold
    TEST low and the first cycle's line, so the first cycle is a guard cycle.
    """
    levels = {name: [] for name in ["CENQ", "WENQ", "TESTQ", "TSELQ", "TCMPQ", "TESTP", "RSA", "RSB", "DQ"]
              + [f"LQ{bit}" for bit in range(4)] + [f"LP{bit}" for bit in range(4)]}
    previous_test, previous_line = 0, line_bits(cycles[0])
    for cycle in cycles:
        row = cycle.address >> 1
        values = {"CENQ": cycle.enable, "WENQ": cycle.write, "TESTQ": cycle.test, "TSELQ": cycle.tsel,
                  "TCMPQ": cycle.tcmp, "TESTP": previous_test, "RSA": int(row == 2 * pair),
                  "RSB": int(row == 2 * pair + 1), "DQ": (cycle.data >> COLUMN_BIT) & 1}
        for bit, level in enumerate(line_bits(cycle)):
            values[f"LQ{bit}"] = level
            values[f"LP{bit}"] = previous_line[bit]
        for name, level in values.items():
            levels[name].append(level)
        previous_test, previous_line = cycle.test, line_bits(cycle)
    return levels


def register_pwl(levels, edge_ps=50):
    """PWL corner list: the level of cycle k from REGISTER_DELAY_NS after its edge."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = macro.edge_ns(index) + REGISTER_DELAY_NS
            points += [(start, levels[index - 1]), (start + edge_ps * 1e-3, levels[index])]
    return points


def register_sources(cycles, pair, trim):
    """A constant output is a source; one that switches goes through an sg13g2 buffer."""
    lines = ["* clock, 50 MHz through a clock buffer, as for the macro",
             f"vclk clksrc 0 pulse(0 {{vdd}} {macro.FIRST_EDGE_NS}n 50p 50p {macro.CYCLE_NS / 2 - 0.05}n "
             f"{macro.CYCLE_NS}n)",
             "xbclk CLK clksrc VDD 0 sg13g2_buf_4", "", "* register outputs"]
    for name, levels in register_levels(cycles, pair).items():
        if len(set(levels)) == 1:
            lines.append(f"v{name.lower()} {name} 0 {{vdd*{levels[0]}}}")
        else:
            corners = " ".join(f"{time:.3f}n {{vdd*{level}}}" for time, level in register_pwl(levels))
            lines.append(f"v{name.lower()} {name.lower()}src 0 pwl({corners})")
            lines.append(f"xb{name.lower()} {name} {name.lower()}src VDD 0 sg13g2_buf_2")
    for bit in range(4):
        lines.append(f"vtrim{bit} TRIM{bit} 0 {{vdd*{(trim >> bit) & 1}}}")
    return lines


def pair_seed_header(text, pair):
    """The sample's header with its seed times 100 plus the pair, so each pair draws anew."""
    match = re.search(r"^(\.option\b.*\bseed=)(\d+)", text, re.M)
    if not match:
        raise ValueError("header has no seed")
    return text[:match.start()] + f"{match.group(1)}{int(match.group(2)) * 100 + pair}" + text[match.end():]


def lean_deck(header, netlist, cycles, pair, trim, measures, saves):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    line = pair  # row pair p of column parity 0
    lines_ports = " ".join("LINE" if index == line else f"VDDA{index}" for index in range(16))
    lines = [f"false-flag pair {pair} on the lean pair deck", f".include {header}", f".include {netlist}",
             f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             f".include {LEAN}", ""] + macro.supply() + [""] + register_sources(cycles, pair, trim)
    lines += ["", "* the lean pair and its output loads",
              "xlean CLK CENQ WENQ TESTQ TSELQ TCMPQ TESTP LQ0 LQ1 LQ2 LQ3 LP0 LP1 LP2 LP3 RSA RSB DQ "
              f"TRIM0 TRIM1 TRIM2 TRIM3 FLAG DOUT1 LINE {lines_ports} VDD 0 lean_pair",
              "xload1 dload1 DOUT1 VDD 0 sg13g2_inv_1", "cwdout1 DOUT1 0 10f",
              "xloadflag flagload FLAG VDD 0 sg13g2_inv_1"]
    lines += ["", ".ic v(VDD)={vdd} v(vpkg)={vdd} v(vpkgl)={vdd} v(desr)={vdd}"]
    for column in range(0, 16, 2):
        for side in "ab":
            lines.append(f".ic v(xlean.x{side}{column}.q)=0 v(xlean.x{side}{column}.qb)={vdd}")
    lines += macro.sensor_presets(instance="xlean")
    lines += [".ic v(xlean.xdo.qb)=0 v(xlean.xdo.q)={vdd}", ""] + list(measures)
    stop = macro.edge_ns(len(cycles))
    lines += ["", ".control", "set num_threads=1", "save " + " ".join(saves),
              f"tran 10p {stop:.3f}n 0 0.5n uic", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_measures(cycles, pair):
    """Hold nodes and VDD as each compare's B window starts to close, and the written cell's
    level at the end of each write, by the names that macro.held_difference reads."""
    compares = [index for index, cycle in enumerate(cycles) if cycle.tcmp]
    lines, names = macro.held_difference_measures(compares, instance="xlean")
    writes = {}
    for index, cycle in enumerate(cycles):
        if cycle.write:
            side = "a" if cycle.address >> 1 == 2 * pair else "b"
            name = f"cell{index}"
            node = f"xlean.x{side}{2 * COLUMN_BIT + SELECT}.q"
            lines.append(macro.sample_at(name, node, macro.edge_ns(index) + 19.0))
            names.append(name)
            writes[index] = (cycle.data >> COLUMN_BIT) & 1
    return lines, names, compares, writes


def unwritten(values, writes, vdd):
    """Writes whose cell does not hold the written level at the end of the cycle."""
    return [index for index, level in sorted(writes.items())
            if macro.logic_level(values[f"cell{index}"], vdd) != level]


def false_flags(held, threshold):
    """Compares whose held difference reaches the threshold; a missing difference counts."""
    return sum(1 for value in held if value is None or value >= threshold)


def run_pair(folder, header_text, netlist, pair, code):
    pair_folder = folder / f"pair{pair}"
    pair_folder.mkdir(exist_ok=True)
    header = pair_folder / "header_pair.spice"
    header.write_text(pair_seed_header(header_text, pair))
    cycles = pair_cycles(pair)
    lines, names, compares, writes = pair_measures(cycles, pair)
    saves = ["v(CLK)", "v(FLAG)", "v(VDD)", "v(xlean.xsensor.holda)", "v(xlean.xsensor.holdb)", "v(xlean.smpb)",
             f"v(xlean.xa{2 * COLUMN_BIT + SELECT}.q)", f"v(xlean.xb{2 * COLUMN_BIT + SELECT}.q)"]
    text = lean_deck(header, netlist, cycles, pair, code, lines, saves)
    values, _ = macro.simulate(pair_folder, "falseflag_lean", text, names)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    failed = unwritten(values, writes, vdd)
    if failed:
        raise RuntimeError(f"pair {pair}: cycles {failed} did not write the cell")
    held = [macro.held_difference(values, index) for index in compares]
    for index, value in zip(compares, held):
        print(f"held_p{pair}_c{index}_mv = {value * 1e3:.3f}", flush=True)
    return held


def main():
    folder = macro.work_folder()
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    code, seen = falseflag.tt_code(folder, header, netlist)
    threshold = seen[code]
    header_text = header.read_text()
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda pair: run_pair(folder, header_text, netlist, pair, code), range(PAIRS)))
    held = [value for pair_held in results for value in pair_held]
    print(f"code = {code}")
    print(f"threshold_mv = {threshold * 1e3:.3f}")
    print(f"lean_flags = {false_flags(held, threshold)}")
    print(f"worst_margin_mv = {falseflag.worst_margin([threshold - value for value in held]) * 1e3:.3f}")
    print(f"largest_held_mv = {max(held) * 1e3:.3f}")
    print(f"cpu_s = {macro.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
