"""Layout of the class-AB folded-cascode OTA core (cells/ota.spice), written as GDS."""

import argparse
import math
from pathlib import Path

import gdstk

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "ota.spice"

# LAYERS
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
}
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
    """Shapes in one cell, drawn through a placement: a shift and a flip of either axis."""

    def __init__(self, cell, origin=(0.0, 0.0), flip=(1, 1)):
        self.cell = cell
        self.origin = origin
        self.flip = flip

    def moved(self, dx, dy, flip_x=False, flip_y=False):
        x, y = self.origin[0] + self.flip[0] * dx, self.origin[1] + self.flip[1] * dy
        return Layout(self.cell, (x, y), (self.flip[0] * (-1 if flip_x else 1), self.flip[1] * (-1 if flip_y else 1)))

    def point(self, x, y):
        return snap(self.origin[0] + self.flip[0] * x), snap(self.origin[1] + self.flip[1] * y)

    def rect(self, layer, x0, y0, x1, y1):
        (ax, ay), (bx, by) = self.point(x0, y0), self.point(x1, y1)
        number, datatype = LAYERS[layer]
        corners = (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))
        self.cell.add(gdstk.rectangle(corners[:2], corners[2:], layer=number, datatype=datatype))
        return corners

    def via(self, layer, x, y, size):
        return self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vias(self, layer, x0, y0, x1, y1, size, space):
        """As many cuts as fit in the box, centred in it."""
        pitch = size + space
        columns = int((abs(x1 - x0) - size) / pitch + 1e-6) + 1
        rows = int((abs(y1 - y0) - size) / pitch + 1e-6) + 1
        left = (x0 + x1) / 2 - (columns * pitch - space) / 2
        bottom = (y0 + y1) / 2 - (rows * pitch - space) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.rect(layer, x, y, x + size, y + size)

    def ring(self, layer, x0, y0, x1, y1, width):
        self.rect(layer, x0, y0, x1, y0 + width)
        self.rect(layer, x0, y1 - width, x1, y1)
        self.rect(layer, x0, y0, x0 + width, y1)
        self.rect(layer, x1 - width, y0, x1, y1)

    def label(self, text, layer, x, y):
        x, y = self.point(x, y)
        self.cell.add(gdstk.Label(text, (x, y), layer=LAYERS[layer][0], texttype=LABEL_TYPE))


def centre(rectangle):
    x0, y0, x1, y1 = rectangle
    return snap((x0 + x1) / 2), snap((y0 + y1) / 2)


