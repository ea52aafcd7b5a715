import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NAMES = ("mismatches", "accesses", "x_after_reset")

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "scripts" / "logic_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# FIGURES

def test_figures_are_read():
    assert logic.read(CASES / "logic_good.txt", NAMES) == {"mismatches": 3, "accesses": 10240, "x_after_reset": 0}


def test_other_lines_are_ignored():
    text = "logic.accesses = 12\nlogic.other = 5\nsummary: logic.accesses = 99 in all\n"
    assert logic.figures(text, ("accesses",)) == {"accesses": 12}


@pytest.mark.parametrize("case", ["logic_missing.txt", "logic_garbled.txt", "logic_twice.txt", "no_such_file.txt"])
def test_bad_figures_fail(case):
    with pytest.raises(ValueError):
        logic.read(CASES / case, NAMES)


def test_empty_output_fails():
    with pytest.raises(ValueError, match="no figure"):
        logic.figures("", NAMES)


def test_problem_lines():
    assert logic.problems("logic_bench: 10 accesses\n$finish called at 5 (1fs)\n") == []
    assert logic.problems("FATAL: model/logic_bench.sv:220: out of time\n")
    assert logic.problems("model/logic_bench.sv:12: error: Unable to bind wire/reg/memory `x'\n")


# RESET BENCH

def reset_bench(tmp_path, sequencer, monkeypatch):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp not found on PATH")
    monkeypatch.setitem(bench.BENCHES, "reset_bench",
                        ([str(sequencer), str(ROOT / "model" / "reset_bench.sv")], ("x_after_reset",)))
    return bench.simulate("reset_bench", tmp_path)


def test_reset_bench_passes_the_sequencer(tmp_path, monkeypatch):
    figures, failure = reset_bench(tmp_path, ROOT / "rtl" / "sequencer.sv", monkeypatch)
    assert failure is None
    assert figures == {"x_after_reset": 0}


def test_reset_bench_fails_a_counter_that_keeps_x(tmp_path, monkeypatch):
    # The counter's idle branch holds its code, so X at power-up never clears.
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    held = text.replace("default: phase_ahead = IDLE;", "default: phase_ahead = phase;")
    assert held != text
    sequencer = tmp_path / "sequencer.sv"
    sequencer.write_text(held)
    figures, failure = reset_bench(tmp_path, sequencer, monkeypatch)
    assert failure is not None
    assert "power-up: 8 outputs unknown" in (tmp_path / "reset_bench.log").read_text()


def test_compile_failure_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(bench.BENCHES, "reset_bench", ([str(tmp_path / "none.sv")], ("x_after_reset",)))
    with pytest.raises(bench.Failed):
        bench.simulate("reset_bench", tmp_path)
