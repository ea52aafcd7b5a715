import shutil
import subprocess
from pathlib import Path

import pytest

from measure import schedule

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "schedule_tb.sv"
RTL = ROOT / "rtl" / "sequencer.sv"

# (access, output, direction) and the schedule parameter that gives its time from T0
EDGES = {
    ("write", "wl_sel", "rise"): "twl_rise", ("write", "wl_sel", "fall"): "twl_fall",
    ("write", "eq", "fall"): "teq_fall", ("write", "eq", "rise"): "teq_rise",
    ("write", "sae", "rise"): "tsae_rise", ("write", "sae", "fall"): "tsae_fall",
    ("write", "csel", "rise"): "twrite_rise", ("write", "csel", "fall"): "twrite_fall",
    ("write", "wen", "rise"): "twrite_rise", ("write", "wen", "fall"): "twrite_fall",
    ("write", "ready", "rise"): "tready",
    ("read", "wl_sel", "rise"): "twl_rise", ("read", "wl_sel", "fall"): "twl_fall",
    ("read", "eq", "fall"): "teq_fall", ("read", "eq", "rise"): "teq_rise",
    ("read", "sae", "rise"): "tsae_rise", ("read", "sae", "fall"): "tsae_fall",
    ("read", "csel", "rise"): "tread_rise", ("read", "csel", "fall"): "tread_fall",
    ("read", "dvalid", "rise"): "tdout", ("read", "ready", "rise"): "tready",
}


def rtl_edges(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH")
    image = tmp_path / "schedule_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "schedule_tb", "-o", str(image), str(BENCH), str(RTL)],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and "DONE" in result.stdout, result.stdout + result.stderr

    edges, starts = {}, []
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 4:
            edges.setdefault(tuple(words[:3]), []).append(float(words[3]) * 1e-9)
        elif len(words) == 3 and words[0] == "start":
            starts.append(float(words[2]) * 1e-9)
    return edges, starts


def test_schedule_include_matches_the_sequencer(tmp_path):
    times = schedule.read()
    edges, starts = rtl_edges(tmp_path)
    for key, name in EDGES.items():
        assert key in edges, f"the sequencer never makes {' '.join(key)}"
        assert any(abs(moment - times[name]) < 1e-12 for moment in edges[key]), \
            f"{' '.join(key)} at {[round(m * 1e9, 3) for m in edges[key]]} ns, {name} is {times[name] * 1e9:g} ns"
    assert len(starts) == 2 and abs(starts[1] - starts[0] - times["taccess"]) < 1e-12, starts
