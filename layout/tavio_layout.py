# Tavio leaf cell layouts

import math
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# HV device rules that passed signoff here
SD = 0.29
LICON = 0.17
MCON = 0.17
GATE_BAR = 0.33
ENDCAP = 0.2
IMPLANT = 0.125
TAP_GAP = 0.38
HV_MARGIN = 0.185
NWELL_DIFF = 0.4
M1_STRIP = 0.26

# Cuts: size, space, enclosure of the metal below, enclosure of the metal above
CUTS = {
    "via": (0.15, 0.17, 0.055, 0.055),
    "via2": (0.2, 0.2, 0.085, 0.065),
    "via3": (0.2, 0.2, 0.09, 0.065),
}


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    def __init__(self, layout, cell, mirror=False):
        self.layout = layout
        self.cell = cell
        self.mirror = mirror

    def flipped(self):
        return Sheet(self.layout, self.cell, not self.mirror)

    def box(self, layer, x1, y1, x2, y2):
        if self.mirror:
            x1, x2 = -x2, -x1
        index = self.layout.layer(*LAYERS[layer])
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(index).insert(box)

    def label(self, layer, text, x, y):
        if self.mirror:
            x = -x
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def centres(start, end, size, pitch, margin):
    room = end - start - 2 * margin
    if room < size - 1e-9:
        return []
    count = int(math.floor((room - size) / pitch + 1e-9)) + 1
    first = start + (end - start - (count - 1) * pitch) / 2
    return [snap(first + i * pitch) for i in range(count)]


def cut_array(sheet, cut, x1, y1, x2, y2, margin=None):
    size, space, below, above = CUTS[cut]
    if margin is None:
        margin = max(below, above)
    half = size / 2
    for x in centres(x1, x2, size, size + space, margin):
        for y in centres(y1, y2, size, size + space, margin):
            sheet.box(cut, x - half, y - half, x + half, y + half)


# Draw a stack of cuts from met1 up to a metal within one rectangle
def via_stack(sheet, x1, y1, x2, y2, top):
    order = ["met1", "met2", "met3", "met4"]
    for lower, cut in zip(order, ["via", "via2", "via3"]):
        upper = order[order.index(lower) + 1]
        cut_array(sheet, cut, x1, y1, x2, y2)
        sheet.box(upper, x1, y1, x2, y2)
        if upper == top:
            break


# Draw a contacted strip of li and met1 over a rectangle of diff, tap or poly
def contact_strip(sheet, x1, y1, x2, y2, vertical, metal=True):
    half = LICON / 2
    if vertical:
        xc = snap((x1 + x2) / 2)
        ys = centres(y1, y2, LICON, 0.34, 0.06)
        for y in ys:
            sheet.box("licon", xc - half, y - half, xc + half, y + half)
        sheet.box("li", xc - half, ys[0] - half - 0.08, xc + half, ys[-1] + half + 0.08)
        if metal:
            low, high = ys[0] - half - 0.08, ys[-1] + half + 0.08
            ms = centres(low, high, MCON, 0.36, 0.0)
            for y in ms:
                sheet.box("mcon", xc - half, y - half, xc + half, y + half)
            sheet.box("met1", xc - M1_STRIP / 2, ms[0] - half - 0.06, xc + M1_STRIP / 2, ms[-1] + half + 0.06)
        return xc
    yc = snap((y1 + y2) / 2)
    xs = centres(x1, x2, LICON, 0.34, 0.06)
    for x in xs:
        sheet.box("licon", x - half, yc - half, x + half, yc + half)
    sheet.box("li", xs[0] - half - 0.08, yc - half, xs[-1] + half + 0.08, yc + half)
    if metal:
        low, high = xs[0] - half - 0.08, xs[-1] + half + 0.08
        ms = centres(low, high, MCON, 0.36, 0.0)
        for x in ms:
            sheet.box("mcon", x - half, yc - half, x + half, yc + half)
        sheet.box("met1", ms[0] - half - 0.06, yc - M1_STRIP / 2, ms[-1] + half + 0.06, yc + M1_STRIP / 2)
    return yc


