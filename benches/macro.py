"""Macro testbench kit

Builds ngspice decks that run the COMET macro cycle by cycle from the pins, runs them,
and reads their measures back. Every bench of the macro goes through here, so stimulus,
supply, loads and parsing are the same everywhere.
"""
import dataclasses
import os
import pathlib
import re
import resource
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"
HIERARCHY = ("column", "array", "comet")
CYCLE_NS = 20.0
FIRST_EDGE_NS = 2.0
INPUT_LEAD_NS = 5.0
# the ring runs from shortly before a window opens (about 1 ns after CLK at ff_cold) until
# well after it closes at ss_cold; the detect bench checks the close against RING_STOP_NS
RING_START_NS = 0.3
RING_STOP_NS = 6.0
# largest time step of a macro transient: with 0.5 and 0.4 ns the smoke deck at sf_hot stalled on
# a too small step at 125 ns, with 0.3 and 0.25 ns it ran through at the same CPU
MAX_STEP_NS = 0.25
ROWS = 16
BITS = 8
# the code that the CAL procedure picks on the nominal netlist at tt (trim bench on the chain
# deck, tt header without mismatch), which the macro benches hold at every corner
NOMINAL_CODE = 8


@dataclasses.dataclass
class Cycle:
    """Pin values for one clock cycle, registered at its rising edge."""
    enable: int = 0
    write: int = 0
    address: int = 0
    data: int = 0
    test: int = 0
    tsel: int = 0
    tcmp: int = 0
    cal: int = 0
    ring: int = 0
    note: str = ""


def edge_ns(index):
    """Rising CLK edge of cycle index, at the macro pin."""
    return FIRST_EDGE_NS + CYCLE_NS * index


def pin_values(cycle):
    values = {"CEN": cycle.enable, "WEN": cycle.write, "TEST": cycle.test,
              "TSEL": cycle.tsel, "TCMP": cycle.tcmp, "CAL": cycle.cal}
    for bit in range(5):
        values[f"A{bit}"] = (cycle.address >> bit) & 1
    for bit in range(BITS):
        values[f"D{bit}"] = (cycle.data >> bit) & 1
    return values


def pwl_points(levels, edge_ps=50):
    """PWL corner list: level of cycle k holds from INPUT_LEAD_NS before its edge."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        start = edge_ns(index) - INPUT_LEAD_NS
        points.append((start, levels[index - 1]))
        points.append((start + edge_ps * 1e-3, levels[index]))
    return points


def ring_points(cycles, edge_ps=50):
    """PWL corner list of the ring enable: on around the sample window of each ring cycle."""
    points = [(0.0, 0)]
    for index, cycle in enumerate(cycles):
        if cycle.ring:
            start, stop = edge_ns(index) + RING_START_NS, edge_ns(index) + RING_STOP_NS
            points += [(start, 0), (start + edge_ps * 1e-3, 1), (stop, 1), (stop + edge_ps * 1e-3, 0)]
    return points


def stimulus(cycles, trim):
    """Pin sources, each through an sg13g2 buffer so that the macro sees real edges."""
    names = list(pin_values(cycles[0]).keys())
    table = {name: [pin_values(cycle)[name] for cycle in cycles] for name in names}
    lines = ["* clock, 50 MHz through a clock buffer",
             f"vclk clksrc 0 pulse(0 {{vdd}} {FIRST_EDGE_NS}n 50p 50p {CYCLE_NS / 2 - 0.05}n {CYCLE_NS}n)",
             "xbclk CLK clksrc VDD 0 sg13g2_buf_4", "", "* pins"]
    for name in names:
        corners = " ".join(f"{time:.3f}n {{vdd*{level}}}" for time, level in pwl_points(table[name]))
        lines.append(f"v{name.lower()} {name.lower()}src 0 pwl({corners})")
        lines.append(f"xb{name.lower()} {name} {name.lower()}src VDD 0 sg13g2_buf_2")
    if any(cycle.ring for cycle in cycles):
        corners = " ".join(f"{time:.3f}n {{vdd*{level}}}" for time, level in ring_points(cycles))
        lines.append(f"vringen ringensrc 0 pwl({corners})")
        lines.append("xbringen RINGEN ringensrc VDD 0 sg13g2_buf_2")
    for bit in range(4):
        lines.append(f"vtrim{bit} trim{bit}src 0 {{vdd*{(trim >> bit) & 1}}}")
        lines.append(f"xbtrim{bit} TRIM{bit} trim{bit}src VDD 0 sg13g2_buf_2")
    return lines


def supply(ripple_phase=None):
    """Package R and L onto on-chip decoupling; the macro, buffers and ring share VDD.

    With a phase in degrees, the source carries a 20 mV peak, 10 MHz ripple.
    """
    source = "{vdd}" if ripple_phase is None else f"sin({{vdd}} 0.02 10meg 0 0 {ripple_phase})"
    return ["* supply: package 2 ohm and 1 nH onto 21.6 pF of MIM decoupling with 4 ohm of plate and via",
            "* resistance, which damps the package resonance near 1 GHz",
            f"vsup vpkg 0 {source}",
            "rpkg vpkg vpkgl 2",
            "* pin capacitance, which also keeps the node between R and L from being stiff at start-up",
            "cpkg vpkgl 0 1p",
            "lpkg vpkgl VDD 1n",
            "resr VDD desr 4",
            "xdecap0 desr 0 cap_cmim w=60u l=60u",
            "xdecap1 desr 0 cap_cmim w=60u l=60u",
            "xdecap2 desr 0 cap_cmim w=60u l=60u",
            "xdecap3 desr 0 cap_cmim w=60u l=60u"]


def ring(stages=31):
    """Enable-gated ring of sg13g2 inverters on the macro's VDD."""
    lines = ["* switching logic on the same supply, enabled by RINGEN",
             "xring0 ring1 RINGEN ring0 VDD 0 sg13g2_nand2_2"]
    for stage in range(1, stages):
        lines.append(f"xring{stage} ring{(stage + 1) % stages} ring{stage} VDD 0 sg13g2_inv_2")
    return lines


