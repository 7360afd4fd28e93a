import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
WRITER = ROOT / "layout" / "lef.py"
CASES = ROOT / "tests" / "cases"


def kit_stdcell():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    if not folder.is_dir():
        pytest.fail(f"no sg13g2_stdcell library under {root}")
    return folder


def run_writer(*args):
    return subprocess.run([sys.executable, str(WRITER), *map(str, args)],
                          capture_output=True, text=True)


def nm(value):
    return round(float(value) * 1000)


def parse_macro(text, macro):
    lines = text.splitlines()
    start = lines.index(f"MACRO {macro}")
    stop = lines.index(f"END {macro}", start)
    result = {"pins": {}, "obs": {}}
    pin = None
    target = None
    layer = None
    for line in lines[start + 1:stop]:
        words = line.replace(";", " ").split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "SIZE":
            result["size"] = (nm(words[1]), nm(words[3]))
        elif keyword == "SITE":
            result["site"] = words[1]
        elif keyword == "PIN":
            pin = {"layers": {}}
            result["pins"][words[1]] = pin
        elif keyword in ("DIRECTION", "USE") and pin is not None:
            pin[keyword.lower()] = words[1]
        elif keyword == "PORT":
            target = pin["layers"]
        elif keyword == "OBS":
            target = result["obs"]
        elif keyword == "LAYER":
            layer = target.setdefault(words[1], db.Region())
        elif keyword == "RECT":
            layer.insert(db.Box(*(nm(value) for value in words[1:5])))
        elif keyword == "END":
            if len(words) > 1:
                pin = None
            target = None
    return result


def same(first, second):
    return (first ^ second).is_empty()


# kit reference cell

@pytest.fixture
def kit_buf(tmp_path):
    source = db.Layout()
    source.read(str(kit_stdcell() / "gds" / "sg13g2_stdcell.gds"))
    layout = db.Layout()
    layout.dbu = source.dbu
    layout.create_cell("sg13g2_buf_1").copy_tree(source.cell("sg13g2_buf_1"))
    path = tmp_path / "sg13g2_buf_1.gds"
    layout.write(str(path))
    return path


def test_kit_buf_matches_kit_lef(kit_buf, tmp_path):
    output = tmp_path / "sg13g2_buf_1.lef"
    result = run_writer("--gds", kit_buf, "--verilog", CASES / "lef_buf_1.v", "-o", output)
    assert result.returncode == 0, result.stderr

    ours = parse_macro(output.read_text(), "sg13g2_buf_1")
    kit = parse_macro((kit_stdcell() / "lef" / "sg13g2_stdcell.lef").read_text(), "sg13g2_buf_1")
    assert ours["size"] == kit["size"]
    assert ours["site"] == "ectel_2row"
    assert list(ours["pins"]) == ["A", "X", "VDD", "VSS"]
    for name in ("A", "X", "VDD", "VSS"):
        assert ours["pins"][name]["direction"] == kit["pins"][name]["direction"]
        assert ours["pins"][name]["use"] == kit["pins"][name]["use"]
        assert list(ours["pins"][name]["layers"]) == ["Metal1"]
        assert same(ours["pins"][name]["layers"]["Metal1"], kit["pins"][name]["layers"]["Metal1"]), name
    assert same(ours["obs"]["Metal1"], kit["obs"]["Metal1"])


def test_output_is_deterministic(kit_buf, tmp_path):
    outputs = [tmp_path / "first.lef", tmp_path / "second.lef"]
    for output in outputs:
        result = run_writer("--gds", kit_buf, "--verilog", CASES / "lef_buf_1.v", "-o", output)
        assert result.returncode == 0, result.stderr
    assert outputs[0].read_bytes() == outputs[1].read_bytes()


# failures

def expect_failure(result, *words):
    assert result.returncode != 0
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    for word in words:
        assert word in message, message


