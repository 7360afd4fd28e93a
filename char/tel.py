import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from measure import MeasureError, edge, integral, value_at
from spice import MAX_STEP, pwl

# 20-80 slew of a straight ramp is 0.6 of its length
RAMP_PER_SLEW = 1 / 0.6


@dataclass
class Cell:
    name: str
    ports: list
    clock: str = ""
    pairs: list = field(default_factory=list)
    outputs: dict = field(default_factory=dict)
    bias: list = field(default_factory=list)

    @property
    def inputs(self):
        return [pin for pair in self.pairs for pin in pair]

    def value(self, output, state):
        return evaluate(self.outputs[output], state)


def evaluate(function, state):
    """A Liberty-style function (& | ! and parentheses) on a dict of 0/1 pins."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z_0-9]*|[&|!()]|\S", function)
    words = []
    for token in tokens:
        if token in ("&", "|", "!", "(", ")"):
            words.append({"&": "and", "|": "or", "!": "not"}.get(token, token))
        elif re.fullmatch(r"[A-Za-z_][A-Za-z_0-9]*", token):
            if token not in state:
                raise ValueError(f"function {function!r} names {token}, which has no level")
            words.append(str(bool(state[token])))
        else:
            raise ValueError(f"cannot read {token!r} in function {function!r}")
    return int(eval(" ".join(words), {"__builtins__": {}}))


def subckt_ports(netlist, name):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ValueError(f"{netlist}: no subcircuit {name}")


def load_cells(path, netlists):
    """Cell descriptions of char/cells.toml, with ports from the extracted netlists."""
    table = tomllib.loads(Path(path).read_text())
    cells = {}
    for name, entry in table.items():
        netlist = Path(netlists) / f"{name}.spice"
        if not netlist.is_file():
            raise FileNotFoundError(f"{netlist} not found: run signoff extract first")
        unknown = set(entry) - {"clock", "pairs", "outputs", "bias"}
        if unknown:
            raise ValueError(f"{path}: {name}: unknown keys {sorted(unknown)}")
        cell = Cell(name=name, ports=subckt_ports(netlist, name), **entry)
        for pin in [cell.clock, *cell.inputs, *cell.outputs, *cell.bias]:
            if pin and pin not in cell.ports:
                raise ValueError(f"{name}: pin {pin} is not a port of the extracted netlist")
        cells[name] = cell
    return cells


@dataclass
class Event:
    kind: str          # clock, eval or precharge
    time: float        # start of the input ramp
    pins: list         # pins that move
    rising: bool
    before: dict
    after: dict


def cycles(cell):
    """Every input value once in every order of arrival of the pairs.

    A cycle raises CK, then the first wave (the rail of each pair that carries
    its value), then the second wave in the same order, then lowers CK together
    with every data rail. One more cycle for each value raises the first wave
    with CK, the earliest it can arrive, for the arcs from CK rising."""
    plans = []
    for values in itertools.product((1, 0), repeat=len(cell.pairs)):
        for order in itertools.permutations(range(len(cell.pairs))):
            first = [cell.pairs[i][0 if values[i] else 1] for i in order]
            second = [cell.pairs[i][1 if values[i] else 0] for i in order]
            plans.append((values, order, [[cell.clock], *([r] for r in first + second)]))
        second = [cell.pairs[i][1 if values[i] else 0] for i in range(len(cell.pairs))]
        first = [cell.pairs[i][0 if values[i] else 1] for i in range(len(cell.pairs))]
        plans.append((values, None, [[cell.clock, *first], *([r] for r in second)]))
    return plans


def schedule(cell, slew, load, vdd):
    """Events of one transient and the length of its settling gap."""
    ramp = slew * RAMP_PER_SLEW
    gap = 2e-9 + 4 * ramp + load * 50e3
    state = {pin: 0 for pin in [cell.clock, *cell.inputs]}
    events = []
    t = gap
    for _, _, steps in cycles(cell):
        for pins in steps:
            before = dict(state)
            for pin in pins:
                state[pin] = 1
            kind = "clock" if cell.clock in pins else "eval"
            events.append(Event(kind, t, list(pins), True, before, dict(state)))
            t += gap
        before = dict(state)
        for pin in state:
            state[pin] = 0
        events.append(Event("precharge", t, [cell.clock, *cell.inputs], False,
                            before, dict(state)))
        t += gap
    return events, ramp, gap, t


def sources(cell, events, ramp, vdd):
    """PWL points of each driven pin."""
    points = {pin: [(0.0, 0.0)] for pin in [cell.clock, *cell.inputs]}
    for event in events:
        for pin in event.pins:
            low, high = (0.0, vdd) if event.rising else (vdd, 0.0)
            points[pin] += [(event.time, low), (event.time + ramp, high)]
    return points


def deck(cell, corner_header, netlist, slew, load, vdd):
    events, ramp, gap, stop = schedule(cell, slew, load, vdd)
    nets = [port.lower() for port in cell.ports]
    lines = [corner_header, f'.include "{netlist}"',
             f"xdut {' '.join(nets)} {cell.name}",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 0" for pin in cell.bias]
    for pin, points in sources(cell, events, ramp, vdd).items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {pwl(points)}")
    for output in cell.outputs:
        lines.append(f"cl{output.lower()} {output.lower()} 0 {load:.6e}")
    probes = columns(cell)
    lines += [".control", "set wr_singlescale",
              f"save {' '.join(probes)}",
              f"tran 1e-12 {stop!r} 0 {MAX_STEP:.3e}",
              f"wrdata result.txt {' '.join(probes)}",
              ".endc", ".end", ""]
    return "\n".join(lines), events, ramp, gap, stop


def columns(cell):
    pins = [cell.clock, *cell.inputs, *cell.outputs]
    return ([f"v({pin.lower()})" for pin in pins] + ["i(vvdd)"]
            + [f"i(v{pin.lower()})" for pin in [cell.clock, *cell.inputs]])


def measure(cell, wave, events, ramp, gap, vdd, load):
    """Arcs, charges, energies and leakage of one transient.

    Every output must follow its function after each event, so a cell that
    evaluates early or not at all is an error, never a table entry."""
    time = wave["time"]
    supply = [-i for i in wave["i(vvdd)"]]
    found = {"rise": [], "fall": [], "charge": [], "energy": []}

    for event in events:
        end = event.time + gap
        for output in cell.outputs:
            was = cell.value(output, event.before)
            now = cell.value(output, event.after)
            level = wave[f"v({output.lower()})"]
            final = value_at(time, level, end - 1e-12)
            if abs(final - now * vdd) > 0.1 * vdd:
                raise MeasureError(f"{cell.name}: {output} at {final:.3f} V after "
                                   f"{event.kind} at {event.time:.4g} s, expected {now}")
            if was == now:
                continue
            t_out, slew = edge(time, level, vdd, event.time, end, now == 1)
            t_in = event.time + ramp / 2
            related = cell.clock if event.kind != "eval" else event.pins[0]
            kind = "rise" if now else "fall"
            found[kind].append({"output": output, "related": related,
                                "delay": t_out - t_in, "slew": slew,
                                "state": event.before})

        switched = [o for o in cell.outputs
                    if cell.value(o, event.before) != cell.value(o, event.after)]
        rose = [o for o in switched if cell.value(o, event.after)]
        energy = vdd * integral(time, supply, event.time, end) - load * vdd * vdd * len(rose)
        found["energy"].append({"kind": event.kind, "pins": event.pins, "outputs": switched,
                                "energy": energy, "window": gap, "state": event.after})

        for pin in event.pins:
            current = wave[f"i(v{pin.lower()})"]
            charge = -integral(time, current, event.time, end)
            found["charge"].append({"pin": pin, "rising": event.rising,
                                    "cap": abs(charge) / vdd})
    return found


def states(cell):
    """Every input state that the cycles hold, the precharge state first."""
    events, _, _, _ = schedule(cell, 1e-10, 1e-15, 1.0)
    found = [events[0].before]
    for event in events:
        if event.after not in found:
            found.append(event.after)
    return found
