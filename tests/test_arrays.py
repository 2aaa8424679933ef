from itertools import product
from pathlib import Path

import klayout.db as db
import pytest

from senslice import slice as template
from senslice.layout import arrays
from senslice.layout.arrays import ArrayError, RowCell
from senslice.layout.lcinput import read_subckt

ROOT = Path(__file__).resolve().parent.parent
SITE = template.SITE_WIDTH
H = template.HEIGHT
CONFIG = ROOT / "signoff/senslice.toml"
INV = RowCell("senslice_inv_1", 1920, ("A", "Y", "VDD", "VSS"), 2)
NAND2 = RowCell("senslice_nand2_1", 2880, ("A", "B", "Y", "VDD", "VSS"), 4)
WIDE = RowCell("wide_1", 15360, ("D", "CK", "Q", "VDD", "VSS"), 24)
FILL_1 = RowCell("senslice_fill_1", 480, ("VDD", "VSS"))
FILL_2 = RowCell("senslice_fill_2", 960, ("VDD", "VSS"))
CELLS = [INV, NAND2, FILL_1, FILL_2]


@pytest.fixture(scope="module")
def blocks():
    return arrays.plan(CELLS)


@pytest.fixture(scope="module")
def library():
    """The row cells that the configuration lists, with widths from their committed LEF."""
    cells = []
    for name in arrays.row_cells(CONFIG):
        size = next(line.split() for line in (ROOT / f"lef/{name}.lef").read_text().splitlines()
                    if line.split()[:1] == ["SIZE"])
        ports, devices = read_subckt(ROOT / f"cells/{name}.spice", name, allow_empty=True)
        cells.append(RowCell(name, round(float(size[1]) * 1000), tuple(ports), sum(d.ng * d.m for d in devices)))
    return cells


def covered(blocks):
    return {case for block in blocks for case in block.cases}


def every_case(cells):
    return {arrays.Case(rail, a.name, b.name, mirrored, x)
            for rail in arrays.RAILS for a in cells for b in cells for mirrored in arrays.FLIPS
            for x in arrays.offsets(a.width, b.width)}


def whole(blocks):
    return arrays.Array(arrays.NAME + "_test", INV.name, arrays.RAILS, arrays.FLIPS, blocks)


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


def test_every_case_of_the_library_lies_in_exactly_one_array(library):
    built = arrays.split(library)
    cases = [case for array in built for case in array.cases]
    assert len(cases) == len(set(cases))
    assert set(cases) == every_case(library)


def test_cells_of_one_width_meet_in_the_arrays(library):
    names = {cell.name for cell in library}
    assert {"senslice_tgff_1", "senslice_csff_1", "senslice_inv_1", "senslice_fill_4"} <= names
    cases = {case for array in arrays.split(library) for case in array.cases}
    for lower, upper in [("senslice_tgff_1", "senslice_csff_1"), ("senslice_csff_1", "senslice_tgff_1"),
                         ("senslice_csff_1", "senslice_csff_1"), ("senslice_inv_1", "senslice_fill_4"),
                         ("senslice_fill_4", "senslice_inv_1")]:
        for rail, mirrored in product(arrays.RAILS, arrays.FLIPS):
            for offset in (-SITE, 0, SITE):
                assert arrays.Case(rail, lower, upper, mirrored, offset) in cases


def test_each_array_holds_its_own_lower_cell_rails_and_flips(library):
    for array in arrays.split(library):
        assert array.cases
        assert {case.lower for case in array.cases} == {array.lower}
        assert {case.rail for case in array.cases} == set(array.rails)
        assert {case.mirrored for case in array.cases} == set(array.flips)
        assert all(block.rail in array.rails for block in array.blocks)


def test_the_configuration_lists_the_arrays_that_the_library_gives(library):
    assert arrays.listed_arrays(CONFIG) == [array.name for array in arrays.split(library)]


def test_an_array_over_the_budget_is_split_by_rail(library):
    for array in arrays.split(library):
        assert array.devices <= arrays.DEVICE_BUDGET or len(array.rails) == len(array.flips) == 1
        whole_devices = sum(block.devices for block in arrays.plan(library, array.lower))
        assert (array.rails == arrays.RAILS) is (whole_devices <= arrays.DEVICE_BUDGET)


@pytest.mark.parametrize("budget", [10_000, 300, 150, 1])
def test_any_budget_splits_the_cases_without_loss_or_repeat(budget):
    cells = [INV, NAND2, WIDE, FILL_1]
    built = arrays.split(cells, budget)
    cases = [case for array in built for case in array.cases]
    assert len(cases) == len(set(cases)) and set(cases) == every_case(cells)
    assert len({array.name for array in built}) == len(built)


def test_an_array_at_the_budget_stands_whole_and_one_device_over_splits():
    cells = [INV, NAND2, FILL_1]
    devices = sum(block.devices for block in arrays.plan(cells, NAND2.name))
    at = [array.name for array in arrays.split(cells, devices) if array.lower == NAND2.name]
    over = [array.name for array in arrays.split(cells, devices - 1) if array.lower == NAND2.name]
    assert at == [f"{arrays.NAME}_nand2_1"]
    assert over == [f"{arrays.NAME}_nand2_1_vdd", f"{arrays.NAME}_nand2_1_vss"]


def test_names_follow_the_split():
    wide = [array.name for array in arrays.split([INV, WIDE, FILL_1], 150) if array.lower == WIDE.name]
    assert wide == [f"{arrays.NAME}_wide_1_vdd_unmirrored", f"{arrays.NAME}_wide_1_vdd_mirrored",
                    f"{arrays.NAME}_wide_1_vss_unmirrored", f"{arrays.NAME}_wide_1_vss_mirrored"]
    names = [array.name for array in arrays.split([INV, WIDE, FILL_1])]
    assert names == [f"{arrays.NAME}_inv_1", f"{arrays.NAME}_wide_1", f"{arrays.NAME}_fill_1"]


