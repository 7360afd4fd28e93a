"""Balance figures of a TEL cell from the measures of its balance deck."""

import argparse
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class BalanceError(ValueError):
    pass


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)", text.strip().lower())
    if not match:
        raise BalanceError(f"cannot read {text!r} as a number")
    return float(match[1]) * SCALE[match[2]]


def measures(log):
    """Every 'name = number' line that ngspice's .meas wrote, by name."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if not match:
            continue
        name, text = match[1].lower(), match[2]
        if not re.fullmatch(NUMBER, text):
            if name.startswith(("q_", "d_", "v_")):
                raise BalanceError(f"measure {name} reads {text!r}, not a number")
            continue
        found[name] = float(text)
    return found


def need(found, name):
    if name not in found:
        raise BalanceError(f"measure {name} is missing from the run")
    return found[name]


def values(found, prefix):
    """Measures named PREFIX_VALUE, one for each input value, by value."""
    picked = {name[len(prefix) + 1:]: number for name, number in found.items() if name.startswith(prefix + "_")}
    if len(picked) < 2:
        raise BalanceError(f"fewer than two input values have a measure {prefix}_*")
    return picked


def figures(found, vdd, cadd):
    if vdd <= 0:
        raise BalanceError(f"vdd {vdd} is not positive")
    if cadd < 0:
        raise BalanceError(f"cadd {cadd} is negative")

    # supply charge: ngspice's source current is negative while it delivers
    charge = {value: -number for value, number in values(found, "q_dut").items()}
    if min(charge.values()) <= 0:
        raise BalanceError(f"a cycle drew no charge from the supply: {charge}")
    energy = {value: vdd * number for value, number in charge.items()}
    ned = (max(energy.values()) - min(energy.values())) / max(energy.values())

    delay = values(found, "d_first")
    if min(delay.values()) <= 0:
        raise BalanceError(f"a first-rail delay is not positive: {delay}")
    average = sum(delay.values()) / len(delay)
    spread = (max(delay.values()) - min(delay.values())) / average

    # nominal loads as charge over swing
    loads = {}
    for rail in ("t", "f"):
        swing = need(found, f"v_load_{rail}_high") - need(found, f"v_load_{rail}_low")
        if swing < 0.5 * vdd:
            raise BalanceError(f"load of rail {rail} swung {swing:.3g} V, less than half of vdd")
        loads[rail] = need(found, f"q_load_{rail}") / swing
        if loads[rail] <= 0:
            raise BalanceError(f"load of rail {rail} took no charge")
    mf = loads["f"] / loads["t"] + cadd / min(loads.values())

    return {
        "q_cycle_fc": max(charge.values()) * 1e15,
        "e_cycle_fj": max(energy.values()) * 1e15,
        "ned_pct": 100 * ned,
        "mf_tot": mf,
        "eval_spread_pct": 100 * spread,
        "c_true_ff": loads["t"] * 1e15,
        "c_false_ff": loads["f"] * 1e15,
        "d_first_mean_ps": average * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--log", type=Path, help="ngspice log (default: run.log in SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="supply (default: SIGNOFF_VDD)")
    parser.add_argument("--cadd", help="capacitance added to the false rail (default: SIGNOFF_CADD)")
    args = parser.parse_args(argv)

    try:
        log = args.log or Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        vdd = spice_number(args.vdd or os.environ["SIGNOFF_VDD"])
        cadd = spice_number(args.cadd or os.environ["SIGNOFF_CADD"])
        result = figures(measures(log.read_text()), vdd, cadd)
    except KeyError as missing:
        print(f"balance: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, BalanceError) as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1

    for name, number in result.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
