import math
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "layout"))

import ectel_buf_1  # noqa: E402
import ectel_tapiso_1  # noqa: E402
import spice  # noqa: E402
from frame import SITE, Frame  # noqa: E402

BENCH = ROOT / "benches/tap_vpw.sp"
CASES = ROOT / "tests/cases"
EXTRACTED = ROOT / "build/extracted"
CORNER = "tt"
VDD = spice.CORNERS[CORNER]["vdd"]
WIRE_CAP = 20 * 0.169121e-15

# junction instances: pocket, nodes and kit subcircuit
JUNCTIONS = {
    "xwell_tap": ("tap", ("vpw_tap", "vdd"), "dpwdnw"),
    "xburied_tap": ("tap", ("vdd", "0"), "ddnwpsub"),
    "xwell_dut": ("buffer", ("vpw_buf", "vdd"), "dpwdnw"),
    "xburied_dut": ("buffer", ("vdd", "0"), "ddnwpsub"),
}
PARAMETERS = {"dpwdnw": ("aw", "pw"), "ddnwpsub": ("ab", "pb")}
UNITS = {"aw": "p", "pw": "u", "ab": "p", "pb": "u"}

# a doubled bounce or a halved capacitance is 100% off; the known differences (buffer
# state, leakage and decay through 1 Mohm over the 0.3 ns window) stay under 1%
SHARING_TOLERANCE = 0.05


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found: run make extract")
    return path


def edit(text, pattern, replacement):
    """The text with exactly one match replaced, so that a changed bench fails here."""
    text, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise ValueError(f"{pattern!r} matches {count} times")
    return text


# drawn sizes

def drawn(sites):
    """Pocket p-well inside the ring and the nBuLay box, in um2 and um."""
    frame = Frame(sites * SITE)
    well_x = frame.ring_right[0] - frame.ring_left[1]
    well_y = frame.nwell_high[0] - frame.nwell_low[1]
    buried_x = frame.nbl_x[1] - frame.nbl_x[0]
    buried_y = frame.nbl_y[1] - frame.nbl_y[0]
    return {"aw": well_x * well_y, "pw": 2 * (well_x + well_y),
            "ab": buried_x * buried_y, "pb": 2 * (buried_x + buried_y)}


def expected_junctions():
    pockets = {"tap": drawn(ectel_tapiso_1.SITES), "buffer": drawn(ectel_buf_1.SITES)}
    return {name: {"nodes": nodes, **{key: pockets[pocket][key] for key in PARAMETERS[model]}}
            for name, (pocket, nodes, model) in JUNCTIONS.items()}


