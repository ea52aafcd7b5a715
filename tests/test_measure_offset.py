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
BRACKET, STEPS = 0.128, 8
FIRST_HALF, FIRST_STEPS = 0.064, 7
NEAR_HALF, NEAR_STEPS = 0.016, 5


def bisection(threshold, center, half, steps):
    low, high = center - half, center + half
    trials = []
    for _ in range(steps):
        trial = (low + high) / 2
        resolves_high = trial > threshold
        trials.append((trial, resolves_high))
        if resolves_high:
            high = trial
        else:
            low = trial
    return trials, (low + high) / 2


def search(threshold, center, half, steps, number):
    """The deck's search: a window, and the full bracket after it where every trial resolved
    the same way; past the full bracket too, the deck fails and the trials stand as run.
    Each trial carries the number of its search."""
    trials, found = bisection(threshold, center, half, steps)
    trials = [(trial, resolves, number) for trial, resolves in trials]
    if len({resolves for _, resolves, _ in trials}) == 1:
        more, found = bisection(threshold, 0.0, BRACKET, STEPS)
        number += 1
        trials += [(trial, resolves, number) for trial, resolves in more]
    return trials, found, number


def waves(path, thresholds, level=0.0, decided=VDD, drop=(), order=(1, -1), flipped=None):
    """Access 0, then each case's search, the neighbours' data step positive in the first case
    and negative in the second (order). BLT rests at HALF + level + the trial from 1 ns after
    T0 and BLB at HALF + level; UP1 leaves rest 0.5 ns after sae at 3.75 ns. flipped names a
    trial access whose decision is turned over, as a run of equal decisions can do."""
    accesses = [(0.064, True, 1, 0)]
    found = 0.0
    searches = 0
    for number, threshold in enumerate(thresholds):
        window = (0.0, FIRST_HALF, FIRST_STEPS) if number == 0 else (found, NEAR_HALF, NEAR_STEPS)
        trials, found, searches = search(threshold, *window, searches + 1)
        accesses += [(trial, resolves, order[number], marker) for trial, resolves, marker in trials]
    if flipped is not None:
        trial, resolves, sign, marker = accesses[flipped]
        accesses[flipped] = (trial, not resolves, sign, marker)
    t = np.arange(0, T0 + (len(accesses) + 0.02) * PERIOD, STEP)
    blt = np.full_like(t, HALF)
    blb = np.full_like(t, HALF)
    up = np.full_like(t, HALF)
    dn = np.full_like(t, HALF)
    step = np.zeros_like(t)
    data = np.zeros_like(t)
    marks = np.zeros_like(t)
    split = np.zeros_like(t)
    for number, (trial, resolves_high, sign, marker) in enumerate(accesses):
        start = T0 + number * PERIOD
        window = (t >= start + 1 * NS) & (t < start + 14 * NS)
        blt[window] = HALF + level + trial
        blb[window] = HALF + level
        step[window] = 7 * trial
        data[window] = 1.2 * sign
        marks[t >= start + 1 * NS] = marker
        fire = start + 4.25 * NS
        rising = (t >= fire) & (t < start + 14 * NS)
        up[rising] = HALF + np.minimum((t[rising] - fire) / NS, 0.9)
        dn[rising] = HALF - np.minimum((t[rising] - fire) / NS, 0.9)
        latched = (t >= start + 8 * NS) & (t < start + 14 * NS)
        split[latched] = decided if resolves_high else -decided
    columns = {"time": t, "xcol.blt": blt, "xcol.blb": blb, "xcol.xamp.up1": up,
               "xcol.xamp.dn1": dn, "signal_step": step, "data_step": data, "search": marks, "split": split}
    for name in drop:
        del columns[name]
    wavefile.write(path, columns)
    return path


def run(path, capsys, cases="ones,zeros"):
    status = offset.main([str(path), "--vdd", str(VDD), "--cases", cases, "--gain", "7"])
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
    status = offset.main([str(path), "--vdd", str(VDD), "--gain", "1.5"])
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


def test_boundary_outside_first_window_takes_the_full_bracket(tmp_path, capsys):
    status, values = run(waves(tmp_path / "w.dat", [0.080, 0.0]), capsys)
    assert status == 0
    assert values["offset_ones_mv"] == pytest.approx(80.0, abs=0.5)
    assert values["offset_zeros_mv"] == pytest.approx(0.0, abs=0.5)


def test_second_case_far_from_the_first_takes_the_full_bracket(tmp_path, capsys):
    status, values = run(waves(tmp_path / "w.dat", [0.002, -0.0411]), capsys)
    assert status == 0
    assert values["offset_zeros_mv"] == pytest.approx(-41.1, abs=0.5)
    assert values["offset_mv"] == pytest.approx(-41.1, abs=0.5)


def test_boundary_outside_bracket_fails(tmp_path, capsys):
    status, _ = run(waves(tmp_path / "w.dat", [0.150, 0.0]), capsys)
    assert status == 1


def test_cases_out_of_order_fail(tmp_path, capsys):
    status, _ = run(waves(tmp_path / "w.dat", [0.01, 0.01], order=(-1, 1)), capsys)
    assert status == 1


def test_window_trials_that_disagree_with_the_full_bracket_are_not_read(tmp_path, capsys):
    # thresholds 10 mV apart send the second case's window to one side and on to the full
    # bracket; its first window trial turned over would contradict the full bracket's pair
    path = waves(tmp_path / "w.dat", [0.002, -0.0411], flipped=8)
    status, values = run(path, capsys)
    assert status == 0
    assert values["offset_zeros_mv"] == pytest.approx(-41.1, abs=0.5)


def test_a_turned_decision_within_the_last_search_fails(tmp_path, capsys):
    path = waves(tmp_path / "w.dat", [0.0123, 0.0123], flipped=4)
    status, _ = run(path, capsys)
    assert status == 1


def test_missing_search_number_fails(tmp_path, capsys):
    status, _ = run(waves(tmp_path / "w.dat", [0.01, 0.01], drop=["search"]), capsys)
    assert status == 1


def test_missing_data_step_fails(tmp_path, capsys):
    status, _ = run(waves(tmp_path / "w.dat", [0.01, 0.01], drop=["data_step"]), capsys)
    assert status == 1


def test_one_case_named_reads_only_the_first(tmp_path, capsys):
    path = waves(tmp_path / "w.dat", [0.0123])
    status, values = run(path, capsys, cases="ones")
    assert status == 0
    assert values["offset_mv"] == pytest.approx(12.3, abs=0.5)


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
