import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from schematic import devices  # noqa: E402

EPSILON_OX = 3.9 * 8.854e-12
TOX = 2.2404e-9
BUDGET_FF = 40.0


def simulated():
    path = ROOT / "build" / "tapcap" / "tap_cap.txt"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make tapcap first")
    match = re.search(r"^tap_cap_ff = ([0-9.eE+-]+)$", path.read_text(), re.M)
    if not match:
        pytest.fail(f"{path} holds no tap_cap_ff")
    return float(match.group(1))


def hand():
    area = sum(d["w"] * d["l"] for d in devices(ROOT / "cells" / "ectel_tapiso_1.cdl", "ectel_tapiso_1").values())
    return area * 1e-12 * EPSILON_OX / TOX * 1e15


def test_oxide_thickness_is_the_kits():
    text = (Path(__import__("os").environ["PDK_ROOT"])
            / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib").read_text()
    assert f"toxo          =  '{TOX:.4e}*sg13g2_lv_nmos_toxo'" in text


def test_tap_meets_the_charge_budget():
    assert simulated() >= BUDGET_FF


def test_tap_against_gate_oxide():
    # inversion capacitance lies somewhat below W L eps/tox (poly depletion, inversion layer depth)
    ratio = simulated() / hand()
    assert 0.7 < ratio <= 1.0, f"{simulated():.1f} fF simulated against {hand():.1f} fF from the oxide"
