import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "char"))

import liberty  # noqa: E402
import specify  # noqa: E402
import spice  # noqa: E402
import tel  # noqa: E402
from liberty import LibertyError  # noqa: E402
from measure import MeasureError, crossing, edge, integral  # noqa: E402

VDD = 1.2


def buffer():
    return tel.Cell(name="ectel_buf_1", ports=["Y", "Y_N", "A", "A_N", "CK", "VPW", "VDD", "VSS"],
                    clock="CK", pairs=[["A", "A_N"]],
                    outputs={"Y": "CK & A", "Y_N": "CK & A_N"}, bias=["VPW"])


# wrdata files
def test_wrdata_reads():
    wave = spice.read_wrdata(CASES / "char_wave.txt", ["v(a)", "v(b)"], 3e-10)
    assert wave["time"] == pytest.approx([0, 1e-10, 2e-10, 3e-10], abs=0)
    assert wave["v(a)"] == pytest.approx([0, 0.3, 0.9, 1.2])
    assert wave["v(b)"][1] == pytest.approx(0.9)


@pytest.mark.parametrize("name, message", [
    ("char_wave_missing.txt", "no result written"),
    ("char_wave_garbled.txt", "cannot read"),
    ("char_wave_columns.txt", "2 columns, expected 3"),
    ("char_wave_nan.txt", "not a number"),
    ("char_wave_short.txt", "before 3e-10 s"),
])
def test_bad_wrdata_raises(name, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.read_wrdata(CASES / name, ["v(a)", "v(b)"], 3e-10)


@pytest.mark.parametrize("value", [None, "/nokit"])
def test_kit_must_be_found(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(spice.SimulationError):
        spice.header("tt", "probe")


# crossings and integrals
def ramp(rising):
    """0 to VDD (or back) from 1 ns to 1.1 ns, sampled every 10 ps up to 3 ns."""
    time = [k * 1e-11 for k in range(301)]
    wave = [VDD * min(max((t - 1e-9) / 1e-10, 0.0), 1.0) for t in time]
    return time, wave if rising else [VDD - v for v in wave]


@pytest.mark.parametrize("rising", [True, False])
def test_edge_of_a_ramp(rising):
    time, wave = ramp(rising)
    mid, slew = edge(time, wave, VDD, 0.5e-9, 2e-9, rising)
    assert mid == pytest.approx(1.05e-9, abs=0)
    assert slew == pytest.approx(60e-12, abs=0)
    assert crossing(time, wave, 0.2 * VDD, 0, 3e-9, rising) == pytest.approx(
        1.02e-9 if rising else 1.08e-9, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_in_the_wrong_sense_raises(rising):
    time, wave = ramp(rising)
    with pytest.raises(MeasureError, match="fall" if rising else "rise"):
        edge(time, wave, VDD, 0, 3e-9, not rising)


@pytest.mark.parametrize("level, after", [(0.5, 1.1e-9), (0.25, 1.027e-9)])
def test_crossing_before_the_window_raises(level, after):
    time, wave = ramp(True)
    with pytest.raises(MeasureError, match="no rise"):
        crossing(time, wave, level * VDD, after, 3e-9, True)


def test_flat_wave_never_crosses():
    time = [k * 1e-11 for k in range(301)]
    with pytest.raises(MeasureError):
        crossing(time, [0.4 * VDD] * len(time), 0.5 * VDD, 0, 3e-9, True)


def test_integral_of_a_constant():
    time = [0.0, 1e-9, 2.5e-9, 4e-9]
    assert integral(time, [2.0] * 4, 0.5e-9, 3e-9) == pytest.approx(5e-9, abs=0)


def test_integral_of_a_triangle():
    time = [k * 0.25 for k in range(9)]
    wave = [1 - abs(t - 1) for t in time]
    assert integral(time, wave, 0, 2) == pytest.approx(1.0)
    assert integral(time, wave, 0.1, 1.3) == pytest.approx(0.75)


@pytest.mark.parametrize("start, stop", [(-1.0, 1.0), (1.0, 2.5), (1.5, 1.5), (1.5, 1.0)])
def test_integral_outside_the_run_raises(start, stop):
    with pytest.raises(MeasureError):
        integral([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], start, stop)


# delay tables and pin capacitance
SLEWS, LOADS = [0.02, 0.05], [0.001, 0.004]


def arc(delay, slew=30e-12, related="A", output="Y"):
    return {"output": output, "related": related, "delay": delay, "slew": slew, "state": {}}


def grid(rises, points=None):
    points = points or [(i, j) for i in range(len(SLEWS)) for j in range(len(LOADS))]
    return {point: {"rise": rises, "fall": []} for point in points}


@pytest.mark.parametrize("delays", [(40e-12, 55e-12), (55e-12, 40e-12)])
def test_slowest_delay_in_either_order(delays):
    arcs = liberty.tables(buffer(), grid([arc(d) for d in delays]), SLEWS, LOADS)
    assert arcs[("A", "Y", "rise")]["delay"][(1, 0)] == 55e-12


@pytest.mark.parametrize("slews", [(20e-12, 35e-12), (35e-12, 20e-12)])
def test_slowest_slew_in_either_order(slews):
    arcs = liberty.tables(buffer(), grid([arc(50e-12, s) for s in slews]), SLEWS, LOADS)
    assert arcs[("A", "Y", "rise")]["slew"][(0, 1)] == 35e-12


def test_point_past_the_grid_raises():
    points = [(i, j) for i in range(len(SLEWS) + 1) for j in range(len(LOADS))]
    with pytest.raises(LibertyError, match=r"point \(2, 0\) is off the grid"):
        liberty.tables(buffer(), grid([arc(50e-12)], points), SLEWS, LOADS)


def test_missing_point_raises():
    points = [(0, 0), (0, 1), (1, 1)]
    with pytest.raises(LibertyError, match=r"no delay at point \(1, 0\)"):
        liberty.tables(buffer(), grid([arc(50e-12)], points), SLEWS, LOADS)


@pytest.mark.parametrize("delay", [0.0, -5e-12])
def test_delay_not_positive_raises(delay):
    with pytest.raises(LibertyError, match="delay not positive"):
        liberty.tables(buffer(), grid([arc(delay)]), SLEWS, LOADS)


@pytest.mark.parametrize("delays", [(-5e-12, 55e-12), (55e-12, -5e-12)])
def test_negative_side_state_is_not_hidden(delays):
    with pytest.raises(LibertyError, match="delay not positive"):
        liberty.tables(buffer(), grid([arc(d) for d in delays]), SLEWS, LOADS)


@pytest.mark.parametrize("caps", [(1e-15, 3e-15), (3e-15, 1e-15)])
def test_greatest_capacitance_in_either_order(caps):
    found = {"charge": [{"pin": "A", "rising": rising, "cap": cap}
                        for rising in (True, False) for cap in caps]}
    assert liberty.capacitances(found) == {"A": {"rise": 3e-15, "fall": 3e-15}}


# specify blocks
INDEX = [0.02, 0.05, 0.12, 0.3, 0.75]


@pytest.mark.parametrize("target, position", [(0.02, 0), (0.06, 1), (0.1, 2), (0.5, 3), (0.75, 4)])
def test_nearest_index_entry(target, position):
    assert specify.nearest(INDEX, target) == position


@pytest.mark.parametrize("target", [0.75 * (1 + 1e-9), 0.02 * (1 - 1e-9)])
def test_target_outside_the_index_raises(target):
    with pytest.raises(LibertyError, match="outside"):
        specify.nearest(INDEX, target)


def test_rewrite_replaces_an_old_block():
    text = (CASES / "char_probe.v").read_text()
    block = specify.block({("A", "Y"): {"rise": 0.0612, "fall": 0.0587}}, "new.lib")
    once = specify.rewrite(text, "char_probe", block)
    assert once.count("  specify\n") == 1 and "(0.5000, 0.4000)" not in once
    assert "    (A => Y) = (0.0612, 0.0587);\n  endspecify\nendmodule" in once
    assert specify.rewrite(once, "char_probe", block) == once
    assert once.endswith(text[text.index("module char_other"):])


def clock_falls(**values):
    text = (CASES / "char_clock_falls.lib").read_text()
    for pin, value in values.items():
        text = text.replace(f"@{pin}@", value)
    return text


# two arcs of one cell and two cells, each in both orders
@pytest.mark.parametrize("values, limit, arc", [
    ({"Y": "0.12", "Y_N": "0.11", "Z": "0.05"}, 0.22, ("ectel_buf_1", "Y")),
    ({"Y": "0.11", "Y_N": "0.12", "Z": "0.05"}, 0.22, ("ectel_buf_1", "Y_N")),
    ({"Y": "0.1", "Y_N": "0.1", "Z": "0.1305"}, 0.231, ("char_other", "Z")),
    ({"Y": "0.1305", "Y_N": "0.1", "Z": "0.1"}, 0.231, ("ectel_buf_1", "Y")),
])
def test_overlap_limit_takes_the_slowest_clock_fall(values, limit, arc):
    found, (fall, cell, pin) = specify.overlap_limit(liberty.parse(clock_falls(**values)))
    assert found == pytest.approx(limit, abs=1e-9)
    assert (cell, pin) == arc


# rounded up to the simulator's 1 ps
@pytest.mark.parametrize("fall, limit", [("0.1", 0.2), ("0.1001", 0.201)])
def test_overlap_limit_rounds_up_to_a_picosecond(fall, limit):
    lib = liberty.parse(clock_falls(Y=fall, Y_N="0.05", Z="0.05"))
    assert specify.overlap_limit(lib)[0] == pytest.approx(limit, abs=1e-9)


def test_overlap_limit_without_a_clock_fall_raises():
    text = clock_falls(Y="0.1", Y_N="0.1", Z="0.1").replace("cell_fall", "cell_rise")
    with pytest.raises(LibertyError, match="no CK to output fall"):
        specify.overlap_limit(liberty.parse(text))


@pytest.mark.parametrize("value", ["0.1x", "nan", "0", "-0.1"])
def test_overlap_limit_from_a_garbled_fall_raises(value):
    lib = liberty.parse(clock_falls(Y=value, Y_N="0.1", Z="0.1"))
    with pytest.raises(LibertyError):
        specify.overlap_limit(lib)


def test_overlap_limit_from_the_committed_slow_liberty():
    # slew index 1 (50 ps), load index 1 (2 fF, nearest to A's input capacitance), ectel_and2_1
    # CK to Y cell_fall 0.109699 ns, + 0.05 skew + 0.05 margin = 0.2097, up to 0.210
    lib = liberty.read(ROOT / "lib" / "ectel_slow_1p08V_125C.lib")
    assert specify.point(lib) == (1, 1)
    limit, (fall, cell, pin) = specify.overlap_limit(lib)
    assert (fall, cell, pin) == (0.109699, "ectel_and2_1", "Y")
    assert limit == pytest.approx(0.210, abs=1e-9)


def run_specify(tmp_path, model, slow):
    out = tmp_path / "out" / model.name
    result = subprocess.run([sys.executable, str(ROOT / "char" / "specify.py"), str(model),
                             "--lib", str(ROOT / "lib" / "ectel_typ_1p20V_25C.lib"),
                             "--slow", str(slow), "-o", str(out)],
                            capture_output=True, text=True)
    return result, out


def test_command_writes_the_limit_of_the_slow_liberty(tmp_path):
    model = tmp_path / "ectel_buf_1.v"
    text = (ROOT / "verilog" / "ectel_buf_1.v").read_text()
    assert text.count("parameter overlap_limit = ") == 1
    model.write_text(re.sub(r"overlap_limit = [0-9.]+;", "overlap_limit = 9.999;", text))
    result, out = run_specify(tmp_path, model, ROOT / "lib" / "ectel_slow_1p08V_125C.lib")
    assert result.returncode == 0, result.stderr
    assert "  parameter overlap_limit = 0.210;\n" in out.read_text()


def test_command_fails_on_a_missing_slow_liberty(tmp_path):
    result, out = run_specify(tmp_path, ROOT / "verilog" / "ectel_buf_1.v", tmp_path / "nokit_slow.lib")
    assert result.returncode != 0 and "not found" in result.stderr
    assert not out.exists()


def test_cell_not_in_the_liberty_gets_the_limit_and_no_specify_block(tmp_path):
    model = tmp_path / "ectel_and2_9.v"
    text = (ROOT / "verilog" / "ectel_and2_1.v").read_text().replace("module ectel_and2_1", "module ectel_and2_9")
    model.write_text(re.sub(r"overlap_limit = [0-9.]+;", "overlap_limit = 9.999;", text))
    result, out = run_specify(tmp_path, model, ROOT / "lib" / "ectel_slow_1p08V_125C.lib")
    assert result.returncode == 0, result.stderr
    assert "ectel_typ_1p20V_25C.lib, so the model has no specify block" in result.stdout
    written = out.read_text()
    assert "  parameter overlap_limit = 0.210;\n" in written
    assert "  specify\n" not in written and written.endswith("\nendmodule\n")


def test_model_without_the_limit_parameter_raises():
    text = (CASES / "char_probe.v").read_text()
    with pytest.raises(ValueError, match="0 overlap_limit parameters"):
        specify.set_limit(text, "char_probe", 0.2)


def test_cell_without_arcs_is_copied(tmp_path):
    model = ROOT / "verilog" / "ectel_tapiso_1.v"
    result, out = run_specify(tmp_path, model, ROOT / "lib" / "ectel_slow_1p08V_125C.lib")
    assert result.returncode == 0, result.stderr
    assert out.read_text() == model.read_text()


# Liberty reader and writer
def test_liberty_parses():
    lib = liberty.read(CASES / "char_small.lib")
    assert lib.args == ["char_small"]
    assert lib.attrs["time_unit"] == "1ns"
    assert lib.attrs["capacitive_load_unit"] == ["1", "pf"]
    template = lib.one("lu_table_template", "delay_template")
    assert template.numbers("index_2") == [[0.001, 0.004]]
    cell = lib.one("cell", "char_buf")
    assert cell.one("pin", "A").attrs["capacitance"] == "0.0021"
    timing = cell.one("pin", "Y").one("timing")
    assert timing.attrs["related_pin"] == "A"
    assert timing.one("cell_rise").numbers("values") == [[0.031, 0.052], [0.043, 0.064]]


@pytest.mark.parametrize("good, bad", [
    ("    }\n  }\n}\n", "    }\n  }\n"),
    ('time_unit : "1ns";', 'time_unit : "1ns"'),
    ("area : 10.5;", "area : 10.5"),
    ('index_1 ("0.02, 0.05");', 'index_1 ("0.02, 0.05")'),
    ("cell (char_buf) {", "cell (char_buf)"),
])
def test_garbled_liberty_raises(good, bad):
    text = (CASES / "char_small.lib").read_text()
    assert text.count(good) == 1
    with pytest.raises(LibertyError):
        liberty.parse(text.replace(good, bad))


def test_liberty_round_trip():
    cell = buffer()
    points = {}
    for i in range(len(SLEWS)):
        for j in range(len(LOADS)):
            points[(i, j)] = {
                "rise": [arc((40 + 10 * i + j) * 1e-12)],
                "fall": [arc(30e-12, related="CK")],
                "charge": [{"pin": pin, "rising": rising, "cap": 1.5e-15 if rising else 2e-15}
                           for pin in ("CK", "A", "A_N") for rising in (True, False)],
                "energy": []}
    idle = (("A", 0), ("A_N", 0), ("CK", 0))
    spacing = tel.Spacing(1.5, 0.25e-9, 20e3)
    results = {cell.name: {"points": points, "static": ({"VPW": 3e-15}, {idle: 2e-9}),
                           "spacing": spacing, "chosen": {0, 1}}}
    text = liberty.write({cell.name: cell}, results, "tt", SLEWS, LOADS, (0, 0), {cell.name: 10.5})
    assert liberty.spacing(text, cell.name) == spacing

    lib = liberty.parse(text)
    read = lib.one("cell", "ectel_buf_1")
    timing = [t for t in read.one("pin", "Y").find("timing") if t.attrs["related_pin"] == "A"]
    assert timing[0].one("cell_rise").numbers("values")[1][0] == pytest.approx(0.05)
    assert float(read.one("pin", "A").attrs["capacitance"]) == pytest.approx(0.002)
    assert float(read.one("pin", "VPW").attrs["capacitance"]) == pytest.approx(0.003)


# TEL cell functions and cycles
STATES = [
    ({"CK": 1, "A": 0, "A_N": 1, "B": 1, "B_N": 0}, 0, 1),
    ({"CK": 1, "A": 1, "A_N": 0, "B": 1, "B_N": 0}, 1, 0),
    ({"CK": 1, "A": 1, "A_N": 0, "B": 0, "B_N": 1}, 1, 1),
    ({"CK": 1, "A": 0, "A_N": 1, "B": 0, "B_N": 0}, 0, 0),
    ({"CK": 0, "A": 1, "A_N": 1, "B": 1, "B_N": 1}, 0, 0),
]


@pytest.mark.parametrize("state, simple, compound", STATES)
def test_functions(state, simple, compound):
    assert tel.evaluate("CK & A", state) == simple
    assert tel.evaluate("CK & (A_N & (B | B_N) | A & B_N)", state) == compound


def test_unknown_pin_raises():
    with pytest.raises(ValueError, match="names C, which has no level"):
        tel.evaluate("CK & C", {"CK": 1, "A": 1})


def test_cycles_of_one_pair():
    plans = [steps for _, _, steps in tel.cycles(buffer())]
    assert plans == [
        [["CK"], ["A"], ["A_N"]],
        [["CK", "A"], ["A_N"]],
        [["CK"], ["A_N"], ["A"]],
        [["CK", "A_N"], ["A"]],
    ]


def test_cycles_of_two_pairs():
    cell = tel.Cell(name="probe", ports=[], clock="CK", pairs=[["A", "A_N"], ["B", "B_N"]])
    plans = tel.cycles(cell)
    assert len(plans) == 12
    assert sum(order is None for _, order, _ in plans) == 4
    assert {(values, order) for values, order, _ in plans if order} == {
        (values, order) for values in [(1, 1), (1, 0), (0, 1), (0, 0)]
        for order in [(0, 1), (1, 0)]}


# measurement of one synthetic transient
DELAY, SLEW, LOAD = 40e-12, 30e-12, 2e-15
TRUTH = {"Y": lambda state: state["CK"] & state["A"], "Y_N": lambda state: state["CK"] & state["A_N"]}


def transient(cell, skip=None):
    """Columns of a run whose outputs switch DELAY after each input ramp's midpoint.

    skip names one (event number, output) edge that is left out."""
    events, ramp, gap, stop = tel.schedule(cell, SLEW, LOAD, VDD)
    length = SLEW / 0.6
    time = [k * 2e-12 for k in range(math.ceil(stop / 2e-12) + 1)]
    wave = {"time": time, "i(vvdd)": [0.0] * len(time)}
    wave.update({f"i(v{pin.lower()})": [0.0] * len(time) for pin in ["CK", "A", "A_N"]})
    for output, truth in TRUTH.items():
        edges = [(event.time + ramp / 2 + DELAY, truth(event.after))
                 for number, event in enumerate(events)
                 if truth(event.before) != truth(event.after) and (number, output) != skip]
        level = []
        for t in time:
            v = 0.0
            for mid, rising in edges:
                if t <= mid - length / 2:
                    break
                share = min((t - mid) / length + 0.5, 1.0)
                v = VDD * share if rising else VDD * (1 - share)
            level.append(v)
        wave[f"v({output.lower()})"] = level
    return wave, events, ramp, gap


@pytest.mark.parametrize("slew", [0.02e-9, 0.0316227766e-9])
def test_deck_runs_to_the_stop_time_it_is_read_to(slew):
    text, _, _, _, stop = tel.deck(buffer(), "* header", "cell.spice", slew, 1e-15, VDD)
    written = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
    assert written == stop


def test_measure_finds_the_built_delay():
    cell = buffer()
    wave, events, ramp, gap = transient(cell)
    found = tel.measure(cell, wave, events, ramp, gap, VDD, LOAD)
    assert len(found["rise"]) == 8 and len(found["fall"]) == 8
    assert {(e["related"], e["output"]) for e in found["rise"]} == {
        ("A", "Y"), ("A_N", "Y_N"), ("CK", "Y"), ("CK", "Y_N")}
    for entry in found["rise"] + found["fall"]:
        assert entry["delay"] == pytest.approx(DELAY, abs=1e-15)
        assert entry["slew"] == pytest.approx(SLEW, abs=1e-15)


def test_output_stuck_low_raises():
    cell = buffer()
    events, _, _, _ = tel.schedule(cell, SLEW, LOAD, VDD)
    number = next(n for n, event in enumerate(events) if event.pins == ["A"])
    wave, events, ramp, gap = transient(cell, skip=(number, "Y"))
    with pytest.raises(MeasureError, match="Y at 0.000 V at the end of the gap after eval"):
        tel.measure(cell, wave, events, ramp, gap, VDD, LOAD)


def edited(cell, output, pins, change):
    """A transient whose output wave is changed around the edge after the event that moves pins."""
    wave, events, ramp, gap = transient(cell)
    event = next(event for event in events if event.pins == pins)
    time, level = wave["time"], wave[f"v({output.lower()})"]
    for k, t in enumerate(time):
        level[k] = change(t - event.time, level[k], gap)
    return wave, events, ramp, gap


def glitch(height):
    """A triangle of the given height 10 to 30 ps after the input starts, ahead of the swing."""
    return lambda t, v, gap: v + height * max(0.0, 1 - abs(t - 20e-12) / 10e-12)


@pytest.mark.parametrize("height, fails", [(0.3, True), (0.1, False)])
def test_glitch_ahead_of_the_swing(height, fails):
    cell = buffer()
    wave, events, ramp, gap = edited(cell, "Y", ["A"], glitch(height))
    if fails:
        with pytest.raises(MeasureError, match="Y crosses 10% of the supply 3 times"):
            tel.measure(cell, wave, events, ramp, gap, VDD, LOAD)
    else:
        tel.measure(cell, wave, events, ramp, gap, VDD, LOAD)


def test_glitch_on_an_output_that_holds():
    cell = buffer()
    wave, events, ramp, gap = edited(cell, "Y_N", ["A"], glitch(0.3))
    with pytest.raises(MeasureError, match="Y_N crosses 10% of the supply .* where it holds"):
        tel.measure(cell, wave, events, ramp, gap, VDD, LOAD)


@pytest.mark.parametrize("share, fails", [(0.97, True), (0.99, False)])
def test_output_short_of_its_rail_at_the_end_of_the_gap(share, fails):
    cell = buffer()

    def short(t, v, gap):
        return v * share if 0.6 * gap <= t <= gap else v

    wave, events, ramp, gap = edited(cell, "Y", ["A"], short)
    if fails:
        with pytest.raises(MeasureError, match="Y at 1.164 V at the end of the gap"):
            tel.measure(cell, wave, events, ramp, gap, VDD, LOAD)
    else:
        tel.measure(cell, wave, events, ramp, gap, VDD, LOAD)


def test_settling_time_of_a_synthetic_edge():
    cell = buffer()
    wave, events, ramp, gap = transient(cell)
    found = tel.measure(cell, wave, events, ramp, gap, VDD, LOAD)
    # the swing ends DELAY + ramp after the event starts, and no supply current flows
    length = SLEW / 0.6
    assert max(found["settle"]) == pytest.approx(ramp / 2 + DELAY + length / 2, abs=2.5e-12)


def test_settling_time_of_a_supply_tail():
    cell = buffer()
    wave, events, ramp, gap = transient(cell)
    event = next(event for event in events if event.pins == ["A"])
    number = events.index(event)
    current, tau = 10e-6, 100e-12
    wave["i(vvdd)"] = [-current * math.exp(-(t - event.time) / tau) if event.time <= t < event.time + gap
                       else 0.0 for t in wave["time"]]
    found = tel.measure(cell, wave, events, ramp, gap, VDD, LOAD)
    # charge still to come is current * tau * exp(-t / tau)
    expected = tau * math.log(current * tau / tel.SETTLE_CHARGE)
    assert found["settle"][number] == pytest.approx(expected, abs=3e-12)
