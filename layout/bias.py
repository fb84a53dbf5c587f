import sys

import gdstk

from layout import draw as drawing

KIT_FOLDER = "build/kit/bias"
WIDTH = 200.0
RING = 0.6  # tap ring width
EDGE = 0.125  # guard ring implant past its tap
GAP = 0.6  # between neighbouring device cells
RES_GAP = 1.3  # poly to poly between resistor strips, for rpm.2
RES_PITCH = 2.85 + RES_GAP
NARROW_PITCH = 0.69 + RES_GAP + 0.3  # the 0.69 um strips carry 0.29 um of rpm
PORT = 3.0  # port rectangle depth from the edge
STRAP_REACH = 1.0  # straps run this far past the diffusion to carry the risers

# MIRROR LEGS
# name, fingers, finger width, source resistor segments (um, in series), drain net, gate net
LEGS = [
    ("xib1_lg", 7, 24.0, [12.11], "IB1", "PGATE"),
    ("xvbb_src", 1, 25.6, [28.80, 28.80, 28.81], "VBB", "PGATE"),
    ("xpref", 5, 25.6, [16.28], "PGATE", "PGATE"),
    ("xib3", 5, 25.6, [16.28], "IB3", "PGATE"),
    ("xvcas_src", 2, 25.6, [21.28, 21.29], "VCAS", "PGATE"),
    ("xib2_lg", 2, 19.2, [28.59, 28.60], "IB2", "PGATE"),
    ("xib1_hg", 8, 19.0, [13.52], "IB1", "GATE_IB1"),
    ("xib2_hg", 4, 22.4, [23.79], "IB2", "GATE_IB2"),
]
BOTTOM_PORTS = {"xib1_lg", "xvbb_src", "xvcas_src"}  # legs whose drain riser is also the port
PORT_SPACE = 2.0  # between port rectangles on one edge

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
    return drawing.Device(cell, {"left": [stripes[0]], "right": [stripes[1]], "gate": [gate], "diff": [diff]})


# WIRING HELPERS

def stack(cell, shape, bottom, top):
    drawing.via(cell, shape.x0, shape.y0, shape.x1, shape.y1, bottom, top)


