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

# Device sizes of cells/tha.sp, widths summed over the fingers
SWITCH = dict(w=40, l=0.15, nf=6)
DUMMY = dict(w=20, l=0.15, nf=3)
FOLLOWER = dict(w=64, l=0.35, nf=8)
REPLICA = dict(w=8, l=0.35, nf=1)
SOURCE = dict(w=80, l=0.5, nf=8)
EXTRA = dict(w=8, l=0.5, nf=1)
REPLICA_SOURCE = dict(w=11, l=0.5, nf=1)
HOLD_UNIT = 6.0
COUPLING_UNIT = 6.2
NEUTRAL_UNIT = 4.12
RESISTOR_WIDTH = 0.35
RESISTOR_LENGTH = 330
RESISTOR_SEGMENTS = 12

# Rule values
SD = 0.33          # source or drain stripe, one licon with 0.08 to the gate
CONTACT = 0.17
GRID = 0.005
FIELD_SPACE = 0.075  # dummy poly on field to diffusion
GAP = 2.0          # between MIM units, room for two routes in the centre gap
CENTRE = 0.6      # the two routes of the centre gap, either side of the axis

# Floorplan, bottom up
SWITCH_Y = 2.0
SWITCH_FINGER = round(max(SWITCH["w"] / SWITCH["nf"], DUMMY["w"] / DUMMY["nf"]) / GRID) * GRID
SWITCH_TOP = SWITCH_Y + SWITCH_FINGER
TRK_Y = SWITCH_TOP + 1.3
HOLD_PITCH = HOLD_UNIT + GAP
HOLD_Y = SWITCH_TOP + 5.5
HOLDN_CROSS = HOLD_Y - 2.8
HOLDP_CROSS = HOLD_Y - 1.8
HOLD_TOP = HOLD_Y + 3 * HOLD_PITCH + HOLD_UNIT
FOLLOWER_Y = HOLD_TOP + 3.5
FOLLOWER_FINGER = max(FOLLOWER["w"] / FOLLOWER["nf"], REPLICA["w"] / REPLICA["nf"])
SOURCE_TALLEST = max(SOURCE["w"] / SOURCE["nf"], REPLICA_SOURCE["w"], EXTRA["w"])
SOURCE_TOP = FOLLOWER_Y + FOLLOWER_FINGER + SOURCE_TALLEST + 4.0
OUTN_BAR = SOURCE_TOP - 6.0
OUTP_BAR = SOURCE_TOP - 4.2
COUPLING_PITCH = COUPLING_UNIT + GAP
COUPLING_Y = SOURCE_TOP + 4.5
COUPLING_TOP = COUPLING_Y + 3 * COUPLING_PITCH + COUPLING_UNIT
GATEP_CROSS = COUPLING_TOP + 1.7
GATEN_CROSS = COUPLING_TOP + 2.7
RESISTOR_Y = COUPLING_TOP + 5.2
RESISTOR_BODY = RESISTOR_LENGTH / RESISTOR_SEGMENTS
NEUTRAL_X = 2 * HOLD_PITCH + 1.44
RAIL = max(3 * max(HOLD_PITCH, COUPLING_PITCH) - GAP / 2 + 1.6, NEUTRAL_X + NEUTRAL_UNIT + 1.36 + 0.5)
NEUTRAL_COLUMN = round((NEUTRAL_X + NEUTRAL_UNIT / 2) / GRID) * GRID
OUT_COLUMN = 12.5
RISER = 3.0

# Bands where the two halves cross the axis on different layers, so the mirror test leaves them out
CROSSINGS = [
    (HOLDN_CROSS - 0.35, HOLDP_CROSS + 0.35, ("met3", "via3", "met4")),
    (OUTN_BAR - 0.35, OUTP_BAR + 0.35, ("met1", "via", "met2", "via2", "met3")),
    (GATEP_CROSS - 0.35, GATEN_CROSS + 0.35, ("met3", "via3", "met4")),
]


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
    start = snap((low + high) / 2 - (count - 1) * pitch / 2)
    for k in range(count):
        position = start + k * pitch
        x, y = (at, position) if vertical else (position, at)
        square(c, layer, x, y, CONTACT)


def contacts_along(c, layer, x, y1, y2, pitch):
    contacts(c, layer, y1, y2, x, pitch, vertical=True)


