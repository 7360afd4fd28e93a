"""Chains of each TEL logic cell twelve stages deep, each stage driving both input pairs of
the next, from the netlists of `signoff extract`; each chain must level off."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
from balance import BalanceError, measures  # noqa: E402
from fight import CORNERS, logic_cells  # noqa: E402
from tel import evaluate, subckt_ports  # noqa: E402

LABELS = {"tt": "tt", "ss": "ss", "fs_tt": "fs at 1.20 V, 25 C", "fs_ss": "fs at 1.08 V, 125 C"}

DEPTH = 12
RAMP = 50e-12
START = 0.5e-9
ARRIVAL = 0.2e-9
HIGH = 3e-9
PERIOD = 6e-9
VALUES = (1, 0)

# one more stage may add no more than this at the end of a chain
CHARGE_STEP = 0.01
OVERLAP_STEP = 1e-12

# overlaps of the single-stage sweep of the fight current
SWEEP = (100e-12, 200e-12, 300e-12, 400e-12)


class ConeError(ValueError):
    pass


def high_rails(entry, value):
    """Output rails of a stage that rise when every input pair carries value."""
    state = {entry["clock"]: 1}
    for true, false in entry["pairs"]:
        state[true], state[false] = value, 1 - value
    return [out for out, function in entry["outputs"].items() if evaluate(function, state)]


def stage_values(entry, value):
    """The value that each stage's inputs carry, stage one first, for DEPTH + 1 stages."""
    outputs = list(entry["outputs"])
    found = [value]
    for _ in range(DEPTH):
        rails = high_rails(entry, found[-1])
        if len(rails) != 1:
            raise ConeError(f"{len(rails)} output rails rise for input value {found[-1]}")
        found.append(1 if rails[0] == outputs[0] else 0)
    return found


def deck(name, entry, netlist, corner):
    ports = subckt_ports(netlist, name)
    vdd = spice.condition(corner)["vdd"]
    true_out, false_out = list(entry["outputs"])
    lines = [spice.header(corner, f"cone {name} at {corner}: {DEPTH} stages and a load stage, "
                                  "each driving both input pairs of the next"),
             f'.include "{netlist}"', ""]

    # stages, each on its own supply, stage DEPTH + 1 as the last one's load
    for stage in range(1, DEPTH + 2):
        nets = {entry["clock"]: "ck", "VSS": "vss", "VPW": "vpw", "VDD": f"vdd{stage}",
                true_out: f"t{stage}", false_out: f"f{stage}"}
        for true, false in entry["pairs"]:
            nets[true], nets[false] = f"t{stage - 1}", f"f{stage - 1}"
        missing = [port for port in ports if port not in nets]
        if missing:
            raise ConeError(f"{name}: no net for port {', '.join(missing)}")
        lines.append(f"xs{stage} {' '.join(nets[port] for port in ports)} {name}")
        lines.append(f"vdd{stage} vdd{stage} 0 {{vdd}}")
    lines += ["vvss vss 0 0", "vvpw vpw 0 0"]

    # ideal clock and stage-one rails, which fall with CK
    clock, rails = [(0, 0)], {"t0": [(0, 0)], "f0": [(0, 0)]}
    for cycle, value in enumerate(VALUES):
        start = START + cycle * PERIOD
        clock += [(start, 0), (start + RAMP, vdd), (start + HIGH, vdd), (start + HIGH + RAMP, 0)]
        rail = "t0" if value else "f0"
        rails[rail] += [(start + ARRIVAL, 0), (start + ARRIVAL + RAMP, vdd),
                        (start + HIGH, vdd), (start + HIGH + RAMP, 0)]
    lines.append(f"vck ck 0 {spice.pwl(clock)}")
    lines += [f"v{rail} {rail} 0 {spice.pwl(points)}" for rail, points in rails.items()]
    stop = START + len(VALUES) * PERIOD
    lines += ["", f".tran 5p {stop * 1e9:.4f}n", ""]

    # each stage's supply charge over the cycle and the fall of its high rail after CK
    for cycle, value in enumerate(VALUES):
        start = START + cycle * PERIOD
        for stage, carried in enumerate(stage_values(entry, value)[:DEPTH], 1):
            high = "t" if high_rails(entry, carried)[0] == true_out else "f"
            lines.append(f".meas tran q_{cycle}_{stage} integ i(vdd{stage}) "
                         f"from={start * 1e9:.4f}n to={(start + PERIOD) * 1e9:.4f}n")
            lines.append(f".meas tran h_{cycle}_{stage} max v({high}{stage}) "
                         f"from={start * 1e9:.4f}n to={(start + HIGH) * 1e9:.4f}n")
            lines.append(f".meas tran f_{cycle}_{stage} when v({high}{stage})='vdd/2' fall=1 "
                         f"td={(start + HIGH) * 1e9:.4f}n")
    lines += [".end", ""]
    return "\n".join(lines)


