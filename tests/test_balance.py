import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "char"))

import balance
import liberty
import spice
from interpolation import interpolate

RUNS = ROOT / "build/signoff/ectel/spec/balance_buf_1"
EXTRACTED = ROOT / "build/extracted/ectel_buf_1.spice"
TYPICAL = ROOT / "lib/ectel_typ_1p20V_25C.lib"
VDD = 1.2

# the bench's input ramp is 50 ps from 0 to 100%, so 30 ps from 20% to 80%
BENCH_SLEW = 30e-12


def clean_measures(**changes):
    found = {
        "q_dut_1": -30e-15, "q_dut_0": -30e-15,
        "d_first_1": 70e-12, "d_first_0": 70e-12,
        "q_load_t": 4.2e-15, "q_load_f": 4.2e-15,
        "v_load_t_low": 0.0, "v_load_t_high": 1.2,
        "v_load_f_low": 0.0, "v_load_f_high": 1.2,
    }
    found.update(changes)
    return found


def write_log(path, found, extra=""):
    lines = [f"{name:<20}= {value: .6e} from= 5.0e-09 to= 9.0e-09" for name, value in found.items()]
    path.write_text("\n".join(["balance_buf_1 bench", *lines, extra, ""]))
    return path


def run_post(log, vdd="1.2", cadd="0"):
    return subprocess.run([sys.executable, str(ROOT / "benches/balance.py"), "--log", str(log), f"--vdd={vdd}", f"--cadd={cadd}"],
                          capture_output=True, text=True)


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


# post script: figures

def test_figures_of_a_balanced_cell():
    result = balance.figures(clean_measures(), VDD, 0.0)
    assert result["q_cycle_fc"] == pytest.approx(30.0)
    assert result["e_cycle_fj"] == pytest.approx(36.0)
    assert result["ned_pct"] == 0
    assert result["eval_spread_pct"] == 0
    assert result["mf_tot"] == pytest.approx(1.0)
    assert result["c_true_ff"] == pytest.approx(3.5)


def test_ned_just_past_its_limit():
    # 0.2 % of 36 fJ is 0.072 fJ, so these energies lie 0.0001 % either side of it
    for high_share, above in ((0.998 - 1e-6, True), (0.998 + 1e-6, False)):
        found = clean_measures(q_dut_0=-30e-15 * high_share)
        ned = balance.figures(found, VDD, 0.0)["ned_pct"]
        assert (ned > 0.2) is above, ned


def test_spread_just_past_its_limit():
    for share, above in ((0.0501, True), (0.0499, False)):
        slow = 70e-12 * (2 + share) / (2 - share)
        spread = balance.figures(clean_measures(d_first_0=slow), VDD, 0.0)["eval_spread_pct"]
        assert (spread > 5) is above, spread
        assert spread == pytest.approx(100 * share)


def test_mismatch_factor_just_short_of_its_stretch():
    # with C_add at three times the smaller load, a false rail 0.01 % above the true rail
    # puts mf_tot just over 4, and the same ratio the other way round just under it
    found = clean_measures(q_load_t=3.2e-15 * 1.2, q_load_f=3.2e-15 * 1.2 * 1.0001)
    mf = balance.figures(found, VDD, 9.6e-15)["mf_tot"]
    assert mf == pytest.approx(1.0001 + 3.0)
    found = clean_measures(q_load_t=3.2e-15 * 1.2 * 1.0001, q_load_f=3.2e-15 * 1.2)
    assert balance.figures(found, VDD, 9.6e-15)["mf_tot"] < 4


@pytest.mark.parametrize("order", ["true_first", "false_first"])
def test_largest_and_least_charge_in_both_orders(order):
    high, low = -31e-15, -30e-15
    pair = (high, low) if order == "true_first" else (low, high)
    result = balance.figures(clean_measures(q_dut_1=pair[0], q_dut_0=pair[1]), VDD, 0.0)
    assert result["q_cycle_fc"] == pytest.approx(31.0)
    assert result["ned_pct"] == pytest.approx(100 / 31)


