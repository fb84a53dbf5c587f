import math
import subprocess
from pathlib import Path

import gdstk

GRID = 0.005  # um

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# METAL STACK
# cut below each metal: size, spacing, enclosure by the lower layer (all sides, two opposite sides),
# enclosure by the upper layer (all sides, two opposite sides)
STACK = ["li", "met1", "met2", "met3", "met4"]
CUTS = {
    "met1": ("mcon", 0.17, 0.19, 0.0, 0.0, 0.03, 0.06),
    "met2": ("via1", 0.15, 0.17, 0.055, 0.085, 0.055, 0.085),
    "met3": ("via2", 0.20, 0.20, 0.04, 0.085, 0.065, 0.065),
    "met4": ("via3", 0.20, 0.20, 0.06, 0.09, 0.065, 0.065),
}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "poly": 0.15}
SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "poly": 0.21}

# FRONT END
LICON = 0.17
LICON_SPACE = 0.17
LICON_DIFF = 0.06  # diffusion around a contact, along the finger
LICON_GATE = 0.07  # contact to gate, over the 0.055 rule
LICON_POLY_DIFF = 0.19  # poly contact to diffusion
POLY_END = 0.13  # poly past the diffusion
POLY_DIFF = 0.075
LI_END = 0.08
IMPLANT = 0.125  # implant around diffusion
NWELL_PDIFF = 0.18
NWELL_NDIFF = 0.34
NPC = 0.1


# GDS properties read back by layout.measure: the schematic instance of each gate finger, and the
# step of a current path ("PATH:step:x" on metal boxes that carry it along x or y, "PATH:step:spread x"
# on a bus that hands it out evenly along its length from one end, "PATH:step" on cuts)
INSTANCE_PROPERTY = 1
PATH_PROPERTY = 2
CUT_LAYERS = ("licon", "mcon", "via1", "via2", "via3")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Rect:
    """An axis-aligned box on one layer, in um."""

    def __init__(self, layer, x0, y0, x1, y1):
        self.layer = layer
        self.x0, self.x1 = sorted((snap(x0), snap(x1)))
        self.y0, self.y1 = sorted((snap(y0), snap(y1)))

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def __repr__(self):
        return f"Rect({self.layer}, {self.x0}, {self.y0}, {self.x1}, {self.y1})"


def box(cell, layer, x0, y0, x1, y1):
    shape = Rect(layer, x0, y0, x1, y1)
    number, kind = LAYERS[layer]
    cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), layer=number, datatype=kind))
    return shape


def label(cell, layer, text, x, y):
    number, kind = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


