import importlib.util
import shutil
from pathlib import Path

import pytest

from measure import records

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("records_script", ROOT / "scripts" / "records.py")
script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(script)


# FIGURES

def test_figures_and_cells_are_read():
    text = (CASES / "records_good.txt").read_text()
    assert records.figures(text) == {"reads": 128, "bit_errors": 2}
    assert records.failures(text) == [(5917.5, 0, 1, "1", 0), (5957.5, 7, 12, "0", 1)]


@pytest.mark.parametrize("case", ["records_garbled.txt", "records_missing.txt", "records_twice.txt"])
def test_bad_figures_fail(case):
    with pytest.raises(ValueError):
        records.figures((CASES / case).read_text())


def test_empty_or_idle_output_fails():
    with pytest.raises(ValueError, match="no figure"):
        records.figures("")
    with pytest.raises(ValueError, match="read nothing"):
        records.figures("records.reads = 0\nrecords.bit_errors = 0\n")


# SEARCH

def counting(threshold):
    calls = []

    def passes(gap):
        calls.append(gap)
        return gap < threshold
    return passes, calls


def test_search_brackets_a_known_threshold():
    passes, calls = counting(1234.5)
    hold = records.search(passes, 1000.0, 30, 8)
    assert hold.passed < 1234.5 <= hold.failed
    assert hold.failed - hold.passed == pytest.approx(1000.0 / 256)
    assert hold.trials == len(calls) == 2 + 8
    assert calls[:2] == [1000.0, 2000.0]


def test_search_doubles_before_it_bisects():
    passes, calls = counting(70_000.0)
    hold = records.search(passes, 1000.0, 30, 4)
    assert calls[:8] == [1000.0 * 2 ** step for step in range(8)]
    assert 64_000.0 <= hold.passed < 70_000.0 <= hold.failed <= 128_000.0


def test_search_reports_a_first_gap_that_fails():
    passes, calls = counting(500.0)
    hold = records.search(passes, 1000.0, 30, 8)
    assert (hold.passed, hold.failed, hold.trials) == (None, 1000.0, 1)


def test_search_without_a_failure_fails():
    passes, _ = counting(float("inf"))
    with pytest.raises(records.SearchError, match="no failure"):
        records.search(passes, 1000.0, 5, 8)


def test_shortest_in_both_orders():
    short, long = records.Hold(90.0, 100.0, 9), records.Hold(900.0, 1000.0, 9)
    assert records.shortest({"tt": long, "sf": short}) == "sf"
    assert records.shortest({"sf": short, "tt": long}) == "sf"
    with pytest.raises(ValueError):
        records.shortest({})


# BENCH

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp not found on PATH")
    folder = tmp_path_factory.mktemp("records")
    # the model's own defaults, at which every store leaks towards 0.75 V, so only the 1s are lost
    (folder / "model_parameters.svh").write_text("    .VDD(1.8)\n")
    image = folder / "records_bench"
    status = script.run(["iverilog", "-g2012", "-I", str(folder), "-s", "records_bench", "-o", str(image),
                         *script.SOURCES], folder / "iverilog.log")
    assert status == 0, (folder / "iverilog.log").read_text()
    return image


def test_bench_reads_the_checkerboard(image):
    found, cells = script.simulate(image, "checkerboard", image.parent / "checkerboard.log")
    assert found == {"reads": 64, "bit_errors": 0}
    assert cells == []


def test_bench_finds_every_stored_1_lost(image):
    found, cells = script.simulate(image, "hold", image.parent / "hold.log", "+gap_ns=1e9")
    assert found == {"reads": 128, "bit_errors": 256}
    assert {expected for *_, expected in cells} == {1}


def test_bench_fails_on_an_unknown_record(image):
    with pytest.raises(script.Failed):
        script.simulate(image, "no_such_record", image.parent / "unknown.log")
