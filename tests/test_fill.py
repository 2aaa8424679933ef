from pathlib import Path

import klayout.db as db
import pytest

from senslice import slice as template
from senslice.layout import fill, finish
from senslice.layout.generate import LayoutError
from senslice.views import lef

ROOT = Path(__file__).resolve().parent.parent


def finished(cell, tmp_path):
    fill.raw_layout(cell, ROOT / "cells" / f"{cell}.spice", tmp_path)
    out = tmp_path / "gds" / f"{cell}.gds"
    finish.finish(tmp_path / "raw" / f"{cell}.gds", out, cell)
    layout = db.Layout()
    layout.read(str(out))
    return out, layout, layout.cell(cell)


@pytest.mark.parametrize("cell,sites", [("senslice_fill_1", 1), ("senslice_fill_2", 2), ("senslice_fill_4", 4)])
def test_fill_width_and_tie_contacts(cell, sites, tmp_path):
    _, layout, top = finished(cell, tmp_path)
    width = sites * template.SITE_WIDTH
    assert top.bbox_per_layer(layout.layer(*template.PRBOUNDARY)) == db.Box(0, 0, width, template.HEIGHT)
    contacts = db.Region(top.shapes(layout.layer(*template.CONT)))
    assert sorted(c.bbox().center().x for c in contacts.each()) == sorted([240 + 480 * k for k in range(sites)] * 2)
    assert db.Region(top.shapes(layout.layer(*template.GATPOLY))).is_empty()


def test_fill_lef_is_a_spacer(tmp_path):
    gds, _, _ = finished("senslice_fill_2", tmp_path)
    text = lef.cell_lef(gds, ROOT / "cells/senslice_fill_2.spice", "senslice_fill_2")
    assert "CLASS CORE SPACER ;" in text and "SIZE 0.960 BY 5.040 ;" in text
    assert "PIN VDD" in text and "PIN VSS" in text


@pytest.mark.parametrize("name", ["senslice_fill_0", "senslice_fill_x", "senslice_fill_2a", "senslice_inv_1"])
def test_a_fill_name_without_a_width_in_sites_fails(name):
    with pytest.raises(LayoutError, match="senslice_fill_N"):
        fill.sites(name)


def test_a_fill_schematic_with_a_device_fails(tmp_path):
    schematic = tmp_path / "senslice_fill_1.spice"
    schematic.write_text(".subckt senslice_fill_1 VDD VSS\n"
                         "XMN VSS VSS VSS VSS sg13_hv_nmos w=0.6u l=0.45u\n.ends\n")
    with pytest.raises(LayoutError, match="holds 1 devices, it must hold none"):
        fill.raw_layout("senslice_fill_1", schematic, tmp_path)


def test_a_fill_schematic_with_a_signal_port_fails(tmp_path):
    schematic = tmp_path / "senslice_fill_1.spice"
    schematic.write_text(".subckt senslice_fill_1 A VDD VSS\n.ends\n")
    with pytest.raises(LayoutError, match="VDD and VSS only"):
        fill.raw_layout("senslice_fill_1", schematic, tmp_path)


def test_a_missing_fill_schematic_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such schematic"):
        fill.raw_layout("senslice_fill_1", tmp_path / "absent.spice", tmp_path)
    assert not (tmp_path / "raw").exists()
