import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))

import characterise  # noqa: E402
import equivalence  # noqa: E402
import interpolation  # noqa: E402
import liberty  # noqa: E402
import tel  # noqa: E402
from characterise import CharacterisationError  # noqa: E402
from liberty import LibertyError  # noqa: E402
from measure import MeasureError, crossing, crossings  # noqa: E402

PS = 1e-12


def run_of(delays, cycles=None):
    """Results of one run: delays maps cycle to {(related, output): seconds}."""
    found = {"rise": [], "fall": [], "charge": [], "energy": [], "settle": []}
    for cycle in cycles if cycles is not None else delays:
        for (related, output), delay in delays.get(cycle, {}).items():
            found["rise"].append({"output": output, "related": related, "delay": delay,
                                  "slew": 30 * PS, "state": {}, "cycle": cycle})
        found["energy"].append({"kind": "clock", "pins": ["CK"], "outputs": [], "energy": 0.0,
                                "window": 1e-9, "state": {}, "cycle": cycle})
    return found


def probe():
    return tel.Cell(name="probe", ports=[], clock="CK", pairs=[["A", "A_N"], ["B", "B_N"]],
                    outputs={"Y": "CK & A & B"})


# fewest cycles

@pytest.mark.parametrize("slow", [0, 1])
def test_choice_takes_the_slower_cycle_in_either_order(slow):
    delays = {c: {("A", "Y"): (110 if c == slow else 100) * PS} for c in (0, 1)}
    assert characterise.choose(probe(), [run_of(delays)], 2) == {slow}


def test_choice_takes_the_first_cycle_within_its_tolerance():
    delays = {0: {("A", "Y"): 100.0 * PS}, 1: {("A", "Y"): 100.45 * PS}}
    assert characterise.choose(probe(), [run_of(delays)], 2) == {0}
    delays[0][("A", "Y")] = 99.9 * PS
    delays[1][("A", "Y")] = 100.6 * PS
    assert characterise.choose(probe(), [run_of(delays)], 2) == {1}


def test_choice_covers_every_arc_of_every_corner():
    first = {0: {("A", "Y"): 120 * PS, ("B", "Y"): 90 * PS},
             1: {("A", "Y"): 100 * PS, ("B", "Y"): 95 * PS}, 2: {("A", "Y"): 100 * PS}}
    second = {0: {("A", "Y"): 100 * PS}, 1: {("A", "Y"): 100 * PS}, 2: {("A", "Y"): 130 * PS}}
    assert characterise.choose(probe(), [run_of(first), run_of(second)], 3) == {0, 1, 2}
    assert characterise.choose(probe(), [run_of(first)], 3) == {0, 1}


def test_choice_refuses_a_run_without_one_of_its_cycles():
    delays = {0: {("A", "Y"): 100 * PS}, 2: {("A", "Y"): 100 * PS}}
    with pytest.raises(CharacterisationError, match="cycle 1"):
        characterise.choose(probe(), [run_of(delays, cycles=[0, 2])], 3)


def test_choice_refuses_runs_without_an_arc():
    with pytest.raises(CharacterisationError, match="no arc"):
        characterise.choose(probe(), [], 2)


# interior point

@pytest.mark.parametrize("reduced, fails", [(197.8, True), (198.2, False)])
def test_interior_entry_against_the_chosen_cycles(reduced, fails):
    delays = {0: {("A", "Y"): reduced * PS}, 1: {("A", "Y"): 150 * PS}, 2: {("A", "Y"): 200 * PS}}
    if fails:
        with pytest.raises(CharacterisationError, match="A to Y rise delay"):
            characterise.check_interior(probe(), run_of(delays), {0, 1}, 3)
    else:
        characterise.check_interior(probe(), run_of(delays), {0, 1}, 3)


