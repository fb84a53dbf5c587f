import sys

import gdstk

from layout import draw as drawing

KIT_FOLDER = "build/kit/stage2"

WIDTH = 63.0  # um, block extent
HEIGHT = 58.0
EDGE = drawing.IMPLANT  # guard ring outer edge, so that its implant starts at the extent
RING = 0.6

STACK_X, STACK_Y = 39.7, 9.0  # M3's origin, M4 sits above it
STACK_PITCH = 6.3  # M3 to M4, keeps the gate bars' npc apart
REPLICA_X = 56.5
LOAD_Y = 22.0
LOAD_PITCH = 7.0  # clears the rpm spacing between the two strips
LOAD_LENGTH = 2.24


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


def draw(kit_folder, labels=False):
    cell = gdstk.Cell("lna_stage2")
    kit = drawing.kit_devices({"c2": ("mim", 30, 30), "c3": ("mim", 22, 22),
                               "rg2": ("res", 0.35, 31), "rc4": ("res", 0.35, 5),
                               "rl2": ("res", 5.73, LOAD_LENGTH)}, kit_folder)
    ports = {}

    # GUARD RING
    ring = drawing.tap_ring(cell, "p", EDGE, EDGE, WIDTH - EDGE, HEIGHT - EDGE, RING)
    ring_bottom, ring_top, ring_left = ring[0], ring[1], ring[2]

    # GAIN STACK AND REPLICA
    gain = drawing.mos("stage2_m3", "n", 5, 0.15, 32)
    cascode = drawing.mos("stage2_m4", "n", 5, 0.15, 32)
    replica = drawing.mos("stage2_mr3", "n", 4, 0.15, 1, ends=1)
    replica_cascode = drawing.mos("stage2_mr3c", "n", 4, 0.15, 1, ends=1)
    m3 = drawing.place(cell, gain, STACK_X, STACK_Y)
    m4 = drawing.place(cell, cascode, STACK_X, STACK_Y + STACK_PITCH)
    mr3 = drawing.place(cell, replica, REPLICA_X, STACK_Y)
    mr3c = drawing.place(cell, replica_cascode, REPLICA_X, STACK_Y + STACK_PITCH)

    # S4 and RD3, short and wide between the stacked devices
    upper, lower = m3["drain"][-1], m4["source"][0]
    comb(cell, upper.x0, upper.x1, upper.y0, lower.y1)
    upper, lower = mr3["drain"][0], mr3c["source"][0]
    drawing.box(cell, "met2", upper.x0, upper.y0, lower.x1, lower.y1)

    # VSS to the ring and to a tap strip below M3, which keeps M4 within the latch-up distance
    strip = drawing.tap_strip(cell, "p", STACK_X - 0.1, STACK_Y - 2.0, REPLICA_X + 0.6, STACK_Y - 1.4)
    source = m3["source"][0]
    comb(cell, source.x0, source.x1, ring_bottom.y0, source.y1)
    source = mr3["source"][0]
    drawing.box(cell, "met2", source.x0, ring_bottom.y0, source.x1, source.y1)
    drawing.via(cell, m3["source"][0].x0, ring_bottom.y0, source.x1, ring_bottom.y1, "met1", "met2")
    drawing.via(cell, strip.x0, strip.y0, strip.x1, strip.y1, "met1", "met2")

    # G3 strap left of M3, joining both gate bars
    g3 = drawing.box(cell, "met1", STACK_X - 1.1, m3["gate"][1].y0, STACK_X - 0.5, m3["gate"][0].y1)
    for bar in m3["gate"]:
        drawing.box(cell, "met1", g3.x0, bar.y0, bar.x0 + 0.1, bar.y1)

    # VC4 strap right of M4, also taking MR3C's gate
    vc4 = drawing.box(cell, "met1", m4["stripes"][-1].x1 + 0.37, m4["gate"][1].y0, m4["stripes"][-1].x1 + 0.97, m4["gate"][0].y1)
    for bar in m4["gate"]:
        drawing.box(cell, "met1", bar.x1 - 0.1, bar.y0, vc4.x1, bar.y1)
    bar = mr3c["gate"][0]
    drawing.box(cell, "met1", vc4.x0, bar.y0, bar.x1, bar.y1)

    # IB2 strap right of the replica: MR3's gate up to MR3C's drain
    right = mr3["stripes"][-1].x1 + 0.2
    bar = mr3["gate"][0]
    ib2 = drawing.box(cell, "met1", right, bar.y0, right + 0.6, mr3c["drain"][0].y1)
    drawing.box(cell, "met1", bar.x0, bar.y0, ib2.x1, bar.y1)
    drain = mr3c["drain"][0]
    drawing.box(cell, "met2", drain.x0, drain.y0, ib2.x1, drain.y1)
    drawing.via(cell, ib2.x0, drain.y0, ib2.x1, drain.y1, "met1", "met2")

    # COUPLING CAPACITOR
    # D1 on the top plate from the left edge, G3 on the bottom plate toward M3
    c2 = drawing.place(cell, kit["c2"], 4.6, 1.5)
    top = c2["top"][0]
    d1 = port_rect(cell, 0.0, top.cy - 1.25, 3.0, top.cy + 1.25)
    drawing.via(cell, 1.6, d1.y0, d1.x1, d1.y1, "met3", "met4")
    drawing.box(cell, "met4", 1.6, d1.y0, top.x0 + 1.0, d1.y1)
    ports["D1"] = [d1]
    plate = c2["plate"][0]
    drawing.box(cell, "met3", plate.x1 - 0.5, STACK_Y + 2.0, g3.x1, STACK_Y + 4.0)
    drawing.via(cell, g3.x0, STACK_Y + 2.0, g3.x1, STACK_Y + 4.0, "met1", "met3")

    # GATE RESISTOR
    rg2 = drawing.place(cell, kit["rg2"], 37.06, g3.y0)
    low, high = rg2["r0"][0], rg2["r1"][0]
    drawing.box(cell, "met1", low.x0, low.y0, g3.x1, low.y1)
    high = pad(cell, high, 0.3, 0.3)
    drawing.via(cell, high.x0, high.y0, high.x1, high.y1, "met1", "met3")
    drawing.box(cell, "met2", high.x0, high.y0, ib2.x1, high.y1)
    drawing.box(cell, "met2", ib2.x0, drain.y0, ib2.x1, high.y1)
    ib2_port = port_rect(cell, high.cx - 1.0, HEIGHT - 2.0, high.cx + 1.0, HEIGHT)
    drawing.box(cell, "met3", ib2_port.x0, high.y0, ib2_port.x1, HEIGHT)
    ports["IB2"] = [ib2_port]

    # LOAD
    # two strips in parallel, because the generator draws no strip shorter than 0.5 um
    strips = [drawing.place(cell, kit["rl2"], 40.7 + index * LOAD_PITCH, LOAD_Y) for index in range(2)]
    low = [strip["r0"][0] for strip in strips]
    high = [strip["r1"][0] for strip in strips]
    band = m4["drain"][-1]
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
    drawing.via(cell, vc4.x0, vc4.y0, vc4.x1, vc4.y0 + 2.0, "met1", "met4")
    drawing.box(cell, "met4", vc4.x0, vc4.y0, vc4.x1, low.y1)
    drawing.box(cell, "met4", c3["top"][0].x1 - 2.0, low.y0, low.x1, low.y1)

    high = pad(cell, rc4["r1"][0])
    drawing.via(cell, high.x0, high.y0, high.x1, high.y1, "met1", "met3")
    vcas = port_rect(cell, high.cx - 1.0, HEIGHT - 2.0, high.cx + 1.0, HEIGHT)
    drawing.box(cell, "met3", vcas.x0, high.y0, vcas.x1, HEIGHT)
    ports["VCAS"] = [vcas]

    # SUPPLY PORTS
    # VDD only passes the block: no device of the stage uses it
    ports["VDD"] = [port_rect(cell, 30.0, HEIGHT - 2.0, 34.0, HEIGHT)]
    vss = port_rect(cell, 44.0, HEIGHT - 2.0, 48.0, HEIGHT)
    drawing.via(cell, vss.x0, ring_top.y0, vss.x1, ring_top.y1, "met1", "met3")
    ports["VSS"] = [vss]

    if labels:
        for net, shapes in ports.items():
            drawing.label(cell, shapes[0].layer, net, shapes[0].cx, shapes[0].cy)
    return drawing.Block(cell, ports, drawing.extent_of(cell))


def main():
    block = draw(KIT_FOLDER)
    drawing.write(block, sys.argv[1], labels=True)
    print(f"lna_stage2: {block.extent.width:.2f} x {block.extent.height:.2f} um at ({block.extent.x0}, {block.extent.y0})")


if __name__ == "__main__":
    main()
