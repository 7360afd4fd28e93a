"""First-wave and second-wave delay of each output rail of a TEL cell, for every input
value in every order of arrival of the input pairs, from one ngspice run."""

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
from tel import Cell, evaluate, subckt_ports  # noqa: E402
from tel import cycles as plans  # noqa: E402

# one cycle, from CK rising
PERIOD = 4e-9
START = 1e-9
RAMP = 50e-12
FIRST = 0.3e-9
SECOND = 1.5e-9
STAGGER = 0.5e-9
HIGH = 3e-9

# an output rail above this share of the swing has evaluated
EARLY = 0.1

LOAD = "ectel_buf_1"

# input pairs (true rail first) and each output rail's function while CK is high
CELLS = {
    "ectel_buf_1": ([("A", "A_N")], {"Y": "A", "Y_N": "A_N"}),
    "ectel_and2_1": ([("A", "A_N"), ("B", "B_N")],
                     {"Y": "A & B", "Y_N": "A_N & (B | B_N) | A & B_N"}),
    "ectel_xor2_1": ([("A", "A_N"), ("B", "B_N")],
                     {"Y": "A & B_N | A_N & B", "Y_N": "A & B | A_N & B_N"}),
}


class WaveError(ValueError):
    pass


def cycles(name):
    """Every input value in every order of arrival, with the rails of each wave in order."""
    pairs, _ = CELLS[name]
    cell = Cell(name=name, ports=[], clock="CK", pairs=[list(pair) for pair in pairs])
    found = []
    for values, order, steps in plans(cell):
        # the characteriser's extra cycle raises the first wave with CK
        if order is None:
            continue
        rails = [step[0] for step in steps[1:]]
        label = "".join(f"{pair[0].lower()}{value}" for pair, value in zip(pairs, values))
        if len(pairs) > 1:
            label += "_" + "".join(pairs[i][0].lower() for i in order)
        found.append((label, values, rails[:len(pairs)], rails[len(pairs):]))
    return sorted(found)


def events(name, first, second):
    """(time from CK rising, rail) of each rising input, and which output rises at each."""
    pairs, outputs = CELLS[name]
    high = {pin: 0 for pair in pairs for pin in pair}
    times = [FIRST + k * STAGGER for k in range(len(first))]
    times += [SECOND + k * STAGGER for k in range(len(second))]
    risen = set()
    found = []
    for time, rail in zip(times, first + second):
        high[rail] = 1
        now = [out for out, function in outputs.items()
               if evaluate(function, high) and out not in risen]
        risen.update(now)
        found.append((time, rail, now))
    return found


def arrivals(name, first, second):
    """The input that triggers each wave's output rail, with its time from CK rising."""
    waves = [(time, rail, out[0]) for time, rail, out in events(name, first, second) if out]
    if len(waves) != 2 or any(len(out) != 1 for _, _, out in events(name, first, second) if out):
        raise WaveError(f"{name}: {first} then {second} does not raise one rail in each wave")
    if waves[0][0] != FIRST + (len(first) - 1) * STAGGER:
        raise WaveError(f"{name}: a rail rises before every pair carries a value ({first})")
    return waves


def deck(name, corner, netlist, load_netlist):
    pairs, outputs = CELLS[name]
    ports = subckt_ports(netlist, name)
    load_ports = subckt_ports(load_netlist, LOAD)
    plan = cycles(name)
    stop = START + len(plan) * PERIOD
    pins = [pin for pair in pairs for pin in pair]
    vdd = spice.CORNERS[corner]["vdd"]

    lines = [spice.header(corner, f"first_wave {name} at {corner}: every value in every order of arrival"),
             f'.include "{netlist}"']
    if Path(load_netlist).resolve() != Path(netlist).resolve():
        lines.append(f'.include "{load_netlist}"')
    lines += ["", "* cell, loads and ideal drivers, the loads on their own supply",
              f"xdut {' '.join(port.lower() for port in ports)} {name}"]
    outs = list(outputs)
    for index in range(0, len(outs), 2):
        rails = {"A": outs[index].lower(), "A_N": outs[index + 1].lower(), "CK": "ck",
                 "VDD": "vload", "VSS": "vss", "VPW": "vpw"}
        nodes = [rails.get(port, f"load{index}_{port.lower()}") for port in load_ports]
        lines.append(f"xload{index} {' '.join(nodes)} {LOAD}")
    lines += ["vvdd vdd 0 {vdd}", "vload vload 0 {vdd}", "vvss vss 0 0", "vvpw vpw 0 0"]

    clock = [(0, 0)]
    rails = {pin: [(0, 0)] for pin in pins}
    for number, (_, _, first, second) in enumerate(plan):
        start = START + number * PERIOD
        clock += [(start, 0), (start + RAMP, vdd), (start + HIGH, vdd), (start + HIGH + RAMP, 0)]
        for time, rail, _ in events(name, first, second):
            rails[rail] += [(start + time, 0), (start + time + RAMP, vdd)]
        for pin in pins:
            rails[pin] += [(start + HIGH, vdd), (start + HIGH + RAMP, 0)]
    lines.append(f"vck ck 0 {spice.pwl(clock)}")
    lines += [f"v{pin.lower()} {pin.lower()} 0 {spice.pwl(points)}" for pin, points in rails.items()]
    lines += ["", f".tran 5p {stop * 1e9:.4f}n", ""]

    lines.append("* each wave's rail from the input that completes its function, 50% to 50%, "
                 "and the highest level of every rail before that input rises")
    for number, (label, _, first, second) in enumerate(plan):
        start = START + number * PERIOD
        for wave, (time, rail, out) in zip(("first", "second"), arrivals(name, first, second)):
            at = f"{(start + time) * 1e9:.4f}n"
            lines.append(f".meas tran d_{wave}_{label} trig v({rail.lower()}) val='vdd/2' td={at} "
                         f"rise=1 targ v({out.lower()}) val='vdd/2' td={at} rise=1")
            for rail_out in outs:
                if wave == "second" and rail_out != out:
                    continue
                lines.append(f".meas tran v_{wave}_{rail_out.lower()}_{label} max v({rail_out.lower()}) "
                             f"from={(start + RAMP) * 1e9:.4f}n to={at}")
    lines += [".end", ""]
    return "\n".join(lines)


