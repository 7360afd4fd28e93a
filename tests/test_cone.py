import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "reports"))
sys.path.insert(0, str(ROOT / "char"))

import cone  # noqa: E402
import spice  # noqa: E402

EXTRACTED = ROOT / "build/extracted"
VDD = 1.2


def levelled(depth=12, start=20e-15, growth=0.0):
    """Charges and falls of a chain that grows by growth of its charge and 40 ps of overlap
    a stage until stage five, and by growth alone after it."""
    charges, falls = [start], [60e-12]
    for stage in range(1, depth):
        early = stage < 5
        charges.append(charges[-1] * (1 + (0.1 if early else growth)))
        falls.append(falls[-1] + (40e-12 if early else 0))
    return charges, falls


# plateau

def test_levelled_chain_gives_its_depth():
    assert cone.plateau(*levelled()) == 5


def test_chain_still_growing_at_stage_twelve_fails():
    charges, falls = levelled()
    falls[-1] += 5e-12
    charges[-1] *= 1.05
    assert cone.plateau(charges, falls) is None


def test_charge_just_past_the_step_fails():
    charges, falls = levelled()
    charges[-1] = charges[-2] * 1.0105
    assert cone.plateau(charges, falls) is None


def test_charge_just_inside_the_step_passes():
    charges, falls = levelled()
    charges[-1] = charges[-2] * 1.0095
    assert cone.plateau(charges, falls) == 5


def test_overlap_just_past_the_step_fails():
    charges, falls = levelled()
    falls[-1] = falls[-2] + 1.05e-12
    assert cone.plateau(charges, falls) is None


def test_late_growth_moves_the_depth():
    charges, falls = levelled()
    falls[8] += 3e-12
    for stage in range(9, 12):
        falls[stage] = falls[8]
    assert cone.plateau(charges, falls) == 9


@pytest.mark.parametrize("charges, falls", [([], []), ([1e-15], [1e-12]), ([1e-15, 0], [1e-12, 1e-12]),
                                            ([1e-15, 1e-15], [1e-12])])
def test_short_or_broken_chain_fails(charges, falls):
    with pytest.raises(cone.ConeError):
        cone.plateau(charges, falls)


# larger of the two values

def found(first, second, vdd=VDD):
    """Measures of both cycles, each cycle's chain scaled by its own factor."""
    values = {}
    for cycle, scale in enumerate((first, second)):
        start = cone.START + cycle * cone.PERIOD
        charges, falls = levelled()
        for stage in range(1, cone.DEPTH + 1):
            values[f"q_{cycle}_{stage}"] = -charges[stage - 1] * scale
            values[f"h_{cycle}_{stage}"] = vdd
            values[f"f_{cycle}_{stage}"] = start + cone.HIGH + cone.RAMP / 2 + falls[stage - 1] * scale
    return values


@pytest.mark.parametrize("first, second", [(1.0, 1.2), (1.2, 1.0)])
def test_larger_value_is_reported_in_either_order(first, second):
    row = cone.figures("ectel_buf_1", "tt", found(first, second), VDD)
    charges, falls = levelled()
    assert row["q1"] == pytest.approx(charges[0] * 1.2)
    assert row["plateau"] == pytest.approx(charges[-1] * 1.2)
    assert row["overlap"] == pytest.approx(falls[-1] * 1.2)
    assert row["levelled"] and row["depth"] == 5


@pytest.mark.parametrize("cycle", [0, 1])
def test_one_growing_cycle_fails_the_chain(cycle):
    values = found(1.0, 1.0)
    values[f"f_{cycle}_{cone.DEPTH}"] += 3e-12
    row = cone.figures("ectel_buf_1", "tt", values, VDD)
    assert not row["levelled"] and row["depth"] is None


# run output

def test_missing_measure_fails():
    values = found(1.0, 1.0)
    del values["f_1_7"]
    with pytest.raises(cone.ConeError, match="f_1_7"):
        cone.chains(values, VDD)


def test_stage_that_never_rose_fails():
    values = found(1.0, 1.0)
    values["h_0_3"] = 0.5
    with pytest.raises(cone.ConeError, match="rose only"):
        cone.chains(values, VDD)


