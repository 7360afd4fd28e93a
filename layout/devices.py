import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rules"))
from table import rule  # noqa: E402

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "prBoundary": (189, 4),
}

DBU = 0.001

# contacted diffusion between two gates, and at the end of a strip
CONT = rule("Cnt.a")
DIFF_END = rule("Cnt.c") + CONT + rule("Cnt.f")
DIFF_MID = 2 * rule("Cnt.f") + CONT
CONT_PITCH = CONT + rule("Cnt.b")
ENDCAP = rule("Gat.c")
VIA = rule("V1.a")
TRACK = 0.48


def um(value):
    return int(round(value / DBU))


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".text"]).insert(db.Text(text, db.Trans(um(x), um(y))))

    def pin(self, layer, text, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.box(layer + ".pin", x1, y1, x2, y2)
        self.label(layer, text, (x1 + x2) / 2, (y1 + y2) / 2)

    def write(self, path):
        for name, key in self.index.items():
            if name.endswith(".text"):
                continue
            shapes = self.cell.shapes(key)
            merged = db.Region(shapes).merged()
            shapes.clear()
            shapes.insert(merged)
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)


def contact(canvas, x, y):
    half = CONT / 2
    canvas.box("Cont", x - half, y - half, x + half, y + half)


def poly_contact(canvas, x, y):
    """Cont on a GatPoly pad with Metal1 over it; returns the Metal1 box."""
    pad = CONT / 2 + rule("Cnt.d")
    canvas.box("GatPoly", x - pad, y - pad, x + pad, y + pad)
    contact(canvas, x, y)
    metal = CONT / 2 + rule("M1.c1")
    canvas.box("Metal1", x - metal, y - metal, x + metal, y + metal)
    return (x - metal, y - metal, x + metal, y + metal)


def via1(canvas, x, y):
    half = VIA / 2
    canvas.box("Via1", x - half, y - half, x + half, y + half)
    m1 = half + rule("V1.c1")
    canvas.box("Metal1", x - m1, y - m1, x + m1, y + m1)
    m2 = half + rule("Vn.c1")
    canvas.box("Metal2", x - m2, y - m2, x + m2, y + m2)


def column(y_lo, y_hi):
    """Contacts that fit in Activ from y_lo to y_hi: count and the column's extent."""
    usable = y_hi - y_lo - 2 * rule("Cnt.c")
    count = max(1, int((usable + rule("Cnt.b")) // CONT_PITCH + 1e-9))
    extent = count * CONT_PITCH - rule("Cnt.b")
    middle = (y_lo + y_hi) / 2
    return count, middle - extent / 2, middle + extent / 2


def contacts(canvas, x, y_lo, y_hi):
    """A column of contacts in Activ from y_lo to y_hi, under a Metal1 bar."""
    count, c_lo, c_hi = column(y_lo, y_hi)
    for step in range(count):
        contact(canvas, x, c_lo + CONT / 2 + step * CONT_PITCH)
    bar = (x - CONT / 2, c_lo - rule("M1.c1"), x + CONT / 2, c_hi + rule("M1.c1"))
    canvas.box("Metal1", *bar)
    return bar


def vpw_tie(canvas, right, low, high):
    """P+ pocket tie ending at x = right, with a via to the VPW strip on the nearest Metal2 track."""
    width = CONT + 2 * rule("Cnt.c")
    enclose = rule("pSD.c1")
    canvas.box("Activ", right - width, low, right, high)
    canvas.box("pSD", right - width - enclose, low - enclose, right + enclose, high + enclose)
    bar = contacts(canvas, right - width / 2, low, high)
    via_x = round((bar[0] + bar[2]) / 2 / TRACK) * TRACK
    via_y = (bar[1] + bar[3]) / 2
    via1(canvas, via_x, via_y)
    return bar, via_x, via_y


class Strip:
    """MOS devices in a row with shared, contacted diffusion.

    nets are the diffusion nodes from left to right, devices the transistors
    between them as (gate net, width).  The strip grows from edge y0 upwards
    (up=True) or downwards, so every device keeps its own width against one edge.
    """

    def __init__(self, x0, y0, nets, devices, length, up=True):
        assert len(nets) == len(devices) + 1
        self.nets = nets
        self.devices = devices
        self.length = length
        self.y0 = y0
        self.sign = 1 if up else -1
        self.diff = []
        self.gates = []
        x = x0
        for index, net in enumerate(nets):
            span = DIFF_END if index in (0, len(nets) - 1) else DIFF_MID
            self.diff.append((x, x + span))
            x += span
            if index < len(devices):
                self.gates.append((x, x + length))
                x += length
        self.x1 = x

    def span(self, width):
        far = self.y0 + self.sign * width
        return tuple(sorted((self.y0, far)))

    def neighbours(self, index):
        """Widths of the devices on either side of diffusion region index."""
        return [self.devices[i][1] for i in (index - 1, index) if 0 <= i < len(self.devices)]

    def region_width(self, index):
        return max(self.neighbours(index))

    def contact_x(self, index):
        left, right = self.diff[index]
        if index == 0:
            return left + rule("Cnt.c") + CONT / 2
        if index == len(self.nets) - 1:
            return right - rule("Cnt.c") - CONT / 2
        return (left + right) / 2

    def contact_span(self, index):
        """y range of the contact column in diffusion region index."""
        return column(*self.span(min(self.neighbours(index))))

    def diffusion(self, canvas, skip=()):
        """Activ of the strip and the gate poly of every device not in skip."""
        for index, (left, right) in enumerate(self.diff):
            near = self.neighbours(index)
            y_lo, y_hi = self.span(min(near))
            canvas.box("Activ", left, y_lo, right, y_hi)

            # a diffusion shared with a narrower device widens only from Gat.d past the
            # narrow gate, since the wider Activ would touch that gate's end cap
            if len(set(near)) > 1:
                if near[0] < near[1]:
                    left += rule("Gat.d")
                else:
                    right -= rule("Gat.d")
                y_lo, y_hi = self.span(max(near))
                canvas.box("Activ", left, y_lo, right, y_hi)
        for index, (left, right) in enumerate(self.gates):
            y_lo, y_hi = self.span(self.devices[index][1])
            canvas.box("Activ", left, y_lo, right, y_hi)
            if index not in skip:
                canvas.box("GatPoly", left, y_lo - ENDCAP, right, y_hi + ENDCAP)

    def draw(self, canvas):
        self.diffusion(canvas)
        self.bars = []
        for index in range(len(self.nets)):
            _, c_lo, c_hi = self.contact_span(index)
            extent = (c_lo - rule("Cnt.c"), c_hi + rule("Cnt.c"))
            self.bars.append(contacts(canvas, self.contact_x(index), *extent))


class Mirror:
    """A view of a canvas that reflects y about the cell's VSS axis."""

    def __init__(self, canvas, height):
        self.canvas = canvas
        self.height = height

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, x1, self.height - y1, x2, self.height - y2)

    def label(self, layer, text, x, y):
        self.canvas.label(layer, text, x, self.height - y)

    def pin(self, layer, text, x1, y1, x2, y2):
        self.canvas.pin(layer, text, x1, self.height - y1, x2, self.height - y2)
