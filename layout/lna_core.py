import sys
from pathlib import Path

import gdstk

from layout import bias, draw, stage1, stage2

KIT_FOLDER = Path("build/kit")

# FLOORPLAN
# stage 1 lower left, stage 2 lower right, the bias block across the top; the channel between them
# carries one metal-4 track a net
STAGE2_X = 100.0
BIAS_Y = 84.0
TRACKS = {  # net: metal-4 track, bottom and top
    "VSS": (59.5, 63.5),
    "VDD": (64.5, 68.5),
    "IB1": (69.5, 71.0),
    "VBB": (72.0, 73.5),
    "VCAS": (74.5, 76.0),
    "LGEN": (77.0, 78.5),
    "HGEN": (79.5, 81.0),
    "IB2": (82.0, 83.5),
}
# a net whose stage-side riser shares x with another net's bias-side riser must run on a lower
# track: VSS under VDD, VDD under IB1, VBB and VCAS

PORT_LABELS = ["G1", "S1", "D1", "P2", "D2", "PW1", "IB3", "IREF", "LOGAIN", "LGEN", "HGEN", "VDD", "VSS"]


def moved(shapes, dx, dy):
    return [shape.moved(dx, dy) for shape in shapes]


def draw_core(kit_folder=KIT_FOLDER):
    top = gdstk.Cell("lna_core")
    blocks = {
        "stage1": (stage1.draw(str(kit_folder / "stage1")), 0.0, 0.0),
        "stage2": (stage2.draw(str(kit_folder / "stage2")), STAGE2_X, 0.0),
        "bias": (bias.draw(str(kit_folder / "bias")), 0.0, BIAS_Y),
    }
    ports = {}
    for name, (block, x, y) in blocks.items():
        top.add(gdstk.Reference(block.cell, (x, y)))
        ports[name] = {net: moved(shapes, x, y) for net, shapes in block.ports.items()}

    # CHANNEL
    below = [(stage, net, index, shape) for stage in ("stage1", "stage2") for net, shapes in ports[stage].items()
             for index, shape in enumerate(shapes) if net in TRACKS]
    above = [(net, shape) for net, shapes in ports["bias"].items() for shape in shapes
             if net in TRACKS and shape.y0 <= BIAS_Y + 0.01]
    reach = {}
    for stage, net, index, shape in below:
        track_low, track_high = TRACKS[net]
        # a port on a measured current path carries the path on through its riser and via
        path = getattr(blocks[stage][0], "returns", {}).get((net, index))
        if path:
            name, step = path
            riser = draw.path_box(top, "met3", shape.x0, shape.y0, shape.x1, track_high, name, step, "y")
            draw.path_via(top, riser.x0, track_low, riser.x1, track_high, "met3", "met4", name, step + 1)
        else:
            riser = draw.box(top, "met3", shape.x0, shape.y0, shape.x1, track_high)
            draw.via(top, riser.x0, track_low, riser.x1, track_high, "met3", "met4")
        reach.setdefault(net, []).append(riser)
    for net, shape in above:
        track_low, track_high = TRACKS[net]
        riser = draw.box(top, "met3", shape.x0, track_low, shape.x1, shape.y1)
        draw.via(top, riser.x0, track_low, riser.x1, track_high, "met3", "met4")
        reach.setdefault(net, []).append(riser)
    tracks = {}
    for net, risers in reach.items():
        track_low, track_high = TRACKS[net]
        tracks[net] = draw.box(top, "met4", min(r.x0 for r in risers), track_low, max(r.x1 for r in risers), track_high)

    # INTERSTAGE
    # D1 leaves stage 1 on the right and enters stage 2 on the left a little lower
    out, into = ports["stage1"]["D1"][0], ports["stage2"]["D1"][0]
    jog = STAGE2_X - 2.0
    d1 = draw.box(top, "met3", out.x0, out.y0, jog + 2.0, out.y1)
    draw.box(top, "met3", jog, min(into.y0, out.y0), jog + 2.0, max(into.y1, out.y1))
    draw.box(top, "met3", jog, into.y0, into.x1, into.y1)

    # PORT LABELS
    shapes = {
        "G1": ports["stage1"]["G1"][0],
        "S1": ports["stage1"]["S1"][0],
        "PW1": ports["stage1"]["PW1"][0],
        "D1": d1,
        "P2": ports["stage2"]["P2"][0],
        "D2": ports["stage2"]["D2"][0],
        "IREF": ports["bias"]["IREF"][0],
        "LOGAIN": ports["bias"]["LOGAIN"][0],
        "IB3": ports["bias"]["IB3"][0],
        "LGEN": ports["bias"]["LGEN"][-1],
        "HGEN": ports["bias"]["HGEN"][-1],
        "VDD": tracks["VDD"],
        "VSS": tracks["VSS"],
    }
    for net in PORT_LABELS:
        shape = shapes[net]
        draw.label(top, shape.layer, net, shape.cx, shape.cy)
    return draw.Block(top, shapes, draw.extent_of(top))


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
    core = draw_core()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    draw.add_cells(library, core.cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"{out}: lna_core {core.extent.width:.1f} x {core.extent.height:.1f} um")


if __name__ == "__main__":
    main()
