import sys

import gdstk

from layout import draw as drawing

KIT_FOLDER = "build/kit/bias"
WIDTH = 200.0
RING = 0.6  # tap ring width
EDGE = 0.125  # guard ring implant past its tap
RES_GAP = 1.3  # poly to poly between resistor strips, for rpm.2
RES_PITCH = 2.85 + RES_GAP
NARROW_PITCH = 0.69 + RES_GAP + 0.3  # the 0.69 um strips carry 0.29 um of rpm
PORT = 3.0  # port rectangle depth from the edge
METAL3_SPACE = 0.3

# MIRROR UNITS
# Every mirror finger stands alone on a diffusion island of three gates (a tied-off dummy, the
# finger, a tied-off dummy) and four contact columns (tie, source, drain, tie), so every finger
# sees the same sa, sb and sd.
P_UNIT = 12.8  # um, 5 uA at 0.1 V of degeneration
N_UNIT = 24.0
UNIT_LENGTH = 1.0
COLUMN_PITCH = drawing.snap(UNIT_LENGTH + 2 * drawing.LICON_GATE + drawing.LICON)
COLUMNS = [index * COLUMN_PITCH for index in range(4)]
GATES = [drawing.snap(x + drawing.LICON / 2 + drawing.LICON_GATE) for x in COLUMNS[:3]]
ISLAND_EDGE = drawing.LICON / 2 + drawing.LICON_DIFF  # diffusion past the outer columns
ISLAND_GAP = 0.3
ISLAND_PITCH = drawing.snap(COLUMNS[-1] + 2 * ISLAND_EDGE + ISLAND_GAP)

# name, units, source resistor segments (um, in series, an odd count so the far end is on top), drain net,
# gate net; the resistor strips stand above the mirror in this order
LEGS = [
    ("xib1_lg", 13, [12.30], "IB1", "PGATE"),
    ("xvbb_src", 2, [17.28, 17.28, 17.28, 17.28, 17.29], "VBB", "PGATE"),
    ("xpref", 10, [16.28], "PGATE", "PGATE"),
    ("xib3", 10, [16.28], "IB3", "PGATE"),
    ("xvcas_src", 4, [14.19, 14.19, 14.19], "VCAS", "PGATE"),
    ("xib2_lg", 3, [19.06, 19.06, 19.07], "IB2", "PGATE"),
    ("xib1_hg", 12, [13.38], "IB1", "GATE_IB1"),
    ("xib2_hg", 7, [7.93, 7.93, 7.93], "IB2", "GATE_IB2"),
]
SLOTS = 31  # per row, two rows point-symmetric about the array's centre
DRAINS = ["PGATE", "IB3", "IB1", "IB2", "VCAS", "VBB"]
GATE_NETS = ["PGATE", "GATE_IB1", "GATE_IB2"]
BUS_WIDTH_OVER = 0.5  # metal-2 buses, over the islands and in the gate channels
BUS_PITCH_OVER = 0.9
GATE_CHANNEL = 1.3 + BUS_PITCH_OVER * (len(GATE_NETS) - 1) + BUS_WIDTH_OVER / 2 + 0.27  # bars to ring
TAP_SPACE = 0.9  # dummies' bars to the middle n-tap

# drain verticals that are also bottom ports (x0, width), kept where the channel below expects them
DRAIN_PORTS = {"IB1": (12.42, 2.0), "VBB": (16.81, 2.0), "VCAS": (43.42, 2.0), "IB2": (106.0, 2.0)}
VERTICALS = {"IB3": 110.0, "PGATE": 112.5, "GATE_IB1": 115.0, "GATE_IB2": 117.5}  # x0, 1 um wide

# metal-4 tracks over the mirror, centre heights; VBB sits on top so that the MIM's plate can drop to it
TRACKS = {"GATE_IB1": 6.5, "GATE_IB2": 8.5, "PGATE": 10.5, "IB3": 12.5, "IB1": 14.5, "IB2": 16.5,
          "HGEN": 18.5, "VCAS": 20.5, "VDD": 22.5, "LGEN": 24.5, "VBB": 26.5}
TRACK_WIDTH = 1.0


# SMALL DEVICES