@pytest.mark.parametrize("order", ["true_first", "false_first"])
def test_spread_of_unequal_delays_in_both_orders(order):
    pair = (60e-12, 80e-12) if order == "true_first" else (80e-12, 60e-12)
    result = balance.figures(clean_measures(d_first_1=pair[0], d_first_0=pair[1]), VDD, 0.0)
    assert result["eval_spread_pct"] == pytest.approx(100 * 20 / 70)
    assert result["d_first_mean_ps"] == pytest.approx(70)


@pytest.mark.parametrize("order", ["true_smaller", "false_smaller"])
def test_mismatch_factor_divides_by_the_smaller_load(order):
    small, large = 3.0e-15 * VDD, 4.0e-15 * VDD
    pair = (small, large) if order == "true_smaller" else (large, small)
    result = balance.figures(clean_measures(q_load_t=pair[0], q_load_f=pair[1]), VDD, 6e-15)
    assert result["mf_tot"] == pytest.approx(pair[1] / pair[0] + 2.0)


# post script: refusals

def test_post_prints_every_figure(tmp_path):
    done = run_post(write_log(tmp_path / "run.log", clean_measures()))
    assert done.returncode == 0, done.stderr
    assert set(printed(done.stdout)) >= {"q_cycle_fc", "e_cycle_fj", "ned_pct", "mf_tot", "eval_spread_pct"}


@pytest.mark.parametrize("name", ["q_dut_0", "d_first_1", "q_load_f", "v_load_t_high"])
def test_post_fails_on_a_missing_measure(tmp_path, name):
    found = clean_measures()
    del found[name]
    done = run_post(write_log(tmp_path / "run.log", found))
    assert done.returncode == 1
    assert "missing" in done.stderr or "fewer than two" in done.stderr


@pytest.mark.parametrize("text", ["failed", "1.2.3e-14", "nan", "-"])
def test_post_fails_on_a_garbled_measure(tmp_path, text):
    found = clean_measures()
    del found["q_dut_1"]
    done = run_post(write_log(tmp_path / "run.log", found, extra=f"q_dut_1             =  {text}"))
    assert done.returncode == 1
    assert "q_dut_1" in done.stderr


def test_post_fails_without_its_log(tmp_path):
    done = run_post(tmp_path / "run.log")
    assert done.returncode == 1
    assert "run.log" in done.stderr


