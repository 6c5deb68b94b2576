"""Sensor chain deck runner

Runs benches/chain.spice, the sensor with ctrl and the sensed line, with a control
block that this module writes: compares, each one ngspice transient from the operating point
(the low-phase reset) through an A write and a B write to the compare at the B cycle's falling
edge, and searches over them in nutmeg, so that every compare of a search runs in one ngspice
process on one mismatch draw. Every compare echoes one 'point' line, which parse_points reads.
"""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "chain.spice"
# the B write's rising edge, the compare at its falling edge and the read of FLAG after it
B_EDGE_NS = 22.0
FLAG_READ_NS = 33.5
STOP_NS = 33.6
# a second compare follows the first by two cycles
COMPARE_NS = 40.0
# the A write's current, about the charge of a cell's write in the detecting direction
BASE_UA = 20.0
FIELDS = ("tag", "code", "cal", "base", "delta", "gd", "hd", "gp", "ld", "od", "vda", "vdb", "flag")
POINT = re.compile(r"^point\s+(.*)$", re.M)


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


def set_code_lines(vdd):
    """nutmeg lines that set the four trim sources from the vector 'code'."""
    lines = ["let rest = code"]
    for bit in (3, 2, 1, 0):
        lines += [f"let bit = floor(rest / {2 ** bit})", f"let rest = rest - {2 ** bit} * bit",
                  f"let level = bit * {vdd}", f"alter vtrim{bit} dc = $&level"]
    return lines


def compare_lines(tag, vdd, compares=1):
    """nutmeg lines for one transient of compares at the vectors code, calv, base and delta.

    The held figures are read at the pair gates and hold nodes as KICK starts to rise, when
    both sample switches are off and the kick has not landed; the latch inputs, preamp outputs
    and the gates again as the compare clock starts to rise. A transient of two compares
    echoes a point for each, tagged tag1 and tag2; the search reads the last one.
    """
    low = 0.1 * vdd
    lines = set_code_lines(vdd)
    lines += ["alter vcal dc = $&calv", "alter vbase dc = $&base", "alter vdelta dc = $&delta",
              f"tran 10p {STOP_NS + COMPARE_NS * (compares - 1)}n 0 0.5n",
              "let gdiff = v(xs.gatea) - v(xs.gateb)", "let hdiff = v(xs.holda) - v(xs.holdb)",
              "let ldiff = v(xs.latb) - v(xs.lata)", "let odiff = v(xs.outb) - v(xs.outa)",
              "let vdsa = v(xs.outa) - v(xs.tail)", "let vdsb = v(xs.outb) - v(xs.tail)"]
    for number in range(compares):
        shift = COMPARE_NS * number
        name = tag if compares == 1 else f"{tag}{number + 1}"
        kick = f"when v(KICK)={low:.4f} rise=1 td={B_EDGE_NS + shift}n"
        clock = f"when v(CMPCLK)={low:.4f} rise=1 td={B_EDGE_NS + shift}n"
        lines += [f"meas tran gd find gdiff {kick}", f"meas tran hd find hdiff {kick}",
                  f"meas tran gp find gdiff {clock}", f"meas tran ld find ldiff {clock}",
                  f"meas tran od find odiff {clock}", f"meas tran vda find vdsa {clock}",
                  f"meas tran vdb find vdsb {clock}", f"meas tran fl find v(FLAG) at={FLAG_READ_NS + shift}n",
                  f"echo point {name} $&code $&calv $&base $&delta $&gd $&hd $&gp $&ld $&od $&vda $&vdb $&fl"]
    # the search's vectors live in the const plot, which every transient leaves visible
    lines += ["set keepflag = $&fl", "set keepgate = $&gd", "setplot const", "destroy all",
              "let fl = $keepflag", "let gd = $keepgate"]
    return lines


def search_lines(vdd):
    """The CAL search: four codes by bisection with CAL high and zero input.

    Finds the lowest code that leaves FLAG low, with code 15 taken when no tried code does.
    """
    lines = ["let code = 0", "let step = 8", f"let calv = {vdd}", f"let base = {BASE_UA}", "let delta = 0",
             "let found = 0", "while step > 0.5", "let trial = found + step - 1", "let code = trial"]
    lines += compare_lines("search", vdd)
    lines += [f"if fl > {0.5 * vdd}", "let found = found + step", "end", "let step = step / 2", "end",
              "echo chosen $&found"]
    return lines