def macro_instance(probe=False):
    """The macro and its output loads; with probe, its VDD pin is fed through an ammeter."""
    supply_pin = "vddmacro" if probe else "VDD"
    ports = (["CLK", "CEN", "WEN"] + [f"A{i}" for i in range(5)] + [f"D{b}" for b in range(BITS)]
             + ["TEST", "TSEL", "TCMP", "CAL"] + [f"TRIM{i}" for i in range(4)]
             + [f"DOUT{b}" for b in range(BITS)] + ["FLAG", supply_pin, "0"])
    lines = ["* macro and its output loads", "xdut " + " ".join(ports) + " comet"]
    if probe:
        lines.insert(1, "vmacro VDD vddmacro 0")
    for bit in range(BITS):
        lines.append(f"xload{bit} dload{bit} DOUT{bit} VDD 0 sg13g2_inv_1")
        lines.append(f"cwdout{bit} DOUT{bit} 0 10f")
    lines.append("xloadflag flagload FLAG VDD 0 sg13g2_inv_1")
    return lines


def cell_node(row, column, side="q"):
    return f"xdut.xarray.xcol{column}.xrow{row}.{side}"


def column_of(bit, select):
    return 2 * bit + select


def presets(memory, vdd):
    """.ic lines for the given {(row, column): value} states."""
    lines = []
    for (row, column), value in sorted(memory.items()):
        high, low = (vdd, 0.0) if value else (0.0, vdd)
        lines.append(f".ic v({cell_node(row, column)})={high} v({cell_node(row, column, 'qb')})={low}")
    return lines


# the second stage of the input registers: each flip-flop and the registered input that it
# delays by a cycle (the first stage has one flip-flop a pin, named as pin_values names it)
DELAYED = {"TESTP": "TEST", "LP0": "A2", "LP1": "A3", "LP2": "A4", "LP3": "A0"}


def register_presets(cycle, vdd):
    """.ic lines that leave every input register holding what cycle registers, and the second
    stage the same, as though that cycle had run before; and FLAG low.

    The operating point is found with the clock low, when each flip-flop's slave latch only
    holds, so without these it can sit at its metastable point (seen at fs_hot) and leave the
    sensor unbiased until the first edge.
    """
    held = pin_values(cycle)
    held.update({name: held[source] for name, source in DELAYED.items()})
    # the slave node s drives Q through an inverter
    lines = [f".ic v(xdut.xinreg.x{name.lower()}.s)={vdd * (1 - value)}" for name, value in held.items()]
    return lines + [f".ic v(xdut.xsensor.flagq)=0 v(xdut.xsensor.flagqb)={vdd}"]


def word_to_cells(address, word):
    """Cells that one word occupies: row ADDR[4:1], column 2b + ADDR[0]."""
    row, select = address >> 1, address & 1
    return {(row, column_of(bit, select)): (word >> bit) & 1 for bit in range(BITS)}


def hierarchy_includes(replaced=None):
    """Include lines for the hierarchy, with any replaced file taken from its new path."""
    replaced = replaced or {}
    return [f".include {replaced.get(name, CELLS / f'{name}.spice')}" for name in HIERARCHY]


