import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from senslice import library
from senslice.characterise import cells as described
from senslice.layout import arrays
from senslice.study import study

ROOT = Path(__file__).resolve().parent.parent


def config(tmp_path, names):
    path = tmp_path / "senslice.toml"
    path.write_text("[library]\ncells = [" + ", ".join(f'"{name}"' for name in names) + "]\n")
    return path


def make_variables(folder):
    result = subprocess.run(["make", "-n", "-p", "-f", str(ROOT / "Makefile"), "env"], cwd=folder,
                            capture_output=True, text=True)
    found = dict(re.findall(r"^(CELLS|FILLS|LIBERTY_CELLS|ARRAYS) := (.*)$", result.stdout, re.M))
    return result, {name: value.split() for name, value in found.items()}


def test_the_library_list_is_read_from_the_signoff_configuration():
    listed = tomllib.loads((ROOT / "signoff/senslice.toml").read_text())["library"]["cells"]
    assert library.cells() == tuple(listed)
    assert described.LOGIC_CELLS == tuple(name for name in listed if not name.startswith("senslice_fill_"))
    assert set(library.ROLES) <= set(described.LOGIC_CELLS)


def test_the_makefile_builds_the_listed_cells():
    result, variables = make_variables(ROOT)
    assert result.returncode == 0, result.stderr
    assert variables["CELLS"] == list(library.cells())
    assert variables["LIBERTY_CELLS"] == list(described.LOGIC_CELLS)
    assert variables["FILLS"] == [name for name in library.cells() if name not in described.LOGIC_CELLS]
    assert variables["ARRAYS"] == arrays.listed_arrays(library.CONFIG)


def test_the_makefile_stops_without_a_list(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/senslice.toml").write_text("[library]\nlayout = \"build/gds/{cell}.gds\"\n")
    result, _ = make_variables(tmp_path)
    assert result.returncode != 0 and "no cells read from [library] cells" in result.stderr


def test_a_listed_cell_without_a_description_fails_by_name(tmp_path):
    path = config(tmp_path, [*library.cells(), "senslice_xor2_1"])
    with pytest.raises(library.LibraryError, match="lists senslice_xor2_1, which senslice.characterise.cells "
                                                   "does not describe"):
        described.logic_cells(path)


def test_a_described_cell_that_is_not_listed_fails_by_name(tmp_path):
    path = config(tmp_path, [name for name in library.cells() if name != "senslice_nand2_1"])
    with pytest.raises(library.LibraryError, match="lacks senslice_nand2_1"):
        described.logic_cells(path)
    shutil.copy(ROOT / "signoff/senslice.toml", tmp_path / "full.toml")
    assert described.logic_cells(tmp_path / "full.toml") == described.LOGIC_CELLS


@pytest.mark.parametrize("text,message", [
    (None, "cannot be read"),
    ("[library\n", "cannot be read as TOML"),
    ("[library]\nlayout = \"x\"\n", "is not a list of cell names"),
    ("[library]\ncells = []\n", "is not a list of cell names"),
    ('[library]\ncells = ["senslice_inv_1", "senslice_inv_1"]\n', "names a cell twice"),
])
def test_a_bad_list_fails(tmp_path, text, message):
    path = tmp_path / "senslice.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(library.LibraryError, match=re.escape(message)):
        library.cells(path)


def test_every_logic_cell_has_a_counterpart_in_the_study():
    assert set(study.PAIRS) == set(described.LOGIC_CELLS)
