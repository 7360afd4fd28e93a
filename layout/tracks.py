#!/usr/bin/env python3
"""Signal pins that cover no crossing of the technology LEF's Metal1 and Metal2 tracks."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

EPSILON = 1e-6


def tech_tracks(path=None):
    """(x pitch, x offset, y pitch, y offset) from Metal2 (vertical) and Metal1 (horizontal)."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ValueError("PDK_ROOT is not set")
        path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"technology LEF not found: {path}")
    layers = {}
    for name, body in re.findall(r"^LAYER\s+(\S+)(.*?)^END\s+\1", path.read_text(), re.M | re.S):
        fields = dict(re.findall(r"^\s*(DIRECTION|PITCH|OFFSET)\s+(\S+)\s*;", body, re.M))
        layers[name] = fields
    try:
        metal1, metal2 = layers["Metal1"], layers["Metal2"]
        if metal1["DIRECTION"] != "HORIZONTAL" or metal2["DIRECTION"] != "VERTICAL":
            raise ValueError(f"{path}: Metal1 must run horizontal and Metal2 vertical")
        return (float(metal2["PITCH"]), float(metal2.get("OFFSET", 0)),
                float(metal1["PITCH"]), float(metal1.get("OFFSET", 0)))
    except KeyError as missing:
        raise ValueError(f"{path}: no {missing.args[0]} for Metal1 or Metal2") from None


def pins(text):
    """{(macro, pin): (use, [(layer, x1, y1, x2, y2)])} from a LEF text."""
    found = {}
    macro = pin = layer = None
    use = None
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.replace(";", " ").split()
        if not words:
            continue
        head = words[0]
        if head == "MACRO":
            macro = words[1]
        elif head == "PIN" and macro:
            pin, use, layer = words[1], None, None
            found[(macro, pin)] = [None, []]
        elif head == "USE" and pin:
            found[(macro, pin)][0] = words[1]
        elif head == "LAYER" and pin:
            layer = words[1]
        elif head == "RECT" and pin:
            if layer is None or len(words) != 5:
                raise ValueError(f"line {number}: cannot read {raw.strip()!r}")
            try:
                found[(macro, pin)][1].append((layer, *map(float, words[1:5])))
            except ValueError:
                raise ValueError(f"line {number}: cannot read {raw.strip()!r}") from None
        elif head == "END" and len(words) > 1 and pin and words[1] == pin:
            pin = None
    if not found:
        raise ValueError("no PIN in the LEF")
    return found


def covers(low, high, pitch, offset):
    first = math.ceil((low - offset) / pitch - EPSILON)
    return offset + first * pitch <= high + EPSILON


def off_track(text, tracks):
    """Signal pins with no rectangle that holds a track crossing."""
    x_pitch, x_offset, y_pitch, y_offset = tracks
    missing = []
    for (macro, pin), (use, rects) in sorted(pins(text).items()):
        if use != "SIGNAL":
            continue
        if not any(covers(x1, x2, x_pitch, x_offset) and covers(y1, y2, y_pitch, y_offset)
                   for _, x1, y1, x2, y2 in rects):
            missing.append(f"{macro}/{pin}")
    return missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lef", nargs="+")
    parser.add_argument("--tech", help="technology LEF (default: the kit's)")
    args = parser.parse_args()
    try:
        tracks = tech_tracks(args.tech)
        bad = []
        for path in args.lef:
            path = Path(path)
            if not path.is_file():
                raise ValueError(f"LEF not found: {path}")
            bad += off_track(path.read_text(), tracks)
    except ValueError as error:
        print(f"tracks: {error}", file=sys.stderr)
        return 2
    for name in bad:
        print(f"off track: {name}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