def cut_row(start, end, size, space):
    """Centres of as many cuts as fit between start and end, centred, at an exact pitch on the grid."""
    count = int((end - start + space) / (size + space) + 1e-6)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = math.floor((start + (end - start - used) / 2 + size / 2) / GRID + 1e-6) * GRID
    return [round(first + index * (size + space), 3) for index in range(count)]


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Fill the box with cuts; returns how many."""
    placed = 0
    for x in cut_row(x0, x1, size, space):
        for y in cut_row(y0, y1, size, space):
            box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            placed += 1
    return placed


def via(cell, x0, y0, x1, y1, bottom, top):
    """Cuts and metal from layer bottom up to layer top over the box, which every layer covers."""
    lower, upper = STACK.index(bottom), STACK.index(top)
    for index in range(lower + 1, upper + 1):
        metal, below = STACK[index], STACK[index - 1]
        name, size, space, low_all, low_two, up_all, up_two = CUTS[metal]
        margin = max(low_all, up_all, min(low_two, up_two))
        inner = (x0 + margin, y0 + margin, x1 - margin, y1 - margin)
        # the two-side enclosure goes along the longer side
        if x1 - x0 >= y1 - y0:
            inner = (x0 + max(low_two, up_two), y0 + max(low_all, up_all), x1 - max(low_two, up_two), y1 - max(low_all, up_all))
        else:
            inner = (x0 + max(low_all, up_all), y0 + max(low_two, up_two), x1 - max(low_all, up_all), y1 - max(low_two, up_two))
        if cuts(cell, name, *inner, size, space) == 0:
            raise ValueError(f"no {name} fits in {x1 - x0:.3f} x {y1 - y0:.3f} um")
        box(cell, below, x0, y0, x1, y1)
        box(cell, metal, x0, y0, x1, y1)
    return Rect(top, x0, y0, x1, y1)


def ring(cell, layer, x0, y0, x1, y1, width):
    """Four boxes around the inside edge of x0 y0 x1 y1."""
    return [
        box(cell, layer, x0, y0, x1, y0 + width),
        box(cell, layer, x0, y1 - width, x1, y1),
        box(cell, layer, x0, y0, x0 + width, y1),
        box(cell, layer, x1 - width, y0, x1, y1),
    ]


def tap_ring(cell, kind, x0, y0, x1, y1, width=0.6):
    """A guard ring of tap with contacts up to metal 1: p+ on the substrate or p-well, n+ in an n-well.

    x0 y0 x1 y1 is the ring's outer edge. Returns the metal-1 ring's four sides: bottom, top, left, right.
    """
    tap_strip(cell, kind, x0, y0, x1, y0 + width)
    tap_strip(cell, kind, x0, y1 - width, x1, y1)
    tap_strip(cell, kind, x0, y0 + width, x0 + width, y1 - width)
    tap_strip(cell, kind, x1 - width, y0 + width, x1, y1 - width)
    return [Rect("met1", *side) for side in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                                            (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1))]


def tap_strip(cell, kind, x0, y0, x1, y1):
    """A straight tap with contacts up to metal 1; returns the metal-1 box."""
    implant = "psdm" if kind == "p" else "nsdm"
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    if kind == "n":
        box(cell, "nwell", x0 - NWELL_PDIFF, y0 - NWELL_PDIFF, x1 + NWELL_PDIFF, y1 + NWELL_PDIFF)
    horizontal = x1 - x0 >= y1 - y0
    inset = ((y1 - y0) if horizontal else (x1 - x0)) / 2 - LICON / 2
    if horizontal:
        cuts(cell, "licon", x0 + 0.12, y0 + inset, x1 - 0.12, y1 - inset, LICON, LICON_SPACE)
    else:
        cuts(cell, "licon", x0 + inset, y0 + 0.12, x1 - inset, y1 - 0.12, LICON, LICON_SPACE)
    box(cell, "li", x0, y0, x1, y1)
    cuts(cell, "mcon", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.17, 0.19)
    return box(cell, "met1", x0, y0, x1, y1)


def path_box(cell, layer, x0, y0, x1, y1, path, step, direction):
    """A metal box that carries path's current along direction ('x' or 'y', or 'spread x' and
    'spread y' for a bus that hands it out evenly along its length) at step."""
    shape = box(cell, layer, x0, y0, x1, y1)
    cell.polygons[-1].set_gds_property(PATH_PROPERTY, f"{path}:{step}:{direction}")
    return shape


def path_via(cell, x0, y0, x1, y1, bottom, top, path, step):
    """A via stack whose cuts carry path's current at step, each cut layer in series."""
    first = len(cell.polygons)
    shape = via(cell, x0, y0, x1, y1, bottom, top)
    cut_layers = {LAYERS[name] for name in CUT_LAYERS}
    for polygon in cell.polygons[first:]:
        if (polygon.layer, polygon.datatype) in cut_layers:
            polygon.set_gds_property(PATH_PROPERTY, f"{path}:{step}")
    return shape