def figures(name, log, vdd):
    """Each value's rails and delays, read from the run's measures and judged."""
    try:
        found = measures(log)
    except BalanceError as error:
        raise WaveError(f"{name}: {error}") from None
    _, outputs = CELLS[name]
    rows = []
    for label, values, first, second in cycles(name):
        row = {"label": label, "values": values, "order": first}
        for wave, (_, rail, out) in zip(("first", "second"), arrivals(name, first, second)):
            key = f"d_{wave}_{label}"
            if key not in found:
                raise WaveError(f"{name}: measure {key} is missing from the run")
            delay = found[key]
            if not 0 < delay < STAGGER:
                raise WaveError(f"{name} {label}: {wave}-wave delay {delay:.4g} s lies outside (0, {STAGGER:g})")
            row[f"{wave}_rail"], row[f"{wave}_input"], row[wave] = out, rail, delay
            checked = outputs if wave == "first" else [out]
            for rail_out in checked:
                key = f"v_{wave}_{rail_out.lower()}_{label}"
                if key not in found:
                    raise WaveError(f"{name}: measure {key} is missing from the run")
                if found[key] > EARLY * vdd:
                    raise WaveError(f"{name} {label}: {rail_out} reached {found[key]:.3f} V before "
                                    f"{rail} rose, so the cell evaluated early")
        rows.append(row)
    return rows


def spread(delays):
    """(largest - least) / mean of a list of delays."""
    if len(delays) < 2:
        raise WaveError("a spread needs two delays or more")
    if min(delays) <= 0:
        raise WaveError(f"a delay is not positive: {delays}")
    return (max(delays) - min(delays)) / (sum(delays) / len(delays))


def simulate(name, corner, netlists, folder):
    netlist = (Path(netlists) / f"{name}.spice").resolve()
    load = (Path(netlists) / f"{LOAD}.spice").resolve()
    for path in (netlist, load):
        if not path.is_file():
            raise WaveError(f"{path} not found: run signoff extract first")
    log = spice.run(folder, deck(name, corner, netlist, load))
    return figures(name, log, spice.CORNERS[corner]["vdd"])


def report(results, command):
    lines = [
        "# First and second wave",
        "",
        f"Written by `{command}` from the netlists of `signoff extract`, one ngspice run for each "
        "cell and corner. Every output rail drives the input pair of one ectel_buf_1. Ideal 50 ps "
        "ramps raise CK, then one rail of each input pair 0.3 ns and 0.8 ns after CK (first wave) "
        "and the other rails 1.5 ns and 2.0 ns after CK (second wave), in the order given, and "
        "every rail falls with CK 3 ns after it rose. A delay runs from the 50% point of the input "
        "that completes the rail's function to the 50% point of the rail. No rail rose above 10% "
        "of the supply before that input.",
        "",
        "| cell | corner | value | order | first rail | from | first wave (ps) | second rail | from | second wave (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    summary = []
    for (name, corner), rows in results.items():
        pairs, _ = CELLS[name]
        owner = {rail: pair[0] for pair in pairs for rail in pair}
        arrivals = {}
        for row in rows:
            arrivals.setdefault(", ".join(owner[rail] for rail in row["order"]), []).append(row["first"])
            value = " ".join(f"{pair[0]}={v}" for pair, v in zip(pairs, row["values"]))
            lines.append(f"| {name} | {corner} | {value} | {', '.join(row['order'])} | "
                         f"{row['first_rail']} | {row['first_input']} | {row['first'] * 1e12:.1f} | "
                         f"{row['second_rail']} | {row['second_input']} | {row['second'] * 1e12:.1f} |")
        for arrival, delays in arrivals.items():
            summary.append(f"| {name} | {corner} | {arrival} | {min(delays) * 1e12:.1f} | "
                           f"{max(delays) * 1e12:.1f} | {100 * spread(delays):.2f} |")
    lines += ["", "For each order of arrival of the pairs, the spread is the largest less the least "
              "first-wave delay over the input values, as a share of their mean. A first-wave rail is "
              "faster when its lower device arrives first, so the orders are not mixed.", "",
              "| cell | corner | pairs in order | least (ps) | largest (ps) | spread (%) |",
              "|---|---|---|---|---|---|"]
    return "\n".join(lines + summary) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", nargs="+", default=["ectel_and2_1", "ectel_xor2_1"])
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--netlists", type=Path, default=ROOT / "build/extracted")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/reports/first_wave")
    parser.add_argument("-o", "--out", type=Path, default=ROOT / "build/reports/first_wave.md")
    args = parser.parse_args(argv)

    try:
        unknown = [name for name in args.cells if name not in CELLS]
        if unknown:
            raise WaveError(f"no drive known for cells {unknown}")
        with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
            futures = {(name, corner): pool.submit(simulate, name, corner, args.netlists,
                                                   args.runs / f"{name}_{corner}")
                       for name in args.cells for corner in args.corners}
            results = {key: future.result() for key, future in futures.items()}
        command = "python3 reports/first_wave.py " + " ".join(argv if argv is not None else sys.argv[1:])
        text = report(results, command.strip())
    except (OSError, ValueError, spice.SimulationError) as error:
        print(f"first_wave: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
