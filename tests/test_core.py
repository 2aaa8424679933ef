import re
import subprocess
import sys
from pathlib import Path

import pytest

from senslice.block import core
from senslice.study import decks

ROOT = Path(__file__).resolve().parent.parent


def instances(text):
    """(cell, name, {pin: net}) for every instance line of the netlist."""
    found = []
    for cell, name, pins in re.findall(r"^\s+(\w+) (\w+) \((.*)\);$", text, re.M):
        found.append((cell, name, dict(re.findall(r"\.(\w+)\((\w+)\)", pins))))
    return found


def chain(found, cell, first):
    """The nets that a column passes its bit through, from its D input on."""
    by_d = {pins["D"]: pins["Q"] for c, _, pins in found if c == cell}
    nets = [first]
    while nets[-1] in by_d:
        nets.append(by_d[nets[-1]])
    return nets


@pytest.mark.parametrize("slices", [1, 16])
def test_each_column_has_the_slices_asked_for_in_one_chain(slices):
    found = instances(core.netlist(ROOT / "cells", slices=slices))
    for cell, kind in ((core.CSFF, "CSFF"), (core.TGFF, "TGFF")):
        nets = chain(found, cell, f"D_{kind}")
        assert len(nets) == slices + 1 and nets[-1] == f"Q_{kind}"
        assert sum(c == cell for c, _, _ in found) == slices
        assert all(pins["CK"] == "CK" for c, _, pins in found if c == cell)


def test_the_ring_has_an_odd_number_of_inversions_and_closes():
    found = instances(core.netlist(ROOT / "cells"))
    ring = [(c, pins) for c, name, pins in found if name.startswith("ro_")]
    assert len(ring) % 2 == 1 and len(ring) == 1 + core.RING_INVERTERS
    drives = {pins["Y"]: (c, pins) for c, pins in ring}
    net, seen = "RO_OUT", 0
    while True:
        cell, pins = drives[net]
        seen += 1
        if cell == core.NAND2:
            assert pins["A"] == "RO_EN" and pins["B"] == "RO_OUT"
            break
        net = pins["A"]
    assert seen == len(ring)


def test_every_logic_row_cell_is_used():
    text = core.netlist(ROOT / "cells")
    used = {cell for cell, _, _ in instances(text)}
    assert used == {core.CSFF, core.TGFF, core.NAND2, core.INV}
    assert "module senslice_core (CK, D_CSFF, D_TGFF, Q_CSFF, Q_TGFF, RO_EN, RO_OUT);" in text


def test_the_bench_ring_is_the_block_s_ring():
    deck = decks.ring_deck()
    found = instances(core.netlist(ROOT / "cells"))
    assert sum(name.startswith("ro_inv_") for _, name, _ in found) == core.RING_INVERTERS
    assert sum(line.startswith("xinv") for line in deck.splitlines()) == core.RING_INVERTERS


def test_a_ring_size_changed_in_the_core_reaches_the_bench_and_the_netlist():
    # changed before the decks are imported, so that only a deck that reads the core's size follows
    script = "\n".join(["from senslice.block import core", "core.RING_INVERTERS = 12",
                         "from senslice.study import decks", "print(decks.ring_deck())", "print(core.netlist())"])
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "* ring: one NAND2 and 12 inverters" in result.stdout
    assert len(re.findall(r"^xinv\d+ ", result.stdout, re.M)) == 12
    assert len([name for _, name, _ in instances(result.stdout) if name.startswith("ro_inv_")]) == 12


@pytest.mark.parametrize("inverters", [29, 0, -2])
def test_a_ring_that_cannot_oscillate_fails(inverters):
    with pytest.raises(core.BlockError, match="even number of inverters"):
        core.netlist(ROOT / "cells", inverters=inverters)


def test_an_unknown_cell_fails_with_its_name():
    with pytest.raises(core.BlockError, match="unknown cell senslice_missing_1"):
        core.netlist(ROOT / "cells", csff="senslice_missing_1")
    result = subprocess.run([sys.executable, "-m", "senslice.cli", "core", "--cells", "/nonexistent"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and "unknown cell" in result.stderr


def test_zero_slices_fail():
    with pytest.raises(core.BlockError, match="at least one slice"):
        core.netlist(ROOT / "cells", slices=0)
