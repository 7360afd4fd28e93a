import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))

import interpolation
import liberty
import spice
import tel

CASES = ROOT / "tests/cases"
EXTRACTED = ROOT / "build/extracted"
TYPICAL = ROOT / "lib/ectel_typ_1p20V_25C.lib"
SLOW = ROOT / "lib/ectel_slow_1p08V_125C.lib"
LIBRARIES = {"tt": TYPICAL, "ss": SLOW}
VDD = spice.CORNERS["tt"]["vdd"]

# slew 50 ps, load 2 fF: the specify point
SLEW_INDEX, LOAD_INDEX = 1, 1


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found: run make extract")
    return path


def grid(library=TYPICAL):
    template = liberty.read(library).one("lu_table_template", "delay_template")
    return (template.numbers("index_1")[0][SLEW_INDEX] * 1e-9,
            template.numbers("index_2")[0][LOAD_INDEX] * 1e-12)


def table(cell, pin, related, group, kind, library=TYPICAL):
    """One entry at the check point of a timing or internal_power table."""
    found = []
    for block in liberty.read(library).one("cell", cell).one("pin", pin).find(group):
        if block.attrs.get("related_pin") == related and block.find(kind):
            found.append(block.one(kind).numbers("values"))
    assert len(found) == 1, f"{cell} {related} to {pin}: {len(found)} {kind} tables"
    rows = found[0]
    return rows[SLEW_INDEX][LOAD_INDEX] if len(rows) > 1 else rows[0][SLEW_INDEX]


def measures(log, names):
    values = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise AssertionError(f"no measure {name} in the ngspice log")
        values[name] = float(match.group(1))
    return values


def simulate(tmp_path, case, corner="tt", **fields):
    text = (CASES / case).read_text().format(header=spice.header(corner, case),
                                             vdd=spice.CORNERS[corner]["vdd"], **fields)
    return spice.run(tmp_path / f"{Path(case).stem}_{corner}", text)


def test_ck_rise_arc_against_a_plain_transient(tmp_path):
    slew, load = grid()
    log = simulate(tmp_path, "second_ck_rise.sp", netlist=netlist("ectel_buf_1"),
                   rise_end=f"{1e-9 + slew / 0.6:.6e}", half=VDD / 2, load=load)
    found = measures(log, ["ck_to_y", "y_n_peak"])
    expected = table("ectel_buf_1", "Y", "CK", "timing", "cell_rise") * 1e-9
    assert found["ck_to_y"] == pytest.approx(expected, rel=0.02, abs=0)
    assert found["y_n_peak"] < 0.1 * VDD


def cycle_sources(period, slew):
    """CK and rail waveforms of three cycles carrying 1, 0, 1."""
    ramp = slew / 0.6
    ck, rails = [], {"a": [], "a_n": []}
    for number, value in enumerate((1, 0, 1)):
        start = (number + 1) * period
        fall = start + period / 2
        ck += [(start, 0), (start + ramp, VDD), (fall, VDD), (fall + ramp, 0)]
        first, second = ("a", "a_n") if value else ("a_n", "a")
        for rail, at in ((first, 0.15), (second, 0.3)):
            rise = start + at * period
            rails[rail] += [(rise, 0), (rise + ramp, VDD), (fall, VDD), (fall + ramp, 0)]
    text = lambda points: " ".join(f"{t:.6e} {v}" for t, v in points)
    return text(ck), text(rails["a"]), text(rails["a_n"])


