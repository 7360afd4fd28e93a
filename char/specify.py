#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import liberty
from liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent

# the point: a 50 ps input slew into one ectel_buf_1 input pin
SLEW_NS = 0.05
LOAD_CELL, LOAD_PIN = "ectel_buf_1", "A"

BEGIN = "  // specify block written by char/specify.py from {source}"


def nearest(index, target):
    """Position of the index entry nearest to target, which must lie inside the index."""
    if not index:
        raise LibertyError("empty index")
    if not index[0] <= target <= index[-1]:
        raise LibertyError(f"{target:g} lies outside the table's range "
                           f"{index[0]:g} to {index[-1]:g}")
    return min(range(len(index)), key=lambda i: (abs(index[i] - target), i))


def point(lib):
    template = lib.one("lu_table_template", "delay_template")
    slews = template.numbers("index_1")[0]
    loads = template.numbers("index_2")[0]
    load = float(lib.one("cell", LOAD_CELL).one("pin", LOAD_PIN).attrs["capacitance"])
    return nearest(slews, SLEW_NS), nearest(loads, load)


def delays(lib, cell_name, i, j):
    """Rise and fall delays of each arc of a cell, in ns, at one table point."""
    found = {}
    cell = lib.one("cell", cell_name)
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            related = timing.attrs.get("related_pin")
            if not related:
                raise LibertyError(f"{cell_name} pin {pin.args[0]}: timing with no related_pin")
            arc = found.setdefault((related, pin.args[0]), {})
            for edge in ("rise", "fall"):
                tables = timing.find(f"cell_{edge}")
                if tables:
                    rows = tables[0].numbers("values")
                    try:
                        arc[edge] = rows[i][j]
                    except IndexError:
                        raise LibertyError(f"{cell_name} {related} to {pin.args[0]}: "
                                           f"no entry ({i}, {j})") from None
    return found


def block(arcs, source):
    lines = [BEGIN.format(source=source), "  specify"]
    for (related, output), edges in sorted(arcs.items()):
        if "rise" in edges and "fall" in edges:
            value = f"({edges['rise']:.4f}, {edges['fall']:.4f})"
        elif "rise" in edges:
            value = f"{edges['rise']:.4f}"
        else:
            value = f"{edges['fall']:.4f}"
        lines.append(f"    ({related} => {output}) = {value};")
    lines.append("  endspecify")
    return "\n".join(lines)


def rewrite(text, module, specify):
    """The Verilog text with the module's specify block replaced or added."""
    match = re.search(rf"^module\s+{module}\b.*?^endmodule", text, re.S | re.M)
    if not match:
        raise ValueError(f"no module {module}")
    body = match.group(0)
    body = re.sub(r"\n\n(  // specify block written by[^\n]*\n)?  specify\n.*?  endspecify\n",
                  "\n", body, flags=re.S)
    body = body.replace("\nendmodule", "\n\n" + specify + "\nendmodule")
    return text[:match.start()] + body + text[match.end():]


def main():
    parser = argparse.ArgumentParser(description="specify blocks from the typical Liberty")
    parser.add_argument("--lib", default="lib/ectel_typ_1p20V_25C.lib")
    parser.add_argument("--verilog", default="verilog")
    args = parser.parse_args()

    lib = liberty.read(args.lib)
    i, j = point(lib)
    for cell in lib.find("cell"):
        name = cell.args[0]
        arcs = delays(lib, name, i, j)
        if not arcs:
            continue
        path = Path(args.verilog) / f"{name}.v"
        text = rewrite(path.read_text(), name, block(arcs, Path(args.lib).as_posix()))
        path.write_text(text)
        print(f"{path}: {len(arcs)} paths at slew index {i}, load index {j}")


if __name__ == "__main__":
    main()