def test_interior_entry_within_a_picosecond_passes():
    delays = {0: {("A", "Y"): 49.2 * PS}, 1: {("A", "Y"): 50 * PS}}
    characterise.check_interior(probe(), run_of(delays), {0}, 2)
    delays[0][("A", "Y")] = 48.9 * PS
    with pytest.raises(CharacterisationError):
        characterise.check_interior(probe(), run_of(delays), {0}, 2)


def test_interior_run_without_one_of_its_cycles_fails():
    delays = {0: {("A", "Y"): 100 * PS}, 1: {("A", "Y"): 100 * PS}}
    with pytest.raises(CharacterisationError, match="cycle 2"):
        characterise.check_interior(probe(), run_of(delays), {0}, 3)


def test_interior_arc_missing_from_the_chosen_cycles_fails():
    delays = {0: {("A", "Y"): 100 * PS}, 1: {("B", "Y"): 100 * PS}}
    with pytest.raises(CharacterisationError, match="no B Y rise arc"):
        characterise.check_interior(probe(), run_of(delays), {0}, 2)


def test_reduced_run_without_a_chosen_cycle_fails():
    with pytest.raises(CharacterisationError, match="cycle 3"):
        characterise.held(run_of({1: {}}, cycles=[1]), {1, 3}, "probe at point (2, 2)")


# gaps

def settled(law):
    return {(ramp, load): law(ramp, load) for ramp in (33 * PS, 1.25e-9) for load in (0.5e-15, 60e-15)}


def test_fitted_gap_of_a_linear_law():
    found = characterise.fit_spacing(settled(lambda r, l: 1.35 * r + 0.4e-9 + 20e3 * l))
    margin = characterise.GAP_MARGIN
    assert found.per_ramp == pytest.approx(1.35 * margin, abs=1e-3)
    assert found.offset == pytest.approx(0.4e-9 * margin, abs=1e-12)
    assert found.resistance == pytest.approx(20e3 * margin, abs=10)
    assert found == tel.Spacing.parse(found.text())


@pytest.mark.parametrize("steep_at_low_load", [True, False])
def test_fitted_gap_takes_the_steeper_slope_in_either_order(steep_at_low_load):
    def law(ramp, load):
        steep = (load < 1e-15) == steep_at_low_load
        return (2.0 if steep else 1.0) * ramp + 0.5e-9 + 10e3 * load

    table = settled(law)
    found = characterise.fit_spacing(table)
    assert found.per_ramp == pytest.approx(2.0 * characterise.GAP_MARGIN, abs=1e-3)
    for (ramp, load), seconds in table.items():
        assert found.gap(ramp, load) >= characterise.GAP_MARGIN * seconds * (1 - 1e-9)


def test_fitted_gap_needs_four_corners():
    table = settled(lambda r, l: r + 1e-9)
    table.pop(next(iter(table)))
    with pytest.raises(CharacterisationError, match="four corner runs"):
        characterise.fit_spacing(table)


def test_stated_spacing_reads_back():
    spacing = tel.Spacing(2.738, 1.212e-9, 32090.0).rounded()
    text = f"  cell (probe) {{\n    /* {liberty.SPACING.format(spacing.text())} */\n    area : 1;\n"
    assert liberty.spacing(text, "probe") == spacing
    with pytest.raises(LibertyError, match="spacing of other"):
        liberty.spacing(text, "other")
    with pytest.raises(LibertyError, match="no single"):
        liberty.spacing(text + text, "probe")


@pytest.mark.parametrize("text", ["2.7 x ramp + 1.2 ns", "2.7 x ramp + 1.2 ns + x kOhm x load", ""])
def test_garbled_spacing_fails(text):
    with pytest.raises(ValueError, match="cannot read the spacing"):
        tel.Spacing.parse(text)


# ceilings