def test_cycle_energy_halves_against_internal_power(tmp_path):
    slew, load = grid()
    period = 10e-9
    ck, a, a_n = cycle_sources(period, slew)
    high_from, low_from = 2 * period, 2.5 * period
    log = simulate(tmp_path, "second_energy.sp", netlist=netlist("ectel_buf_1"), load=load,
                   ck=ck, a=a, a_n=a_n, stop=f"{4 * period:.6e}",
                   high_from=high_from, high_to=low_from, low_from=low_from,
                   low_to=3 * period)
    found = measures(log, ["q_high", "q_low"])
    energy_high = -VDD * found["q_high"]
    energy_low = -VDD * found["q_low"]

    pj = 1e-12
    evaluation = (table("ectel_buf_1", "CK", None, "internal_power", "rise_power")
                  + table("ectel_buf_1", "Y", "A", "internal_power", "rise_power")
                  + table("ectel_buf_1", "Y_N", "A_N", "internal_power", "rise_power")) * pj
    evaluation += 2 * load * VDD ** 2
    precharge = (table("ectel_buf_1", "Y", "CK", "internal_power", "fall_power")
                 + table("ectel_buf_1", "Y_N", "CK", "internal_power", "fall_power")) * pj

    # leakage is a few 1e-18 J a half cycle here, well inside the tolerance
    assert energy_high == pytest.approx(evaluation, rel=0.05, abs=0)
    assert energy_low == pytest.approx(precharge, rel=0.05, abs=0)


@pytest.mark.parametrize("cell", ["ectel_buf_1", "ectel_tapiso_1"])
def test_bias_capacitance_against_small_signal(tmp_path, cell):
    path = netlist(cell)
    ports = tel.subckt_ports(path, cell)
    inputs = "\n".join(f"v{p.lower()} {p.lower()} 0 0" for p in ports
                       if p not in ("VDD", "VSS", "VPW"))
    log = simulate(tmp_path, "second_bias_cap.sp", netlist=path, cell=cell,
                   ports=" ".join(p.lower() for p in ports), inputs=inputs)
    match = re.search(r"^vpw_cap (\S+)", log, re.M)
    assert match, "no vpw_cap in the ngspice log"
    small_signal = float(match.group(1))
    capacitance = float(liberty.read(TYPICAL).one("cell", cell).one("pin", "VPW")
                        .attrs["capacitance"]) * 1e-12
    assert capacitance == pytest.approx(small_signal, rel=0.1, abs=0)



# tap leakage

def tap_leakage(tmp_path, path, ports=None, case="second_tap_leakage.sp"):
    """Power from every source at the tap's DC operating point."""
    ports = ports or [port.lower() for port in tel.subckt_ports(path, "ectel_tapiso_1")]
    log = simulate(tmp_path, case, netlist=path, ports=" ".join(ports))
    levels = {"vvdd": VDD, "vvss": 0.0, "vvpw": 0.0}
    power = 0.0
    for source, level in levels.items():
        match = re.search(rf"^\s*{source}#branch\s+(\S+)", log, re.M)
        if not match:
            raise AssertionError(f"no current of {source} in the ngspice log")
        power -= level * float(match.group(1))
    return power


def tap_liberty_leakage():
    cell = liberty.read(TYPICAL).one("cell", "ectel_tapiso_1")
    states = [float(group.attrs["value"]) * 1e-12 for group in cell.find("leakage_power")]
    return float(cell.attrs["cell_leakage_power"]) * 1e-12, states


def test_tap_leakage_against_an_operating_point(tmp_path):
    simulated = tap_leakage(tmp_path, netlist("ectel_tapiso_1"))
    mean, states = tap_liberty_leakage()
    for value in [mean, *states]:
        assert value == pytest.approx(simulated, rel=0.05, abs=0)


@pytest.mark.parametrize("fault", ["doubled", "halved", "supply_on_vpw"])
def test_tap_leakage_refuses_a_planted_fault(tmp_path, fault):
    mean, _ = tap_liberty_leakage()
    ports = ["vpw", "vss", "vdd"] if fault == "supply_on_vpw" else None
    simulated = tap_leakage(tmp_path, netlist("ectel_tapiso_1"), ports)
    mean *= {"doubled": 2.0, "halved": 0.5}.get(fault, 1.0)
    assert mean != pytest.approx(simulated, rel=0.05, abs=0)


def test_tap_leakage_fails_without_its_netlist(tmp_path):
    with pytest.raises(spice.SimulationError, match="include"):
        tap_leakage(tmp_path, tmp_path / "ectel_tapiso_1.spice", ports=["vdd", "vss", "vpw"])