def cuts_along(start, stop, size, pitch, enclosure):
    count = max(1, int((stop - start - 2 * enclosure - size) / pitch) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


# SCHEMATIC SIZES
def read_sizes(path):
    """w, l and finger count of every kit device in the OTA's netlist, by instance name."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("$", 1)[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            sizes[words[0].upper()] = {"w": float(parameters["w"]), "l": float(parameters["l"]),
                                       "m": int(parameters.get("m", "1"))}
        except (KeyError, ValueError) as error:
            raise SystemExit(f"{path}: cannot read the size of {words[0]} ({error})")
    return sizes


class Sizes:
    def __init__(self, path):
        self.path = path
        self.devices = read_sizes(path)

    def get(self, name):
        if name not in self.devices:
            raise SystemExit(f"{self.path}: no device {name}")
        return self.devices[name]

    def pair(self, first, second):
        """The size shared by a device and its copy on the other side."""
        one, other = self.get(first), self.get(second)
        if one != other:
            raise SystemExit(f"{self.path}: {first} and {second} differ ({one} against {other}); "
                             "both halves of the OTA are drawn alike")
        return one

    def fail(self, text):
        raise SystemExit(f"{self.path}: {text}")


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
    gate buses on the other, a tap strip under the body bus, and a dummy on the rail at each end."""

    def __init__(self, kind, width, length, tokens, rail, sd_buses, gate_buses):
        self.kind = kind
        self.width = width
        self.length = length
        self.sd_buses = sd_buses
        self.gate_buses = gate_buses
        if sd_buses[-1] != rail:
            raise ValueError(f"the body bus of a row must be its rail {rail}")

        # Each dummy has its own island unless the row already ends on the rail.
        dummy = [rail, rail, rail]
        self.tokens = join_units([dummy, tokens, dummy])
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

    def fingers(self, gate):
        return sum(1 for _, net, index in self.gates if net == gate and index not in self.dummies)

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
            centre_x = x + CONTACT / 2
            top = mcon_first + mcon_span + 0.06
            bus = self.sd_bus_y(net)
            out.rect("met1", centre_x - COLUMN / 2, top, centre_x + COLUMN / 2, bus - CUT1 / 2 - 0.085)
            if net != self.sd_buses[-1]:
                out.via("via1", centre_x, bus, CUT1)

        # Gates and their heads; a dummy's head is tied in li1 to its outer column on the rail
        head = width + 0.25
        for x, net, index in self.gates:
            centre_x = x + self.length / 2
            out.rect("poly", x, -ENDCAP, x + self.length, head + CONTACT + 0.08)
            out.rect("licon", centre_x - CONTACT / 2, head, centre_x + CONTACT / 2, head + CONTACT)
            out.rect("li", centre_x - CONTACT / 2, head - 0.08, centre_x + CONTACT / 2, head + CONTACT + 0.09)
            if index in self.dummies:
                outer = self.columns[0] if index == self.dummies[0] else self.columns[-1]
                left, right = sorted((outer[0], centre_x - CONTACT / 2))
                out.rect("li", left, head - 0.08, right + CONTACT, head + CONTACT + 0.09)
                out.rect("li", outer[0], first, outer[0] + CONTACT, head + CONTACT + 0.09)
                continue
            out.rect("mcon", centre_x - CONTACT / 2, head, centre_x + CONTACT / 2, head + CONTACT)
            bus = self.gate_bus_y(net)
            out.rect("met1", centre_x - COLUMN / 2, head - 0.06, centre_x + COLUMN / 2, bus + CUT1 / 2 + 0.085)
            out.via("via1", centre_x, bus, CUT1)
        out.rect("npc", self.gates[0][0] - 0.1, head - 0.1, self.gates[-1][0] + self.length + 0.1,
                 head + CONTACT + 0.1)

        # S/D and gate buses
        buses = []
        for net, y in [(net, self.sd_bus_y(net)) for net in self.sd_buses] + \
                [(net, self.gate_bus_y(net)) for net in self.gate_buses]:
            x0, y0, x1, _ = out.rect("met2", -0.1, y - BUS / 2, self.span + 0.1, y + BUS / 2)
            buses.append((net, snap(y0 + BUS / 2), x0, x1))

        # Tap strip under the body bus
        y = self.sd_bus_y(self.sd_buses[-1])
        out.rect("tap", 0, y - 0.25, self.span, y + 0.25)
        out.rect(other, -IMPLANT, y - 0.25 - IMPLANT, self.span + IMPLANT, y + 0.25 + IMPLANT)
        for k in range(int((self.span - 0.4) / CONTACT_PITCH)):
            x = 0.2 + k * CONTACT_PITCH
            out.rect("licon", x, y - CONTACT / 2, x + CONTACT, y + CONTACT / 2)
        out.rect("li", 0.12, y - CONTACT / 2, self.span - 0.12, y + CONTACT / 2)
        for k in range(int((self.span - 0.4) / MCON_PITCH)):
            x = 0.2 + k * MCON_PITCH
            out.rect("mcon", x, y - CONTACT / 2, x + CONTACT, y + CONTACT / 2)
        out.rect("met1", 0.1, y - 0.2, self.span - 0.1, y + 0.2)
        for k in range(int((self.span - 0.4) / 0.5)):
            out.via("via1", 0.3 + k * 0.5, y, CUT1)
        if self.kind == "p":
            out.rect("nwell", -WELL - IMPLANT, y - 0.25 - WELL, self.span + WELL + IMPLANT, width + WELL + 0.02)
        return buses


def unit(source, gate, drain):
    return [source, gate, drain, gate, source]


def interleave(count):
    """A and B, count of each, in ABBA blocks whose centroids coincide; an odd count puts one AB pair
    in the middle, which leaves the two centroids one unit apart over the row."""
    blocks = count // 2
    if count % 2 == 0:
        return "ABBA" * blocks
    return "ABBA" * (blocks // 2) + "AB" + "ABBA" * (blocks - blocks // 2)


def by_side(order, units):
    """Units of side A and side B taken in turn, as order names the sides."""
    taken = {"A": iter(units["A"]), "B": iter(units["B"])}
    return [next(taken[side]) for side in order]


def stack_row(sizes):
    """Top sources stacked with their cascodes: vdd, XM9, top, XM11 fingers, out and back.

    Each top-source finger carries as many cascode fingers as the count ratio, and the sides
    alternate in two-source units. An odd source count closes the row with one single unit a side.
    """
    source = sizes.pair("XM9", "XM10")
    cascode = sizes.pair("XM11", "XM12")
    if (source["w"], source["l"]) != (cascode["w"], cascode["l"]):
        sizes.fail("XM9 and XM11 share diffusion in one row and need the same w and l")
    if cascode["m"] % source["m"]:
        sizes.fail(f"XM11 m={cascode['m']} is no multiple of XM9 m={source['m']}; "
                   "each top-source finger of the stacked row carries a whole number of cascode fingers")
    ratio = cascode["m"] // source["m"]

    def nets(side):
        return {"n": ("gp_outn", "topn", "outn"), "p": ("gp_outp", "topp", "outp")}[side]

    def double(side):
        gate, top, out = nets(side)
        return ["vdd", gate, top] + ["vcp", out, "vcp", top] * ratio + [gate, "vdd"]

    def single(side):
        gate, top, out = nets(side)
        head = [top] if ratio % 2 == 0 else [out, "vcp", top]
        return head + ["vcp", out, "vcp", top] * (ratio // 2) + [gate, "vdd"]

    count = source["m"]
    if count % 2:
        units = [single("n")] + [double("p"), double("n")] * (count // 2) + [single("p")[::-1]]
    else:
        units = by_side(interleave(count // 2), {"A": [double("n")] * (count // 2),
                                                 "B": [double("p")] * (count // 2)})
    row = Row("p", source["w"], source["l"], join_units(units), "vdd",
              ["topn", "topp", "outn", "outp", "vdd"], ["gp_outn", "vcp", "gp_outp"])
    return row, {"gp_outn": source["m"], "gp_outp": source["m"], "vcp": 2 * cascode["m"]}


def abba_row(sizes, names, kind, rail, sides, sd_buses, gate_buses):
    """A differential pair of devices in two-finger units, the two sides interleaved ABBA."""
    size = sizes.pair(*names)
    if size["m"] % 2:
        sizes.fail(f"{names[0]} m={size['m']} is odd; its row is drawn in two-finger units")
    count = size["m"] // 2
    units = by_side(interleave(count), {"A": [unit(*sides[0])] * count, "B": [unit(*sides[1])] * count})
    return size, Row(kind, size["w"], size["l"], join_units(units), rail, sd_buses, gate_buses)


def cascode_row(sizes):
    size, row = abba_row(sizes, ("XM7", "XM8"), "n", "vss", (("foldn", "vcn", "outn"), ("foldp", "vcn", "outp")),
                         ["outn", "outp", "foldn", "foldp", "vss"], ["vcn"])
    return row, {"vcn": 2 * size["m"]}


def sink_row(sizes):
    """Folded sources and CMFB slices in two-finger units; a slice finger shares its unit's drain
    with one floating-gated finger, and those units are spread along each side."""
    source = sizes.pair("XM3", "XM4")
    slice_ = sizes.pair("XM5", "XM6")
    if (source["w"], source["l"]) != (slice_["w"], slice_["l"]):
        sizes.fail("XM3 and XM5 share a row and need the same w and l")
    fingers = source["m"] + slice_["m"]
    if fingers % 2:
        sizes.fail(f"XM3 m={source['m']} and XM5 m={slice_['m']} make an odd count of fingers a side; "
                   "the row is drawn in two-finger units")
    count = fingers // 2
    if slice_["m"] > count:
        sizes.fail(f"XM5 m={slice_['m']} exceeds the {count} units of its side; the row puts at most one "
                   "slice finger in each unit")
    mixed = {int((index + 0.5) * count / slice_["m"]) for index in range(slice_["m"])}
    units = {}
    for side, gate, drain in (("A", "gn_outn", "foldn"), ("B", "gn_outp", "foldp")):
        units[side] = [["vss", gate, drain, "cmc", "vss"] if index in mixed else unit("vss", gate, drain)
                       for index in range(count)]
    row = Row("n", source["w"], source["l"], join_units(by_side(interleave(count), units)), "vss",
              ["foldn", "foldp", "vss"], ["gn_outn", "cmc", "gn_outp"])
    return row, {"gn_outn": source["m"], "gn_outp": source["m"], "cmc": 2 * slice_["m"]}


def pair_row(sizes):
    size, row = abba_row(sizes, ("XM1", "XM2"), "p", "tail", (("tail", "inp", "foldn"), ("tail", "inn", "foldp")),
                         ["foldn", "foldp", "tail"], ["inp", "tail", "inn"])
    return row, {"inp": size["m"], "inn": size["m"]}


def tail_row(sizes):
    size = sizes.get("XMT")
    if size["m"] % 2:
        sizes.fail(f"XMT m={size['m']} is odd; the tail is drawn in two-finger units")
    row = Row("p", size["w"], size["l"], join_units([unit("vdd", "vtail", "tail")] * (size["m"] // 2)), "vdd",
              ["tail", "vdd"], ["vtail"])
    return row, {"vtail": size["m"]}


def core_rows(sizes):
    """The five rows, top to bottom, with the mirror flag that puts their S/D buses up or down."""
    rows = []
    for build, mirror in ((stack_row, True), (cascode_row, False), (sink_row, True), (pair_row, False),
                          (tail_row, False)):
        row, fingers = build(sizes)
        for gate, count in fingers.items():
            if row.fingers(gate) != count:
                raise RuntimeError(f"{build.__name__} draws {row.fingers(gate)} fingers on {gate}, not {count}")
        rows.append((row, mirror))
    return rows


PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "cmc", "vtail", "vbn", "vbp", "vcn", "vcp", "vprn", "vprp", "pug"]
BIAS_PORTS = ["pug", "vprn", "vbn", "vprp", "vbp"]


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


def draw_trunks(out, positions, buses, reach):
    """Join each bus to its net's trunks; reach adds the heights where the assembly taps a trunk."""
    spans = {}
    for net, y, x0, x1 in buses:
        for x in positions.get(net, []):
            if x < 0:
                out.rect("met2", x - CUT2 / 2 - 0.1, y - BUS / 2, x0, y + BUS / 2)
            else:
                out.rect("met2", x1, y - BUS / 2, x + CUT2 / 2 + 0.1, y + BUS / 2)
            out.via("via2", x, y, CUT2)
            spans.setdefault(x, []).append(y)
    for x, heights in reach.items():
        spans.setdefault(x, []).extend(heights)
    for x, heights in spans.items():
        out.rect("met3", x - TRUNK / 2, min(heights) - 0.4, x + TRUNK / 2, max(heights) + 0.4)


# GATE BIAS ROW
# One diffusion strip, shared as body | switch | drain | resistor | body | resistor | drain | switch | body.
# The resistor gates join in a poly bar below the strip and the switch gates in one above it, which
# is contacted at both ends, so every wire leaves the row symmetric about its middle and both
# floating gates of the pair see the same coupling.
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
SWITCH_CONTACT_OFFSET = 0.4  # outside the strip's end, clear of the body column
ROW_LENGTH = 5 * CONTACT_LENGTH + 2 * SWITCH_LENGTH + 2 * RESISTOR_LENGTH
ROW_BOTTOM = TAP_TOP - TAP_WIDTH
ROW_TOP = SWITCH_BAR + BAR_HEIGHT


def contact_column(out, x, y0, y1):
    for y in cuts_along(y0, y1, CONTACT, CONTACT_PITCH, 0.06):
        out.via("licon", x, y, CONTACT)
    out.rect("li", x - 0.085, y0 - 0.005, x + 0.085, y1 + 0.005)


def poly_contact(out, x, y):
    out.via("licon", x, y, CONTACT)
    out.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    out.rect("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    out.via("mcon", x, y, CONTACT)


def draw_bias_row(out, x, y):
    """Returns the local positions of the row's nodes."""
    edges = [x]
    for length in (CONTACT_LENGTH, SWITCH_LENGTH, CONTACT_LENGTH, RESISTOR_LENGTH, CONTACT_LENGTH,
                   RESISTOR_LENGTH, CONTACT_LENGTH, SWITCH_LENGTH, CONTACT_LENGTH):
        edges.append(edges[-1] + length)
    columns = [(edges[i] + edges[i + 1]) / 2 for i in (0, 2, 4, 6, 8)]
    middle = columns[2]
    top = y + DEVICE_WIDTH
    implant_edge = y + (RESISTOR_BAR + BAR_HEIGHT) / 2 - 0.05

    # Diffusion and body tap
    out.rect("diff", edges[0], y, edges[-1], top)
    out.rect("nsdm", edges[0] - 0.2, implant_edge, edges[-1] + 0.2, top + 0.2)
    tap_top = y + TAP_TOP
    tap_bottom = tap_top - TAP_WIDTH
    tap_y = (tap_bottom + tap_top) / 2
    out.rect("tap", edges[0], tap_bottom, edges[-1], tap_top)
    out.rect("psdm", edges[0] - 0.2, tap_bottom - 0.2, edges[-1] + 0.2, implant_edge)
    for tap_x in cuts_along(edges[0], edges[-1], CONTACT, CONTACT_PITCH, 0.12):
        out.via("licon", tap_x, tap_y, CONTACT)
    out.rect("li", edges[0], tap_y - 0.085, edges[-1], tap_y + 0.085)

    # Gates
    resistor_bar = y + RESISTOR_BAR
    switch_bar = y + SWITCH_BAR
    for left in (edges[3], edges[5]):
        out.rect("poly", left, resistor_bar, left + RESISTOR_LENGTH, top + 0.13)
    out.rect("poly", edges[3], resistor_bar, edges[6], resistor_bar + BAR_HEIGHT)
    for left in (edges[1], edges[7]):
        out.rect("poly", left, y - 0.13, left + SWITCH_LENGTH, switch_bar)
    switch_contacts = [(edges[0] - SWITCH_CONTACT_OFFSET, switch_bar + BAR_HEIGHT / 2),
                       (edges[-1] + SWITCH_CONTACT_OFFSET, switch_bar + BAR_HEIGHT / 2)]
    out.rect("poly", switch_contacts[0][0] - 0.165, switch_bar, switch_contacts[1][0] + 0.165,
             switch_bar + BAR_HEIGHT)

    # Sources down to the body tap, drains up on first metal
    for index, column in enumerate(columns):
        contact_column(out, column, y, top)
        if index in (0, 2, 4):
            out.rect("li", column - 0.085, tap_y, column + 0.085, y)
        else:
            out.via("mcon", column, y + DEVICE_WIDTH / 2, CONTACT)

    resistor_gates = [(middle + side * RESISTOR_CONTACT_OFFSET, resistor_bar + BAR_HEIGHT / 2) for side in (-1, 1)]
    for contact in resistor_gates + switch_contacts:
        poly_contact(out, *contact)
    body = (middle, tap_y)
    out.via("mcon", *body, CONTACT)
    return {
        "drain_n": (columns[1], y + DEVICE_WIDTH / 2),
        "drain_p": (columns[3], y + DEVICE_WIDTH / 2),
        "resistor_gates": resistor_gates,
        "switch_gates": switch_contacts,
        "body": body,
    }


# GATE BIAS BLOCK
# Two p-wells on one deep n-well, vbn devices on the left and vbp on the right, with a bare n-well
# strip between them. The n-well ring holds the vdd taps, the p-tap guard ring outside it is vss.
# The floating-gate drains leave at the top; the bias lines and pug leave at the bottom onto met2
# rails that run out to the cell's edge, so no port wire crosses a floating gate.
GUARD_WIDTH = 0.41
GUARD_GAP = 0.2
DNWELL_OUTSIDE = 0.4
DNWELL_INSIDE = 1.03
WELL_MARGIN = 0.35
SWITCH_ROOM = 0.6
DIVIDER_WIDTH = 0.84
RAIL = 0.32
RAIL_PITCH = 0.7
RAIL_GAP = 0.8


def bias_hole():
    return ROW_LENGTH + 2 * (WELL_MARGIN + SWITCH_ROOM), ROW_TOP - ROW_BOTTOM + 2 * WELL_MARGIN


def bias_margin():
    return IMPLANT + GUARD_WIDTH + GUARD_GAP + DNWELL_OUTSIDE + DNWELL_INSIDE


def bias_size():
    """Width and height of the block, rails included below it."""
    hole_width, hole_height = bias_hole()
    rails = RAIL_GAP + len(BIAS_PORTS) * RAIL_PITCH
    return snap(2 * hole_width + DIVIDER_WIDTH + 2 * bias_margin()), snap(hole_height + 2 * bias_margin() + rails)


def tap_ring(out, implant, x0, y0, x1, y1):
    out.ring("tap", x0, y0, x1, y1, GUARD_WIDTH)
    out.ring(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT, GUARD_WIDTH + 2 * IMPLANT)
    half = GUARD_WIDTH / 2
    for y_line in (y0 + half, y1 - half):
        for x_cut in cuts_along(x0 + GUARD_WIDTH, x1 - GUARD_WIDTH, CONTACT, 0.5, 0.12):
            out.via("licon", x_cut, y_line, CONTACT)
    side_cuts = cuts_along(y0 + GUARD_WIDTH, y1 - GUARD_WIDTH, CONTACT, 0.5, 0.12)
    for x_line in (x0 + half, x1 - half):
        for y_cut in side_cuts:
            out.via("licon", x_line, y_cut, CONTACT)
    out.ring("li", x0 + half - 0.085, y0 + half - 0.085, x1 - half + 0.085, y1 - half + 0.085, 0.17)

    # Side straps
    straps = []
    for x_line in (x0 + half, x1 - half):
        for y_cut in side_cuts:
            out.via("mcon", x_line, y_cut, CONTACT)
        straps.append(out.rect("met1", x_line - 0.115, y0 + GUARD_WIDTH, x_line + 0.115, y1 - GUARD_WIDTH))
    return straps


def draw_gate_bias(out):
    """Draws the block with its lower left corner at the local origin, rails first. Returns each
    net's straps (drains at the top edge, supplies at the sides) and each port's rail, absolute."""
    width, height = bias_size()
    hole_width, hole_height = bias_hole()
    ring_width = DNWELL_OUTSIDE + DNWELL_INSIDE
    margin = bias_margin()
    base = RAIL_GAP + len(BIAS_PORTS) * RAIL_PITCH
    inner = (margin, base + margin)
    outer = (inner[0] + 2 * hole_width + DIVIDER_WIDTH, inner[1] + hole_height)

    # Deep n-well and n-well ring
    out.rect("dnwell", inner[0] - DNWELL_INSIDE, inner[1] - DNWELL_INSIDE, outer[0] + DNWELL_INSIDE,
             outer[1] + DNWELL_INSIDE)
    out.ring("nwell", inner[0] - ring_width, inner[1] - ring_width, outer[0] + ring_width,
             outer[1] + ring_width, ring_width)
    divider = inner[0] + hole_width
    out.rect("nwell", divider, inner[1], divider + DIVIDER_WIDTH, outer[1])
    tap_offset = ring_width / 2 + GUARD_WIDTH / 2
    straps = {"vdd": tap_ring(out, "nsdm", inner[0] - tap_offset, inner[1] - tap_offset,
                              outer[0] + tap_offset, outer[1] + tap_offset)}

    # Guard ring
    straps["vss"] = tap_ring(out, "psdm", IMPLANT, base + IMPLANT, width - IMPLANT, height - IMPLANT)

    # Devices, drains up to the top edge and ports down to their rails
    rails = {net: base - RAIL_GAP - index * RAIL_PITCH - RAIL / 2 for index, net in enumerate(BIAS_PORTS)}
    row_y = inner[1] + WELL_MARGIN - ROW_BOTTOM
    down = {}
    for index, (body, drain_n, drain_p, gate) in enumerate((("vbn", "gn_outn", "gn_outp", "vprn"),
                                                            ("vbp", "gp_outn", "gp_outp", "vprp"))):
        row_x = inner[0] + WELL_MARGIN + SWITCH_ROOM + index * (hole_width + DIVIDER_WIDTH)
        nodes = draw_bias_row(out, row_x, row_y)
        for net, (node_x, node_y) in ((drain_n, nodes["drain_n"]), (drain_p, nodes["drain_p"])):
            straps[net] = [out.rect("met1", node_x - 0.115, node_y - 0.145, node_x + 0.115, height)]
        for net, node in [(gate, contact) for contact in nodes["resistor_gates"]] + [(body, nodes["body"])] + \
                [("pug", contact) for contact in nodes["switch_gates"]]:
            down.setdefault(net, []).append(node)

    ports = {}
    for net, nodes in down.items():
        rail = rails[net]
        for node_x, node_y in nodes:
            out.rect("met1", node_x - 0.115, rail, node_x + 0.115, node_y + 0.145)
            out.rect("met1", node_x - 0.145, rail - 0.16, node_x + 0.145, rail + 0.16)
            out.via("via1", node_x, rail, CUT1)
        right = max(node_x for node_x, _ in nodes)
        ports[net] = out.rect("met2", 0, rail - RAIL / 2, right + 0.2, rail + RAIL / 2)
    return straps, ports


# UNIT MIM ARRAY
# Four quadrants about one centre, each with one input's units of both Cb. The inp quadrants sit
# upper left and lower right, the inn quadrants upper right and lower left, so every Cb shares the
# array's centre as its centroid, and the array's right half is the mirror image of its left half
# with the two inputs exchanged: both inputs see the same neighbours and channels. A ring of dummy
# units on vss closes the array, and a quadrant's spares sit at its outer corner as part of the ring.
GAP = 1.6  # plates of different nets need 1.2 um (capm.2b), and Magic wants 1.34 um from a foreign capm; one pitch everywhere
SPLIT = 1.6  # more space where an inp plate faces an inn plate, whose coupling counts twice at the OTA input
ENCLOSURE = 0.14
MARGIN = 1.0
RING_BAND = 3.0
QUADRANT_ROWS = 4
TAB = 0.9  # plate corner that reaches into the centre, where the two inputs cross
LINE_BANDS = ((2.0, 3.2), (6.75, 7.95))  # top plate lines inside a unit, from its edge nearer the centre
SPARE_BAND = (3.7, 6.25)
UPPER_GAPS = (0, 2)  # riser gaps of the upper quadrant's two Cb (gap k lies outward of column k)
LOWER_GAPS = (1, 3)
EXIT_GAP = 1


class ArrayPlan:
    """Unit placement of one quadrant, from the centre outward in rows and columns."""

    def __init__(self, sizes):
        unit_n = sizes.pair("XCB1", "XCB3")
        unit_p = sizes.pair("XCB2", "XCB4")
        if (unit_n["w"], unit_n["l"]) != (unit_p["w"], unit_p["l"]) or unit_n["w"] != unit_n["l"]:
            sizes.fail("XCB1 to XCB4 are drawn from one square unit cell and need equal w and l")
        for name, size in (("XCB1", unit_n), ("XCB2", unit_p)):
            if size["m"] % 2:
                sizes.fail(f"{name} m={size['m']} is odd; each Cb is split evenly between two quadrants")
        self.unit = unit_n["w"]
        self.pitch = self.unit + GAP
        self.rows = QUADRANT_ROWS
        count_n, count_p = unit_n["m"] // 2, unit_p["m"] // 2
        cells = count_n + count_p
        self.columns = max(math.ceil(cells / self.rows), max(UPPER_GAPS + LOWER_GAPS) + 2)
        self.spares = self.rows * self.columns - cells
        if self.spares >= self.columns:
            sizes.fail(f"XCB1 m={unit_n['m']} and XCB2 m={unit_p['m']} leave {self.spares} spares in a quadrant of "
                       f"{self.rows} by {self.columns}; the spares must fit in the quadrant's outer row")

        # Units of the two Cb spread evenly along a serpentine from the centre outward
        self.cells = {}
        order = [(row, column if row % 2 == 0 else self.columns - 1 - column)
                 for row in range(self.rows) for column in range(self.columns)]
        order = [place for place in order if not self.is_spare(*place)]
        for index, place in enumerate(order):
            step = (index + 1) * count_n // cells - index * count_n // cells
            self.cells[place] = "n" if step else "p"

    def is_spare(self, row, column):
        return row == self.rows - 1 and column >= self.columns - self.spares

    def u(self, column):
        return (GAP + SPLIT) / 2 + column * self.pitch

    def v(self, row):
        return (GAP + SPLIT) / 2 + row * self.pitch

    def gap(self, column):
        return self.u(column) + self.unit + GAP / 2

    def size(self):
        """Half width and half height of the array, from its centre."""
        return snap(self.u(self.columns) + self.unit + MARGIN), snap(self.v(self.rows) + self.unit + MARGIN)

    def line(self, row, kind):
        """Band of the line of Cb kind n or p over a row; the two bands swap from row to row."""
        return LINE_BANDS[(kind == "p") != (row % 2 == 1)]

    def centroid(self, kind):
        places = [place for place, owner in self.cells.items() if owner == kind]
        return (sum(self.u(column) + self.unit / 2 for _, column in places) / len(places),
                sum(self.v(row) + self.unit / 2 for row, _ in places) / len(places))


def draw_quadrant(out, plan, plate):
    """Units, bottom plate and lines of one quadrant, and its part of the ring, in a frame where
    u and v grow outward from the centre. Returns the v extent of each kind's lines."""
    width, height = plan.size()
    unit, columns, rows = plan.unit, plan.columns, plan.rows

    # Unit cells, ring included
    for row in range(rows + 1):
        for column in range(columns + 1):
            out.rect("capm", plan.u(column), plan.v(row), plan.u(column) + unit, plan.v(row) + unit)

    # Bottom plate, with its corner tab toward the centre
    inner = plan.u(0) - ENCLOSURE
    full_right = plan.u(columns - 1) + unit + ENCLOSURE
    short_right = plan.u(columns - 1 - plan.spares) + unit + ENCLOSURE
    out.rect("met3", inner, inner, full_right, plan.v(rows - 2) + unit + ENCLOSURE)
    out.rect("met3", inner, inner, short_right, plan.v(rows - 1) + unit + ENCLOSURE)
    out.rect("met3", inner - TAB, inner - TAB, inner + 0.5, inner + 0.5)

    # Ring and spares on vss: bottom plate, top plate band and their short
    ring_column = plan.u(columns) - ENCLOSURE
    ring_row = plan.v(rows) - ENCLOSURE
    out.rect("met3", ring_column, 0, width, height)
    out.rect("met3", 0, ring_row, width, height)
    if plan.spares:
        out.rect("met3", plan.u(columns - plan.spares) - ENCLOSURE, plan.v(rows - 1) - ENCLOSURE, width, height)
    band_column = plan.u(columns) + unit - RING_BAND
    band_row = plan.v(rows) + unit - RING_BAND
    out.rect("met4", band_column, 0, width, height)
    out.rect("met4", 0, band_row, width, height)
    for row in range(rows):
        out.vias("via3", band_column + 0.3, plan.v(row) + 0.3, plan.u(columns) + unit - 0.3,
                 plan.v(row) + unit - 0.3, CUT2, CUT2)
    for column in range(columns + 1):
        out.vias("via3", plan.u(column) + 0.3, band_row + 0.3, plan.u(column) + unit - 0.3,
                 plan.v(rows) + unit - 0.3, CUT2, CUT2)
    out.vias("via3", width - 0.6, plan.v(0), width - 0.4, height - MARGIN, CUT2, 0.8)
    out.vias("via3", 0.4, height - 0.6, width - MARGIN, height - 0.4, CUT2, 0.8)
    if plan.spares:
        spare_row = plan.v(rows - 1)
        first = plan.u(columns - plan.spares)
        out.rect("met4", first, spare_row + SPARE_BAND[0], width, spare_row + SPARE_BAND[1])
        for column in range(columns - plan.spares, columns):
            out.vias("via3", plan.u(column) + 0.3, spare_row + SPARE_BAND[0] + 0.2, plan.u(column) + unit - 0.3,
                     spare_row + SPARE_BAND[1] - 0.2, CUT2, CUT2)

    # Top plate lines over every row of the quadrant, with cuts onto their own units
    lines = {"n": [], "p": []}
    for row in range(rows):
        for kind in ("n", "p"):
            low, high = plan.line(row, kind)
            bottom, top = plan.v(row) + low, plan.v(row) + high
            out.rect("met4", plan.u(0), bottom, plan.u(columns - 1) + unit, top)
            lines[kind].append((bottom, top))
            for column in range(columns):
                if plan.cells.get((row, column)) == kind:
                    out.vias("via3", plan.u(column) + 0.3, bottom + 0.065, plan.u(column) + unit - 0.3,
                             top - 0.065, CUT2, CUT2)

    # Bottom plate exit on met2 through the ring row
    if plate is not None:
        x = plan.gap(EXIT_GAP)
        out.vias("via2", x - 0.1, plan.v(rows - 1) + 0.4, x + 0.1, plan.v(rows - 1) + unit - 0.4, CUT2, CUT2)
        out.rect("met2", x - 0.3, plan.v(rows - 1) + 0.2, x + 0.3, height)
    return lines


def draw_capacitors(out, plan, halves):
    """The array about the local origin. halves maps -1 (left) and 1 (right) to the nets of the
    upper and the lower quadrant: (plate, Cb n top plate, Cb p top plate). Returns each top plate's
    riser and each input's exit on the top edge, absolute."""
    width, height = plan.size()
    risers = {}
    exits = {}
    for side, (upper, lower) in halves.items():
        half = out.moved(0, 0, flip_x=side < 0)
        upper_lines = draw_quadrant(half, plan, upper[0])
        lower_lines = draw_quadrant(half.moved(0, 0, flip_y=True), plan, None)
        exits[upper[0]] = half.point(plan.gap(EXIT_GAP), height)[0]

        # Risers on met5 up to the top edge, with a cut onto each line of their own Cb
        for nets, lines, gaps, sign in ((upper, upper_lines, UPPER_GAPS, 1), (lower, lower_lines, LOWER_GAPS, -1)):
            for net, kind, gap in ((nets[1], "n", gaps[0]), (nets[2], "p", gaps[1])):
                x = plan.gap(gap)
                heights = [sign * (bottom + top) / 2 for bottom, top in lines[kind]]
                for y in heights:
                    half.via("via4", x, y, 0.8)
                box = half.rect("met5", x - 0.8, min(heights) - 0.8, x + 0.8, height)
                risers.setdefault(net, []).append(centre(box)[0])

    # Centre crossing: inp in met2 from the upper left tab to the lower right one, inn in met3
    # from the upper right tab to the lower left one
    corner = plan.u(0) - ENCLOSURE - TAB / 2
    for x, y in ((-corner, corner), (corner, -corner)):
        out.via("via2", x, y, CUT2)
    out.rect("met2", -corner - 0.2, -0.2, -corner + 0.2, corner + 0.2)
    out.rect("met2", -corner - 0.2, -0.2, corner + 0.2, 0.2)
    out.rect("met2", corner - 0.2, -corner - 0.2, corner + 0.2, 0.2)
    out.rect("met3", -0.2, corner - 0.2, corner, corner + 0.2)
    out.rect("met3", -0.2, -corner - 0.2, 0.2, corner + 0.2)
    out.rect("met3", -corner, -corner - 0.2, 0.2, -corner + 0.2)
    return risers, exits


# ASSEMBLY
# Device rows on top, then the floating-gate lines on met4 and the input lines on met2, then the
# gate bias block at the left edge above the capacitor array. The floating gates join the rows
# through the trunks at the sides of the rows.
GATE_LINES = ["gp_outn", "gn_outn", "gn_outp", "gp_outp"]
LINE_PITCH = 1.8
LINE = 1.2
HALVES = {-1: (("inp", "gn_outn", "gp_outn"), ("inn", "gn_outp", "gp_outp")),
          1: (("inn", "gn_outp", "gp_outp"), ("inp", "gn_outn", "gp_outn"))}


def via_stack(out, x, y):
    """met1 to met4 at one point."""
    out.rect("met1", x - 0.145, y - 0.2, x + 0.145, y + 0.2)
    out.via("via1", x, y, CUT1)
    out.rect("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    out.via("via2", x, y, CUT2)
    out.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    out.via("via3", x, y, CUT2)


def draw_core(cell, sizes):
    out = Layout(cell)
    y = 0.0
    buses = []
    half_width = 0.0
    for row, mirror in core_rows(sizes):
        bottom, top = row.extent()
        placed = out.moved(-row.span / 2, y + bottom, flip_y=True) if mirror else out.moved(-row.span / 2, y - top)
        buses += row.draw(placed)
        half_width = max(half_width, row.span / 2)
        y -= top - bottom + 0.6
    positions = trunk_positions(snap(half_width))
    reach = {}

    # Heights of the lines and blocks below the rows
    plan = ArrayPlan(sizes)
    array_half_width, array_half_height = plan.size()
    bias_width, bias_height = bias_size()
    line_y = {net: snap(y - 1.0 - index * LINE_PITCH) for index, net in enumerate(GATE_LINES)}
    input_y = snap(y - 1.0 - len(GATE_LINES) * LINE_PITCH)
    bias_y = snap(input_y - 1.5 - bias_height)
    array_top = snap(bias_y - 1.0)
    left = -array_half_width
    if left + bias_width > positions["vss"][0] - 1.0:
        raise SystemExit("layout/ota.py: the gate bias block does not fit beside the trunks above the array")
    straps, bias_ports = draw_gate_bias(out.moved(left, bias_y))
    risers, exits = draw_capacitors(out.moved(0, array_top - array_half_height), plan, HALVES)

    # Floating-gate lines: trunk, both capacitor risers and the gate bias drain on one met4 line each
    for net in GATE_LINES:
        line = line_y[net]
        trunk = positions[net][0]
        drain = straps[net][0]
        drain_x = centre(drain)[0]
        xs = [trunk, drain_x] + risers[net]
        out.rect("met4", min(xs) - 0.9, line - LINE / 2, max(xs) + 0.9, line + LINE / 2)
        out.via("via3", trunk, line, CUT2)
        reach.setdefault(trunk, []).append(line)
        for x in risers[net]:
            out.rect("met5", x - 0.8, array_top - 0.5, x + 0.8, line + 0.71)
            out.via("via4", x, line, 0.8)
        out.rect("met1", drain[0], drain[3] - 0.2, drain[2], line)
        via_stack(out, drain_x, line)

    # Input lines from the bottom plate exits
    for net, x in exits.items():
        trunk = positions[net][0]
        out.rect("met2", x - 0.3, array_top - 0.5, x + 0.3, input_y + 0.2)
        out.rect("met2", min(x - 0.3, trunk - 0.2), input_y - 0.2, max(x + 0.3, trunk + 0.2), input_y + 0.2)
        out.via("via2", trunk, input_y, CUT2)
        reach.setdefault(trunk, []).append(input_y)

    # Gate bias supplies: vdd across to its trunk, the guard ring down onto the array's ring
    strap = max(straps["vdd"])
    trunk = positions["vdd"][0]
    height = snap(bias_y + bias_height - 2.0)
    strap_x = centre(strap)[0]
    out.rect("met1", strap_x - 0.145, height - 0.2, strap_x + 0.145, height + 0.2)
    out.via("via1", strap_x, height, CUT1)
    out.rect("met2", strap_x - 0.2, height - 0.2, trunk + 0.2, height + 0.2)
    out.via("via2", trunk, height, CUT2)
    reach.setdefault(trunk, []).append(height)
    for strap in straps["vss"]:
        strap_x = centre(strap)[0]
        tie = snap(array_top - 0.5)
        out.rect("met1", strap[0], tie, strap[2], strap[3])
        out.rect("met1", strap_x - 0.145, tie - 0.2, strap_x + 0.145, tie + 0.2)
        out.via("via1", strap_x, tie, CUT1)
        out.rect("met2", strap_x - 0.2, tie - 0.2, strap_x + 0.2, tie + 0.2)
        out.via("via2", strap_x, tie, CUT2)
    for trunk in positions["vss"]:
        reach.setdefault(trunk, []).append(array_top - 0.2)

    # Port trunks run up to the cell's top edge
    for net in PORTS:
        for trunk in positions.get(net, []):
            reach.setdefault(trunk, []).append(-0.4)
    draw_trunks(out, positions, buses, reach)

    # PORT LABELS
    for net in PORTS:
        if net in positions:
            out.label(net, "met3", positions[net][0], -0.3)
        else:
            x0, y0, x1, y1 = bias_ports[net]
            out.label(net, "met2", x0 + 0.1, (y0 + y1) / 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    draw_core(library.new_cell("ota"), Sizes(args.schematic))
    library.write_gds(args.gds)


if __name__ == "__main__":
    main()
