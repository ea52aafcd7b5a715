import numpy as np
import pytest

from measure import offset

import wavefile

VDD = 1.8
HALF = VDD / 2
NS = 1e-9
STEP = 20e-12
T0 = 1 * NS
PERIOD = 20 * NS
TRIALS = 8


def bisection(threshold, low=-0.064, high=0.064):
    trials = []
    for _ in range(TRIALS):
        trial = (low + high) / 2
        resolves_high = trial > threshold
        trials.append((trial, resolves_high))
        if resolves_high:
            high = trial
        else:
            low = trial
    return trials


def waves(path, thresholds, level=0.0, decided=VDD, drop=()):
    """Access 0, then each case's bisection. BLT rests at HALF + level + the trial from 1 ns
    after T0 and BLB at HALF + level; UP1 leaves rest 0.5 ns after sae at 3.75 ns."""
    accesses = [(0.064, True)] + [trial for threshold in thresholds for trial in bisection(threshold)]
    t = np.arange(0, T0 + (len(accesses) + 1) * PERIOD, STEP)
    blt = np.full_like(t, HALF)
    blb = np.full_like(t, HALF)
    up = np.full_like(t, HALF)
    dn = np.full_like(t, HALF)
    step = np.zeros_like(t)
    split = np.zeros_like(t)
    for number, (trial, resolves_high) in enumerate(accesses):
        start = T0 + number * PERIOD
        window = (t >= start + 1 * NS) & (t < start + 14 * NS)
        blt[window] = HALF + level + trial
        blb[window] = HALF + level
        step[window] = 7 * trial
        fire = start + 4.25 * NS
        rising = (t >= fire) & (t < start + 14 * NS)
        up[rising] = HALF + np.minimum((t[rising] - fire) / NS, 0.9)
        dn[rising] = HALF - np.minimum((t[rising] - fire) / NS, 0.9)
        latched = (t >= start + 8 * NS) & (t < start + 14 * NS)
        split[latched] = decided if resolves_high else -decided
    columns = {"time": t, "xcol.blt": blt, "xcol.blb": blb, "xcol.xamp.up1": up,
               "xcol.xamp.dn1": dn, "signal_step": step, "split": split}
    for name in drop:
        del columns[name]
    wavefile.write(path, columns)
    return path


def run(path, capsys, cases="ones,zeros"):
    status = offset.main([str(path), "--trials", str(TRIALS), "--vdd", str(VDD), "--cases", cases, "--gain", "7"])
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    return status, {name: float(value) for name, value in values.items()}


def test_known_offset(tmp_path, capsys):
    status, values = run(waves(tmp_path / "w.dat", [0.0123, 0.0123]), capsys)
    assert status == 0
    assert values["offset_mv"] == pytest.approx(12.3, abs=0.5)
    assert values["split_ones_mv"] == pytest.approx(12.3, abs=0.5)
    assert 0 < values["bracket_ones_mv"] <= 1.0


def test_coarse_bisection_fails(tmp_path, capsys):
    path = waves(tmp_path / "w.dat", [0.0123, 0.0123])
    status = offset.main([str(path), "--trials", str(TRIALS), "--vdd", str(VDD), "--gain", "1.5"])
    assert status == 1


def test_negative_offset_keeps_its_sign(tmp_path, capsys):
    status, values = run(waves(tmp_path / "w.dat", [-0.0301, -0.0301]), capsys)
    assert status == 0
    assert values["offset_mv"] == pytest.approx(-30.1, abs=0.5)


@pytest.mark.parametrize("ones, zeros, worst", [(0.010, -0.020, -20.0), (-0.020, 0.010, -20.0),
                                                (0.025, 0.005, 25.0), (0.005, 0.025, 25.0)])
def test_worse_case_in_either_order(tmp_path, capsys, ones, zeros, worst):
    status, values = run(waves(tmp_path / "w.dat", [ones, zeros]), capsys)
    assert status == 0
    assert values["offset_mv"] == pytest.approx(worst, abs=0.5)


def test_level_against_half_counts_when_larger(tmp_path, capsys):
    status, values = run(waves(tmp_path / "w.dat", [0.004, 0.004], level=-0.035), capsys)
    assert status == 0
    assert values["level_ones_mv"] == pytest.approx(-35 + 4, abs=0.6)
    assert values["offset_mv"] == pytest.approx(-31, abs=0.6)


def test_boundary_outside_bracket_fails(tmp_path, capsys):
    status, _ = run(waves(tmp_path / "w.dat", [0.080, 0.0]), capsys)
    assert status == 1


def test_weak_decision_fails(tmp_path, capsys):
    status, _ = run(waves(tmp_path / "w.dat", [0.01, 0.01], decided=0.2), capsys)
    assert status == 1


def test_missing_column_fails(tmp_path, capsys):
    status, _ = run(waves(tmp_path / "w.dat", [0.01, 0.01], drop=["xcol.xamp.dn1"]), capsys)
    assert status == 1


def test_missing_file_fails(tmp_path, capsys):
    status, _ = run(tmp_path / "absent.dat", capsys)
    assert status == 1


def test_firing_time_is_the_first_line_to_move():
    t = np.arange(0, 10 * NS, STEP)
    up = np.where(t > 5 * NS, HALF + (t - 5 * NS) / NS, HALF)
    dn = np.where(t > 4 * NS, HALF - (t - 4 * NS) / NS, HALF)
    assert offset.firing_time(t, up, dn, 1 * NS, 9 * NS) == pytest.approx(4.005 * NS, abs=2e-12)
    flat = np.full_like(t, HALF)
    assert offset.firing_time(t, up, flat, 1 * NS, 9 * NS) == pytest.approx(5.005 * NS, abs=2e-12)
    with pytest.raises(ValueError):
        offset.firing_time(t, flat, flat, 1 * NS, 9 * NS)
