# Tavio leaf cell layouts

import itertools
import math
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "rbody": (66, 13), "rpm": (86, 20),
}
LABELS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# Device dimensions that passed the kit's DRC here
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
            # A lone contact's met1 is lengthened to the minimum area
            m1_low = min(ms[0] - half - 0.06, (ms[0] + ms[-1]) / 2 - 0.18)
            m1_high = max(ms[-1] + half + 0.06, (ms[0] + ms[-1]) / 2 + 0.18)
            sheet.box("met1", xc - M1_STRIP / 2, m1_low, xc + M1_STRIP / 2, m1_high)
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
    mim(sheet, -half, 2.0, 22.36, 22.36)
    sheet.box("met3", -half - 0.2, 1.8, half + 0.2, 2.2 + 22.36)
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
DUMMY_FINGERS = 11


def draw_start_switches(layout, cell):
    sheet = Sheet(layout, cell)
    halves = [
        (sheet, True, 64, 2, "COILP", "charge_high", "gate_con_p", "gate_pre_p", "VDEC"),
        (sheet.flipped(), False, 32, 1, "COILN", "charge_low", "gate_con_n", "gate_pre_n", "VSS"),
    ]
    for side, pmos, fingers, pre_fingers, coil, charge, gate_con, gate_pre, rail in halves:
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

        # Precharge switch beside the start capacitor's bar, 4 um fingers
        pre_length = pre_fingers * 0.79 + SD
        pre = Mos(side, charge_bar[0] - 3.0 - pre_length, 0.0, 4, pre_fingers, 0.5, pmos, gate="top")
        pre.strips_to_tap(0)
        pre.strips_to_straps(1, [(1.75, 2.25)], x2=charge_bar[1])
        side.box("met2", charge_bar[0], 1.75, charge_bar[1], bands[-1][1])

        # Gate rows and the body rail
        for device, name in ((con, gate_con), (pre, gate_pre)):
            side.box("met1", device.gate_x[0], device.gate_y - 0.2, device.gate_x[1], device.gate_y + 0.2)
            side.label("met1", name, sum(device.gate_x) / 2, device.gate_y)
        side.box("met1", pre.x1, con.tap_y - 0.2, con.x2, con.tap_y + 0.2)
        side.label("met1", rail, con.x2 - 1.0, con.tap_y)

        # Dummy on COILN to balance the PMOS switch's load on COILP
        # Source and drain both sit on COILN, so it adds load but no leakage, and its gate is on VSS.
        if not pmos:
            dummy = Mos(side, -4.0 - (DUMMY_FINGERS * 0.79 + SD), 13.5, 10, DUMMY_FINGERS, 0.5, False, gate="bottom")
            dummy_bands = straps_over(13.5, 23.5, 3, 0.5)
            dummy.strips_to_straps(0, dummy_bands, x2=coil_bar[1])
            dummy.strips_to_straps(1, dummy_bands, x2=coil_bar[1])
            side.box("met2", coil_bar[0], bands[0][0], coil_bar[1], dummy_bands[-1][1])
            tie = dummy.x2 + 0.6
            side.box("met1", dummy.gate_x[0], dummy.gate_y - 0.2, tie + 0.2, dummy.gate_y + 0.2)
            side.box("met1", tie - 0.2, con.tap_y - 0.2, tie + 0.2, dummy.tap_y + 0.2)
            side.box("met1", con.x2, con.tap_y - 0.2, tie + 0.2, con.tap_y + 0.2)
            side.box("met1", dummy.x1, dummy.tap_y - 0.2, tie + 0.2, dummy.tap_y + 0.2)


# Channel routing: met2 stubs up or down to met3 tracks
STUB = 0.2
TRACK = 0.4
TRACK_PITCH = 0.8


def via1_pad(sheet, x, y):
    sheet.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    sheet.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def stub(sheet, x, y, track_y):
    via1_pad(sheet, x, y)
    low, high = min(y, track_y), max(y, track_y)
    sheet.box("met2", x - STUB / 2, low, x + STUB / 2, high)
    sheet.box("via2", x - 0.1, track_y - 0.1, x + 0.1, track_y + 0.1)
    sheet.box("met2", x - 0.14, track_y - 0.185, x + 0.14, track_y + 0.185)


class Channel:
    """Horizontal met3 tracks; nets that share a row must not overlap along it."""

    def __init__(self, sheet, bottom, rows, pitch=TRACK_PITCH):
        self.sheet = sheet
        self.rows = rows
        self.y = {net: snap(bottom + pitch * (i + 0.5)) for i, row in enumerate(rows) for net in row}
        self.span = {}
        self.top = bottom + pitch * len(rows)

    def connect(self, net, x, y):
        stub(self.sheet, x, y, self.y[net])
        self.reach(net, x)

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self):
        for row in self.rows:
            spans = sorted(self.span[net] for net in row if net in self.span)
            for (_, high), (low, _) in zip(spans, spans[1:]):
                if low - high < 1.0:
                    raise ValueError(f"tracks of {row} overlap")
        for net, (low, high) in self.span.items():
            y = self.y[net]
            self.sheet.box("met3", low - 0.3, y - TRACK / 2, high + 0.3, y + TRACK / 2)


# Connect a transistor's drain strips and gate to the channel
def to_channel(channel, device, drain, gate, drains=None):
    toward_top = device.tap_y is None or device.tap_y < device.y1
    strip_y = device.y2 - 0.03 if toward_top else device.y1 + 0.03
    reach = 0.16 if toward_top else -0.16
    middle = (device.y1 + device.y2) / 2
    for index in drains or range(1, len(device.strips), 2):
        xc = device.strips[index]
        device.sheet.box("met1", xc - M1_STRIP / 2, min(middle, strip_y + reach), xc + M1_STRIP / 2,
                         max(middle, strip_y + reach))
        channel.connect(drain, xc, strip_y)
    left = device.strips[0]
    device.sheet.box("met1", left - 0.13, device.gate_y - 0.2, device.gate_x[1], device.gate_y + 0.2)
    channel.connect(gate, left, device.gate_y)


