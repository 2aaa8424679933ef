import json
from pathlib import Path

import klayout.db as db
import pytest

from senslice import slice as template
from senslice.characterise.cells import FLIP_FLOPS
from senslice.layout import columns, finish, pins
from senslice.layout.generate import LayoutError

ROOT = Path(__file__).resolve().parent.parent

BUFFER = """* two inverters in a row
.subckt buffer A Y VDD VSS
XMN1 AN A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP1 AN A VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMN2 Y AN VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP2 Y AN VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
.ends buffer
"""


def write_case(tmp_path, columns_list, netlist=BUFFER, cell="buffer"):
    schematic = tmp_path / f"{cell}.spice"
    schematic.write_text(netlist)
    placement = tmp_path / f"{cell}.json"
    placement.write_text(json.dumps({"cell": cell, "columns": columns_list}))
    return schematic, placement


def test_a_buffer_routes_and_finishes(tmp_path):
    schematic, placement = write_case(tmp_path, [["MN1", "MP1"], ["MN2", "MP2"]])
    result = columns.raw_layout("buffer", schematic, placement, tmp_path)
    assert result["width_nm"] == 3 * template.GATE_PITCH
    finished = finish.finish(tmp_path / "raw/buffer.gds", tmp_path / "gds/buffer.gds", "buffer")
    assert finished["ports"] == ["A", "VDD", "VSS", "Y"]


def test_the_two_inverters_share_their_source(tmp_path):
    schematic, placement = write_case(tmp_path, [["MN1", "MP1"], ["MN2", "MP2"]])
    cell = columns.Cell("buffer", schematic, placement)
    assert cell.sides["MN1"][1] == ("AN", "VSS") and cell.sides["MN2"][1] == ("VSS", "Y")
    assert {(net, kind) for net, kind, *_ in cell.power} == {("VSS", "n"), ("VDD", "p")}


def test_neighbours_that_share_no_diffusion_fail(tmp_path):
    netlist = BUFFER.replace("XMN2 Y AN VSS VSS", "XMN2 Y AN Y2 VSS")
    schematic, placement = write_case(tmp_path, [["MN1", "MP1"], ["MN2", "MP2"]], netlist)
    with pytest.raises(LayoutError, match="share no diffusion net"):
        columns.Cell("buffer", schematic, placement)


@pytest.mark.parametrize("placed,message", [
    ([["MN1", "MP1"], ["MN2", None]], r"not placed \['MP2'\]"),
    ([["MN1", "MP1"], ["MN2", "MP2"], ["MN1", None]], r"placed twice \['MN1'\]"),
    ([["MN1", "MP1"], ["MN2", "MP2"], ["MN9", None]], r"unknown \['MN9'\]"),
    ([["MP1", "MN1"], ["MN2", "MP2"]], "puts MP1 in the NMOS row"),
])
def test_a_wrong_placement_fails(tmp_path, placed, message):
    schematic, placement = write_case(tmp_path, placed)
    with pytest.raises(LayoutError, match=message):
        columns.Cell("buffer", schematic, placement)


def test_a_missing_or_garbled_placement_fails(tmp_path):
    schematic, placement = write_case(tmp_path, [["MN1", "MP1"], ["MN2", "MP2"]])
    with pytest.raises(LayoutError, match="no placement file"):
        columns.read_placement(tmp_path / "none.json", "buffer")
    placement.write_text('{"cell": "buffer", "columns": [["MN1"')
    with pytest.raises(LayoutError, match="not a column placement"):
        columns.read_placement(placement, "buffer")
    with pytest.raises(LayoutError, match="not JSON"):
        columns.is_column_placement(placement)
    placement.write_text('{"cell": "other", "columns": []}')
    with pytest.raises(LayoutError, match="placement of 'other'"):
        columns.read_placement(placement, "buffer")


def test_lclayout_placements_are_not_column_placements():
    assert not columns.is_column_placement(ROOT / "cells/placement/senslice_inv_1.json")
    assert all(columns.is_column_placement(ROOT / f"cells/placement/{cell}.json") for cell in FLIP_FLOPS)


@pytest.mark.parametrize("width,fits", [(0.40, False), (0.41, True), (1.20, True), (1.21, False)])
def test_nmos_widths_just_inside_and_past_the_limits(tmp_path, width, fits):
    netlist = BUFFER.replace("XMN1 AN A VSS VSS sg13_hv_nmos w=0.6u", f"XMN1 AN A VSS VSS sg13_hv_nmos w={width}u")
    schematic, placement = write_case(tmp_path, [["MN1", "MP1"], ["MN2", "MP2"]], netlist)
    if fits:
        columns.Cell("buffer", schematic, placement)
    else:
        with pytest.raises(LayoutError, match="um wide, a finger here must be 0.41 to 1.2"):
            columns.Cell("buffer", schematic, placement)