def test_missing_gds_fails(tmp_path):
    output = tmp_path / "none.lef"
    result = run_writer("--gds", tmp_path / "none.gds", "--verilog", CASES / "lef_buf_1.v", "-o", output)
    expect_failure(result, "none.gds")
    assert not output.exists()


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    output = tmp_path / "garbled.lef"
    result = run_writer("--gds", garbled, "--verilog", CASES / "lef_buf_1.v", "-o", output)
    expect_failure(result, "garbled.gds")
    assert not output.exists()


def test_unlabelled_port_fails(kit_buf, tmp_path):
    result = run_writer("--gds", kit_buf, "--verilog", CASES / "lef_buf_1_extra.v",
                        "-o", tmp_path / "extra.lef")
    expect_failure(result, "port B")


# synthetic two-row cell

def probe_cell(path, labels=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lef_probe")

    def layer(number, datatype):
        return cell.shapes(layout.layer(number, datatype))

    layer(189, 4).insert(db.Box(0, 0, 1920, 7560))
    for bottom, name in ((-220, "VDD"), (3560, "VSS"), (7340, "VDD")):
        layer(8, 0).insert(db.Box(0, bottom, 1920, bottom + 440))
        layer(8, 2).insert(db.Box(0, bottom, 1920, bottom + 440))
        layer(8, 25).insert(db.Text(name, db.Trans(960, bottom + 220)))
    layer(8, 0).insert(db.Box(300, 1000, 600, 2000))
    layer(8, 2).insert(db.Box(300, 1000, 600, 2000))
    layer(8, 25).insert(db.Text("A", db.Trans(450, 1500)))
    layer(10, 0).insert(db.Box(800, 4500, 1100, 6500))
    layer(10, 2).insert(db.Box(800, 4500, 1100, 6500))
    layer(10, 25).insert(db.Text("VPW", db.Trans(950, 5500)))
    layer(8, 0).insert(db.Box(1300, 1000, 1500, 3000))
    for name, x, y in labels:
        layer(8, 25).insert(db.Text(name, db.Trans(x, y)))
    layout.write(str(path))
    return path


def test_two_row_cell(tmp_path):
    gds = probe_cell(tmp_path / "lef_probe.gds")
    output = tmp_path / "lef_probe.lef"
    result = run_writer("--gds", gds, "--verilog", CASES / "lef_probe.v", "-o", output)
    assert result.returncode == 0, result.stderr

    macro = parse_macro(output.read_text(), "lef_probe")
    assert macro["size"] == (1920, 7560)
    assert macro["site"] == "ectel_2row"
    vpw = macro["pins"]["VPW"]
    assert (vpw["direction"], vpw["use"]) == ("INPUT", "SIGNAL")
    assert list(vpw["layers"]) == ["Metal2"]
    assert same(vpw["layers"]["Metal2"], db.Region(db.Box(800, 4500, 1100, 6500)))
    rails = db.Region([db.Box(0, -220, 1920, 220), db.Box(0, 7340, 1920, 7780)])
    assert same(macro["pins"]["VDD"]["layers"]["Metal1"], rails)
    assert list(macro["obs"]) == ["Metal1"]
    assert same(macro["obs"]["Metal1"], db.Region(db.Box(1300, 1000, 1500, 3000)))


@pytest.mark.parametrize("labels, words", [
    ([("Q", 1400, 2000)], ["label Q"]),
    ([("VSS", 450, 1200)], ["A, VSS"]),
    ([("A", 1700, 2000)], ["not on Metal1"]),
])
def test_bad_label_fails(tmp_path, labels, words):
    gds = probe_cell(tmp_path / "lef_probe.gds", labels)
    result = run_writer("--gds", gds, "--verilog", CASES / "lef_probe.v", "-o", tmp_path / "probe.lef")
    expect_failure(result, *words)


def test_site_lef(tmp_path):
    output = tmp_path / "ectel_site.lef"
    result = run_writer("--site-lef", "-o", output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert text.startswith('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n')
    assert "SITE ectel_2row\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE 0.48 BY 7.56 ;\nEND ectel_2row\n" in text