# Input pair with dummies: fingers of 2 um in pairs, ABABABA
def draw_pair(sheet, x, y):
    width, l = 2.0, 0.5
    pitch = l + SD
    pattern = "DAABBAABBAABBAAD"
    x2 = snap(x + len(pattern) * pitch + SD)
    y2 = y + width
    sheet.box("diff", x, y, x2, y2)
    sheet.box("nsdm", x - IMPLANT, y - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    sheet.box("hvntm", x - HV_MARGIN, y - HV_MARGIN, x2 + HV_MARGIN, y2 + HV_MARGIN)
    strips = [contact_strip(sheet, snap(x + i * pitch), y, snap(x + i * pitch) + SD, y2, True)
              for i in range(len(pattern) + 1)]
    gates = [snap(x + SD + i * pitch) for i in range(len(pattern))]

    # Fingers: A up to the top bar, B down to the bottom bar, dummies to their own heads
    top_bar = y2 + 0.5
    bottom_bar = y - 0.5 - GATE_BAR
    for gx, kind in zip(gates, pattern):
        low = bottom_bar if kind in "BD" else y - ENDCAP
        high = top_bar + GATE_BAR if kind == "A" else y2 + ENDCAP
        sheet.box("poly", gx, low, gx + l, high)
    a_span = (gates[1], gates[-2] + l)
    b_span = (gates[pattern.index("B")], gates[pattern.rindex("B")] + l)
    sheet.box("poly", a_span[0], top_bar, a_span[1], top_bar + GATE_BAR)
    sheet.box("poly", b_span[0], bottom_bar, b_span[1], bottom_bar + GATE_BAR)
    sheet.box("npc", a_span[0] - 0.02, top_bar - 0.02, a_span[1] + 0.02, top_bar + GATE_BAR + 0.02)
    sheet.box("npc", b_span[0] - 0.02, bottom_bar - 0.02, b_span[1] + 0.02, bottom_bar + GATE_BAR + 0.02)
    top_y = contact_strip(sheet, a_span[0] + 0.02, top_bar, a_span[1] - 0.02, top_bar + GATE_BAR, False)
    bottom_y = contact_strip(sheet, b_span[0] + 0.02, bottom_bar, b_span[1] - 0.02, bottom_bar + GATE_BAR,
                             False)
    sheet.box("met1", a_span[0], top_y - 0.2, a_span[1], top_y + 0.2)
    sheet.box("met1", b_span[0], bottom_y - 0.2, b_span[1], bottom_y + 0.2)

    # Body tap below
    tap_y1 = bottom_bar - 0.45 - SD
    sheet.box("tap", x, tap_y1, x2, tap_y1 + SD)
    sheet.box("psdm", x - IMPLANT, tap_y1 - IMPLANT, x2 + IMPLANT, tap_y1 + SD + IMPLANT)
    tap_y = contact_strip(sheet, x + 0.06, tap_y1, x2 - 0.06, tap_y1 + SD, False)

    # Dummy gates tied to the outer stripes, so that each dummy is shorted on common
    for gx, xc in ((gates[0], strips[0]), (gates[-1], strips[-1])):
        sheet.box("npc", gx - 0.02, bottom_bar - 0.02, gx + l + 0.02, bottom_bar + GATE_BAR + 0.02)
        contact_strip(sheet, gx + 0.02, bottom_bar, gx + l - 0.02, bottom_bar + GATE_BAR, False)
        head = gx + l / 2
        sheet.box("met1", min(xc, head) - 0.13, bottom_y - 0.2, max(xc, head) + 0.13, bottom_y + 0.2)
        sheet.box("met1", xc - M1_STRIP / 2, bottom_y - 0.2, xc + M1_STRIP / 2, y + 0.5)
    outline = (x - HV_MARGIN, tap_y1 - HV_MARGIN, x2 + HV_MARGIN, top_bar + GATE_BAR + HV_MARGIN)
    return {"strips": strips, "gates": gates, "pattern": pattern, "top_y": top_y, "bottom_y": bottom_y,
            "tap_y": tap_y, "y1": y, "y2": y2, "outline": outline, "x2": x2}


# Kit cells from the standard cell library's own layout
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/gds",
                       "sky130_fd_sc_hd.gds")


class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.source = db.Layout()
        self.source.read(KIT_GDS)
        self.cells = {}

    def place(self, sheet, name, x, y):
        full = "sky130_fd_sc_hd__" + name
        if full not in self.cells:
            cell = self.layout.create_cell(full)
            cell.copy_tree(self.source.cell(full))
            self.cells[full] = cell
        cell = self.cells[full]
        sheet.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        return cell.dbbox().width() - 0.38

    # Find a spot for an mcon on the pin's li, clear of the rails
    def pin(self, name, pin, taken=()):
        source = self.source.cell("sky130_fd_sc_hd__" + name)
        li = db.Region(source.begin_shapes_rec(self.source.layer(67, 20))).merged()
        marks = [s.dtext.position() for s in source.shapes(self.source.layer(67, 5)).each()
                 if s.is_text() and s.text_string == pin]
        best = None
        for mark in marks:
            for dx in range(-12, 13):
                for dy in range(-30, 31):
                    cx, cy = snap(mark.x + dx * 0.01), snap(mark.y + dy * 0.05)
                    if not 0.62 <= cy <= 2.1:
                        continue
                    if any(abs(cx - tx) < 0.42 for tx, _ in taken):
                        continue
                    probe = db.Region(db.DBox(cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085).to_itype(0.001))
                    if (probe - li).is_empty():
                        score = abs(dx) * 0.01 + abs(dy) * 0.05 * 0.2
                        if best is None or score < best[0]:
                            best = (score, cx, cy)
        return best[1], best[2]


