import itertools
import math
import re
import tomllib
from bisect import bisect_left, bisect_right
from dataclasses import dataclass, field
from pathlib import Path

from measure import MeasureError, crossings, edge, integral, value_at
from spice import pwl

# 20-80 slew of a straight ramp is 0.6 of its length
RAMP_PER_SLEW = 1 / 0.6

# ngspice picks its own step below this; crossings are quadratic between samples
STEP = 20e-12

# every output within this share of its rail at the end of each gap
FINAL_LEVEL = 0.02

# a switching output crosses each of these shares of the swing exactly once, and a
# steady one none of the outer two, so that a glitch fails the point
SWING_LEVELS = (0.1, 0.2, 0.5, 0.8, 0.9)

# an event has settled once every output lies within this share of its end level
# and the supply charge still to come is below SETTLE_CHARGE
SETTLE_LEVEL = 0.005
SETTLE_CHARGE = 0.02e-15

CELL_KEYS = {"clock", "pairs", "outputs", "bias", "points"}


@dataclass
class Cell:
    name: str
    ports: list
    clock: str = ""
    pairs: list = field(default_factory=list)
    outputs: dict = field(default_factory=dict)
    bias: list = field(default_factory=list)
    points: int = 0

    @property
    def inputs(self):
        return [pin for pair in self.pairs for pin in pair]

    def value(self, output, state):
        return evaluate(self.outputs[output], state)


@dataclass(frozen=True)
class Spacing:
    """Time from one event to the next: ramp * per_ramp + offset + resistance * load."""
    per_ramp: float
    offset: float
    resistance: float

    def gap(self, ramp, load):
        return self.per_ramp * ramp + self.offset + self.resistance * load

    def text(self):
        return (f"{self.per_ramp:.3f} x ramp + {self.offset * 1e9:.3f} ns + "
                f"{self.resistance / 1e3:.2f} kOhm x load")

    def rounded(self):
        """The spacing that text() states, rounded up."""
        up = lambda value, unit: math.ceil(round(value / unit, 6)) * unit
        return Spacing.parse(Spacing(up(self.per_ramp, 1e-3), up(self.offset, 1e-12),
                                     up(self.resistance, 10.0)).text())

    @staticmethod
    def parse(text):
        match = re.fullmatch(r"\s*([0-9.]+) x ramp \+ ([0-9.]+) ns \+ ([0-9.]+) kOhm x load\s*", text)
        if not match:
            raise ValueError(f"cannot read the spacing {text!r}")
        per_ramp, offset, resistance = (float(word) for word in match.groups())
        return Spacing(per_ramp, offset * 1e-9, resistance * 1e3)


# the schedule before the fitted gaps, kept for the equivalence run
REFERENCE_SPACING = Spacing(4.0, 2e-9, 50e3)
REFERENCE_STEP = 5e-12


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
        unknown = set(entry) - CELL_KEYS
        if unknown:
            raise ValueError(f"{path}: {name}: unknown keys {sorted(unknown)}")
        if entry.get("outputs") and not (isinstance(entry.get("points"), int)
                                         and entry["points"] > 0):
            raise ValueError(f"{path}: {name}: no ceiling of accepted time points (points)")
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
    cycle: int = 0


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


def schedule(cell, slew, load, vdd, spacing=REFERENCE_SPACING, chosen=None):
    """Events of one transient over the chosen cycles (all by default), and its gap."""
    ramp = slew * RAMP_PER_SLEW
    gap = spacing.gap(ramp, load)
    plans = cycles(cell)
    chosen = range(len(plans)) if chosen is None else sorted(chosen)
    state = {pin: 0 for pin in [cell.clock, *cell.inputs]}
    events = []
    t = gap
    for number in chosen:
        for pins in plans[number][2]:
            before = dict(state)
            for pin in pins:
                state[pin] = 1
            kind = "clock" if cell.clock in pins else "eval"
            events.append(Event(kind, t, list(pins), True, before, dict(state), number))
            t += gap
        before = dict(state)
        for pin in state:
            state[pin] = 0
        events.append(Event("precharge", t, [cell.clock, *cell.inputs], False,
                            before, dict(state), number))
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


