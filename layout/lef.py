#!/usr/bin/env python3
import argparse
import os
import re
import sys

import klayout.db as db

SITE = "ectel_2row"
SITE_WIDTH = 480
SITE_HEIGHT = 7560

BOUNDARY = (189, 4)
METALS = (
    ("Metal1", (8, 0), (8, 2), (8, 25)),
    ("Metal2", (10, 0), (10, 2), (10, 25)),
)
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}

HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


class LefError(Exception):
    pass


def number(nm):
    sign = "-" if nm < 0 else ""
    whole, fraction = divmod(abs(nm), 1000)
    if fraction == 0:
        return f"{sign}{whole}"
    return f"{sign}{whole}.{fraction:03d}".rstrip("0")


# verilog ports

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+|\S")
TYPE_WORDS = {"wire", "reg", "logic", "tri", "tri0", "tri1", "wand", "wor",
              "supply0", "supply1", "signed", "unsigned", "var"}


def strip_verilog(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"\bfunction\b.*?\bendfunction\b", " ", text, flags=re.S)
    text = re.sub(r"\btask\b.*?\bendtask\b", " ", text, flags=re.S)
    return re.sub(r"`[^\n]*", " ", text)


def bus_bits(tokens, start, path):
    end = tokens.index("]", start)
    body = tokens[start + 1:end]
    if len(body) != 3 or body[1] != ":" or not (body[0].isdigit() and body[2].isdigit()):
        raise LefError(f"{path}: unsupported bus range [{' '.join(body)}]")
    left, right = int(body[0]), int(body[2])
    step = 1 if right >= left else -1
    return end + 1, list(range(left, right + step, step))


def verilog_ports(path, module):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"cannot read Verilog {path}: {error}")

    tokens = TOKEN.findall(strip_verilog(text))
    start = None
    for index in range(len(tokens) - 1):
        if tokens[index] in ("module", "macromodule") and tokens[index + 1] == module:
            start = index + 2
            break
    if start is None:
        raise LefError(f"{path}: no module {module}")

    ports = {}
    direction = None
    bits = None
    index = start
    while index < len(tokens) and tokens[index] != "endmodule":
        token = tokens[index]
        if token in DIRECTIONS:
            direction = DIRECTIONS[token]
            bits = None
        elif direction is None:
            pass
        elif token in (";", ")"):
            direction = None
        elif token in TYPE_WORDS or token == ",":
            pass
        elif token == "[":
            index, bits = bus_bits(tokens, index, path)
            continue
        elif token == "=":
            direction = None
        elif re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", token):
            name = token.lstrip("\\")
            names = [name] if bits is None else [f"{name}[{bit}]" for bit in bits]
            for pin in names:
                ports.setdefault(pin, direction)
        index += 1
    if index == len(tokens):
        raise LefError(f"{path}: module {module} has no endmodule")
    return ports


# layout

def read_layout(path):
    if not os.path.isfile(path):
        raise LefError(f"no such GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unreadable"
        raise LefError(f"cannot read GDS {path}: {reason}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{path}: expected exactly one top cell, found {len(tops)}")
    return layout, tops[0]


def to_nm(layout, value):
    nm = value * layout.dbu * 1000
    if abs(nm - round(nm)) > 1e-6:
        raise LefError(f"coordinate {value * layout.dbu} um is off the 1 nm grid")
    return round(nm)


def gather(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return None
    return cell.begin_shapes_rec(index)


def region_of(layout, cell, *specs):
    region = db.Region()
    for spec in specs:
        shapes = gather(layout, cell, spec)
        if shapes is not None:
            region.insert(db.Region(shapes))
    return region.merged()


def labels_of(layout, cell, spec):
    shapes = gather(layout, cell, spec)
    if shapes is None:
        return []
    labels = []
    for text in db.Texts(shapes).each():
        labels.append((text.string, text.trans.disp))
    return sorted(labels, key=lambda label: (label[0], label[1].x, label[1].y))


def cell_size(layout, cell, path):
    boundary = region_of(layout, cell, BOUNDARY)
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"{path}: expected one prBoundary rectangle on 189/4")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{path}: prBoundary does not start at (0,0)")
    return to_nm(layout, box.width()), to_nm(layout, box.height())


def rectangles(layout, region, where):
    boxes = []
    for polygon in region.each():
        if not polygon.is_rectilinear():
            raise LefError(f"{where}: non-rectilinear shape {polygon}")
        slabs = sorted((piece.bbox() for piece in
                        polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)),
                       key=lambda box: (box.bottom, box.left))

        # stack slabs of equal span
        stacked = []
        for slab in slabs:
            for position, box in enumerate(stacked):
                if box.top == slab.bottom and box.left == slab.left and box.right == slab.right:
                    stacked[position] = db.Box(box.left, box.bottom, box.right, slab.top)
                    break
            else:
                stacked.append(slab)
        boxes.extend(stacked)

    rects = [tuple(to_nm(layout, value) for value in (box.left, box.bottom, box.right, box.top))
             for box in boxes]
    return sorted(rects, key=lambda rect: (rect[1], rect[0], rect[3], rect[2]))


