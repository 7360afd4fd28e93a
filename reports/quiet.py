"""Quiet-neighbour report: peak supply and bulk current and the charge drawn outside the
evaluation window, for TEL cells beside kit cells under the same drive."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))

import measure  # noqa: E402
import spice  # noqa: E402

# drive of every cell, as in benches/balance_buf_1.sp
PERIOD = 4e-9
START = 1e-9
RAMP = 50e-12
HIGH = 2e-9
FIRST = 0.3e-9
SECOND = 1.0e-9
REGISTER_DATA = 3e-9
COMPLETE = 0.9
WARM = 2

DATA = "quiet.txt"
LOAD_NETLIST = "sg13g2_buf_1"


# the kit's resistors join nets as a wire does
RESISTORS = {"rsil", "rppd", "rhigh"}


class QuietError(ValueError):
    pass


@dataclass
class Cell:
    name: str
    tel: bool
    inputs: list
    outputs: list
    load: str
    clock: str = ""
    ties: dict = field(default_factory=dict)
    register: bool = False

    @property
    def bulk(self):
        return "VPW" if self.tel else "SUB"

    def pins(self):
        """Data inputs and outputs, each rail of a TEL pair on its own."""
        inputs = [pin for pair in self.inputs for pin in pair] if self.tel else list(self.inputs)
        return inputs + list(self.outputs)


CELLS = {
    "ectel_buf_1": Cell("ectel_buf_1", True, [("A", "A_N")], ["Y", "Y_N"], "ectel_buf_1", clock="CK"),
    "sg13g2_buf_1": Cell("sg13g2_buf_1", False, ["A"], ["X"], "sg13g2_buf_1"),
    "sg13g2_and2_1": Cell("sg13g2_and2_1", False, ["A", "B"], ["X"], "sg13g2_buf_1"),
    "sg13g2_xor2_1": Cell("sg13g2_xor2_1", False, ["A", "B"], ["X"], "sg13g2_buf_1"),
    "sg13g2_dfrbp_1": Cell("sg13g2_dfrbp_1", False, ["D"], ["Q", "Q_N"], "sg13g2_buf_1",
                           clock="CLK", ties={"RESET_B": 1}, register=True),
}


# netlists

@dataclass
class Subckt:
    name: str
    ports: list
    devices: list
    wires: list


def read_subckt(path, name):
    """The subcircuit NAME of an extracted netlist, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise QuietError(f"{path}: the extracted netlist is missing")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    body = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            body = Subckt(name, words[2:], [], [])
            continue
        if body is None:
            continue
        if head == ".ends":
            return body
        nodes = [word for word in words[1:] if "=" not in word]
        if head[0] == "x" and len(nodes) >= 2 and nodes[-1] in RESISTORS:
            body.wires.append((words[0], nodes[0], nodes[1]))
        elif head[0] == "x" and len(nodes) >= 2:
            body.devices.append((words[0], nodes[:-1], nodes[-1]))
        elif head[0] in "rvl" and len(nodes) >= 2:
            body.wires.append((words[0], nodes[0], nodes[1]))
        elif head[0] != "c":
            raise QuietError(f"{path}: cannot read {line.strip()!r}")
    if body is None:
        raise QuietError(f"{path}: no subcircuit {name}")
    raise QuietError(f"{path}: {name} has no .ends")


def joined(subckt):
    """Group finder over the nets that resistors, sources and inductors join."""
    group = {}

    def find(net):
        while group.get(net, net) != net:
            net = group[net]
        return net

    for _, a, b in subckt.wires:
        group[find(a)] = find(b)
    return find


def check_bias(subckt):
    """VPW must be a net of its own apart from VSS, and the bulk of every NMOS."""
    name = subckt.name
    for port in ("VPW", "VSS"):
        if port not in subckt.ports:
            raise QuietError(f"{name}: VPW is not a net of its own: the netlist has no port {port} "
                             f"(ports {' '.join(subckt.ports)})")
    find = joined(subckt)
    if find("VPW") == find("VSS"):
        raise QuietError(f"{name}: VPW is not a net of its own: it is wired to VSS")
    nmos = [(device, nodes) for device, nodes, model in subckt.devices if "nmos" in model]
    if not nmos:
        raise QuietError(f"{name}: the extracted netlist has no NMOS")
    for device, nodes in nmos:
        if len(nodes) != 4 or find(nodes[3]) != find("VPW"):
            raise QuietError(f"{name}: VPW is not a net of its own: the bulk of {device} "
                             f"is on {nodes[-1]}")


