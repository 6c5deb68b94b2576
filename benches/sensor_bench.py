"""Sensor threshold measurement

Runs the sensor alone with stand-in sink currents on VS in the A and B windows and finds,
by a bisection inside one ngspice run, the difference of the held drops (B minus A) at
which FLAG trips. The control inputs come from PWL sources through sg13g2 buffers with the
macro's timing.
"""
import os
import pathlib
import re
import subprocess

PERIOD_NS = 20.0
START_NS = 1.0
# A at 20 uA and B searched over 0 to 45 uA reach about -40 to +50 mV of held difference at tt
# and -27 to +33 mV at ff_cold, where the sense element is lowest; 0 to 30 uA with A at 12 uA
# missed the untrimmed threshold of some samples at ff_cold and fs_hot.
SINK_A_UA = 20.0
SEARCH_UA = (0.0, 45.0)
STEPS = 9
TARGET_MV = 3.5
STEP_MV = 4.3
TRIM_MID = 8

CONTROLS = {
    "hrsta": [(0.0, 0.3)], "smpa": [(0.35, 1.0)],
    "hrstb": [(20.0, 20.3)], "smpb": [(20.35, 21.0)],
    "grst": [(20.0, 22.0)], "kick": [(21.5, 29.8)], "xfer": [(22.5, 29.5)], "cmpclk": [(30.0, 39.9)],
}


