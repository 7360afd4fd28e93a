import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "rules"))

import abut  # noqa: E402
import devices  # noqa: E402
import ectel_and2_1  # noqa: E402
import ectel_buf_1  # noqa: E402
import ectel_tapiso_1  # noqa: E402
import ectel_xor2_1  # noqa: E402
import frame  # noqa: E402
import schematic  # noqa: E402
import table  # noqa: E402

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0),
          "prBoundary": (189, 4)}
CELLS = {"ectel_buf_1": (ectel_buf_1, 7.20), "ectel_and2_1": (ectel_and2_1, 7.68),
         "ectel_xor2_1": (ectel_xor2_1, 8.16), "ectel_tapiso_1": (ectel_tapiso_1, 7.68)}
WIDTHS = [width for _, width in CELLS.values()]
STEP = table.rule("grid")


def near(value):
    return pytest.approx(value, abs=1e-9)


def nm(value):
    return round(value / 0.001)


def box(x1, y1, x2, y2):
    return db.Region(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))


def extents(region):
    """Bounding boxes of the merged polygons in nm, sorted."""
    return sorted((bound.left, bound.bottom, bound.right, bound.top)
                  for bound in (polygon.bbox() for polygon in region.merged().each()))


def nms(*values):
    return tuple(nm(value) for value in values)


def shapes(path, topcell=None):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(topcell) if topcell else layout.top_cell()
    return {name: db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()
            for name, pair in LAYERS.items()}


def pocket_activ(layers, shape):
    """Activ touching the pocket between the ring columns and the NWell halves."""
    inside = box(shape.ring_left[1], shape.nwell_low[1], shape.ring_right[0], shape.nwell_high[0])
    return layers["Activ"].interacting(inside)


def shifted(monkeypatch, change):
    """Frame with one number moved after it is derived, used by every placement script."""

    class Shifted(frame.Frame):
        def __init__(self, width):
            super().__init__(width)
            change(self)

    for module, _ in CELLS.values():
        monkeypatch.setattr(module, "Frame", Shifted)
    return Shifted


def nbulay_out(shape):
    shape.nbl_x = (shape.nbl_x[0] - STEP, shape.nbl_x[1] + STEP)


def nmos_left(shape):
    shape.nmos_x = (shape.nmos_x[0] - STEP, shape.nmos_x[1])


def nwell_up(shape):
    shape.nwell_low = (shape.nwell_low[0], shape.nwell_low[1] + STEP)


def deck(gds, topcell, folder, rules, *options):
    """Rule counts from one run of the kit's DRC runner, which must have checked rules."""
    try:
        return abut.run_drc(gds, topcell, folder, options, rules)
    except SystemExit as error:
        pytest.fail(str(error))


def placed(folder):
    """Both TEL cells built into folder and placed among kit cells; GDS and top cell."""
    cells = [folder / f"{name}.gds" for name in CELLS]
    for (module, _), path in zip(CELLS.values(), cells):
        module.build(path)
    topcell, _ = abut.build(cells, folder / "abut.gds")
    return folder / "abut.gds", topcell


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for name, (module, _) in CELLS.items():
        module.build(folder / f"{name}.gds")
    return folder


@pytest.fixture(params=list(CELLS))
def cell(request, built):
    name = request.param
    _, width = CELLS[name]
    return name, frame.Frame(width), shapes(built / f"{name}.gds")


# frame numbers

@pytest.mark.parametrize("width", WIDTHS)
def test_pocket(width):
    shape = frame.Frame(width)
    assert shape.nbl_x == near((0.89, width - 0.89))
    assert shape.nbl_y == near((-0.39, 7.95))
    assert shape.nbl_y == near((shape.nwell_low[0], shape.nwell_high[1]))

    # kit N+Activ 0.11 inside either side edge
    inset = frame.KIT_NACTIV_INSET
    assert inset == near(0.11)
    assert shape.nbl_x[0] + inset == near(1.0)
    assert width + inset - shape.nbl_x[1] == near(1.0)


@pytest.mark.parametrize("width", WIDTHS)
def test_nmos_window(width):
    shape = frame.Frame(width)
    assert shape.nmos_x == near((2.13, width - 2.13))
    assert shape.nmos_y == near((2.42, 5.14))
    assert shape.nmos_x[0] - shape.nbl_x[0] == near(1.24)
    assert shape.nbl_x[1] - shape.nmos_x[1] == near(1.24)
    assert shape.nmos_y[0] - shape.nwell_low[1] == near(0.39)
    assert shape.nwell_high[0] - shape.nmos_y[1] == near(0.39)


