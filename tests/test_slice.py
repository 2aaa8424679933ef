import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from senslice import slice as template
from senslice.layout import columns
from senslice.layout.lcinput import read_subckt

ROOT = Path(__file__).resolve().parent.parent
BASE = template.Slice()

# one number of the template moved 5 nm past the limit of each rule
JUST_PAST = [
    ("NW.c1", dict(nwell_y=(2405, 5810))),
    ("NW.d1", dict(nwell_y=(2395, 5810))),
    ("NW.e1", dict(nwell_y=(2400, 5805))),
    ("NW.e1", dict(nwell_overhang=615)),
    ("NW.f1", dict(nwell_y=(template.SUBSTRATE_TIE_Y[1] + 615, 5810))),
    ("pSD.c1", dict(psd_tie_y=(-180, 175))),
    ("pSD.c1", dict(psd_tie_overhang=25)),
    ("pSD.d1", dict(psd_pmos_y=(2400, 4865))),
    ("pSD.i1", dict(psd_pmos_y=(2400, 4855))),
    ("pSD.j1", dict(psd_pmos_y=(2175, 4860))),
    ("pSD.k", dict(psd_tie_overhang=105)),
    ("TGO.a", dict(tgo_overhang=265)),
    ("TGO.a", dict(tgo_y=(-415, 5470))),
    ("TGO.c", dict(tgo_y=(-430, 4795))),
    ("TGO.f", dict(tgo_y=(-425, 5470))),
    ("TGO.f", dict(tgo_y=(-430, 5465))),
    ("Act.b", dict(tie_inset=245)),
    ("Act.b", dict(tie_inset=340)),
    ("Gat.c", dict(gate_extension=175)),
    ("Cnt.c", dict(nmos_contact_tracks=(840, 1635))),
    ("Cnt.e", dict(poly_contact_tracks=(1995, 2520))),
]


def test_template_keeps_every_rule():
    assert template.violations(BASE) == []


@pytest.mark.parametrize("rule,change", JUST_PAST, ids=[f"{r}-{'-'.join(c)}" for r, c in JUST_PAST])
def test_a_template_just_past_the_rule_fails(rule, change):
    broken = {r for r, _, _ in template.violations(replace(BASE, **change))}
    assert rule in broken


def test_the_old_ties_break_act_b_at_a_one_site_offset():
    assert template.tie_space(replace(BASE, tie_inset=270)) == 60


@pytest.mark.parametrize("inset,space", [(0, None), (240, 480), (345, 210)])
def test_tie_insets_that_keep_act_b(inset, space):
    assert template.tie_space(replace(BASE, tie_inset=inset)) == space
    assert "Act.b" not in {r for r, _, _ in template.violations(replace(BASE, tie_inset=inset))}


@pytest.mark.parametrize("rule", ["NW.c1", "NW.d1", "NW.e1", "pSD.c1", "pSD.i1", "pSD.j1", "TGO.a", "TGO.f"])
def test_rules_met_exactly_by_the_template_still_pass(rule):
    assert template.margins(BASE)[rule] == template.RULES[rule]


def test_bands_and_wells_follow_the_thick_oxide_rules():
    assert template.NMOS_BAND[1] - template.NMOS_BAND[0] == 1200
    assert template.PMOS_BAND[1] - template.PMOS_BAND[0] == 1440
    assert template.HEIGHT % template.METAL1_PITCH_Y == 0
    assert template.GATE_PITCH == 2 * template.METAL2_PITCH_X


@pytest.mark.parametrize("width,nmos,safe", [
    (1200, True, True), (600, True, True), (830, True, True), (820, True, False), (690, True, False),
    (1300, False, True), (1250, False, True), (1240, False, False), (1200, False, False), (400, False, False),
])
def test_contact_safe_width(width, nmos, safe):
    assert template.contact_safe_width(width, nmos) is safe


@pytest.mark.parametrize("schematic", sorted((ROOT / "cells").glob("*.spice")), ids=lambda p: p.stem)
def test_every_drawn_finger_fits_its_band_and_the_contact_tracks(schematic):
    _, devices = read_subckt(schematic, schematic.stem, allow_empty=True)
    for device in devices:
        nmos = device.model.endswith("nmos")
        finger = round(device.w / device.ng * 1e9)
        band = template.NMOS_BAND if nmos else template.PMOS_BAND
        assert template.MIN_WIDTH <= finger <= band[1] - band[0], device.name
        assert template.contact_safe_width(finger, nmos), device.name
        assert round(device.l * 1e9) == template.GATE_LENGTH, device.name


def test_the_technology_file_and_the_generators_read_the_rules_of_the_template():
    # the rules are changed before the generators are imported, so only a value read from RULES follows
    script = "\n".join([
        "import runpy",
        "from lclayout.layout.layers import l_ndiff_contact, l_poly, l_via1",
        "from senslice import slice as template",
        "template.RULES.update({'Cnt.f': 130, 'V1.a': 200, 'Mn.b': 230})",
        "tech = runpy.run_path('senslice/tech/sg13g2_hv.py')",
        "from senslice.layout import columns, pins",
        "print(tech['min_spacing'][(l_poly, l_ndiff_contact)], tech['via_size'][l_via1], pins.VIA1_HALF,",
        "      columns.VIA1_HALF, columns.METAL2_CLEAR, tech['minimum_gate_width_nfet'] == template.MIN_WIDTH)"])
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["130", "200", "100", "100", str(2 * (100 + 60) + 230), "True"]


def test_the_generator_s_narrowest_finger_is_wider_than_one_contact():
    assert template.MIN_WIDTH == template.RULES["Cnt.a"] + 2 * template.RULES["Cnt.c"]
    assert columns.RAIL_CONTACT_WIDTH > template.MIN_WIDTH
