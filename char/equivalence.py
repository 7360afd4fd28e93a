#!/usr/bin/env python3
import argparse
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import characterise
import interpolation
import liberty
import spice
import tel

ROOT = Path(__file__).resolve().parent.parent

# the reduced schedule must reproduce every entry within this (share, ns)
TOLERANCE = (0.01, 0.001)


class EquivalenceError(ValueError):
    pass


def reference(cell, corner, netlist, work, grid, count=None, cost=None):
    """Every delay and slew entry (ns) of every grid point from every cycle, with the
    spacing and step of the schedule before the fitted gaps; cost, a dict, gets the
    runs' accepted time points and processor seconds."""
    with ThreadPoolExecutor(max_workers=count or characterise.workers()) as pool:
        jobs = {(i, j): pool.submit(characterise.run_point, cell, corner, netlist,
                                    Path(work) / f"s{i}_l{j}", grid.slews[i], grid.loads[j],
                                    tel.REFERENCE_SPACING, None, tel.REFERENCE_STEP)
                for i, j in grid.points}
        runs = {point: job.result() for point, job in jobs.items()}
    found = {point: run[0] for point, run in runs.items()}
    if cost is not None:
        cost["points"] = sum(run[1] for run in runs.values())
        cost["seconds"] = sum(run[2] for run in runs.values())
    return {(*key, point): value * 1e9 for point, run in found.items()
            for key, value in liberty.slowest(run).items()}


def flatten(tables):
    """Entries keyed (related, output, kind, figure, (i, j)) from interpolation.read_tables."""
    return {(*key, (i, j)): value for key, rows in tables.items()
            for i, row in enumerate(rows) for j, value in enumerate(row)}


def differences(reduced, every):
    """Reduced-schedule entry less the reference entry, for every entry of both."""
    if set(reduced) != set(every):
        odd = sorted(set(reduced) ^ set(every), key=str)[0]
        raise EquivalenceError(f"{odd} is in only one of the two schedules")
    if not every:
        raise EquivalenceError("no entry to compare")
    return {key: (reduced[key] - value, 100 * (reduced[key] - value) / value)
            for key, value in every.items()}


def summary(found):
    """Largest and median absolute difference in ps and in percent, with the entry of each largest."""
    ps = {key: abs(ns) * 1e3 for key, (ns, _) in found.items()}
    pct = {key: abs(share) for key, (_, share) in found.items()}
    return {"largest_ps": max(ps.items(), key=lambda item: (item[1], str(item[0]))),
            "largest_pct": max(pct.items(), key=lambda item: (item[1], str(item[0]))),
            "median_ps": statistics.median(ps.values()),
            "median_pct": statistics.median(pct.values())}


def beyond(found, tolerance=TOLERANCE):
    """Entries that differ by more than the share and by more than the time of tolerance."""
    share, ns = tolerance
    return sorted((key for key, (diff, pct) in found.items()
                   if abs(pct) > 100 * share and abs(diff) > ns), key=str)


def label(key):
    related, output, kind, figure, (i, j) = key
    return f"{related} to {output} {kind} {figure} at point ({i}, {j})"


def main():
    parser = argparse.ArgumentParser(
        description="the characteriser's Liberty against every cycle at the first schedule's gaps and step")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--cell", default="ectel_and2_1")
    parser.add_argument("--cells", default=str(ROOT / "char/cells.toml"))
    parser.add_argument("--netlists", default=str(ROOT / "build/extracted"))
    parser.add_argument("--liberty", help="default: the built Liberty of the corner")
    parser.add_argument("--work", default=str(ROOT / "build/equivalence"))
    args = parser.parse_args()

    start = time.monotonic()
    try:
        cells = tel.load_cells(args.cells, args.netlists)
        if args.cell not in cells:
            raise EquivalenceError(f"{args.cells}: no cell {args.cell}")
        cell = cells[args.cell]
        path = Path(args.liberty or ROOT / f"build/lib/{spice.CORNERS[args.corner]['lib']}.lib")
        slews, loads, tables = interpolation.read_tables(path, cell)
        if (tuple(slews), tuple(loads)) != (characterise.GRID.slews, characterise.GRID.loads):
            raise EquivalenceError(f"{path}: the grid is not the characteriser's")
        netlist = (Path(args.netlists) / f"{cell.name}.spice").resolve()
        cost = {}
        every = reference(cell, args.corner, netlist, Path(args.work) / args.corner / cell.name,
                          characterise.GRID, cost=cost)
        found = differences(flatten(tables), every)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"equivalence.py: {error}")

    result = summary(found)
    print(f"{cell.name} at {args.corner}: {path} against every cycle, "
          f"{tel.REFERENCE_SPACING.text()} apart, {tel.REFERENCE_STEP * 1e12:g} ps step")
    print(f"  {len(found)} entries")
    print(f"  largest {result['largest_ps'][1]:.3f} ps ({label(result['largest_ps'][0])})")
    print(f"  largest {result['largest_pct'][1]:.3f} % ({label(result['largest_pct'][0])})")
    print(f"  median {result['median_ps']:.3f} ps, {result['median_pct']:.3f} %")
    outside = beyond(found)
    for key in outside:
        print(f"  beyond {TOLERANCE[0]:.0%} and {TOLERANCE[1] * 1e3:g} ps: {label(key)} "
              f"{found[key][0] * 1e3:+.3f} ps, {found[key][1]:+.3f} %")
    print(f"  every cycle at every point: {cost['points']} accepted time points in "
          f"{cost['seconds']:.0f} core-seconds, {len(characterise.GRID.points)} runs on "
          f"{characterise.workers()} workers in {time.monotonic() - start:.0f} s")
    if outside:
        sys.exit(1)


if __name__ == "__main__":
    main()