def ceiling_case(accepted):
    cell = tel.Cell(name="probe", ports=[], clock="CK", pairs=[["A", "A_N"]],
                    outputs={"Y": "CK & A"}, points=1000)
    result = {"accepted": accepted, "seconds": 12.0, "chosen": {0}, "count": 4,
              "spacing": tel.Spacing(1.0, 1e-9, 1e3)}
    return {"probe": cell}, {"probe": result}


def test_cell_at_its_ceiling_passes(capsys):
    characterise.ceilings(*ceiling_case(1000), "tt")
    assert "probe at tt: 1000 accepted time points in 12 core-seconds (ceiling 1000)" in capsys.readouterr().out


def test_cell_past_its_ceiling_fails(capsys):
    with pytest.raises(CharacterisationError, match="1001 accepted time points at tt, past its ceiling of 1000"):
        characterise.ceilings(*ceiling_case(1001), "tt")
    assert "1001 accepted time points" in capsys.readouterr().out


def test_cell_without_a_ceiling_is_refused(tmp_path):
    (tmp_path / "probe.spice").write_text(".subckt probe Y A A_N CK VDD VSS\n.ends\n")
    (tmp_path / "cells.toml").write_text('[probe]\nclock = "CK"\npairs = [["A", "A_N"]]\n'
                                         'outputs = {Y = "CK & A"}\n')
    with pytest.raises(ValueError, match="no ceiling"):
        tel.load_cells(tmp_path / "cells.toml", tmp_path)


# leakage and energy

def test_held_states():
    cell = probe()
    assert tel.held_states(cell) == [
        {"CK": 0, "A": 0, "A_N": 0, "B": 0, "B_N": 0},
        {"CK": 1, "A": 0, "A_N": 0, "B": 0, "B_N": 0},
        {"CK": 1, "A": 1, "A_N": 1, "B": 1, "B_N": 1}]
    assert tel.held_states(tel.Cell(name="tap", ports=[])) == [{}]


def test_energy_takes_the_precharge_leakage_over_the_window():
    cell = probe()
    event = {"kind": "eval", "pins": ["A_N"], "outputs": [], "energy": 3e-15, "window": 2e-9,
             "state": {"CK": 1, "A_N": 1}, "cycle": 0}
    rise = dict(event, pins=["B"], outputs=["Y"], energy=5e-15)
    _, inputs = liberty.energies(cell, {(0, 0): {"energy": [event]}}, 1e-6)
    assert inputs == {"A_N": {0: pytest.approx(1e-15, abs=1e-24)}}
    output, _ = liberty.energies(cell, {(0, 1): {"energy": [rise]}}, 1e-6)
    assert output == {("B", "Y", "rise"): {(0, 1): pytest.approx(3e-15, abs=1e-24)}}
    output, _ = liberty.energies(cell, {(0, 1): {"energy": [rise]}}, 1e-6, chosen={1})
    assert output == {}


# crossings

def parabola(step=20 * PS):
    time = [k * step for k in range(11)]
    return time, [1.2 * (t / (100 * PS)) ** 2 for t in time]


def test_quadratic_crossing_of_a_parabola():
    time, wave = parabola()
    exact = 100 * PS * math.sqrt(0.5)
    assert crossing(time, wave, 0.6, 0, 1, True) == pytest.approx(exact, abs=1e-18)
    linear = 60 * PS + (0.6 - wave[3]) / (wave[4] - wave[3]) * 20 * PS
    assert abs(linear - exact) > 0.5 * PS


def test_crossing_falls_back_to_a_line_where_the_quadratic_turns():
    time = [0, 10 * PS, 12 * PS, 30 * PS]
    wave = [0.0, 1.0, 0.2, 1.0]
    found = crossing(time, wave, 0.5, 0, 1, True)
    assert found == pytest.approx(5 * PS, abs=1e-18)