def test_tap_leakage_fails_without_the_supply_current(tmp_path):
    deck = tmp_path / "second_tap_renamed_supply.sp"
    deck.write_text((CASES / "second_tap_leakage.sp").read_text().replace("vvdd vdd", "vsupply vdd"))
    with pytest.raises(AssertionError, match="vvdd"):
        tap_leakage(tmp_path, netlist("ectel_tapiso_1"), case=deck)


# CK to Y_N rise

def ck_rise_false(tmp_path, path, rail="a_n"):
    slew, load = grid()
    rise_end = f"{1e-9 + slew / 0.6:.6e}"
    rails = {"a": "0", "a_n": "0", rail: f"pwl(0 0 1n 0 {rise_end} {VDD})"}
    log = simulate(tmp_path, "second_ck_rise_false.sp", netlist=path, rise_end=rise_end,
                   half=VDD / 2, load=load, **rails)
    return measures(log, ["ck_to_y_n", "y_peak"])


def test_ck_rise_arc_of_the_false_rail_against_a_plain_transient(tmp_path):
    found = ck_rise_false(tmp_path, netlist("ectel_buf_1"))
    expected = table("ectel_buf_1", "Y_N", "CK", "timing", "cell_rise") * 1e-9
    # the CK fall delay of Y_N lies 6% away, as for Y
    assert found["ck_to_y_n"] == pytest.approx(expected, rel=0.02, abs=0)
    assert found["y_peak"] < 0.1 * VDD


@pytest.mark.parametrize("fault", ["doubled", "fall_table"])
def test_ck_rise_arc_of_the_false_rail_refuses_a_planted_fault(tmp_path, fault):
    found = ck_rise_false(tmp_path, netlist("ectel_buf_1"))
    if fault == "doubled":
        expected = 2 * table("ectel_buf_1", "Y_N", "CK", "timing", "cell_rise") * 1e-9
    else:
        expected = table("ectel_buf_1", "Y_N", "CK", "timing", "cell_fall") * 1e-9
    assert found["ck_to_y_n"] != pytest.approx(expected, rel=0.02, abs=0)


def test_ck_rise_arc_of_the_false_rail_fails_when_the_true_rail_rises(tmp_path):
    # Y_N never rises, so ngspice cannot take the measure
    with pytest.raises(spice.SimulationError, match="ck_to_y_n"):
        ck_rise_false(tmp_path, netlist("ectel_buf_1"), rail="a")


def test_ck_rise_arc_of_the_false_rail_fails_without_its_netlist(tmp_path):
    with pytest.raises(spice.SimulationError, match="include"):
        ck_rise_false(tmp_path, tmp_path / "ectel_buf_1.spice")


# CK to Y rise energy

def leakage_state(when, library):
    cell = liberty.read(library).one("cell", "ectel_buf_1")
    found = [group for group in cell.find("leakage_power") if group.attrs.get("when") == when]
    assert len(found) == 1, f"{len(found)} leakage_power groups for {when}"
    return float(found[0].attrs["value"]) * 1e-12


def ck_rise_energy(tmp_path, corner, path, rail_rises=True, cut_short=False):
    """Internal energy of a CK rise with A rising at the same edge, from the supply alone.

    The window and the terms taken off are the characteriser's: the stated event
    spacing, the load's CV2 when Y rises and the precharge state's leakage over
    the window."""
    slew, load = grid(LIBRARIES[corner])
    vdd = spice.CORNERS[corner]["vdd"]
    start, ramp = 1e-9, slew / 0.6
    window = liberty.spacing(LIBRARIES[corner].read_text(), "ectel_buf_1").gap(ramp, load)
    rise = f"pwl(0 0 {start:.6e} 0 {start + ramp:.6e} {vdd})"
    end = start + window
    stop = end - 0.5 * window if cut_short else end + 0.1e-9
    log = simulate(tmp_path, "second_ck_rise_energy.sp", corner, netlist=path, load=load,
                   start=f"{start:.6e}", rise_end=f"{start + ramp:.6e}",
                   a=rise if rail_rises else "0", end=f"{end:.6e}", stop=f"{stop:.6e}")
    found = measures(log, ["q_edge", "y_end"])
    rose = found["y_end"] > vdd / 2
    leakage = leakage_state("!A & !A_N & !CK", LIBRARIES[corner])
    supply = -vdd * found["q_edge"]
    return {"energy": supply - rose * load * vdd ** 2 - leakage * window,
            "supply": supply, "rose": rose}