def small_mos(name, kind, width, length):
    # draw.mos needs room for a metal-2 strap on each side, which 0.42 um fingers lack
    cell = gdstk.Cell(f"lna_bias_{name}")
    pitch = drawing.snap(length + 2 * drawing.LICON_GATE + drawing.LICON)
    gate_x = drawing.LICON / 2 + drawing.LICON_GATE
    edge = drawing.LICON / 2 + drawing.LICON_DIFF
    diff = drawing.box(cell, "diff", -edge, 0, pitch + edge, width)
    implant = "nsdm" if kind == "n" else "psdm"
    margin = drawing.IMPLANT
    drawing.box(cell, implant, diff.x0 - margin, diff.y0 - margin, diff.x1 + margin, diff.y1 + margin)

    # gate contact 0.2 um off n+ diffusion, 0.245 um off p+
    near, contact_near = 0.12, (drawing.LICON_POLY_DIFF + 0.01 if kind == "n" else 0.245)
    far = contact_near + drawing.LICON + 0.08
    drawing.box(cell, "poly", gate_x, -drawing.POLY_END, gate_x + length, width + far)
    bar = drawing.box(cell, "poly", gate_x - 0.1, width + near, gate_x + length + 0.1, width + far)
    c0, c1 = width + contact_near, width + contact_near + drawing.LICON
    drawing.cuts(cell, "licon", bar.x0 + drawing.LI_END, c0, bar.x1 - drawing.LI_END, c1, drawing.LICON,
                 drawing.LICON_SPACE)
    drawing.box(cell, "npc", bar.x0 - drawing.NPC, c0 - drawing.NPC, bar.x1 + drawing.NPC, c1 + drawing.NPC)
    drawing.box(cell, "li", bar.x0, c0, bar.x1, c1)
    drawing.cuts(cell, "mcon", bar.x0 + 0.06, c0, bar.x1 - 0.06, c1, 0.17, 0.19)
    gate = drawing.box(cell, "met1", bar.x0 - 0.1, c0 - 0.03, bar.x1 + 0.1, c1 + 0.03)

    stripes = []
    for x in (0.0, pitch):
        drawing.cuts(cell, "licon", x - drawing.LICON / 2, drawing.LI_END, x + drawing.LICON / 2,
                     width - drawing.LI_END, drawing.LICON, drawing.LICON_SPACE)
        drawing.box(cell, "li", x - drawing.LICON / 2, 0.0, x + drawing.LICON / 2, width)
        drawing.cuts(cell, "mcon", x - drawing.LICON / 2, 0.06, x + drawing.LICON / 2, width - 0.06, 0.17, 0.19)
        stripes.append(drawing.box(cell, "met1", x - 0.13, 0.0, x + 0.13, width))
    drawing.tag_fingers(cell, f"lna_bias/{name}")
    return drawing.Device(cell, {"left": [stripes[0]], "right": [stripes[1]], "gate": [gate], "diff": [diff]})


# WIRING HELPERS

def stack(cell, shape, bottom, top):
    drawing.via(cell, shape.x0, shape.y0, shape.x1, shape.y1, bottom, top)


