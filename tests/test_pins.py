import klayout.db as db
import pytest

from senslice.layout import pins

WIDTH = 1920


def region(*boxes):
    result = db.Region()
    for box in boxes:
        result.insert(box if isinstance(box, db.Box) else db.Box(*box))
    return result


def test_crossings_of_a_two_pitch_cell():
    points = pins.crossings(WIDTH)
    assert len(points) == 4 * 9
    assert (240, 840) in points and (1680, 4200) in points


def test_a_whole_landing_covers_its_crossing_and_one_5_nm_short_does_not():
    assert pins.covered(region((720 - 145, 2100 - 105, 720 + 145, 2100 + 105)), WIDTH) == [(720, 2100)]
    assert pins.covered(region((720 - 145, 2100 - 100, 720 + 145, 2100 + 105)), WIDTH) == []
    assert pins.covered(region((720 - 105, 2100 - 145, 720 + 105, 2100 + 145)), WIDTH) == [(720, 2100)]


def test_a_free_gate_column_wire_gets_two_stubs():
    wire = region((860, 1970, 1060, 3070))
    stubs = pins.add_access(wire, wire, WIDTH)
    reached = pins.covered(wire + region(*stubs), WIDTH)
    assert len(stubs) == 2 and len(reached) == 2


@pytest.mark.parametrize("mirror", [False, True])
def test_the_shorter_stub_is_taken_on_either_side(mirror):
    # the stub to the right crossing is 0.04 um shorter than the one to the left
    wire = (880, 1900, 1080, 2300)
    if mirror:
        wire = (1920 - wire[2], wire[1], 1920 - wire[0], wire[3])
    metal = region(wire)
    stubs = pins.add_access(metal, metal, WIDTH, wanted=1)
    assert len(stubs) == 1
    x_expected = 720 if mirror else 1200
    assert pins.covered(metal + region(*stubs), WIDTH) == [(x_expected, 2100)]


def test_no_stub_within_a_metal1_space_of_another_net():
    wire = region((860, 1970, 1060, 3070))
    # other nets 0.17 um beside every landing that the wire could reach
    blockers = region((500, 1970, 700 - 145 - 170, 3070), (1200 + 145 + 170, 1970, 1900, 3070))
    left_gap = region((860 - 170 - 200, 1970, 860 - 170, 3070))
    right_gap = region((1060 + 170, 1970, 1060 + 370, 3070))
    metal = wire + left_gap + right_gap + blockers
    assert pins.add_access(metal, wire, WIDTH) == []


@pytest.mark.parametrize("width,reached", [(1915, [(1680, 2100)]), (1910, [])])
def test_a_landing_keeps_half_a_space_from_the_right_edge(width, reached):
    # the landing at x = 1.68 ends at 1.825, which is 0.09 from an edge at 1.915 and 0.085 from one at 1.91
    wire = region((1400, 1900, 1600, 2300))
    stubs = pins.add_access(wire, wire, width, wanted=1)
    found = pins.covered(wire + region(*stubs), width)
    assert [p for p in found if p[0] == 1680] == reached