@pytest.mark.parametrize("width", WIDTHS)
def test_nwell_halves(width):
    shape = frame.Frame(width)
    assert frame.VSS_Y == near(3.78)
    assert frame.HEIGHT == near(7.56)
    assert shape.nwell_low == near((-0.39, 2.03))
    assert shape.nwell_high == near((5.53, 7.95))

    # inner edges from the VDD rails and the VSS rail
    assert shape.nwell_low[1] - 0 == near(2.03)
    assert frame.HEIGHT - shape.nwell_high[0] == near(2.03)
    assert frame.VSS_Y - shape.nwell_low[1] == near(1.75)
    assert shape.nwell_high[0] - frame.VSS_Y == near(1.75)


@pytest.mark.parametrize("width", WIDTHS)
def test_pmos_windows(width):
    shape = frame.Frame(width)
    assert shape.pmos_low == near((0.585, 1.72))
    assert shape.pmos_high == near((5.84, 6.975))


@pytest.mark.parametrize("width", WIDTHS)
def test_side_tie_reach(width):
    shape = frame.Frame(width)
    assert shape.tie_reach == near(0.39)
    assert shape.nbl_x[0] - shape.tie_reach == near(0.5)
    assert (width - shape.tie_reach) - shape.nbl_x[1] == near(0.5)


@pytest.mark.parametrize("width", [7.205, 7.44, 3.6])
def test_width_off_site(width):
    with pytest.raises(ValueError, match="not a multiple"):
        frame.Frame(width)


# built cells

def test_boundary(cell):
    _, shape, layers = cell
    assert extents(layers["prBoundary"]) == [nms(0, 0, shape.width, frame.HEIGHT)]


def test_nbulay_is_frame_box(cell):
    _, shape, layers = cell
    pocket = layers["nBuLay"]
    assert pocket.count() == 1
    assert next(pocket.each()).is_box()
    assert extents(pocket) == [nms(shape.nbl_x[0], shape.nbl_y[0], shape.nbl_x[1], shape.nbl_y[1])]


def test_pocket_activ_in_nmos_window(cell):
    _, shape, layers = cell
    nmos = pocket_activ(layers, shape)
    assert not nmos.is_empty()
    window = box(shape.nmos_x[0], shape.nmos_y[0], shape.nmos_x[1], shape.nmos_y[1])
    assert (nmos - window).is_empty(), extents(nmos - window)


def test_nwell_edges(cell):
    _, shape, layers = cell
    between = box(shape.ring_left[1], -1, shape.ring_right[0], frame.HEIGHT + 1)
    halves = extents(layers["NWell"] & between)
    assert [(bottom, top) for _, bottom, _, top in halves] == [nms(-0.39, 2.03), nms(5.53, 7.95)]


def test_pmos_activ_in_pmos_windows(cell):
    name, shape, layers = cell
    width = shape.width
    halves = (box(-1, shape.nwell_low[0], width + 1, shape.nwell_low[1])
              + box(-1, shape.nwell_high[0], width + 1, shape.nwell_high[1]))
    ties = box(0, -0.15, width, 0.15) + box(0, 7.41, width, 7.71)
    pmos = (layers["Activ"] - ties).interacting(halves)

    # the tap holds only NMOS capacitors
    assert pmos.is_empty() == (name == "ectel_tapiso_1")
    windows = (box(0, shape.pmos_low[0], width, shape.pmos_low[1])
               + box(0, shape.pmos_high[0], width, shape.pmos_high[1]))
    assert (pmos - windows).is_empty(), extents(pmos - windows)


def test_side_ties(cell):
    _, shape, layers = cell
    rail = box(0, frame.VSS_Y - frame.TIE_HALF, shape.width, frame.VSS_Y + frame.TIE_HALF)
    ties = layers["Activ"].interacting(rail)
    assert [(left, right) for left, _, right, _ in extents(ties)] == [
        nms(0, 0.39), nms(shape.width - 0.39, shape.width)]


# one grid step past each limit, judged by the kit's deck

@pytest.mark.parametrize("change, distance", [(None, 1.0), (nbulay_out, 0.995)],
                         ids=["frame", "shifted"])
def test_nbulay_to_kit_nactiv(tmp_path, monkeypatch, change, distance):
    if change:
        moved = shifted(monkeypatch, change)
        for width in WIDTHS:
            assert moved(width).nbl_x == near((0.885, width - 0.885))
    gds, topcell = placed(tmp_path)

    # NMOS diffusion of the kit cells, their NWell ties share the nBuLay net
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(topcell)
    activ = layout.layer(*LAYERS["Activ"])
    kit_activ = db.Region()
    for instance in top.each_inst():
        if instance.cell.name not in CELLS:
            shapes_in_cell = db.Region(instance.cell.begin_shapes_rec(activ))
            kit_activ += shapes_in_cell.transformed(instance.cplx_trans)
    layers = shapes(gds, topcell)
    kit_nactiv = kit_activ - layers["pSD"] - layers["NWell"]

    pairs = layers["nBuLay"].separation_check(kit_nactiv, nm(1.0 + 10 * STEP))
    assert not pairs.is_empty()
    assert min(pair.distance() for pair in pairs.each()) == nm(distance)