def faulty_hierarchy(folder, case, row, column):
    """Copies column and array so that one cell is the case's bitcell_open.

    Returns the replacement for the array file; the copy includes the faulty column and
    the case cell itself.
    """
    folder = pathlib.Path(folder)
    text = (CELLS / "column.spice").read_text()
    pattern = re.compile(rf"^(xrow{row} .*) bitcell$", re.M)
    if not pattern.search(text):
        raise RuntimeError(f"row {row} not found in column.spice")
    faulty = pattern.sub(r"\1 bitcell_open", text)
    faulty = faulty.replace(".subckt column ", ".subckt column_open ").replace(".ends column", ".ends column_open")
    (folder / "column_open.spice").write_text(faulty + f".include {CASES / 'opens' / case}\n")
    array = (CELLS / "array.spice").read_text()
    pattern = re.compile(rf"^(xcol{column} .*) column$", re.M)
    if not pattern.search(array):
        raise RuntimeError(f"column {column} not found in array.spice")
    path = folder / "array_open.spice"
    path.write_text(pattern.sub(r"\1 column_open", array) + f".include {folder / 'column_open.spice'}\n")
    return {"array": path}


def deck(title, cycles, trim=NOMINAL_CODE, memory=None, measures=(), saves=(), extra=(), replaced=None,
         with_ring=False, step_ns=MAX_STEP_NS, stop_ns=None, after=(), ripple_phase=None, probe=False, netlist=None):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    stop = stop_ns if stop_ns is not None else edge_ns(len(cycles))
    lines = [title, f".include {header}", f".include {netlist}",
             f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    lines += hierarchy_includes(replaced=replaced)
    lines += [""] + supply(ripple_phase) + [""] + stimulus(cycles, trim) + [""] + macro_instance(probe)
    if with_ring:
        lines += [""] + ring()
    # start from the operating point with the supply, the cells, the output latches and the
    # input registers held at their given states, so that the sensor's stored levels start
    # settled. Preset levels started with uic left the latch inputs 14 mV off a settled
    # compare's at sf_hot; with the supply left to the operating point the droop deck at tt
    # took over three times the CPU (design notes).
    lines += ["", ".ic v(VDD)={vdd} v(vpkg)={vdd} v(vpkgl)={vdd} v(desr)={vdd}"]
    lines += presets(memory or {}, vdd) + register_presets(cycles[0], vdd)
    lines += [""] + list(extra) + [""] + list(measures)
    lines += ["", ".control", "set num_threads=1", "save " + " ".join(saves or ["v(FLAG)"]),
              f"tran 10p {stop:.3f}n 0 {step_ns}n"] + list(after) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


ACCESS = re.compile(r"^a\d+_\d+$")
MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.I)


def parse_measures(text, expected, optional=()):
    """Values of the expected measures; a missing, failed or garbled one raises.

    A measure named in optional may fail or be missing (an output edge that never came); it
    is then left out of the result, and the caller counts it.
    """
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1).lower() in expected:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise RuntimeError(f"garbled measure line: {line!r}") from error
    failed = [name for name in expected if re.search(rf"\b{name}\b.*(failed|out of interval)", text, re.I)]
    for name in failed:
        found.pop(name, None)
    failed = [name for name in failed if name not in optional]
    missing = [name for name in expected if name not in found and name not in optional]
    if failed or missing:
        raise RuntimeError(f"measures failed {failed} or missing {missing}")
    return found


