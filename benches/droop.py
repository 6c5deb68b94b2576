#!/usr/bin/env python3
"""Droop testbench of the COMET macro

Measures the peak drop across the sense element during one single-cell test write, over the
whole cycle (the row's figure) and inside the sample window alone, checks that the written
cell flipped, then steps a small probe current out of the sense node in an idle cycle to read
the node's resistance, capacitance (the sense node plus the selected row-pair line) and time
constant.
"""
import os
import sys

import macro
from macro import Cycle

CUT_ROW, BIT = 4, 1
PROBE_UA = 20.0
PROBE_START_NS = 4.0
PROBE_LENGTH_NS = 8.0


def program():
    memory = {(row, column): 1 for row in range(macro.ROWS) for column in range(16)}
    cycles = [
        Cycle(enable=1, write=0, address=CUT_ROW << 1, test=1, note="line select, guard cycle"),
        Cycle(enable=1, write=1, address=CUT_ROW << 1, data=0xFF & ~(1 << BIT), test=1, tsel=0),
        Cycle(enable=0, test=1, address=CUT_ROW << 1, note="idle, probe step"),
    ]
    return macro.Program(cycles=cycles, memory=memory, dout_start=0xFF)


def peak(time, drop, start, stop):
    window = [value for moment, value in zip(time, drop) if start <= moment <= stop]
    if not window:
        raise ValueError(f"no samples between {start} and {stop} s")
    return max(window)


def step_response(time, drop, start, stop, current):
    """Resistance (ohm), capacitance (F) and time constant (s) of a node under a current step.

    The drop before the step is the baseline, its value at stop the settled level, and the
    time constant is where the rise first reaches 63.2 % of the way.
    """
    before = [value for moment, value in zip(time, drop) if moment < start]
    after = [(moment, value) for moment, value in zip(time, drop) if start <= moment <= stop]
    if not before or len(after) < 3:
        raise ValueError("step window not covered by the waveform")
    base, settled = before[-1], after[-1][1]
    rise = settled - base
    if rise <= 0:
        raise ValueError(f"drop did not rise under the probe step ({rise:.3e} V)")
    target = base + 0.632 * rise
    for (time_a, value_a), (time_b, value_b) in zip(after, after[1:]):
        if value_a < target <= value_b:
            crossing = time_a + (target - value_a) * (time_b - time_a) / (value_b - value_a)
            tau = crossing - start
            resistance = rise / current
            return resistance, tau / resistance, tau
    raise ValueError("drop never reached 63 % of its settled rise")


def window_measures(vdd, edge):
    return ([macro.crossing("open", "xdut.smpa", edge, vdd, "rise"),
             macro.crossing("close", "xdut.smpa", edge, vdd, "fall"),
             macro.sample_at("cell", macro.cell_node(CUT_ROW, macro.column_of(BIT, 0)), edge + 18)],
            ["open", "close", "cell"])


def main():
    folder = macro.work_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    write_edge, probe_edge = macro.edge_ns(1), macro.edge_ns(2)
    start = probe_edge + PROBE_START_NS
    probe = [f"iprobe xdut.vs 0 pwl(0 0 {start:.3f}n 0 {start + 0.001:.3f}n {PROBE_UA}u)"]
    after = ["let drop = v(VDD) - v(xdut.vs)", "wrdata droop.dat drop"]
    cell = macro.cell_node(CUT_ROW, macro.column_of(BIT, 0))
    result, values = macro.run_program(folder, "droop", program(), extra=probe, after=after,
                                       more=window_measures(vdd, write_edge),
                                       saves=["v(VDD)", "v(xdut.vs)", "v(xdut.smpa)", f"v({cell})"])
    if macro.logic_level(values["cell"], vdd) != 0:
        raise RuntimeError(f"the written cell did not flip to 0: {values['cell']:.3f} V")
    time, drop = macro.read_wrdata(folder / "droop.dat")
    peak_v = peak(time, drop, write_edge * 1e-9, (write_edge + 8) * 1e-9)
    window_v = peak(time, drop, values["open"], values["close"])
    resistance, capacitance, tau = step_response(time, drop, start * 1e-9, (start + PROBE_LENGTH_NS) * 1e-9,
                                                 PROBE_UA * 1e-6)
    for line in result["failures"]:
        print(f"droop: {line}", file=sys.stderr)
    print(f"peak_mv = {peak_v * 1e3:.2f}")
    print(f"window_peak_mv = {window_v * 1e3:.2f}")
    print(f"window_open_ns = {values['open'] * 1e9 - write_edge:.3f}")
    print(f"window_close_ns = {values['close'] * 1e9 - write_edge:.3f}")
    print(f"sense_ohm = {resistance:.1f}")
    print(f"node_cap_ff = {capacitance * 1e15:.1f}")
    print(f"tau_ns = {tau * 1e9:.4f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    main()
