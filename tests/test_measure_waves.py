from pathlib import Path

import numpy as np
import pytest

from measure import waves

CASES = Path(__file__).parent / "cases"


def test_read_normalises_names():
    data = waves.read(CASES / "waves_good.txt", ["time", "v(a)", "OUT"])
    assert sorted(data) == ["a", "out", "time"]
    assert data["a"][1] == pytest.approx(0.9)
    assert data["out"][2] == pytest.approx(1.7)


def test_normalise_names_a_branch_current_as_written_explicitly():
    assert waves.normalise("vramp#branch") == waves.normalise("I(vramp)") == "i(vramp)"
    assert waves.normalise("V(xcol.blt)") == "xcol.blt"


def test_read_allows_repeated_time_point():
    data = waves.read(CASES / "waves_good.txt")
    assert data["time"][1] == data["time"][2]


@pytest.mark.parametrize("case, message", [
    ("waves_missing.txt", "no such file"),
    ("waves_empty.txt", "empty"),
    ("waves_no_header.txt", "header"),
    ("waves_text_cell.txt", "non-numeric"),
    ("waves_nan.txt", "non-finite"),
    ("waves_ragged.txt", "3 cells"),
    ("waves_one_row.txt", "need at least 2"),
    ("waves_time_backwards.txt", "backwards"),
    ("waves_repeated_column.txt", "repeated column a"),
    ("waves_time_twice.txt", "repeated column time"),
])
def test_read_rejects_garbled_input(case, message):
    with pytest.raises(ValueError, match=message):
        waves.read(CASES / case)


def test_read_rejects_absent_name():
    with pytest.raises(ValueError, match="no column dout7"):
        waves.read(CASES / "waves_good.txt", ["a", "v(dout7)"])


def test_read_takes_the_time_vector_written_beside_its_scale():
    data = waves.read(CASES / "waves_extracted.txt", ["time", "up1"])
    assert data["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert data["up1"][2] == pytest.approx(0.3)


def test_read_finds_a_node_under_its_extracted_name():
    data = waves.read(CASES / "waves_extracted.txt", ["xarray.xcol0.xamp.up1", "xarray.xcol0.blt"])
    assert data["xarray.xcol0.xamp.up1"] == pytest.approx([0.9, 0.8, 0.7])
    assert data["xarray.xcol0.blt"][0] == pytest.approx(0.4)
    with pytest.raises(ValueError, match="no column xarray.xcol0.xamp.dn1"):
        waves.read(CASES / "waves_extracted.txt", ["xarray.xcol0.xamp.dn1"])


def test_flattened_names_go_from_the_deepest_level_up():
    assert waves.flattened("xarray.xcol0.xamp.up1") == [
        "xarray.xcol0.xamp_up1", "xarray.xcol0_xamp_up1", "xarray_xcol0_xamp_up1"]
    assert waves.flattened("vdd") == []


def test_crossings_interpolate_and_keep_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 1.0, 0.0, 0.5])
    assert waves.crossings(t, y, 0.25, "rise") == pytest.approx([0.25, 3.5])
    assert waves.crossings(t, y, 0.25, "fall") == pytest.approx([2.75])
    assert len(waves.crossings(t, y, 2.0, "rise")) == 0


def test_crossings_alternate_when_a_sample_sits_on_the_level():
    t = np.arange(5.0)
    y = np.array([0.0, 0.5, 0.5, 1.0, 0.0])
    assert waves.crossings(t, y, 0.5, "rise") == pytest.approx([2.0])
    assert waves.crossings(t, y, 0.5, "fall") == pytest.approx([3.5])


def test_crossings_reject_unknown_direction():
    with pytest.raises(ValueError, match="direction"):
        waves.crossings([0, 1], [0, 1], 0.5, "up")


def test_value_at():
    t = np.array([0.0, 1e-9, 2e-9])
    y = np.array([0.0, 1.8, 0.0])
    assert waves.value_at(t, y, 0.25e-9) == pytest.approx(0.45)
    assert waves.value_at(t, y, 1.5e-9) == pytest.approx(0.9)
    with pytest.raises(ValueError, match="outside"):
        waves.value_at(t, y, 3e-9)
