import sys

import gdstk

from layout import draw as lay

LENGTH = 0.15
RD1_LENGTH = 2.9
RPM = (86, 20)  # high-resistance poly marker
RING = 0.6  # tap ring width
TAP_TO_DIFF = 0.9  # PW1 tap ring to M1's diffusion, under Magic's 1.1 um well merge
END_TO_DIFF = 0.55  # the array's ends to the PW1 tap ring
TRUNK = (0.9, 4.7)  # G1 trunk, left of the array and 0.45 um clear of its plates
MRC_X = 50.45
PLATE_GAP = 0.4  # met3 around the replica's via stacks, the wide-metal spacing

# ISLAND
# nwell ring from the outer edge inward: dnwell edge, n-tap ring, then the hole holding PW1
ISLAND_X0, ISLAND_Y0 = 2.0, 2.0
NWELL_RING = 1.55  # 0.45 outside the dnwell, 1.1 inside
DNWELL_INSET = 0.45
HOLE_TO_PTAP = 0.45

WIDTH, HEIGHT = 90.0, 54.5


# M1 AND ITS REPLICA
# finger roles along the shared diffusion, left to right; the replica sits where its two fingers see
# the mean length-of-diffusion stress of M1's 96
END_DUMMIES = 3
M1_LEFT, M1_RIGHT = 84, 12
ROLES = (["dummy"] * END_DUMMIES + ["m1"] * M1_LEFT + ["tied", "mr", "mr", "tied"] + ["m1"] * M1_RIGHT
         + ["dummy"] * END_DUMMIES)
INSTANCES = {"m1": "lna_stage1/XM1", "mr": "lna_stage1/XMR", "tied": "dummy", "dummy": "dummy"}
TIED_DROP = 0.34  # tied-off gates' bar below the diffusion, clear of the replica's poly ends


def column_nets(roles):
    """The net of each source/drain column: S1 around dummies and M1, RS and RD in the replica."""
    nets = ["S1"]
    for index, role in enumerate(roles):
        if role == "m1":
            nets.append("S2" if nets[-1] == "S1" else "S1")
        elif role == "mr":
            nets.append("RD" if nets[-1] == "RS" else "RS")
        elif role == "tied":
            nets.append("RS" if nets[-1] == "S1" else "S1")
        else:
            nets.append("S1")
    return nets


def runs(roles):
    """(role, first, last) for every stretch of equal roles."""
    found, start = [], 0
    for index in range(1, len(roles) + 1):
        if index == len(roles) or roles[index] != roles[start]:
            found.append((roles[start], start, index - 1))
            start = index
    return found


def contacted_bar(cell, x0, x1, c0, c1, poly=None, metal=True):
    """Poly bar with contacts between c0 and c1, li over them and, when metal is set, metal 1."""
    y0, y1 = poly if poly else (c0 - 0.08, c1 + 0.08)
    lay.box(cell, "poly", x0, y0, x1, y1)
    lay.cuts(cell, "licon", x0 + lay.LI_END, c0, x1 - lay.LI_END, c1, lay.LICON, lay.LICON_SPACE)
    li = lay.box(cell, "li", x0, c0, x1, c1)
    if not metal:
        return li
    lay.cuts(cell, "mcon", x0 + 0.06, c0, x1 - 0.06, c1, 0.17, 0.19)
    return lay.box(cell, "met1", x0, c0 - 0.03, x1, c1 + 0.03)


