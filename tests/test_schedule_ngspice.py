import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))

import characterise  # noqa: E402
import equivalence  # noqa: E402
import liberty  # noqa: E402
import spice  # noqa: E402
import tel  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = ROOT / "lib" / "ectel_typ_1p20V_25C.lib"


def cell(name):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the PATH")
    netlist = EXTRACTED / f"{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make extract first")
    return tel.load_cells(ROOT / "char" / "cells.toml", EXTRACTED)[name], netlist.resolve()


# energy at the stated gap and at twice it

SLEW_NS, LOAD_PF = 0.05, 0.002


def energy_tables(tmp_path, name, stretch, leakage=None):
    """Every energy entry of one point of the cell at tt, with the stated gap stretched.

    leakage, where given, maps each event's state to the power taken off in place
    of the precharge state's."""
    probe, netlist = cell(name)
    stated = liberty.spacing(TYPICAL.read_text(), name)
    spacing = tel.Spacing(stretch * stated.per_ramp, stretch * stated.offset, stretch * stated.resistance)
    found = characterise.run_point(probe, "tt", netlist, tmp_path / f"gap{stretch}", SLEW_NS, LOAD_PF,
                                   spacing)[0]
    if leakage is None:
        held = characterise.static_job(probe, "tt", netlist, tmp_path / "static")[1]
        idle = held[tuple(sorted((pin, 0) for pin in [probe.clock, *probe.inputs]))]
        output, inputs = liberty.energies(probe, {(0, 0): found}, idle)
    else:
        for entry in found["energy"]:
            entry["energy"] -= leakage[tuple(sorted(entry["state"].items()))] * entry["window"]
        output, inputs = liberty.energies(probe, {(0, 0): found}, 0.0)
    flat = {key: table[(0, 0)] for key, table in output.items()}
    flat.update({("input", pin): table[0] for pin, table in inputs.items()})
    return flat


def apart(first, second):
    """Entries that differ by more than 3 % and by more than 0.1 fJ."""
    assert set(first) == set(second)
    return [key for key in first
            if abs(first[key] - second[key]) > max(0.03 * abs(first[key]), 0.1e-15)]


@pytest.mark.parametrize("name", ["ectel_and2_1", "ectel_xor2_1"])
def test_energy_does_not_depend_on_the_gap(tmp_path, name):
    assert apart(energy_tables(tmp_path, name, 1), energy_tables(tmp_path, name, 2)) == []


def state_leakage(tmp_path, name, monkeypatch):
    """The DC leakage of every state an event leaves, as the characteriser once took it."""
    probe, netlist = cell(name)
    events, _, _, _ = tel.schedule(probe, SLEW_NS * 1e-9, LOAD_PF * 1e-12, 1.2)
    states = []
    for event in events:
        if event.after not in states:
            states.append(event.after)
    monkeypatch.setattr(tel, "held_states", lambda _: states)
    leakage = characterise.static_job(probe, "tt", netlist, tmp_path / "states")[1]
    return leakage


def test_energy_less_the_leakage_of_each_state_depends_on_the_gap(tmp_path, monkeypatch):
    leakage = state_leakage(tmp_path, "ectel_and2_1", monkeypatch)
    first = energy_tables(tmp_path, "ectel_and2_1", 1, leakage)
    second = energy_tables(tmp_path, "ectel_and2_1", 2, leakage)
    assert apart(first, second)


# accepted time points against ngspice's own count

def test_accepted_time_points_against_ngspice(tmp_path):
    probe, netlist = cell("ectel_buf_1")
    text, _, _, _, stop = tel.deck(probe, spice.header("tt", "accepted points"), netlist,
                                   SLEW_NS * 1e-9, LOAD_PF * 1e-12, 1.2, tel.Spacing(1.2, 0.2e-9, 20e3))
    text = text.replace(".endc", "rusage accept\n.endc")
    log = spice.run(tmp_path / "run", text)
    counted = re.findall(r"^Accepted timepoints\s*=\s*(\d+)\s*$", log, re.M)
    assert len(counted) == 1
    rows = spice.read_wrdata(tmp_path / "run" / "result.txt", tel.columns(probe), stop)
    assert len(rows["time"]) == int(counted[0])


# the reduced schedule against every cycle at the old gaps and step

SMALL = characterise.Grid((0.02, 0.75), (0.0005, 0.06), (0, 0))


def schedules(tmp_path):
    probe, _ = cell("ectel_buf_1")
    count = len(os.sched_getaffinity(0))
    results = characterise.characterise({probe.name: probe}, "tt", EXTRACTED, tmp_path / "new",
                                        SMALL, count)
    tables = liberty.tables(probe, results[probe.name]["points"], SMALL.slews, SMALL.loads)
    reduced = {(*key, figure, point): value * 1e9 for key, table in tables.items()
               for figure, values in table.items() for point, value in values.items()}
    every = equivalence.reference(probe, "tt", (EXTRACTED / f"{probe.name}.spice").resolve(),
                                  tmp_path / "old", SMALL, count)
    return reduced, every


def test_reduced_schedule_on_a_small_grid(tmp_path):
    reduced, every = schedules(tmp_path)
    found = equivalence.differences(reduced, every)
    assert len(found) == 6 * 2 * 4
    assert equivalence.beyond(found) == []

    # a delay 2 % slower and the slew of the other edge are refused
    key = ("CK", "Y", "rise", "delay", (1, 1))
    assert every[key] > 0.1
    assert equivalence.beyond(equivalence.differences({**reduced, key: 1.02 * reduced[key]}, every)) == [key]
    rise, fall = ("CK", "Y", "rise", "slew", (1, 0)), ("CK", "Y", "fall", "slew", (1, 0))
    assert equivalence.beyond(equivalence.differences({**reduced, rise: reduced[fall]}, every)) == [rise]
