import sys

import gdstk

from layout import draw as drawing

KIT_FOLDER = "build/kit/stage2"

WIDTH = 63.0  # um, block extent
HEIGHT = 58.0
EDGE = drawing.IMPLANT  # guard ring outer edge, so that its implant starts at the extent
RING = 0.6

# GAIN ROWS
# M3 with MR3, and M4 above it with MR3C, each on one diffusion: end dummies, the main device,
# tied-off gate, replica, tied-off gate, the main device, end dummies
ROW_X, ROW_Y = 38.75, 9.0  # M3's first stripe centre and diffusion's lower edge
FINGER = 4.0  # um, every finger of both rows
MAIN_FINGERS = 40
MAIN_LEFT = 34  # main fingers left of the replica; both groups even, so each ends on a source
END_DUMMIES = (4, 3)  # puts the replica's stress term within 1 percent of its main device's mean
BAR_INSET = 0.25  # contacts stop short of a bar's end, clear of a neighbouring tie
RETURN = "M3RETURN"


class Row:
    """One gain row: instances, the main device's source and drain, the stripes after the tied-off
    gate, the replica and the second tied-off gate, and the band and side by which each replica net
    leaves the row. Dummy gates tie to the source net."""

    def __init__(self, name, main, replica, source, drain, replica_nets, exits, path=None):
        self.name, self.main, self.replica = name, main, replica
        self.source, self.drain = source, drain
        self.replica_nets, self.exits, self.path = replica_nets, exits, path


M3_ROW = Row("stage2_m3", "lna_stage2/XM3", "lna_stage2/XMR3", "VSS", "S4", ("VSS", "RD3", "VSS"),
             {"RD3": ("drain", "up")}, path=RETURN)
M4_ROW = Row("stage2_m4", "lna_stage2/XM4", "lna_stage2/XMR3C", "S4", "D2", ("RD3", "IB2", "S4"),
             {"RD3": ("source", "down"), "IB2": ("drain", "up")})

STACK_PITCH = 5.3  # M3 to M4, keeps the gate bars' npc apart
LOAD_Y = 22.0
LOAD_PITCH = 7.0  # clears the rpm spacing between the two strips
LOAD_LENGTH = 2.24
COLUMN_X = (38.9, 47.3)  # VSS return to the top edge, between IB2 and D2 on metal 3
RING_PORT_X = 50.0


def pad(cell, shape, left=0.25, right=0.25):
    """A resistor's metal-1 pad, widened so that a via stack fits on it."""
    return drawing.box(cell, "met1", shape.x0 - left, shape.y0, shape.x1 + right, shape.y1)


def port_rect(cell, x0, y0, x1, y1):
    return drawing.box(cell, "met3", x0, y0, x1, y1)


def comb(cell, x0, x1, y0, y1, tooth=1.0, pitch=2.0):
    """Metal-2 teeth from y0 to y1 across x0 x1, narrow enough to stay clear of the wide-metal spacing."""
    count = max(1, int((x1 - x0 - tooth) / pitch + 1e-6) + 1)
    step = (x1 - x0 - tooth) / max(1, count - 1)
    return [drawing.box(cell, "met2", x0 + index * step, y0, x0 + index * step + tooth, y1) for index in range(count)]


def row_nets(row):
    """Each gate's instance ("dummy" for a tied-off gate) and each stripe's net, left to right."""
    left, right = END_DUMMIES
    gates, stripes = ["dummy"] * left, [row.source] * (left + 1)

    def main(count):
        for index in range(count):
            gates.append(row.main)
            stripes.append(row.drain if index % 2 == 0 else row.source)

    main(MAIN_LEFT)
    gates += ["dummy", row.replica, "dummy"]
    stripes += list(row.replica_nets)
    main(MAIN_FINGERS - MAIN_LEFT)
    gates += ["dummy"] * right
    stripes += [row.source] * right
    return gates, stripes


