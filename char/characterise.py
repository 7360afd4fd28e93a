#!/usr/bin/env python3
import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import liberty
import spice
import tel
from measure import MeasureError, integral

ROOT = Path(__file__).resolve().parent.parent

# index grid: input slew (20-80) and total output load
SLEWS_NS = [0.02, 0.05, 0.08, 0.12, 0.2, 0.3, 0.5, 0.75]
LOADS_PF = [0.0005, 0.002, 0.006, 0.02, 0.06]

# pin capacitance comes from this point
REFERENCE = (1, 0)

# bias pins swing this far for their charge over swing
BIAS_SWING = 0.1


def workers():
    return len(os.sched_getaffinity(0))


def point_job(cell, corner, netlist, folder, i, j):
    vdd = spice.CORNERS[corner]["vdd"]
    slew, load = SLEWS_NS[i] * 1e-9, LOADS_PF[j] * 1e-12
    title = f"{cell.name} at {corner}, slew {SLEWS_NS[i]} ns, load {LOADS_PF[j]} pF"
    text, events, ramp, gap, stop = tel.deck(
        cell, spice.header(corner, title), netlist, slew, load, vdd)
    spice.run(folder, text)
    wave = spice.read_wrdata(Path(folder) / "result.txt", tel.columns(cell), stop)
    try:
        return (i, j), tel.measure(cell, wave, events, ramp, gap, vdd, load)
    except MeasureError as error:
        raise MeasureError(f"{folder}: {error}") from None


def static_job(cell, corner, netlist, folder):
    """Leakage of every state from DC operating points, and the charge over a
    small swing of each bias pin in the precharge state."""
    vdd = spice.CORNERS[corner]["vdd"]
    ramp, settle = 1e-9, 4e-9
    stop = 2 * (ramp + settle)
    driven = [pin for pin in [cell.clock, *cell.inputs] if pin]
    states = tel.states(cell) if driven else [{}]
    nets = [port.lower() for port in cell.ports]
    lines = [spice.header(corner, f"{cell.name} leakage and bias pins at {corner}"),
             f'.include "{netlist}"', f"xdut {' '.join(nets)} {cell.name}",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 dc 0" for pin in driven]
    for pin in cell.bias:
        points = [(0, 0), (settle, 0), (settle + ramp, BIAS_SWING), (stop, BIAS_SWING)]
        lines.append(f"v{pin.lower()} {pin.lower()} 0 dc 0 {spice.pwl(points)}")
    lines.append(".control")
    for number, state in enumerate(states):
        lines += [f"alter @v{pin.lower()}[dc] = {vdd * state[pin]}" for pin in driven]
        power = [f"{vdd} * i(vvdd)"] + [f"{vdd * state[pin]} * i(v{pin.lower()})"
                                         for pin in driven]
        lines += ["op", f"let power = -({' + '.join(power)})", f"echo leakage_{number} $&power"]
    lines += [f"alter @v{pin.lower()}[dc] = 0" for pin in driven]
    probes = [f"i(v{pin.lower()})" for pin in cell.bias]
    lines += ["set wr_singlescale", f"save {' '.join(probes)}",
              f"tran 1e-12 {stop!r} 0 {10 * spice.MAX_STEP:.3e}",
              f"wrdata result.txt {' '.join(probes)}", ".endc", ".end", ""]
    log = spice.run(folder, "\n".join(lines))
    leakage = {}
    for number, state in enumerate(states):
        found = re.findall(rf"^leakage_{number} (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise spice.SimulationError(f"{folder}: no single leakage figure for state {number}")
        try:
            leakage[tuple(sorted(state.items()))] = float(found[0])
        except ValueError:
            raise spice.SimulationError(f"{folder}: cannot read leakage {found[0]!r}") from None
    wave = spice.read_wrdata(Path(folder) / "result.txt", probes, stop)
    caps = {pin: -integral(wave["time"], wave[f"i(v{pin.lower()})"], settle, stop) / BIAS_SWING
            for pin in cell.bias}
    return caps, leakage


def characterise(cells, corner, netlists, work):
    jobs = []
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        for cell in cells.values():
            netlist = (Path(netlists) / f"{cell.name}.spice").resolve()
            base = Path(work) / corner / cell.name
            jobs.append((cell.name, "static",
                         pool.submit(static_job, cell, corner, netlist, base / "static")))
            if not cell.outputs:
                continue
            for i in range(len(SLEWS_NS)):
                for j in range(len(LOADS_PF)):
                    jobs.append((cell.name, "point", pool.submit(
                        point_job, cell, corner, netlist, base / f"s{i}_l{j}", i, j)))
        results = {name: {"points": {}} for name in cells}
        for name, kind, job in jobs:
            if kind == "static":
                results[name]["static"] = job.result()
            else:
                key, found = job.result()
                results[name]["points"][key] = found
    return results


def main():
    parser = argparse.ArgumentParser(description="TEL cell characterisation with ngspice")
    parser.add_argument("--corner", required=True, choices=sorted(spice.CORNERS))
    parser.add_argument("--cells", default=str(ROOT / "char/cells.toml"))
    parser.add_argument("--netlists", default=str(ROOT / "build/extracted"))
    parser.add_argument("--areas", default=str(ROOT / "lef"))
    parser.add_argument("--work", default=str(ROOT / "build/char"))
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args()

    start = time.monotonic()
    cells = tel.load_cells(args.cells, args.netlists)
    results = characterise(cells, args.corner, args.netlists, args.work)
    text = liberty.write(cells, results, args.corner, SLEWS_NS, LOADS_PF, REFERENCE,
                         liberty.areas_from_lef(args.areas, cells))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    points = sum(len(r["points"]) + 1 for r in results.values())
    print(f"characterised {len(cells)} cells at {args.corner}: {points} runs on "
          f"{workers()} workers in {time.monotonic() - start:.0f} s, wrote {args.out}")


if __name__ == "__main__":
    main()