def test_crossings_count_both_senses():
    time = [k * 10 * PS for k in range(6)]
    wave = [0.0, 0.4, 0.0, 0.4, 1.2, 1.2]
    assert len(crossings(time, wave, 0.24, 0, 1)) == 3
    assert len(crossings(time, wave, 0.6, 0, 1)) == 1
    assert crossings(time, wave, 0.6, 0, 30 * PS) == []
    with pytest.raises(MeasureError):
        crossing(time, wave, 0.6, 0, 30 * PS, True)


# equivalence of the schedules


def entry(point, figure="delay"):
    return ("A", "Y", "rise", figure, point)


def test_equivalence_limits():
    every = {entry((0, 0)): 0.2, entry((0, 1)): 0.05}
    inside = {entry((0, 0)): 0.2019, entry((0, 1)): 0.0509}
    assert equivalence.beyond(equivalence.differences(inside, every)) == []
    past = {entry((0, 0)): 0.2021, entry((0, 1)): 0.0511}
    assert equivalence.beyond(equivalence.differences(past, every)) == [entry((0, 0)), entry((0, 1))]
    small = {entry((0, 0)): 0.2, entry((0, 1)): 0.0508}
    assert equivalence.beyond(equivalence.differences(small, every)) == []


@pytest.mark.parametrize("order", ["large_first", "large_last"])
def test_equivalence_summary_in_either_order(order):
    every = {entry((0, 0)): 0.1, entry((1, 0)): 0.1, entry((2, 0)): 0.1}
    reduced = {entry((0, 0)): 0.103, entry((1, 0)): 0.0995, entry((2, 0)): 0.1001}
    if order == "large_last":
        every = dict(reversed(list(every.items())))
    found = equivalence.summary(equivalence.differences(reduced, every))
    assert found["largest_ps"][0] == entry((0, 0))
    assert found["largest_ps"][1] == pytest.approx(3.0)
    assert found["largest_pct"][1] == pytest.approx(3.0)
    assert found["median_ps"] == pytest.approx(0.5)


def test_equivalence_refuses_an_entry_of_one_schedule():
    with pytest.raises(equivalence.EquivalenceError, match="only one"):
        equivalence.differences({entry((0, 0)): 0.1}, {entry((0, 0)): 0.1, entry((0, 1)): 0.1})
    with pytest.raises(equivalence.EquivalenceError, match="no entry"):
        equivalence.differences({}, {})


def test_equivalence_reads_the_committed_tables():
    cell = tel.Cell(name="ectel_and2_1", ports=[], clock="CK", pairs=[["A", "A_N"], ["B", "B_N"]],
                    outputs={"Y": "", "Y_N": ""})
    slews, loads, tables = interpolation.read_tables(ROOT / "lib/ectel_typ_1p20V_25C.lib", cell)
    flat = equivalence.flatten(tables)
    assert (tuple(slews), tuple(loads)) == (characterise.GRID.slews, characterise.GRID.loads)
    assert len(flat) == len(tables) * len(slews) * len(loads)
    assert flat[("A", "Y", "rise", "delay", (1, 1))] == tables[("A", "Y", "rise", "delay")][1][1]


# the interior point is the point of the Verilog delays

def committed_typical():
    return (ROOT / "lib" / "ectel_typ_1p20V_25C.lib").read_text()


def test_interior_point_is_the_point_of_the_verilog_delays():
    characterise.check_point(committed_typical(), {"ectel_buf_1": None})


def test_load_pin_past_the_interior_column_fails():
    text = committed_typical()
    cell = text.index("cell (ectel_buf_1)")
    pin = text.index("pin (A) {", cell)
    old = text[pin:text.index("}", pin)]
    capacitance = [line for line in old.splitlines() if line.strip().startswith("capacitance :")]
    assert len(capacitance) == 1
    changed = text[:pin] + old.replace(capacitance[0], "      capacitance : 0.0045;") + text[pin + len(old):]
    with pytest.raises(CharacterisationError, match=r"point \(1, 2\) is not the interior point"):
        characterise.check_point(changed, {"ectel_buf_1": None})
