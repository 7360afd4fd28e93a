#!/usr/bin/env python3
import argparse
import itertools
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import liberty
import specify
import spice
import tel
from measure import MeasureError, integral

ROOT = Path(__file__).resolve().parent.parent

# index grid: input slew (20-80) and total output load
SLEWS_NS = [0.02, 0.05, 0.08, 0.12, 0.2, 0.3, 0.5, 0.75]
LOADS_PF = [0.0005, 0.002, 0.006, 0.02, 0.06]

# the point of the Verilog delays (50 ps into one ectel_buf_1 input) runs every
# cycle, as the grid's corners do, and gives the pin capacitances
INTERIOR = (1, 1)

# (share, seconds): the chosen cycles reproduce each corner entry within the first,
# and the interior entries within the second
CHOICE_TOLERANCE = (0.005, 0.5e-12)
INTERIOR_TOLERANCE = (0.01, 1e-12)

# fitted gaps are stretched by this factor
GAP_MARGIN = 1.25

# bias pins swing this far for their charge over swing
BIAS_SWING = 0.1


class CharacterisationError(RuntimeError):
    pass


def workers():
    return len(os.sched_getaffinity(0))


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple
    interior: tuple

    @property
    def corners(self):
        last = (len(self.slews) - 1, len(self.loads) - 1)
        return [(0, 0), (0, last[1]), (last[0], 0), last]

    @property
    def points(self):
        return [(i, j) for i in range(len(self.slews)) for j in range(len(self.loads))]


GRID = Grid(tuple(SLEWS_NS), tuple(LOADS_PF), INTERIOR)


def run_point(cell, corner, netlist, folder, slew_ns, load_pf, spacing, chosen=None,
              step=tel.STEP):
    """One transient at one slew and load: its measures, accepted time points and
    processor seconds."""
    vdd = spice.CORNERS[corner]["vdd"]
    slew, load = slew_ns * 1e-9, load_pf * 1e-12
    title = f"{cell.name} at {corner}, slew {slew_ns} ns, load {load_pf} pF"
    text, events, ramp, gap, stop = tel.deck(
        cell, spice.header(corner, title), netlist, slew, load, vdd, spacing, chosen, step)
    _, seconds = spice.run_timed(folder, text)
    wave = spice.read_wrdata(Path(folder) / "result.txt", tel.columns(cell), stop)
    try:
        found = tel.measure(cell, wave, events, ramp, gap, vdd, load)
    except MeasureError as error:
        raise MeasureError(f"{folder}: {error}") from None
    return found, len(wave["time"]), seconds


def static_job(cell, corner, netlist, folder):
    """Leakage of the held states from DC operating points, the charge over a small
    swing of each bias pin in the precharge state, and the run's accepted time points
    and processor seconds."""
    vdd = spice.CORNERS[corner]["vdd"]
    ramp, settle = 1e-9, 4e-9
    stop = 2 * (ramp + settle)
    driven = [pin for pin in [cell.clock, *cell.inputs] if pin]
    states = tel.held_states(cell)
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
              f"tran 1e-12 {stop!r} 0 {10 * tel.REFERENCE_STEP:.3e}",
              f"wrdata result.txt {' '.join(probes)}", ".endc", ".end", ""]
    log, seconds = spice.run_timed(folder, "\n".join(lines))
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
    return caps, leakage, len(wave["time"]), seconds


def outside(value, reference, tolerance):
    share, seconds = tolerance
    return reference - value > max(share * abs(reference), seconds)


def held(found, expected, where):
    """Refuse a run whose results miss a cycle that it was scheduled to hold."""
    cycles = {entry["cycle"] for entry in found["energy"]}
    if cycles != set(expected):
        missing = sorted(set(expected) - cycles) or sorted(cycles - set(expected))
        raise CharacterisationError(f"{where}: the results hold cycles {sorted(cycles)}, "
                                    f"not {sorted(expected)} (cycle {missing[0]})")


