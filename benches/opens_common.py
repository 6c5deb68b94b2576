"""Shared parts of the open-location testbenches"""
import pathlib

import macro
from macro import Cycle

CASES = sorted(path.stem for path in (macro.CASES / "opens").glob("g*.spice"))


def compare_program(cut_row, bit):
    """Guard read, then the cell under test against its neighbor rising and falling.

    Flags are read but not required, because a missed open is a result, not a bench failure.
    """
    neighbor = cut_row ^ 1
    one = 1 << bit

    def write(row, data, tsel):
        return Cycle(enable=1, write=1, address=row << 1, data=data, test=1, tsel=tsel, tcmp=tsel)

    cycles = [Cycle(enable=1, write=0, address=cut_row << 1, test=1, note="guard read"),
              write(cut_row, one, 0), write(neighbor, one, 1),
              write(cut_row, 0, 0), write(neighbor, 0, 1)]
    memory = {(row, column): 0 for row in range(macro.ROWS) for column in range(16)}
    compares = [2, 4]
    program = macro.Program(cycles=cycles, memory=memory, flags={index: 1 for index in compares}, dout_start=0)
    return program, compares
