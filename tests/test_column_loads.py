import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import column_loads  # noqa: E402

COLUMN = """* a comment
.subckt column a b vss
xcell0 a b vss bitcell
.ends column
"""


def array(count):
    lines = [".subckt array p vss"] + [f"xcol{k} p p vss column" for k in range(count)] + [".ends array"]
    return "\n".join(lines) + "\n"


def test_column_renamed():
    text = column_loads.renamed(COLUMN, "column", "column_load")
    assert text.splitlines() == [".subckt column_load a b vss", "xcell0 a b vss bitcell", ".ends column_load"]


def test_only_column_zero_stays_drawn():
    text = column_loads.loaded_array(array(16))
    lines = [line for line in text.splitlines() if line.startswith("xcol")]
    assert lines[0] == "xcol0 p p vss column"
    assert all(line.endswith(" column_load") for line in lines[1:]) and len(lines) == 16
    assert text.splitlines()[0] == ".subckt array_column p vss"


@pytest.mark.parametrize("text, message", [(array(15), "not 0 to 15"), ("", "0 definitions")])
def test_fails_on_a_wrong_array(text, message):
    with pytest.raises(ValueError, match=message):
        column_loads.loaded_array(text)
