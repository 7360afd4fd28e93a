import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import tracks  # noqa: E402

CELLS = ["ectel_buf_1", "ectel_and2_1", "ectel_xor2_1", "ectel_tapiso_1"]


@pytest.fixture(scope="module")
def tech():
    return tracks.tech_tracks()


def test_committed_pins_cover_a_track_crossing(tech):
    for cell in CELLS:
        text = (ROOT / "lef" / f"{cell}.lef").read_text()
        assert tracks.off_track(text, tech) == []


def test_tracks_are_the_technology_lef(tech):
    assert tech == pytest.approx((0.48, 0.0, 0.42, 0.0))


def test_pin_just_off_a_crossing(tech):
    text = (CASES / "track_pins.lef").read_text()
    assert tracks.off_track(text, tech) == ["probe/OFF"]


def test_garbled_lef_fails(tech):
    text = (CASES / "track_pins.lef").read_text().replace("RECT 0.48 0.42", "RECT 0.48 zero")
    with pytest.raises(ValueError, match="cannot read"):
        tracks.off_track(text, tech)


def test_lef_without_pins_fails(tech):
    with pytest.raises(ValueError, match="no PIN"):
        tracks.off_track("VERSION 5.7 ;\n", tech)


def test_missing_technology_lef_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        tracks.tech_tracks(tmp_path / "nokit_tech.lef")


def test_command_fails_on_missing_lef(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "tracks.py"), str(tmp_path / "none.lef")],
                            capture_output=True, text=True)
    assert result.returncode == 2 and "not found" in result.stderr


def extracted(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run signoff extract signoff/ectel.toml first")
    devices = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            devices.append(words[:6])
    return devices


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_devices_are_thin_oxide_mos(cell):
    devices = extracted(cell)
    assert devices
    for name, drain, gate, source, bulk, model in devices:
        assert model in ("sg13_lv_nmos", "sg13_lv_pmos"), f"{name} extracted as {model}"
        if model == "sg13_lv_pmos":
            assert bulk == "VDD", f"{name} has its bulk on {bulk}"
        else:
            assert bulk == "VPW", f"{name} has its bulk on {bulk}"


def test_buffer_has_six_of_each():
    models = [device[5] for device in extracted("ectel_buf_1")]
    assert models.count("sg13_lv_nmos") == 6 and models.count("sg13_lv_pmos") == 6


def test_verilog_model(tmp_path):
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(binary), str(ROOT / "verilog" / "ectel_buf_1.v"),
                    str(CASES / "tb_ectel_buf_1.v")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    assert re.search(r"^0 errors$", result.stdout, re.M), result.stdout

