import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))

import liberty
import spice
import tel

CASES = ROOT / "tests/cases"
EXTRACTED = ROOT / "build/extracted"
TYPICAL = ROOT / "lib/ectel_typ_1p20V_25C.lib"
VDD = spice.CORNERS["tt"]["vdd"]

# slew 50 ps, load 2 fF: the specify point
SLEW_INDEX, LOAD_INDEX = 1, 1


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found: run make extract")
    return path


def grid():
    template = liberty.read(TYPICAL).one("lu_table_template", "delay_template")
    return (template.numbers("index_1")[0][SLEW_INDEX] * 1e-9,
            template.numbers("index_2")[0][LOAD_INDEX] * 1e-12)


def table(cell, pin, related, group, kind):
    """One entry at the check point of a timing or internal_power table."""
    found = []
    for block in liberty.read(TYPICAL).one("cell", cell).one("pin", pin).find(group):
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


def simulate(tmp_path, case, **fields):
    text = (CASES / case).read_text().format(header=spice.header("tt", case), vdd=VDD, **fields)
    return spice.run(tmp_path / case.removesuffix(".sp"), text)


def test_ck_rise_arc_against_a_plain_transient(tmp_path):
    slew, load = grid()
    log = simulate(tmp_path, "second_ck_rise.sp", netlist=netlist("ectel_buf_1"),
                   rise_end=f"{1e-9 + slew / 0.6:.6e}", half=VDD / 2, load=load)
    found = measures(log, ["ck_to_y", "y_n_peak"])
    expected = table("ectel_buf_1", "Y", "CK", "timing", "cell_rise") * 1e-9
    assert found["ck_to_y"] == pytest.approx(expected, rel=0.02)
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
    assert energy_high == pytest.approx(evaluation, rel=0.05)
    assert energy_low == pytest.approx(precharge, rel=0.05)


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
    assert capacitance == pytest.approx(small_signal, rel=0.1)

