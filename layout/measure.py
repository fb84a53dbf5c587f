import argparse
import re
import sys
from pathlib import Path

import gdstk

from layout import draw

GATE_CELL = "lna_m1"
GATE_INSTANCE = "lna_stage1/XM1"
WELL_CELL = "lna_stage1"
RCP1_HIGH = 213.88  # ohm, one poly contact with the passives high
PW_DNW_AREA = 0.3824  # fF/um2, the kit's pw2dn junction at zero bias
PW_DNW_EDGE = 0.3743  # fF/um


class LayoutError(Exception):
    pass


def _rects(cell, layer):
    number, kind = draw.LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (number, kind):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(draw.Rect(layer, x0, y0, x1, y1))
    return found


def _overlap(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def _inside(inner, outer):
    return inner.x0 >= outer.x0 and inner.x1 <= outer.x1 and inner.y0 >= outer.y0 and inner.y1 <= outer.y1


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: missing; make layout builds it")
    try:
        return gdstk.read_gds(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: not a readable GDS: {error}") from None


def _cell(library, name):
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise LayoutError(f"no cell {name} in the layout")


def gate(path):
    """M1's fingers and gate contacts as drawn: fingers, finger width and length, contacts on the bars
    that M1's fingers reach (the replica's and the dummies' bars are left out).

    M1's fingers are the poly boxes of cell lna_m1 tagged with its instance; the cell may hold its
    replica and dummies on the same diffusion. Raises LayoutError when a finger's poly does not reach
    a contacted poly bar at both ends.
    """
    cell = _cell(_read(path), GATE_CELL)
    tagged = [polygon for polygon in cell.polygons
              if (polygon.layer, polygon.datatype) == draw.LAYERS["poly"]
              and (polygon.get_gds_property(draw.INSTANCE_PROPERTY) or "").rstrip("\x00") == GATE_INSTANCE]
    if not tagged:
        raise LayoutError(f"{GATE_CELL}: no finger tagged {GATE_INSTANCE}")
    first = draw.Rect("poly", *tagged[0].bounding_box()[0], *tagged[0].bounding_box()[1])
    diffusions = [diff for diff in _rects(cell, "diff") if _overlap(diff, first)]
    if len(diffusions) != 1:
        raise LayoutError(f"{GATE_CELL}: M1's first finger crosses {len(diffusions)} diffusions, one expected")
    diff = diffusions[0]
    polys, licons = _rects(cell, "poly"), _rects(cell, "licon")
    fingers = [draw.Rect("poly", *polygon.bounding_box()[0], *polygon.bounding_box()[1]) for polygon in tagged]
    bars = [poly for poly in polys if not _overlap(poly, diff) and poly.width > poly.height]
    if not fingers:
        raise LayoutError(f"{GATE_CELL}: no gate finger")

    contacts = {}
    for bar in bars:
        contacts[(bar.x0, bar.y0)] = sum(_inside(licon, bar) for licon in licons)
    missing, reached = [], set()
    for finger in fingers:
        for side in ("top", "bottom"):
            ends = [bar for bar in bars
                    if bar.x0 <= finger.x0 and bar.x1 >= finger.x1
                    and (bar.y0 >= diff.y1 and finger.y1 >= bar.y0 if side == "top"
                         else bar.y1 <= diff.y0 and finger.y0 <= bar.y1)
                    and contacts[(bar.x0, bar.y0)] > 0]
            if not ends:
                missing.append(f"finger at x = {finger.x0:.3f} um has no contacted poly at its {side}")
            reached.update((bar.x0, bar.y0) for bar in ends)
    if missing:
        raise LayoutError(f"{GATE_CELL}: " + "; ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    lengths = {round(finger.width, 3) for finger in fingers}
    if len(lengths) != 1:
        raise LayoutError(f"{GATE_CELL}: fingers of lengths {sorted(lengths)}")
    return {"fingers": len(fingers), "width": diff.height, "length": lengths.pop(),
            "contacts": sum(contacts[key] for key in reached)}


def gate_resistor(path):
    """w, l and r of the res_generic_po that stands for M1's gate resistance.

    Each finger contacted at both ends contributes W / (12 L) squares, the fingers in parallel; the poly
    contacts of both bars in parallel add rcp1 / n at the high corner's contact figure.
    """
    drawn = gate(path)
    return {"w": round(12 * drawn["fingers"] * drawn["length"], 3), "l": round(drawn["width"], 3),
            "r": round(RCP1_HIGH / drawn["contacts"], 3)}


def well(path):
    """Area (um2) and perimeter (um) of the isolated p-well PW1: deep n-well less the n-well ring."""
    cell = _cell(_read(path), WELL_CELL)
    flat = cell.copy(f"{WELL_CELL}_flat").flatten()
    dnwell = [p for p in flat.polygons if (p.layer, p.datatype) == draw.LAYERS["dnwell"]]
    nwell = [p for p in flat.polygons if (p.layer, p.datatype) == draw.LAYERS["nwell"]]
    if len(dnwell) != 1:
        raise LayoutError(f"{WELL_CELL}: {len(dnwell)} deep n-wells, one expected")
    holes = gdstk.boolean(dnwell, nwell, "not")
    if len(holes) != 1:
        raise LayoutError(f"{WELL_CELL}: the deep n-well leaves {len(holes)} p-well islands, one expected")
    hole = holes[0]
    return {"area": round(hole.area(), 1), "perim": round(hole.perimeter(), 1)}


def well_capacitance(drawn):
    """PW1's junction to the deep n-well at zero bias, in fF."""
    return PW_DNW_AREA * drawn["area"] + PW_DNW_EDGE * drawn["perim"]


def netlist_values(path, instance):
    """The parameters of one instance line of a SPICE file, as numbers; a capacitor's value as 'value'."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] == instance:
            values = {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
            if instance[0].upper() == "C" and len(words) > 3:
                scale = {"f": 1.0, "p": 1e3}.get(words[3][-1].lower())
                if scale is None:
                    raise LayoutError(f"{path}: {instance} value {words[3]} is not in fF or pF")
                values["value"] = float(words[3][:-1]) * scale
            return values
    raise LayoutError(f"{path}: no instance {instance}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m layout.measure")
    parser.add_argument("gds", type=Path)
    arguments = parser.parse_args()
    try:
        print("XRG", " ".join(f"{key}={value:g}" for key, value in gate_resistor(arguments.gds).items()))
        drawn = well(arguments.gds)
        print("PW1", " ".join(f"{key}={value:g}" for key, value in drawn.items()), f"CWPW1={well_capacitance(drawn):.0f}f")
    except (LayoutError, OSError) as error:
        print(f"layout.measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