def replica_array(name, width=5.0, length=LENGTH):
    """M1, MR, the tied-off gates between them and the end dummies on one diffusion."""
    cell = gdstk.Cell(name)
    column = lay.LICON
    pitch = lay.snap(length + 2 * lay.LICON_GATE + column)
    nets = column_nets(ROLES)
    columns = [lay.snap(index * pitch) for index in range(len(ROLES) + 1)]
    gates = [lay.snap(x + column / 2 + lay.LICON_GATE) for x in columns[:-1]]
    diff = lay.box(cell, "diff", -column / 2 - lay.LICON_DIFF, 0, columns[-1] + column / 2 + lay.LICON_DIFF, width)
    lay.box(cell, "nsdm", diff.x0 - lay.IMPLANT, diff.y0 - lay.IMPLANT, diff.x1 + lay.IMPLANT, diff.y1 + lay.IMPLANT)

    # FINGERS
    near, contact_near = 0.12, lay.LICON_POLY_DIFF + 0.01
    far = contact_near + lay.LICON + 0.08
    top_contacts = (width + contact_near, width + contact_near + lay.LICON)
    bottom_contacts = (-contact_near - lay.LICON, -contact_near)
    tied_contacts = (-TIED_DROP - 0.08 - lay.LICON, -TIED_DROP - 0.08)
    reach = {"m1": (-far, width + far), "mr": (-lay.POLY_END, width + far),
             "tied": (tied_contacts[0] - 0.08, width + lay.POLY_END), "dummy": (-lay.POLY_END, width + far)}
    fingers = {role: [] for role in INSTANCES}
    for x, role in zip(gates, ROLES):
        bottom, top = reach[role]
        finger = lay.box(cell, "poly", x, bottom, x + length, top)
        cell.polygons[-1].set_gds_property(lay.INSTANCE_PROPERTY, INSTANCES[role])
        fingers[role].append(finger)

    # GATE BARS
    # M1's stretches get a bar at both ends, the replica one at the top, the tied-off pair one below
    # the replica's poly ends; the dummies' bars join their gates to the S1 columns on li
    bars = {"m1_top": [], "m1_bottom": [], "mr": [], "tied": []}
    for role, first, last in runs(ROLES):
        x0, x1 = gates[first], gates[last] + length
        if role == "m1":
            bars["m1_top"].append(contacted_bar(cell, x0 - 0.1, x1 + 0.1, *top_contacts, poly=(width + near, width + far)))
            bars["m1_bottom"].append(contacted_bar(cell, x0 - 0.1, x1 + 0.1, *bottom_contacts, poly=(-far, -near)))
        elif role == "mr":
            bars["mr"].append(contacted_bar(cell, x0 - 0.1, x1 + 0.1, *top_contacts, poly=(width + near, width + far)))
        elif role == "dummy":
            contacted_bar(cell, x0, x1, *top_contacts, poly=(width + near, width + far), metal=False)
            for index in range(first, last + 2):
                if x0 < columns[index] < x1:
                    lay.box(cell, "li", columns[index] - column / 2, width / 2, columns[index] + column / 2, top_contacts[1])
    tied = [index for index, role in enumerate(ROLES) if role == "tied"]
    bars["tied"].append(contacted_bar(cell, gates[tied[0]], gates[tied[-1]] + length, *tied_contacts))
    lay.box(cell, "npc", diff.x0, top_contacts[0] - lay.NPC, diff.x1, top_contacts[1] + lay.NPC)
    lay.box(cell, "npc", diff.x0, tied_contacts[0] - lay.NPC, diff.x1, bottom_contacts[1] + lay.NPC)

    # SOURCE AND DRAIN STRIPES
    stripes = []
    for x in columns:
        lay.cuts(cell, "licon", x - column / 2, lay.LI_END, x + column / 2, width - lay.LI_END, lay.LICON, lay.LICON_SPACE)
        lay.box(cell, "li", x - column / 2, 0.0, x + column / 2, width)
        lay.cuts(cell, "mcon", x - column / 2, 0.06, x + column / 2, width - 0.06, 0.17, 0.19)
        stripes.append(lay.box(cell, "met1", x - 0.13, 0.0, x + 0.13, width))

    # STRAPS
    # sources low and drains high on metal 2; the replica's columns get straps of their own
    band = width / 2
    low, high = (0.04, band - 0.13), (band + 0.04, width - 0.13)
    straps = {"S1": [], "S2": [], "RS": [], "RD": []}

    def strap(net, first, last, y0, y1):
        for index in range(first, last + 1):
            if nets[index] == net:
                stripe = stripes[index]
                lay.cuts(cell, "via1", stripe.x0 + 0.055, y0 + 0.085, stripe.x1 - 0.055, y1 - 0.085, 0.15, 0.17)
        straps[net].append(lay.box(cell, "met2", stripes[first].x0, y0, stripes[last].x1, y1))

    replica = [index for index, net in enumerate(nets) if net in ("RS", "RD")]
    split, rejoin = replica[0], replica[-1]
    strap("S1", 0, split - 1, *low)
    strap("RS", split, rejoin, *low)
    strap("S1", rejoin + 1, len(nets) - 1, *low)
    drains = [index for index, net in enumerate(nets) if net == "S2"]
    strap("S2", drains[0], split - 1, *high)
    strap("RD", split, rejoin, *high)
    strap("S2", rejoin + 1, drains[-1], *high)

    device = lay.Device(cell, {"diff": [diff], **bars, **straps, "stripes": stripes})
    device.fingers = fingers
    return device


