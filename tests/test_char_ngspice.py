import math
import shutil
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "char"))

import characterise  # noqa: E402
import spice  # noqa: E402
import tel  # noqa: E402


def run(tmp_path, name):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the PATH")
    return spice.run(tmp_path / "run", (CASES / f"char_{name}.sp").read_text())


def log(tmp_path):
    return (tmp_path / "run" / "ngspice.log").read_text()


def test_good_deck_runs_and_reads(tmp_path):
    run(tmp_path, "rc")
    wave = spice.read_wrdata(tmp_path / "run" / "result.txt", ["v(a)", "v(b)"], 3e-9)
    assert wave["time"][-1] == pytest.approx(3e-9, abs=0)
    assert wave["v(a)"][-1] == pytest.approx(1.2)
    assert wave["v(b)"][-1] == pytest.approx(1.2, abs=1e-3)


def test_syntax_error_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="exited"):
        run(tmp_path, "syntax")
    assert "unknown parameter" in log(tmp_path)


def test_stalled_transient_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, "stall")
    assert "Timestep too small" in log(tmp_path)


def test_stall_found_in_log_when_ngspice_exits_clean(tmp_path):
    with pytest.raises(spice.SimulationError, match="singular matrix|Timestep too small"):
        run(tmp_path, "stall_op")
    assert "Timestep too small" in log(tmp_path)


def test_dropped_instance_line_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="ignored"):
        run(tmp_path, "ignored")


# static leakage of the tap cell
def static(tmp_path):
    netlist = ROOT / "build" / "extracted" / "ectel_tapiso_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run signoff extract signoff/ectel.toml first")
    cell = tel.load_cells(ROOT / "char" / "cells.toml", netlist.parent)["ectel_tapiso_1"]
    return characterise.static_job(cell, "tt", netlist, tmp_path / "static")


def edit_log(monkeypatch, edit):
    real = spice.run_timed

    def run(folder, deck):
        log, seconds = real(folder, deck)
        return edit(log), seconds

    monkeypatch.setattr(spice, "run_timed", run)


def test_tap_leakage_read(tmp_path):
    caps, leakage, accepted, seconds = static(tmp_path)
    assert accepted > 0 and seconds > 0
    assert list(leakage) == [()]
    assert 0 < leakage[()] < 1e-6 and math.isfinite(leakage[()])
    assert 1e-15 < caps["VPW"] < 1e-12


@pytest.mark.parametrize("replacement, message", [
    ("\nleak_0 ", "no single leakage figure for state 0"),
    ("\nleakage_0 2.1x", "cannot read leakage"),
])
def test_bad_leakage_line_raises(tmp_path, monkeypatch, replacement, message):
    def edit(text):
        assert "\nleakage_0 " in text
        return text.replace("\nleakage_0 ", replacement)

    edit_log(monkeypatch, edit)
    with pytest.raises(spice.SimulationError, match=message):
        static(tmp_path)


def test_repeated_leakage_line_raises(tmp_path, monkeypatch):
    def repeat(text):
        line = next(line for line in text.splitlines() if line.startswith("leakage_0 "))
        return text + line + "\n"

    edit_log(monkeypatch, repeat)
    with pytest.raises(spice.SimulationError, match="no single leakage figure"):
        static(tmp_path)


def test_processor_seconds_of_a_run(tmp_path):
    start = time.monotonic()
    _, seconds = spice.run_timed(tmp_path / "run", (CASES / "char_rc.sp").read_text())
    assert 0 < seconds <= time.monotonic() - start
