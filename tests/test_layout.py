from pathlib import Path

import gdstk
import pytest

from layout import draw
from layout.measure import LayoutError, device_stress, gate, gate_resistor, lod, netlist_values, paths, stressed_netlists, well

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "build" / "gds" / "lna_core.gds"
TOP = ROOT / "cells" / "lomtide.spice"


def write_device(path, ends, trunk=False):
    device = draw.mos("lna_m1", "n", 5, 0.15, 4, ends=ends, dummies=True, instance="lna_stage1/XM1")
    top = device.cell
    if trunk:
        top = gdstk.Cell("top")
        top.add(gdstk.Reference(device.cell))
        draw.path_box(top, "met3", -20, 10, -10, 11, "G1", 0, "x")  # 10 squares
        draw.path_box(top, "met2", -10, 10, -8, 11, "G1TOP", 0, "x")  # 2 squares
        draw.path_box(top, "met2", -10, 12, -8, 13, "G1BOTTOM", 0, "spread x")  # 2 squares, a third
        draw.path_via(top, -8, 10, -7, 11, "met2", "met3", "G1TOP", 1)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    draw.add_cells(library, top)
    library.write_gds(str(path))
    return device


# THE BUILT CORE

def test_every_m1_finger_is_contacted_at_both_ends():
    drawn = gate(CORE)
    assert drawn["fingers"] == 96
    assert drawn["width"] == pytest.approx(5.0)
    assert drawn["length"] == pytest.approx(0.15)


def test_gate_resistor_agrees_with_the_drawing():
    drawn = gate_resistor(CORE)
    carried = netlist_values(TOP, "XRG")
    for key in ("w", "l", "r"):
        assert carried[key] == pytest.approx(drawn[key], rel=0.005), key


def test_well_diode_agrees_with_the_drawing():
    drawn = well(CORE)
    carried = netlist_values(TOP, "DPW1")
    assert carried["area"] == pytest.approx(drawn["area"], rel=0.005)
    assert carried["pj"] == pytest.approx(drawn["perim"], rel=0.005)


def test_m3_source_return_is_under_one_ohm():
    assert paths(CORE)["M3RETURN"] <= 1.0


@pytest.mark.parametrize("replica, array", [("lna_stage1/XMR", "lna_stage1/XM1"), ("lna_stage1/XMRC", "lna_stage1/XM2"),
                                            ("lna_stage2/XMR3", "lna_stage2/XM3"), ("lna_stage2/XMR3C", "lna_stage2/XM4")])
def test_replica_sees_its_array_stress(replica, array):
    drawn = lod(CORE)
    assert device_stress(drawn[replica]) == pytest.approx(device_stress(drawn[array]), rel=0.03)


# KNOWN DEVICES

def test_a_lone_row_reads_the_drawn_distances(tmp_path):
    device = draw.mos("row", "n", 5, 0.15, 4, ends=2, instance="cell/XA")
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(device.cell)
    library.write_gds(str(tmp_path / "row.gds"))
    (group,) = lod(tmp_path / "row.gds")["cell/XA"]
    assert group["nf"] == 4 and group["width"] == pytest.approx(5.0) and group["length"] == pytest.approx(0.15)
    assert group["sa"] == pytest.approx(0.3) and group["sb"] == pytest.approx(0.3)
    assert group["sd"] == pytest.approx(device.pitch - 0.15)


def test_both_ends_give_a_twelfth_of_a_square_per_finger(tmp_path):
    device = write_device(tmp_path / "both.gds", ends=2)
    resistor = gate_resistor(tmp_path / "both.gds", trunk=False)
    assert resistor["w"] == pytest.approx(12 * 4 * 0.15)
    assert resistor["l"] == pytest.approx(5.0)
    assert resistor["r"] == pytest.approx(213.88 / sum(device.gate_contacts), rel=1e-3)


def test_trunk_adds_the_tagged_paths(tmp_path):
    device = write_device(tmp_path / "trunk.gds", ends=2, trunk=True)
    resistances = paths(tmp_path / "trunk.gds")
    assert resistances["G1"] == pytest.approx(0.47, abs=1e-4)
    assert resistances["G1BOTTOM"] == pytest.approx(0.25 / 3, abs=1e-4)
    cuts = resistances["G1TOP"] - 0.25
    assert cuts > 0
    top, bottom = resistances["G1TOP"], resistances["G1BOTTOM"]
    resistor = gate_resistor(tmp_path / "trunk.gds")
    expected = 213.88 / sum(device.gate_contacts) + 0.47 + top * bottom / (top + bottom)
    assert resistor["r"] == pytest.approx(expected, abs=1e-3)


def test_missing_trunk_fails(tmp_path):
    write_device(tmp_path / "bare.gds", ends=2)
    with pytest.raises(LayoutError, match="G1"):
        gate_resistor(tmp_path / "bare.gds")


def test_a_finger_contacted_at_one_end_fails(tmp_path):
    write_device(tmp_path / "one.gds", ends=1)
    with pytest.raises(LayoutError, match="bottom"):
        gate(tmp_path / "one.gds")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(LayoutError, match="missing"):
        gate(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(LayoutError):
        gate(path)


def test_missing_instance_fails(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text("* top\nXRB a b sky130_fd_pr__res_generic_po w=1 l=1\n")
    with pytest.raises(LayoutError, match="XRG"):
        netlist_values(path, "XRG")


def test_untagged_dummy_stays_and_untagged_diode_fails(tmp_path):
    device = draw.mos("row", "n", 5, 0.15, 4, ends=2, instance="cell/XA")
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(device.cell)
    library.write_gds(str(tmp_path / "row.gds"))
    schematic = tmp_path / "cell.spice"
    lines = [".subckt cell D G S VSS", "XA D G S VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4",
             "XT D VSS S VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1", ".ends cell"]
    schematic.write_text("\n".join(lines) + "\n")
    netlists = stressed_netlists(tmp_path / "row.gds", [schematic])
    assert "sa=0.3" in netlists["_lod"] and "sa=" not in netlists["_plain"]
    assert "XT D VSS S VSS" in netlists["_lod"]
    schematic.write_text("\n".join(lines[:-1] + ["XR G G S VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1", ".ends cell"]) + "\n")
    with pytest.raises(LayoutError, match="XR"):
        stressed_netlists(tmp_path / "row.gds", [schematic])
