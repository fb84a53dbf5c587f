import sys

import gdstk

from layout import draw as lay

LENGTH = 0.15
RD1_LENGTH = 2.9
RPM = (86, 20)  # high-resistance poly marker
RING = 0.6  # tap ring width
TAP_TO_DIFF = 0.9  # PW1 tap ring to M1's diffusion, under Magic's 1.1 um well merge

# ISLAND
# nwell ring from the outer edge inward: dnwell edge, n-tap ring, then the hole holding PW1
ISLAND_X0, ISLAND_Y0 = 2.0, 2.0
NWELL_RING = 1.55  # 0.45 outside the dnwell, 1.1 inside
DNWELL_INSET = 0.45
HOLE_TO_PTAP = 0.45

WIDTH, HEIGHT = 90.0, 54.5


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
    m1 = lay.mos("lna_m1", "n", 5, LENGTH, 96, ends=2, dummies=True, straps=1, instance="lna_stage1/XM1")
    mr = lay.mos("lna_mr", "n", 5, LENGTH, 2, ends=1, dummies=True, straps=1)
    m2 = lay.mos("lna_m2", "n", 5, LENGTH, 48, ends=1, straps=1)
    m2s = lay.mos("lna_m2s", "n", 20, LENGTH, 24, ends=1, straps=1)
    mrc = lay.mos("lna_mrc", "n", 5, LENGTH, 1, ends=1, straps=1)
    mston = lay.mos("lna_mston", "p", 1, LENGTH, 1, ends=1)
    mstoff = lay.mos("lna_mstoff", "n", 1, LENGTH, 1, ends=1)

    # ISLAND OUTLINE
    ring_x0 = ISLAND_X0 + NWELL_RING + HOLE_TO_PTAP
    ring_y0 = ISLAND_Y0 + NWELL_RING + HOLE_TO_PTAP
    m1_x = ring_x0 + RING + 0.3 + 0.39  # dummy poly 0.3 off the tap ring
    m1_y = ring_y0 + RING + TAP_TO_DIFF
    mr_x = m1_x + 45.15  # 0.7 um of diffusion gap, dummies of both between
    ring_x1 = mr_x + 1.31 + 0.3 + RING
    ring_y1 = m1_y + 5 + TAP_TO_DIFF + RING
    island_x1 = ring_x1 + HOLE_TO_PTAP + NWELL_RING
    island_y1 = ring_y1 + HOLE_TO_PTAP + NWELL_RING

    # PW1 ISLAND
    lay.box(cell, "dnwell", ISLAND_X0 + DNWELL_INSET, ISLAND_Y0 + DNWELL_INSET,
            island_x1 - DNWELL_INSET, island_y1 - DNWELL_INSET)
    lay.ring(cell, "nwell", ISLAND_X0, ISLAND_Y0, island_x1, island_y1, NWELL_RING)
    ntap = lay.tap_ring(cell, "n", ISLAND_X0 + DNWELL_INSET, ISLAND_Y0 + DNWELL_INSET,
                        island_x1 - DNWELL_INSET, island_y1 - DNWELL_INSET, RING)
    lay.tap_ring(cell, "p", ring_x0, ring_y0, ring_x1, ring_y1, RING)
    p_m1 = lay.place(cell, m1, m1_x, m1_y)
    p_mr = lay.place(cell, mr, mr_x, m1_y)

    # GUARD RING AND SUBSTRATE TAPS
    lay.tap_ring(cell, "p", 0.5, 0.5, WIDTH - 0.5, HEIGHT - 0.5, RING)
    row_y = island_y1 + 2.3
    strip_y = island_y1 + 0.8
    lay.tap_strip(cell, "p", 1.1, strip_y, 71.0, strip_y + RING)

    # CASCODES
    p_m2s = lay.place(cell, m2s, 6.5, row_y)
    p_m2 = lay.place(cell, m2, 21.0, row_y)
    p_mrc = lay.place(cell, mrc, mr_x, row_y)
    # taps above M2S keep its upper end within the 15 um latch-up reach
    m2s_top = row_y + 20
    lay.tap_strip(cell, "p", 4.0, m2s_top + 1.0, 17.5, m2s_top + 1.0 + RING)
    lay.box(cell, "met1", 1.1, m2s_top + 1.0, 4.0, m2s_top + 1.0 + RING)

    # G1: BOTH GATE BARS TO THE LEFT TRUNK
    top_bar, bottom_bar = p_m1["gate"]
    lay.via(cell, top_bar.x0, top_bar.y0, top_bar.x1, top_bar.y0 + 0.53, "met1", "met2")
    lay.via(cell, bottom_bar.x0, bottom_bar.y1 - 0.53, bottom_bar.x1, bottom_bar.y1, "met1", "met2")
    top_bus = lay.box(cell, "met2", 0.4, top_bar.y0, top_bar.x1, top_bar.y0 + 2.53)
    bottom_bus = lay.box(cell, "met2", 0.4, bottom_bar.y1 - 2.53, bottom_bar.x1, bottom_bar.y1)
    lay.via(cell, 0.4, top_bus.y0, 4.3, top_bus.y1, "met2", "met3")
    lay.via(cell, 0.4, bottom_bus.y0, 4.3, bottom_bus.y1, "met2", "met3")
    rg1 = lay.place(cell, kit["rg1"], 2.3, row_y)
    pad = rg1["r0"][0]
    lay.via(cell, pad.x0 - 0.45, pad.y0 + 0.05, pad.x1 + 0.45, pad.y1 - 0.05, "met1", "met3")
    trunk = lay.box(cell, "met3", 0.0, bottom_bus.y0, 4.3, pad.y1)

    # S1: SOURCES DOWN TO THE BOTTOM EDGE
    source, drain = p_m1["source"][0], p_m1["drain"][0]
    lay.via(cell, source.x0, source.y0, source.x1, source.y1 - 0.27, "met2", "met3")
    s1 = lay.box(cell, "met3", source.x0, 0.0, source.x1, source.y1 - 0.27)

    # S2: M1 DRAINS UP TO THE CASCODE SOURCES
    lay.via(cell, drain.x0, drain.y0 + 0.03, drain.x1, drain.y1, "met2", "met3")
    m2s_source, m2s_drain = p_m2s["source"][0], p_m2s["drain"][0]
    m2_source, m2_drain = p_m2["source"][0], p_m2["drain"][0]
    lay.via(cell, m2s_source.x0, m2s_source.y0, m2s_source.x1, m2s_source.y1 - 0.17, "met2", "met3")
    lay.via(cell, m2_source.x0, m2_source.y0, m2_source.x1, m2_source.y1, "met2", "met3")
    lay.box(cell, "met3", drain.x0, drain.y0 + 0.03, drain.x1, row_y - 0.2)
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

    # REPLICA: RS, RD AND IB1
    mr_source, mr_drain = p_mr["source"][0], p_mr["drain"][0]
    lay.via(cell, mr_source.x0, mr_source.y0, mr_source.x1, mr_source.y1 - 0.27, "met2", "met3")
    lay.via(cell, mr_drain.x0, mr_drain.y0 + 0.03, mr_drain.x1, mr_drain.y1, "met2", "met3")
    mrc_source, mrc_drain = p_mrc["source"][0], p_mrc["drain"][0]
    lay.via(cell, mrc_source.x0, mrc_source.y0, mrc_source.x1, mrc_source.y1, "met2", "met3")
    lay.box(cell, "met3", mr_drain.x0, mr_drain.y0 + 0.03, mr_drain.x1, mrc_source.y1)

    rs_x = 56.5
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
    lay.via(cell, rs_top.x0, rs_top.y0, rs_top.x1, rs_top.y1, "met1", "met3")
    lay.box(cell, "met3", mr_source.x0, rs_top.y0, rs_top.x0, mr_source.y1 - 0.27)
    # the strips' lower pads go to VSS through the guard ring
    lay.box(cell, "met1", first["r0"][0].x0, 0.5, last["r0"][0].x1, first["r0"][0].y1)

    mr_bar = p_mr["gate"][0]
    ib1_x0, ib1_x1 = ring_x1 - RING - 0.06, ring_x1 + 0.04
    lay.via(cell, mr_bar.x0, mr_bar.y0, mr_bar.x1, mr_bar.y0 + 0.53, "met1", "met2")
    lay.box(cell, "met2", mr_bar.x0, mr_bar.y0, ib1_x1, mr_bar.y0 + 0.53)
    lay.box(cell, "met2", mrc_drain.x0, mrc_drain.y0, ib1_x1, mrc_drain.y1)
    channel_y = mim_y + 23.86 + 0.45
    lay.box(cell, "met2", ib1_x0, mr_bar.y0, ib1_x1, channel_y + 0.8)

    # PW1: PORT BELOW, RB TO VBB
    pw1_x0 = s1.x1 + 1.55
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
        "G1": [lay.Rect("met3", 0.0, trunk.y0 + 2.0, 2.0, trunk.y0 + 8.0)],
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
