"""Layout of the class-AB folded-cascode OTA core (cells/ota.spice), written as GDS."""

import argparse

import gdstk

# LAYERS
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
}
NWELL, DNWELL, DIFF, TAP, POLY, LICON, NPC, LI1, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, VIA4, MET5, CAPM, NSDM, PSDM = (
    LAYERS[name] for name in ("nwell", "dnwell", "diff", "tap", "poly", "licon", "npc", "li", "mcon", "met1", "via1",
                              "met2", "via2", "met3", "via3", "met4", "via4", "met5", "capm", "nsdm", "psdm"))
LABEL_TYPE = 5
GRID = 0.005

# RULES USED
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
GATE_TO_CONTACT = 0.055
DIFF_END = 0.06
DIFF_SPACE = 0.27
ENDCAP = 0.13
IMPLANT = 0.125
WELL = 0.18
COLUMN = 0.26
BUS = 0.4
BUS_PITCH = 0.7
GATE_BUS_PITCH = 1.0  # wider, to keep the floating gates' buses off their neighbours
BUS_GAP = 0.45
CUT1 = 0.15
CUT2 = 0.2
TRUNK = 0.6
TRUNK_PITCH = 1.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Layout:
    """Flat list of shapes in one cell, drawn through a placement (shift and optional mirror in y)."""

    def __init__(self, cell):
        self.cell = cell
        self.dx = 0.0
        self.dy = 0.0
        self.mirror = False

    def place(self, dx, dy, mirror=False):
        self.dx, self.dy, self.mirror = dx, dy, mirror

    def point(self, x, y):
        return snap(self.dx + x), snap(self.dy + (-y if self.mirror else y))

    def rect(self, layer, x0, y0, x1, y1):
        (ax, ay), (bx, by) = self.point(x0, y0), self.point(x1, y1)
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((min(ax, bx), min(ay, by)), (max(ax, bx), max(ay, by)),
                                      layer=number, datatype=datatype))

    def via(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# SHAPES
def box(cell, layer, x0, y0, x1, y1):
    corners = (snap(x0), snap(y0), snap(x1), snap(y1))
    cell.add(gdstk.rectangle(corners[:2], corners[2:], layer=layer[0], datatype=layer[1]))
    return corners


def cut(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts_along(start, stop, size, pitch, enclosure):
    count = max(1, int((stop - start - 2 * enclosure - size) / pitch) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


def ring(cell, layer, x0, y0, x1, y1, width):
    box(cell, layer, x0, y0, x1, y0 + width)
    box(cell, layer, x0, y1 - width, x1, y1)
    box(cell, layer, x0, y0, x0 + width, y1)
    box(cell, layer, x1 - width, y0, x1, y1)


def via_array(cell, layer, x0, y0, x1, y1, size, space):
    pitch = size + space
    columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
    left = snap(x0 + (x1 - x0 - (columns * pitch - space)) / 2)
    bottom = snap(y0 + (y1 - y0 - (rows * pitch - space)) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            box(cell, layer, x, y, x + size, y + size)


# DEVICE ROWS
def join_units(units):
    """Concatenate units [net, gate, net, ..., net]; equal end nets share diffusion, others break it."""
    tokens = []
    for unit in units:
        if tokens and tokens[-1] == unit[0]:
            tokens.extend(unit[1:])
        else:
            if tokens:
                tokens.append(None)
            tokens.extend(unit)
    return tokens


class Row:
    """One row of fingers: diffusion with a contact column on every terminal, S/D buses on one side,
    gate buses on the other, a tap strip under the last S/D bus, and a shorted dummy at each end."""

    def __init__(self, kind, width, length, tokens, dummy_gate, sd_buses, gate_buses):
        self.kind = kind
        self.width = width
        self.length = length
        self.sd_buses = sd_buses
        self.gate_buses = gate_buses
        ends = (tokens[0], tokens[-1])
        self.tokens = [ends[0], dummy_gate] + tokens + [dummy_gate, ends[1]]
        self.dummies = (1, len(self.tokens) - 2)
        self.layout_columns()

    def layout_columns(self):
        self.columns = []
        self.gates = []
        self.islands = []
        x = DIFF_END
        start = 0.0
        column_next = True
        for index, token in enumerate(self.tokens):
            if token is None:
                end = x - GATE_TO_CONTACT + DIFF_END
                self.islands.append((start, end))
                start = end + DIFF_SPACE
                x = start + DIFF_END
                column_next = True
            elif column_next:
                self.columns.append((x, token, index))
                x += CONTACT + GATE_TO_CONTACT
                column_next = False
            else:
                self.gates.append((x, token, index))
                x += self.length + GATE_TO_CONTACT
                column_next = True
        self.islands.append((start, x - GATE_TO_CONTACT + DIFF_END))
        self.span = self.islands[-1][1]

    def sd_bus_y(self, net):
        return -(BUS_GAP + self.sd_buses.index(net) * BUS_PITCH + BUS / 2)

    def gate_bus_y(self, net):
        return self.width + 0.95 + self.gate_buses.index(net) * GATE_BUS_PITCH + BUS / 2

    def extent(self):
        bottom = self.sd_bus_y(self.sd_buses[-1]) - 0.5
        top = self.gate_bus_y(self.gate_buses[-1]) + BUS / 2 if self.gate_buses else self.width + 0.6
        return bottom, top

    def draw(self, out):
        width = self.width
        implant, other = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        for x0, x1 in self.islands:
            out.rect("diff", x0, 0, x1, width)
        out.rect(implant, -IMPLANT, -IMPLANT, self.span + IMPLANT, width + IMPLANT)

        # Contact columns
        rows = int((width - 2 * DIFF_END - CONTACT) / CONTACT_PITCH + 1e-9) + 1
        contact_span = (rows - 1) * CONTACT_PITCH + CONTACT
        first = snap((width - contact_span) / 2)
        mcons = int((contact_span - CONTACT) / MCON_PITCH + 1e-9) + 1
        mcon_span = (mcons - 1) * MCON_PITCH + CONTACT
        mcon_first = snap(first + (contact_span - mcon_span) / 2)
        for x, net, _ in self.columns:
            for k in range(rows):
                out.rect("licon", x, first + k * CONTACT_PITCH, x + CONTACT, first + k * CONTACT_PITCH + CONTACT)
            out.rect("li", x, first - 0.08, x + CONTACT, first + contact_span + 0.08)
            for k in range(mcons):
                y = mcon_first + k * MCON_PITCH
                out.rect("mcon", x, y, x + CONTACT, y + CONTACT)
            centre = x + CONTACT / 2
            top = mcon_first + mcon_span + 0.06
            bus = self.sd_bus_y(net)
            out.rect("met1", centre - COLUMN / 2, top, centre + COLUMN / 2, bus - CUT1 / 2 - 0.085)
            if net != self.sd_buses[-1]:
                out.via("via1", centre, bus, CUT1)

        # Gates and their heads
        head = width + 0.25
        for x, net, index in self.gates:
            centre = x + self.length / 2
            out.rect("poly", x, -ENDCAP, x + self.length, head + CONTACT + 0.08)
            out.rect("licon", centre - CONTACT / 2, head, centre + CONTACT / 2, head + CONTACT)
            out.rect("li", centre - CONTACT / 2, head - 0.08, centre + CONTACT / 2, head + CONTACT + 0.09)
            if index in self.dummies:
                outer = self.columns[0] if index == self.dummies[0] else self.columns[-1]
                left, right = sorted((outer[0], centre - CONTACT / 2))
                out.rect("li", left, head - 0.08, right + CONTACT, head + CONTACT + 0.09)
                out.rect("li", outer[0], first, outer[0] + CONTACT, head + CONTACT + 0.09)
                continue
            out.rect("mcon", centre - CONTACT / 2, head, centre + CONTACT / 2, head + CONTACT)
            bus = self.gate_bus_y(net)
            out.rect("met1", centre - COLUMN / 2, head - 0.06, centre + COLUMN / 2, bus + CUT1 / 2 + 0.085)
            out.via("via1", centre, bus, CUT1)
        out.rect("npc", self.gates[0][0] - 0.1, head - 0.1, self.gates[-1][0] + self.length + 0.1,
                 head + CONTACT + 0.1)

        # S/D and gate buses
        buses = []
        for net, y in [(net, self.sd_bus_y(net)) for net in self.sd_buses] + \
                [(net, self.gate_bus_y(net)) for net in self.gate_buses]:
            out.rect("met2", -0.1, y - BUS / 2, self.span + 0.1, y + BUS / 2)
            (x0, y0), (x1, _) = out.point(-0.1, y), out.point(self.span + 0.1, y)
            buses.append((net, y0, x0, x1))

        # Tap strip under the body bus
        y = self.sd_bus_y(self.sd_buses[-1])
        out.rect("tap", 0, y - 0.25, self.span, y + 0.25)
        out.rect(other, -IMPLANT, y - 0.25 - IMPLANT, self.span + IMPLANT, y + 0.25 + IMPLANT)
        count = int((self.span - 0.4) / CONTACT_PITCH)
        for k in range(count):
            x = 0.2 + k * CONTACT_PITCH
            out.rect("licon", x, y - CONTACT / 2, x + CONTACT, y + CONTACT / 2)
        out.rect("li", 0.12, y - CONTACT / 2, self.span - 0.12, y + CONTACT / 2)
        count = int((self.span - 0.4) / MCON_PITCH)
        for k in range(count):
            x = 0.2 + k * MCON_PITCH
            out.rect("mcon", x, y - CONTACT / 2, x + CONTACT, y + CONTACT / 2)
        out.rect("met1", 0.1, y - 0.2, self.span - 0.1, y + 0.2)
        count = int((self.span - 0.4) / 0.5)
        for k in range(count):
            out.via("via1", 0.3 + k * 0.5, y, CUT1)
        if self.kind == "p":
            out.rect("nwell", -WELL - IMPLANT, y - 0.25 - WELL, self.span + WELL + IMPLANT, width + WELL + 0.02)
        return buses


PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "cmc", "vtail", "vbn", "vbp", "vcn", "vcp", "vprn", "vprp", "pug"]


# TRUNKS
# Vertical met3 on each side of the rows, n-side nets on the left and p-side nets on the right.
LEFT_TRUNKS = ["foldn", "outn", "gn_outn", "gp_outn", "inp", "tail", "vcp", "vcn", "cmc", "vtail", "vdd", "vss"]
RIGHT_TRUNKS = ["foldp", "outp", "gn_outp", "gp_outp", "inn", "tail", "vdd", "vss"]


def trunk_positions(half_width):
    positions = {}
    for side, names in ((-1, LEFT_TRUNKS), (1, RIGHT_TRUNKS)):
        for index, net in enumerate(names):
            positions.setdefault(net, []).append(snap(side * (half_width + 1.0 + index * TRUNK_PITCH)))
    return positions


def draw_trunks(cell, positions, buses, reach):
    """Join each bus to its net's trunks; reach adds the heights where the assembly taps a trunk."""
    spans = {}
    for net, y, x0, x1 in buses:
        for x in positions.get(net, []):
            if x < 0:
                box(cell, MET2, x - CUT2 / 2 - 0.1, y - BUS / 2, x0, y + BUS / 2)
            else:
                box(cell, MET2, x1, y - BUS / 2, x + CUT2 / 2 + 0.1, y + BUS / 2)
            cut(cell, VIA2, x, y, CUT2)
            spans.setdefault(x, []).append(y)
    for x, heights in reach.items():
        spans.setdefault(x, []).extend(heights)
    for x, heights in spans.items():
        box(cell, MET3, x - TRUNK / 2, min(heights) - 0.4, x + TRUNK / 2, max(heights) + 0.4)
    return {x: max(heights) for x, heights in spans.items()}


def unit(source, gate, drain):
    return [source, gate, drain, gate, source]


def pattern(text, units):
    return [units[letter] for letter in text]


def core_rows():
    """The five rows, top to bottom, with the mirror flag that puts their S/D buses up or down.

    The top sources and their cascodes are stacked in one row. Each has 15 fingers a side, the count
    of the bias replica's 10 uA finger, so one single unit of each side closes the row at its end.
    """
    stack = {
        "A": ["vdd", "gp_outn", "topn", "vcp", "outn", "vcp", "topn", "gp_outn", "vdd"],
        "B": ["vdd", "gp_outp", "topp", "vcp", "outp", "vcp", "topp", "gp_outp", "vdd"],
        "a": ["outn", "vcp", "topn", "gp_outn", "vdd"],
        "b": ["vdd", "gp_outp", "topp", "vcp", "outp"],
    }
    cascode = {"A": unit("foldn", "vcn", "outn"), "B": unit("foldp", "vcn", "outp")}
    sink = {
        "A": unit("vss", "gn_outn", "foldn"), "B": unit("vss", "gn_outp", "foldp"),
        "C": unit("vss", "cmc", "foldn"), "D": unit("vss", "cmc", "foldp"),
    }
    pair = {"A": unit("tail", "inp", "foldn"), "B": unit("tail", "inn", "foldp")}
    tail = {"A": unit("vdd", "vtail", "tail")}
    return [
        (Row("p", 7.35, 0.5, join_units(pattern("a" + "BA" * 7 + "b", stack)), "vdd",
             ["topn", "topp", "outn", "outp", "vdd"], ["gp_outn", "vcp", "gp_outp"]), True),
        (Row("n", 1.55, 0.5, join_units(pattern("ABBAABBABAABBAAB", cascode)), "vss",
             ["outn", "outp", "foldn", "foldp", "vss"], ["vcn"]), False),
        (Row("n", 1.65, 0.5, join_units(pattern("ABCDBA" "BADCAB" "ABCDBA" "BADCAB" "ABCDBA", sink)), "vss",
             ["foldn", "foldp", "vss"], ["gn_outn", "cmc", "gn_outp"]), True),
        (Row("p", 6.1, 0.3, join_units(pattern("ABBA" * 8, pair)), "tail",
             ["foldn", "foldp", "tail"], ["inp", "tail", "inn"]), False),
        (Row("p", 5.0, 1.0, join_units(pattern("A" * 15, tail)), "vdd",
             ["tail", "vdd"], ["vtail"]), False),
    ]


# GATE BIAS ROW
# One diffusion strip, shared as body | switch | drain | resistor | body | resistor | drain | switch | body.
# The resistor gates join in a poly bar below the strip and the switch gates in one above it, so every
# wire leaves the row symmetric about its middle and both floating gates of the pair see the same coupling.
DEVICE_WIDTH = 1.0
SWITCH_LENGTH = 0.15
RESISTOR_LENGTH = 2.0
CONTACT_LENGTH = 0.29
BAR_HEIGHT = 0.3
RESISTOR_BAR = -0.5
SWITCH_BAR = 1.35
TAP_WIDTH = 0.41
TAP_TOP = -0.7
RESISTOR_CONTACT_OFFSET = 1.0
ROW_LENGTH = 5 * CONTACT_LENGTH + 2 * SWITCH_LENGTH + 2 * RESISTOR_LENGTH
ROW_BOTTOM = TAP_TOP - TAP_WIDTH
ROW_TOP = SWITCH_BAR + BAR_HEIGHT


def contact_column(cell, x, y0, y1):
    for y in cuts_along(y0, y1, 0.17, 0.34, 0.06):
        cut(cell, LICON, x, y, 0.17)
    box(cell, LI1, x - 0.085, y0 - 0.005, x + 0.085, y1 + 0.005)


def poly_contact(cell, x, y):
    cut(cell, LICON, x, y, 0.17)
    box(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, LI1, x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    cut(cell, MCON, x, y, 0.17)


def draw_bias_row(cell, x, y):
    edges = [x]
    for length in (CONTACT_LENGTH, SWITCH_LENGTH, CONTACT_LENGTH, RESISTOR_LENGTH, CONTACT_LENGTH,
                   RESISTOR_LENGTH, CONTACT_LENGTH, SWITCH_LENGTH, CONTACT_LENGTH):
        edges.append(edges[-1] + length)
    columns = [(edges[i] + edges[i + 1]) / 2 for i in (0, 2, 4, 6, 8)]
    middle = columns[2]
    top = y + DEVICE_WIDTH
    implant_edge = y + (RESISTOR_BAR + BAR_HEIGHT) / 2 - 0.05

    # diffusion and body tap
    box(cell, DIFF, edges[0], y, edges[-1], top)
    box(cell, NSDM, edges[0] - 0.2, implant_edge, edges[-1] + 0.2, top + 0.2)
    tap_top = y + TAP_TOP
    tap_bottom = tap_top - TAP_WIDTH
    tap_y = (tap_bottom + tap_top) / 2
    box(cell, TAP, edges[0], tap_bottom, edges[-1], tap_top)
    box(cell, PSDM, edges[0] - 0.2, tap_bottom - 0.2, edges[-1] + 0.2, implant_edge)
    for tap_x in cuts_along(edges[0], edges[-1], 0.17, 0.34, 0.12):
        cut(cell, LICON, tap_x, tap_y, 0.17)
    box(cell, LI1, edges[0], tap_y - 0.085, edges[-1], tap_y + 0.085)

    # gates
    resistor_bar = y + RESISTOR_BAR
    switch_bar = y + SWITCH_BAR
    for left in (edges[3], edges[5]):
        box(cell, POLY, left, resistor_bar, left + RESISTOR_LENGTH, top + 0.13)
    box(cell, POLY, edges[3], resistor_bar, edges[6], resistor_bar + BAR_HEIGHT)
    for left in (edges[1], edges[7]):
        box(cell, POLY, left, y - 0.13, left + SWITCH_LENGTH, switch_bar)
    box(cell, POLY, edges[1], switch_bar, edges[8], switch_bar + BAR_HEIGHT)

    # sources down to the body tap, drains up on first metal
    for index, column in enumerate(columns):
        contact_column(cell, column, y, top)
        if index in (0, 2, 4):
            box(cell, LI1, column - 0.085, tap_y, column + 0.085, y)
        else:
            cut(cell, MCON, column, y + DEVICE_WIDTH / 2, 0.17)

    resistor_gates = [(middle + side * RESISTOR_CONTACT_OFFSET, resistor_bar + BAR_HEIGHT / 2) for side in (-1, 1)]
    for contact in resistor_gates:
        poly_contact(cell, *contact)
    switch_gate = (middle, switch_bar + BAR_HEIGHT / 2)
    poly_contact(cell, *switch_gate)
    body = (middle, tap_y)
    cut(cell, MCON, *body, 0.17)
    return {
        "drain_n": (columns[1], y + DEVICE_WIDTH / 2),
        "drain_p": (columns[3], y + DEVICE_WIDTH / 2),
        "resistor_gates": resistor_gates,
        "switch_gate": switch_gate,
        "body": body,
        "switch_bar": (edges[1], edges[8], switch_bar),
    }


# GATE BIAS BLOCK
# Two p-wells on one deep n-well, vbn devices on the left and vbp on the right, with a bare n-well
# strip between them. The n-well ring holds the vdd taps, the p-tap guard ring outside it is vss.
GUARD_WIDTH = 0.41
GUARD_GAP = 0.2
DNWELL_OUTSIDE = 0.4
DNWELL_INSIDE = 1.03
WELL_MARGIN = 0.35
DIVIDER_WIDTH = 0.84
OUTER_STUB = 0.3


def tap_ring(cell, implant, x0, y0, x1, y1):
    ring(cell, TAP, x0, y0, x1, y1, GUARD_WIDTH)
    ring(cell, implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT, GUARD_WIDTH + 2 * IMPLANT)
    half = GUARD_WIDTH / 2
    for y_line in (y0 + half, y1 - half):
        for x_cut in cuts_along(x0, x1, 0.17, 0.5, 0.12):
            cut(cell, LICON, x_cut, y_line, 0.17)
    side_cuts = cuts_along(y0 + GUARD_WIDTH, y1 - GUARD_WIDTH, 0.17, 0.5, 0.12)
    for x_line in (x0 + half, x1 - half):
        for y_cut in side_cuts:
            cut(cell, LICON, x_line, y_cut, 0.17)
    ring(cell, LI1, x0 + half - 0.085, y0 + half - 0.085, x1 - half + 0.085, y1 - half + 0.085, 0.17)

    # side straps
    straps = []
    for x_line in (x0 + half, x1 - half):
        for y_cut in side_cuts:
            cut(cell, MCON, x_line, y_cut, 0.17)
        straps.append(box(cell, MET1, x_line - 0.115, y0 + GUARD_WIDTH, x_line + 0.115, y1 - GUARD_WIDTH))
    return straps


def draw_gate_bias(cell, x, y):
    hole_width = ROW_LENGTH + 2 * WELL_MARGIN
    hole_height = ROW_TOP - ROW_BOTTOM + 2 * WELL_MARGIN
    ring_width = DNWELL_OUTSIDE + DNWELL_INSIDE
    margin = IMPLANT + GUARD_WIDTH + GUARD_GAP + ring_width
    inner = (x + margin, y + margin)
    outer = (inner[0] + 2 * hole_width + DIVIDER_WIDTH, inner[1] + hole_height)
    width = outer[0] - x + margin
    height = outer[1] - y + margin

    # deep n-well and n-well ring
    box(cell, DNWELL, inner[0] - DNWELL_INSIDE, inner[1] - DNWELL_INSIDE,
        outer[0] + DNWELL_INSIDE, outer[1] + DNWELL_INSIDE)
    ring(cell, NWELL, inner[0] - ring_width, inner[1] - ring_width,
         outer[0] + ring_width, outer[1] + ring_width, ring_width)
    divider = inner[0] + hole_width
    box(cell, NWELL, divider, inner[1], divider + DIVIDER_WIDTH, outer[1])
    tap_offset = ring_width / 2 + GUARD_WIDTH / 2
    vdd_straps = tap_ring(cell, NSDM, inner[0] - tap_offset, inner[1] - tap_offset,
                          outer[0] + tap_offset, outer[1] + tap_offset)

    # guard ring
    vss_straps = tap_ring(cell, PSDM, x + IMPLANT, y + IMPLANT, x + width - IMPLANT, y + height - IMPLANT)

    # devices and their wires to the block edge
    ports = {"vdd": vdd_straps, "vss": vss_straps}
    row_y = inner[1] + WELL_MARGIN - ROW_BOTTOM
    bars = []
    for index, (body, drain_n, drain_p, gate) in enumerate((("vbn", "gn_outn", "gn_outp", "vprn"),
                                                            ("vbp", "gp_outn", "gp_outp", "vprp"))):
        nodes = draw_bias_row(cell, inner[0] + WELL_MARGIN + index * (hole_width + DIVIDER_WIDTH), row_y)
        for net, (node_x, node_y) in ((drain_n, nodes["drain_n"]), (drain_p, nodes["drain_p"]),
                                      ("pug", nodes["switch_gate"])):
            ports.setdefault(net, []).append(
                box(cell, MET1, node_x - 0.115, node_y - 0.145, node_x + 0.115, y + height))
        for net, (node_x, node_y) in [(gate, contact) for contact in nodes["resistor_gates"]] + [(body, nodes["body"])]:
            ports.setdefault(net, []).append(box(cell, MET1, node_x - 0.115, y, node_x + 0.115, node_y + 0.145))
        bars.append(nodes["switch_bar"])

    # power-up gate across the divider
    # The poly bridge makes pug one net inside the block. A short poly stub on each outer side
    # balances the fringe that the bridge adds to the inner drain of each row.
    bar_y = bars[0][2]
    box(cell, POLY, bars[0][1] - 0.1, bar_y, bars[1][0] + 0.1, bar_y + BAR_HEIGHT)
    box(cell, POLY, inner[0] - OUTER_STUB, bar_y, bars[0][0] + 0.1, bar_y + BAR_HEIGHT)
    box(cell, POLY, bars[1][1] - 0.1, bar_y, outer[0] + OUTER_STUB, bar_y + BAR_HEIGHT)
    return ports, (snap(width), snap(height))


# UNIT MIM CELL
UNIT = 9.95
GAP = 1.6  # plates of different nets need 1.2 um (capm.2b), and Magic wants 1.34 um from a foreign capm; one pitch everywhere
PITCH = UNIT + GAP
SPLIT = 1.6  # more space where an inp plate faces an inn plate, whose coupling counts twice at the OTA input
ENCLOSURE = 0.14
MARGIN = 1.0
COLUMNS = 11
ROWS = 6
RING_BAND = 3.0

# Interior rows from bottom to top, columns left to right. Ring positions are dummies, and
# "dummy" marks the two interior spares, stacked at the centre column of the two lower rows.
PLACEMENT = [
    ["cb2", "cb1", "cb2", "cb2", "dummy", "cb1", "cb1", "cb2", "cb2"],
    ["cb4", "cb4", "cb3", "cb3", "dummy", "cb4", "cb4", "cb3", "cb4"],
    ["cb4", "cb3", "cb4", "cb3", "cb4", "cb3", "cb4", "cb3", "cb4"],
    ["cb2", "cb1", "cb2", "cb1", "cb2", "cb1", "cb2", "cb1", "cb2"],
]
TOP_PLATE = {"cb1": "gn_outn", "cb2": "gp_outn", "cb3": "gn_outp", "cb4": "gp_outp"}

# Top plate lines inside a unit, from its lower edge. Rows with their lines high leave the low
# band free and the other way round, so the spares get a free band on both sides of their gap.
# The line next to the ring belongs to Cb1 in one inp row and to Cb2 in the other, so both
# share the ring's coupling.
LINES_HIGH = {"outer": (6.75, 7.95), "middle": (4.75, 5.95)}
LINES_LOW = {"outer": (2.0, 3.2), "middle": (4.0, 5.2)}
ROW_LINES = [
    (LINES_LOW, {"outer": "cb2", "middle": "cb1"}),
    (LINES_HIGH, {"outer": "cb4", "middle": "cb3"}),
    (LINES_LOW, {"outer": "cb3", "middle": "cb4"}),
    (LINES_HIGH, {"outer": "cb1", "middle": "cb2"}),
]

# Top plates leave on met5 at these gaps (gap k lies right of interior column k), up to the core
RISERS = {"gp_outn": 1, "gn_outn": 2, "gn_outp": 5, "gp_outp": 6}


def draw_capacitors(cell, x, y):
    """Draws the array with its lower left corner at (x, y); returns each port's layer and rectangle."""
    def unit_x(column):
        return x + MARGIN + column * PITCH

    def unit_y(row):
        return y + MARGIN + row * PITCH + SPLIT * ((row >= 2) + (row >= 4))

    def gap_x(column):
        return unit_x(column + 1) + UNIT + GAP / 2

    width = 2 * MARGIN + COLUMNS * PITCH - GAP
    height = 2 * MARGIN + ROWS * PITCH - GAP + 2 * SPLIT
    ports = {}

    # UNIT CELLS
    for row in range(ROWS):
        for column in range(COLUMNS):
            box(cell, CAPM, unit_x(column), unit_y(row), unit_x(column) + UNIT, unit_y(row) + UNIT)

    # DUMMY RING BOTTOM PLATE
    inner_left = unit_x(1) - GAP + ENCLOSURE
    inner_right = unit_x(COLUMNS - 1) - ENCLOSURE
    inner_bottom = unit_y(1) - GAP + ENCLOSURE
    inner_top = unit_y(ROWS - 1) - ENCLOSURE
    outer = gdstk.rectangle((snap(x), snap(y)), (snap(x + width), snap(y + height)))
    hole = gdstk.rectangle((snap(inner_left), snap(inner_bottom)), (snap(inner_right), snap(inner_top)))
    spare_left = unit_x(5) - ENCLOSURE
    spare_right = unit_x(5) + UNIT + ENCLOSURE
    spares = gdstk.rectangle((snap(spare_left), snap(inner_bottom)), (snap(spare_right), snap(unit_y(2) + UNIT + ENCLOSURE)))
    ring = gdstk.boolean(gdstk.boolean(outer, hole, "not"), spares, "or", layer=MET3[0], datatype=MET3[1])
    cell.add(*ring)

    # DUMMY RING TOP PLATE AND SHORT
    # The ring's met4 keeps to the outer part of its units, away from the top plate lines.
    setback = UNIT - RING_BAND
    hole = gdstk.rectangle((snap(unit_x(1) - GAP - setback), snap(unit_y(1) - GAP - setback)), (snap(unit_x(COLUMNS - 1) + setback), snap(unit_y(ROWS - 1) + setback)))
    cell.add(*gdstk.boolean(outer, hole, "not", layer=MET4[0], datatype=MET4[1]))
    for row in range(ROWS):
        for column in range(COLUMNS):
            left, bottom = unit_x(column), unit_y(row)
            if row == 0:
                via_array(cell, VIA3, left + 0.3, bottom + 0.3, left + UNIT - 0.3, bottom + RING_BAND - 0.3, 0.2, 0.2)
            elif row == ROWS - 1:
                via_array(cell, VIA3, left + 0.3, bottom + UNIT - RING_BAND + 0.3, left + UNIT - 0.3, bottom + UNIT - 0.3, 0.2, 0.2)
            elif column == 0:
                via_array(cell, VIA3, left + 0.3, bottom + 0.3, left + RING_BAND - 0.3, bottom + UNIT - 0.3, 0.2, 0.2)
            elif column == COLUMNS - 1:
                via_array(cell, VIA3, left + UNIT - RING_BAND + 0.3, bottom + 0.3, left + UNIT - 0.3, bottom + UNIT - 0.3, 0.2, 0.2)
    for edge_y in (y + 0.4, y + height - 0.6):
        via_array(cell, VIA3, x + MARGIN, edge_y, x + width - MARGIN, edge_y + 0.2, 0.2, 0.8)
    for edge_x in (x + 0.4, x + width - 0.6):
        via_array(cell, VIA3, edge_x, y + MARGIN, edge_x + 0.2, y + height - MARGIN, 0.2, 0.8)

    # SPARE TOP PLATE AND SHORT
    spare_x = unit_x(5)
    band_bottom = unit_y(1) + LINES_LOW["middle"][1] + 0.5
    band_top = unit_y(2) + LINES_HIGH["middle"][0] - 0.5
    box(cell, MET4, spare_x, band_bottom, spare_x + UNIT, band_top)
    via_array(cell, VIA3, spare_x + 0.3, band_bottom + 0.2, spare_x + UNIT - 0.3, unit_y(1) + UNIT - 0.3, 0.2, 0.2)
    via_array(cell, VIA3, spare_x + 0.3, unit_y(2) + 0.3, spare_x + UNIT - 0.3, band_top - 0.2, 0.2, 0.2)
    via_array(cell, VIA3, spare_x + 0.3, unit_y(1) + UNIT + 0.5, spare_x + UNIT - 0.3, unit_y(2) - 0.5, 0.2, 0.2)

    # BOTTOM PLATES
    # The spares split the lower inp row in two and notch the inn plate from below.
    row_left = unit_x(1) - ENCLOSURE
    row_right = unit_x(COLUMNS - 2) + UNIT + ENCLOSURE
    notch_left = spare_left - GAP + 2 * ENCLOSURE
    notch_right = spare_right + GAP - 2 * ENCLOSURE
    box(cell, MET3, row_left, unit_y(4) - ENCLOSURE, row_right, unit_y(4) + UNIT + ENCLOSURE)
    box(cell, MET3, row_left, unit_y(1) - ENCLOSURE, notch_left, unit_y(1) + UNIT + ENCLOSURE)
    box(cell, MET3, notch_right, unit_y(1) - ENCLOSURE, row_right, unit_y(1) + UNIT + ENCLOSURE)
    plate = gdstk.rectangle((snap(row_left), snap(unit_y(2) - ENCLOSURE)), (snap(row_right), snap(unit_y(3) + UNIT + ENCLOSURE)))
    notch = gdstk.rectangle((snap(notch_left), snap(unit_y(2) - ENCLOSURE)), (snap(notch_right), snap(unit_y(3) - ENCLOSURE)))
    cell.add(*gdstk.boolean(plate, notch, "not", layer=MET3[0], datatype=MET3[1]))

    # BOTTOM PLATE EXITS
    # inp joins its two rows up the gap right of column 0 and its right half through a stub
    # from the gap under the lower row, inn goes up the gap right of column 7.
    half = 0.3
    channel = unit_y(1) - GAP / 2
    inp_x = gap_x(0)
    box(cell, MET2, inp_x - half, channel - half, inp_x + half, y + height)
    box(cell, MET2, inp_x - half, channel - half, gap_x(5) + half, channel + half)
    box(cell, MET2, gap_x(5) - half, channel - half, gap_x(5) + half, unit_y(1) + UNIT)
    for via_x, row in ((inp_x, 4), (inp_x, 1), (gap_x(5), 1)):
        via_array(cell, VIA2, via_x - 0.1, unit_y(row) + 0.4, via_x + 0.1, unit_y(row) + UNIT - 0.4, 0.2, 0.2)
    inn_x = gap_x(7)
    box(cell, MET2, inn_x - half, unit_y(2), inn_x + half, y + height)
    via_array(cell, VIA2, inn_x - 0.1, unit_y(2) + 0.4, inn_x + 0.1, unit_y(3) + UNIT - 0.4, 0.2, 0.2)
    ports["inp"] = (MET2, (snap(inp_x - half), snap(y + height - MARGIN), snap(inp_x + half), snap(y + height)))
    ports["inn"] = (MET2, (snap(inn_x - half), snap(y + height - MARGIN), snap(inn_x + half), snap(y + height)))

    # TOP PLATE LINES
    line_left = unit_x(1)
    line_right = unit_x(COLUMNS - 2) + UNIT
    line_rows = {}
    for index, (lines, owners) in enumerate(ROW_LINES):
        row = index + 1
        for place, (low, high) in lines.items():
            bottom, top = unit_y(row) + low, unit_y(row) + high
            box(cell, MET4, line_left, bottom, line_right, top)
            line_rows.setdefault(TOP_PLATE[owners[place]], []).append((bottom, top))
            for column, device in enumerate(PLACEMENT[index]):
                if device == owners[place]:
                    left = unit_x(column + 1)
                    via_array(cell, VIA3, left + 0.3, bottom + 0.065, left + UNIT - 0.3, top - 0.065, 0.2, 0.2)

    # TOP PLATE RISERS
    for net, gap in RISERS.items():
        center = gap_x(gap)
        spans = line_rows[net]
        for bottom, top in spans:
            via_array(cell, VIA4, center - 0.4, bottom + 0.19, center + 0.4, top - 0.19, 0.8, 0.8)
        box(cell, MET5, center - 0.8, min(bottom for bottom, top in spans) - 0.5, center + 0.8, y + height)
        ports[net] = (MET5, (snap(center - 0.8), snap(y + height - MARGIN), snap(center + 0.8), snap(y + height)))

    ports["vss"] = (MET3, (snap(x), snap(y + height - MARGIN), snap(x + width), snap(y + height)))
    return ports, (snap(width), snap(height))


# ASSEMBLY
# Device rows on top, then the floating-gate lines on met4, the input lines on met2, the gate bias
# block and the capacitor array below, all joined through the trunks at the sides of the rows.
GATE_LINES = ["gp_outn", "gn_outn", "gn_outp", "gp_outp"]
LINE_PITCH = 1.8
LINE = 1.2


def via_stack(cell, x, y):
    """met1 to met4 at one point."""
    box(cell, MET1, x - 0.145, y - 0.2, x + 0.145, y + 0.2)
    cut(cell, VIA1, x, y, CUT1)
    box(cell, MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    cut(cell, VIA2, x, y, CUT2)
    box(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    cut(cell, VIA3, x, y, CUT2)


def centre(rectangle):
    x0, y0, x1, y1 = rectangle
    return snap((x0 + x1) / 2), snap((y0 + y1) / 2)


def draw_core(cell):
    out = Layout(cell)
    y = 0.0
    buses = []
    half_width = 0.0
    for row, mirror in core_rows():
        bottom, top = row.extent()
        height = top - bottom
        if mirror:
            out.place(-row.span / 2, y + bottom, mirror=True)
        else:
            out.place(-row.span / 2, y - top)
        buses += row.draw(out)
        half_width = max(half_width, row.span / 2)
        y -= height + 0.6
    positions = trunk_positions(snap(half_width))
    reach = {}

    # Heights of the lines and blocks below the rows
    line_y = {net: snap(y - 1.0 - index * LINE_PITCH) for index, net in enumerate(GATE_LINES)}
    input_y = snap(y - 1.0 - len(GATE_LINES) * LINE_PITCH)
    _, (bias_width, bias_height) = draw_gate_bias(gdstk.Cell("size"), 0, 0)
    _, (array_width, array_height) = draw_capacitors(gdstk.Cell("size"), 0, 0)
    bias_x = snap(-bias_width / 2)
    bias_y = snap(input_y - 1.5 - bias_height)
    array_y = snap(bias_y - 2.0 - array_height)
    bias_ports, _ = draw_gate_bias(cell, bias_x, bias_y)
    array_ports, _ = draw_capacitors(cell, snap(-array_width / 2), array_y)
    array_top = snap(array_y + array_height)

    # Floating-gate lines: trunk, capacitor riser and gate bias drain on one met4 line each
    for net in GATE_LINES:
        line = line_y[net]
        trunk = positions[net][0]
        riser = centre(array_ports[net][1])[0]
        drain = bias_ports[net][0]
        drain_x = centre(drain)[0]
        left = min(trunk, riser, drain_x) - 0.9
        right = max(trunk, riser, drain_x) + 0.9
        box(cell, MET4, left, line - LINE / 2, right, line + LINE / 2)
        cut(cell, VIA3, trunk, line, CUT2)
        reach.setdefault(trunk, []).append(line)
        box(cell, MET5, riser - 0.8, array_top, riser + 0.8, line + 0.71)
        cut(cell, VIA4, riser, line, 0.8)
        box(cell, MET1, drain[0], drain[3] - 0.2, drain[2], line)
        via_stack(cell, drain_x, line)

    # Input lines from the bottom plates
    for net in ("inp", "inn"):
        x0, y0, x1, y1 = array_ports[net][1]
        trunk = positions[net][0]
        box(cell, MET2, x0, y1 - 0.2, x1, input_y + 0.2)
        box(cell, MET2, min(x0, trunk - 0.2), input_y - 0.2, max(x1, trunk + 0.2), input_y + 0.2)
        cut(cell, VIA2, trunk, input_y, CUT2)
        reach.setdefault(trunk, []).append(input_y)

    # Gate bias supplies, and the capacitor ring on vss
    for index, net in enumerate(("vdd", "vss")):
        height = snap(bias_y + bias_height / 2 + 1.0 - 2.0 * index)
        for strap, trunk in zip(sorted(bias_ports[net]), positions[net]):
            strap_x = centre(strap)[0]
            box(cell, MET1, strap_x - 0.145, height - 0.2, strap_x + 0.145, height + 0.2)
            cut(cell, VIA1, strap_x, height, CUT1)
            box(cell, MET2, min(strap_x, trunk) - 0.2, height - 0.2, max(strap_x, trunk) + 0.2, height + 0.2)
            cut(cell, VIA2, trunk, height, CUT2)
            reach.setdefault(trunk, []).append(height)
    for trunk in positions["vss"]:
        reach[trunk].append(array_top - 0.2)

    tops = draw_trunks(cell, positions, buses, reach)

    # PORT LABELS
    for net in PORTS:
        if net in positions:
            x = positions[net][0]
            cell.add(gdstk.Label(net, (x, snap(tops[x] + 0.2)), layer=MET3[0], texttype=LABEL_TYPE))
        else:
            x, y = centre(bias_ports[net][0])
            cell.add(gdstk.Label(net, (x, y), layer=MET1[0], texttype=LABEL_TYPE))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    draw_core(library.new_cell("ota"))
    library.write_gds(args.gds)


if __name__ == "__main__":
    main()