def runs(gates):
    """(instance, first, last) for each group of neighbouring gates of one instance."""
    groups = []
    for index, gate in enumerate(gates):
        if groups and groups[-1][0] == gate:
            groups[-1][2] = index
        else:
            groups.append([gate, index, index])
    return [tuple(group) for group in groups]


def strap_runs(nets, net, band, bands):
    """(first, last) stripes of net for each strap in band, broken where another net's stripe uses it."""
    groups, current = [], None
    for index, stripe in enumerate(nets):
        if stripe == net:
            current = [index, index] if current is None else [current[0], index]
        elif bands[index] == band and current is not None:
            groups.append(tuple(current))
            current = None
    if current is not None:
        groups.append(tuple(current))
    return groups


def gain_row(row):
    """A main device, its replica and their tied-off gates on one diffusion.

    The main fingers run into poly bars at both ends, the replica's into a contact of its own at the
    top. The dummies' and tied-off gates' poly contacts sit at the bottom, each joined in li to a
    source stripe beside it. Stripes rise on metal 1 to metal-2 straps: sources below the middle,
    drains above it, each strap split where a replica net uses its band.
    """
    cell = gdstk.Cell(row.name)
    gates, nets = row_nets(row)
    length = 0.15
    column = drawing.LICON
    pitch = drawing.snap(length + 2 * drawing.LICON_GATE + column)
    centres = [drawing.snap(index * pitch) for index in range(len(nets))]
    lefts = [drawing.snap(x + column / 2 + drawing.LICON_GATE) for x in centres[:-1]]
    diff = drawing.box(cell, "diff", -column / 2 - drawing.LICON_DIFF, 0, centres[-1] + column / 2 + drawing.LICON_DIFF, FINGER)
    margin = drawing.IMPLANT
    drawing.box(cell, "nsdm", diff.x0 - margin, diff.y0 - margin, diff.x1 + margin, diff.y1 + margin)

    # GATE CONTACTS
    contact_near = drawing.LICON_POLY_DIFF + 0.01
    far = contact_near + drawing.LICON + 0.08
    top = (FINGER + contact_near, FINGER + contact_near + drawing.LICON)
    bottom = (-contact_near - drawing.LICON, -contact_near)
    bars = {"top": [], "bottom": []}
    ends = {}  # gate index: (bottom, top) of its poly
    terminals = {"top": [], "bottom": []}

    def contacted_bar(x0, x1, rows, inset):
        """Poly bar x0 x1 on rows, with li, contacts and metal 1 over x0 + inset to x1 - inset."""
        c0, c1 = rows
        drawing.box(cell, "poly", x0, c0 - 0.08, x1, c1 + 0.08)
        li = drawing.box(cell, "li", x0 + inset, c0, x1 - inset, c1)
        drawing.cuts(cell, "licon", li.x0 + drawing.LI_END, c0, li.x1 - drawing.LI_END, c1, drawing.LICON, drawing.LICON_SPACE)
        drawing.cuts(cell, "mcon", li.x0 + 0.06, c0, li.x1 - 0.06, c1, 0.17, 0.19)
        return drawing.box(cell, "met1", li.x0, c0 - 0.03, li.x1, c1 + 0.03)

    for instance, first, last in runs(gates):
        x0, x1 = lefts[first], lefts[last] + length
        if instance == row.main:
            terminals["top"].append(contacted_bar(x0, x1, top, BAR_INSET))
            terminals["bottom"].append(contacted_bar(x0, x1, bottom, BAR_INSET))
            bars["top"].append((x0, x1))
            bars["bottom"].append((x0, x1))
            for index in range(first, last + 1):
                ends[index] = (-far, FINGER + far)
        elif instance == row.replica:
            # one contact on a pad, enclosed 0.05 across the finger and 0.08 along it; its li reaches
            # across instead, to keep clear of the stripes' ends
            centre = (x0 + x1) / 2
            c0, c1 = top
            drawing.box(cell, "poly", centre - 0.135, c0 - 0.08, centre + 0.135, c1 + 0.08)
            drawing.box(cell, "licon", centre - 0.085, c0, centre + 0.085, c1)
            drawing.box(cell, "li", centre - 0.165, c0, centre + 0.165, c1)
            drawing.box(cell, "mcon", centre - 0.085, c0, centre + 0.085, c1)
            terminals["replica_gate"] = [drawing.box(cell, "met1", centre - 0.145, c0 - 0.03, centre + 0.145, c1 + 0.03)]
            bars["top"].append((centre - 0.135, centre + 0.135))
            ends[first] = (-drawing.POLY_END, FINGER + far)
        else:
            # dummies: a bottom bar, joined in li to the source stripe at the diffusion's end or beside it
            if first == last:
                centre = (x0 + x1) / 2
                x0, x1 = centre - 0.135, centre + 0.135
            stripe = first if first == 0 else last + 1
            if nets[stripe] != row.source:
                stripe = first
            c0, c1 = bottom
            drawing.box(cell, "poly", x0, c0 - 0.08, x1, c1 + 0.08)
            drawing.cuts(cell, "licon", x0 + 0.05, c0, x1 - 0.05, c1, drawing.LICON, drawing.LICON_SPACE)
            tie = centres[stripe]
            drawing.box(cell, "li", min(x0 - 0.03, tie - column / 2), c0, max(x1 + 0.03, tie + column / 2), c1)
            drawing.box(cell, "li", tie - column / 2, c0, tie + column / 2, 0.0)
            bars["bottom"].append((x0, x1))
            for index in range(first, last + 1):
                ends[index] = (-far, FINGER + drawing.POLY_END)
    for side, rows in (("top", top), ("bottom", bottom)):
        spans = bars[side]
        drawing.box(cell, "npc", min(x0 for x0, _ in spans) - drawing.NPC, rows[0] - drawing.NPC,
                    max(x1 for _, x1 in spans) + drawing.NPC, rows[1] + drawing.NPC)

    # FINGERS
    fingers = []
    for index, (instance, x0) in enumerate(zip(gates, lefts)):
        y0, y1 = ends[index]
        fingers.append(drawing.box(cell, "poly", x0, y0, x0 + length, y1))
        cell.polygons[-1].set_gds_property(drawing.INSTANCE_PROPERTY, instance)

    # STRIPES AND STRAPS
    band_of = {"source": (0.04, FINGER / 2 - 0.13), "drain": (FINGER / 2 + 0.04, FINGER - 0.13)}
    bands = ["source" if net == row.source else "drain" if net == row.drain else row.exits.get(net, ("", ""))[0]
             for net in nets]
    stripes = []
    for index, (net, x) in enumerate(zip(nets, centres)):
        drawing.cuts(cell, "licon", x - column / 2, drawing.LI_END, x + column / 2, FINGER - drawing.LI_END, drawing.LICON, drawing.LICON_SPACE)
        drawing.box(cell, "li", x - column / 2, 0.0, x + column / 2, FINGER)
        drawing.cuts(cell, "mcon", x - column / 2, 0.06, x + column / 2, FINGER - 0.06, 0.17, 0.19)
        carries = row.path and net == row.source and row.main in gates[max(0, index - 1):index + 1]
        if carries:
            stripe = drawing.path_box(cell, "met1", x - 0.13, 0.0, x + 0.13, FINGER, row.path, 0, "y")
            drawing.path_via(cell, stripe.x0, band_of["source"][0], stripe.x1, band_of["source"][1], "met1", "met2", row.path, 1)
        else:
            stripe = drawing.box(cell, "met1", x - 0.13, 0.0, x + 0.13, FINGER)
            if bands[index]:
                drawing.via(cell, stripe.x0, band_of[bands[index]][0], stripe.x1, band_of[bands[index]][1], "met1", "met2")
        stripes.append(stripe)
    for name, net in (("source", row.source), ("drain", row.drain)):
        y0, y1 = band_of[name]
        terminals[name] = [drawing.box(cell, "met2", stripes[first].x0, y0, stripes[last].x1, y1)
                           for first, last in strap_runs(nets, net, name, bands)]
    for net, (band, side) in row.exits.items():
        stripe = stripes[nets.index(net)]
        y0, y1 = band_of[band]
        y0, y1 = (y0, FINGER) if side == "up" else (0.0, y1)
        terminals[net] = [drawing.box(cell, "met2", stripe.x0, y0, stripe.x1, y1)]
    terminals["stripes"] = stripes
    terminals["fingers"] = fingers
    terminals["diff"] = [diff]
    device = drawing.Device(cell, terminals)
    device.pitch = pitch
    return device


