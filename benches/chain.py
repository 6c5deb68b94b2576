"""Sensor chain deck runner

Runs benches/chain.spice, the sensor with ctrl and the sensed line's real cells, with a control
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
OPEN_CASE = ROOT / "tests" / "cases" / "opens" / "g3_pullup_drain_q.spice"
# the B write's rising edge, the compare at its falling edge and the read of FLAG after it; the
# transient runs on until the compare clock has fallen at ss_cold
B_EDGE_NS = 22.0
FLAG_READ_NS = 33.5
STOP_NS = 34.6
# a second compare follows the first by two cycles, its word registered 0.25 ns after its A edge
COMPARE_NS = 40.0
WORD_NS = 2.25
# every cell starts at 0; the open compare flips bit 1's pair (row 0 carries the open), and the
# fault-free compare then flips bit 3's pair, rewriting bit 1's cells with the 1 they hold
OPEN_WORD = 0x02
CLEAN_WORD = 0x0A
BITS = 8
# the latch inputs, as the sensor names them
LATCH = ("xs.lata", "xs.latb")
FIELDS = ("tag", "code", "cal", "word", "delta", "gd", "hd", "gp", "ld", "od", "vda", "vdb", "flag", "resolve", "clock")
POINT = re.compile(r"^point\s+(.*)$", re.M)
STALL = re.compile(r"^doAnalyses: TRAN:\s+Timestep too small.*\n\s*\ntran simulation\(s\) aborted\n", re.M)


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


def word_lines(words, vdd):
    """nutmeg lines that set each data bit's PWL to the words of a transient's compares."""
    lines = []
    for bit in range(BITS):
        levels = [vdd * ((word >> bit) & 1) for word in words]
        points = [f"0 {levels[0]}"]
        for number in range(1, len(words)):
            edge = WORD_NS + COMPARE_NS * number
            points.append(f"{edge:.2f}n {levels[number - 1]} {edge + 0.05:.2f}n {levels[number]}")
        lines.append(f"alter @vd{bit}[pwl] = [ {' '.join(points)} ]")
    return lines


def compare_lines(tags, words, vdd):
    """nutmeg lines for one transient of compares at the vectors code, calv and delta (uA).

    Compare k writes words[k] in both its writes and echoes a point tagged tags[k]. The held
    figures are read at the pair gates and hold nodes as KICK starts to rise, when both sample
    switches are off and the kick has not landed; the latch inputs, preamp outputs and the
    gates again as the compare clock starts to rise. The latch's resolution time runs from the
    compare clock's rise to its two outputs standing half VDD apart, beside the clock's high
    time; -1 where they never do, which an input near the trip can leave. Each compare leaves
    its flag, gate difference and latch input difference in fl_TAG, gd_TAG and ld_TAG; the last
    one also in fl, gd and ld.
    """
    low = 0.1 * vdd
    compares = len(tags)
    stop = STOP_NS + COMPARE_NS * (compares - 1)
    lines = set_code_lines(vdd) + word_lines(words, vdd)
    lines += ["alter vcal dc = $&calv", "let amp = delta * 1e-6",
              f"alter @idelta[pulse] = [ 0 $&amp {B_EDGE_NS + 0.2}n 50p 50p 4.3n 1u ]",
              f"tran 10p {stop}n 0 0.5n",
              # rerun once with 1 nA more on the line where the time step stalled
              f"if time[length(time) - 1] < {stop - 0.1}e-9", f"echo retry {tags[0]}",
              "let amp = amp + 1e-9", f"alter @idelta[pulse] = [ 0 $&amp {B_EDGE_NS + 0.2}n 50p 50p 4.3n 1u ]",
              f"tran 10p {stop}n 0 0.5n", "end",
              "let gdiff = v(xs.gatea) - v(xs.gateb)", "let hdiff = v(xs.holda) - v(xs.holdb)",
              f"let ldiff = v({LATCH[1]}) - v({LATCH[0]})", "let odiff = v(xs.outb) - v(xs.outa)",
              "let vdsa = v(xs.outa) - v(xs.tail)", "let vdsb = v(xs.outb) - v(xs.tail)",
              "let split = abs(v(xs.saop) - v(xs.saon))"]
    for number, tag in enumerate(tags):
        shift = COMPARE_NS * number
        kick = f"when v(KICK)={low:.4f} rise=1 td={B_EDGE_NS + shift}n"
        clock = f"when v(CMPCLK)={low:.4f} rise=1 td={B_EDGE_NS + shift}n"
        lines += [f"meas tran gd find gdiff {kick}", f"meas tran hd find hdiff {kick}",
                  f"meas tran gp find gdiff {clock}", f"meas tran ld find ldiff {clock}",
                  f"meas tran od find odiff {clock}", f"meas tran vda find vdsa {clock}",
                  f"meas tran vdb find vdsb {clock}", f"meas tran fl find v(FLAG) at={FLAG_READ_NS + shift}n",
                  "let rs = -1",
                  f"meas tran rs trig v(CMPCLK) val={low:.4f} rise=1 td={B_EDGE_NS + shift}n "
                  f"targ split val={0.5 * vdd:.4f} rise=1 td={B_EDGE_NS + shift}n",
                  f"meas tran ck trig v(CMPCLK) val={0.5 * vdd:.4f} rise=1 td={B_EDGE_NS + shift}n "
                  f"targ v(CMPCLK) val={0.5 * vdd:.4f} fall=1 td={B_EDGE_NS + shift}n",
                  f"echo point {tag} $&code $&calv {words[number]} $&delta $&gd $&hd $&gp $&ld $&od $&vda $&vdb $&fl $&rs $&ck",
                  f"set keepflag{number} = $&fl", f"set keepgate{number} = $&gd", f"set keeplatch{number} = $&ld"]
    # the search's vectors live in the const plot, which every transient leaves visible
    lines += ["setplot const", "destroy all"]
    for number, tag in enumerate(tags):
        lines += [f"let fl_{tag} = $keepflag{number}", f"let gd_{tag} = $keepgate{number}",
                  f"let ld_{tag} = $keeplatch{number}"]
    lines += [f"let fl = $keepflag{compares - 1}", f"let gd = $keepgate{compares - 1}",
              f"let ld = $keeplatch{compares - 1}"]
    return lines


def search_lines(vdd):
    """The CAL search: four codes by bisection with CAL high and writes that flip no cell.

    Finds the lowest code that leaves FLAG low, with code 15 taken when no tried code does,
    and keeps the mean gate difference of its compares, the zero-input level, in zgd.
    """
    lines = ["let code = 0", "let step = 8", f"let calv = {vdd}", "let delta = 0", "let zsum = 0",
             "let found = 0", "while step > 0.5", "let trial = found + step - 1", "let code = trial"]
    lines += compare_lines(["search"], [0], vdd)
    lines += [f"if fl > {0.5 * vdd}", "let found = found + step", "end", "let step = step / 2",
              "let zsum = zsum + gd", "end", "let zgd = zsum / 4", "echo chosen $&found"]
    return lines


def bracket_lines(tags, vdd):
    """Start the threshold's bracket at the held code from compares already run: lo is the
    highest gate difference that stayed clear, hi the lowest that flagged (1 V and -1 V while
    none has)."""
    lines = ["let lo = -1", "let hi = 1"]
    for tag in tags:
        lines += [f"if fl_{tag} > {0.5 * vdd}", f"if gd_{tag} < hi", f"let hi = gd_{tag}", "end",
                  "else", f"if gd_{tag} > lo", f"let lo = gd_{tag}", "end", "end"]
    return lines


def bisection_lines(tag, steps, vdd, reach=0.003, volts_per_ua=0.0023, gain=25.0, lean=0.0005):
    """Bisection of the threshold at the vector code with CAL low and no cell flipped, by the
    current drawn from the line in the B write, from the zero-input compare (zgd, zld).

    The first step aims where the latch inputs' difference would cross zero on the line from
    the zero-input compare, lean beyond it so that it most likely flags; later steps aim at the
    middle of the bracket [lo, hi], or reach beyond its known end while the other is missing.
    The gate difference is aimed through the volts per uA seen so far, and the latch gain is
    taken from the compares run.
    """
    lines = ["let calv = 0", f"let kk = {volts_per_ua}", f"let gg = {gain}", "let count = 0",
             f"while count < {steps}", "let target = (lo + hi) / 2", "if hi > 0.5", f"let target = lo + {reach}",
             "end", "if lo < -0.5", f"let target = hi - {reach}", "end", "if count < 0.5",
             f"let target = zgd - zld / gg + {lean}", "end", "let delta = (target - zgd) / kk"]
    lines += compare_lines([tag], [0], vdd)
    lines += [f"if fl > {0.5 * vdd}", "if gd < hi", "let hi = gd", "end", "else", "if gd > lo",
              "let lo = gd", "end", "end", "if abs(delta) > 0.3", "let kk = (gd - zgd) / delta", "end",
              "if abs(gd - zgd) > 0.0003", "let gg = (ld - zld) / (gd - zgd)", "end",
              "let count = count + 1", "end"]
    return lines


def control_block(body, save=True):
    saves = ["v(FLAG)", "v(KICK)", "v(CMPCLK)", "v(xs.saop)", "v(xs.saon)", "v(xs.gatea)", "v(xs.gateb)", "v(xs.holda)", "v(xs.holdb)",
             f"v({LATCH[0]})", f"v({LATCH[1]})", "v(xs.outa)", "v(xs.outb)", "v(xs.tail)"]
    head = [".control", "set num_threads=1"] + (["save " + " ".join(saves)] if save else [])
    return "\n".join(head + list(body) + [".endc"]) + "\n"


def failed(text, returncode):
    """Whether an ngspice run failed: a non-zero exit, an error, an abort or a stalled step.

    The latch's resolution measure may fail on a compare near the trip, which then reads -1, so
    that error is allowed; so is a transient that stalled once and was rerun (a 'retry' line).
    """
    checked = re.sub(r"^Error: measure\s+rs\s+trig\(TARG\) : out of interval\n", "", text, flags=re.M)
    if len(STALL.findall(checked)) > len(re.findall(r"^retry \S+$", checked, re.M)):
        return True
    checked = STALL.sub("", checked)
    return returncode != 0 or bool(re.search(r"Error|aborted|timestep too small", checked, re.I))


def run(folder, name, header, netlist, body, save=True):
    """Runs the chain deck in folder/name with the given control body; returns ngspice's output."""
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    stdcells = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    (folder / "chain_setup.spice").write_text(f"* written by benches/chain.py\n.include {header}\n"
                                              f".include {netlist}\n.include {stdcells}\n"
                                              f".include {OPEN_CASE}\n.param ropen=500k\n")
    # ngspice drops the first line of an included file, so both start with a comment
    (folder / "chain_run.spice").write_text("* written by benches/chain.py\n" + control_block(body, save))
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    print(f"running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    text = result.stdout + result.stderr
    (folder / "chain.log").write_text(text)
    if failed(text, result.returncode):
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


def bracket_ends(points, vdd):
    """Highest clear and lowest flagged pair-gate difference (V); a set without both outcomes
    raises."""
    flagged = [point["gd"] for point in points if point["flag"] > 0.5 * vdd]
    clear = [point["gd"] for point in points if point["flag"] <= 0.5 * vdd]
    if not flagged or not clear:
        raise ValueError("the search never crossed the threshold")
    return max(clear), min(flagged)


def trip(points, vdd):
    """Pair-gate difference (V) at which FLAG trips: the mid-point of the closest clear and
    flagged compares. A search that never crossed, or a flag that falls as the input rises,
    raises."""
    high_clear, low_flagged = bracket_ends(points, vdd)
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


def level(flag, vdd):
    """FLAG read as 1 or 0, or None for a level between 10 % and 90 % of VDD."""
    if flag >= 0.9 * vdd:
        return 1
    if flag <= 0.1 * vdd:
        return 0
    return None


# every drawn instance value: MOS geometry and threshold and mobility draws, the poly
# resistors' sheet and width draws, the MIM area scale
DRAW_SHOW = ["set width=4000", "show n : w l delvto factuo nsmm_rsh nsmm_w nsmm_l", "show c : scale", "quit"]
DRAW_ROW = re.compile(r"^\s*(device|w|l|delvto|factuo|nsmm_rsh|nsmm_w|nsmm_l|scale)\s+(.*)$")


def drawn_values(text):
    """The rows of a parse-only run's device tables: (name, values), in the order printed."""
    rows = [(match.group(1), match.group(2).split()) for match in map(DRAW_ROW.match, text.splitlines()) if match]
    values = sum(len(items) for name, items in rows if name != "device")
    if not any(name == "device" for name, _ in rows) or values == 0:
        raise RuntimeError("no drawn instance values in the parse-only run")
    return rows


def draw_differences(first, second):
    """Rows that differ between two draws' tables, as (index, name); a different count of rows
    is a difference too."""
    if len(first) != len(second):
        return [(min(len(first), len(second)), "row count")]
    return [(index, a[0]) for index, (a, b) in enumerate(zip(first, second)) if a != b]


def draw(folder, name, header, netlist):
    """Drawn instance values of the chain deck under header, from a run that only parses."""
    return drawn_values(run(folder, name, header, netlist, DRAW_SHOW, save=False))