def with_substrate(path, name):
    """A kit cell's netlist with its NMOS bulks brought out on a port SUB."""
    subckt = read_subckt(path, name)
    if "SUB" in subckt.ports or "VSS" not in subckt.ports:
        raise QuietError(f"{name}: ports {' '.join(subckt.ports)} are not a kit cell's")
    text, inside = [], False
    for raw in Path(path).read_text().splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] == name
            if inside:
                raw += " SUB"
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "xX" and "sg13_lv_nmos" in words:
            if words[4] != "VSS":
                raise QuietError(f"{name}: the bulk of {words[0]} is on {words[4]}, not VSS")
            words[4] = "SUB"
            raw = " ".join(words)
        text.append(raw)
    return "\n".join(text) + "\n", subckt.ports + ["SUB"]


# drive

def de_bruijn(symbols):
    """A sequence over range(symbols) that holds every ordered pair once, cyclic."""
    sequence, word = [], [0] * 3

    def grow(t, p):
        if t > 2:
            if 2 % p == 0:
                sequence.extend(word[1:p + 1])
        else:
            word[t] = word[t - p]
            grow(t + 1, p)
            for j in range(word[t - p] + 1, symbols):
                word[t] = j
                grow(t + 1, t)

    grow(1, 1)
    return sequence


def values(cell):
    """The input value of each cycle, warm-up cycles first."""
    count = 2 ** len(cell.inputs)
    if cell.tel:
        return [0] * WARM + list(range(count))
    sequence = de_bruijn(count)
    return [sequence[0]] * WARM + sequence[1:] + sequence[:1]


def labels(cell):
    """The label of each measured cycle, by its index in values(cell)."""
    sequence = values(cell)
    width = len(cell.inputs)
    if cell.tel:
        return {index: f"{sequence[index]:0{width}b}" for index in range(WARM, len(sequence))}
    return {index: f"{sequence[index - 1]:0{width}b}>{sequence[index]:0{width}b}"
            for index in range(WARM, len(sequence))}


def stop_time(cell):
    return START + len(values(cell)) * PERIOD + 0.2e-9


def waveforms(cell):
    """(time, level) steps of the clock and every input pin, levels 0 or 1."""
    sequence = values(cell)
    rises = [START + index * PERIOD for index in range(len(sequence))]

    # a closing clock edge, so the last cycle ends as the others do
    closing = rises + [START + len(sequence) * PERIOD]
    steps = {"ck": [step for rise in closing for step in ((rise, 1), (rise + HIGH, 0))]}

    if cell.tel:
        for bit, (true, false) in enumerate(reversed(cell.inputs)):
            steps[true], steps[false] = [], []
            for rise, value in zip(rises, sequence):
                first, second = (true, false) if value >> bit & 1 else (false, true)
                steps[first] += [(rise + FIRST, 1), (rise + HIGH, 0)]
                steps[second] += [(rise + SECOND, 1), (rise + HIGH, 0)]
        return steps

    at = REGISTER_DATA if cell.register else FIRST
    for bit, pin in enumerate(reversed(cell.inputs)):
        steps[pin] = [(0.0, sequence[0] >> bit & 1)]
        steps[pin] += [(rise + at, value >> bit & 1) for rise, value in zip(rises, sequence)]
    return steps


LEVEL = {0: "0", 1: "{vdd}"}


def pwl(steps):
    """A PWL body in {vdd} from level steps, each a ramp of RAMP."""
    level = steps[0][1] if steps and steps[0][0] == 0 else 0
    points = [f"0 {LEVEL[level]}"]
    for time, new in steps:
        if new != level:
            points += [f"{time:.6e} {LEVEL[level]}", f"{time + RAMP:.6e} {LEVEL[new]}"]
            level = new
    return f"pwl({' '.join(points)})"


