#!/usr/bin/env python3
# sg13_lv gm/ID and delay tables

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TABLE_DIR = Path(__file__).resolve().parent
SCRIPT_NAME = "tables/make_tables.py"


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    vdd: float
    temp: float
    res: str
    cap: str


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt", "mos_tt", 1.2, 27, "res_typ", "cap_typ"),
        Corner("ss_cold", "mos_ss", 1.08, 0, "res_wcs", "cap_wcs"),
        Corner("sf_hot", "mos_sf", 1.08, 85, "res_wcs", "cap_wcs"),
        Corner("ff_cold", "mos_ff", 1.32, 0, "res_bcs", "cap_bcs"),
        Corner("fs_hot", "mos_fs", 1.32, 85, "res_bcs", "cap_bcs"),
    )
}

DEVICES = ("nmos", "pmos")
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0)
SWEEP_WIDTH_UM = 1.0
VGS_STEP = 0.01

INVERTER_WIDTHS_UM = (0.5, 1.0, 2.0, 4.0)
PMOS_RATIO = 2.0
INVERTER_L_UM = 0.13
LOADS_FF = (5, 10, 20, 50, 100, 200)
INPUT_EDGE = 50e-12
INPUT_RISE_AT = 0.2e-9
INPUT_FALL_AT = 8.2e-9
TRAN_STOP = 16.2e-9
TRAN_MAX_STEP = 1e-12
RON_VDS = 0.05

MAX_JOBS = 4
JOB_TIMEOUT_S = 600

# Points below this current are dominated by junction and gate leakage, where
# the terminal current and the model's channel current legitimately differ.
CHECK_MIN_ID = 1e-9
CHECK_TOLERANCE = 0.05


class SimulationError(RuntimeError):
    pass


# Measurement