def child_cpu_seconds():
    """User and system CPU seconds of all finished child processes so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, name, text, expected, optional=()):
    """Runs one deck in folder and returns its measures and CPU seconds."""
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    env = dict(os.environ, PDK="ihp-sg13g2")
    print(f"running {path.name}", flush=True)
    before = child_cpu_seconds()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"simulation\(s\) aborted|Error on line|timestep too small",
                                           result.stdout + result.stderr, re.I):
        raise RuntimeError(f"ngspice failed on {path}, see {name}.log")
    return (parse_measures(result.stdout + result.stderr, [name.lower() for name in expected],
                           [name.lower() for name in optional]),
            child_cpu_seconds() - before)


def sample_at(name, node, time_ns):
    return f".meas tran {name} find v({node}) at={time_ns:.3f}n"


def crossing(name, node, after_ns, vdd, edge="cross"):
    return f".meas tran {name} when v({node})={vdd / 2:.4f} td={after_ns:.3f}n {edge}=1"


def logic_level(value, vdd):
    """1 or 0 for a settled node, None where it sits between 20 % and 80 % of VDD."""
    if value >= 0.8 * vdd:
        return 1
    if value <= 0.2 * vdd:
        return 0
    return None


def work_folder():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


@dataclasses.dataclass
class Program:
    """A cycle list with what each cycle must show."""
    cycles: list
    memory: dict
    reads: dict = dataclasses.field(default_factory=dict)
    flags: dict = dataclasses.field(default_factory=dict)
    quiet: dict = dataclasses.field(default_factory=dict)
    steady: list = dataclasses.field(default_factory=list)
    dout_start: int = 0
    settle_ns: float = 19.0


def measures_for(program, vdd):
    """.meas lines and their names for every check of the program."""
    lines, names = [], []

    def add(name, line):
        lines.append(line)
        names.append(name)

    previous = program.dout_start
    for index, word in sorted(program.reads.items()):
        edge = edge_ns(index)
        add(f"c{index}", crossing(f"c{index}", "CLK", edge - 1.0, vdd, "rise"))
        for bit in range(BITS):
            add(f"r{index}_{bit}", sample_at(f"r{index}_{bit}", f"DOUT{bit}", edge + program.settle_ns))
            if (word ^ previous) >> bit & 1:
                add(f"a{index}_{bit}", crossing(f"a{index}_{bit}", f"DOUT{bit}", edge, vdd))
        previous = word
    for index in sorted(program.flags):
        add(f"f{index}", sample_at(f"f{index}", "FLAG", edge_ns(index) + program.settle_ns))
    for index in sorted(program.steady):
        # FLAG must hold whatever it held, from after this edge to the next one
        window = f"from={edge_ns(index) + 1.0:.3f}n to={edge_ns(index) + CYCLE_NS:.3f}n"
        add(f"s{index}_hi", f".meas tran s{index}_hi max v(FLAG) {window}")
        add(f"s{index}_lo", f".meas tran s{index}_lo min v(FLAG) {window}")
    for index, nodes in sorted(program.quiet.items()):
        # start after the previous cycle's compare clock has fallen with this edge
        for number, node in enumerate(nodes):
            name = f"q{index}_{number}"
            add(name, f".meas tran {name} max v({node}) from={edge_ns(index) + 1.0:.3f}n "
                      f"to={edge_ns(index) + CYCLE_NS:.3f}n")
    return lines, names


def evaluate(values, program, vdd):
    """Bit errors, worst access time, flag levels and guard result from measured values."""
    errors, access, failures = 0, [], []
    previous = program.dout_start
    for index, word in sorted(program.reads.items()):
        edge = edge_ns(index)
        clock = values[f"c{index}"]
        for bit in range(BITS):
            expected = word >> bit & 1
            level = logic_level(values[f"r{index}_{bit}"], vdd)
            if level != expected:
                errors += 1
                failures.append(f"cycle {index} bit {bit}: read {values[f'r{index}_{bit}']:.3f} V, wrote {expected}")
            name = f"a{index}_{bit}"
            if name in values:
                delay_ns = (values[name] - clock) * 1e9
                if not 0 < delay_ns < CYCLE_NS - (clock * 1e9 - edge):
                    delay_ns = float("inf")
                access.append(delay_ns)
            elif (word ^ previous) >> bit & 1:
                access.append(float("inf"))
        previous = word
    flags = {}
    for index, expected in sorted(program.flags.items()):
        flags[index] = logic_level(values[f"f{index}"], vdd)
        if flags[index] != expected:
            failures.append(f"cycle {index}: FLAG {values[f'f{index}']:.3f} V, expected {expected}")
    steady_ok = True
    for index in sorted(program.steady):
        swing = values[f"s{index}_hi"] - values[f"s{index}_lo"]
        if swing > 0.2 * vdd:
            steady_ok = False
            failures.append(f"cycle {index}: FLAG moved by {swing:.3f} V")
    quiet_ok = True
    for index, nodes in sorted(program.quiet.items()):
        for number, node in enumerate(nodes):
            if values[f"q{index}_{number}"] > 0.2 * vdd:
                quiet_ok = False
                failures.append(f"cycle {index}: {node} rose to {values[f'q{index}_{number}']:.3f} V")
    return {"errors": errors, "access_ns": max(access) if access else float("nan"),
            "flags": flags, "quiet_ok": quiet_ok, "steady_ok": steady_ok, "failures": failures}


def dout_presets(word, vdd):
    """Output latches start holding word, as after an earlier read."""
    lines = []
    for bit in range(BITS):
        value = word >> bit & 1
        lines.append(f".ic v(xdut.xdo{bit}.qb)={vdd * value} v(xdut.xdo{bit}.q)={vdd * (1 - value)}")
    return lines


def run_program(folder, name, program, trim=NOMINAL_CODE, replaced=None, with_ring=False, extra=(), more=((), ()), saves=(),
                after=(), ripple_phase=None, probe=False, netlist=None):
    """Simulates a program on the macro and returns its evaluation and raw values.

    A netlist path replaces signoff's netlist of the leaf cells, for a bench that patches a copy.
    """
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    lines, names = measures_for(program, vdd)
    lines += list(more[0])
    names += list(more[1])
    saves = ["v(CLK)", "v(FLAG)"] + [f"v(DOUT{bit})" for bit in range(BITS)] + list(saves)
    for nodes in program.quiet.values():
        saves += [f"v({node})" for node in nodes]
    text = deck(f"{name} on the COMET macro", program.cycles, trim=trim, memory=program.memory,
                measures=lines, saves=sorted(set(saves)), extra=list(extra) + dout_presets(program.dout_start, vdd),
                replaced=replaced, with_ring=with_ring, after=after, ripple_phase=ripple_phase, probe=probe,
                netlist=netlist)
    # an output edge that never comes is a read error, counted by evaluate, not a bench failure
    values, cpu = simulate(folder, name, text, names, optional=[name for name in names if ACCESS.match(name)])
    result = evaluate(values, program, vdd)
    result["cpu_s"] = cpu
    return result, values


def read_wrdata(path, columns=2):
    """Columns of an ngspice wrdata file as lists of floats; a short or garbled file raises."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise RuntimeError(f"{path}:{number}: not a number row: {line!r}") from error
        if len(values) < columns:
            raise RuntimeError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 2:
        raise RuntimeError(f"{path}: no waveform")
    return [list(column) for column in zip(*rows)]


