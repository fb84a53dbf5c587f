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
SHEET = {"li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}  # ohm/sq, typical
CUT = {"licon": 0.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}  # ohm per cut, typical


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


def gate_resistor(path, trunk=True):
    """w, l and r of the res_generic_po that stands for M1's gate resistance.

    Each finger contacted at both ends contributes W / (12 L) squares, the fingers in parallel; the poly
    contacts of both bars in parallel add rcp1 / n at the high corner's contact figure, and the metal
    trunk from the bars to G1 adds its own resistance at typical sheet figures.
    """
    drawn = gate(path)
    metal = trunk_resistance(paths(path)) if trunk else 0.0
    return {"w": round(12 * drawn["fingers"] * drawn["length"], 3), "l": round(drawn["width"], 3),
            "r": round(RCP1_HIGH / drawn["contacts"] + metal, 3)}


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


def _property(polygon, number):
    value = polygon.get_gds_property(number)
    return value.rstrip("\x00") if value else None


def _flat(path):
    """The layout's top cell, flattened with every property kept."""
    tops = _read(path).top_level()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, one expected")
    return tops[0].copy(f"{tops[0].name}_flat").flatten()


# LENGTH OF DIFFUSION

def _span(piece, x, y, along_x):
    """The extent of a diffusion polygon along the channel, on the line through x y."""
    if along_x:
        strip = gdstk.rectangle((piece.bounding_box()[0][0] - 1, y - 0.001), (piece.bounding_box()[1][0] + 1, y + 0.001))
    else:
        strip = gdstk.rectangle((x - 0.001, piece.bounding_box()[0][1] - 1), (x + 0.001, piece.bounding_box()[1][1] + 1))
    for cut in gdstk.boolean(piece, strip, "and"):
        (x0, y0), (x1, y1) = cut.bounding_box()
        if (x0 - 1e-6 <= x <= x1 + 1e-6) if along_x else (y0 - 1e-6 <= y <= y1 + 1e-6):
            return (x0, x1) if along_x else (y0, y1)
    raise LayoutError(f"no diffusion under the finger at ({x:.3f}, {y:.3f})")


def fingers(path):
    """Every tagged gate finger of the flattened core: instance, the diffusion it sits on, its gate
    edges along the channel, its width and length, in um."""
    flat = _flat(path)
    diffusion = gdstk.boolean([p for p in flat.polygons if (p.layer, p.datatype) == draw.LAYERS["diff"]], [], "or")
    found = []
    for polygon in flat.polygons:
        if (polygon.layer, polygon.datatype) != draw.LAYERS["poly"]:
            continue
        instance = _property(polygon, draw.INSTANCE_PROPERTY)
        if instance is None:
            continue
        for index, piece in enumerate(diffusion):
            gates = gdstk.boolean(polygon, piece, "and")
            if not gates:
                continue
            (x0, y0), (x1, y1) = gates[0].bounding_box()
            (px0, py0), (px1, py1) = polygon.bounding_box()
            # the poly runs past the gate across the channel, so a finger that overhangs in y carries current along x
            along_x = py0 < y0 - 1e-6 or py1 > y1 + 1e-6
            low, high = _span(piece, (x0 + x1) / 2, (y0 + y1) / 2, along_x)
            start, end = (x0, x1) if along_x else (y0, y1)
            found.append({"instance": instance, "diffusion": index, "start": round(start, 4), "end": round(end, 4),
                          "low": round(low, 4), "high": round(high, 4), "along_x": along_x,
                          "width": round((y1 - y0) if along_x else (x1 - x0), 4), "length": round(end - start, 4)})
            break
        else:
            raise LayoutError(f"finger of {instance} at ({polygon.bounding_box()[0][0]:.3f}, "
                              f"{polygon.bounding_box()[0][1]:.3f}) crosses no diffusion")
    return found


def lod(path):
    """BSIM4's sa, sb and sd of every tagged device as drawn, one group of contiguous fingers at a time.

    Fingers of one instance side by side on one diffusion, with no other gate between them, are one
    multi-finger group: sa from its first gate to the diffusion's near end, sb from its last gate to
    the far end, sd between neighbouring gates. Returns {instance: [group, ...]}, each group with nf,
    width (per finger), length, sa, sb and sd; dummies are left out.
    """
    rows = {}
    for finger in fingers(path):
        rows.setdefault((finger["diffusion"], finger["along_x"], finger["low"], finger["high"]), []).append(finger)
    devices = {}
    for row in rows.values():
        row.sort(key=lambda finger: finger["start"])
        groups = []
        for finger in row:
            if groups and groups[-1][-1]["instance"] == finger["instance"]:
                groups[-1].append(finger)
            else:
                groups.append([finger])
        for group in groups:
            instance = group[0]["instance"]
            if instance == "dummy":
                continue
            spaces = {round(b["start"] - a["end"], 3) for a, b in zip(group, group[1:])}
            if len(spaces) > 1:
                raise LayoutError(f"{instance}: uneven gate spacing {sorted(spaces)} in one group")
            widths = {finger["width"] for finger in group}
            lengths = {finger["length"] for finger in group}
            if len(widths) > 1 or len(lengths) > 1:
                raise LayoutError(f"{instance}: fingers of several sizes in one group")
            devices.setdefault(instance, []).append({
                "nf": len(group), "width": widths.pop(), "length": lengths.pop(),
                "sa": round(group[0]["start"] - group[0]["low"], 3),
                "sb": round(group[-1]["high"] - group[-1]["end"], 3),
                "sd": spaces.pop() if spaces else 0.0})
    return devices


def stress_sum(group):
    """The mean over a group's fingers of 1/(sa + L/2) + 1/(sb + L/2), per um, as BSIM4 averages it."""
    total = 0.0
    for index in range(group["nf"]):
        offset = index * (group["sd"] + group["length"])
        total += 1 / (group["sa"] + group["length"] / 2 + offset)
        total += 1 / (group["sb"] + group["length"] / 2 + (group["nf"] - 1) * (group["sd"] + group["length"]) - offset)
    return total / group["nf"]


def device_stress(groups):
    """A device's stress sum over all its groups, weighted by fingers."""
    fingers_total = sum(group["nf"] for group in groups)
    return sum(stress_sum(group) * group["nf"] for group in groups) / fingers_total


# CURRENT PATHS

def paths(path):
    """Resistance of every tagged current path, in ohm at typical sheet figures.

    Shapes of one step are in parallel: metal boxes by their squares along the tagged direction (a
    third of them for a bus that hands the current out along its length), the cuts of each layer all
    together; the cut layers of a step and the steps themselves are in series.
    """
    flat = _flat(path)
    layer_names = {value: name for name, value in draw.LAYERS.items()}
    steps = {}
    for polygon in flat.polygons:
        tag = _property(polygon, draw.PATH_PROPERTY)
        if tag is None:
            continue
        parts = tag.split(":")
        name, step = parts[0], int(parts[1])
        layer = layer_names.get((polygon.layer, polygon.datatype))
        entry = steps.setdefault(name, {}).setdefault(step, {"metal": [], "cuts": {}})
        if layer in CUT:
            entry["cuts"][layer] = entry["cuts"].get(layer, 0) + 1
        elif layer in SHEET and len(parts) == 3:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            spread, direction = parts[2].startswith("spread "), parts[2].split()[-1]
            if direction not in ("x", "y"):
                raise LayoutError(f"path tag {tag}: direction must be x or y")
            length, width = ((x1 - x0), (y1 - y0)) if direction == "x" else ((y1 - y0), (x1 - x0))
            # a line fed at one end that hands its current out evenly acts as a third of its resistance
            entry["metal"].append(SHEET[layer] * length / width / (3 if spread else 1))
        else:
            raise LayoutError(f"path tag {tag} on layer {layer} is neither a cut nor a metal with a direction")
    result = {}
    for name, by_step in steps.items():
        total = 0.0
        for entry in by_step.values():
            if entry["metal"]:
                total += 1 / sum(1 / value for value in entry["metal"])
            total += sum(CUT[layer] / count for layer, count in entry["cuts"].items())
        result[name] = round(total, 4)
    return result


def trunk_resistance(resistances):
    """G1's trunk from both gate bars to the port: the two bar feeds in parallel, then the common part."""
    for name in ("G1", "G1TOP", "G1BOTTOM"):
        if name not in resistances:
            raise LayoutError(f"no current path {name} is tagged in the layout")
    top, bottom = resistances["G1TOP"], resistances["G1BOTTOM"]
    return resistances["G1"] + top * bottom / (top + bottom)


# STRESSED NETLIST

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
AREA_KEYS = ("ad", "as", "pd", "ps")


def _parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def _tied_off(nodes, model):
    """A dummy: its gate on the rail that holds it off, or on its own source. A diode-connected device
    (gate on drain) is not one, so a drawn diode that lost its tag still fails."""
    drain, gate, source = nodes[:3]
    rail = "VSS" if "nfet" in model else "VDD"
    return gate.upper() == rail or gate == source


def stressed_netlists(path, schematics, stressed="_lod", plain="_plain"):
    """The core's schematic twice, with every subcircuit renamed: once with the drawn sa, sb and sd
    on each MOS, once without them.

    Each MOS becomes one instance per drawn group of contiguous fingers (name_0, name_1, ...), in both
    netlists, so that the stress terms are the only difference. A tied-off dummy that no finger names
    (the layout tags its fingers "dummy") stays as it is. The renamed cells stay off every
    signoff configuration, which would put an extraction without stress terms in their place.
    """
    drawn = lod(path)
    lines = []
    for schematic in schematics:
        lines += Path(schematic).read_text().splitlines()
    names = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
    used = set()
    outputs = {stressed: [], plain: []}
    subckt = None
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subckt = words[1]
        mos = next((index for index, word in enumerate(words) if word in MOS_MODELS), None)
        if words[0][0].upper() == "X" and mos is not None:
            key = f"{subckt}/{words[0]}"
            if key not in drawn and _tied_off(words[1:mos], words[mos]):
                for text in outputs.values():
                    text.append(" ".join(words))
                continue
            if key not in drawn:
                raise LayoutError(f"{key}: no drawn finger carries this instance")
            used.add(key)
            values = _parameters(words[mos + 1:])
            nf, width, length = int(values.get("nf", 1)), float(values["w"]), float(values["l"])
            groups = drawn[key]
            if sum(group["nf"] for group in groups) != nf:
                raise LayoutError(f"{key}: {sum(group['nf'] for group in groups)} fingers drawn, nf = {nf}")
            for group in groups:
                if abs(group["width"] - width / nf) > 0.006 or abs(group["length"] - length) > 0.006:
                    raise LayoutError(f"{key}: drawn fingers of {group['width']} / {group['length']} um, "
                                      f"the schematic's {width / nf:g} / {length:g} um")
            for index, group in enumerate(groups):
                share = group["nf"] / nf
                common = [f"{words[0]}_{index}"] + words[1:mos + 1] + [
                    f"l={length:g}", f"w={group['nf'] * group['width']:g}", f"nf={group['nf']}"]
                common += [f"{key}={float(values[key]) * share:.6g}" for key in AREA_KEYS if key in values]
                outputs[plain].append(" ".join(common))
                outputs[stressed].append(" ".join(common + [f"sa={group['sa']:g}", f"sb={group['sb']:g}",
                                                             f"sd={group['sd']:g}"]))
            continue
        for suffix, text in outputs.items():
            renamed = [f"{word}{suffix}" if word in names and (position == 1 or words[0][0].upper() == "X") else word
                       for position, word in enumerate(words)]
            text.append(" ".join(renamed))
    unused = sorted(set(drawn) - used)
    if unused:
        raise LayoutError(f"drawn fingers of {', '.join(unused)} have no instance in the schematic")
    return {suffix: "\n".join(text) + "\n" for suffix, text in outputs.items()}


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
        resistances = paths(arguments.gds)
        print("XRG", " ".join(f"{key}={value:g}" for key, value in gate_resistor(arguments.gds).items()))
        drawn = well(arguments.gds)
        print(f"DPW1 area={drawn['area']:g} pj={drawn['perim']:g}")
        for instance, groups in sorted(lod(arguments.gds).items()):
            kinds = {}
            for g in groups:
                shape = f"nf={g['nf']} sa={g['sa']:g} sb={g['sb']:g} sd={g['sd']:g}"
                kinds[shape] = kinds.get(shape, 0) + 1
            shapes = ", ".join(shape if count == 1 else f"{count} x ({shape})" for shape, count in kinds.items())
            print(f"LOD {instance} {shapes} stress={device_stress(groups):.4f}/um")
        for name, value in sorted(resistances.items()):
            print(f"PATH {name} {value:.3f} ohm")
    except (LayoutError, OSError) as error:
        print(f"layout.measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
