import re
from pathlib import Path

import spice
import tel


class LibertyError(ValueError):
    pass


# the condition of every table of a cell, in a comment at its head
SPACING = "input events {} apart, each cycle from precharge"


def spacing(text, name):
    """The event spacing that a Liberty text states for a cell."""
    pattern = re.escape(SPACING).replace(r"\{\}", "(.*?)")
    found = re.findall(rf"^\s*cell \({re.escape(name)}\) \{{\s*/\* {pattern} \*/", text, re.M)
    if len(found) != 1:
        raise LibertyError(f"no single statement of the event spacing of {name}")
    return tel.Spacing.parse(found[0])


def areas_from_lef(folder, cells):
    areas = {}
    for name in cells:
        path = Path(folder) / f"{name}.lef"
        if not path.is_file():
            raise FileNotFoundError(f"{path} not found")
        size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
        if not size:
            raise LibertyError(f"{path}: no SIZE")
        areas[name] = round(float(size.group(1)) * float(size.group(2)), 6)
    return areas


def slowest(found, chosen=None):
    """Delay and slew of every arc of one run, each the slowest over its cycles (or the
    chosen ones), keyed (related, output, rise or fall, delay or slew)."""
    table = {}
    for kind in ("rise", "fall"):
        for entry in found[kind]:
            if chosen is not None and entry["cycle"] not in chosen:
                continue
            for figure in ("delay", "slew"):
                key = (entry["related"], entry["output"], kind, figure)
                table[key] = max(table.get(key, entry[figure]), entry[figure])
    return table


def tables(cell, points, slews, loads):
    """Delay and slew tables of every arc, each entry the slowest side state."""
    arcs = {}
    for (i, j), found in points.items():
        for kind in ("rise", "fall"):
            for entry in found[kind]:
                for figure in ("delay", "slew"):
                    if entry[figure] <= 0:
                        key = (entry["related"], entry["output"], kind)
                        raise LibertyError(f"{cell.name} {key}: {figure} not positive "
                                           f"at point {(i, j)}")
        for (related, output, kind, figure), value in slowest(found).items():
            arcs.setdefault((related, output, kind), {"delay": {}, "slew": {}})[figure][(i, j)] = value
    grid = {(i, j) for i in range(len(slews)) for j in range(len(loads))}
    for key, table in arcs.items():
        for figure, values in table.items():
            extra = set(values) - grid
            if extra:
                raise LibertyError(f"{cell.name} {key}: point {sorted(extra)[0]} is off the grid")
            missing = grid - set(values)
            if missing:
                raise LibertyError(f"{cell.name} {key}: no {figure} at point {sorted(missing)[0]}")
    return arcs


def energy_key(cell, entry):
    """The table an event's energy goes to: an output arc, or an input pin where no
    output moved."""
    related = entry["pins"][0] if entry["kind"] == "eval" else cell.clock
    if entry["kind"] == "precharge":
        return ("precharge", related)
    if entry["outputs"]:
        if len(entry["outputs"]) != 1:
            raise LibertyError(f"{cell.name}: {related} moved {entry['outputs']} at once")
        return (related, entry["outputs"][0], "rise")
    return ("input", related)


def energy_keys(cell, found):
    return {energy_key(cell, entry) for entry in found}


def energies(cell, points, idle, chosen=None):
    """Output energy per arc (J) on the grid, and input-pin energy per slew, averaged
    over the events of the chosen cycles (all by default).

    Each event's supply energy is taken less the precharge state's leakage over
    its window and less the CV2 of a load that it charges. The precharge state is
    the one state between events whose every node is driven or held, so the
    result does not depend on the window's length."""
    output = {}
    inputs = {}
    for (i, j), found in points.items():
        for entry in found["energy"]:
            if chosen is not None and entry["cycle"] not in chosen:
                continue
            energy = entry["energy"] - idle * entry["window"]
            key = energy_key(cell, entry)
            if key[0] == "precharge":
                for out in entry["outputs"]:
                    share = energy / len(entry["outputs"])
                    output.setdefault((cell.clock, out, "fall"), {}).setdefault((i, j), []).append(share)
            elif key[0] == "input":
                if j == 0:
                    inputs.setdefault(key[1], {}).setdefault(i, []).append(energy)
            else:
                output.setdefault(key, {}).setdefault((i, j), []).append(energy)
    average = lambda values: sum(values) / len(values)
    return ({key: {p: average(v) for p, v in table.items()} for key, table in output.items()},
            {pin: {i: average(v) for i, v in table.items()} for pin, table in inputs.items()})


def capacitances(found):
    """Rise and fall charge over swing of each input pin, the largest over events."""
    caps = {}
    for entry in found["charge"]:
        side = "rise" if entry["rising"] else "fall"
        pin = caps.setdefault(entry["pin"], {})
        pin[side] = max(pin.get(side, 0.0), entry["cap"])
    return caps