def chains(found, vdd):
    """For each cycle, the charge of every stage and the fall of its high rail after CK's
    midpoint, stage one first."""
    result = []
    for cycle in range(len(VALUES)):
        start = START + cycle * PERIOD
        charges, falls = [], []
        for stage in range(1, DEPTH + 1):
            names = [f"{kind}_{cycle}_{stage}" for kind in ("q", "h", "f")]
            missing = [name for name in names if name not in found]
            if missing:
                raise ConeError(f"measure {', '.join(missing)} is missing from the run")
            charge, high, fall = (found[name] for name in names)
            if high < 0.9 * vdd:
                raise ConeError(f"stage {stage} of cycle {cycle} rose only to {high:.3f} V")
            if -charge <= 0:
                raise ConeError(f"stage {stage} of cycle {cycle} drew no charge")
            charges.append(-charge)
            falls.append(fall - (start + HIGH + RAMP / 2))
        result.append((charges, falls))
    return result


def plateau(charges, falls):
    """The first depth from which no further stage adds more than the steps allow, or None
    when the last stage still does."""
    if len(charges) != len(falls) or len(charges) < 2:
        raise ConeError("a chain needs the charge and fall of two stages or more")
    if min(charges) <= 0:
        raise ConeError(f"a charge is not positive: {charges}")
    depth = None
    for stage in range(len(charges) - 1, 0, -1):
        grows = (charges[stage] - charges[stage - 1] > CHARGE_STEP * charges[stage - 1]
                 or falls[stage] - falls[stage - 1] > OVERLAP_STEP)
        if grows:
            break
        depth = stage
    return depth


def figures(name, corner, found, vdd):
    """Plateau figures of one chain, the larger over the cycles."""
    rows = []
    for charges, falls in chains(found, vdd):
        rows.append({"depth": plateau(charges, falls), "charges": charges, "falls": falls})
    depths = [row["depth"] for row in rows]
    return {
        "cell": name, "corner": corner, "levelled": None not in depths,
        "depth": None if None in depths else max(depths),
        "overlap": max(row["falls"][-1] for row in rows),
        "q1": max(row["charges"][0] for row in rows),
        "q2": max(row["charges"][1] for row in rows),
        "plateau": max(row["charges"][-1] for row in rows),
        "step_charge": max((row["charges"][-1] - row["charges"][-2]) / row["charges"][-2] for row in rows),
        "step_overlap": max(row["falls"][-1] - row["falls"][-2] for row in rows),
    }


def simulate(name, corner, netlists, folder, cells=None):
    entry = (cells or logic_cells())[name]
    netlist = (Path(netlists) / f"{name}.spice").resolve()
    if not netlist.is_file():
        raise ConeError(f"{netlist} not found: run signoff extract first")
    log = spice.run(folder, deck(name, entry, netlist, corner))
    try:
        found = measures(log)
    except BalanceError as error:
        raise ConeError(f"{name} at {corner}: {error}") from None
    return figures(name, corner, found, spice.condition(corner)["vdd"])