def bisection_lines(tag, code, low_ua, high_ua, steps, vdd, base_ua=BASE_UA):
    """Bisection of B's extra current at one code with CAL low; every step echoes its point."""
    lines = [f"let code = {code}", "let calv = 0", f"let base = {base_ua}", f"let low = {low_ua}", f"let high = {high_ua}",
             "let count = 0", f"while count < {steps}", "let delta = (low + high) / 2"]
    lines += compare_lines(tag, vdd)
    lines += [f"if fl > {0.5 * vdd}", "let high = delta", "else", "let low = delta", "end",
              "let count = count + 1", "end"]
    return lines


def control_block(body):
    saves = ["v(VS)", "v(xs.vcm)", "v(RST)", "v(SMPA)", "v(SMPB)", "v(FLAG)", "v(KICK)", "v(CMPCLK)", "v(xs.gatea)", "v(xs.gateb)", "v(xs.holda)", "v(xs.holdb)",
             "v(xs.lata)", "v(xs.latb)", "v(xs.outa)", "v(xs.outb)", "v(xs.tail)"]
    return "\n".join([".control", "set num_threads=1", "save " + " ".join(saves)] + list(body)
                     + [".endc"]) + "\n"


def run(folder, name, header, netlist, body):
    """Runs the chain deck in folder/name with the given control body; returns ngspice's output."""
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    stdcells = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    (folder / "chain_setup.spice").write_text(f"* written by benches/chain.py\n.include {header}\n"
                                              f".include {netlist}\n.include {stdcells}\n")
    # ngspice drops the first line of an included file, so both start with a comment
    (folder / "chain_run.spice").write_text("* written by benches/chain.py\n" + control_block(body))
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    print(f"running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    text = result.stdout + result.stderr
    (folder / "chain.log").write_text(text)
    if result.returncode != 0 or re.search(r"Error|aborted|timestep too small", text):
        raise RuntimeError(f"ngspice failed on the chain deck in {folder}, see chain.log")
    return text


def parse_points(text, expected):
    """Point lines as dicts of FIELDS, in order; a garbled line or a count not expected raises.

    expected maps each tag to the number of points that it must have.
    """
    points = []
    for match in POINT.finditer(text):
        fields = match.group(1).split()
        if len(fields) != len(FIELDS):
            raise RuntimeError(f"point line with {len(fields)} fields: {match.group(0)!r}")
        point = {"tag": fields[0]}
        try:
            point.update({name: float(value) for name, value in zip(FIELDS[1:], fields[1:])})
        except ValueError as error:
            raise RuntimeError(f"garbled point line: {match.group(0)!r}") from error
        points.append(point)
    counts = {tag: sum(1 for point in points if point["tag"] == tag) for tag in expected}
    unknown = {point["tag"] for point in points} - set(expected)
    if counts != dict(expected) or unknown:
        raise RuntimeError(f"points {counts} (unknown tags {sorted(unknown)}), expected {dict(expected)}")
    return points


def chosen_code(text):
    found = re.findall(r"^chosen\s+(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise RuntimeError(f"{len(found)} chosen-code lines, expected one")
    code = float(found[0])
    if code != int(code) or not 0 <= code <= 15:
        raise RuntimeError(f"chosen code {found[0]!r} is not a code")
    return int(code)


def trip(points, vdd):
    """Pair-gate difference (V) at which FLAG trips: the mid-point of the closest clear and
    flagged compares. A search that never crossed, or a flag that falls as the input rises,
    raises."""
    flagged = [point["gd"] for point in points if point["flag"] > 0.5 * vdd]
    clear = [point["gd"] for point in points if point["flag"] <= 0.5 * vdd]
    if not flagged or not clear:
        raise ValueError("the search never crossed the threshold")
    low_flagged, high_clear = min(flagged), max(clear)
    if high_clear > low_flagged:
        raise ValueError(f"flag not monotonic: clear at {high_clear:.4e} above flagged at {low_flagged:.4e}")
    return 0.5 * (low_flagged + high_clear)


def slope(points, x, y):
    """Least-squares slope of y over x across the points; fewer than two distinct x raise."""
    xs = [point[x] for point in points]
    ys = [point[y] for point in points]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((value - mean_x) ** 2 for value in xs)
    if len(xs) < 2 or spread == 0:
        raise ValueError(f"no spread in {x} to fit {y}")
    return sum((a - mean_x) * (b - mean_y) for a, b in zip(xs, ys)) / spread


def value_at(points, x, y, at):
    """y of the least-squares line through the points, at x = at."""
    xs = [point[x] for point in points]
    ys = [point[y] for point in points]
    return sum(ys) / len(ys) + slope(points, x, y) * (at - sum(xs) / len(xs))
