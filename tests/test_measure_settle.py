import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import settle

import wavefile

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
MIDDLE = VDD / 2
NS = 1e-9
STEP = 1e-12
START = 2 * NS
T = np.arange(0, 30 * NS, STEP)


def wordline(fall_start=8 * NS):
    """Rises at 3 ns, then ramps 2.5 V to 0 in 1 ns, so it crosses 0.3 V at fall_start + 0.88 ns."""
    return np.interp(T, [0, 3 * NS, 3.5 * NS, fall_start, fall_start + 1 * NS], [0, 0, 2.5, 2.5, 0])


def split_pair(equalise, tau):
    """Restored to the rails, then equalised from `equalise`; |BLT-BLB| reaches 10 mV at equalise + tau*ln(180)."""
    swing = np.where(T < 4 * NS, 0.0, MIDDLE)
    decay = np.where(T < equalise, 1.0, np.exp(-(T - equalise) / tau))
    return MIDDLE + swing * decay, MIDDLE - swing * decay


def common_mode_pair(equalise, tau):
    """Equal lines 100 mV above VDD/2; within 20 mV at equalise + tau*ln(5)."""
    level = MIDDLE + 0.1 * np.where(T < equalise, 1.0, np.exp(-(T - equalise) / tau))
    return level, level.copy()


def columns(pairs):
    data = {"time": T, "wl3": wordline()}
    for index, (blt, blb) in pairs.items():
        data[f"blt{index}"], data[f"blb{index}"] = blt, blb
    return data


def test_known_pair_settle_times():
    blt, blb = split_pair(10 * NS, 0.2 * NS)
    assert settle.pair_settle(T, blt, blb, VDD, START) == pytest.approx(10 * NS + 0.2 * NS * math.log(180), abs=10e-12)
    blt, blb = common_mode_pair(12 * NS, 0.5 * NS)
    assert settle.pair_settle(T, blt, blb, VDD, START) == pytest.approx(12 * NS + 0.5 * NS * math.log(5), abs=10e-12)


@pytest.mark.parametrize("before, after", [
    ((MIDDLE + 0.009, MIDDLE - 0.009), (MIDDLE + 0.004, MIDDLE - 0.004)),
    ((MIDDLE - 0.009, MIDDLE + 0.009), (MIDDLE - 0.004, MIDDLE + 0.004)),
    ((MIDDLE + 0.030, MIDDLE + 0.030), (MIDDLE + 0.015, MIDDLE + 0.015)),
    ((MIDDLE - 0.030, MIDDLE - 0.030), (MIDDLE - 0.015, MIDDLE - 0.015)),
    ((MIDDLE + 0.025, MIDDLE + 0.019), (MIDDLE + 0.019, MIDDLE + 0.019)),
    ((MIDDLE + 0.019, MIDDLE - 0.025), (MIDDLE + 0.019, MIDDLE + 0.010)),
])
def test_each_condition_and_sign(before, after):
    blt = np.where(T < 5 * NS, before[0], after[0])
    blb = np.where(T < 5 * NS, before[1], after[1])
    assert settle.pair_settle(T, blt, blb, VDD, START) == pytest.approx(5 * NS, abs=STEP / 2)


def test_excursion_after_first_settling_restarts_the_count():
    blt, blb = split_pair(6 * NS, 0.2 * NS)
    blt[T >= 15 * NS] += 0.03 * (T[T >= 15 * NS] < 15.5 * NS)
    assert settle.pair_settle(T, blt, blb, VDD, START) == pytest.approx(15.5 * NS, abs=STEP / 2)


def test_wordline_last_fall():
    assert settle.wordline_fall(T, wordline(), START) == pytest.approx(8.88 * NS, abs=STEP)
    twice = np.where((T > 5 * NS) & (T < 5.5 * NS), 0.0, wordline())
    assert settle.wordline_fall(T, twice, START) == pytest.approx(8.88 * NS, abs=STEP)


@pytest.mark.parametrize("slow, fast", [(0, 5), (5, 0)])
@pytest.mark.parametrize("order", ["blt0:blb0,blt5:blb5", "blt5:blb5,blt0:blb0"])
def test_worst_pair_in_either_order(slow, fast, order):
    data = columns({slow: split_pair(12 * NS, 0.3 * NS), fast: split_pair(10 * NS, 0.2 * NS)})
    trc, worst = settle.cycle_time(data, START, settle.parse_pairs(order), "wl3", VDD)
    assert trc == pytest.approx(12 * NS + 0.3 * NS * math.log(180) - START, abs=10e-12)
    assert worst == f"blt{slow}:blb{slow}"


def test_word_line_can_set_the_cycle():
    data = columns({0: split_pair(5 * NS, 0.1 * NS)})
    data["wl3"] = wordline(fall_start=14 * NS)
    trc, worst = settle.cycle_time(data, START, [("blt0", "blb0")], "wl3", VDD)
    assert trc == pytest.approx(14.88 * NS - START, abs=10e-12)
    assert worst == "wl3"


def test_cli_prints_named_figure(tmp_path):
    path = tmp_path / "waves.txt"
    data = columns({0: split_pair(12 * NS, 0.3 * NS), 5: split_pair(10 * NS, 0.2 * NS)})
    keep = slice(0, None, 10)
    wavefile.write(path, {name: values[keep] for name, values in data.items()})
    result = subprocess.run([sys.executable, "-m", "measure.settle", str(path), "--start", "2e-9",
                             "--pairs", "blt0:blb0,blt5:blb5", "--wl", "v(wl3)", "--vdd", "1.8",
                             "--name", "cycle.trc_ns"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "cycle.trc_ns"
    assert float(value) == pytest.approx(10 + 0.3 * math.log(180), abs=0.015)


def run_main(tmp_path, capsys, data, *options):
    path = tmp_path / "waves.txt"
    wavefile.write(path, {name: values[::20] for name, values in data.items()})
    code = settle.main([str(path)] + list(options))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


OPTIONS = ["--start", "2e-9", "--pairs", "blt0:blb0", "--wl", "wl3", "--vdd", "1.8"]


@pytest.mark.parametrize("change, message", [
    ("unsettled", "not equalised at the last sample"),
    ("wl_low", "never falls below 0.3 V"),
    ("wl_high_at_end", "above 0.3 V at the end"),
    ("late_start", "outside the waves"),
    ("no_column", "no column blb0"),
    ("bad_pairs", "bad pair"),
    ("no_vdd", "no supply voltage"),
])
def test_fails_with_message(tmp_path, capsys, monkeypatch, change, message):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    data = columns({0: split_pair(10 * NS, 0.2 * NS)})
    options = list(OPTIONS)
    if change == "unsettled":
        data["blt0"] = data["blt0"] + 0.011
    elif change == "wl_low":
        data["wl3"] = np.zeros_like(T)
    elif change == "wl_high_at_end":
        data["wl3"] = np.where(T > 20 * NS, 1.8, data["wl3"])
    elif change == "late_start":
        options[1] = "40e-9"
    elif change == "no_column":
        del data["blb0"]
    elif change == "bad_pairs":
        options[3] = "blt0-blb0"
    elif change == "no_vdd":
        options = options[:-2]
    code, out, err = run_main(tmp_path, capsys, data, *options)
    assert code != 0
    assert out == ""
    assert message in err
