import math

from devices import CONT, contact, rule

# kit row conventions, read off sg13g2_stdcell
ROW = 3.78
SITE = 0.48
HEIGHT = 2 * ROW
RAIL_HALF = 0.22
TIE_HALF = 0.15
PSD_TIE_HALF = TIE_HALF + rule("pSD.c1")
PSD_OVERHANG = 0.065
NWELL_FROM_VSS = 1.75
NWELL_BEYOND = 0.39
NWELL_SIDE = 0.24
PSD_PMOS_FROM_VSS = 1.76
PSD_PMOS_FROM_VDD = 0.18
KIT_NACTIV_INSET = 0.11
KIT_STRIP_INSET = 0.16
PMOS_LOW = 0.585

VSS_Y = ROW


def on_grid(value):
    """value rounded up to the manufacturing grid"""
    grid = rule("grid")
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


class Frame:
    """Numbers of the two-row frame for a cell of the given width."""

    def __init__(self, width):
        if abs(width / SITE - round(width / SITE)) > 1e-6:
            raise ValueError(f"width {width} is not a multiple of the site {SITE}")
        self.width = width
        self.height = HEIGHT

        # wells, with VDD at both edges and VSS in the middle
        self.nwell_low = (-NWELL_BEYOND, VSS_Y - NWELL_FROM_VSS)
        self.nwell_high = (VSS_Y + NWELL_FROM_VSS, HEIGHT + NWELL_BEYOND)

        # pocket: nBuLay clears kit N+Activ by NBL.e, full height under both NWell halves
        self.nbl_x = (rule("NBL.e") - KIT_NACTIV_INSET, width - rule("NBL.e") + KIT_NACTIV_INSET)
        self.nbl_y = (self.nwell_low[0], self.nwell_high[1])
        ring = rule("nmosi.d")
        self.ring_left = (self.nbl_x[0], self.nbl_x[0] + ring)
        self.ring_right = (self.nbl_x[1] - ring, self.nbl_x[1])

        # NMOS window inside the pocket
        self.nmos_x = (self.nbl_x[0] + rule("nmosi.b"), self.nbl_x[1] - rule("nmosi.b"))
        self.nmos_y = (self.nwell_low[1] + rule("nmosi.c"), self.nwell_high[0] - rule("nmosi.c"))

        # PMOS windows
        self.pmos_low = (PMOS_LOW, self.nwell_low[1] - rule("NW.c"))
        self.pmos_high = (HEIGHT - self.pmos_low[1], HEIGHT - PMOS_LOW)

        # side substrate ties, NBL.f from the pocket
        self.tie_reach = self.nbl_x[0] - rule("NBL.f")

    def mirror(self, y):
        return HEIGHT - y

    def draw(self, canvas):
        width = self.width
        canvas.box("prBoundary", 0, 0, width, HEIGHT)

        # rails
        for y in (0, VSS_Y, HEIGHT):
            canvas.box("Metal1", 0, y - RAIL_HALF, width, y + RAIL_HALF)
        canvas.pin("Metal1", "VDD", 0, -RAIL_HALF, width, RAIL_HALF)
        canvas.pin("Metal1", "VDD", 0, HEIGHT - RAIL_HALF, width, HEIGHT + RAIL_HALF)
        canvas.pin("Metal1", "VSS", 0, VSS_Y - RAIL_HALF, width, VSS_Y + RAIL_HALF)

        # nwell ties under the VDD rails
        for y in (0, HEIGHT):
            canvas.box("Activ", 0, y - TIE_HALF, width, y + TIE_HALF)
            for site in range(round(width / SITE)):
                contact(canvas, site * SITE + SITE / 2, y)

        # NWell halves and the ring columns
        canvas.box("NWell", -NWELL_SIDE, self.nwell_low[0], width + NWELL_SIDE, self.nwell_low[1])
        canvas.box("NWell", -NWELL_SIDE, self.nwell_high[0], width + NWELL_SIDE, self.nwell_high[1])
        for left, right in (self.ring_left, self.ring_right):
            canvas.box("NWell", left, self.nwell_low[1], right, self.nwell_high[0])
        canvas.box("nBuLay", self.nbl_x[0], self.nbl_y[0], self.nbl_x[1], self.nbl_y[1])

        # pSD over the PMOS halves
        canvas.box("pSD", -PSD_OVERHANG, PSD_PMOS_FROM_VDD, width + PSD_OVERHANG, VSS_Y - PSD_PMOS_FROM_VSS)
        canvas.box("pSD", -PSD_OVERHANG, VSS_Y + PSD_PMOS_FROM_VSS, width + PSD_OVERHANG, HEIGHT - PSD_PMOS_FROM_VDD)

        self.draw_side_ties(canvas)

    def draw_side_ties(self, canvas):
        """Substrate ties at the VSS rail, kit-shaped at the edge and sized to Act.d and pSD.k."""
        reach = self.tie_reach
        enclose = rule("pSD.c1")

        # taller pSD and Activ only past half of pSD.b from the edge, so two TEL ties
        # meet without a notch and a kit neighbour's N+ strip keeps pSD.d and Act.b
        psd_step = on_grid(rule("pSD.b") / 2)
        step = psd_step + enclose
        if psd_step + KIT_STRIP_INSET < rule("pSD.d") or step + KIT_STRIP_INSET < rule("Act.b"):
            raise ValueError("side tie step too close to a kit neighbour")
        edge_area = step * 2 * TIE_HALF
        half = on_grid(max(TIE_HALF, (rule("Act.d") - edge_area) / (reach - step) / 2))
        psd_half = half + enclose
        edge_psd = (step - enclose + PSD_OVERHANG) * 2 * PSD_TIE_HALF
        psd_right = on_grid(psd_step + (rule("pSD.k") - edge_psd) / (2 * psd_half))

        for side in (0, 1):
            def box(layer, x1, y1, x2, y2):
                if side:
                    x1, x2 = self.width - x2, self.width - x1
                canvas.box(layer, x1, y1, x2, y2)

            box("Activ", 0, VSS_Y - TIE_HALF, reach, VSS_Y + TIE_HALF)
            box("Activ", step, VSS_Y - half, reach, VSS_Y + half)
            box("pSD", -PSD_OVERHANG, VSS_Y - PSD_TIE_HALF, psd_right, VSS_Y + PSD_TIE_HALF)
            box("pSD", psd_step, VSS_Y - psd_half, max(psd_right, reach + enclose), VSS_Y + psd_half)
            cx = reach - rule("Cnt.c") - CONT / 2
            box("Cont", cx - CONT / 2, VSS_Y - CONT / 2, cx + CONT / 2, VSS_Y + CONT / 2)
