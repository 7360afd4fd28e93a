import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import abut  # noqa: E402
import ectel_buf_1  # noqa: E402


def test_missing_layout_fails(tmp_path):
    with pytest.raises(SystemExit, match="layout not found"):
        abut.build([tmp_path / "ectel_buf_1.gds"], tmp_path / "abut.gds")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT"):
        abut.kit_gds()


def test_rails_line_up(tmp_path):
    gds = tmp_path / "ectel_buf_1.gds"
    ectel_buf_1.build(gds)
    _, placed = abut.build([gds], tmp_path / "abut.gds")
    assert {flip for _, flip, _, _ in placed} == set(abut.FLIPS)
    assert {round(y, 3) for _, _, _, y in placed} == {0.0, 7.56}
    layout = db.Layout()
    layout.read(str(tmp_path / "abut.gds"))
    top = layout.cell("abut_ectel_buf_1")
    rails = db.Region(top.begin_shapes_rec(layout.layer(8, 2))).merged()
    # one VSS rail line a pair and the VDD rails shared between the pairs
    boxes = (polygon.bbox() for polygon in rails.each())
    lines = sorted({(box.bottom, box.top) for box in boxes if box.width() > 20000})
    assert lines == [(-220, 220), (3560, 4000), (7340, 7780), (11120, 11560), (14900, 15340)]


@pytest.mark.drc
def test_tie_drawn_tall_to_the_edge_is_caught(tmp_path):
    # the tie's taller part reaches the cell edge, where kit N+Activ lies 0.16 beyond it;
    # one cell between two sg13g2_fill_1 is the least array that shows it
    gds = tmp_path / "ectel_buf_1.gds"
    ectel_buf_1.build(gds)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("ectel_buf_1")
    cell.shapes(layout.layer(1, 0)).insert(db.Box(0, 3615, 390, 3945))
    cell.shapes(layout.layer(14, 0)).insert(db.Box(-65, 3585, 630, 3975))
    layout.write(str(gds))
    topcell, _ = abut.build([gds], tmp_path / "abut.gds", kit_cells=["sg13g2_fill_1"], flips=["R0"], pairs=1)
    counts = abut.run_drc(tmp_path / "abut.gds", topcell, tmp_path / "drc")
    assert counts["nmosi.b"] == 0
    assert counts.get("Act.b", 0) > 0 and counts.get("pSD.d", 0) > 0, counts


@pytest.mark.drc
def test_rule_not_run_fails(tmp_path):
    # one table alone cannot have checked the pocket rules
    gds = tmp_path / "ectel_buf_1.gds"
    ectel_buf_1.build(gds)
    with pytest.raises(SystemExit, match=r"did not check .*nmosi\.b"):
        abut.run_drc(gds, "ectel_buf_1", tmp_path / "drc", ["--table=activ", "--disable_extra_rules"])