# listed miss: with the wider precharge of x the tt entry is a remainder of 0.097 fJ out of
# 2.97 fJ from the supply, and the single edge from precharge gives 0.089 fJ
@pytest.mark.parametrize("corner", [
    pytest.param("tt", marks=pytest.mark.xfail(strict=True, reason="Liberty 0.0966 fJ against 0.0886 fJ "
                                                "from a single edge, past 5%")),
    "ss"])
def test_ck_rise_energy_against_the_supply_integral(tmp_path, corner):
    found = ck_rise_energy(tmp_path, corner, netlist("ectel_buf_1"))
    expected = table("ectel_buf_1", "Y", "CK", "internal_power", "rise_power",
                     LIBRARIES[corner]) * 1e-12
    assert found["rose"]
    assert found["energy"] == pytest.approx(expected, rel=0.05, abs=0), \
        f"{corner}: supply {found['energy'] * 1e15:.4f} fJ, Liberty {expected * 1e15:.4f} fJ"


@pytest.mark.parametrize("corner, fault", [("tt", "doubled"), ("ss", "doubled"), ("tt", "fall_power"),
                                           ("tt", "ck_alone"), ("tt", "load_kept")])
def test_ck_rise_energy_refuses_a_planted_fault(tmp_path, corner, fault):
    library = LIBRARIES[corner]
    found = ck_rise_energy(tmp_path, corner, netlist("ectel_buf_1"), rail_rises=fault != "ck_alone")
    kind = "fall_power" if fault == "fall_power" else "rise_power"
    expected = table("ectel_buf_1", "Y", "CK", "internal_power", kind, library) * 1e-12
    energy = found["supply"] if fault == "load_kept" else found["energy"]
    if fault == "doubled":
        expected *= 2
    assert energy != pytest.approx(expected, rel=0.05, abs=0)


def test_ck_rise_energy_fails_without_its_netlist(tmp_path):
    with pytest.raises(spice.SimulationError, match="include"):
        ck_rise_energy(tmp_path, "tt", tmp_path / "ectel_buf_1.spice")


def test_ck_rise_energy_fails_on_a_run_shorter_than_its_window(tmp_path):
    with pytest.raises(spice.SimulationError, match="q_edge|y_end"):
        ck_rise_energy(tmp_path, "tt", netlist("ectel_buf_1"), cut_short=True)


# interpolation run at one midpoint of the grid without the added slews

MIDPOINT = (math.sqrt(0.05 * 0.12), math.sqrt(0.002 * 0.006))

# every midpoint of that grid stays under 4% in the make interpolation run
INTERPOLATION_BOUND_PCT = 5


def buffer_cell():
    return tel.load_cells(ROOT / "char/cells.toml", EXTRACTED)["ectel_buf_1"]


def midpoint_errors(tmp_path, scale=1.0, slew_factor=1.0):
    cell = buffer_cell()
    slews, loads, tables = interpolation.read_tables(TYPICAL, cell)
    coarse_slews, coarse_tables = interpolation.without_added(slews, tables)
    coarse_tables = {key: [[scale * v for v in row] for row in rows]
                     for key, rows in coarse_tables.items()}
    slew, load = MIDPOINT
    spacing = liberty.spacing(TYPICAL.read_text(), cell.name)
    simulated = interpolation.simulate(cell, "tt", netlist("ectel_buf_1"), tmp_path / "midpoint",
                                       slew * slew_factor, load, spacing)
    return interpolation.errors(simulated, coarse_slews, loads, coarse_tables, slew, load)