def test_post_fails_without_its_conditions(tmp_path):
    log = write_log(tmp_path / "run.log", clean_measures())
    done = subprocess.run([sys.executable, str(ROOT / "benches/balance.py"), "--log", str(log)],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert "SIGNOFF_VDD" in done.stderr


@pytest.mark.parametrize("cadd", ["3.2x", "-1f", ""])
def test_post_fails_on_a_garbled_cadd(tmp_path, cadd):
    log = write_log(tmp_path / "run.log", clean_measures())
    done = run_post(log, cadd=cadd) if cadd else subprocess.run(
        [sys.executable, str(ROOT / "benches/balance.py"), "--log", str(log), "--vdd", "1.2"],
        capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1


def test_post_fails_on_a_cycle_without_charge(tmp_path):
    done = run_post(write_log(tmp_path / "run.log", clean_measures(q_dut_0=1e-18)))
    assert done.returncode == 1
    assert "no charge" in done.stderr


def test_post_fails_on_a_load_that_never_rose(tmp_path):
    done = run_post(write_log(tmp_path / "run.log", clean_measures(v_load_f_high=0.3)))
    assert done.returncode == 1
    assert "swung" in done.stderr


def test_spice_numbers():
    assert balance.spice_number("9.6f") == pytest.approx(9.6e-15, abs=0)
    assert balance.spice_number("0") == 0
    assert balance.spice_number("1.08") == pytest.approx(1.08)
    with pytest.raises(balance.BalanceError):
        balance.spice_number("9.6 fF")


# figures of the signoff run against the extracted capacitances and the Liberty

def bench_run(point):
    run_log, post_log = RUNS / point / "run.log", RUNS / point / "post.log"
    if not (run_log.is_file() and post_log.is_file()):
        raise FileNotFoundError(f"no run of balance_buf_1 at {point} in {RUNS}: run make signoff first")
    return balance.measures(run_log.read_text()), printed(post_log.read_text())


def node_capacitance(netlist):
    """Each net's capacitance to everything else: extracted wiring, gate oxide and drain and source junctions.

    The oxide and zero-bias junction figures are those of the lv devices in sg13g2_moslv_parm.lib.
    """
    oxide = {"n": 3.9 * 8.854e-12 / 2.2404e-9, "p": 3.9 * 8.854e-12 / 1.9704e-9}
    junction = {"n": (0.00097636, 2.5279e-11), "p": (0.00086306, 3.1915e-11)}
    number = balance.spice_number

    total, wires, transistors = {}, 0, 0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw"):
            wires += 1
            for net in words[1:3]:
                total[net] = total.get(net, 0.0) + float(words[3])
        elif words and words[0].startswith("X") and len(words) > 6 and words[5].endswith(("nmos", "pmos")):
            drain, gate, source, _, model = words[1:6]
            values = dict(word.split("=") for word in words[6:])
            kind = "n" if "nmos" in model else "p"
            area, edge = junction[kind]
            total[gate] = total.get(gate, 0.0) + number(values["w"]) * number(values["l"]) * oxide[kind]
            total[drain] = total.get(drain, 0.0) + number(values["ad"]) * area + number(values["pd"]) * edge
            total[source] = total.get(source, 0.0) + number(values["as"]) * area + number(values["ps"]) * edge
            transistors += 1
    if not wires or not transistors:
        raise ValueError(f"{netlist}: {wires} wiring capacitors and {transistors} transistors read")
    return total


def test_node_capacitance_of_a_small_netlist(tmp_path):
    netlist = tmp_path / "one.spice"
    netlist.write_text("X0 d g s b sg13_lv_nmos ad=1p pd=2u as=0p ps=0u w=1u l=0.13u\nCw0 g d 1e-16\n")
    total = node_capacitance(netlist)
    assert total["g"] == pytest.approx(0.13e-12 * 3.9 * 8.854e-12 / 2.2404e-9 + 1e-16, abs=0)
    assert total["d"] == pytest.approx(1e-12 * 0.00097636 + 2e-6 * 2.5279e-11 + 1e-16, abs=0)


def test_node_capacitance_refuses_a_netlist_it_cannot_read(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text("C0 g d 1e-16\nM0 d g s b sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(ValueError):
        node_capacitance(netlist)


def test_cycle_charge_against_the_switched_capacitance():
    # every dynamic node, both rails and both load inputs charge once from VDD each cycle
    total = node_capacitance(EXTRACTED)
    switched = sum(total[net] for net in ("x", "x_n", "m", "m_n", "Y", "Y_N")) + total["A"] + total["A_N"]
    _, figures = bench_run("tt_cadd_0")
    computed = VDD * switched * 1e15
    assert figures["q_cycle_fc"] == pytest.approx(computed, rel=0.25), f"bench {figures['q_cycle_fc']:.2f} fC, computed {computed:.2f} fC"


def test_added_load_costs_its_own_charge():
    # only the bench's own supply sees the false rail's added capacitance
    _, bare = bench_run("tt_cadd_0")
    _, loaded = bench_run("tt_cadd_9.6f")
    added = loaded["q_cycle_fc"] - bare["q_cycle_fc"]
    assert added == pytest.approx(VDD * 9.6, rel=0.1), f"{added:.2f} fC for 9.6 fF"


def test_mismatch_factor_against_the_input_capacitance():
    total = node_capacitance(EXTRACTED)
    true, false = total["A"] * 1e15, total["A_N"] * 1e15
    _, figures = bench_run("tt_cadd_9.6f")
    computed = false / true + 9.6 / min(true, false)
    assert figures["mf_tot"] == pytest.approx(computed, rel=0.1), f"bench {figures['mf_tot']:.3f}, computed {computed:.3f}"
    assert figures["c_true_ff"] == pytest.approx(true, rel=0.1)


def liberty_delay(pin, related, load):
    library = liberty.read(TYPICAL)
    block = [timing for timing in library.one("cell", "ectel_buf_1").one("pin", pin).find("timing")
             if timing.attrs.get("related_pin") == related and timing.find("cell_rise")]
    assert len(block) == 1
    template = library.one("lu_table_template", "delay_template")
    slews = [value * 1e-9 for value in template.numbers("index_1")[0]]
    loads = [value * 1e-12 for value in template.numbers("index_2")[0]]
    rows = block[0].one("cell_rise").numbers("values")
    at_slew = [interpolate(slews, [row[column] for row in rows], BENCH_SLEW) for column in range(len(loads))]
    return interpolate(loads, at_slew, load) * 1e-9


def test_added_load_slows_only_the_false_rail_as_the_liberty_says():
    bare, bare_figures = bench_run("tt_cadd_0")
    loaded, _ = bench_run("tt_cadd_9.6f")
    load = bare_figures["c_false_ff"] * 1e-15
    expected = liberty_delay("Y_N", "A_N", load + 9.6e-15) - liberty_delay("Y_N", "A_N", load)
    slower = loaded["d_first_0"] - bare["d_first_0"]
    assert slower == pytest.approx(expected, rel=0.15, abs=0), f"bench {slower * 1e12:.1f} ps, Liberty {expected * 1e12:.1f} ps"
    assert loaded["d_first_1"] == pytest.approx(bare["d_first_1"], rel=0.01, abs=0)


def test_interpolate_refuses_a_point_off_the_axis():
    with pytest.raises(ValueError):
        interpolate([1, 2], [10, 20], 3)
    assert interpolate([1, 2], [10, 20], 1.5) == 15


def first_rail_against_liberty(measured, figures):
    """Each value's first-rail delay beside the Liberty's evaluation arc at the bench's slew and measured load."""
    pairs = {}
    for value, pin, related, load in ((1, "Y", "A", "c_true_ff"), (0, "Y_N", "A_N", "c_false_ff")):
        bench = balance.need(measured, f"d_first_{value}")
        if load not in figures:
            raise balance.BalanceError(f"{load} is missing from the post log")
        pairs[value] = (bench, liberty_delay(pin, related, figures[load] * 1e-15))
    return pairs


def test_first_rail_delay_against_the_liberty():
    measured, figures = bench_run("tt_cadd_0")
    for value, (bench, table) in first_rail_against_liberty(measured, figures).items():
        assert bench == pytest.approx(table, rel=0.15, abs=0), \
            f"value {value}: bench {bench * 1e12:.1f} ps, Liberty {table * 1e12:.1f} ps"


def bench_triggered_on_ck(tmp_path):
    """The balance bench with both delays taken from CK in place of the rail's own input."""
    lines = (ROOT / "benches/balance_buf_1.sp").read_text().splitlines()
    text = "\n".join([spice.header("tt", "balance_buf_1 with its delays triggered on CK"),
                      f'.include "{EXTRACTED}"', *lines[1:], ""])
    for rail in ("a", "a_n"):
        text = text.replace(f"trig v({rail}) val", "trig v(ck) val")
    assert text.count("trig v(ck) val") == 2
    log = spice.run(tmp_path / "triggered_on_ck", text)
    measured = balance.measures(log)
    return measured, balance.figures(measured, VDD, 0.0)


def test_first_rail_delay_refuses_a_bench_triggered_on_ck(tmp_path):
    measured, figures = bench_triggered_on_ck(tmp_path)
    for value, (bench, table) in first_rail_against_liberty(measured, figures).items():
        assert bench != pytest.approx(table, rel=0.15, abs=0), f"value {value}"


def test_first_rail_delay_refuses_a_doubled_liberty():
    measured, figures = bench_run("tt_cadd_0")
    for value, (bench, table) in first_rail_against_liberty(measured, figures).items():
        assert bench != pytest.approx(2 * table, rel=0.15, abs=0), f"value {value}"


@pytest.mark.parametrize("name", ["d_first_1", "d_first_0"])
def test_first_rail_delay_fails_without_its_measure(name):
    measured, figures = clean_measures(), {"c_true_ff": 3.48, "c_false_ff": 3.48}
    del measured[name]
    with pytest.raises(balance.BalanceError, match=name):
        first_rail_against_liberty(measured, figures)


def test_first_rail_delay_fails_without_the_measured_load():
    with pytest.raises(balance.BalanceError, match="c_false_ff"):
        first_rail_against_liberty(clean_measures(), {"c_true_ff": 3.48})


def test_first_rail_delay_fails_without_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "RUNS", tmp_path / "run")
    with pytest.raises(FileNotFoundError, match="balance_buf_1"):
        bench_run("tt_cadd_0")
