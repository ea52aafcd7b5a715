import numpy as np
import pytest

from measure import retention, split

import wavefile

NS = 1e-9
VPP = 3.3
HALF = 0.9
STEP = 5e-12
LINES = "xarray.up1:xarray.dn1"


def ramp(t, start, stop, low, high):
    return low + (high - low) * np.clip((t - start) / (stop - start), 0, 1)


def bench_waves(signal_one=0.40, signal_zero=0.30, level_one=1.70, level_zero=0.05, store=25e-15):
    t = np.arange(0, split.FIRST_S + 3 * split.ACCESS_S, STEP)
    start, stop = split.window(retention.READ_ACCESS)
    inside = (t >= start) & (t < stop)
    fire = start + 4 * NS
    wordline = np.where(inside, ramp(t, start + 0.5 * NS, start + 1.5 * NS, 0, VPP), 0)
    move = np.where(inside, ramp(t, fire, fire + NS, 0, 0.9), 0)
    data = {"time": t, "vpp": np.full_like(t, VPP)}

    # calibration ramp of 1 V in 10 ns, and its charging current
    data["ramp"] = ramp(t, 4 * NS, 14 * NS, 0, 1)
    data["i(vramp)"] = np.where((t > 4 * NS) & (t < 14 * NS), -store * 1 / (10 * NS), 0.0)

    data["xarray.wl0"] = wordline
    data["xarray.up1"], data["xarray.dn1"] = HALF + move, HALF - move
    for column, value, sign, level in ((0, signal_one, 1, level_one), (4, signal_zero, -1, level_zero)):
        develop = np.where(inside, ramp(t, start + 0.5 * NS, start + 2.5 * NS, 0, value)
                           + ramp(t, fire + 0.1 * NS, fire + 1.1 * NS, 0, 1.0), 0)
        data[f"xarray.xcol{column}.blt"] = HALF + sign * develop / 2
        data[f"xarray.xcol{column}.blb"] = HALF - sign * develop / 2
        data[f"xarray.xcol{column}.xcell0.store"] = np.full_like(t, level)
    return data


def with_grid(data, leak_one=2e-12, leak_zero=5e-12, level_one=1.70, level_zero=0.05, low=-0.1, high=1.6):
    """Held probe cells on a 25 mV grid around each level, with a leakage linear in the level."""
    levels = list(np.arange(low, low + 0.17, 0.025)) + list(np.arange(high, high + 0.27, 0.025))
    for k, level in enumerate(levels):
        current = leak_zero + (level - level_zero) * (-leak_one - leak_zero) / (level_one - level_zero)
        data[f"leak_cell{k}"] = np.full_like(data["time"], level)
        data[f"i(vleak_cell{k})"] = np.full_like(data["time"], current)
    return data


def run(tmp_path, capsys, data):
    wavefile.write(tmp_path / "retention.dat", data)
    code = retention.main([str(tmp_path / "retention.dat"), "--lines", LINES])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines())}
    return code, figures, captured.err


def expected_us(signal_one, signal_zero, level_one, level_zero, leak_one, leak_zero, store=25e-15):
    slope = (signal_one + signal_zero) / (level_one - level_zero)
    return 1e6 * min(store * (signal_one - 0.15) / slope / leak_one, store * (signal_zero - 0.15) / slope / leak_zero)


def test_known_retention(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, with_grid(bench_waves()))
    assert code == 0
    assert figures["store_ff"] == pytest.approx(25, rel=0.005)
    assert figures["leak1_pa"] == pytest.approx(2, rel=0.01)
    assert figures["leak0_pa"] == pytest.approx(5, rel=0.01)
    # stored 0: 25 fF * 0.15 V / (0.70 V / 1.65 V) / 5 pA
    assert figures["retention_us"] == pytest.approx(1768, rel=0.002)


@pytest.mark.parametrize("leaks", [(2e-12, 5e-12), (20e-12, 1e-12)])
def test_worse_level_sets_retention(tmp_path, capsys, leaks):
    code, figures, _ = run(tmp_path, capsys, with_grid(bench_waves(), *leaks))
    assert code == 0
    assert figures["retention_us"] == pytest.approx(expected_us(0.40, 0.30, 1.70, 0.05, *leaks), rel=0.01)


