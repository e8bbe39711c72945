#!/usr/bin/env python3
import math
import os
import sys

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# CUTS: size, spacing, enclosure below, enclosure above
CUTS = {
    "mcon": ("li", "met1", 0.17, 0.19, 0.0, 0.06),
    "via1": ("met1", "met2", 0.15, 0.17, 0.085, 0.085),
    "via2": ("met2", "met3", 0.20, 0.20, 0.085, 0.065),
    "via3": ("met3", "met4", 0.20, 0.20, 0.09, 0.065),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUT_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2",
               ("met3", "met4"): "via3"}

GRID = 0.005
SD = 0.29           # source or drain strip, one contact column with 0.06 of diffusion each side
LICON = 0.17
LICON_PITCH = 0.34
GATE_GAP = 0.20     # diffusion edge to gate bar, over licon.14 (0.19) from the bar contacts
BAR = 0.37          # gate bar, 0.1 of poly above and below its contacts


def snap(value):
    return round(value / GRID) * GRID


class Box:
    def __init__(self, x1, y1, x2, y2, net=None):
        self.x1, self.x2 = sorted((snap(x1), snap(x2)))
        self.y1, self.y2 = sorted((snap(y1), snap(y2)))
        self.net = net

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def overlap(self, other):
        x1, x2 = max(self.x1, other.x1), min(self.x2, other.x2)
        y1, y2 = max(self.y1, other.y1), min(self.y2, other.y2)
        if x2 <= x1 or y2 <= y1:
            return None
        return Box(x1, y1, x2, y2)


