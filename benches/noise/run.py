#!/usr/bin/env python3
"""Sensor noise at the pair gates"""
import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
DECKS = ["kit", "hold", "gate", "preamp", "latch"]

LIMITS = ROOT / "signoff" / "comet.limits.toml"

# devices that move charge onto the hold island while its switch is on
HOLD_STORED = {
    "a": {"xs.xsense", "xs.xsmpa", "xs.xsmpb", "xs.xrsta", "xs.xdsmpa_h", "xpse", "xpby"},
    "b": {"xs.xsense", "xs.xsmpb", "xs.xsmpa", "xs.xrstb", "xs.xdsmpb_h", "xpse", "xpby"},
}
# devices that move charge onto the gate and hold islands while they are reset
GATE_STORED = {"xs.xgrsta", "xs.xgrsta_p", "xs.xgrstb", "xs.xgrstb_p", "xs.xrsta", "xs.xrstb",
               "xs.xsmpa", "xs.xsmpb", "xs.xdsmpa_h", "xs.xdsmpb_h",
               "xs.xrdiv_top", "xs.xrdiv_mid", "xs.xrdiv_bot", "xs.xcvcm"}
COMPARATOR = ("xs.xsa_", "xs.xlrst", "xs.xset_in", "xs.xrst_in", "xs.xq", "xs.xout_", "xs.xinv_rstl")
LOADS = {"xs.xloada", "xs.xloadb"}
PAIR = {"xs.xpaira", "xs.xpairb", "xs.xtail"}
PLATES = ("xs.xka", "xs.xkb", "xs.xkth", "xs.xkcal", "xs.xrdiv_top", "xs.xrdiv_mid")

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


def corners():
    """The locked corners by name, as signoff runs them."""
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def header(corner):
    """Corner header of nominal models (no mismatch), without KLU, which breaks .noise."""
    process, vdd, temp = corner["process"], corner["vdd"], corner["temp"]
    res, cap, hbt = (corner.get(kind, "typ") for kind in ("res", "cap", "hbt"))
    models = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    diode = process if process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"), ("RES", f"res_{res}"),
                ("CAP", f"cap_{cap}"), ("HBT", f"hbt_{hbt}"), ("DIO", f"dio_{diode}")]
    lines = [f"* {corner['name']}"] + [f".lib {models}/corner{name}.lib {section}" for name, section in sections]
    lines += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1 method=gear reltol=3e-4",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = sorted(pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    return "\n".join(["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]) + "\n"


def simulate(folder, deck):
    print(f"running {deck} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(HERE / f"{deck}.spice")], cwd=folder,
                            capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    text = result.stdout + result.stderr
    (folder / f"{deck}.log").write_text(text)
    if result.returncode != 0 or re.search(r"^Error|fatal|timestep too small|singular", text, re.M | re.I):
        raise RuntimeError(f"ngspice failed on {deck} in {folder}, see {deck}.log")
    figures = {name: float(value) for name, value in FIGURE.findall(text) if re.fullmatch(r"[-+0-9.eE]+", value)}

    # a fallen-back operating point leaves the floating gates away from vcm
    for name, value in figures.items():
        if name.startswith("gate_offset") and abs(value) > 0.01:
            raise RuntimeError(f"{deck} in {folder}: {name} = {value:.4f} V, the operating point is not the phase's")
    print(f"finished {deck} in {folder}", flush=True)
    return figures


def read_raw(path):
    """Columns of an ascii raw file; a complex column keeps its real part."""
    text = path.read_text()
    head, values = text.split("Values:\n", 1)
    count = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M)[1])
    points = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M)[1])
    names = re.findall(r"^\t\d+\t(.*?)\t\S+.*$", head.split("Variables:\n", 1)[1], re.M)[:count]
    tokens = values.split()
    columns = [[] for _ in names]
    position = 0
    for _ in range(points):
        position += 1
        for column in columns:
            column.append(float(tokens[position].split(",")[0]))
            position += 1
    return names, columns


def instance(name):
    """Instance path of a noise vector such as onoise_n.xs.xpaira.nsg13_lv_nmos (xs.xpaira)."""
    path = name[len("onoise_"):]
    path = re.sub(r"^[nr]\.", "", path)
    return re.sub(r"\.(nsg13_lv_[np]mos|nr1|r1)$", "", path)


def spectra(path):
    """Frequency, total output density and the density of every device, from a noise raw file."""
    names, columns = read_raw(path)
    table = dict(zip(names, columns))
    devices = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in devices if not any(name.startswith(other + "_") or name.startswith(other + " ")
                                                   for other in devices if other != name)]
    return table["frequency"], table["onoise_spectrum"], {instance(name): table[name] for name in devices}