def choose(cell, corner_runs, count):
    """The fewest cycles whose slowest entries reproduce every entry of every corner run
    within CHOICE_TOLERANCE, and that hold an event of every energy key; the first such
    set in the order of the cycles."""
    needs = []
    for number, found in enumerate(corner_runs):
        held(found, range(count), f"{cell.name}: corner run {number}")
        full = liberty.slowest(found)
        for key, value in full.items():
            covers = frozenset(c for c in range(count)
                               if key in (own := liberty.slowest(found, {c}))
                               and not outside(own[key], value, CHOICE_TOLERANCE))
            needs.append((key, covers))
        for key in liberty.energy_keys(cell, found["energy"]):
            covers = frozenset(entry["cycle"] for entry in found["energy"]
                               if liberty.energy_key(cell, entry) == key)
            needs.append((key, covers))
    if not needs:
        raise CharacterisationError(f"{cell.name}: the corner runs hold no arc")
    for size in range(1, count + 1):
        for chosen in itertools.combinations(range(count), size):
            if all(covers & set(chosen) for _, covers in needs):
                return set(chosen)
    raise CharacterisationError(f"{cell.name}: no set of cycles reproduces the corner runs")


def check_interior(cell, found, chosen, count):
    """Refuse an interior entry of every cycle that the chosen cycles miss by more than
    INTERIOR_TOLERANCE."""
    held(found, range(count), f"{cell.name}: interior run")
    full, reduced = liberty.slowest(found), liberty.slowest(found, chosen)
    for key, value in sorted(full.items()):
        if key not in reduced:
            raise CharacterisationError(f"{cell.name}: the chosen cycles hold no {' '.join(key[:3])} "
                                        f"arc at the interior point")
        if outside(reduced[key], value, INTERIOR_TOLERANCE):
            related, output, kind, figure = key
            raise CharacterisationError(
                f"{cell.name}: {related} to {output} {kind} {figure} at the interior point is "
                f"{value * 1e12:.2f} ps over every cycle and {reduced[key] * 1e12:.2f} ps over the "
                f"chosen cycles {sorted(chosen)}, apart by more than "
                f"{INTERIOR_TOLERANCE[0]:.0%} or {INTERIOR_TOLERANCE[1] * 1e12:g} ps")


def fit_spacing(settled):
    """A gap a * ramp + b + R * load that covers the settling time of each corner run.

    settled maps (ramp, load) at the grid's four corners to the longest settling time
    of a run; a and R are the steeper of the two slopes along each axis, b the least
    offset that covers all four, and the whole is stretched by GAP_MARGIN."""
    ramps = sorted({ramp for ramp, _ in settled})
    loads = sorted({load for _, load in settled})
    if len(ramps) != 2 or len(loads) != 2 or len(settled) != 4:
        raise CharacterisationError(f"the gap is fitted on four corner runs, not {sorted(settled)}")
    per_ramp = max(0.0, max((settled[ramps[1], l] - settled[ramps[0], l]) / (ramps[1] - ramps[0])
                            for l in loads))
    resistance = max(0.0, max((settled[r, loads[1]] - settled[r, loads[0]]) / (loads[1] - loads[0])
                              for r in ramps))
    offset = max(t - per_ramp * r - resistance * l for (r, l), t in settled.items())
    return tel.Spacing(GAP_MARGIN * per_ramp, GAP_MARGIN * max(offset, 0.0),
                       GAP_MARGIN * resistance).rounded()


