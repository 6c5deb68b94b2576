#!/usr/bin/env python3
"""Pattern testbench of the COMET macro

Writes a checkerboard over a preset inverse, so every write flips all eight cells, reads
it back, then writes and reads the inverse. Prints the bit errors and the worst
clock-to-valid-data time over every output transition.

The 32 words are split into CHUNKS groups, and each group is a deck of its own that starts
from the same preset array and runs both passes on its words, so the decks run side by side.
Within a deck every word is written in both passes and every read follows a read of the
opposite word (0xFF after 0x00 and back), so each read toggles all eight outputs and is
timed on every bit. A word read in one deck sees the other decks' words still at their
preset, inverse values, which is a valid array state but not the whole checkerboard.
"""
import concurrent.futures
import sys

import macro
from macro import Cycle

WORDS = 32
CHUNKS = 8
WORKERS = 8


def checkerboard_word(address, inverse):
    row, select = address >> 1, address & 1
    return 0xFF if ((row + select) & 1) ^ inverse else 0x00


def chunks(count=CHUNKS):
    """Address groups, each with as many 0xFF as 0x00 checkerboard words, interleaved."""
    ones = [address for address in range(WORDS) if checkerboard_word(address, 0) == 0xFF]
    zeros = [address for address in range(WORDS) if checkerboard_word(address, 0) == 0x00]
    size = len(ones) // count
    groups = []
    for index in range(count):
        group = []
        for one, zero in zip(ones[index * size:(index + 1) * size], zeros[index * size:(index + 1) * size]):
            group += [one, zero]
        groups.append(group)
    return groups


def program(addresses):
    """Both passes on the given addresses; the read order toggles every output on every read."""
    memory = {(row, column): 1 - ((row + column) & 1) for row in range(macro.ROWS) for column in range(16)}
    cycles, reads = [], {}
    for inverse in (0, 1):
        for address in addresses:
            cycles.append(Cycle(enable=1, write=1, address=address, data=checkerboard_word(address, inverse)))
        # swap each pair in the second pass, so its first read is the opposite of the last one
        order = [addresses[index ^ inverse] for index in range(len(addresses))]
        for address in order:
            reads[len(cycles)] = checkerboard_word(address, inverse)
            cycles.append(Cycle(enable=1, write=0, address=address))
    first = reads[min(reads)]
    return macro.Program(cycles=cycles, memory=memory, reads=reads, dout_start=first ^ 0xFF)


def run_chunk(folder, index, addresses):
    chunk_folder = folder / f"chunk{index}"
    chunk_folder.mkdir(exist_ok=True)
    result, _ = macro.run_program(chunk_folder, "pattern", program(addresses))
    for line in result["failures"]:
        print(f"pattern: chunk {index}: {line}", file=sys.stderr, flush=True)
    return result


def main():
    folder = macro.work_folder()
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda item: run_chunk(folder, *item), enumerate(chunks())))
    print(f"errors = {sum(result['errors'] for result in results)}")
    print(f"access_ns = {max(result['access_ns'] for result in results):.3f}")
    print(f"cpu_s = {macro.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
