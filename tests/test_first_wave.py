import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "reports"))
sys.path.insert(0, str(ROOT / "char"))

import first_wave  # noqa: E402
import spice  # noqa: E402
import tel  # noqa: E402

EXTRACTED = ROOT / "build/extracted"
VDD = 1.2


def names(text):
    return re.findall(r"^\.meas tran (\S+)", text, re.M)


def log(name, delay=70e-12, level=0.01, **changed):
    """A run's log with every measure of the cell's deck, some of them changed."""
    text = first_wave.deck(name, "tt", EXTRACTED / f"{name}.spice", EXTRACTED / "ectel_buf_1.spice")
    values = {key: (delay if key.startswith("d_") else level) for key in names(text)}
    values.update(changed)
    return "\n".join(f"{key} = {value}" for key, value in values.items())


@pytest.fixture(autouse=True)
def ports(monkeypatch):
    """The schematic's port order, so the deck can be written without an extraction."""
    order = {"ectel_buf_1": "Y Y_N A A_N CK VDD VSS VPW",
             "ectel_and2_1": "Y Y_N A A_N B B_N CK VDD VSS VPW",
             "ectel_xor2_1": "Y Y_N A A_N B B_N CK VDD VSS VPW"}
    monkeypatch.setattr(first_wave, "subckt_ports", lambda path, name: order[name].split())


# plan of each cycle

def test_every_value_in_both_orders():
    labels = [label for label, _, _, _ in first_wave.cycles("ectel_and2_1")]
    assert labels == ["a0b0_ab", "a0b0_ba", "a0b1_ab", "a0b1_ba",
                      "a1b0_ab", "a1b0_ba", "a1b1_ab", "a1b1_ba"]
    assert [label for label, _, _, _ in first_wave.cycles("ectel_buf_1")] == ["a0", "a1"]


@pytest.mark.parametrize("name, label, first, second", [
    ("ectel_and2_1", "a1b1_ab", ("B", "Y"), ("A_N", "Y_N")),
    ("ectel_and2_1", "a1b1_ba", ("A", "Y"), ("B_N", "Y_N")),
    ("ectel_and2_1", "a0b1_ab", ("B", "Y_N"), ("A", "Y")),
    ("ectel_and2_1", "a1b0_ba", ("A", "Y_N"), ("B", "Y")),
    ("ectel_xor2_1", "a1b0_ab", ("B_N", "Y"), ("A_N", "Y_N")),
    ("ectel_xor2_1", "a0b0_ba", ("A_N", "Y_N"), ("B", "Y")),
])
def test_each_wave_is_triggered_by_the_input_that_completes_it(name, label, first, second):
    plan = {entry[0]: entry for entry in first_wave.cycles(name)}
    _, _, rails_first, rails_second = plan[label]
    waves = first_wave.arrivals(name, rails_first, rails_second)
    assert [(rail, out) for _, rail, out in waves] == [first, second]


def test_function_that_evaluates_early_is_refused(monkeypatch):
    pairs, _ = first_wave.CELLS["ectel_and2_1"]
    monkeypatch.setitem(first_wave.CELLS, "ectel_and2_1", (pairs, {"Y": "A & B", "Y_N": "A_N | B_N"}))
    with pytest.raises(first_wave.WaveError, match="before every pair carries a value"):
        first_wave.arrivals("ectel_and2_1", ["A_N", "B_N"], ["A", "B"])


# figures from a run's measures

def test_figures_of_a_clean_run():
    rows = first_wave.figures("ectel_and2_1", log("ectel_and2_1"), VDD)
    assert len(rows) == 8
    assert all(row["first"] == pytest.approx(70e-12) for row in rows)


def test_missing_measure_fails():
    text = "\n".join(line for line in log("ectel_xor2_1").splitlines()
                     if not line.startswith("d_first_a1b0_ba "))
    with pytest.raises(first_wave.WaveError, match="d_first_a1b0_ba is missing"):
        first_wave.figures("ectel_xor2_1", text, VDD)


def test_garbled_measure_fails():
    with pytest.raises(first_wave.WaveError, match="not a number"):
        first_wave.figures("ectel_and2_1", log("ectel_and2_1", d_first_a0b0_ab="failed"), VDD)


@pytest.mark.parametrize("level, fails", [(0.119, False), (0.121, True)])
def test_rail_just_past_a_tenth_of_the_swing_is_early(level, fails):
    text = log("ectel_and2_1", v_first_y_n_a1b0_ab=level)
    if fails:
        with pytest.raises(first_wave.WaveError, match="Y_N reached 0.121 V before B_N rose"):
            first_wave.figures("ectel_and2_1", text, VDD)
    else:
        first_wave.figures("ectel_and2_1", text, VDD)


