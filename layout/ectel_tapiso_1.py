import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import CONT, Canvas, Mirror, Strip, poly_contact, rule, vpw_tie  # noqa: E402
from frame import HEIGHT, RAIL_HALF, SITE, Frame  # noqa: E402
from schematic import devices  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NAME = "ectel_tapiso_1"
SITES = 16


def draw_half(view, frame, width, length):
    """Two MOS capacitors and a wide VPW tie below the VSS rail."""
    left, right = frame.nmos_x
    low = frame.nmos_y[0]
    gap = (frame.pmos_low[1] + low) / 2

    capacitors = Strip(left, low, ["VPW", "VPW", "VPW"],
                       [("VDD", width), ("VDD", width)], length)
    capacitors.draw(view)

    # tie at the far end of the window
    tie_bar, via_x, via_y = vpw_tie(view, right, low, low + width)

    # gates joined across the gap and strapped to the VDD rail beside the window
    pad = CONT / 2 + rule("Cnt.d")
    metal_half = CONT / 2 + rule("M1.c1")
    gate_x = capacitors.bars[0][0] - rule("M1.b") - metal_half - 0.01
    bridge = (low - rule("Gat.c") - 0.20, low - rule("Gat.c"))
    view.box("GatPoly", gate_x - pad, bridge[0], capacitors.gates[-1][1], bridge[1])
    for gate in capacitors.gates:
        view.box("GatPoly", gate[0], bridge[0], gate[1], low)
    metal = poly_contact(view, gate_x, sum(bridge) / 2)
    view.box("Metal1", metal[0], RAIL_HALF, metal[2], metal[3])

    # VPW comb in the gap
    strap = (gap - 0.30, gap - 0.10)
    for bar in capacitors.bars + [tie_bar]:
        view.box("Metal1", bar[0], strap[0], bar[2], bar[3])
    view.box("Metal1", capacitors.bars[0][0], strap[0], tie_bar[2], strap[1])
    return via_x, via_y


def build(path):
    sizes = devices(ROOT / "cells" / f"{NAME}.cdl", NAME)
    shapes = {(device["w"], device["l"]) for device in sizes.values()}
    if len(sizes) != 4 or len(shapes) != 1:
        raise ValueError("the tap is drawn as four equal capacitors, two each side of VSS")
    width, length = shapes.pop()

    frame = Frame(SITES * SITE)
    canvas = Canvas(NAME)
    frame.draw(canvas)
    via_x, via_y = draw_half(canvas, frame, width, length)
    draw_half(Mirror(canvas, HEIGHT), frame, width, length)

    half = rule("Mn.a") / 2
    canvas.pin("Metal2", "VPW", via_x - half, via_y - 0.145, via_x + half, HEIGHT - via_y + 0.145)
    canvas.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{NAME}.gds")
