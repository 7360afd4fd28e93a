#!/usr/bin/env python3
"""Place TEL cells among kit cells in two-row pairs and run the kit's DRC deck on the array."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

ROW = 3.78
SITE = 0.48
KIT_CELLS = ["sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_tiehi", "sg13g2_tielo", "sg13g2_nand2_1",
             "sg13g2_nand2b_2", "sg13g2_xor2_1", "sg13g2_dfrbp_1", "sg13g2_dfrbpq_1"]
FLIPS = ["R0", "MY", "MX", "R180"]


def kit_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("abut: PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    if not path.is_file():
        raise SystemExit(f"abut: kit GDS not found: {path}")
    return path


def flip(name, x, y, width, height):
    """Transformation that puts a width x height cell in flip name at lower left (x, y)."""
    return {
        "R0": db.DTrans(db.DTrans.R0, db.DVector(x, y)),
        "MY": db.DTrans(db.DTrans.M90, db.DVector(x + width, y)),
        "MX": db.DTrans(db.DTrans.M0, db.DVector(x, y + height)),
        "R180": db.DTrans(db.DTrans.R180, db.DVector(x + width, y + height)),
    }[name]


def width_of(cell, layout):
    boundary = layout.layer(189, 4)
    box = cell.dbbox_per_layer(boundary)
    if box.empty():
        raise SystemExit(f"abut: {cell.name} has no prBoundary")
    return box.width(), box.height()


def build(cells, out, kit_cells=KIT_CELLS, flips=FLIPS, pairs=2):
    """Pairs of rows sharing a VDD rail; each pair is shifted by one site from the one below."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(kit_gds()))
    tel = []
    for path in cells:
        path = Path(path)
        if not path.is_file():
            raise SystemExit(f"abut: layout not found: {path}")
        before = {cell.cell_index() for cell in layout.each_cell()}
        layout.read(str(path))
        added = [cell for cell in layout.each_cell() if cell.cell_index() not in before]
        names = [cell.name for cell in added if cell.name == path.stem]
        if not names:
            raise SystemExit(f"abut: {path} has no cell {path.stem}")
        tel.append(layout.cell(path.stem))
    kit = []
    for name in kit_cells:
        cell = layout.cell(name)
        if cell is None:
            raise SystemExit(f"abut: kit cell {name} not found")
        kit.append(cell)

    top = layout.create_cell("abut_" + "_".join(cell.name for cell in tel))
    placed = []
    for pair in range(pairs):
        y = pair * 2 * ROW
        x = pair * SITE
        if pair:
            fill = layout.cell("sg13g2_fill_1")
            top.insert(db.DCellInstArray(fill.cell_index(), flip("MX", 0, y, SITE, ROW)))
            top.insert(db.DCellInstArray(fill.cell_index(), flip("R0", 0, y + ROW, SITE, ROW)))
        step = 0
        for cell in tel:
            for name in flips:
                neighbour = kit[(step + pair) % len(kit)]
                x += stack(top, neighbour, x, y, step + pair)
                width, height = width_of(cell, layout)
                top.insert(db.DCellInstArray(cell.cell_index(), flip(name, x, y, width, height)))
                placed.append((cell.name, name, x, y))
                x += width
                step += 1
        x += stack(top, kit[(step + pair) % len(kit)], x, y, step + pair)
    layout.write(str(out))
    return top.name, placed


def stack(top, cell, x, y, parity):
    """One kit cell in each row of a pair, facing the shared VSS rail."""
    layout = top.layout()
    width, _ = width_of(cell, layout)
    lower, upper = ("MX", "R0") if parity % 2 == 0 else ("R180", "MY")
    top.insert(db.DCellInstArray(cell.cell_index(), flip(lower, x, y, width, ROW)))
    top.insert(db.DCellInstArray(cell.cell_index(), flip(upper, x, y + ROW, width, ROW)))
    return width


# rules an abutment can break; a run whose report lacks one lost a deck on the way
ABUTMENT_RULES = ["Act.b", "pSD.b", "pSD.d", "NW.b", "NBL.b", "NBL.e", "nmosi.b", "nmosi.c", "M1.b"]


def run_drc(gds, topcell, folder, options=(), checked=ABUTMENT_RULES, cores=None):
    """Marker counts by rule, zeros included, from one run of the kit's DRC runner."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("abut: PDK_ROOT is not set")
    deck = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.lyrdb"):
        old.unlink()
    # with more than one part the runner starts one KLayout a rule table, about 4 s each,
    # which on these small arrays costs more than the parts save
    if cores is None:
        cores = os.environ.get("ABUT_CORES", "1")
    # the runner hands its density thread count, all the host's cores by default, to every
    # deck; KLayout's maximal deck has crashed (exit 11) with 8 threads beside the other
    # own-test jobs, and an array this small gains nothing from them
    command = [sys.executable, str(deck), f"--path={gds}", f"--topcell={topcell}",
               f"--run_dir={folder}", f"--mp={cores}", f"--density_thr={cores}", "--no_density",
               *options]
    with open(folder / "drc.log", "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, check=False)

    # several decks leave a merged *_full report, a single deck only its own
    reports = list(folder.glob("*_full.lyrdb")) or list(folder.glob("*.lyrdb"))
    if len(reports) != 1:
        raise SystemExit(f"abut: the DRC run left {len(reports)} reports; see {folder / 'drc.log'}")
    report = rdb.ReportDatabase()
    report.load(str(reports[0]))
    counts = {category.name(): category.num_items() for category in report.each_category()}
    unchecked = [rule for rule in checked if rule not in counts]
    if unchecked:
        raise SystemExit(f"abut: the DRC run did not check {', '.join(unchecked)}; see {folder / 'drc.log'}")
    return counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", help="GDS files of TEL cells, one cell each")
    parser.add_argument("--out", default="build/abut", help="run folder")
    args = parser.parse_args()

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "abut.gds"
    topcell, placed = build(args.cells, gds)
    counts = {rule: count for rule, count in run_drc(gds, topcell, folder).items() if count}
    print(f"{len(placed)} TEL cells among {', '.join(KIT_CELLS)} in {gds}")
    for rule, count in sorted(counts.items()):
        print(f"  {rule}: {count}")
    if counts:
        print(f"abut: {sum(counts.values())} violations")
        return 1
    print("abut: no violation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