def contacts_across(c, layer, x1, x2, y, pitch):
    contacts(c, layer, x1, x2, y, pitch, vertical=False)


class Mos:
    """A multi-finger MOSFET of total width w, its gates joined by poly bars above, below or both.

    Stripe k (0 to nf) is a source or drain, with a met1 strip over its whole width.
    The finger width w / nf is snapped to the grid.
    Each gate finger has a licon where it meets a bar, and each bar carries li and met1.
    """

    def __init__(self, c, x, y, w, l, nf, kind, gate="top", field_dummies=False):
        self.c, self.x, self.y, self.l, self.nf = c, x, y, l, nf
        self.w = snap(w / nf)
        self.width = (nf + 1) * SD + nf * l
        self.stripes = [x + k * (SD + l) + SD / 2 for k in range(nf + 1)]
        self.fingers = [x + (k + 1) * SD + k * l + l / 2 for k in range(nf)]
        top = y + self.w
        self.top = top

        # diffusion and implants
        c.box("diff", x, y, x + self.width, top)
        implant = "nsdm" if kind == "n" else "psdm"
        c.box(implant, x - 0.125, y - 0.125, x + self.width + 0.125, top + 0.125)
        if kind == "plvt":
            c.box("lvtn", x - 0.18, y - 0.18, x + self.width + 0.18, top + 0.18)

        # gate fingers from bar to bar, or from the bar to an end cap
        bars = {"top": [(top + 0.3, top + 0.63)], "bottom": [(y - 0.63, y - 0.3)]}
        bars["both"] = bars["bottom"] + bars["top"]
        finger_low = y - 0.63 if gate in ("bottom", "both") else y - 0.15
        finger_high = top + 0.63 if gate in ("top", "both") else top + 0.15
        for fx in self.fingers:
            c.box("poly", fx - l / 2, finger_low, fx + l / 2, finger_high)

        # bars with a contact on each finger
        overhang = 0.1 if l < 2 * 0.165 else 0.0
        self.gate_x1 = self.fingers[0] - l / 2 - overhang
        self.gate_x2 = self.fingers[-1] + l / 2 + overhang
        self.gate_ys = []
        for low, high in bars[gate]:
            middle = (low + high) / 2
            self.gate_ys.append(middle)
            c.box("poly", self.gate_x1, low, self.gate_x2, high)
            c.box("npc", self.gate_x1 - 0.02, low - 0.1, self.gate_x2 + 0.02, high + 0.1)
            for fx in self.fingers:
                square(c, "licon", fx, middle, CONTACT)
                square(c, "mcon", fx, middle, CONTACT)
            c.box("li", self.fingers[0] - 0.165, middle - 0.085, self.fingers[-1] + 0.165, middle + 0.085)
            c.box("met1", self.gate_x1, low, self.gate_x2, high)
        self.gate_y = self.gate_ys[0]

        # source and drain stripes
        for sx in self.stripes:
            contacts_along(c, "licon", sx, y + 0.06, top - 0.06, 0.34)
            c.box("li", sx - 0.085, y + 0.06 - 0.02, sx + 0.085, top - 0.06 + 0.02)
            contacts_along(c, "mcon", sx, y + 0.1, top - 0.1, 0.36)
            c.box("met1", sx - 0.13, y + 0.04, sx + 0.13, top - 0.04)

        # poly on field at each end, contacted above the diffusion
        self.dummies = []
        if field_dummies:
            for dx in (x - FIELD_SPACE - l / 2, x + self.width + FIELD_SPACE + l / 2):
                c.box("poly", dx - l / 2, y - 0.15, dx + l / 2, top + 0.63)
                c.box("npc", dx - l / 2 - 0.1, top + 0.2, dx + l / 2 + 0.1, top + 0.73)
                square(c, "licon", dx, top + 0.465, CONTACT)
                self.dummies.append(dx)

    def bar(self, stripes, y, extend=()):
        """A met2 bar at height y joining the stripes listed by index."""
        xs = [self.stripes[k] for k in stripes] + list(extend)
        for k in stripes:
            via1(self.c, self.stripes[k], y)
        self.c.box("met2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)
        return xs

    def tie_dummies(self, ring_y):
        """Join the dummy poly to the ring above it in li."""
        for dx in self.dummies:
            self.c.box("li", dx - 0.165, self.top + 0.38, dx + 0.165, ring_y + 0.1)

    def strap_gates(self, x):
        """Join the gate bars in met1 down a strip at x beside the device."""
        low, high = min(self.gate_ys), max(self.gate_ys)
        for y in self.gate_ys:
            self.c.box("met1", min(self.gate_x1, x - 0.15), y - 0.165, max(self.gate_x2, x + 0.15), y + 0.165)
        self.c.box("met1", x - 0.15, low - 0.165, x + 0.15, high + 0.165)


def ring(c, x1, y1, x2, y2, kind):
    """A tap ring 0.29 wide whose inner edge is the given box, with li, mcon and met1 all round.

    kind "n" is an n-tap ring, drawn inside an n-well that it encloses by 0.18;
    kind "p" a p-tap ring.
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
        c.box("met1", a, b, d, e)
        if name in ("bottom", "top"):
            contacts_across(c, "licon", a + 0.5, d - 0.5, (b + e) / 2, 0.34)
            contacts_across(c, "mcon", a + 0.5, d - 0.5, (b + e) / 2, 0.36)
        else:
            contacts_along(c, "licon", (a + d) / 2, b + 0.5, e - 0.5, 0.34)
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

    The bottom plate (met3) is drawn by the caller.
    """
    c.box("capm", x, y, x + size, y + size)
    c.box("met4", x + 0.195, y + 0.195, x + size - 0.195, y + size - 0.195)
    inset = 0.45
    count = int((size - 2 * inset - 0.2) / 0.4) + 1

    # Snap the first cut, because a unit of odd size in grid steps would put every cut half a step off
    start_x = snap(x + size / 2 - (count - 1) * 0.2)
    start_y = snap(y + size / 2 - (count - 1) * 0.2)
    for i in range(count):
        for j in range(count):
            cx, cy = start_x + i * 0.4, start_y + j * 0.4
            c.box("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)


class MimArray:
    """One half of a common-centroid array of MIM units, at u = |x|.

    The array is six columns by four rows across the axis. The inner two rows hold the
    eight units of the two halves as a checkerboard, so the mirror image of one half's
    units is the other half's, and both centroids lie on the axis at mid-height. Every
    other place holds a dummy whose plates are tied to vss.

    Each half reaches its units of the outer column (own) in the gaps beside them, and
    the other half's units of the inner column (other) along the middle row gap and the
    centre gap beside the axis. Top plates are routed on met4. Where the bottom plates
    are split, they are routed the same way on met2, because Magic wants any met3 that
    is not a unit's own plate 1.34 um clear of its capm.
    """

    def __init__(self, c, unit, y0, split):
        self.c, self.unit, self.y0, self.split = c, unit, y0, split
        self.pitch = unit + GAP
        self.column = [(j + 0.5) * self.pitch for j in range(3)]
        self.row = [y0 + i * self.pitch for i in range(4)]
        self.between = [y0 + (i + 1) * self.pitch - GAP / 2 for i in range(3)]
        self.top = y0 + 3 * self.pitch + unit
        self.own_x = 2 * self.pitch
        self.centre_x = {"met4": CENTRE, "met2": CENTRE + 0.2}

    def units(self):
        own = [(1, 1), (2, 0)]
        other = [(1, 0), (2, 1)]
        dummies = [(i, j) for i in range(4) for j in range(3) if (i, j) not in own + other]
        return own, other, dummies

    def corner(self, i, j):
        return self.column[j] - self.unit / 2, self.row[i]

    def plate(self, i, j, facing):
        """Bottom plate of an active unit, widened on the side facing its route to carry via2."""
        c, unit = self.c, self.unit
        x, y = self.corner(i, j)
        low, high = y - 0.14, y + unit + 0.14
        edge = y - 0.3 if facing < 0 else y + unit + 0.3
        if facing < 0:
            low = y - 0.5
        else:
            high = y + unit + 0.5
        c.box("met3", x - 0.14, low, x + unit + 0.14, high)
        c.box("met2", x + 0.5, edge - 0.2, x + unit - 0.5, edge + 0.2)
        count = int((unit - 1.4) / 0.5) + 1
        for k in range(count):
            square(c, "via2", x + unit / 2 + (k - (count - 1) / 2) * 0.5, edge, 0.2)

    def draw(self):
        c, unit = self.c, self.unit
        own, other, dummies = self.units()
        layers = ("met4", "met2") if self.split else ("met4",)

        # units, with their own bottom plates where split
        for i, j in own + other + dummies:
            x, y = self.corner(i, j)
            mim_unit(c, x, y, unit)
        if self.split:
            for (i, j), facing in zip(own + other, (-1, 1, 1, -1)):
                self.plate(i, j, facing)

        # own units: stubs into the gaps below and above, joined down the outer gap
        for layer in layers:
            x = self.column[1]
            c.wire(layer, x, self.row[1] + 0.5, x, self.between[0], 1.0)
            c.wire(layer, x, self.between[0], self.own_x, self.between[0], 0.5)
            x = self.column[0]
            c.wire(layer, x, self.row[2] + unit - 0.5, x, self.between[2], 1.0)
            c.wire(layer, x, self.between[2], self.own_x, self.between[2], 0.5)
            c.wire(layer, self.own_x, self.between[0], self.own_x, self.between[2], 0.5)

        # other units: stubs into the middle gap, along it to the centre gap
        for layer in layers:
            x = self.column[0]
            c.wire(layer, x, self.row[1] + unit - 0.5, x, self.between[1], 1.0)
            x = self.column[1]
            c.wire(layer, x, self.row[2] + 0.5, x, self.between[1], 1.0)
            middle = self.between[1]
            c.box(layer, self.centre_x[layer] - 0.15, middle - 0.25, x + 0.25, middle + 0.25)

        # dummies: top plate to the bottom plate outside the capm
        for i, j in dummies:
            x, y = self.corner(i, j)
            if i == 0:
                tie = (x + unit / 2, y - 0.35)
            elif i == 3:
                tie = (x + unit / 2, y + unit + 0.35)
            else:
                tie = (x + unit + 0.35, y + unit / 2)
            c.wire("met4", x + unit / 2, y + unit / 2, *tie, 1.0)
            via3(c, *tie)

    def dummy_plates(self, rail):
        """One bottom plate under every dummy, a ring around the active units joined to the vss rail."""
        c, unit, pitch = self.c, self.unit, self.pitch
        low, high = self.y0 - 0.8, self.top + 0.8
        c.box("met3", 0.0, low, rail, self.y0 + unit + 0.14)
        c.box("met3", 0.0, self.row[3] - 0.14, rail, high)
        c.box("met3", 2 * pitch + GAP / 2 - 0.14, low, rail, high)


def resistor_stripe(c, x, y, body):
    """One res_high_po stripe 0.35 wide, body from y to y + body, heads beyond."""
    half = RESISTOR_WIDTH / 2
    head = 2.08
    c.box("poly", x - half, y - head, x + half, y + body + head)
    c.box("polyres", x - half, y, x + half, y + body)
    for low, high in ((y - 2.0, y), (y + body, y + body + 2.0)):
        c.box("licon", x - 0.095, low, x + 0.095, high)
        c.box("li", x - half, low - 0.08, x + half, high + 0.08)


def draw_switches(c, suffix):
    """Sampling switch and its dummy, gates contacted at both ends of every finger.

    Returns the dummy, the u of the gate strap and that of the substrate ring's inner edge.
    """
    # Each 6.67 um finger is 44 squares of poly (2.1 kohm at 48 ohm/sq) over 6.7 fF of gate. Fed from
    # both ends, its middle sees 1.1 kohm and 3.4 fF, about 3.6 ps (4.6 ps at slow). The licon and
    # poly neck at each end add 0.8 ps (1.4 ps at slow).
    dummy = Mos(c, 2.6, SWITCH_Y, kind="n", gate="both", **DUMMY)
    switch = Mos(c, dummy.x + dummy.width + 0.71, SWITCH_Y, kind="n", gate="both", **SWITCH)
    strap = switch.x + switch.width + 0.35
    port = strap + 0.55
    hold_y = SWITCH_Y + min(switch.w, dummy.w) - 1.0

    # hold node on the inner drains and the whole dummy
    switch.bar(list(range(1, switch.nf, 2)), hold_y, extend=[dummy.stripes[-1]])
    dummy.bar(list(range(dummy.nf + 1)), hold_y)

    # input on the outer stripes, down to the bottom edge
    switch.bar(list(range(0, switch.nf + 1, 2)), SWITCH_Y + 1.0, extend=[port])
    c.wire("met2", port, SWITCH_Y + 1.0, port, -0.3, 0.32)
    c.label("met2", "in" + suffix, port, -0.2)

    # switch gate bars joined beside it, up to the trk bar
    switch.strap_gates(strap)
    c.wire("met1", strap, switch.gate_ys[1], strap, TRK_Y, 0.3)
    via1(c, strap, TRK_Y)

    # hold riser to the crossing under the hold array
    via2(c, RISER, hold_y)
    c.wire("met3", RISER, hold_y, RISER, HOLDP_CROSS if suffix == "p" else HOLDN_CROSS, 0.4)
    return dummy, strap, port + 0.45


def draw_follower(c, suffix):
    """Follower and replica, each in an n-well ring, with poly dummies at their ends."""
    hold, well, out = "hold" + suffix, "well" + suffix, "out" + suffix
    y = FOLLOWER_Y
    finger = FOLLOWER_FINGER
    ring_low, ring_high = y - 1.13, y + finger + 1.0
    outer = 1.2
    replica_ring = outer + 0.63 + 0.47
    replica_x = replica_ring + 0.4 + FIELD_SPACE + REPLICA["l"]
    replica = Mos(c, replica_x, y, kind="plvt", gate="bottom", field_dummies=True, **REPLICA)
    replica_end = replica_x + replica.width + FIELD_SPACE + REPLICA["l"] + 0.4
    follower_ring = replica_end + 0.47 + 1.27 + 0.47
    follower_x = follower_ring + 0.4 + FIELD_SPACE + FOLLOWER["l"]
    follower = Mos(c, follower_x, y, kind="plvt", gate="bottom", field_dummies=True, **FOLLOWER)
    follower_end = follower_x + follower.width + FIELD_SPACE + FOLLOWER["l"] + 0.4
    outer_end = follower_end + 0.47 + 0.63
    ring(c, replica_ring, ring_low, replica_end, ring_high, "n")
    ring(c, follower_ring, ring_low, follower_end, ring_high, "n")
    ring(c, outer, y - 2.2, outer_end, y + finger + 2.1, "p")
    replica.tie_dummies(ring_high)
    follower.tie_dummies(ring_high)

    # gates of both from the hold column
    hold_x = 2 * HOLD_PITCH
    via3(c, hold_x, follower.gate_y)
    via2(c, hold_x, follower.gate_y)
    c.wire("met2", replica.fingers[0], follower.gate_y, hold_x, follower.gate_y, 0.32)
    via1(c, replica.fingers[0], replica.gate_y)
    for fx in follower.fingers[::2]:
        via1(c, fx, follower.gate_y)

    # drains to vss, with the substrate ring, out to the rail
    follower.bar(list(range(1, follower.nf, 2)), y + 1.0)
    replica.bar([1], y + 1.0, extend=[RAIL])
    via1(c, outer_end + 0.145, y + 1.0)
    via2(c, RAIL, y + 1.0)

    # sources to the output column
    out_x = OUT_COLUMN
    source_y = y + finger - 1.0
    follower.bar(list(range(0, follower.nf + 1, 2)), source_y, extend=[out_x])
    via2(c, out_x, source_y)
    top = OUTP_BAR if suffix == "p" else OUTN_BAR
    c.wire("met3", out_x, source_y, out_x, top, 0.4)
    c.label("met3", out, out_x, y + finger + 1.5)

    # replica source and both ring tops to the well column
    replica.bar([0], source_y, extend=[replica_ring - 0.145])
    via1(c, replica_ring - 0.145, source_y)
    ring_top = ring_high + 0.145
    c.wire("met2", replica_x, ring_top, follower_x + 1.0, ring_top, 0.32)
    via1(c, replica_x, ring_top)
    via1(c, follower_x + 1.0, ring_top)
    well_x = well_column()
    via2(c, well_x, ring_top)
    c.wire("met3", well_x, ring_top, well_x, SOURCE_TOP - REPLICA_SOURCE["w"] + 0.5, 0.4)
    c.label("met3", well, well_x, ring_top + 1.5)

    # neutralization unit beside the follower, top plate on the hold column
    unit_x = NEUTRAL_X
    unit_y = y + 1.6
    mim_unit(c, unit_x, unit_y, NEUTRAL_UNIT)
    c.box("met3", unit_x - 0.14, unit_y - 0.14, unit_x + NEUTRAL_UNIT + 0.14, unit_y + NEUTRAL_UNIT + 0.14)
    c.wire("met4", hold_x, unit_y + NEUTRAL_UNIT / 2, unit_x + 0.5, unit_y + NEUTRAL_UNIT / 2, 0.6)
    c.wire("met4", hold_x, HOLD_Y + HOLD_PITCH, hold_x, unit_y + NEUTRAL_UNIT / 2, 0.5)
    c.label("met4", hold, hold_x, HOLD_TOP + 1.0)

    # bottom plate up to the bar of the other output
    bar = OUTN_BAR if suffix == "p" else OUTP_BAR
    c.wire("met3", NEUTRAL_COLUMN, unit_y + NEUTRAL_UNIT, NEUTRAL_COLUMN, bar, 0.4)
    via2(c, NEUTRAL_COLUMN, bar)


def well_column():
    """The u of the well column, on the drain of the replica source."""
    return source_positions()[0] + SD + REPLICA_SOURCE["l"] + SD / 2


def source_positions():
    """The u of the replica source and the extra device beside the current source row."""
    count = 2 * SOURCE["nf"]
    row = (count + 1) * SD + count * SOURCE["l"]
    replica = row / 2 + 0.65
    extra = replica + 2 * SD + REPLICA_SOURCE["l"] + 0.64
    return replica, extra


def draw_sources(c, suffix):
    """Replica source and extra device of one half, beside the shared current source row."""
    gate = "gate" + suffix
    replica_x, extra_x = source_positions()
    replica = Mos(c, replica_x, SOURCE_TOP - REPLICA_SOURCE["w"], kind="p", gate="top", **REPLICA_SOURCE)
    extra = Mos(c, extra_x, SOURCE_TOP - EXTRA["w"], kind="p", gate="bottom", **EXTRA)

    # sources to vdd, drains to the well and the output
    replica.bar([0], SOURCE_TOP - 2.6)
    extra.bar([0], SOURCE_TOP - 2.6)
    stack(c, replica.stripes[1], SOURCE_TOP - REPLICA_SOURCE["w"] + 0.5, 3)
    via1(c, extra.stripes[1], OUTP_BAR if suffix == "p" else OUTN_BAR)

    # gate of the extra device out to the coupling array
    gate_x = (extra.gate_x1 + extra.gate_x2) / 2
    stack(c, gate_x, extra.gate_y, 4)
    c.wire("met4", gate_x, extra.gate_y, 2 * COUPLING_PITCH, extra.gate_y, 0.5)
    c.label("met4", gate, 2 * COUPLING_PITCH, SOURCE_TOP + 2.0)
    return replica


def draw_coupling(c, suffix):
    """One half of the coupling array, with its exits up to the gate crossing and down to the output bars."""
    array = MimArray(c, COUPLING_UNIT, COUPLING_Y, split=True)
    array.draw()
    array.dummy_plates(RAIL)
    own_bar, other_bar = (OUTN_BAR, OUTP_BAR) if suffix == "p" else (OUTP_BAR, OUTN_BAR)
    other_cross = GATEN_CROSS if suffix == "p" else GATEP_CROSS

    # bottom plates down past the array on met2, then on met3 to the output bars
    below = COUPLING_Y - 2.0
    for x, bar in ((array.own_x, own_bar), (array.centre_x["met2"], other_bar)):
        start = array.between[0] if x == array.own_x else array.between[1]
        c.wire("met2", x, start, x, below, 0.5 if x == array.own_x else 0.3)
        via2(c, x, below)
        c.wire("met3", x, below, x, bar, 0.4)
        via2(c, x, bar)

    # top plates: own gap down to the extra device and up to the resistor, centre gap up to the crossing
    c.wire("met4", array.own_x, SOURCE_TOP - EXTRA["w"] - 0.465, array.own_x, RESISTOR_Y - 1.1, 0.5)
    c.wire("met4", CENTRE, array.between[1], CENTRE, other_cross, 0.3)
    return array


def draw_resistor(c):
    """Bias resistor: stripes joined head to head, inner end to vbp, outer end to the gate, dummy beyond."""
    pitch = 0.83
    stripes = [0.6 + k * pitch for k in range(RESISTOR_SEGMENTS + 1)]
    bottom = RESISTOR_Y
    for x in stripes:
        resistor_stripe(c, x, bottom, RESISTOR_BODY)
    for k in range(RESISTOR_SEGMENTS - 1):
        low, high = (bottom + RESISTOR_BODY, bottom + RESISTOR_BODY + 2.0) if k % 2 == 0 else (bottom - 2.0, bottom)
        c.box("li", stripes[k] - 0.175, low - 0.08, stripes[k + 1] + 0.175, high + 0.08)
    for x in (stripes[0], stripes[RESISTOR_SEGMENTS - 1]):
        contacts_along(c, "mcon", x, bottom - 1.9, bottom - 0.1, 0.36)
        c.box("met1", x - 0.16, bottom - 2.0, x + 0.16, bottom)
    gate_x = stripes[RESISTOR_SEGMENTS - 1]
    stack(c, gate_x, bottom - 1.1, 4)
    c.wire("met4", gate_x, bottom - 1.1, 2 * COUPLING_PITCH, bottom - 1.1, 0.6)

    # dummy stripe, both heads on vss
    dummy = stripes[-1]
    for low in (bottom - 2.0, bottom + RESISTOR_BODY):
        contacts_along(c, "mcon", dummy, low + 0.1, low + 1.9, 0.36)
    c.box("met1", dummy - 0.16, bottom - 2.0, dummy + 0.16, bottom + RESISTOR_BODY + 2.0)
    middle = bottom + RESISTOR_BODY / 2
    via1(c, dummy, middle)
    c.wire("met2", dummy, middle, RAIL, middle, 0.32)
    via2(c, RAIL, middle)
    return stripes


def draw_half(c, suffix):
    """One half of the core at u = |x|, nets named with the suffix."""
    switches = draw_switches(c, suffix)

    # hold array, one half
    hold = MimArray(c, HOLD_UNIT, HOLD_Y, split=False)
    hold.draw()

    draw_follower(c, suffix)
    draw_sources(c, suffix)
    draw_coupling(c, suffix)
    stripes = draw_resistor(c)

    # vss rail, joined to every plate and ring on this side
    c.wire("met3", RAIL, -0.3, RAIL, RESISTOR_Y + RESISTOR_BODY / 2 + 0.5, 1.0)
    c.label("met3", "vss", RAIL, 0.5)
    return switches, hold, stripes


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tha")
    c = Canvas(cell, layout)

    for side, suffix in ((-1, "p"), (1, "n")):
        c.side = side
        (dummy, strap, switch_ring), hold, stripes = draw_half(c, suffix)
    c.side = 1

    # dummy gate bars across the axis, joined on the axis
    low, high = dummy.gate_ys
    for y in (low, high):
        c.box("met1", -dummy.gate_x2, y - 0.165, dummy.gate_x2, y + 0.165)
    c.box("met1", -0.15, low, 0.15, high)
    c.label("met1", "trk_b", 0.0, low)

    # switch gates across the axis above the devices
    c.wire("met2", -strap, TRK_Y, strap, TRK_Y, 0.32)
    c.label("met2", "trk", 0.0, TRK_Y)

    # substrate ring of the switches, out to both vss rails
    ring(c, -switch_ring, SWITCH_Y - 1.2, switch_ring, SWITCH_TOP + 1.9, "p")
    tie = switch_ring + 0.145
    middle = SWITCH_Y + 5.0
    for sign in (-1, 1):
        c.wire("met2", sign * tie, middle, sign * RAIL, middle, 0.32)
        via1(c, sign * tie, middle)
        via2(c, sign * RAIL, middle)

    # hold crossing: holdp on met3 above, holdn on met4 below
    own = 2 * HOLD_PITCH
    c.wire("met4", -own, hold.between[0], -own, HOLDP_CROSS, 0.5)
    c.wire("met4", own, hold.between[0], own, HOLDN_CROSS, 0.5)
    c.wire("met4", -CENTRE, hold.between[1], -CENTRE, HOLDN_CROSS, 0.3)
    c.wire("met4", CENTRE, hold.between[1], CENTRE, HOLDP_CROSS, 0.3)
    c.wire("met3", -own, HOLDP_CROSS, CENTRE, HOLDP_CROSS, 0.5)
    via3(c, -own, HOLDP_CROSS)
    via3(c, CENTRE, HOLDP_CROSS)
    c.wire("met4", -CENTRE, HOLDN_CROSS, own, HOLDN_CROSS, 0.5)
    via3(c, RISER, HOLDN_CROSS)

    # vss plate under the hold array, out to both rails
    c.box("met3", -RAIL, HOLD_Y - 0.8, RAIL, HOLD_TOP + 0.8)

    # current sources of both halves in one row, sources on vdd between every pair of fingers
    count = 2 * SOURCE["nf"]
    width = (count + 1) * SD + count * SOURCE["l"]
    sources = Mos(c, -width / 2, SOURCE_TOP - SOURCE["w"] / SOURCE["nf"], w=2 * SOURCE["w"],
                  l=SOURCE["l"], nf=count, kind="p", gate="top")

    # drains p n n p n p p n from the left: both centroids on the axis, each half the other's mirror
    outp = [1, 4, 6, 7]
    drains = list(range(1, count + 1, 2))
    sources.bar([drains[k - 1] for k in outp], OUTP_BAR, extend=[-OUT_COLUMN, NEUTRAL_COLUMN])
    sources.bar([d for k, d in enumerate(drains, 1) if k not in outp], OUTN_BAR, extend=[-NEUTRAL_COLUMN, OUT_COLUMN])
    via2(c, -OUT_COLUMN, OUTP_BAR)
    via2(c, OUT_COLUMN, OUTN_BAR)
    inner = source_positions()[1] + 2 * SD + EXTRA["l"] + 0.54
    sources.bar(list(range(0, count + 1, 2)), SOURCE_TOP - 2.6, extend=[-inner - 0.145, inner + 0.145])

    # shared vdd well of the current sources, replica sources and extra devices
    ring(c, -inner, SOURCE_TOP - SOURCE_TALLEST - 0.5, inner, SOURCE_TOP + 1.1, "n")
    for x in (-inner - 0.145, inner + 0.145):
        via1(c, x, SOURCE_TOP - 2.6)
    c.label("met1", "vdd", -inner - 0.145, SOURCE_TOP - 4.0)
    c.label("met1", "vdd", inner + 0.145, SOURCE_TOP - 4.0)

    # bias of every current source, up the axis to the resistors
    bias_reach = source_positions()[0] + SD + REPLICA_SOURCE["l"]
    c.box("met1", -bias_reach, SOURCE_TOP + 0.3, bias_reach, SOURCE_TOP + 0.63)
    c.label("met1", "vbp", 0.0, SOURCE_TOP + 0.465)
    via1(c, 0.0, SOURCE_TOP + 0.465)
    c.wire("met2", 0.0, SOURCE_TOP + 0.465, 0.0, RESISTOR_Y - 1.1, 0.3)
    via1(c, 0.0, RESISTOR_Y - 1.1)
    c.box("met1", -stripes[0] - 0.16, RESISTOR_Y - 1.26, stripes[0] + 0.16, RESISTOR_Y - 0.94)

    # gate crossing: gatep on met3 below, gaten on met4 above
    own = 2 * COUPLING_PITCH
    c.wire("met3", -own, GATEP_CROSS, CENTRE, GATEP_CROSS, 0.5)
    via3(c, -own, GATEP_CROSS)
    via3(c, CENTRE, GATEP_CROSS)
    c.wire("met4", -CENTRE, GATEN_CROSS, own, GATEN_CROSS, 0.5)

    # resistor marker layers over both resistors and their dummies
    outer = stripes[-1] + 0.175
    bottom, top = RESISTOR_Y - 2.08, RESISTOR_Y + RESISTOR_BODY + 2.08
    c.box("rpm", -outer - 0.46, bottom - 0.2, outer + 0.46, top + 0.2)
    c.box("psdm", -outer - 0.11, bottom - 0.11, outer + 0.11, top + 0.11)
    c.box("npc", -outer - 0.095, bottom - 0.095, outer + 0.095, top + 0.095)

    bbox = cell.dbbox()
    c.box("boundary", bbox.left, bbox.bottom, bbox.right, bbox.top)
    layout.write(path)
    print(f"wrote {path}: {bbox.width():.2f} x {bbox.height():.2f} um")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tha.gds")