def pulse_pwl(windows, edge_ns=0.05):
    points = ["0 0"]
    for rise, fall in windows:
        rise += START_NS
        fall += START_NS
        points += [f"{rise:.3f}n 0", f"{rise + edge_ns:.3f}n {{vdd}}", f"{fall:.3f}n {{vdd}}", f"{fall + edge_ns:.3f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def threshold_deck(header, netlist, trim, steps=STEPS):
    stdcells = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = ["sensor threshold search", f".include {header}", f".include {netlist}", f".include {stdcells}",
             "* 1 TOhm from every node to ground and a 100 pA current tolerance: a search step next to",
             "* the trip leaves the latch comparator metastable, which stopped about one run in twenty",
             "* on a too small time step; each alone still stopped one of two such runs",
             ".option rshunt=1e12 abstol=1e-10",
             "vdd vdd 0 {vdd}", ".param isinkb=10u",
             "* stand-in write currents, one per window",
             f"ia vs 0 pwl(0 0 {START_NS}n 0 {START_NS + 0.05}n {SINK_A_UA}u {START_NS + 1.0}n {SINK_A_UA}u "
             f"{START_NS + 1.05}n 0)",
             f"ib vs 0 pwl(0 0 {START_NS + 20}n 0 {START_NS + 20.05}n {{isinkb}} {START_NS + 21.0}n {{isinkb}} "
             f"{START_NS + 21.05}n 0)",
             "* VS wiring and the sixteen off select devices, est. 40 fF",
             "cvs vs 0 40f",
             "xs vdd 0 vs ten hrsta hrstb smpa smpb kick xfer grst cmpclk trim0 trim1 trim2 trim3 flag sensor",
             "* FLAG load, one gate and est. 10 fF of wire", "xflagload flagload flag vdd 0 sg13g2_inv_1",
             "cflag flag 0 10f"]
    for name, windows in CONTROLS.items():
        lines += [f"v{name} {name}_in 0 {pulse_pwl(windows)}", f"xb{name} {name} {name}_in vdd 0 sg13g2_buf_2"]
    for bit in range(4):
        lines += [f"vtrim{bit} trim{bit}_in 0 {{vdd*{(trim >> bit) & 1}}}", f"xbtrim{bit} trim{bit} trim{bit}_in vdd 0 sg13g2_buf_2"]
    lines += ["vten ten_in 0 {vdd}", "xbten ten ten_in vdd 0 sg13g2_buf_2",
              ".ic v(xs.flagq)=0 v(xs.flagqb)={vdd} v(xs.holda)={vdd} v(xs.holdb)={vdd} v(xs.gatea)={vdd} v(xs.gateb)={vdd}"]
    stop = START_NS + 40.5
    lines += [".control", "set num_threads=1", "save v(vdd) v(xs.holda) v(xs.holdb) v(flag)",
              f"let low = {SEARCH_UA[0] * 1e-6}", f"let high = {SEARCH_UA[1] * 1e-6}", "let step = 0",
              f"while step < {steps}",
              "  let middle = (low + high) / 2",
              "  alterparam isinkb = $&middle",
              "  reset",
              f"  tran 10p {stop:.2f}n 0 0.5n",
              "  let heldadrop = v(vdd) - v(xs.holda)",
              "  let heldbdrop = v(vdd) - v(xs.holdb)",
              f"  meas tran dropa find heldadrop at={START_NS + 21.4:.2f}n",
              f"  meas tran dropb find heldbdrop at={START_NS + 21.4:.2f}n",
              f"  meas tran flagv find v(flag) at={stop - 0.1:.2f}n",
              "  let difference = dropb - dropa",
              "  echo point $&step $&middle $&difference $&flagv",
              "  if flagv > 0.5 * vdd",
              "    let high = middle",
              "  else",
              "    let low = middle",
              "  end",
              "  let step = step + 1",
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def trip_from_points(points, vdd):
    """Threshold (V) as the mid-point between the closest flagged and unflagged differences."""
    flagged = [difference for _, difference, flag in points if flag > 0.5 * vdd]
    clear = [difference for _, difference, flag in points if flag <= 0.5 * vdd]
    if not flagged or not clear:
        raise ValueError("the search never crossed the threshold")
    low_flagged, high_clear = min(flagged), max(clear)
    if high_clear > low_flagged:
        raise ValueError(f"flag not monotonic: clear at {high_clear:.4e} above flagged at {low_flagged:.4e}")
    return 0.5 * (low_flagged + high_clear)


def parse_points(text, steps=STEPS):
    points = []
    for match in POINT.finditer(text):
        try:
            _, sink, difference, flag = (float(value) for value in match.groups())
        except ValueError as error:
            raise RuntimeError(f"garbled search line: {match.group(0)!r}") from error
        points.append((sink, difference, flag))
    if len(points) != steps:
        raise RuntimeError(f"search printed {len(points)} points, expected {steps}")
    return points


def threshold(folder, header, netlist, trim, vdd, tag):
    folder = pathlib.Path(folder)
    path = folder / f"threshold_{tag}_{trim}.sp"
    path.write_text(threshold_deck(header, netlist, trim))
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / f"{path.stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"Error on line|aborted|timestep too small", result.stdout + result.stderr):
        raise RuntimeError(f"ngspice failed on {path}")
    value = trip_from_points(parse_points(result.stdout), vdd)
    print(f"threshold {tag} code {trim}: {value * 1e3:.2f} mV", flush=True)
    return value


def choose_code(measure, target=TARGET_MV * 1e-3, step=STEP_MV * 1e-3):
    """Trim code whose threshold lies closest to target; measure(code) returns volts.

    Starts at the mid code, jumps by the nominal step, then walks one code at a time toward
    the target while that brings it closer, at most 15 codes.
    """
    def clamp(code):
        return min(15, max(0, code))

    seen = {TRIM_MID: measure(TRIM_MID)}
    code = clamp(TRIM_MID + round((target - seen[TRIM_MID]) / step))
    for _ in range(16):
        if code not in seen:
            seen[code] = measure(code)
        neighbor = clamp(code + (1 if target > seen[code] else -1))
        if neighbor == code:
            break
        if neighbor not in seen:
            seen[neighbor] = measure(neighbor)
        if abs(seen[neighbor] - target) >= abs(seen[code] - target):
            break
        code = neighbor
    best = min(seen, key=lambda code: (abs(seen[code] - target), code))
    return best, seen


def tt_header(text):
    """The corner header with its sections, temperature and supply set to typical, seed kept.

    A section, temperature or supply that is still not typical after the rewrite raises.
    """
    suffix = r"(_mismatch|_stat)?\b"
    replacements = [(r"\bmos_(ss|ff|sf|fs)" + suffix, "mos_tt"), (r"\bres_(wcs|bcs)" + suffix, "res_typ"),
                    (r"\bcap_(wcs|bcs)" + suffix, "cap_typ"), (r"\bhbt_(wcs|bcs)" + suffix, "hbt_typ"),
                    (r"\bdio_(ss|ff|sf|fs)" + suffix, "dio_tt")]
    for pattern, typical in replacements:
        text = re.sub(pattern, lambda match, typical=typical: typical + (match.group(2) or ""), text)
    text = re.sub(r"^\.temp .*$", ".temp 27", text, flags=re.M)
    text = re.sub(r"^\.param vdd=.*$", ".param vdd=1.2", text, flags=re.M)
    left = re.findall(r"^\.lib \S+ (?!(mos_tt|res_typ|cap_typ|hbt_typ|dio_tt)(_mismatch|_stat)?\s*$)(\S+)", text, re.M)
    if left:
        raise ValueError(f"sections left at the corner: {[name for *_, name in left]}")
    if text.count(".temp 27") != 1 or text.count(".param vdd=1.2") != 1:
        raise ValueError("header has no single .temp or vdd line to set to typical")
    return text