def open_tap_ring(cell, x0, y0, x1, y1, width, gaps):
    """A p-tap ring like draw.tap_ring whose metal 1 leaves each (a, b) span of gaps["top"] and
    gaps["bottom"] free, 0.14 um clear a side, for wires that cross it on metal 1."""
    implant = lay.IMPLANT
    for side, (side_y0, side_y1) in (("bottom", (y0, y0 + width)), ("top", (y1 - width, y1))):
        edges = [x0]
        for a, b in sorted(gaps.get(side, [])):
            edges += [a - 0.14, b + 0.14]
        edges.append(x1)
        for a, b in zip(edges[0::2], edges[1::2]):
            lay.tap_strip(cell, "p", a, side_y0, b, side_y1)
        lay.box(cell, "tap", x0, side_y0, x1, side_y1)
        lay.box(cell, "psdm", x0 - implant, side_y0 - implant, x1 + implant, side_y1 + implant)
        lay.box(cell, "li", x0, side_y0, x1, side_y1)
    lay.tap_strip(cell, "p", x0, y0 + width, x0 + width, y1 - width)
    lay.tap_strip(cell, "p", x1 - width, y0 + width, x1, y1 - width)


def draw(kit_folder, labels=False):
    cell = gdstk.Cell("lna_stage1")
    kit = lay.kit_devices({
        "rs": ("res", 2.85, 1.24),
        "rd1": ("res", 5.73, RD1_LENGTH),
        "rb": ("res", 0.35, 10.5),
        "rc2": ("res", 0.35, 5),
        "rg1": ("res", 0.35, 20.5),
        "mim": ("mim", 22, 22),
    }, kit_folder)

    # DEVICES
    # every mos has its sources in the lower half and its drains in the upper half (one strap a side)
    m1 = replica_array("lna_m1")
    m2 = lay.mos("lna_m2", "n", 5, LENGTH, 48, ends=1, straps=1, instance="lna_stage1/XM2")
    m2s = lay.mos("lna_m2s", "n", 20, LENGTH, 24, ends=1, straps=1, instance="lna_stage1/XM2S")
    mrc = lay.mos("lna_mrc", "n", 5, LENGTH, 1, ends=1, straps=1, instance="lna_stage1/XMRC")
    mston = lay.mos("lna_mston", "p", 1, LENGTH, 1, ends=1, instance="lna_stage1/XMSTON")
    mstoff = lay.mos("lna_mstoff", "n", 1, LENGTH, 1, ends=1, instance="lna_stage1/XMSTOFF")

    # ISLAND OUTLINE
    ring_x0 = ISLAND_X0 + NWELL_RING + HOLE_TO_PTAP
    ring_y0 = ISLAND_Y0 + NWELL_RING + HOLE_TO_PTAP
    array = m1.terminals["diff"][0]
    m1_x = ring_x0 + RING + END_TO_DIFF - array.x0
    m1_y = ring_y0 + RING + TAP_TO_DIFF
    ring_x1 = m1_x + array.x1 + END_TO_DIFF + RING
    ring_y1 = m1_y + array.height + TAP_TO_DIFF + RING
    island_x1 = ring_x1 + HOLE_TO_PTAP + NWELL_RING
    island_y1 = ring_y1 + HOLE_TO_PTAP + NWELL_RING

    # PW1 ISLAND
    lay.box(cell, "dnwell", ISLAND_X0 + DNWELL_INSET, ISLAND_Y0 + DNWELL_INSET,
            island_x1 - DNWELL_INSET, island_y1 - DNWELL_INSET)
    lay.ring(cell, "nwell", ISLAND_X0, ISLAND_Y0, island_x1, island_y1, NWELL_RING)
    ntap = lay.tap_ring(cell, "n", ISLAND_X0 + DNWELL_INSET, ISLAND_Y0 + DNWELL_INSET,
                        island_x1 - DNWELL_INSET, island_y1 - DNWELL_INSET, RING)
    p_m1 = lay.place(cell, m1, m1_x, m1_y)
    diff = p_m1["diff"][0]
    # IB1 from the replica's bar and VSS from the tied-off gates leave on metal 1 through gaps in the
    # ring's metal; the tap and its li run through
    mr_pad, tied_pad = p_m1["mr"][0], p_m1["tied"][0]
    ib1_exit = (mr_pad.cx - 0.35, mr_pad.cx + 0.35)
    vss_exit = (tied_pad.cx - 0.4, tied_pad.cx + 0.4)
    open_tap_ring(cell, ring_x0, ring_y0, ring_x1, ring_y1, RING, {"top": [ib1_exit], "bottom": [vss_exit]})

    # GUARD RING AND SUBSTRATE TAPS
    lay.tap_ring(cell, "p", 0.5, 0.5, WIDTH - 0.5, HEIGHT - 0.5, RING)
    row_y = island_y1 + 2.3
    strip_y = island_y1 + 0.8
    lay.tap_strip(cell, "p", 1.1, strip_y, 71.0, strip_y + RING)

    # CASCODES
    p_m2s = lay.place(cell, m2s, 6.5, row_y)
    p_m2 = lay.place(cell, m2, 21.0, row_y)
    p_mrc = lay.place(cell, mrc, MRC_X, row_y)
    # taps above M2S keep its upper end within the 15 um latch-up reach
    m2s_top = row_y + 20
    lay.tap_strip(cell, "p", 4.0, m2s_top + 1.0, 17.5, m2s_top + 1.0 + RING)
    lay.box(cell, "met1", 1.1, m2s_top + 1.0, 4.0, m2s_top + 1.0 + RING)

    # G1: GATE BARS TO THE TRUNK
    # metal-2 buses over the bars stay between the diffusion and the PW1 ring; both feeds leave the
    # array's left end for a trunk clear of the S1 and S2 plates, which crosses only PW1's ring
    for bar in p_m1["m1_top"]:
        lay.via(cell, bar.x0, bar.y0, bar.x1, bar.y0 + 0.53, "met1", "met2")
    for bar in p_m1["m1_bottom"]:
        lay.via(cell, bar.x0, bar.y1 - 0.53, bar.x1, bar.y1, "met1", "met2")
    bars_x0, bars_x1 = p_m1["m1_top"][0].x0, p_m1["m1_top"][-1].x1
    top_y0, top_y1 = diff.y1 + 0.02, diff.y1 + 0.76
    bottom_y0, bottom_y1 = diff.y0 - 0.76, diff.y0 - 0.1
    # each bus feeds the fingers along its length, so it counts as a third of its end-to-end resistance
    lay.path_box(cell, "met2", bars_x0, top_y0, bars_x1, top_y1, "G1TOP", 0, "spread x")
    lay.path_box(cell, "met2", bars_x0, bottom_y0, bars_x1, bottom_y1, "G1BOTTOM", 0, "spread x")
    junction = (top_y0 + bottom_y1) / 2
    trunk_x0, trunk_x1 = TRUNK
    lay.path_box(cell, "met2", trunk_x1, top_y0, bars_x0, top_y1, "G1TOP", 1, "x")
    lay.path_via(cell, trunk_x0, top_y0, trunk_x1, top_y1, "met2", "met3", "G1TOP", 2)
    lay.path_box(cell, "met3", trunk_x0, junction, trunk_x1, top_y0, "G1TOP", 3, "y")
    lay.path_box(cell, "met2", trunk_x1, bottom_y0, bars_x0, bottom_y1, "G1BOTTOM", 1, "x")
    lay.path_via(cell, trunk_x0, bottom_y0, trunk_x1, bottom_y1, "met2", "met3", "G1BOTTOM", 2)
    lay.path_box(cell, "met3", trunk_x0, bottom_y1, trunk_x1, junction, "G1BOTTOM", 3, "y")
    g1 = lay.path_box(cell, "met3", 0.0, junction - 1.0, trunk_x0, junction + 1.0, "G1", 0, "x")
    rg1 = lay.place(cell, kit["rg1"], 2.3, row_y)
    pad = rg1["r0"][0]
    lay.via(cell, pad.x0 - 0.45, pad.y0 + 0.05, pad.x1 + 0.45, pad.y1 - 0.05, "met1", "met3")
    lay.box(cell, "met3", trunk_x0, top_y1, trunk_x0 + 2.0, pad.y1 - 0.05)

    # S1: SOURCES DOWN TO THE BOTTOM EDGE, AROUND THE REPLICA'S SOURCE
    left, right = p_m1["S1"]
    rs = p_m1["RS"][0]
    hole_x0, hole_x1 = rs.x0 - PLATE_GAP, rs.x1 + PLATE_GAP
    plate_y1 = left.y1 - 0.27
    lay.via(cell, left.x0, left.y0, hole_x0, plate_y1, "met2", "met3")
    lay.via(cell, hole_x1, right.y0, right.x1, plate_y1, "met2", "met3")
    rs_stack = lay.via(cell, rs.x0, rs.y0, rs.x1, rs.y1 - 0.3, "met2", "met4")
    lay.box(cell, "met3", left.x0, 0.0, hole_x0, plate_y1)
    lay.box(cell, "met3", hole_x1, 0.0, right.x1, plate_y1)
    lay.box(cell, "met3", hole_x0, 0.0, hole_x1, rs.y0 - PLATE_GAP)
    s1 = lay.Rect("met3", left.x0, 0.0, right.x1, plate_y1)

    # VSS: TIED-OFF GATES DOWN TO THE GUARD RING
    lay.box(cell, "met1", vss_exit[0], ring_y0 - 0.81, vss_exit[1], tied_pad.y1)
    lay.via(cell, vss_exit[0], ring_y0 - 0.81, vss_exit[1], ring_y0 - 0.14, "met1", "met2")
    lay.box(cell, "met2", vss_exit[0], 0.5, vss_exit[1], ring_y0 - 0.14)
    lay.via(cell, vss_exit[0], 0.5, vss_exit[1], 0.5 + RING, "met1", "met2")

    # S2: M1 DRAINS UP TO THE CASCODE SOURCES, AROUND THE REPLICA'S DRAIN
    left, right = p_m1["S2"]
    rd = p_m1["RD"][0]
    hole_x0, hole_x1 = rd.x0 - PLATE_GAP, rd.x1 + PLATE_GAP
    plate_y0, plate_y1 = left.y0 + 0.03, diff.y1 + TAP_TO_DIFF
    lay.via(cell, left.x0, plate_y0, min(left.x1, hole_x0), left.y1, "met2", "met3")
    lay.via(cell, max(right.x0, hole_x1), plate_y0, right.x1, right.y1, "met2", "met3")
    rd_stack = lay.via(cell, rd.x0, plate_y0, rd.x1, rd.y1, "met2", "met4")
    lay.box(cell, "met3", left.x0, plate_y0, hole_x0, plate_y1)
    lay.box(cell, "met3", hole_x1, plate_y0, right.x1, plate_y1)
    lay.box(cell, "met3", hole_x0, rd.y1 + PLATE_GAP, hole_x1, plate_y1)
    m2s_source, m2s_drain = p_m2s["source"][0], p_m2s["drain"][0]
    m2_source, m2_drain = p_m2["source"][0], p_m2["drain"][0]
    lay.via(cell, m2s_source.x0, m2s_source.y0, m2s_source.x1, m2s_source.y1 - 0.17, "met2", "met3")
    lay.via(cell, m2_source.x0, m2_source.y0, m2_source.x1, m2_source.y1, "met2", "met3")
    lay.box(cell, "met3", left.x0, plate_y0, m2_source.x1, row_y - 0.2)
    lay.box(cell, "met3", m2s_source.x0, row_y - 0.3, m2s_source.x1, m2s_source.y1 - 0.17)
    lay.box(cell, "met3", m2_source.x0, row_y - 0.3, m2_source.x1, m2_source.y1)

    # D1: M2 DRAIN TO THE RIGHT EDGE, RD1 TO VDD
    d1_y0, d1_y1 = m2_drain.y0 + 0.23, m2_drain.y1
    lay.via(cell, m2_drain.x0, d1_y0, m2_drain.x1, d1_y1, "met2", "met3")
    d1 = lay.box(cell, "met3", m2_drain.x0, d1_y0, WIDTH, d1_y1)
    rd1 = lay.place(cell, kit["rd1"], 72.0, d1_y0 - 2.87 - RD1_LENGTH / 2)
    pad = rd1["r1"][0]
    lay.via(cell, pad.x0, d1_y0, pad.x1, pad.y1, "met1", "met3")
    vdd_pad = rd1["r0"][0]
    lay.via(cell, vdd_pad.x0, vdd_pad.y0, vdd_pad.x1, vdd_pad.y1, "met1", "met4")

    # VC2: CASCODE GATES
    m2_bar, mrc_bar = p_m2["gate"][0], p_mrc["gate"][0]
    lay.via(cell, m2_bar.x0, m2_bar.y0, m2_bar.x1, m2_bar.y0 + 0.53, "met1", "met2")
    lay.via(cell, mrc_bar.x0, mrc_bar.y0, mrc_bar.x1, mrc_bar.y0 + 0.53, "met1", "met2")
    vc2_bus = lay.box(cell, "met2", m2_bar.x0, m2_bar.y0, mrc_bar.x1, m2_bar.y0 + 1.53)
    mim_y = vc2_bus.y1 + 0.8
    vc2_column = lay.box(cell, "met2", 45.5, vc2_bus.y0, 46.3, mim_y + 14.7)

    # REPLICA: RD, RS AND IB1
    # RD and RS leave through the holes in the S2 and S1 plates on metal 4
    mrc_source, mrc_drain = p_mrc["source"][0], p_mrc["drain"][0]
    lay.via(cell, mrc_source.x0, mrc_source.y0, mrc_source.x1, mrc_source.y1, "met2", "met4")
    lay.box(cell, "met4", rd_stack.x0, rd_stack.y0, rd_stack.x1, mrc_source.y1)
    lay.box(cell, "met4", rd_stack.x0, mrc_source.y0, mrc_source.x1, mrc_source.y1)

    rs_x = island_x1 + 1.85
    rs_pitch = 2.85 + 0.48
    strips = [lay.place(cell, kit["rs"], rs_x + index * rs_pitch, ISLAND_Y0 + 0.2) for index in range(7)]
    first, last = strips[0], strips[-1]
    # one marker and one implant over the strips, as the generator draws them for nx > 1
    for layer, margin in ((RPM, 0.2), (lay.LAYERS["psdm"], 0.11), (lay.LAYERS["npc"], 0.095)):
        poly_x0 = first["r0"][0].x0 - 0.02
        poly_x1 = last["r0"][0].x1 + 0.02
        extent = first["extent"][0]
        cell.add(gdstk.rectangle((poly_x0 - margin, extent.y0 + 0.2 - margin), (poly_x1 + margin, extent.y1 - 0.2 + margin),
                                 layer=layer[0], datatype=layer[1]))
    rs_top = lay.Rect("met1", first["r1"][0].x0, first["r1"][0].y0, last["r1"][0].x1, last["r1"][0].y1)
    lay.via(cell, rs_top.x0, rs_top.y0, rs_top.x1, rs_top.y1, "met1", "met4")
    lay.box(cell, "met4", rs_stack.x0, max(rs_stack.y0, rs_top.y0), rs_top.x0 + 1.0, min(rs_stack.y1, rs_top.y1))
    # the strips' lower pads go to VSS through the guard ring
    lay.box(cell, "met1", first["r0"][0].x0, 0.5, last["r0"][0].x1, first["r0"][0].y1)

    ib1_x0, ib1_x1 = MRC_X + 1.54, MRC_X + 2.24
    ib1_y0 = island_y1 + 0.2
    lay.box(cell, "met1", ib1_exit[0], mr_pad.y0, ib1_exit[1], ring_y1 + 0.81)
    lay.via(cell, ib1_exit[0], ring_y1 + 0.14, ib1_exit[1], ring_y1 + 0.81, "met1", "met2")
    lay.box(cell, "met2", ib1_exit[0], ring_y1 + 0.14, ib1_exit[1], ib1_y0 + 0.5)
    lay.box(cell, "met2", ib1_exit[0], ib1_y0, ib1_x1, ib1_y0 + 0.5)
    lay.box(cell, "met2", mrc_drain.x0, mrc_drain.y0, ib1_x1, mrc_drain.y1)
    channel_y = mim_y + 23.86 + 0.45
    lay.box(cell, "met2", ib1_x0, ib1_y0, ib1_x1, channel_y + 0.8)

    # PW1: PORT BELOW, RB TO VBB
    pw1_x0 = s1.x1 + PLATE_GAP
    lay.via(cell, pw1_x0, ring_y0, ring_x1, ring_y0 + RING, "met1", "met3")
    pw1 = lay.box(cell, "met3", pw1_x0, 0.0, pw1_x0 + 2.0, ring_y0 + RING)
    # 0.84 um between the implant markers of RS and RB
    rb = lay.place(cell, kit["rb"], rs_x + 14.86, first["extent"][0].y1 + 1.3, rotation=90)
    link_y0, link_y1 = rb["r0"][0].cy - 0.5, rb["r0"][0].cy + 0.5
    lay.via(cell, ring_x1 - RING, link_y0 - 0.1, ring_x1, link_y1, "met1", "met2")
    left, right = sorted((rb["r0"][0], rb["r1"][0]), key=lambda shape: shape.x0)
    lay.via(cell, left.x0, link_y0, left.x1, link_y1, "met1", "met2")
    lay.box(cell, "met2", ring_x1 - RING, link_y0, left.x1, link_y1)
    lay.via(cell, right.x0, link_y0, right.x1, link_y1, "met1", "met2")
    vbb_x0 = WIDTH - 4.0
    lay.box(cell, "met2", right.x0, link_y0, vbb_x0 + 0.8, link_y1)
    lay.box(cell, "met2", vbb_x0, link_y0, vbb_x0 + 0.8, HEIGHT - 1.6)
    lay.via(cell, vbb_x0, HEIGHT - 2.5, vbb_x0 + 2.0, HEIGHT - 1.6, "met2", "met3")
    vbb = lay.box(cell, "met3", vbb_x0, HEIGHT - 2.5, vbb_x0 + 2.0, HEIGHT)

    # MIMS
    # turned so that the bottom plate's met4 strip runs along the top, clear of the side taps
    cst = lay.place(cell, kit["mim"], 21.0 + 22.4, mim_y, rotation=90)
    cb2 = lay.place(cell, kit["mim"], 62.0 + 22.4, mim_y, rotation=90)
    mim_top = cst["plate"][0].y1

    # VST: M2S GATE, SWITCH DRAINS, CST
    m2s_bar = p_m2s["gate"][0]
    lay.via(cell, m2s_bar.x0, m2s_bar.y0, m2s_bar.x1, m2s_bar.y0 + 0.48, "met1", "met2")
    lay.box(cell, "met2", m2s_bar.x0, m2s_bar.y0, 19.75, m2s_bar.y0 + 0.48)
    # the landing keeps 1.2 um from CST's bottom plate and 0.4 um from the VDD plate
    lay.via(cell, 18.1, m2s_bar.y0 - 0.6, 19.75, m2s_bar.y0 + 1.1, "met2", "met4")
    lay.box(cell, "met4", 18.1, m2s_bar.y0 - 0.6, cst["top"][0].x0 + 0.6, m2s_bar.y0 + 1.1)

    # STEERING SWITCHES
    off_y, on_y = mim_y + 3.2, mim_y + 9.2
    p_off = lay.place(cell, mstoff, 55.0, off_y)
    p_on = lay.place(cell, mston, 55.0, on_y)
    lay.box(cell, "nwell", 54.5, on_y - 0.4, 57.3, on_y + 2.4)
    lay.tap_strip(cell, "n", 56.3, on_y - 0.2, 56.9, on_y + 2.0)
    lay.tap_strip(cell, "p", 56.3, off_y - 0.2, 56.9, off_y + 1.2)

    # the left stripe of each switch is VST, the right one VSS (MSTOFF) or VC2 (MSTON)
    for device in (p_off, p_on):
        left_strap = device["source"][0]
        lay.box(cell, "met2", 53.2, left_strap.y0, left_strap.x0, left_strap.y1)
    lay.box(cell, "met2", 53.2, p_off["source"][0].y0, 53.8, p_on["source"][0].y1)
    lay.via(cell, 53.0, off_y + 2.4, 54.0, off_y + 3.6, "met2", "met4")
    lay.box(cell, "met4", cst["top"][0].x1 - 0.4, off_y + 2.4, 54.0, off_y + 3.6)

    off_right = p_off["stripes"][1]
    lay.box(cell, "met1", off_right.x0, off_y, 56.3, off_y + 0.6)
    lay.via(cell, 56.3, off_y - 0.2, 56.9, off_y + 1.2, "met1", "met3")
    lay.box(cell, "met3", 56.3, off_y - 0.2, cb2["plate"][0].x0, off_y + 1.2)

    on_right = p_on["drain"][0]
    lay.box(cell, "met2", on_right.x1, on_right.y0, 60.0, on_right.y1)
    lay.via(cell, 59.0, on_y + 0.3, 60.0, on_y + 1.3, "met2", "met4")
    vc2_tab_y0 = on_y + 4.0
    lay.box(cell, "met4", 59.0, on_y + 0.3, 60.0, vc2_tab_y0 + 1.5)

    # HGEN: both gates, then up
    off_bar, on_bar = p_off["gate"][0], p_on["gate"][0]
    lay.box(cell, "met1", 54.0, off_bar.y0, off_bar.x1, off_bar.y1)
    lay.box(cell, "met1", 54.0, on_bar.y0, on_bar.x1, on_bar.y1)
    lay.box(cell, "met1", 54.0, off_bar.y0, 54.4, on_bar.y1 + 1.6)
    lay.via(cell, 54.0, on_bar.y1 + 0.6, 55.9, on_bar.y1 + 1.6, "met1", "met3")
    hgen = lay.box(cell, "met3", 53.9, on_bar.y1 + 0.6, 55.9, HEIGHT)

    # VC2: RC2, the column and CB2
    rc2 = lay.place(cell, kit["rc2"], 47.5, mim_y + 1.2)
    pad = rc2["r0"][0]
    lay.box(cell, "met1", vc2_column.x0, pad.y0 + 0.07, pad.x1, pad.y1 - 0.03)
    lay.via(cell, vc2_column.x0, pad.y0 + 0.07, vc2_column.x1, pad.y1 - 0.03, "met1", "met2")
    lay.via(cell, vc2_column.x0, vc2_tab_y0, vc2_column.x1, vc2_tab_y0 + 1.5, "met2", "met4")
    lay.box(cell, "met4", vc2_column.x0, vc2_tab_y0, cb2["top"][0].x0 + 0.6, vc2_tab_y0 + 1.5)
    pad = rc2["r1"][0]
    lay.via(cell, pad.x0 - 0.35, pad.y0 + 0.07, pad.x1 + 1.3, pad.y1 - 0.03, "met1", "met3")
    vcas = lay.box(cell, "met3", pad.x0 - 0.35, pad.y0 + 0.07, pad.x0 + 1.65, HEIGHT)

    # IB1: RG1's upper end, the port and the rail from the replica
    pad = rg1["r1"][0]
    lay.via(cell, pad.x0 - 0.45, pad.y0 + 0.05, pad.x1 + 0.45, pad.y1 - 0.05, "met1", "met3")
    ib1 = lay.box(cell, "met3", 1.8, pad.y0 + 0.05, 3.8, HEIGHT)
    lay.box(cell, "met2", 1.8, channel_y, ib1_x1, channel_y + 0.8)
    lay.via(cell, 1.8, channel_y, 3.8, channel_y + 0.8, "met2", "met3")

    # VDD
    vdd = lay.box(cell, "met3", m2s_drain.x0, m2s_drain.y0, m2s_drain.x1, HEIGHT)
    lay.via(cell, m2s_drain.x0, m2s_drain.y0, m2s_drain.x1, m2s_drain.y1, "met2", "met3")
    rail_y0, rail_y1 = channel_y, channel_y + 2.0
    # the riser stays 1.5 um clear of the D1 port, which it crosses under
    riser_x0, riser_x1 = WIDTH - 5.3, WIDTH - 3.5
    lay.box(cell, "met4", m2s_drain.x0, rail_y0, riser_x1, rail_y1)
    lay.via(cell, m2s_drain.x0, rail_y0, m2s_drain.x1, rail_y1, "met3", "met4")
    right_side = ntap[3]
    lower_y0 = ring_y1 - 0.6
    lay.via(cell, right_side.x0, lower_y0, right_side.x1, lower_y0 + 2.0, "met1", "met4")
    lay.box(cell, "met4", right_side.x0, lower_y0, riser_x1, lower_y0 + 2.0)
    lay.box(cell, "met4", riser_x0, lower_y0, riser_x1, rail_y1)
    lay.box(cell, "met4", vdd_pad.x0, lower_y0, vdd_pad.x1, vdd_pad.y1)
    lay.via(cell, 56.3, on_y + 1.3, 56.9, on_y + 2.0, "met1", "met3")
    lay.box(cell, "met3", 56.3, on_y + 1.3, 57.3, rail_y1)
    lay.via(cell, 56.3, rail_y0, 57.3, rail_y1, "met3", "met4")

    # VSS: MIM bottom plates to the guard ring
    vss = []
    for x0 in (26.0, 70.0):
        vss.append(lay.box(cell, "met3", x0, mim_top, x0 + 5.0, HEIGHT))
        lay.via(cell, x0, HEIGHT - 1.1, x0 + 5.0, HEIGHT - 0.5, "met1", "met3")

    # LGEN drives nothing in this stage, the pin only passes it on
    lgen = lay.box(cell, "met3", 36.0, HEIGHT - 2.5, 38.0, HEIGHT)

    # PORTS
    def top(shape, depth=2.5):
        return lay.Rect("met3", shape.x0, HEIGHT - depth, shape.x1, HEIGHT)

    ports = {
        "G1": [g1],
        "S1": [lay.Rect("met3", s1.x0 + 1.0, 0.0, s1.x1 - 1.0, 2.0)],
        "D1": [lay.Rect("met3", WIDTH - 2.0, d1.y0, WIDTH, d1.y1)],
        "PW1": [lay.Rect("met3", pw1.x0, 0.0, pw1.x1, 2.0)],
        "VBB": [top(vbb)],
        "IB1": [top(ib1)],
        "VCAS": [top(vcas)],
        "LGEN": [lgen],
        "HGEN": [top(hgen)],
        "VDD": [top(vdd)],
        "VSS": [top(shape) for shape in vss],
    }
    if labels:
        for net, shapes in ports.items():
            lay.label(cell, "met3", net, shapes[0].cx, shapes[0].cy)
    return lay.Block(cell, ports, lay.Rect("", 0.0, 0.0, WIDTH, HEIGHT))


if __name__ == "__main__":
    block = draw("build/kit/stage1")
    lay.write(block, sys.argv[1], labels=True)