def deck(cell, corner_header, netlist, slew, load, vdd, spacing=REFERENCE_SPACING,
         chosen=None, step=STEP):
    events, ramp, gap, stop = schedule(cell, slew, load, vdd, spacing, chosen)
    nets = [port.lower() for port in cell.ports]
    lines = [corner_header, f'.include "{netlist}"',
             f"xdut {' '.join(nets)} {cell.name}",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 0" for pin in cell.bias]
    for pin, points in sources(cell, events, ramp, vdd).items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {pwl(points, 12)}")
    for output in cell.outputs:
        lines.append(f"cl{output.lower()} {output.lower()} 0 {load:.6e}")
    probes = columns(cell)
    lines += [".control", "set wr_singlescale",
              f"save {' '.join(probes)}",
              f"tran 1e-12 {stop!r} 0 {step:.3e}",
              f"wrdata result.txt {' '.join(probes)}",
              ".endc", ".end", ""]
    return "\n".join(lines), events, ramp, gap, stop


def columns(cell):
    pins = [cell.clock, *cell.inputs, *cell.outputs]
    return ([f"v({pin.lower()})" for pin in pins] + ["i(vvdd)"]
            + [f"i(v{pin.lower()})" for pin in [cell.clock, *cell.inputs]])


def swing(cell, output, event, time, level, vdd, end):
    """Refuse an output that leaves its rail and comes back, or swings more than once."""
    switching = cell.value(output, event.before) != cell.value(output, event.after)
    for share in SWING_LEVELS:
        found = crossings(time, level, share * vdd, event.time, end)
        if switching and len(found) != 1:
            raise MeasureError(f"{cell.name}: {output} crosses {share:.0%} of the supply "
                               f"{len(found)} times after {event.kind} at {event.time:.4g} s, "
                               f"not once")
        if not switching and share in (SWING_LEVELS[0], SWING_LEVELS[-1]) and found:
            raise MeasureError(f"{cell.name}: {output} crosses {share:.0%} of the supply "
                               f"after {event.kind} at {event.time:.4g} s, where it holds")


def settle(time, levels, supply, start, end, vdd):
    """Time from start until every output holds within SETTLE_LEVEL of its end level
    and less than SETTLE_CHARGE of supply charge is still to come."""
    first = bisect_left(time, start)
    last = bisect_right(time, end - 1e-12) - 1
    latest = time[first]
    for level in levels:
        final = level[last]
        for k in range(last, first - 1, -1):
            if abs(level[k] - final) > SETTLE_LEVEL * vdd:
                latest = max(latest, time[min(k + 1, last)])
                break
    final = supply[last]
    remaining = 0.0
    for k in range(last, first, -1):
        remaining += (time[k] - time[k - 1]) * (abs(supply[k] - final) + abs(supply[k - 1] - final)) / 2
        if remaining > SETTLE_CHARGE:
            latest = max(latest, time[k])
            break
    return latest - start


def measure(cell, wave, events, ramp, gap, vdd, load):
    """Arcs, charges, energies and settling times of one transient.

    Every output must follow its function after each event, reach its rail
    within FINAL_LEVEL by the end of the gap, and swing once, so a cell that
    evaluates early, late, not at all or with a glitch is an error, never a
    table entry."""
    time = wave["time"]
    supply = [-i for i in wave["i(vvdd)"]]
    found = {"rise": [], "fall": [], "charge": [], "energy": [], "settle": []}

    for event in events:
        end = event.time + gap
        for output in cell.outputs:
            was = cell.value(output, event.before)
            now = cell.value(output, event.after)
            level = wave[f"v({output.lower()})"]
            final = value_at(time, level, end - 1e-12)
            if abs(final - now * vdd) > FINAL_LEVEL * vdd:
                raise MeasureError(f"{cell.name}: {output} at {final:.3f} V at the end of the gap "
                                   f"after {event.kind} at {event.time:.4g} s, expected "
                                   f"{now * vdd:g} V within {FINAL_LEVEL:.0%}")
            swing(cell, output, event, time, level, vdd, end)
            if was == now:
                continue
            t_out, slew = edge(time, level, vdd, event.time, end, now == 1)
            t_in = event.time + ramp / 2
            related = cell.clock if event.kind != "eval" else event.pins[0]
            kind = "rise" if now else "fall"
            found[kind].append({"output": output, "related": related,
                                "delay": t_out - t_in, "slew": slew,
                                "state": event.before, "cycle": event.cycle})

        switched = [o for o in cell.outputs
                    if cell.value(o, event.before) != cell.value(o, event.after)]
        rose = [o for o in switched if cell.value(o, event.after)]
        energy = vdd * integral(time, supply, event.time, end) - load * vdd * vdd * len(rose)
        found["energy"].append({"kind": event.kind, "pins": event.pins, "outputs": switched,
                                "energy": energy, "window": gap, "state": event.after,
                                "cycle": event.cycle})

        for pin in event.pins:
            current = wave[f"i(v{pin.lower()})"]
            charge = -integral(time, current, event.time, end)
            found["charge"].append({"pin": pin, "rising": event.rising,
                                    "cap": abs(charge) / vdd, "cycle": event.cycle})

        levels = [wave[f"v({output.lower()})"] for output in cell.outputs]
        found["settle"].append(settle(time, levels, supply, event.time, end, vdd))
    return found


def held_states(cell):
    """The states in which every node is driven or held: precharge, CK high before
    the first wave, and every rail high."""
    if not cell.clock:
        return [{}]
    low = {pin: 0 for pin in [cell.clock, *cell.inputs]}
    return [low, {**low, cell.clock: 1}, {pin: 1 for pin in low}]
