#!/usr/bin/env python3
"""Pattern testbench of the COMET macro

Writes a checkerboard over a preset inverse, so every write flips all eight cells, reads
all 32 words, then writes and reads the inverse. Prints the bit errors and the worst
clock-to-valid-data time over every output transition.
"""
import sys

import macro
from macro import Cycle

WORDS = 32


def checkerboard_word(address, inverse):
    row, select = address >> 1, address & 1
    return 0xFF if ((row + select) & 1) ^ inverse else 0x00


def program():
    memory = {(row, column): 1 - ((row + column) & 1) for row in range(macro.ROWS) for column in range(16)}
    cycles, reads = [], {}
    for inverse in (0, 1):
        for address in range(WORDS):
            cycles.append(Cycle(enable=1, write=1, address=address, data=checkerboard_word(address, inverse)))
        for address in range(WORDS):
            reads[len(cycles)] = checkerboard_word(address, inverse)
            cycles.append(Cycle(enable=1, write=0, address=address))
    return macro.Program(cycles=cycles, memory=memory, reads=reads, dout_start=0xFF)


def main():
    folder = macro.work_folder()
    result, _ = macro.run_program(folder, "pattern", program())
    for line in result["failures"]:
        print(f"pattern: {line}", file=sys.stderr)
    print(f"errors = {result['errors']}")
    print(f"access_ns = {result['access_ns']:.3f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    main()
