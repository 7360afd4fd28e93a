import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "reports"))
sys.path.insert(0, str(ROOT / "char"))

import fight  # noqa: E402

EXTRACTED = ROOT / "build/extracted"


def row(level, corner="tt", output="Y", cell="ectel_buf_1"):
    vdd = {"tt": 1.2, "ss": 1.08, "fs_tt": 1.2, "fs_ss": 1.08}[corner]
    return {"cell": cell, "corner": corner, "vdd": vdd, "output": output, "level": level,
            "nodes": {"x": 0.9}, "margin": fight.LIMIT * vdd - level}


# limit

def test_output_just_past_the_limit_fails():
    table = [row(0.001, "tt"), row(0.105 * 1.08, "fs_ss"), row(0.002, "ss")]
    assert [(r["corner"], r["output"]) for r in fight.failures(table)] == [("fs_ss", "Y")]


def test_output_just_inside_the_limit_passes():
    assert fight.failures([row(0.099 * 1.2, "fs_tt"), row(0.099 * 1.08, "ss")]) == []


def test_output_at_the_limit_fails():
    assert len(fight.failures([row(0.12, "tt")])) == 1


# worst margin

@pytest.mark.parametrize("order", [0, 1])
def test_least_margin_is_picked_in_either_order(order):
    table = [row(0.010, "tt", "Y"), row(0.050, "fs_tt", "Y_N")]
    if order:
        table.reverse()
    least = fight.worst(table)
    assert (least["corner"], least["output"]) == ("fs_tt", "Y_N")


@pytest.mark.parametrize("order", [0, 1])
def test_least_margin_weighs_each_corner_supply(order):
    # 60 mV at 1.08 V leaves 48 mV, 70 mV at 1.2 V leaves 50 mV
    table = [row(0.060, "ss"), row(0.070, "tt")]
    if order:
        table.reverse()
    assert fight.worst(table)["corner"] == "ss"


def test_worst_of_nothing_fails():
    with pytest.raises(fight.FightError):
        fight.worst([])


# run output

PORTS = ["Y", "Y_N", "A", "A_N", "CK", "VDD", "VSS", "VPW"]


def test_levels_read_ports_and_inner_nodes():
    log = "v(y) = 1.000000e-03\nv(xdut.x) = 8.500000e-01\n"
    assert fight.levels(log, ["Y", "x"], PORTS) == {"Y": 1e-3, "x": 0.85}


def test_missing_level_fails():
    with pytest.raises(fight.FightError, match="x_n"):
        fight.levels("v(y) = 1.0e-03\nv(xdut.x) = 0.85\n", ["Y", "x", "x_n"], PORTS)


def test_garbled_level_fails():
    with pytest.raises(fight.FightError, match="cannot read"):
        fight.levels("v(y) = 1.0e-0x3\n", ["Y"], PORTS)


def test_level_outside_the_supply_fails():
    with pytest.raises(fight.FightError, match="outside"):
        fight.rows("ectel_buf_1", "tt", {"Y": ["x"]}, {"Y": 1.5, "x": 0.9})


def test_output_without_a_driver_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell Y A VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(fight.FightError, match="no device drives Y"):
        fight.drivers(netlist, "cell", ["Y"])


def test_drivers_of_the_buffer():
    assert fight.drivers(EXTRACTED / "ectel_buf_1.spice", "ectel_buf_1", ["Y", "Y_N"]) == \
        {"Y": ["x"], "Y_N": ["x_n"]}


def test_missing_netlist_fails(tmp_path, capsys):
    code = fight.main(["--cells", "ectel_buf_1", "--corners", "tt", "--netlists", str(tmp_path),
                       "--runs", str(tmp_path / "runs"), "-o", str(tmp_path / "fight.md")])
    assert code == 1 and "not found" in capsys.readouterr().err
    assert not (tmp_path / "fight.md").exists()


def test_unknown_cell_fails(tmp_path, capsys):
    assert fight.main(["--cells", "nokit_buf_1", "-o", str(tmp_path / "fight.md")]) == 1
    assert "nokit_buf_1" in capsys.readouterr().err


# the fight against ngspice

def test_level_agrees_with_a_transient(tmp_path):
    # a long CK-low phase with the input held high settles where the operating point lies
    import spice
    found = {r["output"]: r for r in fight.simulate("ectel_buf_1", "fs_tt", EXTRACTED, tmp_path / "op")}
    netlist = (EXTRACTED / "ectel_buf_1.spice").resolve()
    ports = " ".join(port.lower() for port in fight.subckt_ports(netlist, "ectel_buf_1"))
    deck = "\n".join([spice.header("fs_tt", "fight transient"), f'.include "{netlist}"',
                      f"xdut {ports} ectel_buf_1", "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vvpw vpw 0 0",
                      "vck ck 0 pwl(0 1.2 1n 1.2 1.05n 0)", "va a 0 {vdd}", "va_n a_n 0 {vdd}",
                      ".tran 10p 20n", ".meas tran x_end find v(xdut.x) at=20n", ".end", ""])
    log = spice.run(tmp_path / "tran", deck)
    line = next(line for line in log.splitlines() if line.startswith("x_end"))
    assert float(line.split("=")[1]) == pytest.approx(found["Y"]["nodes"]["x"], abs=0.01)
