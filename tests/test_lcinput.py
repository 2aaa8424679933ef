from pathlib import Path

import pytest
from lccommon.net_util import load_transistor_netlist
from lclayout.data_types import ChannelType

from senslice.layout.lcinput import NetlistError, write_copy

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def read_back(schematic, cell, tmp_path):
    copy = write_copy(schematic, cell, tmp_path / f"{cell}.sp")
    transistors, pins = load_transistor_netlist(str(copy), cell)
    widths = {"nmos": [], "pmos": []}
    for t in transistors:
        kind = "nmos" if t.channel_type == ChannelType.NMOS else "pmos"
        widths[kind].append(round(t.channel_width * 1e9))
    return {k: sorted(v) for k, v in widths.items()}, pins


def test_inverter_copy_reads_as_one_nmos_and_one_pmos(tmp_path):
    widths, pins = read_back(ROOT / "cells/senslice_inv_1.spice", "senslice_inv_1", tmp_path)
    assert widths == {"nmos": [600], "pmos": [1300]}
    assert set(pins) == {"A", "Y", "VDD", "VSS"}


def test_nand2_copy_reads_as_two_of_each(tmp_path):
    widths, _ = read_back(ROOT / "cells/senslice_nand2_1.spice", "senslice_nand2_1", tmp_path)
    assert widths == {"nmos": [1200, 1200], "pmos": [1300, 1300]}


def test_two_fingers_become_two_parallel_devices(tmp_path):
    widths, _ = read_back(CASES / "ng2.spice", "fingered_inv", tmp_path)
    assert widths == {"nmos": [600, 600], "pmos": [1300, 1300]}


def test_copy_renames_models_and_device_letters(tmp_path):
    text = write_copy(CASES / "ng2.spice", "fingered_inv", tmp_path / "copy.sp").read_text()
    devices = [line for line in text.splitlines() if not line.startswith(("*", "."))]
    assert all(line.startswith("M") for line in devices)
    assert sum(" nmos_hv " in line for line in devices) == 2
    assert sum(" pmos_hv " in line for line in devices) == 2
    assert "sg13_hv" not in text


def test_unknown_model_fails(tmp_path):
    with pytest.raises(NetlistError, match="sg13_lv_nmos"):
        write_copy(CASES / "bad_model.spice", "thin_inv", tmp_path / "copy.sp")


def test_garbled_device_line_fails(tmp_path):
    with pytest.raises(NetlistError, match="four nodes and a model"):
        write_copy(CASES / "garbled.spice", "broken", tmp_path / "copy.sp")


def test_missing_schematic_and_missing_cell_fail(tmp_path):
    with pytest.raises(NetlistError, match="no such schematic"):
        write_copy(tmp_path / "absent.spice", "x", tmp_path / "copy.sp")
    with pytest.raises(NetlistError, match="no subcircuit named"):
        write_copy(CASES / "ng2.spice", "absent", tmp_path / "copy.sp")