class Runner:
    """The runs of one cell at one corner, each phase in the shared pool."""

    def __init__(self, cell, corner, netlist, base, pool, grid=GRID):
        self.cell, self.corner, self.netlist, self.base, self.pool = cell, corner, netlist, base, pool
        self.grid = grid
        self.accepted = 0
        self.seconds = 0.0

    def submit(self, points, spacing, folder, chosen=None, step=tel.STEP):
        return {(i, j): self.pool.submit(run_point, self.cell, self.corner, self.netlist,
                                         self.base / folder / f"s{i}_l{j}", self.grid.slews[i],
                                         self.grid.loads[j], spacing, chosen, step)
                for i, j in points}

    def collect(self, jobs, cycles):
        found = {}
        for point, job in jobs.items():
            found[point], accepted, seconds = job.result()
            held(found[point], cycles, f"{self.cell.name} at point {point}")
            self.accepted += accepted
            self.seconds += seconds
        return found

    def characterise(self):
        cell, grid = self.cell, self.grid
        static = self.pool.submit(static_job, cell, self.corner, self.netlist, self.base / "static")
        result = {"points": {}}
        if cell.outputs:
            count = len(tel.cycles(cell))
            every = range(count)
            probes = self.collect(self.submit(grid.corners, tel.REFERENCE_SPACING, "settle"), every)
            settled = {(grid.slews[i] * 1e-9 * tel.RAMP_PER_SLEW, grid.loads[j] * 1e-12):
                       max(found["settle"]) for (i, j), found in probes.items()}
            spacing = fit_spacing(settled)
            corners = self.collect(self.submit(grid.corners, spacing, "corners"), every)
            chosen = choose(cell, [corners[point] for point in grid.corners], count)
            full = [grid.interior] if grid.interior not in corners else []
            interior = self.submit(full, spacing, "interior")
            others = [point for point in grid.points if point not in corners and point not in full]
            points = self.collect(self.submit(others, spacing, "points", chosen), chosen)
            points.update(corners)
            points.update(self.collect(interior, every))
            check_interior(cell, points[grid.interior], chosen, count)
            result.update(points=points, chosen=chosen, count=count, spacing=spacing)
        caps, leakage, accepted, seconds = static.result()
        self.accepted += accepted
        self.seconds += seconds
        result["static"] = (caps, leakage)
        result["accepted"] = self.accepted
        result["seconds"] = self.seconds
        return result


def characterise(cells, corner, netlists, work, grid=GRID, count=None):
    with ThreadPoolExecutor(max_workers=count or workers()) as pool, \
            ThreadPoolExecutor(max_workers=max(1, len(cells))) as drivers:
        jobs = {}
        for name, cell in cells.items():
            netlist = (Path(netlists) / f"{name}.spice").resolve()
            runner = Runner(cell, corner, netlist, Path(work) / corner / name, pool, grid)
            jobs[name] = drivers.submit(runner.characterise)
        return {name: job.result() for name, job in jobs.items()}


def ceilings(cells, results, corner):
    """Print the accepted time points of each cell and refuse one past its ceiling."""
    over = []
    for name, cell in cells.items():
        result = results[name]
        accepted = result["accepted"]
        line = (f"{name} at {corner}: {accepted} accepted time points in "
                f"{result['seconds']:.0f} core-seconds")
        if cell.outputs:
            line += (f" (ceiling {cell.points}), cycles {sorted(result['chosen'])} of "
                     f"{result['count']} away from the corners and the interior point, "
                     f"events {result['spacing'].text()} apart")
            if accepted > cell.points:
                over.append(f"{name}: {accepted} accepted time points at {corner}, "
                            f"past its ceiling of {cell.points}")
        print(line)
    if over:
        raise CharacterisationError("; ".join(over))


def check_point(text, cells, interior=INTERIOR):
    """Refuse a library whose Verilog delays would come from a point other than the
    interior one, which alone runs every cycle away from the grid's corners."""
    if specify.LOAD_CELL not in cells:
        return
    found = specify.point(liberty.parse(text))
    if found != interior:
        raise CharacterisationError(f"the Verilog delays' point {found} is not the interior point {interior}")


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
    try:
        cells = tel.load_cells(args.cells, args.netlists)
        results = characterise(cells, args.corner, args.netlists, args.work)
        ceilings(cells, results, args.corner)
        text = liberty.write(cells, results, args.corner, SLEWS_NS, LOADS_PF, INTERIOR,
                             liberty.areas_from_lef(args.areas, cells))
        check_point(text, cells)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"characterise.py: {error}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"characterised {len(cells)} cells at {args.corner} on {workers()} workers in "
          f"{time.monotonic() - start:.0f} s, wrote {args.out}")


if __name__ == "__main__":
    main()