def held_difference_measures(compares, instance="xdut"):
    """Measures for held_difference, net_difference and window_move at each compare.

    The held nodes are read as KICK starts to rise, when both sample switches are off and the
    threshold kick has not landed yet, and the gates and latch inputs as the compare clock starts
    to rise. Hold A is also read as its switch starts to open in the cycle before the compare.
    """
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    sensor = f"{instance}.xsensor"
    lines, names = [], []
    for index in compares:
        held = ((f"gate{index}a", f"{sensor}.gatea"), (f"gate{index}b", f"{sensor}.gateb"),
                (f"hold{index}a", f"{sensor}.holda"), (f"hold{index}b", f"{sensor}.holdb"))
        for name, node in held:
            lines.append(f".meas tran {name} find v({node}) "
                         f"when v({instance}.kick)={0.1 * vdd:.4f} rise=1 td={edge_ns(index):.3f}n")
            names.append(name)
        lines.append(f".meas tran open{index}a find v({sensor}.holda) "
                     f"when v({instance}.smpa)={0.1 * vdd:.4f} rise=1 td={edge_ns(index - 1):.3f}n")
        names.append(f"open{index}a")
        for side in "ab":
            for name, node in ((f"net{index}{side}", f"gate{side}"), (f"lat{index}{side}", f"lat{side}")):
                lines.append(f".meas tran {name} find v({sensor}.{node}) "
                             f"when v({instance}.cmpclk)={0.1 * vdd:.4f} rise=1 td={edge_ns(index):.3f}n")
                names.append(name)
    return lines, names


def held_difference(values, index):
    """Held drop of B less held drop of A at the pair gates, in volts; positive leans toward a flag."""
    return values[f"gate{index}a"] - values[f"gate{index}b"]


def net_difference(values, index):
    """Pair-gate difference as the compare clock rises, the threshold kick included, in volts.

    Positive means the input stands beyond the threshold and the compare should flag.
    """
    return values[f"net{index}a"] - values[f"net{index}b"]


def latch_difference(values, index):
    """Latch input B less latch input A as the compare clock rises, in volts: what the latch
    decides on, the threshold and every stored offset included. Positive flags."""
    return values[f"lat{index}b"] - values[f"lat{index}a"]


def window_move(values, index):
    """How far hold A moved through its window, from just before its switch opened (after the
    reset let go) to the compare's KICK, in volts; positive for a drop."""
    return values[f"open{index}a"] - values[f"hold{index}a"]


HOLD_SAVES = ["v(xdut.xsensor.holda)", "v(xdut.xsensor.holdb)", "v(xdut.xsensor.gatea)", "v(xdut.xsensor.gateb)",
              "v(xdut.xsensor.lata)", "v(xdut.xsensor.latb)", "v(xdut.kick)", "v(xdut.cmpclk)", "v(xdut.smpa)",
              "v(VDD)"]