def test_second_rail_rising_with_the_first_wave_is_early():
    text = log("ectel_xor2_1", v_second_y_n_a1b0_ab=0.6)
    with pytest.raises(first_wave.WaveError, match="Y_N reached 0.600 V before A_N rose"):
        first_wave.figures("ectel_xor2_1", text, VDD)


@pytest.mark.parametrize("delay", [0.0, -1e-12, first_wave.STAGGER])
def test_delay_outside_the_stagger_fails(delay):
    with pytest.raises(first_wave.WaveError, match="lies outside"):
        first_wave.figures("ectel_buf_1", log("ectel_buf_1", d_second_a1=delay), VDD)


@pytest.mark.parametrize("delays", [[60e-12, 80e-12, 70e-12], [80e-12, 70e-12, 60e-12]])
def test_spread_takes_largest_and_least_in_any_order(delays):
    assert first_wave.spread(delays) == pytest.approx(20 / 70)


@pytest.mark.parametrize("delays", [[70e-12], [0.0, 70e-12]])
def test_spread_of_too_few_or_empty_delays_fails(delays):
    with pytest.raises(first_wave.WaveError):
        first_wave.spread(delays)


def test_unknown_cell_fails(tmp_path, capsys):
    assert first_wave.main(["--cells", "nokit_and2_1", "-o", str(tmp_path / "out.md")]) == 1
    assert "nokit_and2_1" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    code = first_wave.main(["--cells", "ectel_and2_1", "--corners", "tt", "--netlists", str(tmp_path),
                            "--runs", str(tmp_path / "runs"), "-o", str(tmp_path / "out.md")])
    assert code == 1 and "not found" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


# the report against the characteriser's own transient and crossings

def arc(found, output, related, state):
    picked = [entry["delay"] for entry in found["rise"]
              if entry["output"] == output and entry["related"] == related
              and all(entry["state"][pin] == level for pin, level in state.items())]
    # the cycle of the ordered waves comes before the one that raises the first wave with CK
    assert picked, (output, related, state)
    return picked[0]


def agrees(report, second, tolerance=0.1):
    return abs(report - second) <= tolerance * second


def test_delays_agree_with_the_characteriser_run(tmp_path, monkeypatch):
    monkeypatch.undo()
    name = "ectel_and2_1"
    netlist = EXTRACTED / f"{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} not found: run make extract first")

    # the report's deck with 3.5 fF on each rail in place of the loading buffer, whose input
    # charge differs between the waves
    load, vdd = 3.5e-15, spice.CORNERS["tt"]["vdd"]
    text = first_wave.deck(name, "tt", netlist.resolve(), (EXTRACTED / "ectel_buf_1.spice").resolve())
    text, count = re.subn(r"^xload0 .*$", f"cy y 0 {load}\ncy_n y_n 0 {load}", text, flags=re.M)
    assert count == 1
    rows = {row["label"]: row for row in first_wave.figures(name, spice.run(tmp_path / "report", text), vdd)}

    # a 30 ps slew is the report's 50 ps ramp
    pairs, outputs = first_wave.CELLS[name]
    cell = tel.Cell(name=name, ports=tel.subckt_ports(netlist, name), clock="CK",
                    pairs=[list(pair) for pair in pairs],
                    outputs={out: f"CK & ({function})" for out, function in outputs.items()})
    text, events, ramp, gap, stop = tel.deck(cell, spice.header("tt", "second run"), netlist.resolve(),
                                             30e-12, load, vdd)
    spice.run(tmp_path / "second", text)
    wave = spice.read_wrdata(tmp_path / "second" / "result.txt", tel.columns(cell), stop)
    found = tel.measure(cell, wave, events, ramp, gap, vdd, load)

    first = arc(found, "Y", "B", {"A": 1, "A_N": 0, "B": 0, "B_N": 0})
    second = arc(found, "Y_N", "A_N", {"A": 1, "A_N": 0, "B": 1, "B_N": 0})
    assert agrees(rows["a1b1_ab"]["first"], first), (rows["a1b1_ab"], first)
    assert agrees(rows["a1b1_ab"]["second"], second), (rows["a1b1_ab"], second)

    # the comparison refuses a doubled delay and the precharge edge of the same rail
    assert not agrees(2 * rows["a1b1_ab"]["first"], first)
    fall = [entry["delay"] for entry in found["fall"] if entry["output"] == "Y"]
    assert fall and not agrees(rows["a1b1_ab"]["first"], min(fall))