def junctions(text):
    """The isolbox junction instances of a deck, with areas in um2 and perimeters in um."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or words[3].lower() not in PARAMETERS:
            continue
        name, plus, minus, model = (word.lower() for word in words[:4])
        values = {}
        for word in words[4:]:
            match = re.fullmatch(r"(\w+)=([0-9.]+(?:e[-+]?\d+)?)([a-z]*)", word, re.I)
            if not match or match[1].lower() not in UNITS or match[3].lower() != UNITS[match[1].lower()]:
                raise ValueError(f"{name}: cannot read {word!r}")
            values[match[1].lower()] = float(match[2])
        if sorted(values) != sorted(PARAMETERS[model]):
            raise ValueError(f"{name}: {model} takes {' '.join(PARAMETERS[model])}, "
                             f"the deck gives {' '.join(values) or 'none'}")
        if name in found:
            raise ValueError(f"{name} is placed twice")
        found[name] = {"nodes": (plus, minus), **values}
    return found


def agrees(found, expected):
    if found.keys() != expected.keys():
        return False
    for name, entry in expected.items():
        if found[name].keys() != entry.keys() or found[name]["nodes"] != entry["nodes"]:
            return False
        if any(not math.isclose(found[name][key], value, rel_tol=1e-6)
               for key, value in entry.items() if key != "nodes"):
            return False
    return True


def test_junctions_match_the_frame():
    assert agrees(junctions(BENCH.read_text()), expected_junctions())


@pytest.mark.parametrize("fault", ["doubled_area", "swapped_pockets", "dropped_instance"])
def test_junctions_refuse_a_planted_fault(fault):
    text = BENCH.read_text()
    if fault == "doubled_area":
        text = edit(text, r"^(xwell_tap .*) aw=16.31p", r"\1 aw=32.62p")
    elif fault == "swapped_pockets":
        text = edit(text, r"^xwell_dut vpw_buf", "xwell_dut vpw_tap")
    else:
        text = edit(text, r"^xburied_dut .*\n", "")
    assert not agrees(junctions(text), expected_junctions())


@pytest.mark.parametrize("fault", ["garbled_number", "missing_perimeter", "wrong_unit"])
def test_junction_reader_refuses_a_garbled_line(fault):
    text = BENCH.read_text()
    if fault == "garbled_number":
        text = edit(text, r"aw=16.31p", "aw=16,31p")
    elif fault == "missing_perimeter":
        text = edit(text, r" pw=15.36u", "")
    else:
        text = edit(text, r"pb=28.48u", "pb=28.48p")
    with pytest.raises(ValueError):
        junctions(text)


# bench runs

VARIANTS = {
    "tap": lambda text: text,
    "no_tap": lambda text: edit(text, r"^xtap .*\n", ""),
    "held": lambda text: edit(text, r"^vsense ", "vhold vpw_buf 0 0\nvsense "),
    "floating": lambda text: edit(edit(text, r"^\.param rfeed=1k$", ".param rfeed=1meg"),
                                  r"^\.end$", step_measures(text) + "\n.end"),
    "no_measure": lambda text: edit(text, r"^\.meas tran vpw_bounce_mv .*\n", ""),
}


def ck_window(text):
    match = re.search(r"^\.meas tran q_ck_1 integ i\(vsense\) from=(\S+) to=(\S+)$", text, re.M)
    if not match:
        raise ValueError("the bench has no q_ck_1 measure")
    return match[1], match[2]


def step_measures(text):
    start, end = ck_window(text)
    return (f".meas tran v_before find v(vpw_buf) at={start}\n"
            f".meas tran v_after find v(vpw_buf) at={end}")


def header(title):
    """The corner's header with the kit's diodes, which spice.header leaves out."""
    return "\n".join([spice.header(CORNER, title),
                      f".lib {spice.kit() / 'models'}/cornerDIO.lib dio_{CORNER}"])


def simulate(folder, variant, cells=None):
    title, body = BENCH.read_text().split("\n", 1)
    cells = cells or [netlist("ectel_tapiso_1"), netlist("ectel_buf_1")]
    includes = [f'.include "{path}"' for path in cells]
    return spice.run(folder, "\n".join([header(f"{title} ({variant})"), *includes,
                                        VARIANTS[variant](body)]))


def measures(log, names):
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise AssertionError(f"no measure {name} in the ngspice log")
        try:
            values[name] = float(match[1])
        except ValueError:
            raise AssertionError(f"measure {name} reads {match[1]!r}") from None
    return values


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    done = {}

    def run(variant, names=("vpw_bounce_mv",)):
        if variant not in done:
            done[variant] = simulate(tmp_path_factory.mktemp(variant), variant)
        return measures(done[variant], names)

    return run


# DR-13: the tap holds VPW only when the feed is resistive

def tap_holds(with_tap, without_tap, held):
    return with_tap > 1.0 and without_tap > 1.5 * with_tap and held < 0.01 * with_tap


def test_tap_holds_vpw(bench):
    figures = [bench(variant)["vpw_bounce_mv"] for variant in ("tap", "no_tap", "held")]
    print("bounce with tap, without tap, held: {:.3f} {:.3f} {:.3f} mV".format(*figures))
    assert tap_holds(*figures), figures


@pytest.mark.parametrize("fault", ["held_feed", "tap_kept"])
def test_tap_holds_vpw_refuses_a_planted_fault(bench, fault):
    with_tap = bench("tap")["vpw_bounce_mv"]
    held = bench("held")["vpw_bounce_mv"]
    if fault == "held_feed":
        figures = (held, held, held)
    else:
        figures = (with_tap, with_tap, held)
    assert not tap_holds(*figures)


def test_bench_fails_without_its_netlist(tmp_path):
    with pytest.raises(spice.SimulationError, match="include"):
        simulate(tmp_path, "tap", [tmp_path / "ectel_tapiso_1.spice", netlist("ectel_buf_1")])


def test_bench_fails_without_its_measure(bench):
    with pytest.raises(AssertionError, match="vpw_bounce_mv"):
        bench("no_measure")


def test_no_tap_copy_fails_on_a_bench_without_the_tap():
    with pytest.raises(ValueError, match="xtap"):
        VARIANTS["no_tap"](edit(BENCH.read_text(), r"^xtap .*\n", ""))


# charge sharing at the CK rise, with the feed opened to 1 Mohm

def capacitances(folder, sizes=True, cells=None, text=None):
    """VPW capacitance of the tap, the buffer (CK high, rails low) and each pocket junction."""
    text = text or (CASES / "tap_vpw_cap.sp").read_text()
    if not sizes:
        text = re.sub(r" aw=\S+ pw=\S+", "", text)
    tap, buffer = drawn(ectel_tapiso_1.SITES), drawn(ectel_buf_1.SITES)
    cells = cells or [netlist("ectel_tapiso_1"), netlist("ectel_buf_1")]
    title = text.split("\n", 1)[0]
    text = text.format(header=header(title), tap=cells[0], buffer=cells[1], vdd=VDD,
                       a=0, a_n=0, ck=VDD,
                       tap_aw=f"{tap['aw']:.6f}", tap_pw=f"{tap['pw']:.6f}",
                       dut_aw=f"{buffer['aw']:.6f}", dut_pw=f"{buffer['pw']:.6f}")
    log = spice.run(folder, text)
    return measures(log, ["c_tap", "c_dut", "c_well_tap", "c_well_dut"])


@pytest.fixture(scope="module")
def capacitance_runs(tmp_path_factory):
    return {sizes: capacitances(tmp_path_factory.mktemp(f"capacitance_{sizes}"), sizes)
            for sizes in (True, False)}


@pytest.fixture(scope="module")
def sharing(bench, capacitance_runs):
    charge = bench("held", ["q_ck_1"])["q_ck_1"]
    step = bench("floating", ["v_before", "v_after"])
    parts = capacitance_runs[True]
    total = sum(parts.values()) + WIRE_CAP
    return {"charge": charge, "step": step["v_after"] - step["v_before"], "total": total,
            **parts}


def shares(step, charge, total):
    # charge leaving the buffer raises VPW
    return math.isclose(step, -charge / total, rel_tol=SHARING_TOLERANCE)


def test_bounce_against_charge_sharing(sharing):
    print("CK rise: {:.4f} fC into the buffer, {:.2f} fF on VPW, step {:.3f} mV".format(
        sharing["charge"] * 1e15, sharing["total"] * 1e15, sharing["step"] * 1e3))
    assert shares(sharing["step"], sharing["charge"], sharing["total"])


@pytest.mark.parametrize("fault", ["doubled_step", "halved_capacitance"])
def test_charge_sharing_refuses_a_planted_fault(sharing, fault):
    step, total = sharing["step"], sharing["total"]
    if fault == "doubled_step":
        step *= 2
    else:
        total /= 2
    assert not shares(step, sharing["charge"], total)


def test_capacitance_fails_without_its_netlist(tmp_path):
    with pytest.raises(spice.SimulationError, match="include"):
        capacitances(tmp_path, cells=[tmp_path / "ectel_tapiso_1.spice", netlist("ectel_buf_1")])


def test_capacitance_fails_without_a_measure(tmp_path):
    text = edit((CASES / "tap_vpw_cap.sp").read_text(), r'^echo "c_dut = .*\n', "")
    with pytest.raises(AssertionError, match="c_dut"):
        capacitances(tmp_path, text=text)


def test_charge_sharing_fails_without_the_ck_window():
    with pytest.raises(ValueError, match="q_ck_1"):
        ck_window(edit(BENCH.read_text(), r"^\.meas tran q_ck_1 .*\n", ""))


# pocket junctions at drawn size

def junction_model():
    """Capacitance terms of the kit's dpwdnw, and the perimeter it takes off."""
    text = (spice.kit() / "models/diodes.lib").read_text()
    offset = re.search(r"^dincaparea isosub NWell dincaparea_mod area=mf\*aws pj=mf\*pws-(\S+)$",
                       text, re.M)
    block = re.search(r"^\.model dincaparea_mod d (.*?)\n\s*\n", text, re.M | re.S)
    if not offset or not block:
        raise ValueError("diodes.lib: no dincaparea device or model in dpwdnw")
    terms = dict(re.findall(r"^\+(\w+)=(\S+)$", block[1], re.M))
    missing = [key for key in ("cj", "cjsw", "mj", "mjsw", "vj", "php") if key not in terms]
    if missing:
        raise ValueError(f"dincaparea_mod has no {' '.join(missing)}")
    return {key: float(value) for key, value in terms.items()}, float(offset[1])


def junction_hand(sizes):
    terms, offset = junction_model()
    area = terms["cj"] * sizes["aw"] * (1 + VDD / terms["vj"]) ** -terms["mj"]
    side = terms["cjsw"] * (sizes["pw"] - offset) * (1 + VDD / terms["php"]) ** -terms["mjsw"]
    return area + side


def test_pocket_junctions_take_the_drawn_size(capacitance_runs):
    # kit temperature 27 C against the corner's 25 C moves the result by a few 0.1%
    found = capacitance_runs[True]
    for name, sites in (("c_well_tap", ectel_tapiso_1.SITES), ("c_well_dut", ectel_buf_1.SITES)):
        assert found[name] == pytest.approx(junction_hand(drawn(sites)), rel=0.01, abs=0)


def test_pocket_junctions_refuse_the_kit_default_size(capacitance_runs):
    found = capacitance_runs[False]
    assert found["c_well_tap"] != pytest.approx(junction_hand(drawn(ectel_tapiso_1.SITES)),
                                                rel=0.01, abs=0)


def test_junction_model_fails_without_the_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.devnull)
    with pytest.raises(spice.SimulationError):
        junction_model()
