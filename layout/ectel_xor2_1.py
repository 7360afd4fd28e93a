import math
import sys
from pathlib import Path
from types import SimpleNamespace

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (CONT, DIFF_END, ENDCAP, TRACK, Canvas, Mirror, Strip, column,  # noqa: E402
                     contact, contacts, rule, vpw_tie)
from frame import HEIGHT, RAIL_HALF, SITE, TIE_HALF, VSS_Y, Frame  # noqa: E402
from schematic import devices  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NAME = "ectel_xor2_1"
SITES = 17
SPINE = (0.50, 0.63)
ROW_TRACK = 0.42

PAD = CONT / 2 + rule("Cnt.d")
CAP = CONT / 2 + rule("M1.c1")
SIDE = CONT / 2 + rule("M1.c")
LINE = rule("Gat.a")
POLY_GAP = rule("Gat.b")
POLY_ACTIV = rule("Gat.d")
METAL = rule("M1.a")
METAL_GAP = rule("M1.b")
BELOW = rule("Cnt.e") + CONT / 2
VIA_ROOM = rule("V1.a") / 2 + rule("V1.c1")
LOW_BAR = rule("Cnt.c") + CONT + rule("M1.c1")


def on_track(value, pitch):
    return round(round(value / pitch) * pitch, 6)


def track_below(value, pitch):
    return round(math.floor(value / pitch - 1e-6) * pitch, 6)


def gate_contact(view, x, y):
    """Cont on a GatPoly pad, with Metal1 only as wide as the contact across."""
    view.box("GatPoly", x - PAD, y - PAD, x + PAD, y + PAD)
    contact(view, x, y)
    metal = (x - SIDE, y - CAP, x + SIDE, y + CAP)
    view.box("Metal1", *metal)
    return metal


def pin(view, name, x, y, metal):
    """Metal1 pin over metal, widened to hold a Via1 on the track crossing (x, y)."""
    x1, y1 = min(metal[0], x - VIA_ROOM), min(metal[1], y - VIA_ROOM)
    x2, y2 = max(metal[2], x + VIA_ROOM), max(metal[3], y + VIA_ROOM)
    grid = rule("grid")
    x2 = max(x2, x1 + math.ceil(rule("M1.d") / (y2 - y1) / grid) * grid)
    view.pin("Metal1", name, x1, y1, x2, y2)


def channel_of(low):
    """Metal1 track over the upper part of the NMOS row that carries the node Q."""
    bottom = low + LOW_BAR + METAL_GAP
    return bottom, bottom + METAL


def extension_of(low):
    """Contact and top edge of the VSS diffusion raised above the channel."""
    contact_low = channel_of(low)[1] + METAL_GAP + rule("M1.c1")
    return contact_low, contact_low + CONT + rule("Cnt.c")