def read_wrdata(path, names):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name}: no data file written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path.name}: empty data file")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise SimulationError(f"{path.name}: missing columns {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SimulationError(
                f"{path.name} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path.name} line {number}: not numeric: {line.strip()[:60]}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: non-finite values")
    return {name: data[:, header.index(name)] for name in header}


def gm_over_id(vgs, current):
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.shape != current.shape or vgs.size < 3:
        raise ValueError("gm/ID needs matching VGS and ID arrays of at least 3 points")
    if not np.all(np.diff(vgs) > 0):
        raise ValueError("VGS must increase monotonically")
    if not np.all(current > 0):
        raise ValueError("ID must be positive (use the magnitude for PMOS)")

    # Differentiate ln(ID), which is exact for an exponential at any step size
    return np.gradient(np.log(current), vgs, edge_order=2)


def crossing_time(t, v, level, edge, after=None):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("crossing needs matching time and voltage arrays")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    below = v < level
    if edge == "rise":
        hits = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        hits = np.nonzero(~below[:-1] & below[1:])[0]
    if after is not None:
        hits = hits[t[hits + 1] >= after]
    if hits.size == 0:
        where = "" if after is None else f" after {after:.4g} s"
        raise ValueError(f"no {edge} crossing of {level:.4g} V{where}")

    k = hits[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def edge_delay(t, vin, vout, vdd, input_edge, after=None):
    output_edge = "fall" if input_edge == "rise" else "rise"
    start = crossing_time(t, vin, vdd / 2, input_edge, after)

    # Search the output from the start of the input edge, because a fast
    # inverter with a low switching point can cross before the input does
    return crossing_time(t, vout, vdd / 2, output_edge, after) - start


def slew_20_80(t, v, vdd, edge, after=None):
    low, high = 0.2 * vdd, 0.8 * vdd
    if edge == "rise":
        first = crossing_time(t, v, low, "rise", after)
        return crossing_time(t, v, high, "rise", first) - first
    first = crossing_time(t, v, high, "fall", after)
    return crossing_time(t, v, low, "fall", first) - first


def strong_inversion_branch(gm_id):
    gm_id = np.asarray(gm_id, dtype=float)
    if gm_id.size == 0:
        raise ValueError("empty gm/ID curve")

    # Walk down from the strong-inversion end and stop at the first drop, which
    # skips leakage bumps near VGS = 0 that can exceed the weak-inversion plateau
    keep = [gm_id.size - 1]
    for index in range(gm_id.size - 2, -1, -1):
        if gm_id[index] < gm_id[keep[-1]]:
            break
        if gm_id[index] > gm_id[keep[-1]]:
            keep.append(index)
    return np.array(keep[::-1])


def interpolate_at_gm_id(curve, target):
    branch = strong_inversion_branch(curve["gm_id"])
    x = np.asarray(curve["gm_id"], dtype=float)[branch][::-1]
    if branch.size < 2 or not x[0] <= target <= x[-1]:
        raise ValueError(
            f"gm/ID {target:g} is outside the table range {x[0]:.3g} to {x[-1]:.3g}")

    result = {"gm_id": float(target)}
    for column in ("vgs", "gm_gds", "ft"):
        result[column] = float(np.interp(target, x, np.asarray(curve[column])[branch][::-1]))
    log_id = np.log(np.asarray(curve["id_per_um"], dtype=float)[branch][::-1])
    result["id_per_um"] = float(np.exp(np.interp(target, x, log_id)))
    return result


# Table files

GMID_COLUMNS = ("device", "l_um", "vgs_v", "id_per_um_a", "gm_id_per_v", "gm_gds", "ft_hz")
DELAY_COLUMNS = ("wn_um", "wp_um", "load_ff", "rise_delay_ps", "fall_delay_ps",
                 "rise_slew_ps", "fall_slew_ps")
RON_COLUMNS = ("corner", "device", "vdd_v", "temp_c", "ron_ohm_um")


def read_gmid_table(path):
    curves = {}
    with open(path, newline="") as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        missing = set(GMID_COLUMNS) - set(rows.fieldnames or ())
        if missing:
            raise ValueError(f"{path}: missing columns {', '.join(sorted(missing))}")
        for row in rows:
            key = (row["device"], float(row["l_um"]))
            curve = curves.setdefault(key, {"vgs": [], "id_per_um": [], "gm_id": [],
                                            "gm_gds": [], "ft": []})
            curve["vgs"].append(float(row["vgs_v"]))
            curve["id_per_um"].append(float(row["id_per_um_a"]))
            curve["gm_id"].append(float(row["gm_id_per_v"]))
            curve["gm_gds"].append(float(row["gm_gds"]))
            curve["ft"].append(float(row["ft_hz"]))
    if not curves:
        raise ValueError(f"{path}: no rows")
    return curves


def lookup_gm_id(corner, device, l_um, gm_id, table_dir=TABLE_DIR):
    curves = read_gmid_table(Path(table_dir) / f"gmid_{corner}.csv")
    key = (device, float(l_um))
    if key not in curves:
        lengths = sorted(length for name, length in curves if name == device)
        raise KeyError(f"no {device} curve at L={l_um} um (have {lengths})")
    return interpolate_at_gm_id(curves[key], gm_id)


def format_csv(comment, columns, rows):
    lines = [f"# {comment}", ",".join(columns)]
    lines += [",".join(str(value) for value in row) for row in rows]
    return "\n".join(lines) + "\n"


# Decks

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root)


def model_lines(corner):
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    return [
        f".lib {models}/cornerMOSlv.lib {corner.mos}",
        f".lib {models}/cornerRES.lib {corner.res}",
        f".lib {models}/cornerCAP.lib {corner.cap}",
        ".option seed=1 method=gear reltol=1e-4",
        f".temp {corner.temp}",
    ]


def gmid_deck(corner, device, lengths=LENGTHS_UM):
    sign = 1 if device == "nmos" else -1
    vdd = corner.vdd
    lines = [f"* gm/ID sweep, sg13_lv_{device}, {corner.name}"] + model_lines(corner)

    # Bias every length from one gate node with source and bulk at ground
    lines.append("vg g 0 0")
    names = []
    for index, length in enumerate(lengths):
        lines.append(f"vd{index} d{index} 0 {sign * vdd / 2:.4f}")
        lines.append(f"x{index} d{index} g 0 0 sg13_lv_{device} w={SWEEP_WIDTH_UM}u l={length}u")

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    instance = f"sg13_lv_{device}"
    saves = ["v(g)"]
    for index, _ in enumerate(lengths):
        saves.append(f"i(vd{index})")
        saves += [f"@n.x{index}.n{instance}[{name}]"
                  for name in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")]
    lines.append("save " + " ".join(saves))
    lines.append(f"dc vg 0 {sign * vdd:.4f} {sign * VGS_STEP:.4f}")

    # Copy the model quantities to short names so that the header stays parseable
    lines.append(f"let vgs = {sign} * v(g)")
    for index, _ in enumerate(lengths):
        op = f"@n.x{index}.n{instance}"
        lines += [
            f"let id{index} = {-sign} * i(vd{index})",
            f"let ids{index} = abs({op}[ids])",
            f"let gm{index} = abs({op}[gm])",
            f"let gds{index} = abs({op}[gds])",
            f"let cgg{index} = {op}[cgg] + {op}[cgsol] + {op}[cgdol]",
        ]
        names += [f"id{index}", f"ids{index}", f"gm{index}", f"gds{index}", f"cgg{index}"]
    lines.append("wrdata sweep.dat vgs " + " ".join(names))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", ["vgs"] + names


def inverter_sizes():
    return [(width, load) for width in INVERTER_WIDTHS_UM for load in LOADS_FF]


def delay_deck(corner):
    vdd = corner.vdd
    lines = [f"* inverter delay and on-resistance, sg13_lv, {corner.name}"] + model_lines(corner)
    lines.append(f"vdd vdd 0 {vdd}")
    lines.append(
        f"vin in 0 pwl(0 0 {INPUT_RISE_AT:.4g} 0 {INPUT_RISE_AT + INPUT_EDGE:.4g} {vdd} "
        f"{INPUT_FALL_AT:.4g} {vdd} {INPUT_FALL_AT + INPUT_EDGE:.4g} 0)")

    # Place one inverter per width and load, all driven from the ideal input
    outputs = []
    for index, (width, load) in enumerate(inverter_sizes()):
        lines.append(f"xp{index} out{index} in vdd vdd sg13_lv_pmos "
                     f"w={PMOS_RATIO * width}u l={INVERTER_L_UM}u")
        lines.append(f"xn{index} out{index} in 0 0 sg13_lv_nmos w={width}u l={INVERTER_L_UM}u")
        lines.append(f"cl{index} out{index} 0 {load}f")
        outputs.append(f"out{index}")

    # Bias one device of each type in the linear region for the on-resistance
    lines.append(f"vrn rn 0 {RON_VDS}")
    lines.append(f"xrn rn vdd 0 0 sg13_lv_nmos w={SWEEP_WIDTH_UM}u l={INVERTER_L_UM}u")
    lines.append(f"vrp vdd rp {RON_VDS}")
    lines.append(f"xrp rp 0 vdd vdd sg13_lv_pmos w={SWEEP_WIDTH_UM}u l={INVERTER_L_UM}u")

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines.append("save v(in) " + " ".join(f"v({name})" for name in outputs) + " i(vrn) i(vrp)")
    lines.append(f"tran {TRAN_MAX_STEP:.4g} {TRAN_STOP:.4g} 0 {TRAN_MAX_STEP:.4g}")
    lines.append("let vin = v(in)")
    lines += [f"let v{name} = v({name})" for name in outputs]

    # The linear-region currents are constant, so they ride along in the transient
    lines.append("let irn = -i(vrn)")
    lines.append("let irp = -i(vrp)")
    names = ["vin"] + [f"v{name}" for name in outputs] + ["irn", "irp"]
    lines.append("wrdata tran.dat time " + " ".join(names))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", ["time"] + names


# Simulation

def run_deck(label, deck, data_file, names):
    spiceinit = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")

    with tempfile.TemporaryDirectory(prefix=f"tables_{label}_") as folder:
        folder = Path(folder)
        shutil.copy(spiceinit, folder / ".spiceinit")
        (folder / "deck.sp").write_text(deck)
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                    capture_output=True, text=True, timeout=JOB_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{label}: ngspice did not finish in {JOB_TIMEOUT_S} s")

        log = result.stdout + result.stderr
        tail = "\n".join(log.strip().splitlines()[-8:])
        if result.returncode != 0:
            raise SimulationError(f"{label}: ngspice exit code {result.returncode}\n{tail}")
        for marker in ("Timestep too small", "simulation(s) aborted", "Error:"):
            if marker.lower() in log.lower():
                raise SimulationError(f"{label}: ngspice reported '{marker}'\n{tail}")
        try:
            return read_wrdata(folder / data_file, names)
        except SimulationError as error:
            raise SimulationError(f"{label}: {error}\n{tail}")


def run_gmid(corner_name, device, lengths=LENGTHS_UM):
    corner = CORNERS[corner_name]
    deck, names = gmid_deck(corner, device, lengths)
    data = run_deck(f"gmid_{corner_name}_{device}", deck, "sweep.dat", names)
    return gmid_rows(corner, device, data, lengths)


def run_delay(corner_name):
    corner = CORNERS[corner_name]
    deck, names = delay_deck(corner)
    data = run_deck(f"delay_{corner_name}", deck, "tran.dat", names)
    return delay_rows(corner, data)


def gmid_rows(corner, device, data, lengths=LENGTHS_UM):
    label = f"gmid {corner.name} {device}"
    vgs = data["vgs"] + 0.0
    expected = round(corner.vdd / VGS_STEP) + 1
    if vgs.size != expected or abs(vgs[-1] - corner.vdd) > VGS_STEP / 2:
        raise SimulationError(f"{label}: {vgs.size} sweep points up to {vgs[-1]:.3f} V, "
                              f"expected {expected} up to {corner.vdd} V")

    rows = []
    for index, length in enumerate(lengths):
        current = data[f"id{index}"]
        try:
            gm_id = gm_over_id(vgs, current)
        except ValueError as error:
            raise SimulationError(f"{label} L={length}u: {error}")

        # Cross-check the numerical gm/ID against the model's own gm and ID once per curve
        model_ids = data[f"ids{index}"]
        valid = model_ids > CHECK_MIN_ID * SWEEP_WIDTH_UM
        valid[[0, -1]] = False
        model_gm_id = data[f"gm{index}"][valid] / model_ids[valid]
        deviation = np.max(np.abs(gm_id[valid] / model_gm_id - 1)) if valid.any() else math.inf
        if deviation > CHECK_TOLERANCE:
            raise SimulationError(f"{label} L={length}u: numerical gm/ID differs from the "
                                  f"model by {deviation:.1%}")

        gm = gm_id * current
        gain = gm / data[f"gds{index}"]
        ft = gm / (2 * math.pi * data[f"cgg{index}"])
        for point in range(vgs.size):
            rows.append((device, length, f"{vgs[point]:.3f}",
                         f"{current[point] / SWEEP_WIDTH_UM:.5g}", f"{gm_id[point]:.4g}",
                         f"{gain[point]:.4g}", f"{ft[point]:.4g}"))
    return rows


def inverter_timing(t, vin, vout, vdd):
    # Require a settled output before each input edge, else the next edge starts mid-swing
    for at, level in ((INPUT_RISE_AT, vdd), (INPUT_FALL_AT, 0.0), (t[-1], vdd)):
        value = float(np.interp(at, t, vout))
        if abs(value - level) > 0.02 * vdd:
            raise ValueError(f"output at {at:.3g} s is {value:.3f} V, not settled to {level} V")

    rise_after, fall_after = INPUT_FALL_AT - 1e-12, INPUT_RISE_AT - 1e-12
    return {
        "fall_delay": edge_delay(t, vin, vout, vdd, "rise", fall_after),
        "rise_delay": edge_delay(t, vin, vout, vdd, "fall", rise_after),
        "fall_slew": slew_20_80(t, vout, vdd, "fall", fall_after),
        "rise_slew": slew_20_80(t, vout, vdd, "rise", rise_after),
    }


def delay_rows(corner, data):
    label = f"delay {corner.name}"
    t = data["time"]
    if abs(t[-1] - TRAN_STOP) > 1e-12:
        raise SimulationError(f"{label}: transient stopped at {t[-1]:.4g} s")

    rows = []
    for index, (width, load) in enumerate(inverter_sizes()):
        try:
            timing = inverter_timing(t, data["vin"], data[f"vout{index}"], corner.vdd)
        except ValueError as error:
            raise SimulationError(f"{label} W={width}u C={load}f: {error}")
        rows.append((width, PMOS_RATIO * width, load,
                     *(f"{timing[key] * 1e12:.4g}"
                       for key in ("rise_delay", "fall_delay", "rise_slew", "fall_slew"))))

    ron = []
    for device in DEVICES:
        current = data["irn" if device == "nmos" else "irp"]
        if np.min(current) <= 0 or np.ptp(current) > 1e-3 * np.max(current):
            raise SimulationError(f"{label}: {device} on-current is not a positive constant")
        ron.append((corner.name, device, corner.vdd, corner.temp,
                    f"{RON_VDS / np.median(current) * SWEEP_WIDTH_UM:.4g}"))
    return rows, ron


# Generation

def generate(table_dir=TABLE_DIR):
    started = time.monotonic()
    jobs = {}
    with ProcessPoolExecutor(max_workers=MAX_JOBS) as pool:
        for corner in CORNERS:
            jobs[("delay", corner)] = pool.submit(run_delay, corner)
            for device in DEVICES:
                jobs[("gmid", corner, device)] = pool.submit(run_gmid, corner, device)

        # Collect everything before writing, so that a failure leaves the old tables intact
        keys = {job: key for key, job in jobs.items()}
        results = {}
        for job in as_completed(keys):
            key = keys[job]
            try:
                results[key] = job.result()
            except BaseException:
                for pending in jobs.values():
                    pending.cancel()
                raise
            print(f"  {' '.join(key):24s} done at {time.monotonic() - started:5.1f} s", flush=True)

    files = {}
    ron_rows = []
    for corner in CORNERS.values():
        bias = f"{corner.mos}, {corner.res}, {corner.cap}, VDD {corner.vdd} V, {corner.temp} C"
        gmid = results[("gmid", corner.name, "nmos")] + results[("gmid", corner.name, "pmos")]
        files[f"gmid_{corner.name}.csv"] = format_csv(
            f"generated by {SCRIPT_NAME} from ngspice DC sweeps of VGS in {VGS_STEP * 1000:g} mV "
            f"steps at |VDS| = {corner.vdd / 2:g} V, W = {SWEEP_WIDTH_UM:g} um ({bias})",
            GMID_COLUMNS, gmid)

        delay, ron = results[("delay", corner.name)]
        files[f"delay_{corner.name}.csv"] = format_csv(
            f"generated by {SCRIPT_NAME} from an ngspice transient of inverters with "
            f"L = {INVERTER_L_UM} um and a {INPUT_EDGE * 1e12:g} ps input edge ({bias})",
            DELAY_COLUMNS, delay)
        ron_rows += ron

    files["ron.csv"] = format_csv(
        f"generated by {SCRIPT_NAME} from ngspice bias points at |VDS| = {RON_VDS * 1000:g} mV, "
        f"|VGS| = VDD, W = {SWEEP_WIDTH_UM:g} um, L = {INVERTER_L_UM} um, every corner",
        RON_COLUMNS, ron_rows)

    # Write through temporary names and rename, so no reader ever sees half a table
    for name, text in files.items():
        partial = Path(table_dir) / f".{name}.partial"
        partial.write_text(text)
    for name in files:
        os.replace(Path(table_dir) / f".{name}.partial", Path(table_dir) / name)
    return sorted(files), time.monotonic() - started


def main():
    parser = argparse.ArgumentParser(description="Generate the sg13_lv gm/ID and delay tables.")
    parser.add_argument("--lookup", nargs=4, metavar=("CORNER", "DEVICE", "L_UM", "GM_ID"),
                        help="print the bias point at a gm/ID from the existing tables")
    arguments = parser.parse_args()

    if arguments.lookup:
        corner, device, l_um, target = arguments.lookup
        try:
            point = lookup_gm_id(corner, device, float(l_um), float(target))
        except (ValueError, KeyError, OSError) as error:
            print(f"make_tables: {error}", file=sys.stderr)
            return 1
        print(f"{device} {corner} L={l_um}u gm/ID={float(target):g}: "
              f"VGS={point['vgs']:.3f} V, ID/W={point['id_per_um']:.4g} A/um, "
              f"gm/gds={point['gm_gds']:.3g}, fT={point['ft'] / 1e9:.3g} GHz")
        return 0

    print(f"Running {3 * len(CORNERS)} ngspice jobs, {MAX_JOBS} at a time", flush=True)
    try:
        names, elapsed = generate()
    except (SimulationError, ValueError, OSError) as error:
        print(f"make_tables: {error}", file=sys.stderr)
        print("make_tables: no tables were written", file=sys.stderr)
        return 1
    print(f"Wrote {len(names)} tables to {TABLE_DIR} in {elapsed:.1f} s")
    return 0

if __name__ == "__main__":
    sys.exit(main())
