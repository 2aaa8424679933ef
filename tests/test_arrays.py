from itertools import product
from pathlib import Path

import klayout.db as db
import pytest

from senslice import slice as template
from senslice.layout import arrays, columns, finish
from senslice.layout.arrays import ArrayError, RowCell

ROOT = Path(__file__).resolve().parent.parent
SITE = template.SITE_WIDTH
H = template.HEIGHT
INV = RowCell("senslice_inv_1", 1920, ("A", "Y", "VDD", "VSS"))
NAND2 = RowCell("senslice_nand2_1", 2880, ("A", "B", "Y", "VDD", "VSS"))
WIDE = RowCell("wide_1", 15360, ("D", "CK", "Q", "VDD", "VSS"))
FILL_1 = RowCell("senslice_fill_1", 480, ("VDD", "VSS"))
FILL_2 = RowCell("senslice_fill_2", 960, ("VDD", "VSS"))
CELLS = [INV, NAND2, FILL_1, FILL_2]


@pytest.fixture(scope="module")
def blocks():
    return arrays.plan(CELLS)


def covered(blocks):
    return {case for block in blocks for case in block.cases}


@pytest.mark.parametrize("rail", ["VDD", "VSS"])
@pytest.mark.parametrize("mirrored", [False, True])
def test_one_site_offset_at_both_rails(blocks, rail, mirrored):
    for offset in (INV.width - SITE, -(INV.width - SITE)):
        assert arrays.Case(rail, INV.name, INV.name, mirrored, offset) in covered(blocks)


def test_every_ordered_pair_at_every_offset_both_rails_and_flips(blocks):
    wanted = {arrays.Case(rail, a.name, b.name, mirrored, x)
              for rail in ("VDD", "VSS") for a in CELLS for b in CELLS for mirrored in (False, True)
              for x in arrays.offsets(a.width, b.width)}
    assert {(t.rail, t.lower, t.upper, t.mirrored) for t in wanted} == \
        set(product(("VDD", "VSS"), [c.name for c in CELLS], [c.name for c in CELLS], (False, True)))
    assert covered(blocks) == wanted


def test_each_offset_is_drawn_where_its_block_says(blocks):
    for block in blocks:
        for case in block.cases:
            lowers = {p.x for p in block.places if not p.upper and p.cell == case.lower}
            uppers = {p.x for p in block.places if p.upper and p.cell == case.upper and p.mirrored == case.mirrored}
            assert any(x + case.offset in uppers for x in lowers), case


def test_repeated_cells_keep_their_fill_apart():
    wide = [INV, WIDE, FILL_1]
    for block in arrays.plan(wide):
        for upper in (False, True):
            row = sorted((p.x, p.x + p.width) for p in block.places if p.upper is upper and p.cell != FILL_1.name)
            assert all(b[0] - a[1] >= arrays.PACK_SITES * SITE for a, b in zip(row, row[1:]))


def test_a_wide_cell_stands_once_with_the_narrow_one_repeated():
    blocks = [b for b in arrays.plan([INV, WIDE, FILL_1])
              if {t.lower for t in b.cases} == {WIDE.name} and {t.upper for t in b.cases} == {INV.name}]
    assert max(len(b.cases) for b in blocks) > 1
    assert all(sum(p.cell == WIDE.name for p in b.places) == 1 for b in blocks)


def test_offsets_of_two_inverters_run_from_two_sites_apart_on_the_left_to_the_right():
    assert arrays.offsets(1920, 1920) == list(range(-2880, 2881, 480))


def test_offsets_deep_inside_a_wide_cell_are_left_out():
    chosen = arrays.offsets(WIDE.width, INV.width)
    assert 2 * SITE in chosen and 3 * SITE not in chosen
    assert WIDE.width - INV.width - 2 * SITE in chosen
    assert WIDE.width - INV.width - 3 * SITE not in chosen
    assert -INV.width - 2 * SITE in chosen and -INV.width - 3 * SITE not in chosen
    assert WIDE.width + 2 * SITE in chosen and WIDE.width + 3 * SITE not in chosen


def test_offsets_in_both_orders_cover_the_same_junctions():
    forward = arrays.offsets(WIDE.width, INV.width)
    backward = arrays.offsets(INV.width, WIDE.width)
    assert sorted(-x for x in backward) == forward