@pytest.mark.parametrize("text", ["q_0_1 = 1.0e-1x4", "q_0_1 = failed"])
def test_garbled_run_fails(tmp_path, monkeypatch, text):
    log = "\n".join([text] + [f"{name} = {value}" for name, value in found(1.0, 1.0).items()
                              if name != "q_0_1"])
    monkeypatch.setattr(spice, "run", lambda folder, deck: log)
    with pytest.raises(cone.ConeError):
        cone.simulate("ectel_buf_1", "tt", EXTRACTED, tmp_path)


def test_missing_netlist_fails(tmp_path, capsys):
    code = cone.main(["--cells", "ectel_buf_1", "--corners", "tt", "--netlists", str(tmp_path),
                      "--runs", str(tmp_path / "runs"), "-o", str(tmp_path / "cone.md")])
    assert code == 1 and "not found" in capsys.readouterr().err
    assert not (tmp_path / "cone.md").exists()


def test_unknown_cell_fails(tmp_path, capsys):
    assert cone.main(["--cells", "nokit_and2_1", "-o", str(tmp_path / "cone.md")]) == 1
    assert "nokit_and2_1" in capsys.readouterr().err


# chain values

def test_and_chain_carries_the_value_and_xor_chain_settles_at_zero():
    cells = cone.logic_cells()
    assert cone.stage_values(cells["ectel_and2_1"], 1) == [1] * (cone.DEPTH + 1)
    assert cone.stage_values(cells["ectel_xor2_1"], 1) == [1] + [0] * cone.DEPTH


def test_slope_of_points():
    assert cone.slope([(0, 1), (1, 3), (2, 5)]) == pytest.approx(2)
    with pytest.raises(cone.ConeError):
        cone.slope([(1, 1), (1, 2)])


# against second simulations

def test_fight_current_agrees_with_the_fitted_charge(tmp_path):
    current, per_100, charges = cone.fight_current("ectel_buf_1", "tt", EXTRACTED, tmp_path)
    assert current > 0 and per_100 > 0
    assert per_100 == pytest.approx(current * 100e-12, rel=0.1)
    assert charges[-1][1] > charges[0][1]


def test_first_stages_agree_with_a_pair_of_buffers(tmp_path):
    # one buffer with ideal rails and one buffer as its load, written apart from the bench
    netlist = (EXTRACTED / "ectel_buf_1.spice").resolve()
    chain = cone.measures(spice.run(tmp_path / "cone", cone.deck(
        "ectel_buf_1", cone.logic_cells()["ectel_buf_1"], netlist, "tt")))
    charges, falls = cone.chains(chain, VDD)[0]
    fall = cone.START + cone.HIGH
    deck = "\n".join([
        spice.header("tt", "buffer and its load"), f'.include "{netlist}"',
        "xdut y y_n a a_n ck vdut vss vpw ectel_buf_1",
        "xload z z_n y y_n ck vload vss vpw ectel_buf_1",
        "vdut vdut 0 {vdd}", "vload vload 0 {vdd}", "vvss vss 0 0", "vvpw vpw 0 0", "va_n a_n 0 0",
        f"vck ck 0 pwl(0 0 {cone.START} 0 {cone.START + cone.RAMP} {{vdd}} {fall} {{vdd}} "
        f"{fall + cone.RAMP} 0)",
        f"va a 0 pwl(0 0 {cone.START + cone.ARRIVAL} 0 {cone.START + cone.ARRIVAL + cone.RAMP} {{vdd}} "
        f"{fall} {{vdd}} {fall + cone.RAMP} 0)",
        f".tran 5p {cone.START + cone.PERIOD}",
        f".meas tran qdut integ i(vdut) from={cone.START} to={cone.START + cone.PERIOD}",
        f".meas tran ck_half when v(ck)='vdd/2' fall=1",
        f".meas tran y_half when v(y)='vdd/2' fall=1 td={fall}",
        ".end", ""])
    log = spice.run(tmp_path / "pair", deck)
    values = cone.measures(log)
    assert charges[0] == pytest.approx(-values["qdut"], rel=0.02)
    assert falls[0] == pytest.approx(values["y_half"] - values["ck_half"], abs=1e-12)