def test_capacitance_is_taken_over_the_ramp_only():
    t = np.arange(0, 40 * NS, STEP)
    ramp_wave = ramp(t, 4 * NS, 14 * NS, 0, 1)
    current = np.where((t > 4 * NS) & (t < 14 * NS), -25e-15 / (10 * NS), 0.0)
    assert retention.store_capacitance(t, ramp_wave, current) == pytest.approx(25e-15, rel=0.002)
    # a ramp of half the swing over twice the time gives the same capacitance
    ramp_wave = ramp(t, 4 * NS, 24 * NS, 0, 0.5)
    current = np.where((t > 4 * NS) & (t < 24 * NS), -25e-15 * 0.5 / (20 * NS), 0.0)
    assert retention.store_capacitance(t, ramp_wave, current) == pytest.approx(25e-15, rel=0.002)


def test_flat_ramp_fails():
    t = np.arange(0, 20 * NS, STEP)
    with pytest.raises(ValueError, match="does not move"):
        retention.store_capacitance(t, np.zeros_like(t), np.zeros_like(t))


def test_droop_for_each_level():
    one, zero = retention.tolerated_droop(0.40, 0.30, 1.70, 0.05)
    assert one == pytest.approx(0.25 * 1.65 / 0.70)
    assert zero == pytest.approx(0.15 * 1.65 / 0.70)
    with pytest.raises(ValueError, match="not above"):
        retention.tolerated_droop(0.40, 0.30, 0.05, 1.70)
    with pytest.raises(ValueError, match="does not grow"):
        retention.tolerated_droop(-0.40, 0.30, 1.70, 0.05)


@pytest.mark.parametrize("weak", [1, 0])
def test_signal_under_the_bound_tolerates_no_droop(weak):
    signals = {1: 0.40, 0: 0.30}
    signals[weak] = 0.12
    one, zero = retention.tolerated_droop(signals[1], signals[0], 1.70, 0.05)
    droops = {1: one, 0: zero}
    assert droops[weak] == 0.0
    assert droops[1 - weak] == pytest.approx((signals[1 - weak] - 0.15) * 1.65 / (signals[1] + signals[0]))


def test_level_outside_the_grid_fails(tmp_path, capsys):
    code, figures, err = run(tmp_path, capsys, with_grid(bench_waves(), low=0.1))
    assert code != 0 and figures == {}
    assert "outside the leakage grid" in err


def test_exponential_leakage_between_grid_levels():
    store = np.arange(-0.1, 0.06, 0.025)
    current = 1e-12 * np.exp(-store / 0.03)
    assert retention.leakage(0.0125, store, current) == pytest.approx(1e-12 * np.exp(-0.0125 / 0.03), rel=1e-6)
    # a current changing sign inside a step is taken linearly
    assert retention.leakage(0.5, np.array([0.49, 0.51]), np.array([1e-12, -3e-12])) == pytest.approx(1e-12)
    with pytest.raises(ValueError, match="gap"):
        retention.leakage(0.5, np.array([0.0, 1.0]), np.array([1e-12, 2e-12]))


def test_missing_store_probe_fails(tmp_path, capsys):
    data = with_grid(bench_waves())
    del data["xarray.xcol4.xcell0.store"]
    code, figures, err = run(tmp_path, capsys, data)
    assert code != 0 and figures == {}
    assert "xarray.xcol4.xcell0.store" in err


def test_missing_leakage_current_fails(tmp_path, capsys):
    data = with_grid(bench_waves())
    del data["i(vleak_cell3)"]
    code, figures, err = run(tmp_path, capsys, data)
    assert code != 0 and figures == {}
    assert "i(vleak_cell3)" in err


def test_no_leakage_cells_fails(tmp_path, capsys):
    code, figures, err = run(tmp_path, capsys, bench_waves())
    assert code != 0 and figures == {}
    assert "leakage cells" in err
