import itertools
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rules import from_deck, table  # noqa: E402

SCRIPT = ROOT / "rules" / "from_deck.py"


def kit_deck():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the kit"
    return Path(root) / from_deck.DECK_IN_KIT


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, env=env)


def assert_clean_failure(result, message):
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr


# committed table

def test_table_matches_kit_deck():
    rules = from_deck.read_deck(kit_deck())
    committed = table.load()
    assert list(committed) == list(rules)
    assert from_deck.differences(committed, rules) == []
    assert run("--check").returncode == 0


def test_rule_lookup():
    assert table.rule("grid") == 0.005
    assert table.rule("LBE.h") == "No value"
    with pytest.raises(KeyError) as caught:
        table.rule("M1.nosuch")
    assert caught.value.args == ("M1.nosuch",)


# naming

@pytest.mark.parametrize("key, name", [
    ("grid", "grid"),
    ("NBL_e", "NBL.e"),
    ("M1_e_w", "M1.e_w"),
    ("nmosi_b", "nmosi.b"),
    ("TM2_bR_cr", "TM2.bR_cr"),
    ("NW_f1_digibnd", "NW.f1.digibnd"),
    ("Cnt_c_digibnd", "Cnt.c.digibnd"),
])
def test_name_mapping(key, name):
    assert from_deck.deck_name(key) == name


def test_names_follow_deck_outputs():
    decks = kit_deck().parent
    outputs = set()
    for path in itertools.chain(decks.glob("*.drc"), decks.glob("*/*.drc")):
        outputs |= set(re.findall(r"""output\(\s*['"]([^'"#]+)['"]""", path.read_text()))
    assert outputs

    for key in json.loads(kit_deck().read_text())["drc_rules"]:
        parts = key.split("_")
        spellings = {
            parts[0] + "".join(mark + part for mark, part in zip(marks, parts[1:]))
            for marks in itertools.product("_.", repeat=len(parts) - 1)
        }
        reported = spellings & outputs
        if reported:
            assert from_deck.deck_name(key) in reported, key


# bad input

def test_missing_deck(tmp_path):
    result = run("--deck", tmp_path / "nokit" / "sg13g2_tech_default.json",
                 "-o", tmp_path / "out.toml")
    assert_clean_failure(result, "deck not found")
    assert not (tmp_path / "out.toml").exists()


@pytest.mark.parametrize("text, message", [
    ('{"drc_rules": {"NW_a": 0.62,', "not valid JSON"),
    ('{"rules": {"NW_a": 0.62}}', 'no "drc_rules"'),
])
def test_bad_deck(tmp_path, text, message):
    deck = tmp_path / "deck.json"
    deck.write_text(text)
    assert_clean_failure(run("--deck", deck, "-o", tmp_path / "out.toml"), message)


def test_missing_pdk_root(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run("-o", tmp_path / "out.toml", env=env)
    assert_clean_failure(result, "PDK_ROOT is not set")


def test_check_names_changed_rule(tmp_path):
    data = json.loads(kit_deck().read_text())
    data["drc_rules"]["M1_b"] += 0.01
    deck = tmp_path / "deck.json"
    deck.write_text(json.dumps(data))

    result = run("--deck", deck, "--check")
    assert result.returncode != 0
    assert result.stderr.split(":")[-1].split() == ["M1.b"]
