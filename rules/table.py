import tomllib
from pathlib import Path

TABLE = Path(__file__).resolve().with_name("sg13g2.toml")

_rules = None


def load(path=TABLE):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def rule(name):
    global _rules
    if _rules is None:
        _rules = load()
    try:
        return _rules[name]
    except KeyError:
        error = KeyError(name)
        error.add_note(f"rule {name} is not in {TABLE}")
        raise error from None
