import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (CONT, ENDCAP, TRACK, VIA, Canvas, Mirror, Strip, column, contact,  # noqa: E402
                     rule, vpw_tie)
from frame import HEIGHT, RAIL_HALF, SITE, VSS_Y, Frame, on_grid  # noqa: E402
from schematic import devices  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NAME = "ectel_and2_1"
SITES = 16
SPINE = (1.30, 1.50)
ROW_TRACK = 0.42
BRIDGE = 0.20

PAD = CONT / 2 + rule("Cnt.d")
CAP = CONT / 2 + rule("M1.c1")
WIRE = rule("Gat.a")

# placed devices: gate and diffusion nets as the layout wires them
TRUE = {
    "MN1": ("A", "X", "M"), "MN2": ("B", "M", "VSS"), "MN8": ("X", "Y", "VSS"),
    "MN9": ("X_N", "Y_N", "VSS"), "MP1": ("CK", "X", "VDD"), "MP3": ("CK", "M", "VDD"),
    "MP6": ("X", "Y", "VDD"), "MP7": ("X_N", "Y_N", "VDD"),
}
FALSE = {
    "MN3": ("A_N", "X_N", "N1"), "MN4": ("B", "N1", "VSS"), "MN5": ("B_N", "N1", "VSS"),
    "MN6": ("A", "X_N", "N2"), "MN7": ("B_N", "N2", "VSS"), "MP2": ("CK", "X_N", "VDD"),
    "MP4": ("CK", "N1", "VDD"), "MP5": ("CK", "N2", "VDD"), "MP8": ("CK", "X_N", "VDD"),
}


class Row(Strip):
    """Strip whose diffusions in single keep one contact at the far edge."""

    def __init__(self, *args, single=(), **kwargs):
        super().__init__(*args, **kwargs)
        self.single = set(single)

    def contact_span(self, index):
        if index not in self.single:
            return super().contact_span(index)
        low, high = self.span(min(self.neighbours(index)))
        inset = rule("Cnt.c")
        if self.sign > 0:
            return 1, high - inset - CONT, high - inset
        return 1, low + inset, low + inset + CONT


def widths(path):
    """Device widths by name, once the schematic is seen to match the placement."""
    sizes = devices(path, NAME)
    placed = {**TRUE, **FALSE}
    if len(sizes) != len(placed):
        raise ValueError(f"{path}: {len(sizes)} devices, but the layout places {len(placed)}")
    for name, (gate, *ends) in placed.items():
        device = sizes.get(name)
        if not device or device["gate"] != gate or {device["drain"], device["source"]} != {*ends}:
            raise ValueError(f"{path}: {name} is not {ends[0]}-{gate}-{ends[1]} as placed")
    lengths = {device["l"] for device in sizes.values()}
    if len(lengths) != 1:
        raise ValueError(f"{path}: the strips are drawn at one gate length")
    return {name: device["w"] for name, device in sizes.items()}, lengths.pop()


def pad(view, x, y):
    """GatPoly pad and contact, without the Metal1 that the caller shapes."""
    view.box("GatPoly", x - PAD, y - PAD, x + PAD, y + PAD)
    contact(view, x, y)


def via_room(x, y):
    """Metal1 that holds a Via1 on the track crossing (x, y)."""
    side = VIA / 2 + rule("V1.c")
    end = VIA / 2 + rule("V1.c1")
    return (x - side, y - end, x + side, y + end)