@pytest.mark.drc
def test_deck_clean_beside_kit(tmp_path):
    gds, topcell = placed(tmp_path)
    counts = deck(gds, topcell, tmp_path / "drc", ["NBL.e", "NBL.f"],
                  "--table=nbulay", "--disable_extra_rules")
    assert {rule: count for rule, count in counts.items() if rule.startswith("NBL") and count} == {}


@pytest.mark.drc
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "the nbulay table reports no NBL.e with the nBuLay 0.995 from the N+Activ of kit logic cells "
    "that share the TEL cells' rails (pending row library:tool:nbl_e_beside_kit_nmos)"))
def test_deck_catches_nbulay_near_kit(tmp_path, monkeypatch):
    shifted(monkeypatch, nbulay_out)
    gds, topcell = placed(tmp_path)
    counts = deck(gds, topcell, tmp_path / "drc", ["NBL.e"],
                  "--table=nbulay", "--disable_extra_rules")
    assert counts["NBL.e"] > 0


# maximal deck, with the table decks cut to forbidden and pin
ALONE = ["--no_feol", "--no_beol", "--no_offgrid", "--no_angle"]


@pytest.mark.drc
@pytest.mark.parametrize("name", list(CELLS))
def test_deck_clean_alone(tmp_path, built, name):
    counts = deck(built / f"{name}.gds", name, tmp_path, ["nmosi.b", "nmosi.c"], *ALONE)
    assert counts["nmosi.b"] == 0
    assert counts["nmosi.c"] == 0


@pytest.mark.drc
@pytest.mark.parametrize("rule, change, margin", [
    ("nmosi.b", nmos_left, lambda shape, left, bottom: left - shape.nbl_x[0]),
    ("nmosi.c", nwell_up, lambda shape, left, bottom: bottom - shape.nwell_low[1]),
], ids=["nmosi.b", "nmosi.c"])
def test_deck_catches_nmos_past_limit(tmp_path, monkeypatch, rule, change, margin):
    shape = shifted(monkeypatch, change)(7.20)
    limit = table.rule(rule) - STEP
    assert margin(shape, shape.nmos_x[0], shape.nmos_y[0]) == near(limit)

    gds = tmp_path / "ectel_buf_1.gds"
    ectel_buf_1.build(gds)
    found = extents(pocket_activ(shapes(gds), shape))
    left = min(bound[0] for bound in found) * 0.001
    bottom = min(bound[1] for bound in found) * 0.001
    assert margin(shape, left, bottom) == near(limit)

    counts = deck(gds, "ectel_buf_1", tmp_path / "drc", [rule], *ALONE)
    assert counts[rule] > 0


# contact columns

@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "devices.column floors the contact count before adding its 1e-9 slack, so Strip.draw, which "
    "counts again inside the extent of the first count, puts one contact where two fit in a "
    "0.74 um diffusion; mending it changes the drawn cells and their committed views"))
def test_two_contacts_in_a_074_diffusion():
    shape = frame.Frame(7.20)
    canvas = devices.Canvas("probe")
    devices.Strip(shape.nmos_x[0], shape.nmos_y[0], ["VSS", "M", "X"],
                  [("A", 0.74), ("A", 0.74)], 0.13).draw(canvas)
    assert canvas.cell.shapes(canvas.index["Cont"]).size() == 6


# bad input

def test_missing_rule(monkeypatch):
    with pytest.raises(KeyError) as caught:
        table.rule("nmosi.nosuch")
    assert caught.value.args == ("nmosi.nosuch",)

    rules = dict(table.load())
    del rules["nmosi.b"]
    monkeypatch.setattr(table, "_rules", rules)
    with pytest.raises(KeyError) as caught:
        frame.Frame(7.20)
    assert caught.value.args == ("nmosi.b",)


def test_garbled_size_stops_build(tmp_path, monkeypatch):
    text = (ROOT / "cells" / "ectel_buf_1.cdl").read_text()
    text, count = re.subn(r"^(MN1 .*\bw=)\S+", r"\g<1>740,00n", text, flags=re.M)
    assert count == 1
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "ectel_buf_1.cdl").write_text(text)
    monkeypatch.setattr(ectel_buf_1, "ROOT", tmp_path)

    out = tmp_path / "ectel_buf_1.gds"
    with pytest.raises(ValueError, match="cannot read size"):
        ectel_buf_1.build(out)
    assert not out.exists()
