#!/usr/bin/env python3
import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import characterise
import liberty
import spice
import tel

ROOT = Path(__file__).resolve().parent.parent

# slews added to the grid because delay is concave in slew
ADDED_NS = [0.08, 0.2, 0.5]

TABLES = {"delay": "cell_{}", "slew": "{}_transition"}


def midpoints(axis):
    return [math.sqrt(low * high) for low, high in zip(axis, axis[1:])]


def interpolate(axis, values, point):
    for low in range(len(axis) - 1):
        if axis[low] <= point <= axis[low + 1]:
            share = (point - axis[low]) / (axis[low + 1] - axis[low])
            return values[low] + share * (values[low + 1] - values[low])
    raise ValueError(f"{point:.4g} lies outside {axis[0]:.4g} to {axis[-1]:.4g}")


def bilinear(slews, loads, rows, slew, load):
    at_slew = [interpolate(slews, [row[j] for row in rows], slew) for j in range(len(loads))]
    return interpolate(loads, at_slew, load)


def read_tables(path, cell):
    """Slew and load axes (ns, pF) and every delay and slew table of one cell."""
    library = liberty.read(path)
    template = library.one("lu_table_template", "delay_template")
    slews, loads = template.numbers("index_1")[0], template.numbers("index_2")[0]
    tables = {}
    for output in cell.outputs:
        for timing in library.one("cell", cell.name).one("pin", output).find("timing"):
            for kind in ("rise", "fall"):
                for figure, name in TABLES.items():
                    if not timing.find(name.format(kind)):
                        continue
                    rows = timing.one(name.format(kind)).numbers("values")
                    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
                        raise liberty.LibertyError(f"{path}: {name.format(kind)} of "
                                                   f"{output} is not {len(slews)} by {len(loads)}")
                    tables[(timing.attrs["related_pin"], output, kind, figure)] = rows
    if not tables:
        raise liberty.LibertyError(f"{path}: no delay table of {cell.name}")
    return slews, loads, tables


def without_added(slews, tables):
    """The axis and tables of the grid before the added slews."""
    dropped = []
    for added in ADDED_NS:
        found = [i for i, slew in enumerate(slews) if math.isclose(slew, added, rel_tol=1e-6)]
        if len(found) != 1:
            raise ValueError(f"the slew axis holds no single {added} ns")
        dropped += found
    kept = [i for i in range(len(slews)) if i not in dropped]
    return ([slews[i] for i in kept],
            {key: [rows[i] for i in kept] for key, rows in tables.items()})


def simulate(cell, corner, netlist, folder, slew_ns, load_pf, spacing):
    """The characteriser's transient of every cycle at one point, each arc the slowest
    of its cycles (ns)."""
    found = characterise.run_point(cell, corner, netlist, folder, slew_ns, load_pf, spacing)[0]
    return {key: value * 1e9 for key, value in liberty.slowest(found).items()}


def errors(simulated, slews, loads, tables, slew, load):
    """Simulated figure less the tables' linear interpolation, for every table."""
    if set(simulated) != set(tables):
        odd = sorted(set(simulated) ^ set(tables))[0]
        raise ValueError(f"{' '.join(odd)} is in only one of the run and the tables")
    found = []
    for key, value in sorted(simulated.items()):
        expected = bilinear(slews, loads, tables[key], slew, load)
        related, output, kind, figure = key
        found.append({"arc": f"{related} to {output} {kind}", "figure": figure,
                      "slew": slew, "load": load, "simulated": value, "table": expected,
                      "ps": (value - expected) * 1e3, "pct": 100 * (value - expected) / expected})
    return found


def worst(found, figure, measure):
    picked = [entry for entry in found if entry["figure"] == figure]
    if not picked:
        raise ValueError(f"no {figure} error")
    return max(picked, key=lambda entry: abs(entry[measure]))


def describe(entry):
    return f"{entry['arc']}, {entry['slew']:.4g} ns, {entry['load'] * 1e3:.3g} fF"


def main():
    parser = argparse.ArgumentParser(
        description="characteriser runs at the grid's geometric midpoints against linear interpolation")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--cell", default="ectel_buf_1")
    parser.add_argument("--cells", default=str(ROOT / "char/cells.toml"))
    parser.add_argument("--netlists", default=str(ROOT / "build/extracted"))
    parser.add_argument("--liberty", help="default: the committed Liberty of the corner")
    parser.add_argument("--work", default=str(ROOT / "build/interpolation"))
    parser.add_argument("--workers", type=int, default=characterise.workers())
    args = parser.parse_args()

    start = time.monotonic()
    cells = tel.load_cells(args.cells, args.netlists)
    if args.cell not in cells:
        raise ValueError(f"{args.cells}: no cell {args.cell}")
    cell = cells[args.cell]
    path = Path(args.liberty or ROOT / f"lib/{spice.CORNERS[args.corner]['lib']}.lib")
    slews, loads, tables = read_tables(path, cell)
    spacing = liberty.spacing(path.read_text(), cell.name)
    coarse_slews, coarse_tables = without_added(slews, tables)
    grids = {f"without {', '.join(f'{s:g}' for s in ADDED_NS)} ns": (coarse_slews, coarse_tables),
             "with them": (slews, tables)}

    points = {name: [(s, l) for s in midpoints(axis) for l in midpoints(loads)]
              for name, (axis, _) in grids.items()}
    unique = sorted({point for found in points.values() for point in found})
    netlist = (Path(args.netlists) / f"{cell.name}.spice").resolve()
    base = Path(args.work) / args.corner / cell.name
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        jobs = {point: pool.submit(simulate, cell, args.corner, netlist,
                                   base / f"s{point[0]:.4g}_l{point[1]:.4g}", *point, spacing)
                for point in unique}
        runs = {point: job.result() for point, job in jobs.items()}

    print(f"{cell.name} at {args.corner} against {path}")
    for name, (axis, grid_tables) in grids.items():
        found = [entry for point in points[name]
                 for entry in errors(runs[point], axis, loads, grid_tables, *point)]
        print(f"{name}: {len(points[name])} midpoints")
        for figure in TABLES:
            share, size = worst(found, figure, "pct"), worst(found, figure, "ps")
            print(f"  {figure}: largest {share['pct']:+.2f}% ({describe(share)}), "
                  f"largest {size['ps']:+.2f} ps ({describe(size)})")
    print(f"{len(unique)} runs on {args.workers} workers in {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