class Mos:
    """A g5v0d10v5 transistor with vertical fingers and its gate bar above or below."""

    def __init__(self, sheet, x, y, w, nf, l, pmos, gate="top", tap=True, well=True):
        self.sheet = sheet
        self.x1, self.y1 = x, y
        self.x2 = snap(x + nf * l + (nf + 1) * SD)
        self.y2 = snap(y + w)
        self.pmos = pmos
        pitch = l + SD

        # Diffusion and fingers
        sheet.box("diff", self.x1, self.y1, self.x2, self.y2)
        sheet.box("psdm" if pmos else "nsdm", self.x1 - IMPLANT, self.y1 - IMPLANT, self.x2 + IMPLANT,
                  self.y2 + IMPLANT)
        gate_y1 = self.y1 - 0.4 - GATE_BAR if gate == "bottom" else self.y1 - ENDCAP
        gate_y2 = self.y2 + 0.4 + GATE_BAR if gate == "top" else self.y2 + ENDCAP
        self.gates = []
        for i in range(nf):
            gx = snap(x + SD + i * pitch)
            sheet.box("poly", gx, gate_y1, gx + l, gate_y2)
            self.gates.append((gx, gx + l))

        # Source and drain strips
        self.strips = []
        for i in range(nf + 1):
            sx = snap(x + i * pitch)
            self.strips.append(contact_strip(sheet, sx, self.y1, sx + SD, self.y2, True))

        # Gate bar
        if gate == "top":
            bar_y1 = self.y2 + 0.4
        else:
            bar_y1 = self.y1 - 0.4 - GATE_BAR
        bar_x1 = self.gates[0][0]
        bar_x2 = self.gates[-1][1]
        if bar_x2 - bar_x1 < 0.33 + 0.12:
            middle = (bar_x1 + bar_x2) / 2
            bar_x1, bar_x2 = middle - 0.33, middle + 0.33
        sheet.box("poly", bar_x1, bar_y1, bar_x2, bar_y1 + GATE_BAR)
        self.gate_y = contact_strip(sheet, bar_x1 + 0.02, bar_y1, bar_x2 - 0.02, bar_y1 + GATE_BAR, False)
        sheet.box("npc", bar_x1 - 0.02, bar_y1 - 0.02, bar_x2 + 0.02, bar_y1 + GATE_BAR + 0.02)
        self.gate_x = (bar_x1, bar_x2)

        # Body tap on the far side from the gate
        outline = [self.x1, min(self.y1, bar_y1), self.x2, max(self.y2, bar_y1 + GATE_BAR)]
        self.tap_y = None
        if tap:
            if gate == "top":
                ty1 = self.y1 - TAP_GAP - SD
            else:
                ty1 = self.y2 + TAP_GAP
            sheet.box("tap", self.x1, ty1, self.x2, ty1 + SD)
            sheet.box("nsdm" if pmos else "psdm", self.x1 - IMPLANT, ty1 - IMPLANT, self.x2 + IMPLANT,
                      ty1 + SD + IMPLANT)
            self.tap_y = contact_strip(sheet, self.x1 + 0.06, ty1, self.x2 - 0.06, ty1 + SD, False)
            outline = [outline[0], min(outline[1], ty1), outline[2], max(outline[3], ty1 + SD)]

        # Wells and high-voltage marks
        if pmos and well:
            wx1, wx2 = self.x1 - NWELL_DIFF, self.x2 + NWELL_DIFF
            wy1, wy2 = min(outline[1] - 0.33, self.y1 - NWELL_DIFF), max(outline[3] + 0.33, self.y2 + NWELL_DIFF)
            sheet.box("nwell", wx1, wy1, wx2, wy2)
            sheet.box("hvi", wx1, wy1, wx2, wy2)
            self.outline = [wx1, wy1, wx2, wy2]
        elif not pmos:
            sheet.box("hvntm", self.x1 - HV_MARGIN, self.y1 - HV_MARGIN, self.x2 + HV_MARGIN,
                      self.y2 + HV_MARGIN)
            self.outline = [outline[0] - HV_MARGIN, outline[1] - HV_MARGIN, outline[2] + HV_MARGIN,
                            outline[3] + HV_MARGIN]
            if well:
                sheet.box("hvi", *self.outline)
        else:
            self.outline = outline

    def source_drain(self, index):
        return self.strips[index]

    # Run met1 from every other strip to the tap's met1 row
    def strips_to_tap(self, first):
        for xc in self.strips[first::2]:
            middle = (self.y1 + self.y2) / 2
            self.sheet.box("met1", xc - M1_STRIP / 2, self.tap_y, xc + M1_STRIP / 2, middle)

    # Tie every other strip to horizontal met2 straps
    def strips_to_straps(self, first, straps, x1=None, x2=None):
        x1 = self.strips[first] - 0.2 if x1 is None else x1
        x2 = self.strips[-1 - (len(self.strips) - 1 - first) % 2] + 0.2 if x2 is None else x2
        for y1, y2 in straps:
            self.sheet.box("met2", x1, y1, x2, y2)
            for xc in self.strips[first::2]:
                cut_array(self.sheet, "via", xc - M1_STRIP / 2, y1, xc + M1_STRIP / 2, y2, margin=0.055)


