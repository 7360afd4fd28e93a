"""Levels of every TEL logic cell at its DC fight point, CK low and every data rail high,
from the netlists of `signoff extract`; every output must lie below 10 % of VDD."""

import argparse
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))

import spice  # noqa: E402
from tel import subckt_ports  # noqa: E402

CORNERS = ("tt", "ss", *spice.FIGHT_CORNERS)
LIMIT = 0.10

LABELS = {
    "tt": "tt, 1.20 V, 25 C",
    "ss": "ss, 1.08 V, 125 C",
    "fs_tt": "fs, 1.20 V, 25 C",
    "fs_ss": "fs, 1.08 V, 125 C",
}


class FightError(ValueError):
    pass


def logic_cells(path=ROOT / "char/cells.toml"):
    """Entries of char/cells.toml of the cells with input pairs."""
    table = tomllib.loads(Path(path).read_text())
    return {name: entry for name, entry in table.items() if entry.get("pairs")}


def devices(netlist, name):
    """(drain, gate, source, bulk) of every transistor in the cell's subcircuit."""
    found, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "XxMm" and len(words) > 5 and "mos" in words[5]:
            found.append(tuple(words[1:5]))
    if not found:
        raise FightError(f"{netlist}: no transistor in subcircuit {name}")
    return found


def drivers(netlist, name, outputs):
    """The nodes that drive each output: gates of the devices whose channel ends on it."""
    table = devices(netlist, name)
    found = {}
    for output in outputs:
        gates = sorted({gate for drain, gate, source, _ in table if output in (drain, source)})
        if not gates:
            raise FightError(f"{netlist}: no device drives {output}")
        found[output] = gates
    return found


def probe(node, ports):
    """ngspice's name of a port or of a node inside the instance xdut."""
    return node.lower() if node in ports else f"xdut.{node.lower()}"


def deck(name, netlist, corner, rails, clock, nodes):
    ports = subckt_ports(netlist, name)
    lines = [spice.header(corner, f"fight {name} at {corner}: CK low, every data rail high"),
             f'.include "{netlist}"',
             f"xdut {' '.join(port.lower() for port in ports)} {name}",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vvpw vpw 0 0", f"v{clock.lower()} {clock.lower()} 0 0"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 {{vdd}}" for pin in rails]
    lines += [".control", "op"]
    lines += [f"print v({probe(node, ports)})" for node in nodes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def levels(log, nodes, ports):
    """Each probed node's level, read from the run's print lines."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*v\(([^)]+)\)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise FightError(f"cannot read the level in {line.strip()!r}") from None
    missing = [node for node in nodes if probe(node, ports) not in found]
    if missing:
        raise FightError(f"no level of {', '.join(missing)} in the run")
    return {node: found[probe(node, ports)] for node in nodes}


def rows(name, corner, driven, found):
    """One row for each output, with its driving nodes' levels and its margin."""
    vdd = spice.condition(corner)["vdd"]
    table = []
    for output, gates in driven.items():
        level = found[output]
        if not -0.05 * vdd < level < 1.05 * vdd:
            raise FightError(f"{name} at {corner}: {output} at {level:.4g} V lies outside the supply")
        table.append({"cell": name, "corner": corner, "vdd": vdd, "output": output, "level": level,
                      "nodes": {gate: found[gate] for gate in gates},
                      "margin": LIMIT * vdd - level})
    return table


def failures(table):
    """Rows whose output does not lie below the limit."""
    return [row for row in table if not row["level"] < LIMIT * row["vdd"]]


def worst(table):
    """The row of least margin."""
    if not table:
        raise FightError("no levels to judge")
    return min(table, key=lambda row: row["margin"])


def simulate(name, corner, netlists, folder, cells=None):
    entry = (cells or logic_cells())[name]
    rails = [pin for pair in entry["pairs"] for pin in pair]
    outputs, clock = list(entry["outputs"]), entry["clock"]
    netlist = (Path(netlists) / f"{name}.spice").resolve()
    if not netlist.is_file():
        raise FightError(f"{netlist} not found: run signoff extract first")
    driven = drivers(netlist, name, outputs)
    nodes = sorted(set(outputs) | {gate for gates in driven.values() for gate in gates})
    log = spice.run(folder, deck(name, netlist, corner, rails, clock, nodes))
    return rows(name, corner, driven, levels(log, nodes, subckt_ports(netlist, name)))


def report(table, command):
    lines = [
        "# Fight point",
        "",
        f"Written by `{command}` from the netlists of `signoff extract`, one ngspice operating "
        "point for each cell and corner, with CK low and every data rail of the cell at VDD. The "
        "fs corner is the kit's fast NMOS and slow PMOS, at the supply and temperature of tt and "
        f"of ss. Every output must lie below {LIMIT:.0%} of VDD, and the margin is that limit "
        "less the output's level.",
        "",
        "| cell | corner | output | driving node (V) | output (mV) | margin (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for row in table:
        nodes = ", ".join(f"{node} {level:.3f}" for node, level in row["nodes"].items())
        lines.append(f"| {row['cell']} | {LABELS.get(row['corner'], row['corner'])} | {row['output']} "
                     f"| {nodes} | {row['level'] * 1e3:.1f} | {row['margin'] * 1e3:.1f} |")
    lines += ["", "| cell | least margin (mV) | output | corner |", "|---|---|---|---|"]
    for name in dict.fromkeys(row["cell"] for row in table):
        least = worst([row for row in table if row["cell"] == name])
        lines.append(f"| {name} | {least['margin'] * 1e3:.1f} | {least['output']} "
                     f"| {LABELS.get(least['corner'], least['corner'])} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", nargs="+", default=list(logic_cells()))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--netlists", type=Path, default=ROOT / "build/extracted")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/reports/fight")
    parser.add_argument("-o", "--out", type=Path, default=ROOT / "build/reports/fight.md")
    args = parser.parse_args(argv)

    jobs = [(name, corner) for name in args.cells for corner in args.corners]
    try:
        unknown = [name for name in args.cells if name not in logic_cells()]
        if unknown:
            raise FightError(f"no logic cell {', '.join(unknown)} in char/cells.toml")
        with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
            results = list(pool.map(
                lambda job: simulate(*job, args.netlists, args.runs / f"{job[0]}_{job[1]}"), jobs))
    except (FightError, spice.SimulationError, OSError, ValueError) as error:
        print(f"fight: {error}", file=sys.stderr)
        return 1
    table = [row for result in results for row in result]
    command = "python3 reports/fight.py " + " ".join(argv if argv is not None else sys.argv[1:])
    text = report(table, command.strip())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text, end="")

    failed = failures(table)
    for row in failed:
        print(f"fight: {row['cell']} at {row['corner']}: {row['output']} at {row['level'] * 1e3:.1f} mV, "
              f"not below {LIMIT * row['vdd'] * 1e3:.0f} mV", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