def when(state):
    return " & ".join(pin if level else f"!{pin}" for pin, level in state)


def fmt(value):
    return f"{value:.6g}"


def table_text(name, template, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{"]
    lines.append(f'{pad}  values ( \\')
    body = [f'{pad}    "{", ".join(fmt(v) for v in row)}"' for row in rows]
    lines.append(", \\\n".join(body) + " \\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def write(cells, results, corner, slews, loads, point, areas):
    c = spice.CORNERS[corner]
    vdd = c["vdd"]
    index_1 = ", ".join(fmt(s) for s in slews)
    index_2 = ", ".join(fmt(l) for l in loads)
    out = [f"library ({c['lib']}) {{",
           '  comment : "ectel TEL cells, characterised with ngspice on the netlists of signoff '
           'extract; each cell states the spacing of its events";',
           "  delay_model : table_lookup;",
           "  capacitive_load_unit (1,pf);",
           '  current_unit : "1uA";',
           '  leakage_power_unit : "1pW";',
           '  pulling_resistance_unit : "1kohm";',
           '  time_unit : "1ns";',
           '  voltage_unit : "1V";',
           "  default_cell_leakage_power : 0;",
           "  default_fanout_load : 1;",
           "  default_inout_pin_cap : 0.002;",
           "  default_input_pin_cap : 0.002;",
           "  default_output_pin_cap : 0;",
           f"  default_max_transition : {fmt(slews[-1])};",
           "  input_threshold_pct_fall : 50;",
           "  input_threshold_pct_rise : 50;",
           "  output_threshold_pct_fall : 50;",
           "  output_threshold_pct_rise : 50;",
           "  slew_derate_from_library : 1;",
           "  slew_lower_threshold_pct_fall : 20;",
           "  slew_lower_threshold_pct_rise : 20;",
           "  slew_upper_threshold_pct_fall : 80;",
           "  slew_upper_threshold_pct_rise : 80;",
           "  nom_process : 1;",
           f"  nom_temperature : {fmt(c['temp'])};",
           f"  nom_voltage : {fmt(vdd)};",
           f"  operating_conditions ({c['lib']}) {{",
           "    process : 1;",
           f"    temperature : {fmt(c['temp'])};",
           f"    voltage : {fmt(vdd)};",
           "  }",
           f"  default_operating_conditions : {c['lib']};",
           "  lu_table_template (delay_template) {",
           "    variable_1 : input_net_transition;",
           "    variable_2 : total_output_net_capacitance;",
           f'    index_1 ("{index_1}");',
           f'    index_2 ("{index_2}");',
           "  }",
           "  power_lut_template (energy_template) {",
           "    variable_1 : input_transition_time;",
           "    variable_2 : total_output_net_capacitance;",
           f'    index_1 ("{index_1}");',
           f'    index_2 ("{index_2}");',
           "  }",
           "  power_lut_template (input_energy_template) {",
           "    variable_1 : input_transition_time;",
           f'    index_1 ("{index_1}");',
           "  }"]
    for name, cell in cells.items():
        out += cell_text(cell, results[name], slews, loads, point, areas[name], vdd)
    out.append("}")
    return "\n".join(out) + "\n"


def cell_text(cell, result, slews, loads, point, area, vdd):
    pj = 1e12
    grid_rows = lambda values: [[values[(i, j)] for j in range(len(loads))]
                                for i in range(len(slews))]
    bias_caps, leakage = result["static"]
    out = [f"  cell ({cell.name}) {{"]
    if cell.outputs:
        if point not in result["points"]:
            raise LibertyError(f"{cell.name}: no run at the reference point")
        spacing = result["spacing"]
        out.append(f"    /* {SPACING.format(spacing.text())} */")
        caps = capacitances(result["points"][point])
        arcs = tables(cell, result["points"], slews, loads)
        precharge = tuple(sorted(tel.held_states(cell)[0].items()))
        if precharge not in leakage:
            raise LibertyError(f"{cell.name}: no leakage of the precharge state")
        idle = leakage[precharge]
        output_energy, input_energy = energies(cell, result["points"], idle, result["chosen"])
    else:
        caps, arcs, output_energy, input_energy = {}, {}, {}, {}
    out.append(f"    area : {fmt(area)};")
    out.append(f"    cell_leakage_power : {fmt(sum(leakage.values()) / len(leakage) * pj)};")
    for state, power in sorted(leakage.items()):
        if state:
            out += ["    leakage_power () {", f"      value : {fmt(power * pj)};",
                    f'      when : "{when(state)}";', "    }"]

    for output, function in cell.outputs.items():
        out += [f"    pin ({output}) {{", '      direction : "output";',
                f'      function : "({function})";',
                f"      max_capacitance : {fmt(loads[-1])};"]
        for (related, pin, kind), table in sorted(arcs.items()):
            if pin != output:
                continue
            timing_type = "combinational_rise" if kind == "rise" else "combinational_fall"
            out += ["      timing () {", f'        related_pin : "{related}";',
                    "        timing_sense : positive_unate;",
                    f"        timing_type : {timing_type};"]
            delay = {k: v * 1e9 for k, v in table["delay"].items()}
            slew = {k: v * 1e9 for k, v in table["slew"].items()}
            out += table_text(f"cell_{kind}", "delay_template", grid_rows(delay), 8)
            out += table_text(f"{kind}_transition", "delay_template", grid_rows(slew), 8)
            out.append("      }")
        for (related, pin, kind), table in sorted(output_energy.items()):
            if pin != output:
                continue
            energy = {k: v * pj for k, v in table.items()}
            missing = {(i, j) for i in range(len(slews)) for j in range(len(loads))} - set(energy)
            if missing:
                raise LibertyError(f"{cell.name} {related} to {pin}: no energy at {sorted(missing)[0]}")
            out += ["      internal_power () {", f'        related_pin : "{related}";']
            out += table_text(f"{kind}_power", "energy_template", grid_rows(energy), 8)
            out.append("      }")
        out.append("    }")

    for pin in [p for p in [cell.clock, *cell.inputs] if p]:
        if pin not in caps or set(caps[pin]) != {"rise", "fall"}:
            raise LibertyError(f"{cell.name}: no rise and fall capacitance of {pin}")
        rise, fall = caps[pin]["rise"] * pj, caps[pin]["fall"] * pj
        out += [f"    pin ({pin}) {{", '      direction : "input";',
                f"      capacitance : {fmt(max(rise, fall))};",
                f"      rise_capacitance : {fmt(rise)};",
                f"      fall_capacitance : {fmt(fall)};",
                f"      max_transition : {fmt(slews[-1])};"]
        if pin in input_energy:
            values = input_energy[pin]
            if set(values) != set(range(len(slews))):
                raise LibertyError(f"{cell.name}: input energy of {pin} misses a slew")
            row = [values[i] * pj for i in range(len(slews))]
            out += ["      internal_power () {"]
            out += table_text("rise_power", "input_energy_template", [row], 8)
            out.append("      }")
        out.append("    }")
    for pin in cell.bias:
        out += [f"    pin ({pin}) {{", '      direction : "input";',
                f"      capacitance : {fmt(bias_caps[pin] * pj)};", "    }"]
    out.append("  }")
    return out


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attrs = {}
        self.groups = []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} {name}" if name else kind
            raise LibertyError(f"{self.kind} {' '.join(self.args)}: {len(found)} groups {label}")
        return found[0]

    def numbers(self, key):
        """A complex attribute such as index_1 or values as a list of rows of floats."""
        if key not in self.attrs:
            raise LibertyError(f"{self.kind}: no {key}")
        try:
            return [[float(x) for x in row.split(",")] for row in self.attrs[key]]
        except ValueError:
            raise LibertyError(f"{self.kind}: cannot read {key}") from None


TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))')


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"cannot read Liberty at {text[position:position + 30]!r}")
            return
        position = match.end()
        quoted, mark, word = match.groups()
        if quoted is not None:
            yield ("str", quoted[1:-1])
        elif mark is not None:
            yield ("mark", mark)
        elif word is not None:
            yield ("word", word)