def draw_half(view, frame, size, low, rails, inputs, lower):
    """One rail's strip, precharge and inverter above the VDD rail at y = 0, drawn for the
    upper half through Mirror. lower is the width of the device from P to VSS."""
    node_x, node_p, node_q, output = rails
    n, l = size["n"], size["l"]
    if not 0 < n - lower < ENDCAP and lower != n:
        raise ValueError(f"the lower device of P ({lower} um) must lie within {ENDCAP} um under {n} um")
    top = low + n
    window = frame.nmos_x[0]
    raised_width = CONT + 2 * rule("Cnt.c")

    # pull-down strip with the output inverter's NMOS at its end, shifted right so that
    # the raised VSS diffusion below keeps Gat.d from the first gate
    left = window + raised_width + POLY_ACTIV - DIFF_END
    strip = Strip(left, low, ["VSS", node_p, node_x, node_q, "VSS", output],
                  [(inputs[0], lower), ("A", n), ("A_N", n), (inputs[1], n), (node_x, n)], l)
    strip.diffusion(view, skip=(1, 2))
    bottom = (low, low + 2 * rule("Cnt.c") + CONT)
    channel = channel_of(low)
    middle = (channel[0] - rule("Cnt.c"), channel[1] + rule("Cnt.c"))
    p_bar = contacts(view, strip.contact_x(1), *bottom)
    x_bar = contacts(view, strip.contact_x(2), *bottom)
    contacts(view, strip.contact_x(3), *middle)
    vss_bar = contacts(view, strip.contact_x(4), *middle)
    output_bar = contacts(view, strip.contact_x(5), low, top)
    view.box("Metal1", vss_bar[0], vss_bar[1], vss_bar[2], VSS_Y)

    # the channel passes over the first VSS diffusion, so that diffusion reaches VSS
    # through Activ raised above the channel
    contact_low, raised = extension_of(low)
    view.box("Activ", window, low + lower, window + raised_width, raised)
    raised_x = window + rule("Cnt.c") + CONT / 2
    contact(view, raised_x, contact_low + CONT / 2)
    view.box("Metal1", raised_x - SIDE, contact_low - rule("M1.c1"), raised_x + SIDE, VSS_Y)

    # precharge and inverter PMOS
    pmos_low, pmos_top = frame.pmos_low
    passage = (strip.x1 + POLY_ACTIV, strip.x1 + POLY_ACTIV + LINE)
    left_precharge = Strip(frame.nbl_x[0], pmos_low, [node_q, "VDD", node_p],
                           [("CK", size["pre"]), ("CK", size["pre"])], l)

    # X precharge as two fingers around one drain, the inverter on the far VDD diffusion
    right_pmos = Strip(passage[1] + POLY_ACTIV, pmos_low, ["VDD", node_x, "VDD", output],
                       [("CK", size["pre_x"]), ("CK", size["pre_x"]), (node_x, size["inv"])], l)
    inverter_top = right_pmos.span(size["inv"])[1]
    if inverter_top > pmos_top:
        raise ValueError(f"inverter PMOS reaches {inverter_top:.3f}, past the PMOS window at {pmos_top:.3f}")
    if right_pmos.x1 > frame.nbl_x[1]:
        raise ValueError(f"inverter PMOS ends at {right_pmos.x1:.3f}, past the pocket's nBuLay")
    for row in (left_precharge, right_pmos):
        row.draw(view)
    for bar in (left_precharge.bars[1], right_pmos.bars[0], right_pmos.bars[2]):
        view.box("Metal1", bar[0], RAIL_HALF, bar[2], bar[3])

    # clock gates joined under the PMOS
    clock_gates = left_precharge.gates + right_pmos.gates[:2]
    bridge = (pmos_low - POLY_ACTIV - 0.20, pmos_low - POLY_ACTIV)
    view.box("GatPoly", SPINE[0], bridge[0], clock_gates[-1][1], bridge[1])
    for gate in clock_gates:
        view.box("GatPoly", gate[0], bridge[0], gate[1], pmos_low)

    # node Q: channel to the precharge at the far left
    q_x = left_precharge.contact_x(0)
    view.box("Metal1", q_x - SIDE, channel[0], strip.contact_x(3) + SIDE, channel[1])
    view.box("Metal1", q_x - SIDE, left_precharge.bars[0][1], q_x + SIDE, channel[1])

    # node P
    p_drain = left_precharge.bars[2]
    view.box("Metal1", p_bar[0], p_drain[1], p_bar[2], p_bar[3])
    view.box("Metal1", p_drain[0], p_drain[1], p_bar[2], p_drain[3])

    # node X: from the pull-down over the first VDD bar to the precharge drain, then up
    # to the inverter gates, contacted on both sides of the gap
    x_drain = right_pmos.bars[1]
    feed = (right_pmos.bars[0][3] + METAL_GAP, right_pmos.bars[0][3] + METAL_GAP + METAL)
    nmos_gate = strip.gates[4]
    pmos_gate = right_pmos.gates[2]
    nmos_tap = gate_contact(view, strip.contact_x(5) - 2 * SIDE - METAL_GAP, low - BELOW)
    pmos_tap_y = inverter_top + BELOW
    pmos_tap = gate_contact(view, right_pmos.contact_x(3) - 2 * SIDE - METAL_GAP, pmos_tap_y)
    view.box("GatPoly", nmos_gate[0], low - BELOW - PAD, nmos_gate[1], low)
    view.box("GatPoly", pmos_gate[0], inverter_top, pmos_gate[1], pmos_tap_y + PAD)
    view.box("Metal1", x_bar[0], feed[0], x_bar[2], x_bar[3])
    view.box("Metal1", x_bar[0], feed[0], x_drain[2], feed[1])
    view.box("Metal1", nmos_tap[0], feed[0], nmos_tap[2], nmos_tap[3])
    view.box("Metal1", x_drain[0], x_drain[1], x_drain[2], pmos_tap_y + CONT / 2)
    view.box("Metal1", x_drain[0], pmos_tap_y - CONT / 2, pmos_tap[2], pmos_tap_y + CONT / 2)

    # output rail over the gap to the inverter PMOS
    rail_low = pmos_tap[3] + METAL_GAP
    rail_x = right_pmos.contact_x(3)
    output_drain = right_pmos.bars[3]
    view.box("Metal1", output_bar[0], rail_low, output_bar[2], output_bar[3])
    view.box("Metal1", output_bar[0], rail_low, rail_x + SIDE, rail_low + METAL)
    view.box("Metal1", rail_x - SIDE, output_drain[1], rail_x + SIDE, rail_low + METAL)
    pin_y = track_below(output_bar[3] - VIA_ROOM, ROW_TRACK)
    pin(view, output, on_track(strip.contact_x(5), TRACK), pin_y,
        (output_bar[0], pin_y - VIA_ROOM, output_bar[2], pin_y + VIA_ROOM))

    # pocket tie at the far end of the window, clear of the output rail
    tie_x = track_below(frame.nmos_x[1] - rule("Cnt.c") - CONT / 2, TRACK)
    _, first, _ = column(0, n)
    tie_low = max(low, rail_low + METAL + METAL_GAP - (first - rule("M1.c1")))
    _, via_x, via_y = vpw_tie(view, tie_x + rule("Cnt.c") + CONT / 2, tie_low, tie_low + n)

    return SimpleNamespace(low=low, window=window, strip=strip, passage=passage, via=(via_x, via_y))


