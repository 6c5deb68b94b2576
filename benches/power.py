#!/usr/bin/env python3
"""Test-mode power testbench of the COMET macro

Runs the macro in test mode at 50 MHz without the ring: a guard read, then one neighbor
pair compared in both orders and both write directions, and prints the macro's average
supply power over the eight compare writes. The input buffers and output loads of the bench
draw from VDD beside the macro but outside its ammeter. The test sequencer is not built, so
its share of the row's power is not simulated, and the figure printed is the macro's alone
(macro_mw), not the row's.
"""
import os
import sys

import falseflag
import macro

PAIR = 2


def average_power(average_current, vdd):
    """Power (W) drawn from a supply whose ammeter read the given average current (A).

    The ammeter runs from the supply to the macro, so a current that the macro draws reads
    positive; a negative reading means the probe is the wrong way round and raises.
    """
    if average_current <= 0:
        raise ValueError(f"macro supply current {average_current:.3e} A is not drawn from VDD")
    return average_current * vdd


def main():
    folder = macro.work_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    cycles = falseflag.pair_cycles(PAIR)
    memory = {(row, column): 0 for row in range(macro.ROWS) for column in range(16)}
    program = macro.Program(cycles=cycles, memory=memory, dout_start=0)
    start, stop = macro.edge_ns(1), macro.edge_ns(len(cycles))
    measure = f".meas tran imacro avg i(vmacro) from={start:.3f}n to={stop:.3f}n"
    result, values = macro.run_program(folder, "power", program, more=([measure], ["imacro"]), saves=["vmacro#branch"],
                                       probe=True)
    for line in result["failures"]:
        print(f"power: {line}", file=sys.stderr)
    power = average_power(values["imacro"], vdd)
    print(f"macro_mw = {power * 1e3:.4f}")
    print(f"window_ns = {stop - start:.1f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    main()