def kit_pin(sheet, x, y):
    sheet.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    sheet.box("met1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)


# Draw a group of NMOS on a VSS rail of their own, tied to the VSS track
def nmos_group(sheet, channel, x, specs):
    row_y = TAP_GAP + SD / 2
    outlines = []
    for name, w, nf, l, drain, gate in specs:
        device = Mos(sheet, x, row_y, w / nf, nf, l, False, gate="top", well=False)
        device.strips_to_tap(0)
        to_channel(channel, device, drain, gate)
        outlines.append(device.outline)
        x = device.x2 + 1.2
    return x - 1.2, outlines


def cover_nmos(sheet, channel, x1, x2, outlines):
    sheet.box("hvi", x1 - HV_MARGIN - 0.2, -0.6, x2 + HV_MARGIN + 0.2, max(o[3] for o in outlines) + 0.2)
    sheet.box("met1", x1 - 1.0, -0.2, x2 + 0.2, 0.2)
    channel.connect("VSS", x1 - 0.8, 0.0)


# Start comparator
def draw_comp(layout, cell):
    sheet = Sheet(layout, cell)
    kit = Kit(layout)
    row_y = TAP_GAP + SD / 2

    # Channel above the row
    # Nets far apart along the channel share a row, so that the moving nets get the lowest rows and
    # short stubs. A stage's input and output never take adjacent rows, because the Miller
    # capacitance of their parallel tracks slowed the comparator.
    rows = [["sense", "level", "OUT"], ["mirror", "en_delayed"], ["common", "high"], ["INN", "en_delayed1"],
            ["VSS"], ["VDEC"], ["EN"], ["INP"], ["en_b"], ["en_hv"], ["en_hv_b"], ["VDDI"]]
    tallest = row_y + 4 + 0.4 + GATE_BAR + 0.2
    channel = Channel(sheet, tallest + 0.8, rows, pitch=1.0)

    # The kit row's own nets run just above it, below the channel
    local = Channel(sheet, 3.1, [["crossed"], ["out_b"]], pitch=1.0)

    # Shifter, tail and input pair
    x, outlines = nmos_group(sheet, channel, 0.0, [
        ("xdefault", 0.42, 1, 8, "en_hv", "VDEC"),
        ("xpull_n", 2, 1, 0.5, "en_hv_b", "EN"),
        ("xpull_p", 2, 1, 0.5, "en_hv", "en_b"),
        ("xtail", 6, 2, 1, "common", "EN"),
    ])
    pair = draw_pair(sheet, x + 1.2, 1.425)
    outlines.append(pair["outline"])
    cover_nmos(sheet, channel, 0.0, pair["x2"], outlines)
    sheet.label("met1", "VSS", 1.0, 0.0)

    # Pair drains, sources and gates
    names = {"A": "mirror", "B": "sense"}
    for i, xc in enumerate(pair["strips"]):
        left = pair["pattern"][i - 1] if i > 0 else "D"
        right = pair["pattern"][i] if i < len(pair["pattern"]) else "D"
        net = names[left] if left == right and left in names else "common"
        sheet.box("met1", xc - M1_STRIP / 2, pair["y1"] + 1.0, xc + M1_STRIP / 2, pair["y2"] + 0.13)
        channel.connect(net, xc, pair["y2"] - 0.03)
    channel.connect("INP", pair["gates"][5] + 0.25, pair["top_y"])
    channel.connect("INN", pair["gates"][8] + 0.25, pair["bottom_y"])

    # Loads, reset and gain PMOS on VDEC
    pmos_x = pair["x2"] + 4.0
    x = pmos_x
    tops = []
    for name, w, nf, drain, gate in [
        ("xlatch_n", 0.5, 1, "en_hv_b", "en_hv"),
        ("xlatch_p", 0.5, 1, "en_hv", "en_hv_b"),
        ("xreset_mirror", 1, 1, "mirror", "en_hv"),
        ("xload_p", 4, 1, "mirror", "mirror"),
        ("xload_n", 4, 1, "sense", "mirror"),
        ("xreset_sense", 1, 1, "sense", "en_hv"),
        ("xgain_p", 6, 2, "high", "sense"),
    ]:
        device = Mos(sheet, x, row_y, w / nf, nf, 0.5, True, gate="top", well=False)
        device.strips_to_tap(0)
        to_channel(channel, device, drain, gate)
        tops.append(device.gate_y)
        x = device.x2 + 1.2
    pmos_end = x - 1.2
    well = (pmos_x - 1.2, -0.6, pmos_end + 0.6, max(tops) + 0.6)
    sheet.box("nwell", *well)
    sheet.box("hvi", *well)
    sheet.box("met1", pmos_x - 0.8, -0.2, pmos_end + 0.2, 0.2)
    sheet.label("met1", "VDEC", pmos_x + 1.0, 0.0)
    channel.connect("VDEC", pmos_x - 0.67, 0.0)

    # Gain sink, park and the output shifter's NMOS
    group_x = pmos_end + 4.0
    group_end, outlines = nmos_group(sheet, channel, group_x, [
        ("xgain_n", 3, 1, 0.5, "high", "EN"),
        ("xpark", 1, 1, 0.5, "high", "en_b"),
        ("xdown_n", 1, 1, 0.5, "level", "high"),
    ])
    cover_nmos(sheet, channel, group_x, group_end, outlines)

    # Output shifter PMOS on VDDI, in a well of its own
    down = Mos(sheet, group_end + 4.5, row_y, 3, 1, 0.5, True, gate="top")
    down.strips_to_tap(0)
    to_channel(channel, down, "level", "high")
    tap_x = down.x2 + 0.6
    sheet.box("met1", down.x1, down.tap_y - 0.2, tap_x + 0.13, down.tap_y + 0.2)
    channel.connect("VDDI", tap_x, down.tap_y)

    # Kit row on VDDI
    kit_x = down.x2 + 4.0
    x = kit_x
    for name, nets in [
        ("tapvpwrvgnd_1", {}),
        ("inv_1", {"A": "level", "Y": "crossed"}),
        ("nand3_1", {"A": "crossed", "B": "EN", "C": "en_delayed", "Y": "out_b"}),
        ("inv_2", {"A": "out_b", "Y": "OUT"}),
        ("buf_1", {"A": "en_delayed1", "X": "en_delayed"}),
        ("dlygate4sd3_1", {"A": "EN", "X": "en_delayed1"}),
        ("inv_1", {"A": "EN", "Y": "en_b"}),
        ("tapvpwrvgnd_1", {}),
    ]:
        width = kit.place(sheet, name, x, 0.0)
        taken = []
        for pin, net in nets.items():
            px, py = kit.pin(name, pin, taken)
            taken.append((px, py))
            kit_pin(sheet, x + px, py)
            (local if net in local.y else channel).connect(net, x + px, py)
        x += width
    sheet.box("met1", kit_x + 0.1, 2.52, kit_x + 0.36, 2.92)
    channel.connect("VDDI", kit_x + 0.23, 2.72)
    sheet.box("met1", x - 0.36, -0.2, x - 0.1, 0.2)
    channel.connect("VSS", x - 0.23, 0.0)

    channel.draw()
    local.draw()
    for net in ("INP", "INN", "EN", "OUT", "VDDI"):
        low, high = channel.span[net]
        sheet.label("met3", net, (low + high) / 2, channel.y[net])
    low, high = channel.span["high"]
    sheet.label("met3", "HIGH", (low + high) / 2, channel.y["high"])


# Pulse generator: thin devices under met3 channels
COLUMN_GAP = 0.7
NMOS_BASE = TAP_GAP + SD / 2


class Bus(Channel):
    """A channel that also takes met4 drops, and refuses stubs of two nets that would touch."""

    def __init__(self, sheet, bottom, rows, pitch=TRACK_PITCH):
        super().__init__(sheet, bottom, rows, pitch)
        self.stubs = []

    def connect(self, net, x, y):
        super().connect(net, x, y)
        low, high = min(y, self.y[net]), max(y, self.y[net])
        self.stubs.append(("met2", net, x, low, high))

        # Fill a short stub to the pads' width, or the notch between them breaks the met2 spacing
        if high - low < 0.7:
            self.sheet.box("met2", x - 0.14, low, x + 0.14, high)

    # Drop from met4 onto the net's track
    def drop(self, net, x, y):
        track = self.y[net]
        self.sheet.box("via3", x - 0.1, track - 0.1, x + 0.1, track + 0.1)
        self.sheet.box("met4", x - 0.2, min(y, track) - 0.2, x + 0.2, max(y, track) + 0.2)
        self.reach(net, x)
        self.stubs.append(("met4", net, x, min(y, track), max(y, track)))

    def draw(self):
        for first, second in itertools.combinations(self.stubs, 2):
            if first[0] != second[0] or first[1] == second[1]:
                continue
            near = 0.42 if first[0] == "met2" else 0.72
            if abs(first[2] - second[2]) < near and first[3] < second[4] + 0.55 and second[3] < first[4] + 0.55:
                raise ValueError(f"stubs of {first[1]} and {second[1]} meet at x {first[2]:.2f}")
        super().draw()


# Vias from met1 up to met4 at one point
def riser(sheet, x, y):
    sheet.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    sheet.box("met1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
    sheet.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    sheet.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sheet.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    sheet.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sheet.box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# Draw a horizontal res_high_po, w 0.35, and return the centres of its heads
def resistor(sheet, x, y, length):
    half = 0.175
    sheet.box("poly", x - 2.08, y - half, x + length + 2.08, y + half)
    sheet.box("rbody", x, y - half, x + length, y + half)
    sheet.box("rpm", x - 2.28, y - 0.635, x + length + 2.28, y + 0.635)
    sheet.box("psdm", x - 2.39, y - 0.745, x + length + 2.39, y + 0.745)
    sheet.box("npc", x - 2.175, y - 0.27, x + length + 2.175, y + 0.27)
    heads = []
    for start in (x - 2.0, x + length):
        sheet.box("licon", start, y - 0.095, start + 2.0, y + 0.095)
        sheet.box("li", start - 0.08, y - half, start + 2.08, y + half)
        for mx in centres(start, start + 2.0, MCON, 0.36, 0.0):
            sheet.box("mcon", mx - MCON / 2, y - MCON / 2, mx + MCON / 2, y + MCON / 2)
        sheet.box("met1", start - 0.06, y - 0.2, start + 2.06, y + 0.2)
        heads.append(snap(start + 1.0))
    return heads


# Draw a MIM capacitor's plates; the top plate is left to the caller's met4
def mim(sheet, x, y, w, l):
    sheet.box("capm", x, y, x + w, y + l)
    sheet.box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    cut_array(sheet, "via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, margin=0.0)


# Gates as columns of (NMOS, PMOS); a device is (w, nf, l, strip nets, gate net)
def inv(a, y, wn=0.5, wp=1, l=0.15):
    if max(wn, wp) > 4:
        return [((wn, 2, l, ["VSS", y, "VSS"], a), (wp, 2, l, ["VDDI", y, "VDDI"], a))]
    return [((wn, 1, l, ["VSS", y], a), (wp, 1, l, ["VDDI", y], a))]


def nand2(name, a, b, y, wn=1, wp=1):
    middle = "~" + name + ".n1"
    return [((wn, 1, 0.15, [y, middle], a), (wp, 1, 0.15, ["VDDI", y], a)),
            ((wn, 1, 0.15, [middle, "VSS"], b), (wp, 1, 0.15, [y, "VDDI"], b))]


# A is the input next to the output
def nor2(name, a, b, y, wn=0.5, wp=2):
    if wp > 4:
        middle = name + ".p1"
        return [((wn, 1, 0.15, [y, "VSS"], b), (wp, 2, 0.15, ["VDDI", middle, "VDDI"], b)),
                ((wn, 1, 0.15, ["VSS", y], a), (wp, 2, 0.15, [middle, y, middle], a))]
    middle = "~" + name + ".p1"
    return [((wn, 1, 0.15, ["VSS", y], b), (wp, 1, 0.15, ["VDDI", middle], b)),
            ((wn, 1, 0.15, [y, "VSS"], a), (wp, 1, 0.15, [middle, y], a))]


def nor3(name, a, b, c, y):
    first, second = "~" + name + ".p1", "~" + name + ".p2"
    return [((0.5, 1, 0.15, ["VSS", y], a), (2, 1, 0.15, ["VDDI", first], a)),
            ((0.5, 1, 0.15, [y, "VSS"], b), (2, 1, 0.15, [first, second], b)),
            ((0.5, 1, 0.15, ["VSS", y], c), (2, 1, 0.15, [second, y], c))]


class Stack:
    """NMOS under a row of gate contacts, PMOS right above them, and the channel over both.

    The NMOS hang from a common top edge and the PMOS stand on a common bottom edge, so that the wiring
    between them stays short. The tap rows are at the far sides. A column holds an NMOS, a PMOS or both
    on one gate net, whose fingers then run through from one diffusion to the other. A net that goes
    from the output of one column to the gate of the next only is wired there in met1, and every other
    net goes up to a channel.
    """

    def __init__(self, sheet, x):
        self.sheet = sheet
        self.n_top = NMOS_BASE + 3.0
        self.n_bar = self.n_top + 0.2
        self.p_bottom = self.n_bar + GATE_BAR + 0.2
        self.p_tap = self.p_bottom + 3.0 + TAP_GAP + SD / 2
        self.start = x
        self.x = x
        self.columns = []
        self.supplies = None

    # From here on FOOT leaves every NMOS downwards and HEAD every PMOS upwards, each on a met1 line
    # along the row, so that the two can share a column and no stub is needed for them.
    def start_supplies(self, gap):
        self.x += gap
        self.supplies = {"FOOT": (False, 0.55, self.x), "HEAD": (True, self.p_bottom + 2.85, self.x)}

    def supply(self, net, pmos, xc):
        return (self.supplies and net in self.supplies and self.supplies[net][0] == pmos
                and xc >= self.supplies[net][2])

    def column(self, nmos=None, pmos=None):
        if nmos and pmos and nmos[4] != pmos[4]:
            raise ValueError("a column takes one gate net")
        right = self.x
        for spec in (nmos, pmos):
            if spec:
                w, nf, l = spec[:3]
                right = max(right, snap(self.x + nf * l + (nf + 1) * SD))
        self.columns.append(dict(x=self.x, nmos=nmos, pmos=pmos))
        start, self.x = self.x, right + COLUMN_GAP
        return start

    def gates(self, columns):
        for nmos, pmos in columns:
            self.column(nmos, pmos)

    # Poly, strips and implants of one device
    def device(self, x, spec, pmos, low, high):
        w, nf, l, nets, gate = spec
        height = snap(w / nf)
        y1 = self.p_bottom if pmos else snap(self.n_top - height)
        y2 = snap(y1 + height)
        x2 = snap(x + nf * l + (nf + 1) * SD)
        sheet = self.sheet
        sheet.box("diff", x, y1, x2, y2)
        sheet.box("psdm" if pmos else "nsdm", x - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
        fingers = []
        for i in range(nf):
            gx = snap(x + SD + i * (l + SD))
            sheet.box("poly", gx, min(low, y1 - ENDCAP), gx + l, max(high, y2 + ENDCAP))
            fingers.append((gx, gx + l))
        strips = []
        for i in range(nf + 1):
            sx = snap(x + i * (l + SD))
            strips.append(contact_strip(sheet, sx, y1, sx + SD, y2, True))
        return dict(strips=strips, fingers=fingers, nets=nets, gate=gate, y1=y1, y2=y2, pmos=pmos)

    # Poly bar with one contact at its left end, met1 pad included
    def gate_contact(self, fingers, y):
        cx = snap(fingers[0][0] - 0.29 - 0.35)
        cy = snap(y + GATE_BAR / 2)
        sheet = self.sheet
        sheet.box("poly", min(cx - 0.165, fingers[0][0]), y, max(cx + 0.165, fingers[-1][1]), y + GATE_BAR)
        sheet.box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        sheet.box("npc", cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
        sheet.box("li", cx - 0.165, cy - 0.165, cx + 0.165, cy + 0.165)
        sheet.box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        sheet.box("met1", cx - 0.13, cy - 0.2, cx + 0.13, cy + 0.2)
        return cx, cy

    def finish(self, bus, x2, local=None, own=()):
        sheet = self.sheet
        self.owned = {}
        drawn = []
        for column in self.columns:
            x, nmos, pmos = column["x"], column["nmos"], column["pmos"]
            entry = dict(x=x, strips=[], gates=[])
            devices = []
            if nmos:
                devices.append(self.device(x, nmos, False, self.n_top, self.n_bar + GATE_BAR))
            if pmos:
                devices.append(self.device(x, pmos, True, self.n_bar, self.p_bottom))
            fingers = sorted(f for device in devices for f in device["fingers"])
            entry["gates"].append((devices[0]["gate"], self.gate_contact(fingers, self.n_bar)))
            for device in devices:
                for xc, net in zip(device["strips"], device["nets"]):
                    entry["strips"].append((net, device["pmos"], xc, device))
            drawn.append(entry)

        # Terminals of every net
        uses = {}
        for index, entry in enumerate(drawn):
            for net, pmos, xc, device in entry["strips"]:
                uses.setdefault(net, []).append(("strip", index, pmos, xc))
            for net, point in entry["gates"]:
                uses.setdefault(net, []).append(("gate", index, None, point[0]))

        # Nets from one column's joined output to the next column's first gate stay local
        linked = set()
        for net, terminals in uses.items():
            if net in ("VSS", "VDDI") or net.startswith("~"):
                continue
            gates = [t for t in terminals if t[0] == "gate"]
            strips = [t for t in terminals if t[0] == "strip"]
            if len(gates) != 1 or not strips:
                continue
            index = gates[0][1]
            if any(t[1] != index - 1 for t in strips) or drawn[index]["gates"][0][0] != net:
                continue
            places = {round(t[3], 3) for t in strips}
            joined = all(sum(1 for t in strips if round(t[3], 3) == place) == 2 for place in places)
            signal = [xc for other, pmos, xc, device in drawn[index - 1]["strips"]
                      if other not in ("VSS", "VDDI") and not other.startswith("~")
                      and not self.supply(other, pmos, xc)]
            if joined and max(places) >= max(signal) - 1e-6:
                linked.add(net)

        # Strips of one net in an NMOS without rail strips are joined under its diffusion, and only the
        # last of them goes up, which keeps the stubs of the clamps' two nets apart.
        below = set()
        for entry in drawn:
            if len(entry["strips"]) < 3 or any(pmos for _, pmos, _, _ in entry["strips"]):
                continue
            nets = [net for net, _, _, _ in entry["strips"]]
            if "VSS" in nets or any(net.startswith("~") or self.supply(net, pmos, xc)
                                    for net, pmos, xc, _ in entry["strips"]):
                continue
            net = max(nets, key=nets.count)
            places = [(xc, device) for other, _, xc, device in entry["strips"] if other == net]
            y = places[0][1]["y1"] - 0.4
            for xc, device in places:
                sheet.box("met1", xc - M1_STRIP / 2, y - 0.13, xc + M1_STRIP / 2, device["y1"] + 0.1)
                below.add(round(xc, 3))
            below.discard(round(places[-1][0], 3))
            sheet.box("met1", places[0][0] - M1_STRIP / 2, y - 0.13, places[-1][0] + M1_STRIP / 2, y + 0.13)

        # Strips: rails, supplies, jumpers, joins, local links and stubs
        jumpers = {}
        supplied = {}
        for index, entry in enumerate(drawn):
            for net, pmos, xc, device in entry["strips"]:
                middle = (device["y1"] + device["y2"]) / 2
                if self.supply(net, pmos, xc):
                    line_y = self.supplies[net][1]
                    sheet.box("met1", xc - M1_STRIP / 2, min(line_y, middle), xc + M1_STRIP / 2,
                              max(line_y, middle))
                    supplied.setdefault(net, []).append(xc)
                    continue
                if net == ("VDDI" if pmos else "VSS"):
                    tap_y = self.p_tap if pmos else 0.0
                    sheet.box("met1", xc - M1_STRIP / 2, min(tap_y, middle), xc + M1_STRIP / 2,
                              max(tap_y, middle))
                    continue
                if net.startswith("~"):
                    jumpers.setdefault((net, pmos), []).append(xc)
                    continue
                partner = [d for n2, p2, x2c, d in entry["strips"]
                           if n2 == net and p2 != pmos and abs(x2c - xc) < 0.01]
                if partner and pmos:
                    continue
                if partner:
                    other = partner[0]
                    sheet.box("met1", xc - M1_STRIP / 2, middle, xc + M1_STRIP / 2,
                              (other["y1"] + other["y2"]) / 2)
                if net in linked:
                    gate_x, gate_y = drawn[index + 1]["gates"][0][1]
                    sheet.box("met1", xc - M1_STRIP / 2, gate_y - 0.13, gate_x + 0.13, gate_y + 0.13)
                    continue
                if round(xc, 3) in below:
                    continue
                if net in own:
                    self.owned.setdefault(net, []).append((xc, device))
                    continue
                strip_y = device["y1"] + 0.03 if pmos else device["y2"] - 0.03
                reach = -0.16 if pmos else 0.16
                sheet.box("met1", xc - M1_STRIP / 2, min(middle, strip_y + reach), xc + M1_STRIP / 2,
                          max(middle, strip_y + reach))
                (local if local and net in local.y else bus).connect(net, xc, strip_y)
            for net, (cx, cy) in entry["gates"]:
                if net not in linked:
                    (local if local and net in local.y else bus).connect(net, cx, cy)

        # Supply lines, each up to the channel at its left end
        for net, places in supplied.items():
            pmos, line_y, x1 = self.supplies[net]
            stub_x = x1 - (1.0 if pmos else 1.6)
            sheet.box("met1", stub_x - 0.2, line_y - 0.13, max(places) + 0.13, line_y + 0.13)
            bus.connect(net, stub_x, line_y)

        # Inner nodes of series stacks across the gap
        for (net, pmos), points in jumpers.items():
            if len(points) != 2:
                raise ValueError(f"{net} needs exactly two strips")
            left, right = sorted(points)
            yc = self.p_bottom + 0.21 if pmos else self.n_top - 0.21
            sheet.box("met1", left - 0.13, yc - 0.13, right + 0.13, yc + 0.13)

        # Tap rows and the well
        x1 = self.start - 2.1
        for tap_y, pmos in ((0.0, False), (self.p_tap, True)):
            sheet.box("tap", x1, tap_y - SD / 2, x2, tap_y + SD / 2)
            sheet.box("nsdm" if pmos else "psdm", x1 - IMPLANT, tap_y - SD / 2 - IMPLANT, x2 + IMPLANT,
                      tap_y + SD / 2 + IMPLANT)
            contact_strip(sheet, x1 + 0.06, tap_y - SD / 2, x2 - 0.06, tap_y + SD / 2, False)
            sheet.box("met1", x1, tap_y - 0.2, x2, tap_y + 0.2)
        sheet.box("nwell", x1 - 0.4, self.p_bottom - 0.28, x2 + 0.4, self.p_tap + SD / 2 + 0.4)


# Pulse generator
def draw_pulsegen(layout, cell):
    sheet = Sheet(layout, cell)
    stack = Stack(sheet, 0.5)

    # Supply switches and keepers, next to the gates that drive LOOP and LOOPB
    stack.column((0.42, 1, 8, ["VSS", "~KEEP"], "VDDI"))
    stack.column((0.42, 1, 8, ["~KEEP", "FOOT"], "VDDI"))
    stack.column(pmos=(0.42, 1, 5, ["VDDI", "HEAD"], "VSS"))
    stack.column((12, 4, 0.15, ["VSS", "FOOT", "VSS", "FOOT", "VSS"], "LOOP"))
    stack.column(pmos=(24, 8, 0.15, ["VDDI", "HEAD"] * 4 + ["VDDI"], "LOOPB"))

    # Enable and auto-zero window
    stack.gates(inv("LOOP", "LOOPB", 1, 2))
    stack.gates(inv("LOOP", "LD1", 0.42, 0.84))
    stack.gates(inv("LD1", "LD2", 0.42, 0.84, 0.5))
    stack.gates(inv("LD2", "LD3", 0.42, 0.84))
    stack.gates(inv("LD3", "LOOPD", 0.42, 0.84))
    stack.gates(nand2("xmask", "LOOP", "LOOPD", "MASK"))
    stack.gates(nand2("xzn", "LOOP", "LD3", "ZEROB"))
    stack.gates(inv("ZEROB", "ZERO", 0.5, 1))

    # Diagonal latch, hold chain and enables
    # The order follows the loop from PA and PB round to the output gates, so that only PA and PB,
    # which have the strongest drivers, run back across the block.
    stack.gates(nor3("xlatchq", "PB", "VSS", "LAST_B", "LAST_A"))
    stack.gates(nor3("xlatchqb", "PA", "LAST_A", "MASK", "LAST_B"))
    stack.gates(inv("LAST_A", "H1", 0.42, 0.84, 1))
    stack.gates(inv("H1", "H2", 0.42, 0.84, 1))
    stack.gates(inv("H2", "H3", 0.42, 0.84, 1))
    stack.gates(inv("H3", "HELD_A", 0.42, 0.84, 1))
    stack.gates(nor3("xena", "LAST_A", "HELD_A", "MASK", "ENABLE_A"))
    stack.gates(inv("ENABLE_A", "DISABLE_A", 0.42, 0.84))
    stack.gates(inv("HELD_A", "HELD_B", 0.42, 0.84))
    stack.gates(nor3("xenb", "LAST_B", "HELD_B", "MASK", "ENABLE_B"))

    # Output gates, each right after the gate ahead of its diagonal
    stack.gates(nor2("xgoa", "AMPD", "DISABLE_A", "GO_A"))
    stack.gates(nand2("xouta", "EDGE", "GO_A", "PAN", wn=3, wp=2))
    stack.gates(inv("PAN", "PA", wn=2, wp=5))
    stack.gates(nand2("xstopb", "AMPD", "ENABLE_B", "STOP_B"))
    stack.gates(nor2("xoutb", "EDGE", "STOP_B", "PB", wn=1.5, wp=6))

    # Pulse end
    stack.gates(inv("EDGE", "END1", 0.42, 0.84, 0.5))
    stack.gates(inv("END1", "END2", 0.42, 0.84, 0.5))
    stack.gates(inv("END2", "END3", 0.42, 0.84, 0.5))
    stack.gates(inv("END3", "AMPD", 0.42, 0.84))

    # Trim switches, in the order of their caps above
    for bit, w in ((3, 1.68), (0, 0.42), (1, 0.42), (2, 0.84)):
        stack.column((w, 1, 0.15, ["EDGE", f"TRIM{bit}"], f"DCODE{bit}"))

    # Preamplifier and its replicas
    stack.start_supplies(1.6)
    stack.column((1, 1, 0.15, ["FOOT", "AMPB"], "AMP"), (2.5, 1, 0.15, ["HEAD", "AMPB"], "AMP"))
    stack.column((2, 2, 0.15, ["FOOT", "EDGE", "FOOT"], "AMPB"), (5, 2, 0.15, ["HEAD", "EDGE", "HEAD"], "AMPB"))
    stack.column((3, 3, 0.15, ["AMP", "FOOT", "AMP", "FOOT"], "SENSE"),
                 (7.5, 3, 0.15, ["AMP", "HEAD", "AMP", "HEAD"], "SENSE"))

    # Clamps and auto-zero switches
    stack.column((4, 2, 0.15, ["AMP", "SENSE", "AMP"], "SENSE"))
    stack.column((4, 2, 0.15, ["SENSE", "AMP", "SENSE"], "AMP"))
    stack.column((0.84, 1, 0.15, ["SENSE", "AMP"], "ZERO"))
    stack.column(pmos=(0.84, 1, 0.15, ["SENSE", "AMP"], "ZEROB"))

    # Channel rows, low to high
    # The preamplifier's supplies sit away from the switching rows.
    rows = [["VSS", "PA", "xoutb.p1", "DCODE3", "DCODE0", "DCODE1", "DCODE2"], ["VDDI", "LOOP", "PB"],
            ["LOOPB", "LD3"], ["LOOPD", "ZERO"], ["MASK"], ["ZEROB"], ["FOOT"], ["HEAD"]]
    bus = Bus(sheet, stack.p_tap + 1.8, rows)

    # Nets of the hold loop and of the trigger path take met3 rows over the PMOS, so that their stubs
    # stay short. EDGE and AMP take the lowest rows, and no net runs next to the output of the stage
    # it drives, because the two move in opposite directions at once.
    local = Bus(sheet, stack.p_bottom + 0.1, [["LAST_A", "HELD_B", "EDGE"], ["HELD_A", "ENABLE_B", "AMP"],
                                               ["GO_A", "STOP_B"], ["ENABLE_A", "SENSE"], ["DISABLE_A", "AMPD"],
                                               ["LAST_B", "PAN"]])
    local.stubs = bus.stubs
    right = stack.x - COLUMN_GAP
    trims = [f"TRIM{bit}" for bit in range(4)]
    stack.finish(bus, right + 0.6, local, own=trims)

    # Rails onto their tracks at the left end
    bus.connect("VSS", -1.1, 0.0)
    bus.connect("VDDI", -0.5, stack.p_tap)

    # Trim capacitors in one row over the switches, each bit's caps together
    # Every switch rises straight from its drain to met4 under the row and runs to one cap of its own
    # bit, so no trim net reaches a channel. The bits are ordered so that these runs never cross.
    order = ["TRIM3"] * 8 + ["TRIM0"] + ["TRIM1"] * 2 + ["TRIM2"] * 4
    landing = {"TRIM3": 7, "TRIM0": 8, "TRIM1": 9, "TRIM2": 11}
    drains = {net: stack.owned[net][0][0] for net in trims}
    riser_y = 0.55
    cap_y1 = 2.15
    centre = [snap(drains["TRIM3"] + (i - 7) * 1.84) for i in range(len(order))]
    for x in centre:
        mim(sheet, x - 0.5, cap_y1, 1.0, 1.0)
    sheet.box("met3", centre[0] - 0.64, cap_y1 - 0.14, centre[-1] + 0.64, cap_y1 + 1.14)
    for net in trims:
        places = [x for x, other in zip(centre, order) if other == net]
        sheet.box("met4", places[0] - 0.2, cap_y1 + 0.3, places[-1] + 0.2, cap_y1 + 0.7)
        xc, device = stack.owned[net][0]
        sheet.box("met1", xc - M1_STRIP / 2, riser_y, xc + M1_STRIP / 2, device["y1"] + 0.1)
        riser(sheet, xc, riser_y)
        target = centre[landing[net]]
        reach = (xc - 0.25, xc + 0.25) if abs(target - xc) < 0.01 else (xc - 0.25, target)
        sheet.box("met4", reach[0], riser_y - 0.25, reach[1], riser_y + 0.25)
        sheet.box("met4", reach[1] - 0.4 if reach[1] > xc + 0.25 else xc - 0.2, riser_y - 0.25,
                  reach[1] if reach[1] > xc + 0.25 else xc + 0.2, cap_y1 + 0.5)

    # Plate onto VSS through the gaps at both ends
    for x in (centre[0] + 0.92, centre[-1] - 0.92):
        stub(sheet, x, 0.0, cap_y1 + 0.5)

    # Sense capacitors at the right, bottom plates on SENSE
    plate = snap(right + 2.6)
    cap_y = snap(stack.p_bottom - 1.3)
    # Each plate encloses its cap by the minimum, to keep the fringe from COILP and LEAD small, and the
    # two are joined by a strap 1.3 um long, the bottom plates' spacing.
    mim(sheet, plate + 0.2, cap_y, 10.0, 10.0)
    mim(sheet, plate + 11.8, cap_y + 2.26, 5.48, 5.48)
    sheet.box("met3", plate + 0.06, cap_y - 0.14, plate + 10.34, cap_y + 10.14)
    sheet.box("met3", plate + 11.66, cap_y + 2.12, plate + 17.42, cap_y + 7.88)
    sheet.box("met3", plate + 10.34, cap_y + 4.7, plate + 11.66, cap_y + 5.3)
    local.reach("SENSE", plate + 0.36)
    sheet.label("met4", "COILP", plate + 14.54, cap_y + 5.0)

    # Resistors above the channel
    line_y = bus.top + 1.5
    # One straight piece each, because every extra piece adds a head of about 0.9 kOhm.
    coiln, lead = resistor(sheet, plate - 28.0, line_y, 35.0)
    riser(sheet, lead, line_y)
    sheet.box("met4", lead - 0.2, cap_y + 9.0, lead + 0.2, line_y)
    sheet.label("met1", "COILN", coiln, line_y)

    # Feedback resistors, AMP and EDGE ends over their tracks, SENSE ends over a tab of the plate
    tab_y = cap_y + 10.8
    amp, sense_f = resistor(sheet, plate - 10.5, line_y + 4.8, 21.5)
    edge, sense_q = resistor(sheet, max(plate - 57.0, local.span["EDGE"][0] + 1.5), line_y + 7.2, 70.0)
    sheet.box("met3", plate + 11.66, cap_y + 7.88, plate + 12.26, tab_y + 0.4)
    sheet.box("met3", plate + 11.66, tab_y - 0.4, sense_q + 0.4, tab_y + 0.4)
    riser(sheet, amp, line_y + 4.8)
    local.drop("AMP", amp, line_y + 4.8)
    riser(sheet, edge, line_y + 7.2)
    local.drop("EDGE", edge, line_y + 7.2)
    for x, y in ((sense_f, line_y + 4.8), (sense_q, line_y + 7.2)):
        riser(sheet, x, y)
        sheet.box("via3", x - 0.1, tab_y - 0.1, x + 0.1, tab_y + 0.1)
        sheet.box("met4", x - 0.2, tab_y - 0.2, x + 0.2, y)

    local.draw()
    bus.draw()
    sheet.label("met1", "VSS", 0.0, 0.0)
    sheet.label("met1", "VDDI", 0.0, stack.p_tap)
    for net in ("LOOP", "DCODE0", "DCODE1", "DCODE2", "DCODE3", "PA", "PB"):
        low, high = bus.span[net]
        sheet.label("met3", net, (low + high) / 2, bus.y[net])


CELLS = {
    "tavio_hbridge": draw_hbridge,
    "tavio_start_switches": draw_start_switches,
    "tavio_comp": draw_comp,
    "tavio_pulsegen": draw_pulsegen,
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
