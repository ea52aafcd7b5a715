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
    lines = [".subckt array p vss"] + [f"xcol{k} p n{k} vss column" for k in range(count)] + [".ends array"]
    return "\n".join(lines) + "\n"


def test_column_renamed():
    text = column_loads.renamed(COLUMN, "column", "column_load")
    assert text.splitlines() == [".subckt column_load a b vss", "xcell0 a b vss bitcell", ".ends column_load"]


def test_column_zero_left_to_the_bench():
    text = column_loads.loaded_array(array(16))
    lines = [line for line in text.splitlines() if line.startswith("xcol")]
    assert lines[0] == "xcol1 p n1 vss column_load"
    assert all(line.endswith(" column_load") for line in lines) and len(lines) == 15
    assert text.splitlines()[0] == ".subckt array_column p vss n0"


@pytest.mark.parametrize("text, message", [(array(15), "not 0 to 15"), ("", "0 definitions")])
def test_fails_on_a_wrong_array(text, message):
    with pytest.raises(ValueError, match=message):
        column_loads.loaded_array(text)
