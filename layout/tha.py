"""Track-and-hold core layout"""

import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Device sizes of cells/tha.sp
SWITCH = dict(w=10, l=0.15, nf=4)
DUMMY = dict(w=10, l=0.15, nf=2)
FOLLOWER = dict(w=8, l=0.35, nf=8)
REPLICA = dict(w=8, l=0.35, nf=1)
SOURCE = dict(w=10, l=0.5, nf=8)
EXTRA = dict(w=8, l=0.5, nf=1)
REPLICA_SOURCE = dict(w=11, l=0.5, nf=1)
HOLD_UNIT = 6.0
COUPLING_UNIT = 6.2
NEUTRAL_UNIT = 5.9
RESISTOR_WIDTH = 0.35
RESISTOR_BODY = 27.5
RESISTOR_SEGMENTS = 12

# Rule values
SD = 0.33          # source or drain stripe, one licon with 0.08 to the gate
CONTACT = 0.17
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """Draws in um on one cell, mirrored about x = 0 when side is -1."""

    def __init__(self, cell, layout):
        self.cell = cell
        self.layout = layout
        self.side = 1
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.label_index = {name: layout.layer(*number) for name, number in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((self.side * x1, self.side * x2))
        y1, y2 = sorted((y1, y2))
        box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.cell.shapes(self.index[layer]).insert(box)

    def label(self, layer, text, x, y):
        trans = db.DTrans(snap(self.side * x), snap(y))
        self.cell.shapes(self.label_index[layer]).insert(db.DText(text, trans))
        self.box(layer, x - 0.05, y - 0.05, x + 0.05, y + 0.05)

    def wire(self, layer, x1, y1, x2, y2, width):
        """Straight wire from (x1, y1) to (x2, y2), extended by half its width."""
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


# Vias: cut layer and size, lower metal and its pad, upper metal and its pad
VIAS = {
    1: ("via", 0.15, "met1", 0.32, "met2", 0.32),
    2: ("via2", 0.2, "met2", 0.37, "met3", 0.5),
    3: ("via3", 0.2, "met3", 0.5, "met4", 0.5),
}


def square(c, layer, x, y, size):
    c.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(c, level, x, y):
    cut, size, lower, lower_pad, upper, upper_pad = VIAS[level]
    square(c, cut, x, y, size)
    square(c, lower, x, y, lower_pad)
    square(c, upper, x, y, upper_pad)


def via1(c, x, y):
    via(c, 1, x, y)


def via2(c, x, y):
    via(c, 2, x, y)


def via3(c, x, y):
    via(c, 3, x, y)


def stack(c, x, y, top):
    """Vias from met1 up to met2, met3 or met4 at one point."""
    via1(c, x, y)
    if top >= 3:
        via2(c, x, y)
    if top >= 4:
        via3(c, x, y)


def contacts(c, layer, low, high, at, pitch, vertical):
    """A row of square cuts of one layer between low and high, centred on the line at."""
    count = int((high - low - CONTACT) / pitch) + 1
    start = (low + high) / 2 - (count - 1) * pitch / 2
    for k in range(count):
        position = start + k * pitch
        x, y = (at, position) if vertical else (position, at)
        square(c, layer, x, y, CONTACT)


def contacts_along(c, layer, x, y1, y2, pitch):
    contacts(c, layer, y1, y2, x, pitch, vertical=True)


def contacts_across(c, layer, x1, x2, y, pitch):
    contacts(c, layer, x1, x2, y, pitch, vertical=False)


class Mos:
    """A multi-finger MOSFET with its gates joined by a poly bar above or below.

    Stripe k (0 to nf) is a source or drain, with a met1 strip over its whole width.
    The gate bar carries li and met1 along its length.
    """

    def __init__(self, c, x, y, w, l, nf, kind, gate="top"):
        self.c, self.x, self.y, self.w, self.l, self.nf = c, x, y, w, l, nf
        self.width = (nf + 1) * SD + nf * l
        self.stripes = [x + k * (SD + l) + SD / 2 for k in range(nf + 1)]
        top = y + w

        # diffusion and implants
        c.box("diff", x, y, x + self.width, top)
        implant = "nsdm" if kind == "n" else "psdm"
        c.box(implant, x - 0.125, y - 0.125, x + self.width + 0.125, top + 0.125)
        if kind == "plvt":
            c.box("lvtn", x - 0.18, y - 0.18, x + self.width + 0.18, top + 0.18)

        # gates, joined by a poly bar
        if gate == "top":
            bar_low, bar_high = top + 0.3, top + 0.63
            finger_low, finger_high = y - 0.15, bar_high
        else:
            bar_low, bar_high = y - 0.63, y - 0.3
            finger_low, finger_high = bar_low, top + 0.15
        for k in range(nf):
            gx = x + (k + 1) * SD + k * l
            c.box("poly", gx, finger_low, gx + l, finger_high)
        first_gate = x + SD
        last_gate = x + nf * SD + nf * l
        c.box("poly", first_gate, bar_low, last_gate, bar_high)
        self.gate_y = (bar_low + bar_high) / 2
        self.gate_x1, self.gate_x2 = first_gate, last_gate
        span_low, span_high = first_gate, last_gate
        if span_high - span_low < 0.33:
            middle = (span_low + span_high) / 2
            span_low, span_high = middle - 0.165, middle + 0.165
            c.box("poly", span_low, bar_low, span_high, bar_high)
        contacts_across(c, "licon", span_low + 0.08, span_high - 0.08, self.gate_y, 0.34)
        c.box("npc", span_low - 0.02, bar_low - 0.1, span_high + 0.02, bar_high + 0.1)
        c.box("li", span_low + 0.08 - 0.085, self.gate_y - 0.085, span_high - 0.08 + 0.085, self.gate_y + 0.085)
        contacts_across(c, "mcon", span_low + 0.08, span_high - 0.08, self.gate_y, 0.36)
        c.box("met1", span_low, self.gate_y - 0.165, span_high, self.gate_y + 0.165)

        # source and drain stripes
        for sx in self.stripes:
            contacts_along(c, "licon", sx, y + 0.06, top - 0.06, 0.34)
            c.box("li", sx - 0.085, y + 0.06 - 0.02, sx + 0.085, top - 0.06 + 0.02)
            contacts_along(c, "mcon", sx, y + 0.1, top - 0.1, 0.36)
            c.box("met1", sx - 0.13, y + 0.04, sx + 0.13, top - 0.04)

    def bar(self, stripes, y, net=None, extend=()):
        """A met2 bar at height y joining the stripes listed by index."""
        xs = [self.stripes[k] for k in stripes] + list(extend)
        for k in stripes:
            via1(self.c, self.stripes[k], y)
        self.c.box("met2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)
        return xs

    def bbox(self):
        return self.x, self.y, self.x + self.width, self.y + self.w


def ring(c, x1, y1, x2, y2, kind, metal=()):
    """A tap ring 0.29 wide whose inner edge is the given box, with li over it.

    kind "n" is an n-tap ring, drawn inside an n-well that it encloses by 0.18;
    kind "p" a p-tap ring. metal lists the sides ("left", "right", "bottom", "top")
    that also carry mcon and met1.
    """
    width = 0.29
    sides = {
        "bottom": (x1 - width, y1 - width, x2 + width, y1),
        "top": (x1 - width, y2, x2 + width, y2 + width),
        "left": (x1 - width, y1 - width, x1, y2 + width),
        "right": (x2, y1 - width, x2 + width, y2 + width),
    }
    for name, (a, b, d, e) in sides.items():
        c.box("tap", a, b, d, e)
        c.box("li", a, b, d, e)
        if name in ("bottom", "top"):
            contacts_across(c, "licon", a + 0.5, d - 0.5, (b + e) / 2, 0.34)
        else:
            contacts_along(c, "licon", (a + d) / 2, b + 0.5, e - 0.5, 0.34)
        if name in metal:
            c.box("met1", a, b, d, e)
            if name in ("bottom", "top"):
                contacts_across(c, "mcon", a + 0.5, d - 0.5, (b + e) / 2, 0.36)
            else:
                contacts_along(c, "mcon", (a + d) / 2, b + 0.5, e - 0.5, 0.36)
    implant = "nsdm" if kind == "n" else "psdm"
    grow = 0.125
    c.box(implant, x1 - width - grow, y1 - width - grow, x2 + width + grow, y1 + grow)
    c.box(implant, x1 - width - grow, y2 - grow, x2 + width + grow, y2 + width + grow)
    c.box(implant, x1 - width - grow, y1 - width - grow, x1 + grow, y2 + width + grow)
    c.box(implant, x2 - grow, y1 - width - grow, x2 + width + grow, y2 + width + grow)
    if kind == "n":
        c.box("nwell", x1 - width - 0.18, y1 - width - 0.18, x2 + width + 0.18, y2 + width + 0.18)


def mim_unit(c, x, y, size):
    """One cap_mim_m3_1 unit, capm at (x, y) to (x + size, y + size), top plate on met4.

    The bottom plate (met3) is drawn by the caller, as one plate under several units.
    """
    c.box("capm", x, y, x + size, y + size)
    c.box("met4", x + 0.195, y + 0.195, x + size - 0.195, y + size - 0.195)
    inset = 0.45
    count = int((size - 2 * inset - 0.2) / 0.4) + 1
    start = x + size / 2 - (count - 1) * 0.2
    for i in range(count):
        for j in range(count):
            cx, cy = start + i * 0.4, y + size / 2 - (count - 1) * 0.2 + j * 0.4
            c.box("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)


def resistor_stripe(c, x, y, body):
    """One res_high_po stripe 0.35 wide, body from y to y + body, heads beyond."""
    half = RESISTOR_WIDTH / 2
    head = 2.08
    c.box("poly", x - half, y - head, x + half, y + body + head)
    c.box("polyres", x - half, y, x + half, y + body)
    for low, high in ((y - 2.0, y), (y + body, y + body + 2.0)):
        c.box("licon", x - 0.095, low, x + 0.095, high)
        c.box("li", x - half, low - 0.08, x + half, high + 0.08)
    return y - 1.0, y + body + 1.0


def draw_half(c, suffix):
    """One half of the core at u = |x|, outputs and wells named with the suffix."""
    hold, well, gate, out = "hold" + suffix, "well" + suffix, "gate" + suffix, "out" + suffix
    port_in = "in" + suffix

    # switch and dummy
    dummy = Mos(c, 2.6, 2.0, kind="n", gate="bottom", **DUMMY)
    switch = Mos(c, 4.6, 2.0, kind="n", gate="top", **SWITCH)
    switch.bar([1, 3], 11.0, extend=[1.6])
    dummy.bar([0, 1, 2], 11.0)
    switch.bar([0, 2, 4], 3.0, extend=[7.3])
    c.wire("met2", 7.3, 3.0, 7.3, -0.3, 0.32)
    c.label("met2", port_in, 7.3, -0.2)

    # hold column from the switch up to the neutralization capacitor
    via2(c, 1.6, 11.0)
    c.wire("met3", 1.6, 11.0, 1.6, 67.8, 0.4)
    c.label("met3", hold, 1.6, 20.0)

    # hold capacitor, four units on a vss plate that is also the rail
    pitch = HOLD_UNIT + 1.2
    for i in range(2):
        for j in range(2):
            mim_unit(c, 4.0 + i * pitch, 15.0 + j * pitch, HOLD_UNIT)
    c.box("met3", 3.5, 14.5, 19.2, 15.0 + 2 * pitch - 1.2 + 0.5)
    for j in range(2):
        y = 15.0 + j * pitch + HOLD_UNIT / 2
        via3(c, 1.6, y)
        c.wire("met4", 1.6, y, 4.0 + pitch + HOLD_UNIT / 2, y, 1.0)

    # vss rail
    c.wire("met3", 18.0, 0.0, 18.0, 41.5, 0.4)
    c.label("met3", "vss", 18.0, 0.5)

    # follower and replica, each in an n-well of its own
    replica = Mos(c, 3.0, 31.5, kind="plvt", gate="bottom", **REPLICA)
    follower = Mos(c, 7.5, 31.5, kind="plvt", gate="bottom", **FOLLOWER)
    ring(c, 2.5, 30.37, 4.01 + 0.5, 40.15, "n", metal=("left", "top"))
    ring(c, 7.0, 30.37, 7.5 + follower.width + 0.5, 40.15, "n", metal=("top",))
    ring(c, 1.4, 29.3, 7.5 + follower.width + 1.5, 41.25, "p", metal=("right",))

    # gates of the follower and replica from the hold column
    via2(c, 1.6, follower.gate_y)
    c.wire("met2", 1.6, follower.gate_y, follower.gate_x2 - 0.2, follower.gate_y, 0.32)
    via1(c, (replica.gate_x1 + replica.gate_x2) / 2, replica.gate_y)
    for k in range(0, 8, 2):
        via1(c, follower.gate_x1 + k * (SD + 0.35) + 0.5, follower.gate_y)

    # follower source to the output, drains and replica drain to vss
    follower.bar([0, 2, 4, 6, 8], 39.0)
    follower.bar([1, 3, 5, 7], 32.5)
    replica.bar([1], 32.5, extend=[18.0])
    c.box("met2", 3.845, 32.34, 18.0, 32.66)
    via2(c, 18.0, 32.5)
    via1(c, 7.5 + follower.width + 1.5 + 0.145, 32.5)
    via2(c, 10.0, 39.0)
    c.wire("met3", 10.0, 39.0, 10.0, 57.0 if suffix == "p" else 58.0, 0.4)
    c.label("met3", out, 10.0, 50.0)

    # well ties: replica source, both ring tops, up to the replica current source
    replica.bar([0], 39.0, extend=[2.5 - 0.145])
    via1(c, 2.5 - 0.145, 39.0)
    top_ring = 40.15 + 0.145
    c.wire("met2", 3.5, top_ring, 9.0, top_ring, 0.32)
    via1(c, 3.5, top_ring)
    via1(c, 9.0, top_ring)
    via2(c, 3.5, top_ring)
    c.wire("met3", 3.5, top_ring, 3.5, 45.5, 0.4)
    c.label("met3", well, 3.5, 43.0)

    # current sources and extra device in the shared vdd well
    crep = Mos(c, 2.5, 44.5, kind="p", gate="top", **REPLICA_SOURCE)
    extra = Mos(c, 4.5, 47.5, kind="p", gate="bottom", **EXTRA)
    source = Mos(c, 6.5, 45.5, kind="p", gate="top", **SOURCE)
    stack(c, crep.stripes[1], 45.5, 3)
    extra.bar([1], 48.5)
    source.bar([1, 3, 5, 7], 48.5, extend=[extra.stripes[1]])
    via2(c, 10.0, 48.5)
    crep.bar([0], 54.5)
    extra.bar([0], 54.5)
    source.bar([0, 2, 4, 6, 8], 54.5, extend=[2.665, 14.145])
    via1(c, 14.145, 54.5)

    # gate of the extra device up to the coupling capacitor
    gate_x = (extra.gate_x1 + extra.gate_x2) / 2
    stack(c, gate_x, extra.gate_y, 3)
    c.wire("met3", gate_x, extra.gate_y, gate_x, 58.5, 0.4)
    via3(c, gate_x, 58.5)
    c.wire("met4", gate_x, 58.5, 17.9, 58.5, 0.6)
    c.wire("met4", 17.9, 58.5, 17.9, 78.4, 0.6)
    c.label("met4", gate, 17.9, 77.0)

    # neutralization unit and coupling units on the plate of the other output
    mim_unit(c, 4.0, 64.85, NEUTRAL_UNIT)
    via3(c, 1.6, 67.8)
    c.wire("met4", 1.6, 67.8, 6.0, 67.8, 0.6)
    pitch = COUPLING_UNIT + 1.2
    for i in range(2):
        for j in range(2):
            mim_unit(c, 11.1 + i * pitch, 61.0 + j * pitch, COUPLING_UNIT)
        c.wire("met4", 16.8, 61.0 + i * pitch + COUPLING_UNIT / 2, 19.0, 61.0 + i * pitch + COUPLING_UNIT / 2, 0.6)
    c.box("met3", 3.5, 60.5, 11.1 + 2 * pitch - 1.2 + 0.5, 61.0 + 2 * pitch - 1.2 + 0.5)

    # bias resistor: stripes joined head to head, inner end to vbp, outer end to the gate
    stripes = [0.6 + k * 0.83 for k in range(RESISTOR_SEGMENTS)]
    bottom = 79.5
    for x in stripes:
        resistor_stripe(c, x, bottom, RESISTOR_BODY)
    for k in range(RESISTOR_SEGMENTS - 1):
        low, high = (bottom + RESISTOR_BODY, bottom + RESISTOR_BODY + 2.0) if k % 2 == 0 else (bottom - 2.0, bottom)
        c.box("li", stripes[k] - 0.175, low - 0.08, stripes[k + 1] + 0.175, high + 0.08)
    for x in (stripes[0], stripes[-1]):
        contacts_along(c, "mcon", x, bottom - 1.9, bottom - 0.1, 0.36)
        c.box("met1", x - 0.16, bottom - 2.0, x + 0.16, bottom)
    stack(c, stripes[-1], 78.4, 4)
    c.wire("met4", stripes[-1], 78.4, 17.9, 78.4, 0.6)
    return stripes


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tha")
    c = Canvas(cell, layout)

    for side, suffix in ((-1, "p"), (1, "n")):
        c.side = side
        stripes = draw_half(c, suffix)
    c.side = 1

    # switch gates and dummy gates across the axis
    c.box("met1", -6.52, 12.3, 6.52, 12.63)
    c.label("met1", "trk", 0.0, 12.465)
    c.box("met1", -3.56, 1.37, 3.56, 1.70)
    c.label("met1", "trk_b", 0.0, 1.535)

    # substrate ring of the switches, joined to both vss rails
    ring(c, -7.6, 0.8, 7.6, 13.2, "p", metal=("left", "right"))
    c.wire("met2", -18.0, 7.0, 18.0, 7.0, 0.32)
    for x in (-18.0, 18.0):
        via2(c, x, 7.0)
    for x in (-7.745, 7.745):
        via1(c, x, 7.0)

    # shared vdd well of the current sources and extra devices
    ring(c, -14.0, 44.0, 14.0, 56.6, "n", metal=("left", "right"))
    c.label("met1", "vdd", -14.145, 50.0)

    # bias of the current sources across the axis, up to the resistors
    c.box("met1", -13.2, 55.8, 13.2, 56.13)
    c.label("met1", "vbp", 0.0, 55.965)
    stack(c, 0.0, 55.965, 3)
    c.wire("met3", 0.0, 55.965, 0.0, 78.4, 0.4)
    stack(c, 0.0, 78.4, 3)
    c.box("met1", -0.76, 78.24, 0.76, 78.56)

    # outputs across the axis to the plates of the other half
    c.wire("met2", -10.0, 57.0, 12.0, 57.0, 0.32)
    via2(c, -10.0, 57.0)
    via2(c, 12.0, 57.0)
    c.wire("met3", 12.0, 57.0, 12.0, 60.7, 0.4)
    c.wire("met2", 10.0, 58.0, -12.0, 58.0, 0.32)
    via2(c, 10.0, 58.0)
    via2(c, -12.0, 58.0)
    c.wire("met3", -12.0, 58.0, -12.0, 60.7, 0.4)

    # resistor marker layers over both resistors
    outer = stripes[-1] + 0.175
    bottom, top = 79.5 - 2.08, 79.5 + RESISTOR_BODY + 2.08
    c.box("rpm", -outer - 0.46, bottom - 0.2, outer + 0.46, top + 0.2)
    c.box("psdm", -outer - 0.11, bottom - 0.11, outer + 0.11, top + 0.11)
    c.box("npc", -outer - 0.095, bottom - 0.095, outer + 0.095, top + 0.095)

    bbox = cell.dbbox()
    c.box("boundary", bbox.left, bbox.bottom, bbox.right, bbox.top)
    layout.write(path)
    print(f"wrote {path}: {bbox.width():.2f} x {bbox.height():.2f} um")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tha.gds")
