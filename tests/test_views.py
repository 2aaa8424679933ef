import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from senslice import slice as template
from senslice.layout import columns, fill, finish, generate
from senslice.layout.lcinput import MODELS, read_subckt
from senslice.views import lef

ROOT = Path(__file__).resolve().parent.parent
INV = ROOT / "cells/senslice_inv_1.spice"
CSFF = ROOT / "cells/senslice_csff_1.spice"

# an inverter's devices as lclayout draws them: Activ, GatPoly, and the contacts of A and Y
DEVICES = {"n": (db.Box(330, 580, 1590, 1180), db.Box(735, 400, 1185, 2325),
                 db.Box(880, 2020, 1040, 2180), db.Box(400, 950, 560, 1110)),
           "p": (db.Box(330, 3160, 1590, 4460), db.Box(735, 2715, 1185, 4640),
                 db.Box(880, 2860, 1040, 3020), db.Box(400, 3230, 560, 3390))}


def run(*args, cwd=ROOT, env=None):
    return subprocess.run([sys.executable, *args], capture_output=True, text=True, cwd=cwd, env=env)


def small_cell(path: Path, width=1920, labels=("A", "Y", "VDD", "VSS"), a_box=db.Box(830, 1970, 1090, 3070),
               other=db.Box(1300, 1000, 1600, 1400), gate=None, devices=()):
    """A finished-looking cell with one Metal1 pin shape for each label, and
    the named devices of DEVICES."""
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
    for device in devices:
        activ, poly, *contacts = DEVICES[device]
        top.shapes(layout.layer(*template.ACTIV)).insert(activ)
        top.shapes(layout.layer(*template.GATPOLY)).insert(poly)
        for contact in contacts:
            top.shapes(layout.layer(*template.CONT)).insert(contact)
    layout.write(str(path))
    return path


def antenna(text, pin):
    """The antenna lines of one pin as {keyword: (area, layer)}; a keyword given twice fails."""
    block = text.split(f"  PIN {pin}\n", 1)[1].split("    PORT\n", 1)[0]
    found = {}
    for line in block.splitlines():
        words = line.split()
        if words[0].startswith("ANTENNA") and words[0] != "ANTENNAMODEL":
            assert words[0] not in found
            found[words[0]] = (float(words[1]), words[3])
    return found