def straps_over(y1, y2, count, height):
    step = (y2 - y1) / count
    return [(snap(y1 + step * (i + 0.5) - height / 2), snap(y1 + step * (i + 0.5) + height / 2)) for i in range(count)]


# H-bridge
def draw_hbridge(layout, cell):
    sheet = Sheet(layout, cell)

    # Tuning capacitor, centred, top plate COILP
    half = 22.36 / 2
    sheet.box("capm", -half, 2.0, half, 2.0 + 22.36)
    sheet.box("met3", -half - 0.2, 1.8, half + 0.2, 2.2 + 22.36)
    sheet.box("met4", -half + 0.195, 2.195, half - 0.195, 2.0 + 22.36 - 0.195)
    cut_array(sheet, "via3", -half + 0.3, 2.3, half - 0.3, 2.0 + 22.36 - 0.3, margin=0.0)
    cap_y = (3.0, 23.4)

    # Both halves, the right one mirrored
    halves = [(sheet, "COILP", "GPA", "GNB"), (sheet.flipped(), "COILN", "GPB", "GNA")]
    for side, coil, gate_p, gate_n in halves:
        inner = -16.0
        nmos = Mos(side, inner - (34 * 0.79 + SD), 1.0, 10, 34, 0.5, False, gate="top")
        pmos = Mos(side, inner - (10 * 0.79 + SD), 14.5, 10, 10, 0.5, True, gate="bottom")

        # Sources to the body taps
        nmos.strips_to_tap(0)
        pmos.strips_to_tap(0)

        # Drains to the coil bar
        bar = (-15.0, -13.0)
        nmos.strips_to_straps(1, straps_over(1.0, 11.0, 5, 0.5), x2=bar[1])
        pmos.strips_to_straps(1, straps_over(14.5, 24.5, 5, 0.5), x2=bar[1])
        side.box("met2", bar[0], 1.5, bar[1], 24.0)
        side.box("met3", bar[0], cap_y[0], bar[1], cap_y[1])
        cut_array(side, "via2", bar[0], cap_y[0], bar[1], cap_y[1])

        # Gate rows
        side.box("met1", nmos.gate_x[0], nmos.gate_y - 0.2, nmos.gate_x[1], nmos.gate_y + 0.2)
        side.box("met1", pmos.gate_x[0], pmos.gate_y - 0.2, pmos.gate_x[1], pmos.gate_y + 0.2)
        side.label("met1", gate_n, nmos.gate_x[0] + 1.0, nmos.gate_y)
        side.label("met1", gate_p, pmos.gate_x[0] + 1.0, pmos.gate_y)

        # Rails across the middle
        side.box("met1", nmos.x1, nmos.tap_y - 0.2, 0.0, nmos.tap_y + 0.2)
        side.box("met1", pmos.x1, pmos.tap_y - 0.2, 0.0, pmos.tap_y + 0.2)
        side.label("met2", coil, (bar[0] + bar[1]) / 2, 12.5)

    # Coil bars onto the plates
    sheet.box("met4", -15.0, cap_y[0], -half + 0.195, cap_y[1])
    cut_array(sheet, "via3", -15.0, cap_y[0], -13.0, cap_y[1])
    sheet.box("met3", half, cap_y[0], 15.0, cap_y[1])

    sheet.label("met1", "VSS", 0.0, nmos.tap_y)
    sheet.label("met1", "VDEC", 0.0, pmos.tap_y)