def deck(cell, ports, load_ports):
    """The cell on its own supply and bulk source, with ideal drivers and its loads."""
    nodes = {"VDD": "vdut", "VSS": "0", cell.bulk: "bulk"}
    if cell.clock:
        nodes[cell.clock] = "ck"
    for pin in cell.pins():
        nodes[pin] = pin.lower()
    for pin in cell.ties:
        nodes[pin] = f"tie_{pin.lower()}"
    missing = [port for port in ports if port not in nodes]
    if missing or len(nodes) != len(ports):
        raise QuietError(f"{cell.name}: ports {' '.join(ports)} do not match the bench's pins")

    bench = f"quiet_{cell.name.split('_', 1)[1]}" if cell.tel else f"quiet {cell.name}"
    lines = [f"{bench}: supply and bulk current of {cell.name} for every input value",
             f"xdut {' '.join(nodes[port] for port in ports)} {cell.name}"]

    # one ectel_buf_1 input pair on each rail pair, one sg13g2_buf_1 on each kit output
    if cell.tel:
        groups = [dict(A=true, A_N=false) for true, false in zip(cell.outputs[::2], cell.outputs[1::2])]
        common = {"CK": "ck", "VDD": "vload", "VSS": "0", "VPW": "loadbulk"}
    else:
        groups = [dict(A=output) for output in cell.outputs]
        common = {"VDD": "vload", "VSS": "0", "SUB": "loadbulk"}
    for number, group in enumerate(groups):
        wired = {**common, **{port: net.lower() for port, net in group.items()}}
        lines.append(f"xload{number} "
                     + " ".join(wired.get(port, f"load{number}_{port.lower()}") for port in load_ports)
                     + f" {cell.load}")

    lines += ["", "vdut vdut 0 {vdd}", "vbulk bulk 0 0", "vload vload 0 {vdd}", "vloadbulk loadbulk 0 0"]
    for pin, level in cell.ties.items():
        lines.append(f"v{pin.lower()} tie_{pin.lower()} 0 {LEVEL[level]}")
    for pin, steps in waveforms(cell).items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {pwl(steps)}")

    probes = " ".join(f"v({output.lower()})" for output in cell.outputs)
    lines += [
        "",
        "* gear: the trapezoidal method rings by tens of nA in cycles where nothing switches",
        ".options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17",
        ".control",
        "set wr_singlescale",
        f"tran 1p {stop_time(cell):.4e} 0 {spice.MAX_STEP:.0e}",
        f"wrdata {DATA} v(ck) {probes} i(vdut) i(vbulk)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# figures

def crossing(time, wave, level, start, end, rising):
    """measure.crossing, or None where the wave does not cross."""
    try:
        return measure.crossing(time, wave, level, start, end, rising)
    except measure.MeasureError:
        return None


def completion(time, wave, vdd, start, end):
    """When the last swing of an output in [start, end] reaches 90% of the supply, or None."""
    last, rising, at = start, None, start
    while True:
        up = crossing(time, wave, vdd / 2, at, end, True)
        down = crossing(time, wave, vdd / 2, at, end, False)
        found = [(moment, sense) for moment, sense in ((up, True), (down, False)) if moment is not None]
        if not found:
            break
        last, rising = min(found)
        at = last + 1e-15
    if rising is None:
        return None
    level = COMPLETE * vdd if rising else (1 - COMPLETE) * vdd
    moment = crossing(time, wave, level, last, end + PERIOD, rising)
    if moment is None:
        raise QuietError(f"an output crossing half the supply at {last * 1e9:.3f} ns "
                         "never completes its swing")
    return moment


def clock_rise(time, clock, vdd, nominal, label):
    moment = crossing(time, clock, vdd / 2, nominal, nominal + 2 * RAMP, True)
    if moment is None:
        raise QuietError(f"cycle {label}: CK does not rise near {nominal * 1e9:.3f} ns")
    return moment


def figures(columns, cell, vdd):
    """The quiet-neighbour figures of one run from its wrdata columns."""
    time = columns["time"]
    supply = [-current for current in columns["i(vdut)"]]
    bulk = columns["i(vbulk)"]
    moved = [abs(current) for current in bulk]
    outputs = [columns[f"v({output.lower()})"] for output in cell.outputs]

    cycles = {}
    for index, label in labels(cell).items():
        start, end = (clock_rise(time, columns["v(ck)"], vdd, START + number * PERIOD, label)
                      for number in (index, index + 1))
        done = [completion(time, wave, vdd, start, start + HIGH) for wave in outputs]
        done = [moment for moment in done if moment is not None]
        cycles[label] = {
            "start": start, "end": end,
            "done": max(done) - start if done else None,
            "q_cycle": measure.integral(time, supply, start, end),
            "q_bulk": measure.integral(time, moved, start, end) / 2,
            "peak_supply": max(c for t, c in zip(time, supply) if start <= t <= end),
            "peak_bulk": max(abs(c) for t, c in zip(time, bulk) if start <= t <= end),
        }

    windows = [cycle["done"] for cycle in cycles.values() if cycle["done"] is not None]
    if not windows:
        raise QuietError("no output swings in any measured cycle")
    window = max(windows)
    for cycle in cycles.values():
        cycle["q_outside"] = measure.integral(time, supply, cycle["start"] + window, cycle["end"])

    q_cycle = [cycle["q_cycle"] for cycle in cycles.values()]
    q_outside = [cycle["q_outside"] for cycle in cycles.values()]
    if max(q_cycle) <= 0:
        raise QuietError(f"no measured cycle drew charge from the supply: {q_cycle}")
    result = {
        "peak_vdd_ua": max(cycle["peak_supply"] for cycle in cycles.values()) * 1e6,
        "peak_bulk_ua": max(cycle["peak_bulk"] for cycle in cycles.values()) * 1e6,
        "q_cycle_fc": max(q_cycle) * 1e15,
        "cycle_spread_pct": 100 * (max(q_cycle) - min(q_cycle)) / max(q_cycle),
        "window_ps": window * 1e12,
        "q_outside_fc": max(q_outside) * 1e15,
        "outside_spread_pct": 100 * (max(q_outside) - min(q_outside)) / max(q_cycle),
        "q_bulk_fc": max(cycle["q_bulk"] for cycle in cycles.values()) * 1e15,
    }
    bad = [name for name, number in result.items() if number != number or abs(number) == float("inf")]
    if bad:
        raise QuietError(f"figures {bad} are not numbers")
    return result


def read_run(path, cell, stop):
    names = ["v(ck)", *[f"v({output.lower()})" for output in cell.outputs], "i(vdut)", "i(vbulk)"]
    try:
        return spice.read_wrdata(path, names, stop)
    except spice.SimulationError as error:
        raise QuietError(str(error)) from None


# runs

def simulate(cell, corner, netlists, folder):
    """One cell at one corner, on its extracted netlist; its figures."""
    path = Path(netlists) / f"{cell.name}.spice"
    load_path = Path(netlists) / f"{cell.load}.spice"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    if cell.tel:
        subckt = read_subckt(path, cell.name)
        check_bias(subckt)
        ports = subckt.ports
        load_ports = ports if cell.load == cell.name else read_subckt(load_path, cell.load).ports
        includes = sorted({path.resolve(), load_path.resolve()})
    else:
        text, ports = with_substrate(path, cell.name)
        (folder / f"{cell.name}.spice").write_text(text)
        includes = [folder.resolve() / f"{cell.name}.spice"]
        if cell.load == cell.name:
            load_ports = ports
        else:
            load_text, load_ports = with_substrate(load_path, cell.load)
            (folder / f"{cell.load}.spice").write_text(load_text)
            includes.append(folder.resolve() / f"{cell.load}.spice")

    body = deck(cell, ports, load_ports)
    title, rest = body.split("\n", 1)
    text = "\n".join([spice.header(corner, title), *[f'.include "{name}"' for name in includes], rest])
    try:
        spice.run(folder, text)
    except spice.SimulationError as error:
        raise QuietError(str(error)) from None
    columns = read_run(folder / DATA, cell, stop_time(cell))
    return figures(columns, cell, spice.CORNERS[corner]["vdd"])


COLUMNS = [
    ("peak_vdd_ua", "peak VDD current (uA)", ".1f"),
    ("peak_bulk_ua", "peak bulk current (uA)", ".2f"),
    ("q_cycle_fc", "cycle charge (fC)", ".2f"),
    ("cycle_spread_pct", "cycle charge spread (%)", ".3f"),
    ("window_ps", "window (ps)", ".0f"),
    ("q_outside_fc", "charge outside window (fC)", ".2f"),
    ("outside_spread_pct", "outside spread (%)", ".4f"),
    ("q_bulk_fc", "bulk charge (fC)", ".3f"),
]


def report(results, command):
    """The report as Markdown, one row per cell and corner."""
    lines = [
        "# Quiet neighbour",
        "",
        f"Written by `{command}` from the netlists of `signoff extract`. Each cell runs on its own "
        "supply and bulk source with ideal 50 ps drivers, CK period 4 ns and high 2 ns. TEL inputs "
        "rise 0.3 ns (first wave) and 1 ns (second wave) after CK and fall with it, every value once "
        "from precharge. Kit inputs change 0.3 ns after CK (the register's D 3 ns after CLK), over "
        "every pair of successive values. Each output drives one input of its own family's buffer. "
        "The window runs from CK rising to the latest 90% point of any output swing of the high phase "
        "over all cycles. Bulk current flows into VPW for a TEL cell and into the substrate (NMOS "
        "bulks) for a kit cell, and the bulk charge is half the integral of its magnitude over a cycle. "
        "Peaks and charges are the largest over cycles, and spreads are the largest less the least "
        "over cycles, as a share of the largest cycle charge.",
        "",
        "| cell | corner | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
        "|---|---|" + "---|" * len(COLUMNS),
    ]
    for (name, corner), result in results.items():
        missing = [key for key, _, _ in COLUMNS if key not in result]
        if missing:
            raise QuietError(f"{name} at {corner}: figures {missing} are missing")
        lines.append(f"| {name} | {corner} | "
                     + " | ".join(format(result[key], form) for key, _, form in COLUMNS) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--netlists", type=Path, default=ROOT / "build/extracted")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/reports/quiet")
    parser.add_argument("-o", "--out", type=Path, default=ROOT / "build/reports/quiet.md")
    parser.add_argument("--deck", metavar="CELL", help="print the signoff deck of a TEL cell")
    parser.add_argument("--post", metavar="CELL",
                        help="print the figures of a signoff run of CELL's deck from SIGNOFF_DIR")
    args = parser.parse_args(argv)

    try:
        if args.deck:
            cell = CELLS[args.deck]
            ports = read_subckt(args.netlists / f"{cell.name}.spice", cell.name).ports
            sys.stdout.write(deck(cell, ports, ports))
            return 0
        if args.post:
            cell = CELLS[args.post]
            folder = Path(os.environ["SIGNOFF_DIR"])
            vdd = float(os.environ["SIGNOFF_VDD"])
            result = figures(read_run(folder / DATA, cell, stop_time(cell)), cell, vdd)
            for name, number in result.items():
                print(f"{name} = {number:.6g}")
            return 0

        unknown = [name for name in args.cells if name not in CELLS]
        if unknown:
            raise QuietError(f"no bench for cells {unknown}")
        jobs = [(CELLS[name], corner) for name in args.cells for corner in args.corners]
        with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
            futures = {(cell.name, corner): pool.submit(simulate, cell, corner, args.netlists,
                                                        args.runs / f"{cell.name}_{corner}")
                       for cell, corner in jobs}
            results = {key: future.result() for key, future in futures.items()}
        command = "python3 reports/quiet.py " + " ".join(argv if argv is not None else sys.argv[1:])
        text = report(results, command.strip())
    except KeyError as missing:
        print(f"quiet: {missing.args[0]} is not known or not set", file=sys.stderr)
        return 1
    except (OSError, ValueError, spice.SimulationError) as error:
        print(f"quiet: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