def areas(text, pin):
    """The gate and diffusion areas of one pin, 0 where the LEF gives none."""
    found = antenna(text, pin)
    return tuple(found.get(keyword, (0.0,))[0] for keyword in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"))


def net_contacts(layout, top, pin):
    """The contacts of a pin's net, followed from its label across Metal1, Via1 and Metal2."""
    def region(pair):
        return db.Region(top.shapes(layout.layer(*pair)))

    metal1, metal2, via1 = region(template.METAL1).merged(), region(template.METAL2).merged(), region(template.VIA1)
    label = next(s.text for s in top.shapes(layout.layer(*template.METAL1_TEXT)).each() if s.text.string == pin)
    net = metal1.interacting(db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
    while True:
        grown = metal1.interacting(net + via1.interacting(metal2.interacting(via1.interacting(net))))
        if grown.count() == net.count():
            return [c.bbox() for c in region(template.CONT).interacting(net).each()]
        net = grown


def hand_count(gds, schematic, cell, pin):
    """A pin's gate and diffusion areas in um2, from box geometry and the
    schematic. The gates are the W times L of each device that the pin drives.
    The diffusion is, for each strip of Activ that holds one of the net's
    contacts, the strip's extent from the gate edge to the end of the Activ
    row, times the W of the one device of that type with the pin on its source
    or drain. A strip between two gates is refused, because no pin counted
    here has one."""
    _, devices = read_subckt(schematic, cell)
    um = 1e6
    gate = sum(d.w * um * d.l * um * d.ng * d.m for d in devices if d.gate == pin)

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    rows = db.Region(top.shapes(layout.layer(*template.ACTIV))).merged()
    gatpoly = db.Region(top.shapes(layout.layer(*template.GATPOLY)))
    strips = {}
    for contact in net_contacts(layout, top, pin):
        row = next((p for p in rows.each() if p.inside(contact.center())), None)
        if row is None:
            continue
        gates = [g.bbox() for g in gatpoly.overlapping(db.Region(row)).each()]
        left = max((g.right for g in gates if g.right <= contact.left), default=row.bbox().left)
        right = min((g.left for g in gates if g.left >= contact.right), default=row.bbox().right)
        assert left == row.bbox().left or right == row.bbox().right, f"{pin}: {contact} lies between two gates"
        kind = "n" if template.NMOS_BAND[0] <= contact.center().y <= template.NMOS_BAND[1] else "p"
        strips[(kind, left, right)] = right - left

    # one device of each type on the pin's diffusion, each with its own strip
    beside = [d for d in devices if pin in (d.drain, d.source)]
    assert sorted(kind for kind, *_ in strips) == sorted(MODELS[d.model][0] for d in beside), f"{pin}: {strips}"
    diffusion = 0.0
    for (kind, *_), extent in strips.items():
        width = next(d.w for d in beside if MODELS[d.model][0] == kind)
        diffusion += extent * template.DBU_UM * width * um
    return gate, diffusion


def schematic_of(tmp_path, devices):
    lines = {"n": "XMN Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1",
             "p": "XMP Y A VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1"}
    path = tmp_path / f"inv_{''.join(devices)}.spice"
    path.write_text(".subckt senslice_inv_1 A Y VDD VSS\n" + "".join(lines[d] + "\n" for d in devices)
                    + ".ends senslice_inv_1\n")
    return path


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    build = tmp_path_factory.mktemp("inverter")
    generate.raw_layout("senslice_inv_1", INV, ROOT / "cells/placement/senslice_inv_1.json", build)
    finish.finish(build / "raw/senslice_inv_1.gds", build / "gds/senslice_inv_1.gds", "senslice_inv_1")
    return build / "gds/senslice_inv_1.gds"


@pytest.fixture(scope="module")
def csff(tmp_path_factory):
    build = tmp_path_factory.mktemp("csff")
    columns.raw_layout("senslice_csff_1", CSFF, ROOT / "cells/placement/senslice_csff_1.json", build)
    finish.finish(build / "raw/senslice_csff_1.gds", build / "gds/senslice_csff_1.gds", "senslice_csff_1")
    return build / "gds/senslice_csff_1.gds"


def test_lef_of_a_small_cell(tmp_path):
    text = lef.cell_lef(small_cell(tmp_path / "c.gds", devices="np"), INV, "senslice_inv_1")
    assert "SIZE 1.920 BY 5.040 ;" in text
    assert "SITE senslice_hv ;" in text
    assert "PIN A\n    DIRECTION INPUT ;" in text
    assert "PIN Y\n    DIRECTION OUTPUT ;" in text
    assert "USE GROUND ;" in text and "USE POWER ;" in text
    assert "OBS\n    LAYER Metal1 ;\n      RECT 1.300 1.000 1.600 1.400 ;" in text


def test_gate_areas_of_two_gates_on_one_pin_add(tmp_path):
    areas = {}
    for devices in ("n", "p", "np"):
        gds = small_cell(tmp_path / f"c_{devices}.gds", devices=devices)
        text = lef.cell_lef(gds, schematic_of(tmp_path, devices), "senslice_inv_1")
        areas[devices] = antenna(text, "A")["ANTENNAGATEAREA"][0]
    for device in "np":
        activ, poly, *_ = DEVICES[device]
        assert areas[device] == pytest.approx((activ & poly).area() * template.DBU_UM ** 2, abs=1e-9)
    assert areas["np"] == pytest.approx(areas["n"] + areas["p"], abs=1e-9)


def test_a_pin_that_reaches_no_gate_has_no_gate_area_and_fill_has_no_antenna_lines(tmp_path):
    text = lef.cell_lef(small_cell(tmp_path / "c.gds", devices="np"), INV, "senslice_inv_1")
    assert list(antenna(text, "Y")) == ["ANTENNADIFFAREA"]
    assert "PIN Y\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA" in text
    assert "ANTENNAMODEL" not in text.split("PIN Y", 1)[1].split("END Y", 1)[0]
    assert list(antenna(text, "A")) == ["ANTENNAGATEAREA"]
    assert "ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA" in text.split("PIN A", 1)[1]
    fill.raw_layout("senslice_fill_1", ROOT / "cells/senslice_fill_1.spice", tmp_path)
    finish.finish(tmp_path / "raw/senslice_fill_1.gds", tmp_path / "gds/senslice_fill_1.gds", "senslice_fill_1")
    text = lef.cell_lef(tmp_path / "gds/senslice_fill_1.gds", ROOT / "cells/senslice_fill_1.spice", "senslice_fill_1")
    assert "ANTENNA" not in text


def test_a_pin_on_two_metals_carries_its_areas_once_on_the_lower(tmp_path):
    gds = small_cell(tmp_path / "c.gds", devices="np")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("senslice_inv_1")
    strap = db.Box(860, 2230, 1060, 2810)
    for pair in (template.METAL2, template.METAL2_PIN):
        top.shapes(layout.layer(*pair)).insert(strap)
    top.shapes(layout.layer(*template.VIA1)).insert(db.Box(865, 2425, 1055, 2615))
    top.shapes(layout.layer(*template.METAL2_TEXT)).insert(db.Text("A", strap.center().x, strap.center().y))
    layout.write(str(gds))
    text = lef.cell_lef(gds, INV, "senslice_inv_1")
    assert "LAYER Metal2 ;" in text.split("PIN A", 1)[1].split("END A", 1)[0]
    single = lef.cell_lef(small_cell(tmp_path / "single.gds", devices="np"), INV, "senslice_inv_1")
    assert antenna(text, "A") == antenna(single, "A")
    assert antenna(text, "A")["ANTENNAGATEAREA"][1] == "Metal1"


def test_an_input_on_a_pass_gate_carries_diffusion_and_no_gate_area(csff):
    text = lef.cell_lef(csff, CSFF, "senslice_csff_1")
    assert list(antenna(text, "D")) == ["ANTENNADIFFAREA"]
    assert list(antenna(text, "CK")) == ["ANTENNAGATEAREA"]
    assert sorted(antenna(text, "Q")) == ["ANTENNADIFFAREA", "ANTENNAGATEAREA"]


def test_inverter_areas_agree_within_1_percent_with_a_hand_count(inverter):
    """A's gates from the schematic's W and L, Y's drains from the schematic's
    W and the drain's extent between the edges of Activ and GatPoly."""
    built = lef.cell_lef(inverter, INV, "senslice_inv_1")
    committed = (ROOT / "lef/senslice_inv_1.lef").read_text()
    for pin in ("A", "Y"):
        counted = hand_count(inverter, INV, "senslice_inv_1", pin)
        for text in (built, committed):
            assert areas(text, pin) == pytest.approx(counted, rel=0.01)


@pytest.mark.parametrize("pin", ["Q", "D"])
def test_csff_areas_agree_within_1_percent_with_a_hand_count(csff, pin):
    """Q drives the gates of MN9, MNSK2 and MPSK2 and reaches the drains of
    MNSI and MPSI. D reaches only the diffusion of the master's pass devices
    MNMT and MPMT, so its gate count is 0."""
    counted = hand_count(csff, CSFF, "senslice_csff_1", pin)
    built = lef.cell_lef(csff, CSFF, "senslice_csff_1")
    committed = (ROOT / "lef/senslice_csff_1.lef").read_text()
    for text in (built, committed):
        assert areas(text, pin) == pytest.approx(counted, rel=0.01)


def damaged(source, path, case):
    """A copy of a layout without its Activ, or without the contacts on the
    diffusion of its devices or of its PMOS."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell("senslice_inv_1")
    activ = top.shapes(layout.layer(*template.ACTIV))
    if case == "no Activ":
        activ.clear()
    else:
        bottom = template.PMOS_BAND[0] if case == "no PMOS diffusion contacts" else template.NMOS_BAND[0]
        bands = db.Region(db.Box(top.bbox().left, bottom, top.bbox().right, template.PMOS_BAND[1]))
        diffusion = db.Region(activ) & bands
        contacts = top.shapes(layout.layer(*template.CONT))
        for shape in list(contacts.each()):
            if not diffusion.interacting(db.Region(shape.bbox())).is_empty():
                contacts.erase(shape)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("case,message", [
    ("missing", "no such layout"),
    ("truncated", "cannot be read as GDS"),
    ("no Activ", "pin A of senslice_inv_1, gates that its net reaches: 0 in the layout, 2 in the schematic"),
    ("no diffusion contacts", "pin Y of senslice_inv_1, sources or drains that its net reaches: 0 in the layout, "
                              "2 in the schematic"),
    ("no PMOS diffusion contacts", "pin Y of senslice_inv_1, sources or drains that its net reaches: 1 in the "
                                   "layout, 2 in the schematic"),
])
def test_antenna_areas_of_a_missing_or_garbled_layout_fail(inverter, tmp_path, case, message):
    gds = tmp_path / "inv.gds"
    if case == "truncated":
        data = inverter.read_bytes()
        gds.write_bytes(data[:len(data) // 2])
    elif case != "missing":
        damaged(inverter, gds, case)
    with pytest.raises(lef.LefError, match=message):
        lef.cell_lef(gds, INV, "senslice_inv_1")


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