def split_supply(text, name, clock):
    """The subcircuit with its clocked PMOS on a supply port of their own, VPRE."""
    lines, inside, moved = [], False, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            line += " VPRE"
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 5 and words[2] == clock and "pmos" in words[5]:
            words[1:4] = ["VPRE" if net == "VDD" else net for net in words[1:4]]
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if not moved:
        raise ConeError(f"{name}: no clocked PMOS found")
    return "\n".join(lines) + "\n"


def fight_deck(name, entry, netlist, corner, overlap=None):
    """One stage whose true rails fall overlap after CK; an operating point with CK low and
    the true rails high when overlap is None."""
    ports = subckt_ports(netlist, name)
    clock = entry["clock"]
    nets = {port: port.lower() for port in ports}
    lines = [spice.header(corner, f"fight current of {name} at {corner}"),
             f'.include "{netlist}"',
             f"xdut {' '.join(nets[port] for port in ports)} {name}",
             "vvdd vdd 0 {vdd}", "vvpre vpre 0 {vdd}", "vvss vss 0 0", "vvpw vpw 0 0"]
    for output in entry["outputs"]:
        lines.append(f"c{output.lower()} {output.lower()} 0 3f")
    vdd = spice.condition(corner)["vdd"]
    fall = START + HIGH
    if overlap is None:
        lines.append(f"v{clock.lower()} {clock.lower()} 0 0")
        for true, false in entry["pairs"]:
            lines += [f"v{true.lower()} {true.lower()} 0 {{vdd}}", f"v{false.lower()} {false.lower()} 0 0"]
        lines += [".control", "op", "let i_pre = i(vvpre)", "print i_pre", ".endc", ".end", ""]
        return "\n".join(lines)
    lines.append(f"v{clock.lower()} {clock.lower()} 0 "
                 + spice.pwl([(0, 0), (START, 0), (START + RAMP, vdd), (fall, vdd), (fall + RAMP, 0)]))
    for true, false in entry["pairs"]:
        rail = [(0, 0), (START + ARRIVAL, 0), (START + ARRIVAL + RAMP, vdd),
                (fall + overlap, vdd), (fall + overlap + RAMP, 0)]
        lines += [f"v{true.lower()} {true.lower()} 0 {spice.pwl(rail)}", f"v{false.lower()} {false.lower()} 0 0"]
    lines += [f".tran 5p {(START + PERIOD) * 1e9:.4f}n",
              f".meas tran q_pre integ i(vvpre) from={START * 1e9:.4f}n to={(START + PERIOD) * 1e9:.4f}n",
              ".end", ""]
    return "\n".join(lines)


def slope(points):
    """Least-squares slope of (x, y) points."""
    if len(points) < 2 or len({x for x, _ in points}) < 2:
        raise ConeError("a slope needs two distinct points or more")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    return (sum((x - mean_x) * (y - mean_y) for x, y in points)
            / sum((x - mean_x) ** 2 for x, _ in points))


def fight_current(name, corner, netlists, folder, cells=None):
    """The clocked PMOS current at the fight point and the precharge charge per 100 ps of
    overlap fitted over the sweep, in amperes and coulombs."""
    entry = (cells or logic_cells())[name]
    source = Path(netlists) / f"{name}.spice"
    if not source.is_file():
        raise ConeError(f"{source} not found: run signoff extract first")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}_split.spice"
    netlist.write_text(split_supply(source.read_text(), name, entry["clock"]))

    def run(label, overlap):
        log = spice.run(folder / label, fight_deck(name, entry, netlist.resolve(), corner, overlap))
        try:
            found = measures(log)
        except BalanceError as error:
            raise ConeError(f"{name} at {corner}: {error}") from None
        key = "i_pre" if overlap is None else "q_pre"
        if key not in found:
            raise ConeError(f"measure {key} is missing from the run {label}")
        return -found[key]

    current = run("op", None)
    charges = [(overlap, run(f"overlap_{round(overlap * 1e12)}", overlap)) for overlap in SWEEP]
    return current, slope(charges) * 100e-12, charges


