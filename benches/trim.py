#!/usr/bin/env python3
"""Trim testbench of the sensor

Chooses the trim code of this mismatch sample at typical (the corner's header rewritten to
typical sections, temperature and supply, the seed kept), then measures the threshold with
that code and with the mid code under the corner as given. Errors are the distance from the
nominal threshold in held-drop difference at the hold nodes, which reach the pair input
through the transfer switches with a ratio just under one.
"""
import os
import pathlib

import macro
import sensor_bench


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    typical = folder / "header_tt.spice"
    typical.write_text(sensor_bench.tt_header(header.read_text()))

    code, seen = sensor_bench.choose_code(
        lambda trim: sensor_bench.threshold(folder, typical, netlist, trim, 1.2, "tt"))
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        trimmed, untrimmed = seen[code], seen[sensor_bench.TRIM_MID]
    else:
        trimmed = sensor_bench.threshold(folder, header, netlist, code, vdd, "corner")
        untrimmed = sensor_bench.threshold(folder, header, netlist, sensor_bench.TRIM_MID, vdd, "corner")
    target = sensor_bench.TARGET_MV * 1e-3
    print(f"code = {code}")
    print(f"threshold_mv = {trimmed * 1e3:.3f}")
    print(f"error_mv = {abs(trimmed - target) * 1e3:.3f}")
    print(f"untrimmed_mv = {abs(untrimmed - target) * 1e3:.3f}")
    print(f"cpu_s = {macro.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
