import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from senslice import slice as template
from senslice.layout import finish
from senslice.views import lef

ROOT = Path(__file__).resolve().parent.parent
INV = ROOT / "cells/senslice_inv_1.spice"


def run(*args, cwd=ROOT, env=None):
    return subprocess.run([sys.executable, *args], capture_output=True, text=True, cwd=cwd, env=env)


def small_cell(path: Path, width=1920, labels=("A", "Y", "VDD", "VSS"), a_box=db.Box(830, 1970, 1090, 3070),
               other=db.Box(1300, 1000, 1600, 1400), gate=None):
    """A finished-looking cell with one Metal1 pin shape for each label."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("senslice_inv_1")
    top.shapes(layout.layer(*template.PRBOUNDARY)).insert(db.Box(0, 0, width, template.HEIGHT))
    places = {"VSS": db.Box(0, -220, width, 220), "VDD": db.Box(0, 4820, width, 5260),
              "A": a_box, "Y": db.Box(350, 900, 610, 3440)}
    for name in labels:
        box = places[name]
        top.shapes(layout.layer(*template.METAL1)).insert(box)
        top.shapes(layout.layer(*template.METAL1_PIN)).insert(box)
        top.shapes(layout.layer(*template.METAL1_TEXT)).insert(db.Text(name, box.center().x, box.center().y))
    top.shapes(layout.layer(*template.METAL1)).insert(other)
    if gate is not None:
        top.shapes(layout.layer(*template.GATPOLY)).insert(gate)
    layout.write(str(path))
    return path


def test_lef_of_a_small_cell(tmp_path):
    text = lef.cell_lef(small_cell(tmp_path / "c.gds"), INV, "senslice_inv_1")
    assert "SIZE 1.920 BY 5.040 ;" in text
    assert "SITE senslice_hv ;" in text
    assert "PIN A\n    DIRECTION INPUT ;" in text
    assert "PIN Y\n    DIRECTION OUTPUT ;" in text
    assert "USE GROUND ;" in text and "USE POWER ;" in text
    assert "OBS\n    LAYER Metal1 ;\n      RECT 1.300 1.000 1.600 1.400 ;" in text


def test_site_lef():
    text = lef.site_lef()
    assert "SITE senslice_hv\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.480 BY 5.040 ;" in text


def test_lef_writer_on_a_missing_gds_exits_non_zero(tmp_path):
    result = run("-m", "senslice.cli", "lef", "senslice_inv_1", "--gds", str(tmp_path / "absent.gds"),
                 "--out", str(tmp_path))
    assert result.returncode != 0
    assert "no such layout" in result.stderr
    assert not (tmp_path / "senslice_inv_1.lef").exists()


def test_lef_writer_on_a_garbled_gds_exits_non_zero(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    result = run("-m", "senslice.cli", "lef", "senslice_inv_1", "--gds", str(garbled), "--out", str(tmp_path))
    assert result.returncode != 0
    assert "cannot be read as GDS" in result.stderr
    assert not (tmp_path / "senslice_inv_1.lef").exists()


def test_lef_writer_refuses_a_cell_without_a_pin_for_each_port(tmp_path):
    gds = small_cell(tmp_path / "c.gds", labels=("A", "VDD", "VSS"))
    with pytest.raises(lef.LefError, match="no pin for Y"):
        lef.cell_lef(gds, INV, "senslice_inv_1")


def test_finish_on_a_missing_and_a_garbled_layout(tmp_path):
    with pytest.raises(finish.FinishError, match="no such layout"):
        finish.finish(tmp_path / "absent.gds", tmp_path / "out.gds", "senslice_inv_1")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"garbage" * 10)
    with pytest.raises(finish.FinishError, match="cannot be read"):
        finish.finish(garbled, tmp_path / "out.gds", "senslice_inv_1")
    assert not (tmp_path / "out.gds").exists()


def test_finish_refuses_a_width_off_the_site(tmp_path):
    raw = small_cell(tmp_path / "raw.gds", width=2000)
    with pytest.raises(finish.FinishError, match="not a multiple of the site"):
        finish.finish(raw, tmp_path / "out.gds", "senslice_inv_1")


def test_finish_refuses_a_cell_with_gates_off_the_gate_pitch(tmp_path):
    raw = small_cell(tmp_path / "raw.gds", width=2400, gate=db.Box(735, 400, 1185, 4640))
    with pytest.raises(finish.FinishError, match="gate pitch"):
        finish.finish(raw, tmp_path / "out.gds", "senslice_inv_1")


def test_finish_refuses_a_pin_that_reaches_one_track_crossing(tmp_path):
    # A spans one Metal1 track, and Metal1 of another net leaves room for one landing beside it
    raw = small_cell(tmp_path / "raw.gds", a_box=db.Box(830, 2400, 1090, 2660), other=db.Box(1530, 2300, 1800, 2800))
    with pytest.raises(finish.FinishError, match="pin A reaches 1 Metal1/Metal2 track crossings"):
        finish.finish(raw, tmp_path / "out.gds", "senslice_inv_1")
    assert not (tmp_path / "out.gds").exists()


def test_finish_draws_the_template_layers(tmp_path):
    raw = small_cell(tmp_path / "raw.gds")
    finish.finish(raw, tmp_path / "out.gds", "senslice_inv_1")
    layout = db.Layout()
    layout.read(str(tmp_path / "out.gds"))
    top = layout.cell("senslice_inv_1")

    def bbox(pair):
        return db.Region(top.shapes(layout.layer(*pair))).bbox()

    assert bbox(template.NWELL) == db.Box(-620, 2400, 2540, 5810)
    assert bbox(template.THICKGATEOX) == db.Box(-270, -430, 2190, 5470)
    psd = db.Region(top.shapes(layout.layer(*template.PSD)))
    assert db.Box(-240, -180, 2160, 180) in [p.bbox() for p in psd.each()]
    activ = sorted((p.bbox() for p in db.Region(top.shapes(layout.layer(*template.ACTIV))).each()),
                   key=lambda b: b.bottom)
    assert activ == [db.Box(0, -150, 1920, 150), db.Box(0, 4890, 1920, 5190)]
    centres = sorted((c.bbox().center().x, c.bbox().center().y)
                     for c in db.Region(top.shapes(layout.layer(*template.CONT))).each())
    assert centres == sorted((x, y) for x in (240, 720, 1200, 1680) for y in (0, 5040))


@pytest.mark.parametrize("argv", [["slice"], ["times"], ["lef", "senslice_inv_1"], ["layout", "senslice_inv_1"]])
def test_any_command_given_the_kit_nokit_fails(argv):
    result = run("-m", "senslice.cli", "--kit", "nokit", *argv)
    assert result.returncode != 0
    assert "kit 'nokit' is not supported" in result.stderr


def test_a_missing_kit_folder_fails(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = run("-m", "senslice.cli", "slice", env=env)
    assert result.returncode != 0
    assert "not installed under PDK_ROOT" in result.stderr


def test_times_fail_on_a_missing_and_a_garbled_record(tmp_path):
    result = run("-m", "senslice.cli", "--build", str(tmp_path), "times")
    assert result.returncode != 0 and "no layout times" in result.stderr
    (tmp_path / "raw").mkdir()
    (tmp_path / "raw" / "senslice_inv_1.time.json").write_text('{"cell": "senslice_inv_1"')
    result = run("-m", "senslice.cli", "--build", str(tmp_path), "times")
    assert result.returncode != 0 and "not a time record" in result.stderr
    (tmp_path / "raw" / "senslice_inv_1.time.json").write_text('{"cell": "senslice_inv_1", "lclayout_s": 1.5}')
    result = run("-m", "senslice.cli", "--build", str(tmp_path), "times")
    assert result.returncode == 0 and "senslice_inv_1" in result.stdout and "1.5 s" in result.stdout


def test_a_port_on_a_pass_gate_is_an_input_and_one_driven_from_a_supply_an_output(tmp_path):
    directions = lef.port_directions(ROOT / "cells/senslice_csff_1.spice", "senslice_csff_1")
    assert (directions["D"], directions["CK"], directions["Q"]) == ("INPUT", "INPUT", "OUTPUT")
    schematic = tmp_path / "pass.spice"
    schematic.write_text(".subckt pass A Y VDD VSS\nXMN Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u\n"
                         "XMT A VDD Y VSS sg13_hv_nmos w=0.6u l=0.45u\n.ends pass\n")
    assert lef.port_directions(schematic, "pass")["A"] == "INPUT"
    assert lef.port_directions(schematic, "pass")["Y"] == "OUTPUT"


@pytest.mark.parametrize("record,ok", [('{"cell": "senslice_tgff_1", "columns_s": 0.2}', True),
                                       ('{"cell": "senslice_tgff_1", "columns_s": 0.2, "lclayout_s": 1}', False)])
def test_times_take_one_kind_of_record(tmp_path, record, ok):
    (tmp_path / "raw").mkdir()
    (tmp_path / "raw" / "senslice_tgff_1.time.json").write_text(record)
    result = run("-m", "senslice.cli", "--build", str(tmp_path), "times")
    assert (result.returncode == 0) is ok
    assert ("own placer and router" in result.stdout) if ok else ("not a time record" in result.stderr)