def via1(cell, x, y):
    """One via1 centred on x y, on a 0.26 um metal-1 stub."""
    drawing.box(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    drawing.box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    drawing.box(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def track_box(net, x0, x1):
    y = TRACKS[net]
    return drawing.Rect("met4", x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)


class Lanes:
    """The metal-3 verticals drawn so far; a new one must keep its distance from every other net's."""

    def __init__(self):
        self.taken = []

    def clashes(self, net, x0, x1, y0, y1):
        return [(other, a, b) for other, a, b, c, d in self.taken
                if other != net and a < x1 + METAL3_SPACE and x0 < b + METAL3_SPACE
                and c < y1 + METAL3_SPACE and y0 < d + METAL3_SPACE]

    def claim(self, net, x0, x1, y0, y1):
        clashes = self.clashes(net, x0, x1, y0, y1)
        assert not clashes, (net, x0, x1, clashes)
        self.taken.append((net, x0, x1, y0, y1))

    def free(self, net, width, y0, y1, start, stop):
        """The lowest x0 in start..stop where a vertical of width fits, or None."""
        x0 = start
        while x0 <= stop + 1e-6:
            if not self.clashes(net, x0, x0 + width, y0, y1):
                return drawing.snap(x0)
            x0 += 0.05
        return None


class Router:
    """Metal-3 risers onto the metal-4 tracks; each track spans the risers that land on it."""

    def __init__(self, cell, lanes):
        self.cell = cell
        self.lanes = lanes
        self.spans = {}

    def riser(self, net, x0, x1, y0, y1=None):
        """A metal-3 riser from y0 to the net's track (or to y1), with its via3 on the track."""
        track = track_box(net, x0, x1)
        top = track.y1 if y1 is None else max(y1, track.y1)
        bottom = min(y0, track.y0)
        self.lanes.claim(net, x0, x1, bottom, top)
        shape = drawing.box(self.cell, "met3", x0, bottom, x1, top)
        stack(self.cell, track, "met3", "met4")
        self.reach(net, x0)
        self.reach(net, x1)
        return shape

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def finish(self):
        for net, (x0, x1) in self.spans.items():
            track = track_box(net, x0, x1)
            drawing.box(self.cell, "met4", track.x0, track.y0, track.x1, track.y1)


# UNIT ISLANDS

def island(cell, kind, x, y, width, flip, tags):
    """One unit island with its column 0 at x and its diffusion from y to y + width.

    The finger's poly bar is below the diffusion and the dummies' bars above it (the other way round
    when flip is set). The dummies' bars tie to the outer columns on local interconnect. tags names the
    three gates' instances, left to right. Returns the four column stripes and the finger's metal-1 pad.
    """
    def at(x0, y0, x1, y1):
        if flip:
            y0, y1 = width - y1, width - y0
        return x + x0, y + y0, x + x1, y + y1

    near, contact_near = 0.12, (drawing.LICON_POLY_DIFF + 0.01 if kind == "n" else 0.245)
    far = contact_near + drawing.LICON + 0.08
    drawing.box(cell, "diff", *at(COLUMNS[0] - ISLAND_EDGE, 0, COLUMNS[-1] + ISLAND_EDGE, width))

    # FINGERS
    for index, (gate, tag) in enumerate(zip(GATES, tags)):
        low, high = (-far, width + drawing.POLY_END) if index == 1 else (-drawing.POLY_END, width + far)
        drawing.box(cell, "poly", *at(gate, low, gate + UNIT_LENGTH, high))
        cell.polygons[-1].set_gds_property(drawing.INSTANCE_PROPERTY, tag)

    # POLY BARS
    pad = None
    for index, gate in enumerate(GATES):
        x0, x1 = gate - 0.05, gate + UNIT_LENGTH + 0.05
        if index == 1:
            bar, contacts = (-far, -near), (-contact_near - drawing.LICON, -contact_near)
        else:
            bar, contacts = (width + near, width + far), (width + contact_near, width + contact_near + drawing.LICON)
        drawing.box(cell, "poly", *at(x0, bar[0], x1, bar[1]))
        drawing.cuts(cell, "licon", *at(x0 + drawing.LI_END, contacts[0], x1 - drawing.LI_END, contacts[1]),
                     drawing.LICON, drawing.LICON_SPACE)
        drawing.box(cell, "npc", *at(x0 - drawing.NPC + 0.05, contacts[0] - drawing.NPC,
                                     x1 + drawing.NPC - 0.05, contacts[1] + drawing.NPC))
        if index == 1:
            drawing.box(cell, "li", *at(x0, contacts[0], x1, contacts[1]))
            middle = gate + UNIT_LENGTH / 2
            drawing.cuts(cell, "mcon", *at(middle - 0.27, contacts[0], middle + 0.27, contacts[1]), 0.17, 0.19)
            pad = drawing.box(cell, "met1", *at(middle - 0.33, contacts[0] - 0.03, middle + 0.33, contacts[1] + 0.03))
        else:
            column = COLUMNS[0] if index == 0 else COLUMNS[-1]
            left, right = (column - drawing.LICON / 2, x1) if index == 0 else (x0, column + drawing.LICON / 2)
            drawing.box(cell, "li", *at(left, contacts[0], right, contacts[1]))
            drawing.box(cell, "li", *at(column - drawing.LICON / 2, width, column + drawing.LICON / 2, contacts[1]))

    # COLUMNS
    stripes = []
    half = drawing.LICON / 2
    for column in COLUMNS:
        drawing.cuts(cell, "licon", *at(column - half, drawing.LI_END, column + half, width - drawing.LI_END),
                     drawing.LICON, drawing.LICON_SPACE)
        drawing.box(cell, "li", *at(column - half, 0, column + half, width))
        drawing.cuts(cell, "mcon", *at(column - half, 0.06, column + half, width - 0.06), 0.17, 0.19)
        stripes.append(drawing.box(cell, "met1", *at(column - 0.13, 0, column + 0.13, width)))
    return stripes, pad


def arrange(legs, slots):
    """Legs on two rows of slots, row 1 the point reflection of row 0, so every leg's pairs share the
    array's centre. The odd units and a filler (None) take the middle slots."""
    grid = [[None] * slots for _ in range(2)]
    middle = slots // 2
    odd = [name for units, name in sorted(((units, name) for name, units, *_ in legs if units % 2), reverse=True)]
    singles = [(0, middle - 1), (1, middle), (0, middle), (1, middle + 1)]
    for (row, column), name in zip(singles, odd):
        grid[row][column] = name
    used = {column for row, column in singles if row == 0} | {slots - 1 - column for row, column in singles if row == 1}
    free = [column for column in range(slots) if column not in used]
    wishes = []
    for name, units, *_ in legs:
        pairs = units // 2
        wishes += [((index + 0.5) * len(free) / pairs, name) for index in range(pairs)]
    wishes.sort()
    assert len(wishes) == len(free), (len(wishes), len(free))
    for column, (_, name) in zip(free, wishes):
        grid[0][column] = name
        grid[1][slots - 1 - column] = name
    return grid


# MODE DECODE AND HG SWITCHES
# name, kind, width, length, left stripe, right stripe, gate
DECODE = [
    ("xpulldown1", "n", 0.42, 10.0, "LOGAIN", "PULLDOWN_MID", "VDD"),
    ("xpulldown2", "n", 0.42, 10.0, "PULLDOWN_MID", "VSS", "VDD"),
    ("xinv1_n", "n", 0.42, 0.15, "VSS", "HGEN", "LOGAIN"),
    ("xinv2_n", "n", 0.42, 0.15, "VSS", "LGEN", "HGEN"),
    ("xpass1", "n", 5.0, 0.15, "GATE_IB1", "PGATE", "HGEN"),
    ("xpass2", "n", 5.0, 0.15, "GATE_IB2", "PGATE", "HGEN"),
    ("xpassp1", "p", 5.0, 0.15, "GATE_IB1", "PGATE", "LGEN"),
    ("xpassp2", "p", 5.0, 0.15, "GATE_IB2", "PGATE", "LGEN"),
    ("xpullup1", "p", 1.0, 0.15, "VDD", "GATE_IB1", "HGEN"),
    ("xpullup2", "p", 1.0, 0.15, "VDD", "GATE_IB2", "HGEN"),
    ("xinv1_p", "p", 1.0, 0.15, "VDD", "HGEN", "LOGAIN"),
    ("xinv2_p", "p", 1.0, 0.15, "VDD", "LGEN", "HGEN"),
]
LOWER_BUSES = ["LOGAIN", "HGEN", "LGEN", "PGATE", "GATE_IB1", "GATE_IB2", "VDD"]  # source and drain side
UPPER_BUSES = ["VDD", "LOGAIN", "HGEN", "LGEN"]  # gate side
BUS_PITCH = 0.9
BUS_WIDTH = 0.4
DEVICE_SPACE = 1.2


def decode(cell, router, lanes, ports, cluster_x0, tap, height):
    """One row over the band's tap: source and drain stubs drop to metal-2 buses below, gate stubs
    rise to buses above. Returns the row's right end."""
    row_y = drawing.snap(tap.y1 + 1.6 + BUS_PITCH * len(LOWER_BUSES))
    lower_y = {net: row_y - 1.2 - BUS_PITCH * index for index, net in enumerate(LOWER_BUSES)}
    upper_y = {net: row_y + 5.0 + 1.1 + BUS_PITCH * index for index, net in enumerate(UPPER_BUSES)}
    cursor = cluster_x0 + 0.5
    row = {}
    well = None
    for name, kind, width, length, left_net, right_net, gate_net in DECODE:
        if kind == "p" and well is None:
            cursor += 1.5
            well = cursor - 0.5
        device = small_mos(name, kind, width, length)
        diff = device.terminals["diff"][0]
        row[name] = drawing.place(cell, device, cursor - diff.x0, row_y)
        cursor = row[name]["diff"][0].x1 + DEVICE_SPACE
    ntap = drawing.tap_strip(cell, "n", cursor - 0.3, row_y, cursor + 0.3, row_y + 5.0)
    drawing.box(cell, "nwell", well, row_y - 0.5, cursor + 0.8, row_y + 5.5)
    cluster_x1 = cursor + 1.0

    for name, kind, width, length, left_net, right_net, gate_net in DECODE:
        device = row[name]
        for side, net in (("left", left_net), ("right", right_net)):
            stripe = device[side][0]
            if net == "VSS":
                drawing.box(cell, "met1", stripe.x0, tap.y1 - 0.1, stripe.x1, stripe.y0 + 0.1)
            elif net in lower_y:
                drawing.box(cell, "met1", stripe.x0, lower_y[net] - 0.16, stripe.x1, stripe.y0 + 0.1)
                via1(cell, stripe.cx, lower_y[net])
        gate = device["gate"][0]
        drawing.box(cell, "met1", gate.cx - 0.13, gate.y0, gate.cx + 0.13, upper_y[gate_net] + 0.16)
        via1(cell, gate.cx, upper_y[gate_net])
    a, b = row["xpulldown1"]["right"][0], row["xpulldown2"]["left"][0]
    drawing.box(cell, "met1", a.x0, a.y0 - 0.5, b.x1, a.y0 + 0.1)
    x = ntap.cx
    drawing.box(cell, "met1", x - 0.13, lower_y["VDD"] - 0.16, x + 0.13, ntap.y0 + 0.1)
    via1(cell, x, lower_y["VDD"])

    for net, y in lower_y.items():
        drawing.box(cell, "met2", cluster_x0, y - BUS_WIDTH / 2, cluster_x1, y + BUS_WIDTH / 2)
    for net, y in upper_y.items():
        drawing.box(cell, "met2", cluster_x0, y - BUS_WIDTH / 2, cluster_x1, y + BUS_WIDTH / 2)

    # risers from the buses down to the tracks, and LOGAIN to the top edge
    x0 = cluster_x0 + 0.5
    for net in ("VDD", "HGEN", "LGEN", "PGATE", "GATE_IB1", "GATE_IB2"):
        top = upper_y.get(net, lower_y[net])
        router.riser(net, x0, x0 + 0.6, lower_y[net], top + BUS_WIDTH / 2)
        for y in (lower_y[net], upper_y.get(net)):
            if y is not None:
                stack(cell, drawing.Rect("", x0, y - BUS_WIDTH / 2, x0 + 0.6, y + BUS_WIDTH / 2), "met2", "met3")
        x0 += 1.5
    x0 = drawing.snap(x0 + 0.5)
    lanes.claim("LOGAIN", x0, x0 + 2.0, lower_y["LOGAIN"] - BUS_WIDTH / 2, height)
    drawing.box(cell, "met3", x0, lower_y["LOGAIN"] - BUS_WIDTH / 2, x0 + 2.0, height)
    for y in (lower_y["LOGAIN"], upper_y["LOGAIN"]):
        stack(cell, drawing.Rect("", x0, y - BUS_WIDTH / 2, x0 + 2.0, y + BUS_WIDTH / 2), "met2", "met3")
    ports["LOGAIN"].append(drawing.Rect("met3", x0, height - PORT, x0 + 2.0, height))
    return cluster_x1


# BLOCK

def draw(kit_folder, labels=False):
    cell = gdstk.Cell("lna_bias")
    lanes = Lanes()
    router = Router(cell, lanes)
    ports = {name: [] for name in ("IREF", "LOGAIN", "IB1", "IB2", "IB3", "VCAS", "VBB", "LGEN", "HGEN", "VDD", "VSS")}

    # KIT DEVICES
    requests = {}
    for _, _, segments, _, _ in LEGS:
        for length in segments:
            requests[f"r285_{round(length * 100)}"] = ("res", 2.85, length)
    requests["rref"] = ("res", 2.85, 7.51)
    requests["rsink"] = ("res", 2.85, 15.95)
    requests["rcas_a"] = ("res", 0.69, 17.99)  # 35.99 um in two strips
    requests["rcas_b"] = ("res", 0.69, 18.00)
    for key, length in (("rbb_a", 13.76), ("rbb_b", 13.76), ("rbb_c", 13.77)):  # 41.29 um in three strips
        requests[key] = ("res", 0.69, length)
    requests["cbb"] = ("mim", 22.2, 22.2)
    kit = drawing.kit_devices(requests, kit_folder)

    # PFET MIRROR
    # row A has its fingers' bars below and its dummies' bars above, row B is turned over; the two
    # dummy sides share an n-tap strip, and each row's gate buses run between its bars and the ring
    well_x0 = 1.6
    ntap_x0 = ntap_y0 = well_x0 + drawing.NWELL_PDIFF
    first_column = ntap_x0 + RING + 0.5 + ISLAND_EDGE
    islands_per_row = SLOTS + 2
    last_column = first_column + (islands_per_row - 1) * ISLAND_PITCH
    ntap_x1 = drawing.snap(last_column + COLUMNS[-1] + ISLAND_EDGE + 0.5 + RING)
    row_a = drawing.snap(ntap_y0 + RING + GATE_CHANNEL)
    middle_tap = (row_a + P_UNIT + TAP_SPACE, row_a + P_UNIT + TAP_SPACE + RING)
    row_y = [row_a, middle_tap[1] + TAP_SPACE]
    ntap_y1 = drawing.snap(row_y[1] + P_UNIT + GATE_CHANNEL + RING)
    gate_bus_y = {}
    for index, net in enumerate(GATE_NETS):
        gate_bus_y[(0, net)] = row_y[0] - 1.3 - BUS_PITCH_OVER * index
        gate_bus_y[(1, net)] = row_y[1] + P_UNIT + 1.3 + BUS_PITCH_OVER * index
    over_nets = [name for name, *_ in LEGS] + DRAINS  # sources by leg name, then drains
    over_y = {(row, net): row_y[row] + 0.3 + BUS_WIDTH_OVER / 2 + BUS_PITCH_OVER * index
              for row in (0, 1) for index, net in enumerate(over_nets)}
    assert over_y[(0, over_nets[-1])] + BUS_WIDTH_OVER / 2 <= row_y[0] + P_UNIT - 0.2

    drawing.box(cell, "nwell", well_x0, well_x0, ntap_x1 + drawing.NWELL_PDIFF, ntap_y1 + drawing.NWELL_PDIFF)
    ntap_bottom, ntap_top, ntap_left, ntap_right = drawing.tap_ring(cell, "n", ntap_x0, ntap_y0, ntap_x1, ntap_y1, RING)
    tap = drawing.tap_strip(cell, "n", ntap_left.x1, middle_tap[0], ntap_right.x0, middle_tap[1])
    for row in (0, 1):
        drawing.box(cell, "psdm", first_column - ISLAND_EDGE - drawing.IMPLANT, row_y[row] - drawing.IMPLANT,
                    last_column + COLUMNS[-1] + ISLAND_EDGE + drawing.IMPLANT, row_y[row] + P_UNIT + drawing.IMPLANT)

    legs = {name: (drain, gate) for name, _, _, drain, gate in LEGS}
    grid = arrange(LEGS, SLOTS)
    bus_x = (first_column - 0.13, last_column + COLUMNS[-1] + 0.13)
    for row in (0, 1):
        flip = row == 1
        names = [None] + grid[row] + [None]
        for index, name in enumerate(names):
            x = first_column + index * ISLAND_PITCH
            tags = ["dummy", f"lna_bias/{name}" if name else "dummy", "dummy"]
            stripes, pad = island(cell, "p", x, row_y[row], P_UNIT, flip, tags)

            # ties up or down to the middle tap; a dummy island is VDD throughout
            ties = stripes if name is None else [stripes[0], stripes[-1]]
            for stripe in ties:
                if flip:
                    drawing.box(cell, "met1", stripe.x0, tap.y1 - 0.1, stripe.x1, stripe.y0 + 0.1)
                else:
                    drawing.box(cell, "met1", stripe.x0, stripe.y1 - 0.1, stripe.x1, tap.y0 + 0.1)
            if name is None:
                ring = ntap_top if flip else ntap_bottom
                drawing.box(cell, "met1", pad.cx - 0.13, min(pad.y0, ring.cy), pad.cx + 0.13, max(pad.y1, ring.cy))
                continue

            drain, gate = legs[name]
            bus = gate_bus_y[(row, gate)]
            drawing.box(cell, "met1", pad.cx - 0.13, min(pad.y0, bus), pad.cx + 0.13, max(pad.y1, bus))
            via1(cell, pad.cx, bus)
            via1(cell, stripes[1].cx, over_y[(row, name)])
            via1(cell, stripes[2].cx, over_y[(row, drain)])

    # one bus a net in each row and channel, sources under their leg's name
    buses = {}
    for (row, net), y in list(gate_bus_y.items()) + list(over_y.items()):
        half = BUS_WIDTH_OVER / 2
        buses.setdefault(net, []).append(drawing.box(cell, "met2", bus_x[0], y - half, bus_x[1], y + half))

    def land(x0, x1, shapes):
        for shape in shapes:
            stack(cell, drawing.Rect("", x0, shape.y0, x1, shape.y1), "met2", "met3")

    # drain and gate verticals
    for net, (x0, width) in DRAIN_PORTS.items():
        top = max(bus.y1 for bus in buses[net])
        lanes.claim(net, x0, x0 + width, 0.0, top)
        drawing.box(cell, "met3", x0, 0.0, x0 + width, top)
        land(x0, x0 + width, buses[net])
        ports[net].append(drawing.Rect("met3", x0, 0.0, x0 + width, PORT))
        if net in ("VCAS", "VBB"):
            router.riser(net, x0, x0 + width, 0.0, top)
    for net, x0 in VERTICALS.items():
        low, high = min(bus.y0 for bus in buses[net]), max(bus.y1 for bus in buses[net])
        router.riser(net, x0, x0 + 1.0, low, high)
        land(x0, x0 + 1.0, buses[net])

    # bottom ports that only reach their tracks, and the supplies
    x0 = 73.73
    router.riser("VDD", x0, x0 + 4.0, 0.0)
    stack(cell, drawing.Rect("", x0, ntap_bottom.y0, x0 + 4.0, ntap_bottom.y1), "met1", "met3")
    ports["VDD"].append(drawing.Rect("met3", x0, 0.0, x0 + 4.0, PORT))
    for net, x0 in (("HGEN", 97.21), ("LGEN", 101.21)):
        router.riser(net, x0, x0 + 2.0, 0.0)
        ports[net].append(drawing.Rect("met3", x0, 0.0, x0 + 2.0, PORT))

    # SOURCE RESISTORS
    # each leg's strips stand above the mirror; the source vertical slides along the first strip's pad,
    # and the strips move right only when no place on the pad is free
    band_tap_y = (drawing.snap(ntap_y1 + drawing.NWELL_PDIFF + 0.4), drawing.snap(ntap_y1 + drawing.NWELL_PDIFF + 0.4 + RING))
    res_y = band_tap_y[1] + 0.9
    res_cursor = first_column - 0.1
    placed = []
    for name, _, segments, _, _ in LEGS:
        bus = buses[name]
        low = min(s.y0 for s in bus)
        while True:
            x0 = lanes.free(name, 1.0, low, res_y + 2.2, res_cursor + 0.1, res_cursor + 1.75)
            if x0 is not None:
                break
            res_cursor = drawing.snap(res_cursor + 0.5)
        strips = []
        x = res_cursor
        for length in segments:
            strips.append(drawing.place(cell, kit[f"r285_{round(length * 100)}"], x, res_y))
            x += RES_PITCH
        pad = strips[0]["r0"][0]
        lanes.claim(name, x0, x0 + 1.0, low, pad.y1)
        drawing.box(cell, "met3", x0, low, x0 + 1.0, pad.y1)
        stack(cell, drawing.Rect("", x0, pad.y0, x0 + 1.0, pad.y1), "met1", "met3")
        land(x0, x0 + 1.0, bus)
        res_cursor = x
        placed.append(strips)

    res_top = max(strip["r1"][0].y1 for strips in placed for strip in strips)
    vdd_bar = drawing.box(cell, "met1", ntap_left.x0, res_top + 0.2, res_cursor - RES_GAP, res_top + 0.8)
    drawing.box(cell, "met1", ntap_left.x0, ntap_top.y0, ntap_left.x1, vdd_bar.y1)
    for strips in placed:
        # series links alternate top and bottom, the far end is on top and goes to VDD
        for index in range(1, len(strips)):
            end = "r1" if index % 2 else "r0"
            a, b = strips[index - 1][end][0], strips[index][end][0]
            drawing.box(cell, "met1", a.x0, max(a.y0, b.y0), b.x1, min(a.y1, b.y1))
        assert len(strips) % 2
        pad = strips[-1]["r1"][0]
        drawing.box(cell, "met1", pad.x0, pad.y1 - 0.5, pad.x1, vdd_bar.y0 + 0.1)

    mim_top = res_y + kit["cbb"].terminals["extent"][0].y1
    height = drawing.snap(max(vdd_bar.y1, mim_top) + 0.4 + RING + EDGE)
    ring = drawing.tap_ring(cell, "p", EDGE, EDGE, WIDTH - EDGE, height - EDGE, RING)
    ring_bottom, ring_top, ring_right = ring[0], ring[1], ring[3]
    band_tap = drawing.tap_strip(cell, "p", ntap_left.x1 + 0.6, band_tap_y[0], ring_right.x0, band_tap_y[1])

    # MODE DECODE AND HG SWITCHES
    cluster_x0 = drawing.snap(res_cursor - RES_GAP + 1.5)
    cluster_x1 = decode(cell, router, lanes, ports, cluster_x0, band_tap, height)

    # CASCODE DIODE
    # diode: left stripe and gate to VCAS, right stripe to the resistor, whose far end drops to the tap
    x0 = drawing.snap(cluster_x1 + 1.0)
    diode = drawing.place(cell, small_mos("xvcas_diode", "n", 1.0, 0.15), x0 + 2.5, res_y + 0.5)
    left, right, gate = diode["left"][0], diode["right"][0], diode["gate"][0]
    router.riser("VCAS", x0, x0 + 2.0, TRACKS["VCAS"], gate.y1)
    drawing.box(cell, "met1", x0 + 0.2, left.y0, left.x1, gate.y1)
    stack(cell, drawing.Rect("", x0 + 0.2, left.y0, x0 + 1.8, left.y0 + 1.0), "met1", "met3")
    cas_x = drawing.snap(diode["diff"][0].x1 + 1.0)
    rcas_a = drawing.place(cell, kit["rcas_a"], cas_x, res_y)
    rcas_b = drawing.place(cell, kit["rcas_b"], cas_x + NARROW_PITCH, res_y)
    pad = rcas_a["r0"][0]
    drawing.box(cell, "met1", right.x0, right.y0, pad.x1, right.y1)
    a, b = rcas_a["r1"][0], rcas_b["r1"][0]
    drawing.box(cell, "met1", a.x0, max(a.y0, b.y0), b.x1, min(a.y1, b.y1))
    pad = rcas_b["r0"][0]
    drawing.box(cell, "met1", pad.x0, band_tap.y1 - 0.1, pad.x1, pad.y0 + 0.5)

    # BODY BIAS
    # xrbb in three strips from VBB's riser to the ring on top, the MIM to its right
    bb_x = drawing.snap(rcas_b["extent"][0].x1 + 1.5)
    rbb = [drawing.place(cell, kit[key], bb_x + 0.5 + index * NARROW_PITCH, res_y)
           for index, key in enumerate(("rbb_a", "rbb_b", "rbb_c"))]
    for index in range(1, 3):
        end = "r1" if index % 2 else "r0"
        a, b = rbb[index - 1][end][0], rbb[index][end][0]
        drawing.box(cell, "met1", a.x0, max(a.y0, b.y0), b.x1, min(a.y1, b.y1))
    pad = rbb[-1]["r1"][0]
    drawing.box(cell, "met1", pad.x0, pad.y1 - 0.5, pad.x1, ring_top.y0 + 0.1)
    pad = rbb[0]["r0"][0]
    x0 = drawing.snap(pad.x1 - 1.0)
    stack(cell, drawing.Rect("", x0, pad.y0, pad.x1, pad.y1), "met1", "met3")
    router.riser("VBB", x0, pad.x1, TRACKS["VBB"], pad.y1)
    mim_x = drawing.snap(rbb[-1]["extent"][0].x1 + 2.0)
    mim = drawing.place(cell, kit["cbb"], mim_x, res_y)
    plate, top = mim["plate"][0], mim["top"][0]
    x0 = plate.x0 + 4.0
    drawing.box(cell, "met3", x0, plate.y1 - 1.0, x0 + 4.0, ring_top.y1)
    stack(cell, drawing.Rect("", x0, ring_top.y0, x0 + 4.0, ring_top.y1), "met1", "met3")
    x0 = top.x0 + 4.0
    drawing.box(cell, "met4", x0, TRACKS["VBB"], x0 + 2.0, top.y0 + 1.0)
    router.reach("VBB", x0 + 2.0)
    lanes.claim("VSS", plate.x0, plate.x1, plate.y0, height)

    # REFERENCE
    # xref | xsink | xref between two dummy islands, on the substrate right of the mirror's well; the
    # source resistors stand to their right
    tap_x = drawing.snap(ntap_x1 + drawing.NWELL_PDIFF + 0.6)
    drawing.tap_strip(cell, "p", tap_x, ring_bottom.y1, tap_x + RING, band_tap.y0)
    ref_column = drawing.snap(tap_x + RING + 0.6 + ISLAND_EDGE)
    ref_y = 3.3
    order = [None, "xref", "xsink", "xref", None]
    ref_nets = {"xref": ("S_REF", "IREF"), "xsink": ("S_SINK", "PGATE")}
    ref_over = {"S_REF": 6.0, "S_SINK": 7.5, "IREF": 9.0, "PGATE": 10.5}
    ref_gate_y = 2.0
    ref_x1 = ref_column + (len(order) - 1) * ISLAND_PITCH + COLUMNS[-1] + 0.13
    drawing.box(cell, "nsdm", ref_column - ISLAND_EDGE - drawing.IMPLANT, ref_y - drawing.IMPLANT,
                ref_x1 - 0.13 + ISLAND_EDGE + drawing.IMPLANT, ref_y + N_UNIT + drawing.IMPLANT)
    for index, name in enumerate(order):
        x = ref_column + index * ISLAND_PITCH
        tags = ["dummy", f"lna_bias/{name}" if name else "dummy", "dummy"]
        stripes, pad = island(cell, "n", x, ref_y, N_UNIT, False, tags)
        for stripe in (stripes if name is None else [stripes[0], stripes[-1]]):
            drawing.box(cell, "met1", stripe.x0, stripe.y1 - 0.1, stripe.x1, band_tap.y0 + 0.1)
        if name is None:
            drawing.box(cell, "met1", pad.cx - 0.13, ring_bottom.cy, pad.cx + 0.13, pad.y1)
            continue
        drawing.box(cell, "met1", pad.cx - 0.13, ref_gate_y, pad.cx + 0.13, pad.y1)
        via1(cell, pad.cx, ref_gate_y)
        source, drain = ref_nets[name]
        via1(cell, stripes[1].cx, ref_over[source])
        via1(cell, stripes[2].cx, ref_over[drain])

    # a second tap strip keeps the pair's middle within the latch-up reach (LU.2)
    right_tap = drawing.tap_strip(cell, "p", drawing.snap(ref_x1 + 0.6), ring_bottom.y1, drawing.snap(ref_x1 + 0.6) + RING,
                                  band_tap.y0)
    rref = drawing.place(cell, kit["rref"], drawing.snap(right_tap.x1 + 0.9), ring_bottom.y1 + 0.9)
    rsink = drawing.place(cell, kit["rsink"], drawing.snap(right_tap.x1 + 0.9 + RES_PITCH), ring_bottom.y1 + 0.9)
    ref_bus = {}
    for net, y in ref_over.items():
        x1 = {"S_REF": rref["r1"][0].x1, "S_SINK": rsink["r1"][0].x1}.get(net, ref_x1)
        ref_bus[net] = drawing.box(cell, "met2", ref_column - 0.13, y - 0.25, x1, y + 0.25)
    gate_bus = drawing.box(cell, "met2", ref_column - 0.13, ref_gate_y - 0.25, ref_x1, ref_gate_y + 0.25)
    for net, res in (("S_REF", rref), ("S_SINK", rsink)):
        pad = res["r1"][0]
        x0 = drawing.snap(pad.x1 - 1.2)
        bus = ref_bus[net]
        lanes.claim(net, x0, x0 + 1.0, bus.y0, pad.y1)
        drawing.box(cell, "met3", x0, bus.y0, x0 + 1.0, pad.y1)
        stack(cell, drawing.Rect("", x0, pad.y0, x0 + 1.0, pad.y1), "met1", "met3")
        stack(cell, drawing.Rect("", x0, bus.y0, x0 + 1.0, bus.y1), "met2", "met3")
        pad = res["r0"][0]
        drawing.box(cell, "met1", pad.x0, ring_bottom.y1 - 0.1, pad.x1, pad.y0 + 0.5)

    # IREF: the gate bus and the xref drains, up to the top edge
    x0 = drawing.snap(ref_column + 3 * ISLAND_PITCH + 1.5)
    lanes.claim("IREF", x0, x0 + 2.0, gate_bus.y0, height)
    drawing.box(cell, "met3", x0, gate_bus.y0, x0 + 2.0, height)
    for bus in (gate_bus, ref_bus["IREF"]):
        stack(cell, drawing.Rect("", x0, bus.y0, x0 + 2.0, bus.y1), "met2", "met3")
    ports["IREF"].append(drawing.Rect("met3", x0, height - PORT, x0 + 2.0, height))
    assert x0 > plate.x1 + METAL3_SPACE, (x0, plate.x1)

    # PGATE from the xsink drain down to its track
    x0 = drawing.snap(ref_column + 2 * ISLAND_PITCH + 1.0)
    bus = ref_bus["PGATE"]
    router.riser("PGATE", x0, x0 + 1.0, TRACKS["PGATE"], bus.y1)
    stack(cell, drawing.Rect("", x0, bus.y0, x0 + 1.0, bus.y1), "met2", "met3")

    # VSS on the guard ring
    x0 = 91.21
    stack(cell, drawing.Rect("", x0, ring_bottom.y0, x0 + 4.0, ring_bottom.y1), "met1", "met3")
    lanes.claim("VSS", x0, x0 + 4.0, 0.0, PORT)
    drawing.box(cell, "met3", x0, 0.0, x0 + 4.0, PORT)
    ports["VSS"].append(drawing.Rect("met3", x0, 0.0, x0 + 4.0, PORT))

    # RIGHT EDGE PORTS
    for net in ("IB3", "HGEN", "LGEN"):
        y = TRACKS[net]
        lanes.claim(net, WIDTH - 7.0, WIDTH, y - 1.0, y + 1.0)
        drawing.box(cell, "met3", WIDTH - 7.0, y - 1.0, WIDTH, y + 1.0)
        stack(cell, drawing.Rect("", WIDTH - 7.0, y - TRACK_WIDTH / 2, WIDTH - 6.0, y + TRACK_WIDTH / 2),
              "met3", "met4")
        router.reach(net, WIDTH - 6.0)
        ports[net].append(drawing.Rect("met3", WIDTH - 3.5, y - 1.0, WIDTH, y + 1.0))

    router.finish()
    if labels:
        for net, shapes in ports.items():
            drawing.label(cell, shapes[0].layer, net, shapes[0].cx, shapes[0].cy)
    return drawing.Block(cell, ports, drawing.Rect("", 0.0, 0.0, WIDTH, height))


if __name__ == "__main__":
    block = draw(KIT_FOLDER)
    drawing.write(block, sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_bias.gds")
