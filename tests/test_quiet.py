import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "reports"))
sys.path.insert(0, str(ROOT / "char"))

import quiet
import spice

CASES = ROOT / "tests/cases"
EXTRACTED = ROOT / "build/extracted"
BUFFER = quiet.CELLS["ectel_buf_1"]
VDD = 1.2
STEP = 5e-12


# netlists

def test_pocket_netlist_passes():
    quiet.check_bias(quiet.read_subckt(CASES / "quiet_pocket.spice", "ectel_buf_1"))


@pytest.mark.parametrize("case, says", [
    ("quiet_no_vpw_port.spice", "no port VPW"),
    ("quiet_bulk_on_vss.spice", "the bulk of X1 is on VSS"),
    ("quiet_vpw_wired.spice", "it is wired to VSS"),
    ("quiet_vpw_wired_rc.spice", "it is wired to VSS"),
    ("quiet_vpw_rsil.spice", "it is wired to VSS"),
])
def test_vpw_merged_into_vss_fails(case, says):
    with pytest.raises(quiet.QuietError, match="VPW is not a net of its own") as error:
        quiet.check_bias(quiet.read_subckt(CASES / case, "ectel_buf_1"))
    assert says in str(error.value)


def test_magic_netlist_of_the_shorted_layout_fails():
    # written by tests/faults/magic_extract.tcl from tests/faults/vpw_on_vss.patch
    with pytest.raises(quiet.QuietError, match="no port VPW"):
        quiet.check_bias(quiet.read_subckt(CASES / "quiet_magic_vpw_on_vss.spice", "ectel_buf_1"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(quiet.QuietError, match="extracted netlist is missing"):
        quiet.read_subckt(tmp_path / "ectel_buf_1.spice", "ectel_buf_1")
    assert quiet.main(["--cells", "ectel_buf_1", "--corners", "tt", "--netlists", str(tmp_path),
                       "--runs", str(tmp_path / "runs"), "-o", str(tmp_path / "quiet.md")]) == 1
    assert not (tmp_path / "quiet.md").exists()


def test_missing_kit_netlist_fails(tmp_path):
    assert quiet.main(["--cells", "sg13g2_buf_1", "--corners", "tt", "--netlists", str(tmp_path),
                       "--runs", str(tmp_path / "runs"), "-o", str(tmp_path / "quiet.md")]) == 1


@pytest.mark.parametrize("case, says", [
    ("quiet_garbled.spice", "cannot read"),
    ("quiet_no_ends.spice", "has no .ends"),
])
def test_garbled_netlist_fails(case, says):
    with pytest.raises(quiet.QuietError, match=says):
        quiet.read_subckt(CASES / case, "ectel_buf_1")


def test_kit_bulks_move_to_sub():
    text, ports = quiet.with_substrate(CASES / "quiet_kit.spice", "sg13g2_buf_1")
    assert ports[-1] == "SUB"
    bulks = [line.split()[4] for line in text.splitlines() if "sg13_lv_nmos" in line]
    assert bulks == ["SUB", "SUB"]
    assert all(line.split()[4] == "VDD" for line in text.splitlines() if "sg13_lv_pmos" in line)


def test_kit_bulk_off_vss_fails():
    with pytest.raises(quiet.QuietError, match="bulk of X3 is on net1"):
        quiet.with_substrate(CASES / "quiet_kit_bulk_elsewhere.spice", "sg13g2_buf_1")


# drive

def test_kit_sequence_holds_every_pair_of_values():
    for name in ("sg13g2_buf_1", "sg13g2_and2_1"):
        cell = quiet.CELLS[name]
        assert sorted(quiet.labels(cell).values()) == sorted(
            f"{a:0{len(cell.inputs)}b}>{b:0{len(cell.inputs)}b}"
            for a in range(2 ** len(cell.inputs)) for b in range(2 ** len(cell.inputs)))


def test_tel_drive_raises_the_value_rail_first():
    steps = quiet.waveforms(BUFFER)
    first_cycle_with_one = quiet.START + 3 * quiet.PERIOD
    assert (first_cycle_with_one + quiet.FIRST, 1) in steps["A"]
    assert (first_cycle_with_one + quiet.SECOND, 1) in steps["A_N"]


def test_committed_deck_is_the_generated_one():
    ports = "Y Y_N A A_N CK VDD VSS VPW".split()
    assert (ROOT / "benches/quiet_buf_1.sp").read_text() == quiet.deck(BUFFER, ports, ports)


# figures on made-up waveforms

def ramp_value(steps, t, rise=50e-12):
    level, value = 0.0, 0.0
    for at, new in steps:
        if t < at:
            break
        share = min(1.0, (t - at) / rise)
        value = level + (new - level) * share
        if share >= 1.0:
            level = new
    return value


def pulse(t, at, height, width=40e-12):
    return max(0.0, height * (1 - abs(t - at) / width))


def made_up(precharge=None, delay=None, top=1.0, late=None):
    """Columns of a clean ectel_buf_1 run, with a chosen precharge peak and
    second-rail delay for each measured cycle (by index)."""
    precharge = precharge or {}
    delay = delay or {}
    late = late or {}
    stop = quiet.stop_time(BUFFER)
    steps = quiet.waveforms(BUFFER)
    count = round(stop / STEP) + 1
    time = [i * STEP for i in range(count)]
    rails = {"Y": [], "Y_N": []}
    sequence = quiet.values(BUFFER)
    for rail, pin in (("Y", "A"), ("Y_N", "A_N")):
        shifted = []
        for at, level in steps[pin]:
            index = round((at - quiet.START) // quiet.PERIOD)
            extra = delay.get(index, 60e-12) if level and at - quiet.START - index * quiet.PERIOD > 0.5e-9 else 60e-12
            shifted.append((at + extra, level * top if level else 0))
        rails[rail] = shifted
    columns = {"time": time, "v(ck)": [], "v(y)": [], "v(y_n)": [], "i(vdut)": [], "i(vbulk)": []}
    for t in time:
        columns["v(ck)"].append(VDD * ramp_value(steps["ck"], t))
        columns["v(y)"].append(VDD * ramp_value(rails["Y"], t, 40e-12))
        columns["v(y_n)"].append(VDD * ramp_value(rails["Y_N"], t, 40e-12))
        current = 0.0
        for index in range(len(sequence) + 1):
            rise = quiet.START + index * quiet.PERIOD
            current += pulse(t, rise + quiet.HIGH + 60e-12, precharge.get(index, 200e-6))
            current += pulse(t, rise + 0.4e-9, 100e-6) + pulse(t, rise + 1.1e-9, 100e-6)
            current += pulse(t, rise + 3e-9, late.get(index, 0.0))
        columns["i(vdut)"].append(-current)
        columns["i(vbulk)"].append(current / 10)
    return columns


def test_figures_of_a_clean_run():
    result = quiet.figures(made_up(), BUFFER, VDD)
    assert result["peak_vdd_ua"] == pytest.approx(200, rel=0.01, abs=0)
    assert result["outside_spread_pct"] == pytest.approx(0, abs=1e-6)
    # second rail 1 ns + 60 ps after CK's edge, 90% of a 40 ps ramp later, less half of CK's ramp
    assert result["window_ps"] == pytest.approx(1000 + 60 + 36 - 25, abs=1.5)


@pytest.mark.parametrize("order", [(300e-6, 200e-6), (200e-6, 300e-6)])
def test_peak_is_the_largest_in_both_orders(order):
    result = quiet.figures(made_up(precharge=dict(zip((2, 3), order))), BUFFER, VDD)
    assert result["peak_vdd_ua"] == pytest.approx(300, rel=0.01, abs=0)
    assert result["peak_bulk_ua"] == pytest.approx(30, rel=0.01, abs=0)


@pytest.mark.parametrize("order", [(60e-12, 150e-12), (150e-12, 60e-12)])
def test_window_ends_at_the_latest_rail_in_both_orders(order):
    result = quiet.figures(made_up(delay=dict(zip((2, 3), order))), BUFFER, VDD)
    assert result["window_ps"] == pytest.approx(1000 + 150 + 36 - 25, abs=1.5)


@pytest.mark.parametrize("order", [(0.0, 100e-6), (100e-6, 0.0)])
def test_outside_spread_is_largest_less_least_in_both_orders(order):
    result = quiet.figures(made_up(late=dict(zip((2, 3), order))), BUFFER, VDD)
    extra = 100e-6 * 40e-12
    assert result["outside_spread_pct"] == pytest.approx(
        100 * extra / (result["q_cycle_fc"] * 1e-15), rel=0.01, abs=0)


def test_rail_just_past_ninety_percent_completes():
    quiet.figures(made_up(top=0.91), BUFFER, VDD)


def test_rail_just_short_of_ninety_percent_fails():
    with pytest.raises(quiet.QuietError, match="never completes its swing"):
        quiet.figures(made_up(top=0.89), BUFFER, VDD)


def test_missing_clock_edge_fails():
    columns = made_up()
    columns["v(ck)"] = [0.0] * len(columns["time"])
    with pytest.raises(quiet.QuietError, match="CK does not rise"):
        quiet.figures(columns, BUFFER, VDD)


# runs read back

def write_run(path, columns, every=5):
    names = ["v(ck)", "v(y)", "v(y_n)", "i(vdut)", "i(vbulk)"]
    lines = []
    for i in range(0, len(columns["time"]), every):
        lines.append(" ".join(f"{columns[name][i]:.9e}" for name in ["time", *names]))
    path.write_text("\n".join(lines) + "\n")
    return lines


def test_post_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / quiet.DATA, made_up())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert quiet.main(["--post", "ectel_buf_1"]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert set(printed) == {key for key, _, _ in quiet.COLUMNS}


@pytest.mark.parametrize("damage", ["garbled", "nan", "short", "missing"])
def test_post_fails_on_a_damaged_run(tmp_path, monkeypatch, damage):
    lines = write_run(tmp_path / quiet.DATA, made_up())
    if damage == "garbled":
        lines[100] = lines[100].replace("e", "x", 1)
    elif damage == "nan":
        lines[100] = " ".join(lines[100].split()[:-1] + ["nan"])
    elif damage == "short":
        lines = lines[: len(lines) // 2]
    if damage == "missing":
        (tmp_path / quiet.DATA).unlink()
    else:
        (tmp_path / quiet.DATA).write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert quiet.main(["--post", "ectel_buf_1"]) == 1


def test_report_with_a_missing_figure_fails():
    result = {key: 1.0 for key, _, _ in quiet.COLUMNS}
    del result["peak_bulk_ua"]
    with pytest.raises(quiet.QuietError, match="peak_bulk_ua"):
        quiet.report({("ectel_buf_1", "tt"): result}, "python3 reports/quiet.py")


# second simulation

@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """quiet.py's run of ectel_buf_1 at tt and the measures of a deck written apart from it."""
    netlist = EXTRACTED / "ectel_buf_1.spice"
    assert netlist.is_file(), "run make extract"
    folder = tmp_path_factory.mktemp("quiet")
    result = quiet.simulate(BUFFER, "tt", EXTRACTED, folder / "run")
    window = result["window_ps"] * 1e-12
    text = (CASES / "second_quiet.sp").read_text().format(
        header=spice.header("tt", "second_quiet"), netlist=netlist, vdd="{vdd}",
        after_1=f"{5.025e-9 + window:.6e}", after_0=f"{9.025e-9 + window:.6e}")
    log = spice.run(folder / "second", text)
    found = {}
    for value in "01":
        for name in ("low", "vpw_high", "vpw_low", "after", "cycle", "moved", "done"):
            match = re.search(rf"^{name}_{value}\s*=\s*(\S+)", log, re.M)
            assert match, f"no measure {name}_{value}"
            found[f"{name}_{value}"] = float(match.group(1))

    # ngspice's source current is negative while the supply delivers
    expected = {
        "peak_vdd_ua": max(-found["low_0"], -found["low_1"]) * 1e6,
        "peak_bulk_ua": max(abs(found[f"vpw_{side}_{value}"])
                            for side in ("high", "low") for value in "01") * 1e6,
        "q_outside_fc": max(-found["after_0"], -found["after_1"]) * 1e15,
        "q_cycle_fc": max(-found["cycle_0"], -found["cycle_1"]) * 1e15,
        "q_bulk_fc": max(found["moved_0"], found["moved_1"]) / 2 * 1e15,
        "window_ps": max(found["done_0"], found["done_1"]) * 1e12,
    }
    columns = quiet.read_run(folder / "run" / quiet.DATA, BUFFER, quiet.stop_time(BUFFER))
    return result, expected, columns


def agrees(result, expected):
    return all(result[name] == pytest.approx(value, rel=0.02, abs=0) for name, value in expected.items())


def test_peak_and_charge_after_the_window_against_a_second_deck(second):
    result, expected, _ = second
    for name, value in expected.items():
        print(f"{name}: {result[name]:.4g} against {value:.4g}")
        assert result[name] == pytest.approx(value, rel=0.02, abs=0), name


@pytest.mark.parametrize("damage", ["doubled", "sense"])
def test_second_deck_refuses_a_wrong_supply_current(second, damage):
    _, expected, columns = second
    planted = dict(columns)
    factor = 2 if damage == "doubled" else -1
    planted["i(vdut)"] = [factor * current for current in columns["i(vdut)"]]
    planted["i(vbulk)"] = [factor * current for current in columns["i(vbulk)"]]
    try:
        result = quiet.figures(planted, BUFFER, VDD)
    except quiet.QuietError:
        return
    names = ("peak_vdd_ua", "q_outside_fc", "q_cycle_fc")
    assert not agrees({name: result[name] for name in names}, {name: expected[name] for name in names})


def test_second_deck_refuses_a_window_cut_at_half_swing(second, monkeypatch):
    _, expected, columns = second
    monkeypatch.setattr(quiet, "COMPLETE", 0.5)
    assert quiet.figures(columns, BUFFER, VDD)["window_ps"] != pytest.approx(
        expected["window_ps"], rel=0.02, abs=0)