def draw_crossing(view, half, b_line, b_n_line):
    """B and B_N change sides under the lower strip, where B_N hops over B in Metal1."""
    low, strip = half.low, half.strip
    g0, g3 = strip.gates[0], strip.gates[3]
    upper_y = low - BELOW
    b_run = (upper_y - PAD - POLY_GAP - LINE, upper_y - PAD - POLY_GAP)
    lower_y = b_run[0] - POLY_GAP - PAD
    b_n_run = (lower_y + PAD - LINE, lower_y + PAD)
    left_passage = (half.window - POLY_ACTIV - LINE, half.window - POLY_ACTIV)

    # B: from its gate left under the strip and up beside it
    view.box("GatPoly", g3[0], b_run[0], g3[1], low)
    view.box("GatPoly", left_passage[0], b_run[0], g3[1], b_run[1])
    view.box("GatPoly", left_passage[0], b_run[0], left_passage[1], b_line[1])
    b_x = strip.gates[2][1] + POLY_GAP + PAD
    b_metal = gate_contact(view, b_x, upper_y)
    pin(view, "B", on_track(b_x, TRACK), on_track(upper_y, ROW_TRACK), b_metal)

    # B_N: down from its gate in Metal1 over the B run, then right and up past the inverter
    hop_x = g0[0] - 0.10
    view.box("GatPoly", g0[0], upper_y - PAD, g0[1], low)
    gate_contact(view, hop_x, upper_y)
    gate_contact(view, hop_x, lower_y)
    hop = (hop_x - SIDE, lower_y - CAP, hop_x + SIDE, upper_y + CAP)
    view.box("Metal1", *hop)
    right = half.passage
    view.box("GatPoly", hop_x - PAD, b_n_run[0], right[1], b_n_run[1])
    view.box("GatPoly", right[0], b_n_run[0], right[1], b_n_line[1])
    pin_x = track_below(strip.diff[0][0], TRACK)
    pin_y = on_track((hop[1] + hop[3]) / 2, ROW_TRACK)
    pin(view, "B_N", pin_x, pin_y, (pin_x, pin_y - VIA_ROOM, hop[2], pin_y + VIA_ROOM))
    return left_passage


