import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from schematic import devices, value  # noqa: E402


@pytest.mark.parametrize("text, um", [("740.00n", 0.74), ("1.12u", 1.12), ("7.4e-7", 0.74), ("130n", 0.13)])
def test_sizes(text, um):
    assert value(text) == pytest.approx(um)


@pytest.mark.parametrize("text", ["740..00n", "740,00n", "1e", "740.00q", "", "n"])
def test_garbled_sizes(text):
    with pytest.raises(ValueError, match="cannot read size"):
        value(text)


def cdl(tmp_path, line):
    path = tmp_path / "probe.cdl"
    path.write_text(f".SUBCKT probe Y A VDD VSS\n{line}\n.ENDS\n")
    return path


def test_missing_width_names_the_device(tmp_path):
    with pytest.raises(ValueError, match="MN0 has no w="):
        devices(cdl(tmp_path, "MN0 Y A VSS VSS sg13_lv_nmos l=130.00n"), "probe")


def test_garbled_width_names_the_device(tmp_path):
    with pytest.raises(ValueError, match="MN0: cannot read size"):
        devices(cdl(tmp_path, "MN0 Y A VSS VSS sg13_lv_nmos w=740..00n l=130.00n"), "probe")


def test_missing_cell(tmp_path):
    with pytest.raises(ValueError, match="no devices"):
        devices(cdl(tmp_path, "MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n"), "nocell")


def test_library_cells_read():
    buffer = devices(ROOT / "cells" / "ectel_buf_1.cdl", "ectel_buf_1")
    assert len(buffer) == 12
    assert buffer["MP5"]["w"] == pytest.approx(1.12)