# Start-up precharge and connect switches
def draw_start_switches(layout, cell):
    sheet = Sheet(layout, cell)
    halves = [
        (sheet, True, 16, 4, "COILP", "charge_high", "gate_con_p", "gate_pre_p", "VDEC"),
        (sheet.flipped(), False, 8, 2, "COILN", "charge_low", "gate_con_n", "gate_pre_n", "VSS"),
    ]
    for side, pmos, fingers, pre_width, coil, charge, gate_con, gate_pre, rail in halves:
        length = fingers * 0.79 + SD
        con = Mos(side, -4.0 - length, 0.0, 10, fingers, 0.5, pmos, gate="top")

        # Coil on the inner stripes, start capacitor on the outer ones
        bands = straps_over(0.0, 10.0, 6, 0.5)
        coil_bar = (-3.5, -2.5)
        charge_bar = (con.x1 - 1.5, con.x1 - 0.7)
        con.strips_to_straps(1, bands[0::2], x2=coil_bar[1])
        con.strips_to_straps(0, bands[1::2], x1=charge_bar[0])
        side.box("met2", coil_bar[0], bands[0][0], coil_bar[1], bands[-1][1])
        side.box("met2", charge_bar[0], bands[0][0], charge_bar[1], bands[-1][1])
        side.label("met2", coil, sum(coil_bar) / 2, 5.0)
        side.label("met2", charge, sum(charge_bar) / 2, 5.0)

        # Precharge switch beside the start capacitor's bar
        pre = Mos(side, charge_bar[0] - 3.0 - (0.79 + SD), 0.0, pre_width, 1, 0.5, pmos, gate="top")
        pre.strips_to_tap(0)
        pre.strips_to_straps(1, [(pre_width / 2 - 0.25, pre_width / 2 + 0.25)], x2=charge_bar[1])
        side.box("met2", charge_bar[0], pre_width / 2 - 0.25, charge_bar[1], bands[-1][1])

        # Gate rows and the body rail
        for device, name in ((con, gate_con), (pre, gate_pre)):
            side.box("met1", device.gate_x[0], device.gate_y - 0.2, device.gate_x[1], device.gate_y + 0.2)
            side.label("met1", name, sum(device.gate_x) / 2, device.gate_y)
        side.box("met1", pre.x1, con.tap_y - 0.2, con.x2, con.tap_y + 0.2)
        side.label("met1", rail, con.x2 - 1.0, con.tap_y)


CELLS = {
    "tavio_hbridge": draw_hbridge,
    "tavio_start_switches": draw_start_switches,
}


def build(folder, name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    CELLS[name](layout, cell)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    box = cell.dbbox()
    print(f"tavio_layout: wrote {path}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    folder = sys.argv[1]
    for name in sys.argv[2:] or sorted(CELLS):
        build(folder, name)