def power(frequency, density, weight=None, top=math.inf):
    """Integral of density squared over frequency up to top (trapezoids), optionally weighted."""
    total = 0.0
    for index in range(len(frequency) - 1):
        if frequency[index + 1] > top:
            break
        low, high = density[index] ** 2, density[index + 1] ** 2
        if weight:
            low, high = low * weight(frequency[index]), high * weight(frequency[index + 1])
        total += 0.5 * (low + high) * (frequency[index + 1] - frequency[index])
    return total


def storage_weight(spacing):
    """Weight of output noise taken twice, spacing apart, and differenced (offset storage)."""
    return lambda f: 2 * math.sin(math.pi * f * spacing) ** 2 if f < 0.25 / spacing else 1.0


def device_powers(folder, name, bands, keep=False):
    """Output power of one noise run in each named band, in total and for every device.

    A band is a weight (or None) and a top frequency. The devices' figures go to a CSV beside
    the run in uV rms, and the raw file is removed unless kept.
    """
    raw = folder / f"{name}.raw"
    frequency, total, devices = spectra(raw)
    result = {}
    for label, (weight, top) in bands.items():
        powers = {device: power(frequency, density, weight, top) for device, density in devices.items()}
        result[label] = (power(frequency, total, weight, top), powers)
    with open(folder / f"{name}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device"] + [f"uv_rms_{label}" for label in bands])
        first = result[next(iter(bands))][1]
        for device in sorted(first, key=lambda device: -first[device]):
            writer.writerow([device] + [f"{math.sqrt(result[label][1][device]) * 1e6:.3f}" for label in bands])
    if not keep:
        raw.unlink()
    return result


def share(powers, members):
    return math.sqrt(sum(value for device, value in powers.items() if members(device)))


def estimate(folder, figures, keep):
    """Terms at the pair gates in V rms, each a difference of gate A less gate B."""
    terms, notes = {}, {}
    hold, preamp, latch = figures["hold"], figures["preamp"], figures["latch"]
    comparator = lambda device: device.startswith(COMPARATOR)
    storage = storage_weight(30e-9)
    phase = latch["integration_time"]
    window = lambda f: storage(f) * (math.sin(math.pi * f * phase) / (math.pi * f * phase)) ** 2
    # stored terms to 1 THz, where they have converged; noise present at the compare to 100 GHz
    # with the storage weight, since the loads' contact resistance adds a tail above 100 GHz
    # into the output node's own capacitance that nothing in the chain follows
    stored = {"1t": (None, math.inf), "100g": (None, 1.01e11)}
    present = {"weighted": (storage, 1.01e11), "1t": (None, math.inf), "windowed": (window, 1.01e11)}

    # hold sampling, A and B taken 20 ns apart and independent
    sides = []
    for side in ("a", "b"):
        bands = device_powers(folder, f"hold_{side}_1t", stored, keep)
        total, powers = bands["1t"]
        members = lambda device: device in HOLD_STORED[side]
        notes[f"hold_{side}_stored"] = share(powers, members)
        notes[f"hold_{side}_stored_100g"] = share(bands["100g"][1], members)
        notes[f"hold_{side}_coupled"] = math.sqrt(max(total - notes[f"hold_{side}_stored"] ** 2, 0))
        sides.append(hold[f"transfer_{side}"] * notes[f"hold_{side}_stored"])
    terms["hold sampling"] = math.hypot(*sides)

    # gate reset, both gates let go together, with the hold resets before them
    bands = device_powers(folder, "gate_difference_1t", stored, keep)
    total, powers = bands["1t"]
    terms["gate reset"] = share(powers, lambda device: device in GATE_STORED)
    notes["gate_stored_100g"] = share(bands["100g"][1], lambda device: device in GATE_STORED)
    notes["gate_coupled"] = math.sqrt(max(total - terms["gate reset"] ** 2, 0))

    # preamp output noise at the offset storage and at the compare, referred by the gain
    front = lambda device: not comparator(device)
    bands = device_powers(folder, "preamp_storage_1t", present, keep)
    terms["offset storage, preamp"] = share(bands["weighted"][1], front) / preamp["gain"]
    bands = device_powers(folder, "preamp_compare_1t", present, keep)
    powers = bands["weighted"][1]
    terms["preamp at compare"] = share(powers, front) / preamp["gain"]
    notes["compare_1t"] = share(bands["1t"][1], front) / preamp["gain"]
    notes["compare_windowed"] = share(bands["windowed"][1], front) / preamp["gain"]
    notes["compare_loads"] = share(powers, lambda device: device in LOADS) / preamp["gain"]
    notes["compare_pair"] = share(powers, lambda device: device in PAIR) / preamp["gain"]
    notes["compare_plates"] = share(powers, lambda device: device.startswith(PLATES)) / preamp["gain"]

    # comparator stage: reset switches and latch at the storage, the latch inputs at the compare,
    # and the latch's first phase
    bands = device_powers(folder, "latch_storage_1t", dict(stored, weighted=(storage, 1.01e11)), keep)
    terms["offset storage, switch"] = share(bands["1t"][1], comparator) / latch["latch_gain"]
    notes["switch_100g"] = share(bands["100g"][1], comparator) / latch["latch_gain"]
    notes["latch_storage_preamp"] = share(bands["weighted"][1], front) / latch["latch_gain"]
    bands = device_powers(folder, "latch_compare_1t", present, keep)
    terms["comparator at compare"] = share(bands["windowed"][1], comparator) / latch["latch_gain"]
    terms["latch"] = latch["latch_input"] / latch["latch_gain"]

    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms, notes