class Drawing:
    """Shapes of one cell; mirror = -1 draws the same calls reflected about x = 0."""

    def __init__(self, layout, cell, mirror=1):
        self.layout, self.cell, self.mirror = layout, cell, mirror
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def side(self, mirror):
        return Drawing(self.layout, self.cell, mirror)

    def x(self, value):
        return value * self.mirror

    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = Box(self.x(x1), y1, self.x(x2), y2, net)
        self.cell.shapes(self.index[layer]).insert(db.DBox(box.x1, box.y1, box.x2, box.y2))
        return box

    def put(self, layer, box):
        self.cell.shapes(self.index[layer]).insert(db.DBox(box.x1, box.y1, box.x2, box.y2))
        return box

    def cuts(self, layer, box, size, space):
        """Fills box, in drawn coordinates, with as many centred cuts as fit, and returns their extent."""
        nx = int((box.x2 - box.x1 + space + 1e-6) // (size + space))
        ny = int((box.y2 - box.y1 + space + 1e-6) // (size + space))
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {layer} in {box.x1},{box.y1} {box.x2},{box.y2}")
        pitch = size + space
        x0 = snap(box.cx - (nx * pitch - space) / 2)
        y0 = snap(box.cy - (ny * pitch - space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.put(layer, Box(x, y, x + size, y + size))
        return Box(x0, y0, x0 + nx * pitch - space, y0 + ny * pitch - space)

    def via(self, lower, upper, box):
        """Joins two metals over box (drawn coordinates) with cut arrays and pads on every layer."""
        low, high = METALS.index(lower), METALS.index(upper)
        least = 0.38 if high > METALS.index("met2") else 0.32
        if box.x2 - box.x1 < least:
            box = Box(box.cx - least / 2, box.y1, box.cx + least / 2, box.y2)
        if box.y2 - box.y1 < least:
            box = Box(box.x1, box.cy - least / 2, box.x2, box.cy + least / 2)
        if high >= METALS.index("met3") and (box.x2 - box.x1) * (box.y2 - box.y1) < 0.25:
            tall = 0.25 / (box.x2 - box.x1)
            box = Box(box.x1, box.cy - tall / 2, box.x2, box.cy + tall / 2)
        for k in range(low, high):
            cut = CUT_BETWEEN[(METALS[k], METALS[k + 1])]
            _, _, size, space, enc_below, enc_above = CUTS[cut]
            enc = max(enc_below, enc_above)
            self.put(METALS[k], box)
            self.cuts(cut, Box(box.x1 + enc, box.y1 + enc, box.x2 - enc, box.y2 - enc), size, space)
        self.put(upper, box)
        return box

    def label(self, metal, text, box):
        self.cell.shapes(self.layout.layer(*PINS[metal])).insert(db.DBox(box.x1, box.y1, box.x2, box.y2))
        self.cell.shapes(self.layout.layer(*LABELS[metal])).insert(db.DText(text, box.cx, box.cy))


# DEVICES

def mos(d, x0, y0, w, l, sd, gates, kind="n", lvt=False, bars="above"):
    """A row of vertical fingers on one diffusion.

    sd holds the nets of the len(gates) + 1 source and drain strips from left to right, gates the
    net of each finger. Neighbouring fingers of one net share a gate bar above the diffusion, below
    it, or at both ends with bars="both".
    Returns the met1 strips and the met1 gate bars, each with its net.
    """
    nf = len(gates)
    width = (nf + 1) * SD + nf * l
    d.rect("diff", x0, y0, x0 + width, y0 + w)
    implant = "nsdm" if kind == "n" else "psdm"
    d.rect(implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)
    if lvt:
        d.rect("lvtn", x0 + SD - 0.18, y0 - 0.18, x0 + width - SD + 0.18, y0 + w + 0.18)

    strips = []
    for i, net in enumerate(sd):
        xs = x0 + i * (SD + l)
        d.cuts("licon", Box(d.x(xs + 0.06), y0 + 0.06, d.x(xs + SD - 0.06), y0 + w - 0.06), LICON, LICON)
        d.rect("li", xs + 0.06, y0 + 0.04, xs + SD - 0.06, y0 + w - 0.04)
        d.cuts("mcon", Box(d.x(xs + 0.06), y0 + 0.1, d.x(xs + SD - 0.06), y0 + w - 0.1), 0.17, 0.19)
        strips.append(d.rect("met1", xs, y0 + 0.04, xs + SD, y0 + w - 0.04, net))

    above = bars in ("above", "both")
    below = bars in ("below", "both")
    poly_bottom = y0 - GATE_GAP - BAR if below else y0 - 0.13
    poly_top = y0 + w + GATE_GAP + BAR if above else y0 + w + 0.13
    for i in range(nf):
        xg = x0 + SD + i * (SD + l)
        d.rect("poly", xg, poly_bottom, xg + l, poly_top)

    contacts = []
    first = 0
    for i in range(nf):
        if i < nf - 1 and gates[i + 1] == gates[i]:
            continue
        xa = x0 + SD + first * (SD + l)
        xb = x0 + SD + i * (SD + l) + l
        if xb - xa < 0.33:
            xa, xb = (xa + xb) / 2 - 0.165, (xa + xb) / 2 + 0.165
        for ybar, low in ((y0 + w + GATE_GAP, False), (y0 - GATE_GAP - BAR, True)):
            if (low and not below) or (not low and not above):
                continue
            bar = d.rect("poly", xa, ybar, xb, ybar + BAR)
            cut = d.cuts("licon", Box(d.x(xa + 0.08), ybar + 0.1, d.x(xb - 0.08), ybar + 0.27), LICON, LICON)
            # Nitride cut over the bar and 0.1 past its contacts (licon.15), which stand 0.08 to 0.09
            # from the bar's ends.
            d.put("npc", Box(min(bar.x1, cut.x1 - 0.1), min(bar.y1, cut.y1 - 0.1),
                             max(bar.x2, cut.x2 + 0.1), max(bar.y2, cut.y2 + 0.1)))
            d.rect("li", xa, ybar + 0.02, xb, ybar + 0.35)
            d.cuts("mcon", Box(d.x(xa + 0.06), ybar + 0.1, d.x(xb - 0.06), ybar + 0.27), 0.17, 0.19)
            # A narrow bar's met1 grows away from the diffusion to the minimum area.
            tall = max(0.23, 0.085 / (xb - xa - 0.06))
            y1, y2 = (ybar + 0.30 - tall, ybar + 0.30) if low else (ybar + 0.07, ybar + 0.07 + tall)
            contacts.append(d.rect("met1", xa + 0.03, y1, xb - 0.03, y2, gates[i]))
        first = i + 1
    return strips, contacts


def res_hpo(d, x0, y0, w, l, top_net, bottom_net):
    """A vertical res_high_po of one standard width with contact heads at both ends."""
    head = 2.08
    length = l + 2 * head
    d.rect("poly", x0, y0, x0 + w, y0 + length)
    d.rect("polyres", x0, y0 + head, x0 + w, y0 + head + l)
    # Implant and rpm overlap those of a neighbour 0.48 away, so a row of resistors shares them.
    d.rect("psdm", x0 - 0.25, y0 - 0.11, x0 + w + 0.25, y0 + length + 0.11)
    d.rect("npc", x0 - 0.095, y0 - 0.095, x0 + w + 0.095, y0 + length + 0.095)
    d.rect("rpm", x0 - 0.29, y0 - 0.2, x0 + w + 0.29, y0 + length + 0.2)

    slots = max(1, int((w - 0.25 * 2 + 0.52) // 0.71))
    span = slots * 0.19 + (slots - 1) * 0.52
    heads = []
    for yb, net in ((y0, bottom_net), (y0 + length - 2.16, top_net)):
        xs = x0 + (w - span) / 2
        for k in range(slots):
            d.rect("licon", xs + k * 0.71, yb + 0.08, xs + k * 0.71 + 0.19, yb + 2.08)
        d.rect("li", x0, yb, x0 + w, yb + 2.16)
        d.cuts("mcon", Box(d.x(x0 + 0.08), yb + 0.08, d.x(x0 + w - 0.08), yb + 2.08), 0.17, 0.19)
        heads.append(d.rect("met1", x0 + 0.03, yb + 0.03, x0 + w - 0.03, yb + 2.13, net))
    return heads[1], heads[0]


def mim(d, x0, y0, w, l, net, strip=None):
    """cap_mim_m3_1 of w by l. The met3 plate below is left to the caller, which joins it to vss.

    strip limits the top plate's met4 to a strip of that width along the left edge.
    """
    d.rect("capm", x0, y0, x0 + w, y0 + l)
    right = x0 + w - 0.2 if strip is None else x0 + 0.2 + strip
    top = d.rect("met4", x0 + 0.2, y0 + 0.2, right, y0 + l - 0.2, net)
    d.cuts("via3", Box(d.x(x0 + 0.3), y0 + 0.3, d.x(right - 0.1), y0 + l - 0.3), 0.2, 0.2)
    return top


def tap(d, x1, y1, x2, y2, kind="p"):
    """A substrate (p) or well (n) tie strip with its met1."""
    d.rect("tap", x1, y1, x2, y2)
    d.rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    d.cuts("licon", Box(d.x(x1 + 0.12), y1 + 0.12, d.x(x2 - 0.12), y2 - 0.12), LICON, LICON)
    d.rect("li", x1, y1, x2, y2)
    d.cuts("mcon", Box(d.x(x1 + 0.1), y1 + 0.1, d.x(x2 - 0.1), y2 - 0.1), 0.17, 0.19)
    return d.rect("met1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)


# WIRING

def drop(d, strips, bus, lower="met1", upper="met2"):
    """Vias from every strip of the bus's net to the bus where they cross."""
    for strip in strips:
        if strip.net == bus.net:
            area = strip.overlap(bus)
            if area is None:
                raise ValueError(f"strip of {strip.net} misses its bus")
            d.via(lower, upper, area)


def stub(d, bar, y, width=0.29):
    """A met1 stub from a gate bar straight up or down to y, in drawn coordinates."""
    return d.put("met1", Box(bar.cx - width / 2, min(bar.y1, y), bar.cx + width / 2, max(bar.y2, y), bar.net))


def short_li(d, x1, x2, y1, y2):
    """li over a dummy device's strips and gate bar, which shorts them together."""
    return d.rect("li", x1, y1, x2, y2)


def dummy_res(d, x0, y0, w, l):
    """A res_high_po shorted on met1 from head to head, for the end of a matched row."""
    top, bottom = res_hpo(d, x0, y0, w, l, "dummy_res", "dummy_res")
    d.put("met1", Box(bottom.x1, bottom.y1, bottom.x2, top.y2))
    return top, bottom


def ring(d, x1, y1, x2, y2, width=0.45):
    """A closed ptap ring of the given outer box, with li and met1 over the whole loop."""
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    for xa, ya, xb, yb in sides:
        d.rect("tap", xa, ya, xb, yb)
        d.rect("psdm", xa - 0.125, ya - 0.125, xb + 0.125, yb + 0.125)
        d.rect("li", xa, ya, xb, yb)
        d.rect("met1", xa + 0.05, ya + 0.05, xb - 0.05, yb - 0.05)
    # Cut arrays of the upright sides stop short of the corners, where the arrays would meet off pitch.
    # Along the lower and upper sides the cuts keep a pitch grid centred on x = 0, so a ring that is
    # not centred still leaves the core a mirror image.
    for index, (xa, ya, xb, yb) in enumerate(sides):
        for layer, size, space, margin in (("licon", LICON, LICON, 0.12), ("mcon", 0.17, 0.19, 0.1)):
            if index >= 2:
                d.cuts(layer, Box(d.x(xa + margin), y1 + width + 0.1, d.x(xb - margin), y2 - width - 0.1), size, space)
                continue
            pitch = size + space
            first = math.ceil((xa + margin + size / 2) / pitch)
            last = math.floor((xb - margin - size / 2) / pitch)
            for k in range(first, last + 1):
                x = k * pitch - size / 2
                d.cuts(layer, Box(d.x(x), ya + margin, d.x(x + size), yb - margin), size, space)
    return Box(d.x(x1), y1, d.x(x2), y2)


def units_row(d, x0, y0, units, w, l, gap=0.6):
    """Separate one- and two-finger units on one line, given as (fingers, source, drain, gate).

    A two-finger unit has its drain in the middle. A single finger has its source on the side that
    faces the nearer end of the row, so a palindromic list gives a row that is its own mirror image.
    Returns the met1 strips and gate bars of all units.
    """
    strips, bars = [], []
    x = x0
    for index, (fingers, source, drain, gate) in enumerate(units):
        if fingers == 2:
            sd = [source, drain, source]
        elif index < len(units) / 2:
            sd = [source, drain]
        else:
            sd = [drain, source]
        unit_strips, unit_bars = mos(d, x, y0, w, l, sd, [gate] * fingers, lvt=True, bars="both")
        strips += unit_strips
        bars += unit_bars
        x += (fingers + 1) * SD + fingers * l + gap
    return strips, bars


# FLOORPLAN
# Rows from the bottom: vss strap and reference hold capacitor, reference PMOS, control sinks, sink
# legs (two rows), sink transistors, boosters MB, common-gate M1, loads RB and RD, vdd strap.
# Buses run on met2 along the rows, rows are joined on met3, the inputs and outputs use met4.
# One ptap ring encloses the sink transistors, MB and M1 of both sides, because the two sides are
# interleaved in the MB and M1 rows and can't have a ring each. A second ring runs round the cell.

SPINE = 12.0        # input spines, clear of every diffusion
EDGE = 13.7         # sides of the core, where the input pins sit
STRAP = (5.6, 9.2)  # vss straps on both sides, met3 and met4
GATE_RISER = (9.6, 10.8)
LEG_RISER = (10.0, 10.6)
GUARD = 11.7        # inner edge of the guard ring's upright sides


def build(layout):
    cell = layout.create_cell("tia")
    both = Drawing(layout, cell)
    sides = (both.side(1), both.side(-1))

    def each_side(function):
        for d, net in zip(sides, ("dummy", "in")):
            function(d, net, "n" if net == "dummy" else "p")

    def spine_tap(d, bus, net):
        """A bus end at the side's input spine, stacked up to met4."""
        d.via("met2", "met4", Box(d.x(SPINE - 0.5), bus.y1, d.x(SPINE + 0.5), bus.y2))

    def strap_tap(d, y1, y2, lower="met2"):
        d.via(lower, "met3", Box(d.x(STRAP[0] + 0.3), y1, d.x(STRAP[1] - 0.3), y2))

    # VSS STRAP AND REFERENCE HOLD CAPACITOR
    both.rect("met3", -EDGE, 0, EDGE, 3.0)
    cr_top = mim(both, -5.0, 3.6, 10.0, 10.0, "sink")

    # REFERENCE PMOS
    # MR2 is diode connected and shares its vdd source with MR3.
    y_p = 16.0
    p_strips, p_bars = mos(both, -0.54, y_p, 8.0, 0.5, ["mirror", "vdd", "sink"], ["mirror", "mirror"], "p")
    both.rect("nwell", -0.8, 14.55, 1.61, 24.45)
    tap(both, -0.54, 14.85, 1.33, 15.3, "n")
    mirror_strip, vdd_strip, sink_strip = p_strips
    both.rect("met1", vdd_strip.x1, 14.9, vdd_strip.x2, y_p + 0.5)
    both.rect("met1", mirror_strip.x1, y_p + 7.5, p_bars[0].x1 + 0.05, p_bars[0].y2)
    both.via("met1", "met4", Box(vdd_strip.x1, 19.2, vdd_strip.x2, 19.6))
    both.via("met1", "met3", Box(sink_strip.x1, 19.0, sink_strip.x2, 19.6))
    both.via("met1", "met3", Box(mirror_strip.x1, 21.0, mirror_strip.x2, 21.6))

    # CONTROL SINKS AND REFERENCE MR1
    # A shorted finger on vss ends each control row.
    y_c = 28.5
    mr1_strips, mr1_bars = mos(both, -0.54, y_c, 8.0, 0.5, ["mirror", "vss"], ["vbn"], bars="below")
    both.rect("nsdm", -8.665, y_c - 0.125, 8.665, y_c + 8.125)
    vbn_bus = both.rect("met2", -EDGE, y_c - 2.6, mr1_bars[0].x2, y_c - 2.0, "vbn")
    stub(both, mr1_bars[0], vbn_bus.cy)
    both.via("met1", "met2", Box(mr1_bars[0].x1, vbn_bus.y1, mr1_bars[0].x2, vbn_bus.y2))
    both.label("met2", "vbn", Box(-EDGE, vbn_bus.y1, -EDGE + 0.6, vbn_bus.y2))
    both.via("met1", "met3", Box(mr1_strips[0].x1, y_c + 5.5, mr1_strips[0].x2, y_c + 6.1))
    both.rect("met3", -0.6, 21.0, -0.2, y_c + 6.1)
    vss_c = both.rect("met2", -STRAP[1], y_c + 0.5, STRAP[1], y_c + 3.5, "vss")
    drop(both, mr1_strips, vss_c)

    def control(d, net, s):
        sd = ["vss" if k % 2 == 0 else net for k in range(9)] + ["vss"]
        strips, bars = mos(d, 1.14, y_c, 8.0, 0.5, sd, ["ctl" + s] * 8 + ["vss"], bars="below")
        end = 1.14 + 9 * (SD + 0.5)
        short_li(d, end - 0.5 + 0.11, end + SD - 0.06, y_c - GATE_GAP - BAR + 0.02, y_c + 0.5)
        in_bus = d.rect("met2", 1.14, y_c + 4.5, SPINE + 0.5, y_c + 7.5, net)
        drop(d, strips, in_bus)
        drop(d, strips, vss_c)
        spine_tap(d, in_bus, net)
        ctl_bus = d.rect("met2", 1.14 + SD, y_c - 1.5, EDGE, y_c - 0.9, "ctl" + s)
        for bar in bars:
            if bar.net == "vss":
                continue
            d.put("met1", Box(bar.cx - 0.145, ctl_bus.y1, bar.cx + 0.145, bar.y2))
            d.via("met1", "met2", Box(bar.cx - 0.145, ctl_bus.y1, bar.cx + 0.145, ctl_bus.y2))
        d.label("met2", "ctl" + s, Box(d.x(EDGE - 0.6), ctl_bus.y1, d.x(EDGE), ctl_bus.y2))
        strap_tap(d, vss_c.y1, vss_c.y2)
    each_side(control)
    tap(both, -9.5, 37.2, 9.5, 37.65)
    for d in sides:
        strap_tap(d, 37.2, 37.65, "met1")

    # SINK LEGS
    # Fifteen legs a side in two rows, with the reference leg RR in the middle of the upper row, a shorted
    # dummy in the middle of the lower row and one at each end of both rows.
    pitch = 1.17
    y_low = 38.5
    y_up = y_low + 15.77 + 0.8
    vss_r = both.rect("met2", -10.95, y_low + 13.8, 10.95, y_up + 2.0, "vss")
    both.rect("rpm", -9.995, y_low + 15.0, 9.995, y_up + 1.0)
    rr_top, rr_bottom = res_hpo(both, -0.345, y_up, 0.69, 11.61, "legref", "vss")
    middle_top, _ = dummy_res(both, -0.345, y_low, 0.69, 11.61)
    both.via("met1", "met2", Box(middle_top.x1, vss_r.y1, middle_top.x2, middle_top.y2 - 0.1))
    both.via("met1", "met2", Box(rr_bottom.x1, rr_bottom.y1 + 0.1, rr_bottom.x2, vss_r.y2))

    # The guard ring's lower side runs between the upper leg heads and the sink transistors.
    y_guard = y_up + 16.5
    y_s = y_guard + 1.1
    legs_up = {}

    def legs(d, net, s):
        leg = "leg" + s
        low_bus = d.rect("met2", 0.5, y_low + 0.3, LEG_RISER[1], y_low + 1.9, leg)
        for k in range(7):
            x = 0.825 + k * pitch
            top, bottom = res_hpo(d, x, y_low, 0.69, 11.61, "vss", leg)
            drop(d, [bottom], low_bus)
            d.via("met1", "met2", Box(d.x(x + 0.03), vss_r.y1, d.x(x + 0.66), top.y2 - 0.1))
        end_top, _ = dummy_res(d, 0.825 + 7 * pitch, y_low, 0.69, 11.61)
        d.via("met1", "met2", Box(end_top.x1, vss_r.y1, end_top.x2, end_top.y2 - 0.1))
        up_bus = d.rect("met2", 0.7, y_up + 13.8, LEG_RISER[1], y_up + 16.4, leg)
        d.rect("met2", 1.0, up_bus.y2 - 0.1, LEG_RISER[1], y_s + 0.1)
        for k in range(8):
            x = 0.825 + k * pitch
            top, bottom = res_hpo(d, x, y_up, 0.69, 11.61, leg, "vss")
            drop(d, [top], up_bus)
            d.via("met1", "met2", Box(d.x(x + 0.03), bottom.y1 + 0.1, d.x(x + 0.66), vss_r.y2))
        _, end_bottom = dummy_res(d, 0.825 + 8 * pitch, y_up, 0.69, 11.61)
        d.via("met1", "met2", Box(end_bottom.x1, end_bottom.y1 + 0.1, end_bottom.x2, vss_r.y2))
        d.rect("met3", LEG_RISER[0], low_bus.y1, LEG_RISER[1], up_bus.y2)
        d.via("met2", "met3", Box(d.x(LEG_RISER[0]), low_bus.y1, d.x(LEG_RISER[1]), low_bus.y2))
        d.via("met2", "met3", Box(d.x(LEG_RISER[0]), up_bus.y1, d.x(LEG_RISER[1]), up_bus.y2))
        strap_tap(d, vss_r.y1, vss_r.y2)
        legs_up[s] = up_bus
    each_side(legs)

    # SINK TRANSISTORS AND MR4
    r4_strips, r4_bars = mos(both, -0.44, y_s, 4.0, 0.3, ["legref", "sink"], ["sink"])
    both.rect("nsdm", -11.455, y_s - 0.125, 11.455, y_s + 4.125)
    # MR4's source crosses the guard ring to RR on met2.
    reference = r4_strips[0]
    both.via("met1", "met2", Box(reference.x1, y_guard + 0.65, reference.x2, y_s + 0.4))
    both.via("met1", "met2", Box(reference.x1, rr_top.y1 + 0.6, reference.x2, rr_top.y2 - 0.6))
    both.rect("met2", reference.cx - 0.16, rr_top.y1 + 0.6, reference.cx + 0.16, y_s + 0.4)
    both.rect("met1", reference.x1, y_guard + 0.65, reference.x2, y_s + 0.5)
    sink_bus = both.rect("met2", -10.2, y_s + 4.95, 10.2, y_s + 5.55, "sink")
    both.rect("met1", r4_bars[0].x1, r4_bars[0].y1, r4_strips[1].x2, r4_bars[0].y2)
    both.rect("met1", r4_strips[1].x1, r4_strips[1].y2 - 0.5, r4_strips[1].x2, r4_bars[0].y2)
    stub(both, r4_bars[0], sink_bus.y2)
    both.via("met1", "met2", Box(r4_bars[0].cx - 0.145, sink_bus.y1, r4_bars[0].cx + 0.145, sink_bus.y2))
    both.via("met2", "met3", Box(0.985, sink_bus.y1, 1.385, sink_bus.y2))
    # The sink line keeps 1.34 um of met3 clearance from CR and reaches its top plate on met4.
    both.rect("met3", 0.985, 15.2, 1.385, sink_bus.y2)
    both.via("met3", "met4", Box(0.985, 15.2, 1.385, 15.8))
    both.rect("met4", 0.985, cr_top.y2 - 0.5, 1.385, 15.8)

    def sinks(d, net, s):
        leg = "leg" + s
        sd = [leg if k % 2 == 0 else net for k in range(16)]
        strips, bars = mos(d, 1.04, y_s, 4.0, 0.3, sd, ["sink"] * 15)
        # Source strips reach down to the leg bus, which comes up over the guard ring on met2.
        landing = Box(d.x(1.04), y_guard + 0.7, d.x(10.2), y_s + 0.1, leg)
        reach = [d.put("met1", Box(strip.x1, landing.y1 - 0.05, strip.x2, strip.y1 + 0.3, leg))
                 for strip in strips if strip.net == leg]
        drop(d, reach, landing)
        in_bus = d.rect("met2", 1.04, y_s + 0.4, SPINE + 0.5, y_s + 3.6, net)
        drop(d, strips, in_bus)
        spine_tap(d, in_bus, net)
        bar = bars[0]
        d.put("met1", Box(bar.cx - 0.145, bar.y1, bar.cx + 0.145, sink_bus.y2))
        d.via("met1", "met2", Box(bar.cx - 0.145, sink_bus.y1, bar.cx + 0.145, sink_bus.y2))

        # End dummy, tied to the guard ring
        _, end_bars = mos(d, 10.45, y_s, 4.0, 0.3, ["vss", "vss"], ["vss"])
        end_bar = end_bars[0]
        d.put("met1", Box(end_bar.x1 - 0.06, end_bar.y1, end_bar.x2 + 0.06, end_bar.y2))
        short_li(d, 10.51, 11.27, y_s + 3.5, y_s + 4.0 + GATE_GAP + BAR - 0.02)
        d.rect("met1", 11.04, y_s + 1.0, GUARD + 0.1, y_s + 3.0)
    each_side(sinks)
    y_t = y_s + 6.0
    tap(both, -9.5, y_t, 9.5, y_t + 0.45)
    for d in sides:
        strap_tap(d, y_t, y_t + 0.45, "met1")

    # BOOSTERS MB
    # Fourteen two-finger units on one diffusion with shared vss sources, in the order A B B A repeated,
    # which puts the two sides' centroids 0.18 um apart. Seven units a side can't share one centroid in a
    # single row. A shorted dummy finger at each end gives the outer units the same neighbours as the inner
    # ones. Every finger is contacted at both ends.
    y_b = y_t + 4.0
    units = ["in" if k % 4 in (0, 3) else "dummy" for k in range(14)]
    sd, gates = ["vss", "vss"], ["vss"]
    for unit in units:
        drain = "gatep" if unit == "in" else "gaten"
        sd += [drain, "vss"]
        gates += [unit, unit]
    sd += ["vss"]
    gates += ["vss"]
    width = 31 * SD + 30 * 0.35
    mb_strips, mb_bars = mos(both, -width / 2, y_b, 10.0, 0.35, sd, gates, lvt=True, bars="both")
    for d in sides:
        short_li(d, width / 2 - SD - 0.35 + 0.11, width / 2 - 0.06, y_b + 9.5, y_b + 10.0 + GATE_GAP + BAR - 0.02)
    mb_buses = {
        "vss": both.rect("met2", -GUARD - 0.4, y_b + 0.4, GUARD + 0.4, y_b + 3.4, "vss"),
        "gatep": both.rect("met2", -GATE_RISER[1], y_b + 4.6, width / 2, y_b + 6.0, "gatep"),
        "gaten": both.rect("met2", -width / 2, y_b + 6.8, GATE_RISER[1], y_b + 8.2, "gaten"),
        "in": both.rect("met2", -SPINE - 0.5, y_b + 10.9, width / 2, y_b + 11.5, "in"),
        "dummy": both.rect("met2", -width / 2, y_b + 11.9, SPINE + 0.5, y_b + 12.5, "dummy"),
    }
    mb_low = {
        "in": both.rect("met2", -SPINE - 0.5, y_b - 1.6, width / 2, y_b - 1.0, "in"),
        "dummy": both.rect("met2", -width / 2, y_b - 2.6, SPINE + 0.5, y_b - 2.0, "dummy"),
    }
    for net in ("vss", "gatep", "gaten"):
        drop(both, mb_strips, mb_buses[net])
    for bar in mb_bars:
        if bar.net == "vss":
            continue
        bus = mb_buses[bar.net] if bar.cy > y_b else mb_low[bar.net]
        end = bus.y2 if bar.cy > y_b else bus.y1
        stub(both, bar, end)
        both.via("met1", "met2", Box(bar.cx - 0.145, bus.y1, bar.cx + 0.145, bus.y2))
    for d, net in zip(sides, ("dummy", "in")):
        spine_tap(d, mb_buses[net], net)
        spine_tap(d, mb_low[net], net)
        strap_tap(d, mb_buses["vss"].y1, mb_buses["vss"].y2)

    # COMMON-GATE M1
    # Each side has two two-finger units and two single fingers, placed as a palindrome so that both sides
    # share one centroid. Every finger is contacted at both ends. A shorted dummy unit at each end is tied
    # to the guard ring.
    y_m = y_b + 16.0
    m1_units = [(1, "in"), (2, "dummy"), (2, "in"), (1, "dummy"), (1, "dummy"), (2, "in"), (2, "dummy"), (1, "in")]
    m1_width = sum((fingers + 1) * SD + fingers * 0.35 for fingers, _ in m1_units) + 0.6 * (len(m1_units) - 1)
    m1_left = -m1_width / 2
    m1_buses = {
        "in": both.rect("met2", -SPINE - 0.5, y_m + 0.4, -m1_left, y_m + 1.6, "in"),
        "dummy": both.rect("met2", m1_left, y_m + 2.0, SPINE + 0.5, y_m + 3.2, "dummy"),
        "outp": both.rect("met2", m1_left, y_m + 5.5, -m1_left, y_m + 6.7, "outp"),
        "outn": both.rect("met2", m1_left, y_m + 7.5, -m1_left, y_m + 8.7, "outn"),
        "gatep": both.rect("met2", -GATE_RISER[1], y_m + 10.9, -m1_left, y_m + 11.5, "gatep"),
        "gaten": both.rect("met2", m1_left, y_m + 11.9, GATE_RISER[1], y_m + 12.5, "gaten"),
    }
    m1_low = {
        "gatep": both.rect("met2", -GATE_RISER[1], y_m - 1.7, -m1_left, y_m - 1.1, "gatep"),
        "gaten": both.rect("met2", m1_left, y_m - 2.7, GATE_RISER[1], y_m - 2.1, "gaten"),
    }
    dummy_x = -m1_left + 0.6
    both.rect("nsdm", -dummy_x - 1.695, y_m - 0.125, dummy_x + 1.695, y_m + 10.125)
    for d in sides:
        mos(d, dummy_x, y_m, 10.0, 0.35, ["vss"] * 3, ["vss"] * 2, lvt=True)
        short_li(d, dummy_x + 0.06, dummy_x + 1.51, y_m + 9.5, y_m + 10.0 + GATE_GAP + BAR - 0.02)
        d.rect("met1", dummy_x + 1.28, y_m + 4.0, GUARD + 0.1, y_m + 6.0)
    m1_row = [(fingers, unit, "outp" if unit == "in" else "outn", "gatep" if unit == "in" else "gaten")
              for fingers, unit in m1_units]
    m1_strips, m1_bars = units_row(both, m1_left, y_m, m1_row, 10.0, 0.35)
    for net in ("in", "dummy", "outp", "outn"):
        drop(both, m1_strips, m1_buses[net])
    for bar in m1_bars:
        bus = m1_buses[bar.net] if bar.cy > y_m else m1_low[bar.net]
        end = bus.y2 if bar.cy > y_m else bus.y1
        stub(both, bar, end)
        both.via("met1", "met2", Box(bar.cx - 0.145, bus.y1, bar.cx + 0.145, bus.y2))

    # GATE RISERS
    # A riser carries its side's whole RB current, so it lands on the MB drain bus with a 3 by 3 via2 array.
    for d, net in zip(sides, ("dummy", "in")):
        gate = "gaten" if net == "dummy" else "gatep"
        spine_tap(d, m1_buses[net], net)
        for bus in (mb_buses[gate], m1_low[gate], m1_buses[gate]):
            d.via("met2", "met3", Box(d.x(GATE_RISER[0]), bus.y1, d.x(GATE_RISER[1]), bus.y2))

    # GUARD RING
    y_top = y_m + 13.2
    guard = ring(both, -GUARD - 0.45, y_guard, GUARD + 0.45, y_top)
    for d in sides:
        d.via("met1", "met2", Box(d.x(GUARD + 0.05), mb_buses["vss"].y1, d.x(GUARD + 0.4), mb_buses["vss"].y2))

    # VSS STRAPS
    # The boosters' 3.5 mA at fast, 85 C comes down about 80 um of strap, 22 squares of met3 and met4 in
    # parallel a side, or 0.26 ohm for both sides together, so the drop stays under 1 mV.
    # Their via3 keep 1.34 um from CR's capm.
    for d in sides:
        d.rect("met3", STRAP[0], 0, STRAP[1], y_m + 6.0)
        d.rect("met4", STRAP[0], 0, STRAP[1], y_m + 4.0)
        d.via("met3", "met4", Box(d.x(6.4), 0, d.x(STRAP[1]), y_m + 4.0))
        d.via("met3", "met4", Box(d.x(STRAP[1] + 0.4), 0, d.x(EDGE), 3.0))
    both.rect("met4", -EDGE, 0, EDGE, 3.0)
    both.rect("met3", -STRAP[0], 0, STRAP[0], 13.8)

    # LOADS RB AND RD
    y_r = guard.y2 + 0.8
    rd_length = 5.317 + 4.16
    rb_length = 1.35 + 4.16
    y_vdd = y_r + rd_length

    def loads(d, net, s):
        out, gate = "out" + s, "gate" + s
        rd_top, rd_bottom = res_hpo(d, 0.24, y_r, 2.85, 5.317, "vdd", out)
        rb_top, rb_bottom = res_hpo(d, 3.57, y_vdd - rb_length, 2.85, 1.35, "vdd", gate)
        end_top, _ = dummy_res(d, 6.9, y_vdd - rb_length, 2.85, 1.35)
        d.via("met1", "met3", Box(end_top.x1, end_top.y1 + 0.1, end_top.x2, end_top.y2 - 0.1))
        for top in (rd_top, rb_top):
            d.via("met1", "met3", Box(top.x1, top.y1 + 0.1, top.x2, top.y2 - 0.1))

        # RD down to its output bus
        bus = m1_buses[out]
        d.via("met1", "met3", Box(rd_bottom.cx - 0.5, rd_bottom.y1 + 0.2, rd_bottom.cx + 0.5, rd_bottom.y2 - 0.2))
        d.put("met3", Box(rd_bottom.cx - 0.5, bus.y1, rd_bottom.cx + 0.5, rd_bottom.y2 - 0.2))
        d.via("met2", "met3", Box(rd_bottom.cx - 0.5, bus.y1, rd_bottom.cx + 0.5, bus.y2))

        # RB across to the gate riser on met3
        tab = Box(d.x(3.9), rb_bottom.y1 + 0.2, d.x(5.1), rb_bottom.y2 - 0.2)
        d.via("met1", "met3", tab)
        d.rect("met3", 3.9, tab.y1, GATE_RISER[1], tab.y2)
        d.rect("met3", GATE_RISER[0], mb_buses[gate].y1, GATE_RISER[1], tab.y2)

        # OUTPUT
        d.via("met2", "met4", Box(d.x(3.4), bus.y1, d.x(3.8), bus.y2))
        port = d.rect("met4", 3.4, bus.y1, 3.8, y_vdd + 1.5)
        d.label("met4", out, Box(port.x1, port.y2 - 0.6, port.x2, port.y2))
    each_side(loads)

    # VDD
    vdd = both.rect("met3", -EDGE, y_vdd - 2.5, EDGE, y_vdd + 1.0, "vdd")
    both.label("met3", "vdd", Box(-1.0, vdd.y1, -0.3, vdd.y2))
    both.rect("met4", -0.1, 19.2, 0.7, vdd.y2 - 0.2)
    both.via("met3", "met4", Box(-0.1, vdd.y1 + 0.5, 0.7, vdd.y2 - 0.5))

    # INPUTS
    y_in = 63.0
    for d in sides:
        d.rect("met4", SPINE - 0.5, y_c + 4.5, SPINE + 0.5, y_m + 3.2)
        d.rect("met4", SPINE - 0.5, y_in - 0.5, EDGE, y_in + 0.5)
    both.label("met4", "in", Box(-EDGE, y_in - 0.5, -EDGE + 0.5, y_in + 0.5))
    both.label("met4", "dummy", Box(EDGE - 0.5, y_in - 0.5, EDGE, y_in + 0.5))
    both.label("met4", "vss", Box(-0.5, 0, 0.5, 3.0))

    # CELL RING
    # The cell's own ring, joined to the vss strap through a met3 tongue below it.
    bounds = cell.dbbox()
    outer = ring(both, bounds.left - 1.2, bounds.bottom - 1.2, bounds.right + 1.2, bounds.top + 1.2)
    both.rect("met3", -STRAP[0], outer.y1, STRAP[0], 0.5)
    both.via("met1", "met3", Box(-STRAP[0] + 0.3, outer.y1, STRAP[0] - 0.3, outer.y1 + 0.45))
    return cell


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tia.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)


if __name__ == "__main__":
    main()