def report(results, hand, command):
    lines = [
        "# Cone",
        "",
        f"Written by `{command}` from the netlists of `signoff extract`, one ngspice run for each "
        f"cell and corner. Each chain holds {DEPTH} stages of one cell and a load stage, and every "
        "stage drives both input pairs of the next, rail for rail. Each stage has a supply of its "
        "own. Ideal 50 ps ramps raise CK, then one rail of each pair of stage one 0.2 ns later, "
        "and those rails fall with CK 3 ns after it rose, once with the value 1 and once with 0. "
        "The overlap of a depth is the time from CK's midpoint to the midpoint of the fall of "
        "that depth's high output rail, which is the overlap at the next stage's inputs. A chain "
        f"has levelled off when its last stage adds no more than {CHARGE_STEP:.0%} of charge and "
        f"{OVERLAP_STEP * 1e12:.0f} ps of overlap to the stage before it, and the plateau depth "
        "is the first from which no stage adds more. Figures are the larger of the two values.",
        "",
        "| cell | corner | plateau overlap (ps) | plateau depth | charge at depth 1 (fC) "
        "| at depth 2 (fC) | at the plateau (fC) | last stage adds (%) | last stage adds (ps) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in results:
        depth = row["depth"] if row["levelled"] else f"none by {DEPTH}"
        lines.append(f"| {row['cell']} | {LABELS[row['corner']]} | {row['overlap'] * 1e12:.1f} | {depth} "
                     f"| {row['q1'] * 1e15:.1f} | {row['q2'] * 1e15:.1f} | {row['plateau'] * 1e15:.1f} "
                     f"| {row['step_charge'] * 100:.2f} | {row['step_overlap'] * 1e12:.2f} |")
    if hand:
        name, corner, current, per_100, charges = hand
        lines += [
            "",
            "## Fight current",
            "",
            f"{name} at {corner} has its clocked PMOS on a supply of their own. With CK low and "
            f"the true rail high the operating point puts {current * 1e6:.1f} uA through them, "
            f"which is {current * 100e-12 * 1e15:.2f} fC per 100 ps. Transients with the true "
            "rail falling 100, 200, 300 and 400 ps after CK draw "
            + ", ".join(f"{q * 1e15:.2f}" for _, q in charges)
            + f" fC from that supply over the cycle, a fitted {per_100 * 1e15:.2f} fC per 100 ps "
            "of overlap.",
        ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", nargs="+", default=list(logic_cells()))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--netlists", type=Path, default=ROOT / "build/extracted")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/reports/cone")
    parser.add_argument("-o", "--out", type=Path, default=ROOT / "build/reports/cone.md")
    args = parser.parse_args(argv)

    jobs = [(name, corner) for name in args.cells for corner in args.corners]
    try:
        cells = logic_cells()
        unknown = [name for name in args.cells if name not in cells]
        if unknown:
            raise ConeError(f"no logic cell {', '.join(unknown)} in char/cells.toml")
        with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
            runs = [pool.submit(simulate, name, corner, args.netlists,
                                args.runs / f"{name}_{corner}", cells) for name, corner in jobs]
            hand = None
            if "ectel_buf_1" in args.cells and "tt" in args.corners:
                hand = ("ectel_buf_1", "tt", *fight_current("ectel_buf_1", "tt", args.netlists,
                                                              args.runs / "fight_current", cells))
            results = [run.result() for run in runs]
    except (ConeError, spice.SimulationError, OSError) as error:
        print(f"cone: {error}", file=sys.stderr)
        return 1
    command = "python3 reports/cone.py " + " ".join(argv if argv is not None else sys.argv[1:])
    text = report(results, hand, command.strip())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text, end="")

    failed = [row for row in results if not row["levelled"]]
    for row in failed:
        print(f"cone: {row['cell']} at {row['corner']} has not levelled off by stage {DEPTH}: the "
              f"last stage adds {row['step_charge'] * 100:.2f} % of charge and "
              f"{row['step_overlap'] * 1e12:.2f} ps of overlap", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