def test_block_devices_count_the_placed_cells(library):
    devices = {cell.name: cell.devices for cell in library}
    for block in arrays.plan(library, "senslice_csff_1", ("VDD",)):
        assert block.devices == sum(devices[place.cell] for place in block.places)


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
    text = arrays.schematic(whole(blocks), CELLS)
    lines = text.splitlines()
    assert lines[0].startswith(f"* {arrays.NAME}_test: generated by senslice.layout.arrays")
    top = lines.index(f".subckt {arrays.NAME}_test VDD VSS")
    calls = [line.split() for line in lines[top + 1:-1]]
    assert len(calls) == len(blocks)
    assert len({words[0] for words in calls}) == len(calls)
    start = lines.index(".subckt pair_nand2_1_inv_1 VDD VSS")
    assert lines[start + 1:start + 4] == ["xlower0 lower0_A lower0_B lower0_Y VDD VSS senslice_nand2_1",
                                          "xupper1 upper1_A upper1_Y VDD VSS senslice_inv_1",
                                          ".ends pair_nand2_1_inv_1"]


def test_schematic_tells_a_fill_below_from_a_fill_above(blocks):
    text = arrays.schematic(whole(blocks), CELLS)
    assert ".subckt pair_2xfill_1_inv_1 VDD VSS" in text and ".subckt pair_inv_1_2xfill_1 VDD VSS" in text
    names = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert len(names) == len(set(names))


def test_schematic_names_repeated_cells():
    text = arrays.schematic(whole(arrays.plan([INV, WIDE, FILL_1])), [INV, WIDE, FILL_1])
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


def test_a_cell_listed_twice_fails():
    with pytest.raises(ArrayError, match="a cell is listed twice: senslice_inv_1"):
        arrays.split([INV, FILL_1, INV])


def test_a_cell_without_a_vdd_port_fails():
    with pytest.raises(ArrayError, match="novdd_1: no VDD port"):
        arrays.split([INV, RowCell("novdd_1", 960, ("A", "VSS")), FILL_1])


def test_an_unknown_lower_cell_fails():
    with pytest.raises(ArrayError, match="senslice_nosuch_1 is not one of the row cells"):
        arrays.plan(CELLS, "senslice_nosuch_1")


def test_a_configuration_that_lists_no_row_cell_fails(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[library]\ncells = []\n\n[[cell]]\nname = "senslice_offset_array_inv_1"\nrow = false\n')
    with pytest.raises(ArrayError, match="lists no row cell"):
        arrays.row_cells(config)


def test_listed_arrays_are_the_offset_arrays_that_are_not_rows(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[library]\ncells = ["a_1"]\n\n[[cell]]\nname = "senslice_offset_array_a_1"\nrow = false\n\n'
                      '[[cell]]\nname = "other_block"\nrow = false\n\n[[cell]]\nname = "senslice_offset_array"\n'
                      'row = false\n')
    assert arrays.listed_arrays(config) == ["senslice_offset_array_a_1", "senslice_offset_array"]


def _small_library(folder):
    gds = folder / "gds"
    gds.mkdir()
    for name, width in (("senslice_inv_1", 1920), ("senslice_fill_1", 480)):
        layout = db.Layout()
        layout.dbu = template.DBU_UM
        top = layout.create_cell(name)
        top.shapes(layout.layer(*template.PRBOUNDARY)).insert(db.Box(0, 0, width, H))
        layout.write(str(gds / f"{name}.gds"))
    return gds


def _config(folder, arrays_listed):
    text = '[library]\ncells = ["senslice_inv_1", "senslice_fill_1"]\n'
    for name in arrays_listed:
        text += f'\n[[cell]]\nname = "{name}"\nrow = false\n'
    config = folder / "c.toml"
    config.write_text(text)
    return config


def test_build_writes_each_array_and_removes_old_ones(tmp_path):
    gds = _small_library(tmp_path)
    out = tmp_path / "arrays"
    out.mkdir()
    (out / f"{arrays.NAME}.spice").write_text("* old\n")
    (out / f"{arrays.NAME}.gds").write_bytes(b"")
    names = [f"{arrays.NAME}_inv_1", f"{arrays.NAME}_fill_1"]
    built = arrays.build(_config(tmp_path, names), gds, ROOT / "cells", out)
    assert [array["name"] for array in built] == names
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{n}.{e}" for n in names for e in ("gds", "spice"))
    places = [place for block in arrays.plan([INV, FILL_1], INV.name) for place in block.places]
    assert built[0]["devices"] == 2 * sum(place.cell == INV.name for place in places)
    assert built[0]["instances"] == len(places)


@pytest.mark.parametrize("listed, message", [
    ([f"{arrays.NAME}_inv_1"], f"add a \\[\\[cell\\]\\] entry for {arrays.NAME}_fill_1"),
    ([arrays.NAME, f"{arrays.NAME}_inv_1", f"{arrays.NAME}_fill_1"], f"remove the entry for {arrays.NAME}$"),
])
def test_build_fails_unless_the_configuration_lists_exactly_its_arrays(tmp_path, listed, message):
    gds = _small_library(tmp_path)
    with pytest.raises(ArrayError, match=message):
        arrays.build(_config(tmp_path, listed), gds, ROOT / "cells", tmp_path / "arrays")
    assert not (tmp_path / "arrays").exists()