@pytest.mark.parametrize("upper", [False, True])
def test_both_rows_of_a_block_are_closed_at_a_common_x(blocks, upper):
    for block in blocks:
        row = sorted((p.x, p.x + p.width) for p in block.places if p.upper is upper)
        assert row[0][0] == block.left and row[-1][1] == block.right
        assert all(a[1] == b[0] for a, b in zip(row, row[1:]))


def test_blocks_stand_apart(blocks):
    boxes = [db.Box(b.origin[0] + b.left, b.origin[1], b.origin[0] + b.right, b.origin[1] + 2 * H) for b in blocks]
    grown = [b.enlarged(arrays.GAP_X // 2 - 1, arrays.GAP_Y // 2 - 1) for b in boxes]
    region = db.Region()
    for box in grown:
        region.insert(box)
    assert region.merged().count() == len(boxes)


@pytest.mark.parametrize("rail", ["VDD", "VSS"])
@pytest.mark.parametrize("mirrored", [False, True])
def test_the_upper_cell_shares_the_named_rail(blocks, rail, mirrored):
    block = next(b for b in blocks if (b.rail, b.mirrored) == (rail, mirrored)
                 and {(t.lower, t.upper) for t in b.cases} == {(INV.name, NAND2.name)})
    place = next(p for p in block.places if p.upper and p.cell == NAND2.name)
    lower = next(p for p in block.places if not p.upper and p.cell == INV.name)
    rail_y = {"VSS": template.VSS_Y, "VDD": template.VDD_Y}[rail]
    upper_trans = arrays._trans(block, place)
    lower_trans = arrays._trans(block, lower)
    assert (upper_trans * db.Point(0, rail_y)).y == block.origin[1] + H
    assert (lower_trans * db.Point(0, rail_y)).y == block.origin[1] + H
    box = upper_trans * db.Box(0, 0, NAND2.width, H)
    assert box.left == block.origin[0] + place.x and box.bottom == block.origin[1] + H
    assert box.top == block.origin[1] + 2 * H


def test_mirrored_upper_cell_is_flipped_left_to_right(blocks):
    block = next(b for b in blocks if b.rail == "VDD" and b.mirrored and b.cases[0].upper == NAND2.name)
    place = next(p for p in block.places if p.upper and p.cell == NAND2.name)
    trans = arrays._trans(block, place)
    assert (trans * db.Point(0, 0)).x == block.origin[0] + place.x + NAND2.width


def test_schematic_calls_each_block_once_with_its_cells(blocks):
    text = arrays.schematic(blocks, CELLS)
    lines = text.splitlines()
    top = lines.index(f".subckt {arrays.NAME} VDD VSS")
    calls = [line.split() for line in lines[top + 1:-1]]
    assert len(calls) == len(blocks)
    assert len({words[0] for words in calls}) == len(calls)
    start = lines.index(".subckt pair_nand2_1_inv_1 VDD VSS")
    assert lines[start + 1:start + 4] == ["xlower0 lower0_A lower0_B lower0_Y VDD VSS senslice_nand2_1",
                                          "xupper1 upper1_A upper1_Y VDD VSS senslice_inv_1",
                                          ".ends pair_nand2_1_inv_1"]


def test_schematic_tells_a_fill_below_from_a_fill_above(blocks):
    text = arrays.schematic(blocks, CELLS)
    assert ".subckt pair_2xfill_1_inv_1 VDD VSS" in text and ".subckt pair_inv_1_2xfill_1 VDD VSS" in text
    names = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert len(names) == len(set(names))


def test_schematic_names_repeated_cells():
    text = arrays.schematic(arrays.plan([INV, WIDE, FILL_1]), [INV, WIDE, FILL_1])
    assert ".subckt pair_wide_1_2xinv_1 VDD VSS" in text


@pytest.mark.parametrize("fills", [[FILL_1, FILL_2], [FILL_2, FILL_1]])
def test_fill_run_takes_the_widest_first(fills):
    assert [c.name for c in arrays.fill_run(3 * SITE, fills)] == [FILL_2.name, FILL_1.name]


def test_a_gap_that_the_fill_cells_cannot_close_fails():
    with pytest.raises(ArrayError, match="cannot close a gap of 0.480 um"):
        arrays.fill_run(SITE, [FILL_2])


def test_a_cell_whose_width_is_off_the_site_fails():
    with pytest.raises(ArrayError, match="not a multiple of the 0.48 um site"):
        arrays.plan([INV, RowCell("odd_1", 2000, ("A", "VDD", "VSS")), FILL_1])


def test_a_cell_without_rails_fails():
    with pytest.raises(ArrayError, match="no VSS port"):
        arrays.check([RowCell("norail_1", 960, ("A", "VDD"))])


def test_an_unknown_cell_fails(tmp_path):
    with pytest.raises(ArrayError, match="unknown cell senslice_nosuch_1: no layout"):
        arrays.load(["senslice_nosuch_1"], tmp_path, tmp_path)


def test_a_garbled_layout_fails(tmp_path):
    (tmp_path / "senslice_inv_1.gds").write_bytes(b"garbage" * 10)
    with pytest.raises(ArrayError, match="senslice_inv_1: .*cannot be read as GDS"):
        arrays.load(["senslice_inv_1"], tmp_path, ROOT / "cells")


def test_a_cell_without_a_schematic_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = template.DBU_UM
    top = layout.create_cell("senslice_inv_1")
    top.shapes(layout.layer(*template.PRBOUNDARY)).insert(db.Box(0, 0, 1920, H))
    layout.write(str(tmp_path / "senslice_inv_1.gds"))
    with pytest.raises(ArrayError, match="no such schematic"):
        arrays.load(["senslice_inv_1"], tmp_path, tmp_path)
    assert arrays.load(["senslice_inv_1"], tmp_path, ROOT / "cells")[0].width == 1920


def test_a_cell_entry_without_a_name_fails(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[library]\ncells = ["a_1"]\n\n[[cell]]\nrow = false\n')
    with pytest.raises(ArrayError, match="has no name"):
        arrays.row_cells(config)


def test_row_cells_leave_out_blocks(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[library]\ncells = ["a_1", "b_1"]\n\n[[cell]]\nname = "arr"\nrow = false\n\n'
                      '[[cell]]\nname = "c_1"\n')
    assert arrays.row_cells(config) == ["a_1", "b_1", "c_1"]


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(ArrayError, match="no such configuration"):
        arrays.row_cells(tmp_path / "none.toml")


def test_a_garbled_configuration_fails(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text("[library\ncells = \n")
    with pytest.raises(ArrayError, match="cannot be read as TOML"):
        arrays.row_cells(config)


@pytest.mark.parametrize("cell", ["senslice_tgff_1", "senslice_csff_1"])
def test_flip_flop_content_keeps_away_from_the_rails(cell, tmp_path):
    columns.raw_layout(cell, ROOT / f"cells/{cell}.spice", ROOT / f"cells/placement/{cell}.json", tmp_path)
    gds = tmp_path / "gds" / f"{cell}.gds"
    finish.finish(tmp_path / "raw" / f"{cell}.gds", gds, cell)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)

    def region(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()

    poly = region(template.GATPOLY)
    devices = region(template.ACTIV).interacting(poly)
    metal1 = region(template.METAL1)
    rails = metal1.interacting(db.Region(db.Box(-1, -1, 1, 1))) + metal1.interacting(
        db.Region(db.Box(-1, template.HEIGHT - 1, 1, template.HEIGHT + 1)))
    signal = metal1 - rails
    for shapes, reach in ((devices, 580), (poly, 400), (signal, 730)):
        assert min(p.bbox().bottom for p in shapes.each()) >= reach
        assert template.HEIGHT - max(p.bbox().top for p in shapes.each()) >= reach


def test_one_cell_of_each_width_takes_part_in_either_order():
    inv = RowCell("senslice_inv_1", 1920, ("A", "Y", "VDD", "VSS"))
    fill = RowCell("senslice_fill_4", 1920, ("VDD", "VSS"))
    tgff = RowCell("senslice_tgff_1", 17280, ("D", "CK", "Q", "VDD", "VSS"))
    csff = RowCell("senslice_csff_1", 17280, ("D", "CK", "Q", "VDD", "VSS"))
    assert arrays.representatives([fill, inv, tgff, csff]) == [inv, tgff]
    assert arrays.representatives([csff, inv, fill, tgff]) == [csff, inv]