def cover(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def below(value, pitch):
    return math.floor(value / pitch + 1e-9) * pitch


def pin_room(right, top):
    """Via room on the last track crossing left of right and below top."""
    side = VIA / 2 + rule("V1.c")
    end = VIA / 2 + rule("V1.c1")
    return via_room(below(right - side, TRACK), below(top - end, ROW_TRACK))


def nearest(value, pitch):
    return round(value / pitch) * pitch


def clock_bridge(view, *strips):
    """CK poly under the precharge strips out to the spine, each gate joined down to it."""
    gates = [(gate, strip.span(width)[0])
             for strip in strips for gate, (_, width) in zip(strip.gates, strip.devices)]
    low = min(bottom for _, bottom in gates)
    bridge = (low - rule("Gat.d") - BRIDGE, low - rule("Gat.d"))
    view.box("GatPoly", SPINE[0], bridge[0], max(gate[1] for gate, _ in gates), bridge[1])

    # a narrower device ends higher, so its gate is drawn down to its own edge
    for gate, bottom in gates:
        view.box("GatPoly", gate[0], bridge[0], gate[1], bottom)
    return bridge


def draw_true(view, frame, w, l):
    """True rail: stack, precharge and both output inverters, below the VSS rail."""
    nmos_low = frame.nmos_y[0]
    pmos_top = frame.pmos_low[1]
    left = frame.nmos_x[0]
    gap = (pmos_top + nmos_low) / 2

    # pull-down stack, then both inverter NMOS on one shared VSS
    stack = Row(left, nmos_low, ["VSS", "M", "X"], [("B", w["MN2"]), ("A", w["MN1"])], l)
    inverter_n = Row(stack.x1 + rule("Act.b"), nmos_low, ["Y", "VSS", "Y_N"],
                     [("X", w["MN8"]), ("X_N", w["MN9"])], l)
    stack.draw(view)
    inverter_n.draw(view)

    # gap lanes from the top: M strap, then the A contact beneath it
    m_top = stack.bars[0][1] - rule("M1.b")
    m_low = m_top - rule("M1.a")
    a_y = m_low - rule("M1.b") - CAP
    a_x = stack.gates[1][1] - PAD

    # precharge PMOS sink until their gate ends clear the A pad
    precharge_top = min(pmos_top, a_y - PAD - rule("Gat.b") - ENDCAP)
    if precharge_top - max(w["MP1"], w["MP3"]) < frame.pmos_low[0]:
        raise ValueError("precharge PMOS do not fit under the A contact")
    precharge = Strip(left, precharge_top, ["M", "VDD", "X"],
                      [("CK", w["MP3"]), ("CK", w["MP1"])], l, up=False)
    inverter_p = Strip(inverter_n.diff[0][0], pmos_top, ["Y", "VDD", "Y_N"],
                       [("X", w["MP6"]), ("X_N", w["MP7"])], l, up=False)
    precharge.draw(view)
    inverter_p.draw(view)

    # supply straps
    for bar in (precharge.bars[1], inverter_p.bars[1]):
        view.box("Metal1", bar[0], RAIL_HALF, bar[2], bar[3])
    for bar in (stack.bars[0], inverter_n.bars[1]):
        view.box("Metal1", bar[0], bar[1], bar[2], VSS_Y - RAIL_HALF)

    # inverter gates straight through the gap
    for gate in inverter_n.gates:
        view.box("GatPoly", gate[0], pmos_top, gate[1], nmos_low)

    # node x: the X gate runs left under the Y rail to a contact beside the x bar
    x_bar_p, x_bar_n = precharge.bars[2], stack.bars[2]
    x_x = inverter_n.bars[0][0] - rule("M1.b") - CONT / 2
    if x_x - PAD < a_x + PAD + rule("Gat.b"):
        raise ValueError("X and A gate contacts collide")
    pad(view, x_x, gap)
    view.box("GatPoly", x_x, gap - WIRE / 2, inverter_n.gates[0][1], gap + WIRE / 2)
    view.box("Metal1", x_bar_p[0], x_bar_p[1], x_bar_p[2], x_bar_n[1])
    view.box("Metal1", x_bar_n[0], gap - CAP, x_x + CONT / 2, gap + CAP)

    # node m
    m_bar_p, m_bar_n = precharge.bars[0], stack.bars[1]
    view.box("Metal1", m_bar_p[0], m_bar_p[1], m_bar_p[2], m_top)
    view.box("Metal1", m_bar_p[0], m_low, m_bar_n[2], m_top)
    view.box("Metal1", m_bar_n[0], m_low, m_bar_n[2], m_bar_n[3])

    # A contact under the A gate, Metal1 flush with the contact on the x side
    pad(view, a_x, a_y)
    view.box("GatPoly", stack.gates[1][0], a_y, stack.gates[1][1], nmos_low)
    a_metal = (a_x - CONT / 2, a_y - CAP, a_x + CONT / 2, a_y + CAP)
    view.pin("Metal1", "A", *cover(a_metal, pin_room(a_metal[2], a_metal[3])))

    # outputs
    track = nearest(gap, ROW_TRACK)
    for index, net in ((0, "Y"), (2, "Y_N")):
        bar_p, bar_n = inverter_p.bars[index], inverter_n.bars[index]
        view.box("Metal1", bar_p[0], bar_p[1], bar_p[2], bar_n[3])
        room = via_room(nearest((bar_n[0] + bar_n[2]) / 2, TRACK), track)
        view.pin("Metal1", net, min(bar_n[0], room[0]), pmos_top, max(bar_n[2], room[2]), nmos_low)

    # B contact beside the stack, fed from above the stack
    b_top = nmos_low + stack.region_width(0) + rule("Gat.d")
    b_x = stack.bars[0][0] - rule("M1.b") - CAP

    # the pad may rise into the bridge, because on the next track down its via
    # shares a column with the CK pin and crowds it
    b_y = below(b_top + BRIDGE - PAD, ROW_TRACK)
    pad(view, b_x, b_y)
    view.box("GatPoly", b_x - PAD, b_y, b_x + PAD, b_top + BRIDGE)
    view.box("GatPoly", b_x - PAD, b_top, stack.gates[0][1], b_top + BRIDGE)
    b_metal = (b_x - CAP, b_y - CAP, b_x + CAP, b_y + CAP)
    view.pin("Metal1", "B", *cover(b_metal, pin_room(b_metal[2], b_y + VIA / 2 + rule("V1.c1"))))

    # clock
    bridge = clock_bridge(view, precharge)

    def top(strip, index):
        return nmos_low + strip.devices[index][1] + ENDCAP

    return {
        "bridge": bridge, "end": inverter_n.x1,
        "B": (stack.gates[0], top(stack, 0)),
        "A": (stack.gates[1], top(stack, 1)),
        "X": (inverter_n.gates[0], top(inverter_n, 0)),
        "X_N": (inverter_n.gates[1], top(inverter_n, 1)),
    }


def draw_false(view, frame, w, l, riser, tie_width):
    """False rail in the strip N1 -B- VSS -B_N- N1 -A_N- X_N -A- N2 -B_N- VSS, drawn as if below VSS."""
    nmos_low = frame.nmos_y[0]
    left = frame.nmos_x[0]

    # the middle VSS keeps one contact near the rail so the N1 join can pass under it
    strip = Row(left, nmos_low, ["N1", "VSS", "N1", "X_N", "N2", "VSS"],
                [("B", w["MN4"]), ("B_N", w["MN5"]), ("A_N", w["MN3"]), ("A", w["MN6"]),
                 ("B_N", w["MN7"])], l, single={1})
    strip.draw(view)
    bars = strip.bars
    for bar in (bars[1], bars[5]):
        view.box("Metal1", bar[0], bar[1], bar[2], VSS_Y - RAIL_HALF)

    # N1 join across the middle VSS diffusion
    join_top = bars[1][1] - rule("M1.b")
    join_low = join_top - rule("M1.a")
    if join_top < max(bars[0][1], bars[2][1]):
        raise ValueError("no room for the N1 join under the VSS contact")
    view.box("Metal1", bars[0][0], join_low, bars[2][2], join_top)

    # A_N contact, boxed in by the B_N poly loop beneath it
    a_x = strip.gates[1][1] + rule("Gat.b") + PAD
    a_y = min(nmos_low - rule("Cnt.e") - CONT / 2, join_low - rule("M1.b") - CAP)
    if a_x + CONT / 2 + rule("M1.b") > bars[3][0]:
        raise ValueError("A_N contact too close to the X_N bar")
    pad(view, a_x, a_y)
    view.box("GatPoly", strip.gates[2][0], a_y, strip.gates[2][1], nmos_low)
    a_metal = (a_x - CONT / 2, a_y - CAP, a_x + CONT / 2, a_y + CAP)
    view.pin("Metal1", "A_N", *cover(a_metal, pin_room(a_metal[2], a_metal[3])))

    # B_N: both gates joined under the A_N pad and contacted beside the strip
    loop = (a_y - PAD - rule("Gat.b") - WIRE, a_y - PAD - rule("Gat.b"))
    b_x = bars[0][0] - rule("M1.b") - CAP
    b_y = (loop[0] + loop[1]) / 2
    pad(view, b_x, b_y)
    view.box("GatPoly", b_x, loop[0], strip.gates[4][1], loop[1])
    for index in (1, 4):
        gate = strip.gates[index]
        view.box("GatPoly", gate[0], loop[0], gate[1], nmos_low)
    b_metal = (b_x - CAP, b_y - CAP, b_x + CAP, b_y + CAP)
    view.pin("Metal1", "B_N", *cover(b_metal, pin_room(b_metal[2], b_metal[3])))

    # precharge PMOS low enough that their gate ends clear the loop, and the
    # outer strip past the riser at the top of the window
    pmos_top = min(frame.pmos_low[1], loop[0] - rule("Gat.b") - ENDCAP)
    outer_top = frame.pmos_low[1]
    if pmos_top - max(w["MP2"], w["MP4"]) < frame.pmos_low[0]:
        raise ValueError("precharge PMOS do not fit under the B_N loop")
    if outer_top - max(w["MP5"], w["MP8"]) < frame.pmos_low[0]:
        raise ValueError("outer precharge PMOS do not fit in the PMOS window")
    precharge = Strip(left, pmos_top, ["N1", "VDD", "X_N"],
                      [("CK", w["MP4"]), ("CK", w["MP2"])], l, up=False)
    outer = Strip(riser[1] + rule("Gat.b"), outer_top, ["N2", "VDD", "X_N"],
                  [("CK", w["MP5"]), ("CK", w["MP8"])], l, up=False)
    if outer.x1 + rule("Act.b") / 2 > frame.width:
        raise ValueError("outer precharge PMOS run past the cell edge")
    precharge.draw(view)
    outer.draw(view)
    for bar in (precharge.bars[1], outer.bars[1]):
        view.box("Metal1", bar[0], RAIL_HALF, bar[2], bar[3])

    # node n1
    view.box("Metal1", bars[0][0], precharge.bars[0][1], bars[0][2], bars[0][1])

    # node x_n: contact under the loop, poly out to the riser past the strip end
    xn_x = strip.contact_x(3)
    xn_y = loop[0] - rule("Gat.b") - PAD
    pad(view, xn_x, xn_y)
    view.box("GatPoly", xn_x, xn_y - WIRE / 2, riser[1], xn_y + WIRE / 2)
    view.box("GatPoly", riser[0], xn_y - WIRE / 2, riser[1], VSS_Y)
    xn_bar = precharge.bars[2]
    view.box("Metal1", bars[3][0], xn_bar[1], bars[3][2], bars[3][1])
    view.box("Metal1", xn_bar[0], xn_bar[1], bars[3][2], xn_bar[3])

    # the riser branches right above the outer gate ends to the far x_n diffusion
    far_bar = outer.bars[2]
    far_x = outer.contact_x(2)
    far_y = outer_top + ENDCAP + rule("Gat.b") + PAD
    pad(view, far_x, far_y)
    view.box("GatPoly", riser[0], far_y - WIRE / 2, far_x, far_y + WIRE / 2)
    view.box("Metal1", far_x - CAP, far_y - CAP, far_x + CAP, far_y + CAP)
    view.box("Metal1", far_bar[0], far_bar[1], far_bar[2], far_y)

    # node n2 runs under the last VSS bar to its precharge PMOS beyond the riser
    tie_bar = column(nmos_low, nmos_low + tie_width)[1] - rule("M1.c1")
    n2_top = min(bars[5][1], tie_bar) - rule("M1.b")
    n2_low = n2_top - rule("M1.a")
    n2_bar = outer.bars[0]
    view.box("Metal1", bars[4][0], n2_low, bars[4][2], bars[4][1])
    view.box("Metal1", bars[4][0], n2_low, n2_bar[2], n2_top)
    view.box("Metal1", n2_bar[0], n2_bar[1], n2_bar[2], n2_top)

    # clock
    bridge = clock_bridge(view, precharge, outer)

    def top(index):
        return nmos_low + strip.devices[index][1] + ENDCAP

    return {"bridge": bridge, "end": strip.x1,
            "B": (strip.gates[0], top(0)), "A": (strip.gates[3], top(3))}


def build(path):
    w, l = widths(ROOT / "cells" / f"{NAME}.cdl")
    frame = Frame(SITES * SITE)
    canvas = Canvas(NAME)
    frame.draw(canvas)
    upper = Mirror(canvas, HEIGHT)

    # pocket ties at the far end of each NMOS row, X_N riser just past them
    tie_width = max(w[name] for name in w if name.startswith("MN"))
    tie_left = frame.nmos_x[1] - CONT - 2 * rule("Cnt.c")
    riser = (frame.nmos_x[1] + rule("Gat.d"), frame.nmos_x[1] + rule("Gat.d") + WIRE)

    low = draw_true(canvas, frame, w, l)
    high = draw_false(upper, frame, w, l, riser, tie_width)
    for half in (low, high):
        if half["end"] + rule("pSD.d") + rule("pSD.c1") > tie_left:
            raise ValueError(f"{NAME}: NMOS row runs into the pocket tie at {SITES} sites")

    # gate nets across the VSS rail, in one band above the lower gate ends
    band = max(low[net][1] for net in ("A", "X", "X_N")) + rule("Gat.b")
    band = (band, band + WIRE)

    (b_low, b_top), (b_high, b_far) = low["B"], high["B"]
    if b_low != b_high:
        raise ValueError("B gates of the two halves are not in line")
    canvas.box("GatPoly", b_low[0], b_top, b_low[1], HEIGHT - b_far)

    (a_low, a_top), (a_high, a_far) = low["A"], high["A"]
    canvas.box("GatPoly", a_low[0], a_top, a_low[1], band[1])
    canvas.box("GatPoly", a_low[0], band[0], a_high[1], band[1])
    canvas.box("GatPoly", a_high[0], band[0], a_high[1], HEIGHT - a_far)

    xn_low, xn_top = low["X_N"]
    canvas.box("GatPoly", xn_low[0], xn_top, xn_low[1], band[1])
    canvas.box("GatPoly", xn_low[0], band[0], riser[1], band[1])
    canvas.box("GatPoly", riser[0], band[0], riser[1], VSS_Y)

    # clock spine across the VSS rail, contacted in the lower gap
    canvas.box("GatPoly", SPINE[0], low["bridge"][0], SPINE[1], HEIGHT - high["bridge"][0])
    gap = (frame.pmos_low[1] + frame.nmos_y[0]) / 2
    spine_x = sum(SPINE) / 2
    pad(canvas, spine_x, gap)
    ck_metal = (spine_x - CAP, gap - CAP, spine_x + CAP, gap + CAP)
    ck_room = via_room(nearest(spine_x, TRACK), nearest(gap, ROW_TRACK))
    ck_half = max(CAP, on_grid(rule("M1.d") / (ck_room[2] - ck_metal[0]) / 2))
    ck_metal = (ck_metal[0], gap - ck_half, ck_metal[2], gap + ck_half)
    canvas.pin("Metal1", "CK", *cover(ck_metal, ck_room))

    # pocket bias
    nmos_low = frame.nmos_y[0]
    _, via_x, via_y = vpw_tie(canvas, frame.nmos_x[1], nmos_low, nmos_low + tie_width)
    vpw_tie(upper, frame.nmos_x[1], nmos_low, nmos_low + tie_width)
    half = 0.10
    canvas.pin("Metal2", "VPW", via_x - half, via_y - 0.145, via_x + half, HEIGHT - via_y + 0.145)

    canvas.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{NAME}.gds")