def draw_inputs(view, half):
    """A and A_N contacted under the upper strip."""
    low, strip = half.low, half.strip
    run = (low - ENDCAP - POLY_GAP - LINE, low - ENDCAP - POLY_GAP)
    contact_y = run[1] - PAD
    for name, gate, x in (("A", strip.gates[1], track_below(strip.diff[0][0], TRACK)),
                          ("A_N", strip.gates[2], on_track(strip.contact_x(3), TRACK))):
        metal = gate_contact(view, x, contact_y)
        view.box("GatPoly", min(x - PAD, gate[0]), run[0], max(x + PAD, gate[1]), run[1])
        pin(view, name, x, on_track(contact_y, ROW_TRACK), metal)
    return run[0]


def sizes(path):
    found = devices(path, NAME)
    groups = {
        "n": [f"MN{index}" for index in (1, 3, 4, 5, 7, 8, 9, 10)],
        "lower_true": ["MN2"],
        "lower_false": ["MN6"],
        "pre": [f"MP{index}" for index in range(3, 7)],
        "pre_x": [f"MP{index}" for index in (1, 2, 9, 10)],
        "inv": ["MP7", "MP8"],
    }
    size = {}
    for key, names in groups.items():
        widths = {found[name]["w"] for name in names}
        if len(widths) != 1:
            raise ValueError(f"{', '.join(names)} differ, and the generator draws them at one width")
        size[key] = widths.pop()
    lengths = {device["l"] for device in found.values()}
    if len(lengths) != 1:
        raise ValueError("every device is drawn at one gate length")
    size["l"] = lengths.pop()
    return size


def build(path):
    size = sizes(ROOT / "cells" / f"{NAME}.cdl")
    frame = Frame(SITES * SITE)
    canvas = Canvas(NAME)
    frame.draw(canvas)
    n = size["n"]

    # lower row at the window's edge; the upper row leaves room in the band for B and B_N
    # and keeps its raised VSS diffusion out of the side ties' band at the rail
    low = frame.nmos_y[0]
    top = low + n
    raised = extension_of(low)[1]
    b_line = (raised + POLY_ACTIV, raised + POLY_ACTIV + LINE)
    b_n_line = (top + ENDCAP + POLY_GAP, top + ENDCAP + POLY_GAP + LINE)
    upper_edge = max(b_line[1] + POLY_ACTIV + raised - top, b_n_line[1] + POLY_GAP + ENDCAP,
                     VSS_Y + TIE_HALF + rule("grid") + raised - top)
    upper_low = round(HEIGHT - upper_edge - n, 6)

    lower_half = draw_half(canvas, frame, size, low, ("X", "P", "Q", "Y"), ("B_N", "B"), size["lower_true"])
    mirror = Mirror(canvas, HEIGHT)
    upper_half = draw_half(mirror, frame, size, upper_low, ("X_N", "P_N", "Q_N", "Y_N"), ("B", "B_N"),
                           size["lower_false"])
    left_passage = draw_crossing(canvas, lower_half, b_line, b_n_line)
    input_end = draw_inputs(mirror, upper_half)

    # band: A and A_N straight up, B and B_N to the upper gates beside them
    gates = lower_half.strip.gates
    for gate in gates[1:3]:
        canvas.box("GatPoly", gate[0], low - ENDCAP, gate[1], HEIGHT - input_end)
    canvas.box("GatPoly", left_passage[0], b_line[0], gates[0][1], b_line[1])
    canvas.box("GatPoly", gates[0][0], b_line[0], gates[0][1], upper_edge)
    canvas.box("GatPoly", gates[3][0], b_n_line[0], lower_half.passage[1], b_n_line[1])
    canvas.box("GatPoly", gates[3][0], b_n_line[0], gates[3][1], upper_edge)

    # clock spine across the VSS rail, contacted in the lower gap
    bridge = frame.pmos_low[0] - POLY_ACTIV - 0.20
    canvas.box("GatPoly", SPINE[0], bridge, SPINE[1], HEIGHT - bridge)
    clock_y = on_track(low - BELOW - PAD, ROW_TRACK)
    metal = gate_contact(canvas, sum(SPINE) / 2, clock_y)
    pin(canvas, "CK", on_track(SPINE[0], TRACK), clock_y, metal)

    # pocket bias
    via_x, via_y = lower_half.via
    upper_via_y = HEIGHT - upper_half.via[1]
    half = 0.10
    canvas.pin("Metal2", "VPW", via_x - half, via_y - VIA_ROOM, via_x + half, upper_via_y + VIA_ROOM)

    canvas.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{NAME}.gds")
