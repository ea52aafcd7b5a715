import importlib.util
import math
import shutil
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "datasheet_plots.py"
spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CASES = Path(__file__).resolve().parent / "cases"


def place(root, bench, run, case):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    if case:
        shutil.copy(CASES / case, folder / "post.log")


# POST LOGS

def test_figures_of_a_post_log():
    found = plots.figures(CASES / "datasheet_split_post.txt")
    assert found == {"signal_mv": 186.49, "wl_to_split_ns": 0.6994}


def test_figure_with_a_garbled_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        plots.figures(CASES / "datasheet_garbled_post.txt")


def test_missing_log_fails():
    with pytest.raises(ValueError, match="no such file"):
        plots.figures(CASES / "datasheet_absent.txt")


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="no offset_mv"):
        plots.figure(CASES / "datasheet_failed_post.txt", "offset_mv")


# OFFSET SAMPLES

def test_statistics_known_answer():
    mean, sigma, lower, upper = plots.statistics([10, 20, 30, 40])
    assert mean == pytest.approx(25)
    assert sigma == pytest.approx(math.sqrt(500 / 3))
    assert lower == pytest.approx(25 - 3 * math.sqrt(500 / 3))
    assert upper == pytest.approx(25 + 3 * math.sqrt(500 / 3))


def test_statistics_of_one_sample_fails():
    with pytest.raises(ValueError):
        plots.statistics([4.0])


def test_offsets_by_sample_with_a_failed_run(tmp_path):
    place(tmp_path, "offset", "tt_sample_2", "datasheet_offset_post.txt")
    place(tmp_path, "offset", "tt_sample_10", "datasheet_split_post.txt")
    place(tmp_path, "offset", "tt_sample_1", "datasheet_failed_post.txt")
    values, missing = plots.offsets(tmp_path, "offset")
    assert values == {2: -12.25}
    assert missing == [1, 10]


def test_offsets_without_runs_fail(tmp_path):
    with pytest.raises(ValueError, match="no runs"):
        plots.offsets(tmp_path, "conventional")
    place(tmp_path, "conventional", "tt_sample_1", None)
    with pytest.raises(ValueError, match="no sample"):
        plots.offsets(tmp_path, "conventional")


# SPLIT RUNS

def test_signals_at_every_point(tmp_path):
    for corner in plots.CORNERS:
        for temperature in plots.TEMPERATURES:
            place(tmp_path, "split", f"{corner}_temp_{temperature}", "datasheet_split_post.txt")
    found = plots.signals(tmp_path)
    assert len(found) == 10
    assert found["sf", 85] == (186.49, 0.6994)


def test_signals_with_a_point_missing_fail(tmp_path):
    for corner in plots.CORNERS:
        place(tmp_path, "split", f"{corner}_temp_-40", "datasheet_split_post.txt")
    with pytest.raises(ValueError, match="temp_85"):
        plots.signals(tmp_path)


@pytest.mark.parametrize("first, second", [(0.2071, 0.1865), (0.1865, 0.2071)])
def test_worst_read_in_either_order(first, second):
    values = {("after_write", 0): first, ("after_restore", 4): second}
    expected = ("after_write", 0) if first < second else ("after_restore", 4)
    assert plots.worst_read(values) == expected


def test_worst_read_of_nothing_fails():
    with pytest.raises(ValueError):
        plots.worst_read({})


# VIEW

def test_view_of_a_run(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "datasheet_values.csv", tmp_path / "spec" / "values.csv")
    assert plots.view(tmp_path) == "schematic"


def test_mixed_views_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "datasheet_values_mixed.csv", tmp_path / "spec" / "values.csv")
    with pytest.raises(ValueError, match="extracted, schematic"):
        plots.view(tmp_path)


def test_garbled_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "datasheet_garbled_post.txt", tmp_path / "spec" / "values.csv")
    with pytest.raises(ValueError, match="no netlist column"):
        plots.view(tmp_path)