def draw(kit_folder, labels=False):
    cell = gdstk.Cell("lna_stage2")
    kit = drawing.kit_devices({"c2": ("mim", 30, 30), "c3": ("mim", 22, 22),
                               "rg2": ("res", 0.35, 31), "rc4": ("res", 0.35, 5),
                               "rl2": ("res", 5.73, LOAD_LENGTH)}, kit_folder)
    ports = {}

    # GUARD RING
    ring = drawing.tap_ring(cell, "p", EDGE, EDGE, WIDTH - EDGE, HEIGHT - EDGE, RING)
    ring_top, ring_left = ring[1], ring[2]

    # GAIN STACK AND REPLICAS
    # M4's row sits half a pitch left of M3's, so that MR3C's drain stripe stands over MR3's gate contact
    m3_row = gain_row(M3_ROW)
    m3 = drawing.place(cell, m3_row, ROW_X, ROW_Y)
    m4_y = ROW_Y + STACK_PITCH
    m4 = drawing.place(cell, gain_row(M4_ROW), ROW_X - m3_row.pitch / 2, m4_y)

    # S4: M3's drains up to M4's sources on each side of the replicas, the two sides joined over a
    # metal-3 bridge
    for lower, upper in zip(m3["drain"], m4["source"]):
        comb(cell, max(lower.x0, upper.x0), min(lower.x1, upper.x1), lower.y0, upper.y1)
    left, right = m3["drain"]
    bridge_y0 = left.y0 + 0.06
    drawing.via(cell, left.x1 - 2.4, bridge_y0, left.x1, left.y1, "met2", "met3")
    drawing.via(cell, right.x0, bridge_y0, right.x1, right.y1, "met2", "met3")
    drawing.box(cell, "met3", left.x1 - 2.4, bridge_y0, right.x1, right.y1)

    # RD3 and IB2 between the replica and its cascode
    # RD3 jogs left on metal 2 below M4's row, across IB2's metal-1 riser
    rd3_low, rd3_high = m3["RD3"][0], m4["RD3"][0]
    drawing.box(cell, "met2", rd3_high.x0, rd3_low.y1 - 0.3, rd3_low.x1, m4_y - 0.15)
    drawing.box(cell, "met2", rd3_high.x0, m4_y - 0.3, rd3_high.x1, rd3_high.y1)
    contact = m3["replica_gate"][0]
    drawing.box(cell, "met1", contact.x0, contact.y0, contact.x1, m4_y + 0.5)

    # D2: the group right of the replica joins the rest over a metal-3 bridge above IB2
    left, right = m4["drain"]
    bridge_y0 = left.y0 + 0.06
    drawing.via(cell, left.x1 - 2.4, bridge_y0, left.x1, left.y1, "met2", "met3")
    drawing.via(cell, right.x0, bridge_y0, right.x1, right.y1, "met2", "met3")
    drawing.box(cell, "met3", left.x1 - 2.4, bridge_y0, right.x1, right.y1)

    # M3 RETURN
    # the source strap lifts to a metal-3 plate along the row and a column straight up to the VSS port;
    # the guard ring stays off this path and reaches the VSS track by a port of its own
    strap = m3["source"][0]
    plate_y1 = ROW_Y + 1.65  # 0.4 um under the S4 bridge, for the wide-metal spacing
    drawing.path_via(cell, COLUMN_X[0], strap.y0, strap.x1, plate_y1, "met2", "met3", RETURN, 2)
    drawing.path_box(cell, "met3", COLUMN_X[0], 2.0, strap.x1, plate_y1, RETURN, 3, "x")
    drawing.path_box(cell, "met3", COLUMN_X[0], plate_y1, COLUMN_X[1], HEIGHT, RETURN, 4, "y")
    ports["VSS"] = [drawing.Rect("met3", COLUMN_X[0], HEIGHT - 2.0, COLUMN_X[1], HEIGHT)]

    # a tap strip under M3, tied to the ring, keeps M4 within the latch-up distance
    drawing.tap_strip(cell, "p", ROW_X - 0.3, ROW_Y - 2.0, WIDTH - EDGE - RING, ROW_Y - 1.4)

    # G3: a strap left of the row joins M3's gate bars
    upper, lower = m3["top"], m3["bottom"]
    g3 = drawing.box(cell, "met1", ROW_X - 1.15, lower[0].y0, ROW_X - 0.3, upper[0].y1)
    drawing.box(cell, "met1", g3.x0, upper[0].y0, upper[0].x1, upper[0].y1)

    # VC4: a strap left of M4's row, the top bars joined through MR3C's gate contact to a via stack
    # past the replica
    top_bars, bottom_bars = m4["top"], m4["bottom"]
    ib2 = m4["IB2"][0]
    landing = drawing.via(cell, ib2.x1 + 0.45, top_bars[0].y1, m4["diff"][0].x1, top_bars[0].y1 + 2.0, "met1", "met4")
    vc4 = drawing.box(cell, "met1", ROW_X - 1.1, bottom_bars[0].y0, ROW_X - 0.55, top_bars[0].y1)
    drawing.box(cell, "met1", vc4.x0, top_bars[0].y0, landing.x1, top_bars[0].y1)
    drawing.box(cell, "met1", vc4.x0, bottom_bars[0].y0, bottom_bars[0].x1, bottom_bars[0].y1)

    # COUPLING CAPACITOR
    # D1 on the top plate from the left edge, G3 on the bottom plate toward M3
    c2 = drawing.place(cell, kit["c2"], 4.6, 1.5)
    top = c2["top"][0]
    d1 = port_rect(cell, 0.0, top.cy - 1.25, 3.0, top.cy + 1.25)
    drawing.via(cell, 1.6, d1.y0, d1.x1, d1.y1, "met3", "met4")
    drawing.box(cell, "met4", 1.6, d1.y0, top.x0 + 1.0, d1.y1)
    ports["D1"] = [d1]
    plate = c2["plate"][0]
    drawing.box(cell, "met3", plate.x1 - 0.5, ROW_Y + 1.0, g3.x1, ROW_Y + 3.0)
    drawing.via(cell, g3.x0, ROW_Y + 1.0, g3.x1, ROW_Y + 3.0, "met1", "met3")

    # GATE RESISTOR
    # its low pad on M3's lower gate bar, which runs left past the strap
    rg2 = drawing.place(cell, kit["rg2"], 37.06, lower[0].y0 - 0.03)
    low, high = rg2["r0"][0], rg2["r1"][0]
    drawing.box(cell, "met1", low.x0, lower[0].y0, lower[-1].x1, lower[0].y1)
    high = pad(cell, high, 0.3, 0.3)
    drawing.via(cell, high.x0, high.y0, high.x1, high.y1, "met1", "met3")
    drawing.box(cell, "met2", high.x0, high.y0, ib2.x1, high.y1)
    drawing.box(cell, "met2", ib2.x0, ib2.y0, ib2.x1, high.y1)
    ib2_port = port_rect(cell, high.cx - 1.0, HEIGHT - 2.0, high.cx + 1.0, HEIGHT)
    drawing.box(cell, "met3", ib2_port.x0, high.y0, ib2_port.x1, HEIGHT)
    ports["IB2"] = [ib2_port]

    # LOAD
    # two strips in parallel, because the generator draws no strip shorter than 0.5 um
    strips = [drawing.place(cell, kit["rl2"], 40.7 + index * LOAD_PITCH, LOAD_Y) for index in range(2)]
    low = [strip["r0"][0] for strip in strips]
    high = [strip["r1"][0] for strip in strips]
    band = m4["drain"][0]
    for shape in low:
        comb(cell, shape.x0 + 0.2, shape.x1 - 0.2, band.y0, shape.y0 + 0.5)
    for shape in low + high:
        drawing.via(cell, shape.x0, shape.y0, shape.x1, shape.y1, "met1", "met2")
    p2_band = drawing.box(cell, "met2", high[0].x0, high[0].y0, high[1].x1, high[1].y1)

    # D2 and P2 to the right edge
    d2 = low[1]
    drawing.via(cell, d2.x0, d2.y0, d2.x1, d2.y1, "met2", "met3")
    drawing.box(cell, "met3", d2.x0, d2.y0, WIDTH, d2.y0 + 2.04)
    drawing.via(cell, p2_band.x1 - 4.0, p2_band.y0, p2_band.x1, p2_band.y1, "met2", "met3")
    drawing.box(cell, "met3", p2_band.x1 - 4.0, p2_band.y0, WIDTH, p2_band.y0 + 2.04)
    ports["D2"] = [port_rect(cell, WIDTH - 3.0, d2.y0, WIDTH, d2.y0 + 2.04)]
    ports["P2"] = [port_rect(cell, WIDTH - 3.0, p2_band.y0, WIDTH, p2_band.y0 + 2.04)]

    # CASCODE GATE FILTER
    # C3 turned half a turn, so that its bottom-plate strip faces the ring and not the VC4 wire
    extent = kit["c3"].terminals["extent"][0]
    c3 = drawing.place(cell, kit["c3"], 4.0 + extent.width, HEIGHT - 1.7, rotation=180)
    plate = c3["plate"][0]
    drawing.box(cell, "met3", ring_left.x0, plate.y0 + 4.0, plate.x0 + 0.5, plate.y1 - 4.0)
    drawing.via(cell, ring_left.x0, plate.y0 + 4.0, ring_left.x1, plate.y1 - 4.0, "met1", "met3")

    rc4 = drawing.place(cell, kit["rc4"], 60.0, 44.8)
    low = pad(cell, rc4["r0"][0])
    drawing.via(cell, low.x0, low.y0, low.x1, low.y1, "met1", "met4")
    drawing.box(cell, "met4", landing.x0, landing.y0, landing.x1, low.y1)
    drawing.box(cell, "met4", c3["top"][0].x1 - 2.0, low.y0, low.x1, low.y1)

    high = pad(cell, rc4["r1"][0])
    drawing.via(cell, high.x0, high.y0, high.x1, high.y1, "met1", "met3")
    vcas = port_rect(cell, high.cx - 1.0, HEIGHT - 2.0, high.cx + 1.0, HEIGHT)
    drawing.box(cell, "met3", vcas.x0, high.y0, vcas.x1, HEIGHT)
    ports["VCAS"] = [vcas]

    # SUPPLY PORTS
    # VDD only passes the block: no device of the stage uses it
    ports["VDD"] = [port_rect(cell, 30.0, HEIGHT - 2.0, 34.0, HEIGHT)]
    quiet = port_rect(cell, RING_PORT_X, HEIGHT - 2.0, RING_PORT_X + 3.0, HEIGHT)
    drawing.via(cell, quiet.x0, ring_top.y0, quiet.x1, ring_top.y1, "met1", "met3")
    ports["VSS"].append(quiet)

    if labels:
        for net, shapes in ports.items():
            drawing.label(cell, shapes[0].layer, net, shapes[0].cx, shapes[0].cy)
    block = drawing.Block(cell, ports, drawing.extent_of(cell))
    block.returns = {("VSS", 0): (RETURN, 5)}  # port: its path and the riser's step
    return block


def main():
    block = draw(KIT_FOLDER)
    drawing.write(block, sys.argv[1], labels=True)
    print(f"lna_stage2: {block.extent.width:.2f} x {block.extent.height:.2f} um at ({block.extent.x0}, {block.extent.y0})")


if __name__ == "__main__":
    main()