def tag_fingers(cell, instance):
    """Name the schematic instance ("SUBCKT/INSTANCE", or "dummy") on every poly box of cell that
    crosses one of its diffusion boxes, so that layout.measure can find each device's fingers."""
    diffusions = [polygon.bounding_box() for polygon in cell.polygons
                  if (polygon.layer, polygon.datatype) == LAYERS["diff"]]
    tagged = 0
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != LAYERS["poly"]:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        for (dx0, dy0), (dx1, dy1) in diffusions:
            across = x0 >= dx0 and x1 <= dx1 and y0 < dy0 and y1 > dy1
            along = y0 >= dy0 and y1 <= dy1 and x0 < dx0 and x1 > dx1
            if across or along:
                polygon.set_gds_property(INSTANCE_PROPERTY, instance)
                tagged += 1
                break
    return tagged


class Device:
    """A device cell with its terminal shapes, in the cell's own coordinates."""

    def __init__(self, cell, terminals):
        self.cell = cell
        self.terminals = terminals

    def terminal_shapes(self):
        return self.terminals


class Mos(Device):
    """A multi-finger MOS: source and drain are metal-2 straps over the diffusion, gate the metal-1 bars
    at the ends of the fingers, fingers the gate poly boxes."""

    def terminal_shapes(self):
        return {"source": self.source, "drain": self.drain, "gate": self.gate, "stripes": self.stripes,
                "fingers": self.fingers, "diff": [self.diff]}