def report(corner, figures, terms, notes):
    kit, hold, gate, preamp, latch = (figures[deck] for deck in DECKS)
    print(f"\n{corner}: rms of gate A less gate B, uV")
    for name, value in terms.items():
        print(f"  {name:24s} {value * 1e6:8.1f}")
    print(f"  kit: rppd load {kit['load_ratio']:.3f} and on-state sense PMOS {kit['sense_ratio']:.3f} of 4kTR (density)")
    print(f"  hold: transfer {hold['transfer_a']:.3f}, drop {hold['held_drop_a'] * 1e3:.1f} mV, node "
          f"{hold['hold_a_100g'] * 1e6:.1f} (to 100 GHz) and {hold['hold_a_1t'] * 1e6:.1f} uV (to 1 THz), of which "
          f"stored {notes['hold_a_stored'] * 1e6:.1f} (A) and {notes['hold_b_stored'] * 1e6:.1f} (B), coupled "
          f"{notes['hold_a_coupled'] * 1e6:.1f}; stored to 100 GHz {notes['hold_a_stored_100g'] * 1e6:.1f} (A)")
    print(f"  gate: stored difference {gate['stored_difference_100g'] * 1e6:.1f} (to 100 GHz) and "
          f"{gate['stored_difference_1t'] * 1e6:.1f} uV (to 1 THz) with every source, coupled part "
          f"{notes['gate_coupled'] * 1e6:.1f}, stored part to 100 GHz {notes['gate_stored_100g'] * 1e6:.1f}; "
          f"one side {gate['stored_a_1t'] * 1e6:.1f}, gate node A alone {gate['gate_node_a_1t'] * 1e6:.1f}")
    print(f"  preamp: gain {preamp['gain']:.2f}, bandwidth {preamp['bandwidth_storage'] / 1e6:.0f} MHz (storage) "
          f"and {preamp['bandwidth'] / 1e6:.0f} MHz (compare), output "
          f"{preamp['out_storage_cds'] * 1e6:.0f} (storage) and {preamp['out_compare_cds'] * 1e6:.0f} uV (compare) "
          f"weighted, {preamp['out_compare_1t'] * 1e6:.0f} uV unweighted")
    print(f"  at compare, at the gates: {notes['compare_1t'] * 1e6:.1f} unweighted to 1 THz, "
          f"{notes['compare_windowed'] * 1e6:.1f} through the latch's first phase; loads {notes['compare_loads'] * 1e6:.1f}, pair and tail "
          f"{notes['compare_pair'] * 1e6:.1f}, trim plates and tap {notes['compare_plates'] * 1e6:.1f} uV")
    print(f"  latch: gain to the latch inputs {latch['latch_gain']:.2f} (output transfer {latch['output_transfer']:.3f}), "
          f"first phase {latch['integration_time'] * 1e12:.0f} ps, input pair {latch['input_density'] * 1e9:.2f} nV/rtHz, "
          f"{latch['latch_input'] * 1e6:.0f} uV at the latch inputs; switch part to 100 GHz "
          f"{notes['switch_100g'] * 1e6:.1f}, preamp part of the stored input {notes['latch_storage_preamp'] * 1e6:.1f} uV "
          f"at the gates (weighted)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    known = corners()
    parser.add_argument("--corner", default=",".join(known), help="comma-separated corners")
    parser.add_argument("--out", default=str(ROOT / "build/noise"), help="run folder")
    parser.add_argument("--keep", action="store_true", help="keep the noise spectra (about 9 MB a run)")
    arguments = parser.parse_args()
    chosen = arguments.corner.split(",")
    for corner in chosen:
        if corner not in known:
            parser.error(f"unknown corner {corner}")

    folders = {}
    for corner in chosen:
        folder = pathlib.Path(arguments.out) / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "corner.spice").write_text(header(known[corner]))
        (folder / ".spiceinit").write_text(spiceinit())
        folders[corner] = folder

    # two ngspice runs at a time
    jobs = [(corner, deck) for corner in chosen for deck in DECKS]
    figures = {corner: {} for corner in chosen}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {pool.submit(simulate, folders[corner], deck): (corner, deck) for corner, deck in jobs}
        for future in concurrent.futures.as_completed(futures):
            corner, deck = futures[future]
            figures[corner][deck] = future.result()

    for corner in chosen:
        terms, notes = estimate(folders[corner], figures[corner], arguments.keep)
        report(corner, figures[corner], terms, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