def test_fingers_and_other_lengths_fail(tmp_path):
    schematic, placement = write_case(tmp_path, [["MN1", "MP1"], ["MN2", "MP2"]],
                                      BUFFER.replace("w=0.6u l=0.45u ng=1\nXMP1", "w=1.2u l=0.45u ng=2\nXMP1"))
    with pytest.raises(LayoutError, match="ng or m above 1"):
        columns.Cell("buffer", schematic, placement)
    schematic, placement = write_case(tmp_path, [["MN1", "MP1"], ["MN2", "MP2"]],
                                      BUFFER.replace("w=0.6u l=0.45u ng=1\nXMP1", "w=0.6u l=0.5u ng=1\nXMP1"))
    with pytest.raises(LayoutError, match="has L 0.5 um"):
        columns.Cell("buffer", schematic, placement)


def test_a_terminal_whose_only_place_is_kept_by_another_net_fails(tmp_path):
    schematic, placement = write_case(tmp_path, [["MN1", "MP1"], ["MN2", "MP2"]])
    cell = columns.Cell("buffer", schematic, placement)
    router = columns.Router(cell)
    terminal = next(t for t in cell.terminals if t.net == "AN" and t.kind == "diffusion" and len(t.places) == 1)
    node, track = terminal.places[0]
    router.kept[(1, node + 1, track)] = "Y"
    with pytest.raises(LayoutError, match="every place of a diffusion terminal of AN is kept by another net"):
        router.route()


@pytest.mark.parametrize("cell", FLIP_FLOPS)
def test_flip_flops_route_with_every_net_apart(cell, tmp_path):
    placed = columns.Cell(cell, ROOT / f"cells/{cell}.spice", ROOT / f"cells/placement/{cell}.json")
    router = columns.Router(placed)
    router.route()
    assert not router.conflicts()
    assert all(t.chosen in t.places for t in placed.terminals)


@pytest.mark.parametrize("cell", FLIP_FLOPS)
def test_flip_flop_pins_and_width(cell, tmp_path):
    columns.raw_layout(cell, ROOT / f"cells/{cell}.spice", ROOT / f"cells/placement/{cell}.json", tmp_path)
    result = finish.finish(tmp_path / f"raw/{cell}.gds", tmp_path / f"gds/{cell}.gds", cell)
    assert result["width_nm"] == 18 * template.GATE_PITCH + template.GATE_PITCH
    layout = db.Layout()
    layout.read(str(tmp_path / f"gds/{cell}.gds"))
    top = layout.cell(cell)
    pin_shapes = db.Region(top.shapes(layout.layer(*template.METAL1_PIN)))
    for text in top.shapes(layout.layer(*template.METAL1_TEXT)).each():
        name = text.text.string
        if name in ("VDD", "VSS"):
            continue
        point = db.Region(db.Box(text.text.x - 1, text.text.y - 1, text.text.x + 1, text.text.y + 1))
        assert len(pins.covered(pin_shapes.interacting(point), result["width_nm"])) >= pins.CROSSINGS_PER_PIN


def test_the_csff_names_cs_at_the_drain_of_tr4(tmp_path):
    cell = "senslice_csff_1"
    columns.raw_layout(cell, ROOT / f"cells/{cell}.spice", ROOT / f"cells/placement/{cell}.json", tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / f"raw/{cell}.gds"))
    top = layout.cell(cell)
    labels = {t.text.string: t.text for t in top.shapes(layout.layer(*template.TEXT)).each()}
    placed = columns.Cell(cell, ROOT / f"cells/{cell}.spice", ROOT / f"cells/placement/{cell}.json")
    column, (left, right) = placed.sides["MP4"]
    node = columns.gate_node(column) + (2 if right == "CS" else -2)
    assert labels["CS"].x == node * columns.GRID
    assert labels["CS"].y in (columns.TRACKS[-1], columns.TRACKS[-2])


def test_routing_that_runs_out_of_rounds_names_the_nets(monkeypatch):
    cell = "senslice_tgff_1"
    placed = columns.Cell(cell, ROOT / f"cells/{cell}.spice", ROOT / f"cells/placement/{cell}.json")
    monkeypatch.setattr(columns, "ROUNDS", 1)
    with pytest.raises(LayoutError, match=r"after 1 rounds of routing, nets .*CK.* still come too close"):
        columns.Router(placed).route()
