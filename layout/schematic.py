import re
from pathlib import Path

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"cannot read size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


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
        params = dict(word.split("=", 1) for word in words[6:])
        found[words[0]] = {
            "drain": words[1], "gate": words[2], "source": words[3], "bulk": words[4],
            "model": words[5], "w": value(params["w"]), "l": value(params["l"]),
        }
    if not found:
        raise ValueError(f"{path}: no devices in subcircuit {cell}")
    return found