def wide_mos(name, kind, width, fingers):
    """An L = 1 um MOS with a strap every 2.5 um of finger, so no strap is wider than 3 um (met2.3b)."""
    return drawing.mos(f"lna_bias_{name}", kind, width, 1.0, fingers, ends=1, dummies=True,
                       straps=max(1, int(width // 2.5)))


def straps(cell, mos):
    """Stretch a MOS's metal-2 straps: sources left and drains right past the diffusion."""
    sources = [drawing.box(cell, "met2", s.x0 - STRAP_REACH, s.y0, s.x1, s.y1) for s in mos["source"]]
    drains = [drawing.box(cell, "met2", d.x0, d.y0, d.x1 + STRAP_REACH, d.y1) for d in mos["drain"]]
    return sources, drains


def land(cell, riser, strap_list):
    """Via2 from a metal-3 riser onto every strap under it."""
    for strap in strap_list:
        stack(cell, drawing.Rect("", max(riser.x0, strap.x0), strap.y0, min(riser.x1, strap.x1), strap.y1),
              "met2", "met3")


def via1(cell, x, y):
    """One via1 centred on x y, on a 0.26 um metal-1 stub."""
    drawing.box(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    drawing.box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    drawing.box(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def track_box(net, x0, x1):
    y = TRACKS[net]
    return drawing.Rect("met4", x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)


class Router:
    """Metal-3 risers onto the metal-4 tracks; each track spans the risers that land on it."""

    def __init__(self, cell):
        self.cell = cell
        self.spans = {}

    def riser(self, net, x0, x1, y0, y1=None):
        """A metal-3 riser from y0 to the net's track (or to y1), with its via3 on the track."""
        track = track_box(net, x0, x1)
        top = track.y1 if y1 is None else max(y1, track.y1)
        bottom = min(y0, track.y0)
        shape = drawing.box(self.cell, "met3", x0, bottom, x1, top)
        stack(self.cell, track, "met3", "met4")
        low, high = self.spans.get(net, (x0, x1))
        self.spans[net] = (min(low, x0), max(high, x1))
        return shape

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def finish(self):
        for net, (x0, x1) in self.spans.items():
            track = track_box(net, x0, x1)
            drawing.box(self.cell, "met4", track.x0, track.y0, track.x1, track.y1)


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


# BLOCK

def draw(kit_folder, labels=False):
    cell = gdstk.Cell("lna_bias")
    router = Router(cell)
    ports = {name: [] for name in ("IREF", "LOGAIN", "IB1", "IB2", "IB3", "VCAS", "VBB", "LGEN", "HGEN", "VDD", "VSS")}

    # KIT DEVICES
    requests = {}
    for _, _, _, segments, _, _ in LEGS:
        for length in segments:
            requests[f"r285_{round(length * 100)}"] = ("res", 2.85, length)
    requests["rref"] = ("res", 2.85, 7.51)
    requests["rsink"] = ("res", 2.85, 16.08)
    requests["rcas_a"] = ("res", 0.69, 17.99)  # 35.99 um in two strips
    requests["rcas_b"] = ("res", 0.69, 18.00)
    requests["rbb_a"] = ("res", 0.69, 20.64)  # 41.29 um in two strips
    requests["rbb_b"] = ("res", 0.69, 20.65)
    requests["cbb"] = ("mim", 22.2, 22.2)
    kit = drawing.kit_devices(requests, kit_folder)

    # PFET MIRROR
    # legs are turned 180 degrees: gate bar at the bottom, drain straps low, source straps high
    well_x0 = 1.6
    ntap_x0 = ntap_y0 = well_x0 + drawing.NWELL_PDIFF
    gate_line = (ntap_y0 + RING + 0.6, ntap_y0 + RING + 0.6 + 0.785)
    diff_y = gate_line[1] + 0.215
    tallest = max(width for _, _, width, _, _, _ in LEGS)
    ntap_y1 = diff_y + tallest + drawing.POLY_END + 0.37 + RING
    res_y = ntap_y1 + 0.9

    pfet_cursor = ntap_x0 + RING + 0.5
    res_cursor = pfet_cursor
    placed = []
    for name, fingers, width, segments, drain_net, gate_net in LEGS:
        device = wide_mos(name, "p", width, fingers)
        (bx0, _), (bx1, _) = device.cell.bounding_box()
        strap = device.source[0]

        # the source riser slides along the straps to meet the strip cursor; the leg moves only when it must
        left = pfet_cursor
        while True:
            strap_x0, strap_x1 = left + bx1 - strap.x1, left + bx1 - strap.x0
            riser_x = max(strap_x0 - STRAP_REACH, res_cursor + 0.1)
            if gate_net != "PGATE":
                centre = (strap_x0 + strap_x1) / 2
                if riser_x + 1.0 + 0.4 > centre - 0.5 and riser_x < centre + 0.5 + 0.4:
                    riser_x = centre + 0.9
            overshoot = riser_x - (strap_x1 + STRAP_REACH - 2.4)
            if overshoot <= 0:
                break
            left = drawing.snap(left + overshoot)
        riser_x = drawing.snap(riser_x)
        mos = drawing.place(cell, device, left + bx1, diff_y + width, rotation=180)
        pfet_cursor = left + (bx1 - bx0) + GAP

        strips = []
        x = riser_x - 0.1
        for length in segments:
            strips.append(drawing.place(cell, kit[f"r285_{round(length * 100)}"], x, res_y))
            x += RES_PITCH
        res_cursor = x
        placed.append((name, mos, strips, drain_net, gate_net, riser_x))

    ntap_x1 = max(pfet_cursor, res_cursor) + 0.5
    drawing.box(cell, "nwell", well_x0, well_x0, ntap_x1 + drawing.NWELL_PDIFF, ntap_y1 + drawing.NWELL_PDIFF)
    ntap_bottom, ntap_top, ntap_left, ntap_right = drawing.tap_ring(cell, "n", ntap_x0, ntap_y0, ntap_x1, ntap_y1, RING)

    pgate = [mos for _, mos, _, _, gate, _ in placed if gate == "PGATE"]
    drawing.box(cell, "met1", min(m["gate"][0].x0 for m in pgate), gate_line[0],
                max(m["gate"][0].x1 for m in pgate), gate_line[1])

    res_top = max(strip["r1"][0].y1 for _, _, strips, _, _, _ in placed for strip in strips)
    vdd_bar = drawing.box(cell, "met1", ntap_left.x0, res_top + 0.2, res_cursor - RES_GAP, res_top + 0.8)
    drawing.box(cell, "met1", ntap_left.x0, ntap_top.y0, ntap_left.x1, vdd_bar.y1)

    height = drawing.snap(vdd_bar.y1 + 0.4 + RING + EDGE)
    ring = drawing.tap_ring(cell, "p", EDGE, EDGE, WIDTH - EDGE, height - EDGE, RING)
    ring_bottom, ring_top = ring[0], ring[1]

    for name, mos, strips, drain_net, gate_net, riser_x in placed:
        sources, drains = straps(cell, mos)

        # source riser on metal 3 to the first strip
        pad = strips[0]["r0"][0]
        x0 = riser_x
        riser = drawing.box(cell, "met3", x0, min(s.y0 for s in sources), x0 + 1.0, pad.y1)
        stack(cell, drawing.Rect("", x0, pad.y0, x0 + 1.0, pad.y1), "met1", "met3")
        land(cell, riser, sources)

        # series links alternate top and bottom, the far end goes to VDD
        for index in range(1, len(strips)):
            end = "r1" if index % 2 else "r0"
            a, b = strips[index - 1][end][0], strips[index][end][0]
            drawing.box(cell, "met1", a.x0, max(a.y0, b.y0), b.x1, min(a.y1, b.y1))
        if len(strips) % 2:
            pad = strips[-1]["r1"][0]
            drawing.box(cell, "met1", pad.x0, pad.y1 - 0.5, pad.x1, vdd_bar.y0 + 0.1)
        else:
            pad = strips[-1]["r0"][0]
            drawing.box(cell, "met1", pad.x0, ntap_top.y0 + 0.1, pad.x1, pad.y0 + 0.5)

        # drain riser on the right-hand strap ends
        x1 = drains[0].x1
        low, high = min(d.y0 for d in drains), max(d.y1 for d in drains)
        if name in BOTTOM_PORTS:
            riser = router.riser(drain_net, x1 - 1.0, x1, 0.0, high)
            drawing.box(cell, "met3", x1 - 2.0, 0.0, x1, PORT)
            ports[drain_net].append(drawing.Rect("met3", x1 - 2.0, 0.0, x1, PORT))
        elif drain_net == "PGATE":
            riser = router.riser("PGATE", x1 - 1.0, x1, gate_line[0], high)
            stack(cell, drawing.Rect("", x1 - 1.0, gate_line[0], x1, gate_line[1]), "met1", "met3")
        else:
            riser = router.riser(drain_net, x1 - 1.0, x1, low, high)
        land(cell, riser, drains)

        # the HG legs' own gates, risen from the middle of the leg
        if gate_net != "PGATE":
            gate_bar = mos["gate"][0]
            patch = drawing.box(cell, "met1", gate_bar.x0, gate_line[0], gate_bar.x1, gate_line[1])
            x0 = drawing.snap(patch.cx - 0.5)
            router.riser(gate_net, x0, x0 + 1.0, gate_line[0])
            stack(cell, drawing.Rect("", x0, patch.y0, x0 + 1.0, patch.y1), "met1", "met3")

    # VDD port on the tap ring's lower right corner
    x0 = ntap_right.x0
    router.riser("VDD", x0, x0 + 4.0, 0.0)
    stack(cell, drawing.Rect("", x0, ntap_bottom.y0, ntap_right.x1, ntap_bottom.y1), "met1", "met3")
    stack(cell, drawing.Rect("", x0, 8.0, ntap_right.x1, 16.0), "met1", "met3")  # and up the right side
    ports["VDD"].append(drawing.Rect("met3", x0, 0.0, x0 + 4.0, PORT))
    column_x = x0 + 4.0 + 1.0

    # REFERENCE
    # xref and xsink on the substrate, drain tops level, source resistors straight below
    res_bottom = EDGE + RING + 0.9
    ref_top = 47.3
    ref = wide_mos("xref", "n", 24.0, 2)
    sink = wide_mos("xsink", "n", 24.28, 1)
    (rx0, _), (rx1, _) = ref.cell.bounding_box()
    (sx0, _), _ = sink.cell.bounding_box()
    xref = drawing.place(cell, ref, column_x - rx0, ref_top - 24.0)
    xsink = drawing.place(cell, sink, column_x + (rx1 - rx0) + GAP - sx0, ref_top - 24.28)
    pair = []
    for mos, key in ((xref, "rref"), (xsink, "rsink")):
        sources, drains = straps(cell, mos)
        x0 = sources[0].x0
        res = drawing.place(cell, kit[key], x0 - 0.1, res_bottom)
        pad = res["r1"][0]
        riser = drawing.box(cell, "met3", x0, pad.y0, x0 + 1.0, max(s.y1 for s in sources))
        stack(cell, drawing.Rect("", x0, pad.y0, x0 + 1.0, pad.y1), "met1", "met3")
        land(cell, riser, sources)
        pad = res["r0"][0]
        drawing.box(cell, "met1", pad.x0, EDGE + 0.1, pad.x1, pad.y0 + 0.5)
        pair.append((drains, res))
    (ref_drains, rref), (sink_drains, rsink) = pair
    assert rsink["extent"][0].x0 - rref["extent"][0].x1 >= 0.84

    # IREF: both gates and the xref drain, up to the top edge
    gates = drawing.box(cell, "met1", xref["gate"][0].x0, xref["gate"][0].y0, xsink["gate"][0].x1,
                        xref["gate"][0].y0 + 0.9)
    x1 = ref_drains[0].x1
    riser = drawing.box(cell, "met3", x1 - 1.0, min(d.y0 for d in ref_drains), x1, height)
    land(cell, riser, ref_drains)
    stack(cell, drawing.Rect("", x1 - 1.0, gates.y0, x1, gates.y1), "met1", "met3")
    drawing.box(cell, "met3", x1 - 2.0, height - PORT, x1, height)
    ports["IREF"].append(drawing.Rect("met3", x1 - 2.0, height - PORT, x1, height))

    # PGATE from the xsink drain down to its track
    x1 = sink_drains[0].x1
    riser = router.riser("PGATE", x1 - 1.0, x1, TRACKS["PGATE"], max(d.y1 for d in sink_drains))
    land(cell, riser, sink_drains)

    # substrate tap beside the pair, standing on the guard ring
    tap_x = drawing.snap(max(sink_drains[0].x1, rsink["extent"][0].x1) + 1.0)
    drawing.tap_strip(cell, "p", tap_x, EDGE + RING, tap_x + RING, ref_top)

    # VSS, HGEN and LGEN ports
    x0 = tap_x + RING + 1.5
    stack(cell, drawing.Rect("", x0, ring_bottom.y0, x0 + 4.0, ring_bottom.y1), "met1", "met3")
    drawing.box(cell, "met3", x0, 0.0, x0 + 4.0, PORT)
    ports["VSS"].append(drawing.Rect("met3", x0, 0.0, x0 + 4.0, PORT))
    x0 += 4.0 + PORT_SPACE
    for net in ("HGEN", "LGEN"):
        router.riser(net, x0, x0 + 2.0, 0.0)
        ports[net].append(drawing.Rect("met3", x0, 0.0, x0 + 2.0, PORT))
        x0 += 2.0 + PORT_SPACE
    assert x0 - PORT_SPACE <= 120.0, x0

    # IB2 AND CASCODE DIODE
    x0 = max(x0, 125.5)
    router.riser("IB2", x0, x0 + 2.0, 0.0)
    ports["IB2"].append(drawing.Rect("met3", x0, 0.0, x0 + 2.0, PORT))
    x0 += 2.0 + 2.0
    vcas = router.riser("VCAS", x0, x0 + 2.0, 0.0)
    ports["VCAS"].append(drawing.Rect("met3", x0, 0.0, x0 + 2.0, PORT))

    # diode: left stripe and gate to VCAS, right stripe to the resistor
    diode = drawing.place(cell, small_mos("xvcas_diode", "n", 1.0, 0.15), vcas.x1 + 0.5, 2.0)
    left, right, gate = diode["left"][0], diode["right"][0], diode["gate"][0]
    drawing.box(cell, "met1", vcas.x0 + 0.2, left.y0, left.x1, gate.y1)
    stack(cell, drawing.Rect("", vcas.x0 + 0.2, left.y0, vcas.x1 - 0.2, left.y0 + 1.0), "met1", "met3")
    cas_x = drawing.snap(diode["diff"][0].x1 + 1.0)
    rcas_a = drawing.place(cell, kit["rcas_a"], cas_x, res_bottom)
    rcas_b = drawing.place(cell, kit["rcas_b"], cas_x + NARROW_PITCH, res_bottom)
    pad = rcas_a["r0"][0]
    drawing.box(cell, "met1", right.x0, right.y0, pad.x1, right.y1)
    a, b = rcas_a["r1"][0], rcas_b["r1"][0]
    drawing.box(cell, "met1", a.x0, max(a.y0, b.y0), b.x1, min(a.y1, b.y1))
    pad = rcas_b["r0"][0]
    drawing.box(cell, "met1", pad.x0, EDGE + 0.1, pad.x1, pad.y0 + 0.5)

    # BODY BIAS
    # xrbb over the cascode resistor, the MIM to its right; VBB drops to the top track
    bb_y = 36.0
    rbb_a = drawing.place(cell, kit["rbb_a"], cas_x, bb_y)
    rbb_b = drawing.place(cell, kit["rbb_b"], cas_x + NARROW_PITCH, bb_y)
    a, b = rbb_a["r1"][0], rbb_b["r1"][0]
    drawing.box(cell, "met1", a.x0, max(a.y0, b.y0), b.x1, min(a.y1, b.y1))
    pad = rbb_a["r0"][0]
    stack(cell, pad, "met1", "met3")
    router.riser("VBB", pad.x1 - 1.0, pad.x1, pad.y0, pad.y1)
    mim_x = drawing.snap(rbb_b["extent"][0].x1 + 3.0)
    mim = drawing.place(cell, kit["cbb"], mim_x, bb_y)
    plate, top = mim["plate"][0], mim["top"][0]
    pad = rbb_b["r0"][0]
    stack(cell, pad, "met1", "met3")
    drawing.box(cell, "met3", pad.x0, pad.y0, plate.x0 + 0.5, pad.y1)
    x0 = plate.x0 + 4.0
    drawing.box(cell, "met3", x0, plate.y1 - 1.0, x0 + 4.0, ring_top.y1)
    stack(cell, drawing.Rect("", x0, ring_top.y0, x0 + 4.0, ring_top.y1), "met1", "met3")
    x0 = top.x0 + 4.0
    drawing.box(cell, "met4", x0, TRACKS["VBB"], x0 + 2.0, top.y0 + 1.0)
    router.reach("VBB", x0 + 2.0)

    # MODE DECODE AND HG SWITCHES
    # one row: source and drain stubs drop to metal-2 buses below, gate stubs rise to buses above
    row_y = 8.0
    cluster_x0 = drawing.snap(rcas_b["extent"][0].x1 + 1.5)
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
                drawing.box(cell, "met1", stripe.x0, EDGE + 0.1, stripe.x1, stripe.y0 + 0.1)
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

    # risers from the buses to the tracks, and LOGAIN to the top edge past the MIM
    x0 = cluster_x0 + 0.5
    for net in ("VDD", "HGEN", "LGEN", "PGATE", "GATE_IB1", "GATE_IB2"):
        top = upper_y.get(net, lower_y[net])
        router.riser(net, x0, x0 + 0.6, lower_y[net], top + BUS_WIDTH / 2)
        for y in (lower_y[net], upper_y.get(net)):
            if y is not None:
                stack(cell, drawing.Rect("", x0, y - BUS_WIDTH / 2, x0 + 0.6, y + BUS_WIDTH / 2), "met2", "met3")
        x0 += 1.5
    x0 = drawing.snap(plate.x1 + 2.0)
    assert x0 + 0.6 < cluster_x1, (x0, cluster_x1)
    drawing.box(cell, "met3", x0, lower_y["LOGAIN"] - BUS_WIDTH / 2, x0 + 2.0, height)
    for y in (lower_y["LOGAIN"], upper_y["LOGAIN"]):
        stack(cell, drawing.Rect("", x0, y - BUS_WIDTH / 2, x0 + 2.0, y + BUS_WIDTH / 2), "met2", "met3")
    ports["LOGAIN"].append(drawing.Rect("met3", x0, height - PORT, x0 + 2.0, height))

    # RIGHT EDGE PORTS
    for net in ("IB3", "HGEN", "LGEN"):
        y = TRACKS[net]
        drawing.box(cell, "met3", WIDTH - 7.0, y - 1.0, WIDTH, y + 1.0)
        stack(cell, drawing.Rect("", WIDTH - 7.0, y - TRACK_WIDTH / 2, WIDTH - 6.0, y + TRACK_WIDTH / 2),
              "met3", "met4")
        router.reach(net, WIDTH - 6.0)
        ports[net].append(drawing.Rect("met3", WIDTH - 3.5, y - 1.0, WIDTH, y + 1.0))
    assert cluster_x1 < WIDTH - 9.0, cluster_x1

    router.finish()
    if labels:
        for net, shapes in ports.items():
            drawing.label(cell, shapes[0].layer, net, shapes[0].cx, shapes[0].cy)
    return drawing.Block(cell, ports, drawing.Rect("", 0.0, 0.0, WIDTH, height))


if __name__ == "__main__":
    block = draw(KIT_FOLDER)
    drawing.write(block, sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_bias.gds")