def extract(layout, cell, path):
    pins = {}
    obstructions = {}
    for name, drawn, pin, label in METALS:
        metal = region_of(layout, cell, drawn, pin)
        polygons = list(metal.each())
        owners = [set() for _ in polygons]

        for text, point in labels_of(layout, cell, label):
            hits = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
            if not hits:
                raise LefError(f"{path}: label {text} at ({point.x * layout.dbu:g}, "
                               f"{point.y * layout.dbu:g}) is not on {name}")
            for index in hits:
                owners[index].add(text)

        free = db.Region()
        for polygon, names in zip(polygons, owners):
            if len(names) > 1:
                raise LefError(f"{path}: labels {', '.join(sorted(names))} share one {name} shape")
            if names:
                pins.setdefault(names.pop(), {}).setdefault(name, db.Region()).insert(polygon)
            else:
                free.insert(polygon)

        if not free.is_empty():
            obstructions[name] = rectangles(layout, free, f"{path} {name} obstruction")

    for pin, layers in pins.items():
        for name in layers:
            layers[name] = rectangles(layout, layers[name].merged(), f"{path} pin {pin}")
    return pins, obstructions


# lef text

def geometry_lines(layers, indent):
    lines = []
    for name, _, _, _ in METALS:
        if name not in layers:
            continue
        lines.append(f"{indent}LAYER {name} ;")
        for rect in layers[name]:
            lines.append(f"{indent}  RECT {' '.join(number(value) for value in rect)} ;")
    return lines


def macro_lef(gds_path, verilog_path, site):
    layout, cell = read_layout(gds_path)
    macro = cell.name
    width, height = cell_size(layout, cell, gds_path)
    ports = verilog_ports(verilog_path, macro)
    pins, obstructions = extract(layout, cell, gds_path)

    for port in ports:
        if port not in SUPPLIES and port not in pins:
            raise LefError(f"{gds_path}: Verilog port {port} has no label in {macro}")
    for pin in sorted(pins):
        if pin not in SUPPLIES and pin not in ports:
            raise LefError(f"{gds_path}: label {pin} is not a port of Verilog module {macro}")
    for supply in SUPPLIES:
        if supply not in pins:
            raise LefError(f"{gds_path}: no {supply} label in {macro}")

    lines = [HEADER, f"MACRO {macro}",
             "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {macro} 0 0 ;",
             f"  SIZE {number(width)} BY {number(height)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {site} ;"]

    order = [port for port in ports if port not in SUPPLIES] + list(SUPPLIES)
    for pin in order:
        lines.append(f"  PIN {pin}")
        if pin in SUPPLIES:
            lines += ["    DIRECTION INOUT ;",
                      f"    USE {SUPPLIES[pin]} ;",
                      "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {ports[pin]} ;",
                      "    USE SIGNAL ;"]
        lines.append("    PORT")
        lines += geometry_lines(pins[pin], "      ")
        lines += ["    END", f"  END {pin}"]

    if obstructions:
        lines.append("  OBS")
        lines += geometry_lines(obstructions, "    ")
        lines.append("  END")

    lines += [f"END {macro}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def site_lef(site):
    lines = [HEADER, f"SITE {site}",
             "  CLASS CORE ;",
             "  SYMMETRY X Y ;",
             f"  SIZE {number(SITE_WIDTH)} BY {number(SITE_HEIGHT)} ;",
             f"END {site}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lef.py", description="Write LEF for an ectel cell.")
    parser.add_argument("--gds", help="cell layout")
    parser.add_argument("--verilog", help="Verilog model giving the port directions")
    parser.add_argument("--site", default=SITE, help=f"site name (default {SITE})")
    parser.add_argument("--site-lef", action="store_true", help="write the site file instead")
    parser.add_argument("-o", "--output", required=True, help="LEF file to write")
    args = parser.parse_args(argv)

    try:
        if args.site_lef:
            if args.gds or args.verilog:
                raise LefError("--site-lef takes no --gds or --verilog")
            text = site_lef(args.site)
        else:
            if not args.gds or not args.verilog:
                raise LefError("--gds and --verilog are both required")
            text = macro_lef(args.gds, args.verilog, args.site)

        folder = os.path.dirname(args.output)
        if folder:
            os.makedirs(folder, exist_ok=True)
        with open(args.output, "w", encoding="utf-8", newline="\n") as handle:
            handle.write(text)
    except (LefError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"lef.py: error: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
