#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import liberty
from liberty import LibertyError

# the point: a 50 ps input slew into one ectel_buf_1 input pin
SLEW_NS = 0.05
LOAD_CELL, LOAD_PIN = "ectel_buf_1", "A"

# overlap limit
CLOCK = "CK"
# budget for the CK tree's skew between a driver and its loads. A block whose
# tree skews more needs a larger limit.
CK_SKEW_NS = 0.05
# the table point's load (2 fF) lies under one input pin (3.4 fF at ss), and
# fanout, wire and a slower CK edge lengthen the fall. 50 ps covers about
# 14 fF at ss.
MARGIN_NS = 0.05

BEGIN = "  // specify block written by char/specify.py from {source}"
LIMIT = re.compile(r"^(\s*parameter\s+overlap_limit\s*=\s*)([^;]*);", re.M)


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


def entry(table, i, j, label):
    try:
        return table.numbers("values")[i][j]
    except IndexError:
        raise LibertyError(f"{label}: no entry ({i}, {j})") from None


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
                    arc[edge] = entry(tables[0], i, j, f"{cell_name} {related} to {pin.args[0]}")
    return found


def clock_falls(lib):
    """Every CK to output fall delay of the library at the specify point, as (ns, cell, pin)."""
    i, j = point(lib)
    falls = []
    for cell in lib.find("cell"):
        for pin in cell.find("pin"):
            for timing in pin.find("timing"):
                if timing.attrs.get("related_pin") != CLOCK:
                    continue
                for table in timing.find("cell_fall"):
                    label = f"{cell.args[0]} {CLOCK} to {pin.args[0]}"
                    delay = entry(table, i, j, label)
                    if not math.isfinite(delay) or delay <= 0:
                        raise LibertyError(f"{label}: fall delay {delay:g} is not positive")
                    falls.append((delay, cell.args[0], pin.args[0]))
    if not falls:
        raise LibertyError(f"no {CLOCK} to output fall delay in the library")
    return falls


def overlap_limit(slow):
    """The slowest CK fall at ss plus skew and margin, rounded up to 1 ps, and that arc."""
    slowest = max(clock_falls(slow))
    return math.ceil(round((slowest[0] + CK_SKEW_NS + MARGIN_NS) * 1000, 6)) / 1000, slowest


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


def module_span(text, module):
    match = re.search(rf"^module\s+{module}\b.*?^endmodule", text, re.S | re.M)
    if not match:
        raise ValueError(f"no module {module}")
    return match


def rewrite(text, module, specify):
    """The Verilog text with the module's specify block replaced or added, or removed for an empty one."""
    match = module_span(text, module)
    body = match.group(0)
    body = re.sub(r"\n\n(  // specify block written by[^\n]*\n)?  specify\n.*?  endspecify\n",
                  "\n", body, flags=re.S)
    if specify:
        body = body.replace("\nendmodule", "\n\n" + specify + "\nendmodule")
    return text[:match.start()] + body + text[match.end():]


def set_limit(text, module, value):
    """The Verilog text with the module's overlap_limit parameter set to value ns."""
    match = module_span(text, module)
    body, count = LIMIT.subn(rf"\g<1>{value:.3f};", match.group(0))
    if count != 1:
        raise ValueError(f"module {module} has {count} overlap_limit parameters, not one")
    return text[:match.start()] + body + text[match.end():]


def model(text, cell, typical, source, limit):
    """A cell's model with the typical delays and the overlap limit, or None for a cell without arcs.

    A cell that the Liberty does not hold yet keeps no specify block and gets the limit alone."""
    if not typical.find("cell", cell):
        return set_limit(rewrite(text, cell, ""), cell, limit)
    i, j = point(typical)
    arcs = delays(typical, cell, i, j)
    if not arcs:
        return None
    return set_limit(rewrite(text, cell, block(arcs, source)), cell, limit)


def main():
    parser = argparse.ArgumentParser(
        description="Verilog model with specify delays from the typical Liberty and overlap_limit from the slow one")
    parser.add_argument("model", help="behavioural model verilog/CELL.v")
    parser.add_argument("--lib", default="lib/ectel_typ_1p20V_25C.lib")
    parser.add_argument("--slow", default="lib/ectel_slow_1p08V_125C.lib")
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args()

    try:
        typical = liberty.read(args.lib)
        slow = liberty.read(args.slow)
        limit, (fall, cell, pin) = overlap_limit(slow)
        source = Path(args.model)
        original = source.read_text()
        text = model(original, source.stem, typical, Path(args.lib).name, limit)
    except (OSError, ValueError) as error:
        sys.exit(f"specify.py: {error}")

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if text is None:
        out.write_text(original)
        print(f"{out}: no arcs, copied")
        return
    out.write_text(text)
    if not typical.find("cell", source.stem):
        print(f"{out}: {source.stem} is not in {args.lib}, so the model has no specify block")
    print(f"{out}: overlap_limit {limit:.3f} ns from {cell} {CLOCK} to {pin} fall {fall:.4f} ns "
          f"+ skew {CK_SKEW_NS:g} + margin {MARGIN_NS:g}")


if __name__ == "__main__":
    main()
