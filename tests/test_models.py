import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "verilog" / "ectel_buf_1.v"

CHAIN = re.compile(r"^(\d+) CK falls, low phase ([0-9.]+) ns, (\d+) errors$", re.M)
SPAN = re.compile(r"^x from ([0-9.]+) to ([0-9.]+) ns after CK fell, low phase ([0-9.]+) ns$", re.M)


def limit():
    found = re.findall(r"parameter overlap_limit = ([0-9.]+);", MODEL.read_text())
    assert len(found) == 1, f"{MODEL}: {len(found)} overlap_limit parameters"
    return float(found[0])


def planted(tmp_path, old, new):
    text = MODEL.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {MODEL} once"
    copy = tmp_path / "ectel_buf_1.v"
    copy.write_text(text.replace(old, new))
    return copy


def simulate(tmp_path, model, bench, top, **parameters):
    binary = tmp_path / f"{top}.vvp"
    flags = [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-gspecify", "-s", top, *flags, "-o", str(binary), str(model),
                    str(CASES / bench)], check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout


def chain(tmp_path, model):
    out = simulate(tmp_path, model, "tb_ectel_buf_1_chain.v", "tb_chain", LIMIT=limit())
    match = CHAIN.search(out)
    assert match, out
    falls, low, errors = int(match[1]), float(match[2]), int(match[3])
    assert falls == 8 and low == pytest.approx(2 * limit()), out
    return errors, out


def overlap(tmp_path, model, fall_at):
    out = simulate(tmp_path, model, "tb_ectel_buf_1_overlap.v", "tb_overlap",
                   LIMIT=limit(), FALL_AT=f"{fall_at:.3f}")
    assert re.search(r"^0 errors$", out, re.M), out
    return out


# chain of four on one CK
def test_chain_shows_no_x_and_carries_the_values(tmp_path):
    errors, out = chain(tmp_path, MODEL)
    assert errors == 0, out


def test_chain_with_a_limit_under_one_fall_delay_shows_x(tmp_path):
    short = planted(tmp_path, f"overlap_limit = {limit():.3f};", "overlap_limit = 0.050;")
    errors, out = chain(tmp_path, short)
    assert errors > 0 and re.search(r"^x at ", out, re.M), out


def test_chain_with_swapped_rails_fails(tmp_path):
    swapped = planted(tmp_path, "assign Y = overlap & !CK ? 1'bx : CK & A;",
                      "assign Y = overlap & !CK ? 1'bx : CK & A_N;")
    errors, out = chain(tmp_path, swapped)
    assert errors > 0 and "first rail" in out, out


# a data rail that stays high in the low phase
def test_rail_held_high_shows_x_until_ck_rises(tmp_path):
    out = overlap(tmp_path, MODEL, 4 * limit())
    span = SPAN.search(out)
    assert span, out
    start, end, low = (float(value) for value in span.groups())
    assert limit() <= start < low and end >= low, out


def test_limit_spanning_the_low_phase_never_fires(tmp_path):
    late = planted(tmp_path, f"overlap_limit = {limit():.3f};", f"overlap_limit = {2 * limit() + 0.001:.3f};")
    out = overlap(tmp_path, late, 4 * limit())
    assert "no x," in out, out


def test_rail_falling_just_under_the_limit_shows_no_x(tmp_path):
    out = overlap(tmp_path, MODEL, limit() - 0.001)
    assert "no x," in out, out


def test_rail_falling_just_past_the_limit_shows_x(tmp_path):
    out = overlap(tmp_path, MODEL, limit() + 0.001)
    span = SPAN.search(out)
    assert span and float(span[1]) == pytest.approx(limit(), abs=0.001), out


def test_model_without_x_fails_the_behaviour_bench(tmp_path):
    quiet = planted(tmp_path, "assign Y = overlap & !CK ? 1'bx : CK & A;", "assign Y = CK & A;")
    out = simulate(tmp_path, quiet, "tb_ectel_buf_1.v", "tb")
    assert not re.search(r"^0 errors$", out, re.M) and "mismatch" in out, out


# two-input cells: every value in both orders of arrival, and a rail held past the limit
GATES = {"ectel_and2_1": 0, "ectel_xor2_1": 1}


def gate(tmp_path, name, model=None):
    model = model or ROOT / "verilog" / f"{name}.v"
    binary = tmp_path / f"{name}.vvp"
    subprocess.run(["iverilog", "-gspecify", f"-DCELL={name}", "-s", "tb_gate2",
                    f"-Ptb_gate2.XOR={GATES[name]}", f"-Ptb_gate2.LIMIT={limit()}", "-o", str(binary),
                    str(model), str(CASES / "tb_ectel_gate2.v")], check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    errors = re.findall(r"^(\d+) errors$", out, re.M)
    assert len(errors) == 1, out
    return int(errors[0]), out


def planted_gate(tmp_path, name, old, new):
    text = (ROOT / "verilog" / f"{name}.v").read_text()
    assert text.count(old) == 1, f"{old!r} is not in the model of {name} once"
    copy = tmp_path / f"{name}.v"
    copy.write_text(text.replace(old, new))
    return copy


@pytest.mark.parametrize("name", list(GATES))
def test_gate_holds_both_rails_low_until_both_pairs_arrive(tmp_path, name):
    errors, out = gate(tmp_path, name)
    assert errors == 0, out


@pytest.mark.parametrize("name", list(GATES))
def test_gate_limits_follow_the_library(name):
    text = (ROOT / "verilog" / f"{name}.v").read_text()
    assert re.findall(r"parameter overlap_limit = ([0-9.]+);", text) == [f"{limit():.3f}"]


def test_simplified_false_rail_of_the_and_evaluates_early(tmp_path):
    simplified = planted_gate(tmp_path, "ectel_and2_1", "CK & (A_N & (B | B_N) | A & B_N)", "CK & (A_N | B_N)")
    errors, out = gate(tmp_path, "ectel_and2_1", simplified)
    assert errors > 0 and "after one pair" in out, out


def test_xor_with_rails_swapped_fails(tmp_path):
    swapped = planted_gate(tmp_path, "ectel_xor2_1", "CK & (A & B_N | A_N & B)", "CK & (A & B | A_N & B_N)")
    errors, out = gate(tmp_path, "ectel_xor2_1", swapped)
    assert errors > 0 and "after first wave" in out, out


def test_gate_without_x_fails(tmp_path):
    quiet = planted_gate(tmp_path, "ectel_and2_1", "assign Y = overlap & !CK ? 1'bx : CK & A & B;",
                         "assign Y = CK & A & B;")
    errors, out = gate(tmp_path, "ectel_and2_1", quiet)
    assert errors > 0 and "past the limit" in out, out