def mos(name, kind, width, length, fingers, ends=2, dummies=False, straps=None, instance=None):
    """Draw an nfet_01v8 (kind 'n') or pfet_01v8 ('p') of fingers x width / length.

    Sources sit left of the first finger and alternate with drains. Every finger's poly runs into a
    poly bar at the top, and at the bottom too when ends is 2, with contacts along the bar up to a
    metal-1 bar. Source and drain stripes rise on metal 1 to metal-2 straps across the diffusion.
    pfets come without their n-well, which the block draws around its devices. instance, when given,
    names the schematic instance on every finger (tag_fingers).
    """
    cell = gdstk.Cell(name)
    column = LICON
    pitch = snap(length + 2 * LICON_GATE + column)
    columns = [snap(index * pitch) for index in range(fingers + 1)]
    gates = [snap(x + column / 2 + LICON_GATE) for x in columns[:-1]]  # left edge of each finger
    diff = box(cell, "diff", -column / 2 - LICON_DIFF, 0, columns[-1] + column / 2 + LICON_DIFF, width)
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, implant, diff.x0 - IMPLANT, diff.y0 - IMPLANT, diff.x1 + IMPLANT, diff.y1 + IMPLANT)

    # GATES
    # the poly bar sits 0.12 um off the diffusion, its contacts 0.2 um off (0.245 on p+, licon.9)
    near, contact_near = 0.12, LICON_POLY_DIFF + 0.01 if kind == "n" else 0.245
    far = contact_near + LICON + 0.08
    bar_x0, bar_x1 = gates[0] - 0.1, gates[-1] + length + 0.1
    bottom = -far if ends == 2 else -POLY_END
    fingers_drawn = [box(cell, "poly", x, bottom, x + length, width + far) for x in gates]
    gate_bars, gate_contacts = [], []
    for top in (True, False)[:ends]:
        if top:
            y0, y1 = width + near, width + far
            c0, c1 = width + contact_near, width + contact_near + LICON
        else:
            y0, y1 = -far, -near
            c0, c1 = -contact_near - LICON, -contact_near
        box(cell, "poly", bar_x0, y0, bar_x1, y1)
        gate_contacts.append(cuts(cell, "licon", bar_x0 + LI_END, c0, bar_x1 - LI_END, c1, LICON, LICON_SPACE))
        box(cell, "npc", bar_x0 - NPC, c0 - NPC, bar_x1 + NPC, c1 + NPC)
        box(cell, "li", bar_x0, c0, bar_x1, c1)
        cuts(cell, "mcon", bar_x0 + 0.06, c0, bar_x1 - 0.06, c1, 0.17, 0.19)
        gate_bars.append(box(cell, "met1", bar_x0, c0 - 0.03, bar_x1, c1 + 0.03))

    # SOURCE AND DRAIN STRIPES
    stripes = []
    for x in columns:
        cuts(cell, "licon", x - column / 2, LI_END, x + column / 2, width - LI_END, LICON, LICON_SPACE)
        box(cell, "li", x - column / 2, 0.0, x + column / 2, width)
        cuts(cell, "mcon", x - column / 2, 0.06, x + column / 2, width - 0.06, 0.17, 0.19)
        stripes.append(box(cell, "met1", x - 0.13, 0.0, x + 0.13, width))

    # STRAPS
    # Two straps each side by default: sources low, drains high
    if straps is None:
        straps = max(1, int(width // 2.5))
    band = width / (2 * straps)
    strap_gap = 0.26 if band > 3.2 else 0.13  # metal 2 over 3 um wide needs 0.28 um of space (m2.3ab)
    source_straps, drain_straps = [], []
    for index in range(2 * straps):
        y0 = snap(index * band + 0.04)
        y1 = snap((index + 1) * band - strap_gap)
        if y1 - y0 < 0.32:
            raise ValueError(f"{name}: {width} um fingers are too short for {straps} straps a side")
        is_source = index % 2 == 0
        chosen = stripes[0::2] if is_source else stripes[1::2]
        for stripe in chosen:
            cuts(cell, "via1", stripe.x0 + 0.055, y0 + 0.085, stripe.x1 - 0.055, y1 - 0.085, 0.15, 0.17)
        strap = box(cell, "met2", stripes[0].x0, y0, stripes[-1].x1, y1)
        (source_straps if is_source else drain_straps).append(strap)

    # DUMMIES
    if dummies:
        for x in (diff.x0 - POLY_DIFF - 0.02 - length, diff.x1 + POLY_DIFF + 0.02):
            box(cell, "poly", x, fingers_drawn[0].y0, x + length, fingers_drawn[0].y1)

    if instance is not None:
        tag_fingers(cell, instance)

    result = Mos(cell, {})
    result.fingers = fingers_drawn
    result.gate = gate_bars
    result.gate_contacts = gate_contacts
    result.source = source_straps
    result.drain = drain_straps
    result.stripes = stripes
    result.diff = diff
    result.pitch = pitch
    return result


# KIT DEVICES

class Placed:
    """A device placed in a block, with its terminals moved to the block's coordinates."""

    def __init__(self, reference, terminals):
        self.reference = reference
        self.terminals = terminals

    def __getitem__(self, name):
        return self.terminals[name]


def turned(shape, x, y, rotation):
    """The box turned by rotation (degrees, a multiple of 90) about the origin, then moved by x y."""
    corners = [(shape.x0, shape.y0), (shape.x1, shape.y1)]
    for _ in range(int(rotation) // 90 % 4):
        corners = [(-py, px) for px, py in corners]
    (ax, ay), (bx, by) = corners
    return Rect(shape.layer, ax + x, ay + y, bx + x, by + y)


def place(block, device, x, y, rotation=0):
    """Reference device (a Mos or a kit Device) in block at x y; returns its terminals there."""
    reference = gdstk.Reference(device.cell, (snap(x), snap(y)), rotation=rotation * 3.141592653589793 / 180)
    block.add(reference)
    terminals = {}
    for name, shapes in device.terminal_shapes().items():
        terminals[name] = [turned(shape, x, y, rotation) for shape in shapes]
    return Placed(reference, terminals)


GENERATORS = {
    "res": "sky130::sky130_fd_pr__res_high_po_{width_name}",
    "mim": "sky130::sky130_fd_pr__cap_mim_m3_1",
}


def _width_name(width):
    return f"{width:.2f}".replace(".", "p")


def kit_devices(requests, folder):
    """Generate kit devices with Magic and read them back.

    requests maps a key to ('res', w, l) or ('mim', w, l). Resistors come without a guard ring; their
    terminals are 'r0' (bottom) and 'r1' (top), metal-1 pads. A MIM's are 'top' (metal 4 over the top
    plate) and 'bottom' (metal 4 strip on the bottom plate's contacts), and 'plate' (metal 3).
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    script = []
    for key, (kind, width, length) in requests.items():
        if kind == "res":
            generator = GENERATORS["res"].format(width_name=_width_name(width))
            options = f"w {width} l {length} guard 0"
        else:
            generator = GENERATORS["mim"]
            options = f"w {width} l {length}"
        script += [f"load kit_{key}", "box 0 0 0 0", f"magic::gencell {generator} device {options}",
                   f"gds write {folder / f'kit_{key}.gds'}"]
    script.append("quit -noprompt")
    tcl = folder / "kit_devices.tcl"
    tcl.write_text("\n".join(script) + "\n")
    pdk = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk"))
    rcfile = pdk / "sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl)],
                         capture_output=True, text=True, timeout=600, cwd=folder)
    if run.returncode != 0:
        raise RuntimeError(f"magic failed on {tcl}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")

    devices = {}
    for key, (kind, width, length) in requests.items():
        path = folder / f"kit_{key}.gds"
        if not path.is_file():
            raise RuntimeError(f"magic wrote no {path}:\n{run.stdout[-2000:]}")
        library = gdstk.read_gds(str(path))
        top = next(cell for cell in library.cells if cell.name == f"kit_{key}")
        reference = top.references[0]
        cell = reference.cell
        ox, oy = reference.origin
        shapes = {}
        for polygon in cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            shapes.setdefault((polygon.layer, polygon.datatype), []).append(Rect("", x0 + ox, y0 + oy, x1 + ox, y1 + oy))
        # re-centre the device on its reference point so that its shapes are in its own coordinates
        wrapped = gdstk.Cell(f"{cell.name}_at")
        wrapped.add(gdstk.Reference(cell, (ox, oy)))
        if kind == "res":
            pads = sorted(shapes[LAYERS["met1"]], key=lambda shape: shape.y0)
            terminals = {"r0": [Rect("met1", pads[0].x0, pads[0].y0, pads[0].x1, pads[0].y1)],
                         "r1": [Rect("met1", pads[-1].x0, pads[-1].y0, pads[-1].x1, pads[-1].y1)]}
        else:
            metal4 = sorted(shapes[LAYERS["met4"]], key=lambda shape: shape.width * shape.height)
            plate = shapes[LAYERS["met3"]][0]
            terminals = {"top": [Rect("met4", metal4[-1].x0, metal4[-1].y0, metal4[-1].x1, metal4[-1].y1)],
                         "bottom": [Rect("met4", metal4[0].x0, metal4[0].y0, metal4[0].x1, metal4[0].y1)],
                         "plate": [Rect("met3", plate.x0, plate.y0, plate.x1, plate.y1)]}
        everything = [shape for group in shapes.values() for shape in group]
        terminals["extent"] = [Rect("", min(s.x0 for s in everything), min(s.y0 for s in everything),
                                    max(s.x1 for s in everything), max(s.y1 for s in everything))]
        devices[key] = Device(wrapped, terminals)
    return devices


def add_cells(library, top):
    """Add top and every cell below it to library, once each."""
    seen = {cell.name for cell in library.cells}
    for cell in [top] + top.dependencies(True):
        if cell.name not in seen:
            library.add(cell)
            seen.add(cell.name)


# BLOCKS

class Block:
    """A drawn block: its cell, its extent and the shapes where the level above joins each port."""

    def __init__(self, cell, ports, extent):
        self.cell = cell
        self.ports = ports
        self.extent = extent


def extent_of(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return Rect("", x0, y0, x1, y1)


def write(block, path, labels=True):
    """Write block to a GDS file, with a label on each port shape when labels is set."""
    top = block.cell.copy(block.cell.name) if labels else block.cell
    if labels:
        for net, shapes in block.ports.items():
            for shape in shapes[:1]:
                label(top, shape.layer, net, shape.cx, shape.cy)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    add_cells(library, top)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