def parse(text):
    """The top library group of a Liberty text."""
    stream = list(tokens(text))
    position = 0

    def take(kind=None, value=None):
        nonlocal position
        if position >= len(stream):
            raise LibertyError("Liberty text ends inside a group")
        token = stream[position]
        if (kind and token[0] != kind) or (value and token[1] != value):
            raise LibertyError(f"expected {value or kind}, found {token[1]!r}")
        position += 1
        return token

    def statement(parent):
        name = take("word")[1]
        mark = take("mark")[1]
        if mark == ":":
            value = take()[1]
            take("mark", ";")
            parent.attrs[name] = value
            return
        if mark != "(":
            raise LibertyError(f"expected : or ( after {name}, found {mark!r}")
        args = []
        while stream[position] != ("mark", ")"):
            token = take()
            if token[0] == "mark" and token[1] != ",":
                raise LibertyError(f"unexpected {token[1]!r} in {name}")
            if token[0] != "mark":
                args.append(token[1])
        take("mark", ")")
        if position < len(stream) and stream[position] == ("mark", "{"):
            take("mark", "{")
            group = Group(name, args)
            while stream[position] != ("mark", "}"):
                statement(group)
            take("mark", "}")
            parent.groups.append(group)
        else:
            take("mark", ";")
            parent.attrs[name] = args

    root = Group("root", [])
    try:
        while position < len(stream):
            statement(root)
    except IndexError:
        raise LibertyError("Liberty text ends inside a group") from None
    return root.one("library")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found")
    return parse(path.read_text())
