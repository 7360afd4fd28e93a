import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import Canvas, Mirror, Strip, poly_contact, rule, vpw_tie  # noqa: E402
from frame import HEIGHT, RAIL_HALF, SITE, VSS_Y, Frame  # noqa: E402
from schematic import devices  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NAME = "ectel_buf_1"
SITES = 15
SPINE = (1.30, 1.50)


def draw_half(view, frame, size, rails):
    """One rail's dynamic stage and output inverter, below the VSS rail."""
    a, x, m, y = rails
    nmos_low = frame.nmos_y[0]
    pmos_top = frame.pmos_low[1]
    left = frame.nmos_x[0]

    # pull-down stack and output inverter NMOS
    stack = Strip(left, nmos_low, ["VSS", m, x],
                  [(a, size["stack"]), (a, size["stack"])], size["l"])
    stack.draw(view)
    inverter_n = Strip(stack.x1 + rule("Act.b"), nmos_low, ["VSS", y],
                       [(x, size["inv_n"])], size["l"])
    inverter_n.draw(view)

    # precharge PMOS under the stack, output PMOS under the inverter
    precharge = Strip(left, pmos_top,
                      [m, "VDD", x], [("CK", size["pre_m"]), ("CK", size["pre_x"])],
                      size["l"], up=False)
    inverter_p = Strip(inverter_n.diff[0][0], pmos_top, ["VDD", y],
                       [(x, size["inv_p"])], size["l"], up=False)
    precharge.draw(view)
    inverter_p.draw(view)

    gap = (pmos_top + nmos_low) / 2

    # supply straps
    for bar in (precharge.bars[1], inverter_p.bars[0]):
        view.box("Metal1", bar[0], RAIL_HALF, bar[2], bar[3])
    for bar in (stack.bars[0], inverter_n.bars[0]):
        view.box("Metal1", bar[0], bar[1], bar[2], VSS_Y - RAIL_HALF)

    # inverter gate straight through the gap, contacted beside it
    gate = inverter_n.gates[0]
    view.box("GatPoly", gate[0], pmos_top, gate[1], nmos_low)
    contact_x = inverter_n.contact_x(0)
    pad = rule("Cnt.a") / 2 + rule("Cnt.d")
    view.box("GatPoly", contact_x - pad, gap - pad, gate[1], gap + pad)
    metal = poly_contact(view, contact_x, gap)

    # node x: precharge drain, stack top, inverter gate
    x_bar_p = precharge.bars[2]
    x_bar_n = stack.bars[2]
    view.box("Metal1", x_bar_p[0], x_bar_p[1], x_bar_p[2], x_bar_n[1])
    view.box("Metal1", x_bar_p[0], gap - 0.10, metal[2], gap + 0.10)

    # node m: precharge drain to the middle of the stack
    m_bar_p = precharge.bars[0]
    m_bar_n = stack.bars[1]
    view.box("Metal1", m_bar_p[0], m_bar_p[1], m_bar_p[2], gap + 0.18)
    view.box("Metal1", m_bar_p[0], gap - 0.02, m_bar_n[2], gap + 0.18)
    view.box("Metal1", m_bar_n[0], gap - 0.02, m_bar_n[2], m_bar_n[3])

    # output rail
    y_bar_p = inverter_p.bars[1]
    y_bar_n = inverter_n.bars[1]
    view.box("Metal1", y_bar_p[0], y_bar_p[1], y_bar_p[2], y_bar_n[3])
    view.pin("Metal1", y, y_bar_p[0] - 0.05, pmos_top, y_bar_p[2] + 0.05, nmos_low)

    # data input: both stack gates joined above the NMOS, contacted beside the window
    top = nmos_low + size["stack"]
    bridge = (top + rule("Gat.d"), top + rule("Gat.d") + 0.20)
    metal_half = rule("Cnt.a") / 2 + rule("M1.c1")
    pin_x = stack.bars[0][0] - rule("M1.b") - metal_half
    pin_y = bridge[0] - 0.38
    view.box("GatPoly", pin_x - pad, bridge[0], stack.gates[1][1], bridge[1])
    view.box("GatPoly", pin_x - pad, pin_y, pin_x + pad, bridge[1])
    metal = poly_contact(view, pin_x, pin_y)
    view.pin("Metal1", a, metal[0], metal[1] - 0.12, metal[2], metal[3] + 0.04)

    # clock: both precharge gates joined under the PMOS to the spine
    low = pmos_top - max(size["pre_m"], size["pre_x"])
    bridge = (low - rule("Gat.d") - 0.20, low - rule("Gat.d"))
    view.box("GatPoly", SPINE[0], bridge[0], precharge.gates[1][1], bridge[1])
    for gate, (_, width) in zip(precharge.gates, precharge.devices):
        view.box("GatPoly", gate[0], bridge[0], gate[1], pmos_top - width)
    return bridge


def draw_tie(view, frame, size):
    """VPW tie at the far end of the NMOS window."""
    low = frame.nmos_y[0]
    _, via_x, via_y = vpw_tie(view, frame.nmos_x[1] - 0.07, low, low + size["stack"])
    return via_x, via_y


def build(path):
    sizes = devices(ROOT / "cells" / f"{NAME}.cdl", NAME)
    size = {
        "stack": sizes["MN1"]["w"], "inv_n": sizes["MN5"]["w"],
        "pre_x": sizes["MP1"]["w"], "pre_m": sizes["MP3"]["w"], "inv_p": sizes["MP5"]["w"],
        "l": sizes["MN1"]["l"],
    }
    for true, false in (("MN1", "MN3"), ("MN2", "MN4"), ("MN5", "MN6"), ("MP1", "MP2"),
                        ("MP3", "MP4"), ("MP5", "MP6")):
        if sizes[true]["w"] != sizes[false]["w"]:
            raise ValueError(f"{true} and {false} differ, and the halves are mirrored")
    if sizes["MN2"]["w"] != size["stack"]:
        raise ValueError("both stack devices are drawn at one width")

    frame = Frame(SITES * SITE)
    canvas = Canvas(NAME)
    frame.draw(canvas)

    low = draw_half(canvas, frame, size, ("A", "X", "M", "Y"))
    high = draw_half(Mirror(canvas, HEIGHT), frame, size, ("A_N", "X_N", "M_N", "Y_N"))

    # clock spine across the VSS rail, contacted in the lower gap
    canvas.box("GatPoly", SPINE[0], low[0], SPINE[1], HEIGHT - low[0])
    gap = (frame.pmos_low[1] + frame.nmos_y[0]) / 2
    metal = poly_contact(canvas, sum(SPINE) / 2, gap)
    canvas.pin("Metal1", "CK", metal[0], metal[1] - 0.08, metal[2], metal[3] + 0.08)

    # pocket bias
    via_x, via_y = draw_tie(canvas, frame, size)
    draw_tie(Mirror(canvas, HEIGHT), frame, size)
    half = 0.10
    canvas.pin("Metal2", "VPW", via_x - half, via_y - 0.145, via_x + half, HEIGHT - via_y + 0.145)

    canvas.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{NAME}.gds")
