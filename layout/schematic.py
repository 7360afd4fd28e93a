import re
from pathlib import Path

# SPICE scale factors, to metres
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def value(text):
    """A CDL size in um."""
    match = re.fullmatch(r"([0-9]+(?:\.[0-9]*)?(?:[eE][+-]?[0-9]+)?)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"cannot read size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()] * 1e6


def devices(path, cell):
    """MOS devices of one subcircuit of a CDL file, sizes in um."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"schematic {path} not found")
    found = {}
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell
            continue
        if head == ".ENDS":
            if inside:
                break
            continue
        if not inside:
            continue
        if not head.startswith("M") or len(words) < 6:
            raise ValueError(f"{path}: cannot read line {line!r}")
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            size = {key: value(params[key]) for key in ("w", "l")}
        except KeyError as missing:
            raise ValueError(f"{path}: {words[0]} has no {missing.args[0]}=") from None
        except ValueError as error:
            raise ValueError(f"{path}: {words[0]}: {error}") from None
        found[words[0]] = {
            "drain": words[1], "gate": words[2], "source": words[3], "bulk": words[4],
            "model": words[5], **size,
        }
    if not found:
        raise ValueError(f"{path}: no devices in subcircuit {cell}")
    return found
