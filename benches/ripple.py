#!/usr/bin/env python3
"""Supply-ripple testbench of the COMET macro

Runs one fault-free compare with a clean supply and again under a 20 mV peak, 10 MHz ripple at
two phases 90 degrees apart, and prints the worst shift of the held drop difference (B minus
A), which is the sensor's input-referred difference. The shift is linear in the ripple, so it
goes as A cos(phase - p) over the ripple's phase, and the two runs give its amplitude A, the
worst case over every phase, as the root of the sum of their squares.
"""
import math
import sys

import macro
from macro import Cycle

CUT_ROW, BIT = 6, 1
PHASES = (0, 90)
COMPARE = 2


def program():
    one = 1 << BIT
    cycles = [Cycle(enable=1, write=0, address=CUT_ROW << 1, test=1, note="line select, guard read"),
              Cycle(enable=1, write=1, address=CUT_ROW << 1, data=one, test=1, tsel=0),
              Cycle(enable=1, write=1, address=(CUT_ROW + 1) << 1, data=one, test=1, tsel=1, tcmp=1)]
    memory = {(row, column): 0 for row in range(macro.ROWS) for column in range(16)}
    return macro.Program(cycles=cycles, memory=memory, dout_start=0)


def worst_shift(reference, in_phase, quadrature):
    """Amplitude of the shift over the ripple phase, from runs at 0 and 90 degrees."""
    return math.hypot(in_phase - reference, quadrature - reference)


def main():
    folder = macro.work_folder()
    lines, names = macro.held_difference_measures([COMPARE])
    differences, cpu = {}, 0.0
    for phase in (None,) + PHASES:
        tag = "clean" if phase is None else f"phase{phase}"
        result, values = macro.run_program(folder, f"ripple_{tag}", program(), more=(lines, names),
                                           saves=macro.HOLD_SAVES, ripple_phase=phase)
        differences[tag] = macro.held_difference(values, COMPARE)
        cpu += result["cpu_s"]
        print(f"ripple: {tag} held difference {differences[tag] * 1e3:.3f} mV", file=sys.stderr, flush=True)
    shift = worst_shift(differences["clean"], differences["phase0"], differences["phase90"])
    print(f"shift_mv = {shift * 1e3:.3f}")
    print(f"clean_difference_mv = {differences['clean'] * 1e3:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