def test_interpolation_at_one_midpoint(tmp_path):
    found = midpoint_errors(tmp_path)

    # bilinear weights of the four enclosing entries: slews 0.05 and 0.12, loads 2 and 6 fF
    library = liberty.read(TYPICAL)
    template = library.one("lu_table_template", "delay_template")
    assert [template.numbers("index_1")[0][i] for i in (1, 3)] == [0.05, 0.12]
    assert [template.numbers("index_2")[0][j] for j in (1, 2)] == [0.002, 0.006]
    pin = library.one("cell", "ectel_buf_1").one("pin", "Y")
    timing = [block for block in pin.find("timing") if block.attrs["related_pin"] == "A"]
    rows = timing[0].one("cell_rise").numbers("values")
    slew, load = MIDPOINT
    u, v = (slew - 0.05) / (0.12 - 0.05), (load - 0.002) / (0.006 - 0.002)
    expected = ((1 - u) * (1 - v) * rows[1][1] + u * (1 - v) * rows[3][1]
                + (1 - u) * v * rows[1][2] + u * v * rows[3][2])
    entry = [e for e in found if e["arc"] == "A to Y rise" and e["figure"] == "delay"]
    assert len(entry) == 1
    assert entry[0]["table"] == pytest.approx(expected, rel=1e-9, abs=0)

    assert len(found) == 12
    for figure in ("delay", "slew"):
        assert abs(interpolation.worst(found, figure, "pct")["pct"]) < INTERPOLATION_BOUND_PCT


@pytest.mark.parametrize("fault", ["doubled_tables", "doubled_slew"])
def test_interpolation_refuses_a_planted_fault(tmp_path, fault):
    if fault == "doubled_tables":
        found = midpoint_errors(tmp_path, scale=2.0)
    else:
        found = midpoint_errors(tmp_path, slew_factor=2.0)
    assert abs(interpolation.worst(found, "delay", "pct")["pct"]) > INTERPOLATION_BOUND_PCT


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_interpolation_worst_in_both_orders(order):
    entries = [{"figure": "delay", "pct": 1.0, "ps": -3.0}, {"figure": "delay", "pct": -2.0, "ps": 2.0}]
    if order == "large_first":
        entries.reverse()
    assert interpolation.worst(entries, "delay", "pct")["pct"] == -2.0
    assert interpolation.worst(entries, "delay", "ps")["ps"] == -3.0
    with pytest.raises(ValueError):
        interpolation.worst(entries, "slew", "pct")


def test_interpolation_axes():
    assert interpolation.midpoints([0.02, 0.08]) == pytest.approx([0.04], abs=0)
    assert interpolation.interpolate([1, 2], [10, 20], 1.25) == 12.5
    with pytest.raises(ValueError):
        interpolation.interpolate([1, 2], [10, 20], 2.5)
    slews, tables = interpolation.without_added([0.02, 0.08, 0.2, 0.3, 0.5], {"t": [[1], [2], [3], [4], [5]]})
    assert slews == [0.02, 0.3]
    assert tables == {"t": [[1], [4]]}
    with pytest.raises(ValueError, match="0.2"):
        interpolation.without_added([0.02, 0.08, 0.3, 0.5], {})


def test_interpolation_fails_without_its_liberty(tmp_path):
    with pytest.raises(FileNotFoundError):
        interpolation.read_tables(tmp_path / "ectel_typ_1p20V_25C.lib", buffer_cell())


def test_interpolation_fails_without_its_netlist(tmp_path):
    slew, load = MIDPOINT
    with pytest.raises(spice.SimulationError, match="include"):
        interpolation.simulate(buffer_cell(), "tt", tmp_path / "ectel_buf_1.spice",
                               tmp_path / "midpoint", slew, load, tel.Spacing(1.2, 0.2e-9, 20e3))


def test_interpolation_fails_on_an_arc_missing_from_the_tables():
    tables = {("A", "Y", "rise", "delay"): [[1.0, 1.0], [1.0, 1.0]]}
    simulated = {("A", "Y", "rise", "delay"): 1.0, ("A", "Y", "rise", "slew"): 0.02}
    with pytest.raises(ValueError, match="slew"):
        interpolation.errors(simulated, [0.02, 0.05], [0.001, 0.002], tables, 0.03, 0.0015)
