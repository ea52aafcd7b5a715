import math

import numpy as np
import pytest

from measure import split

import wavefile

NS = 1e-9
VPP = 3.3
HALF = 0.9
STEP = 5e-12
SHARED = "xarray.up1:xarray.dn1"
OWN = "xarray.xcol{c}.xamp.up1:xarray.xcol{c}.xamp.dn1"


def ramp(t, start, stop, low, high):
    return low + (high - low) * np.clip((t - start) / (stop - start), 0, 1)


def bench_waves(signals=None, tau=0.4 * NS, held_off=0.3, fire_at=4 * NS, own_lines=False, late=()):
    """The split bench's waves. Each read's split reaches its signal by 2.5 ns into the access and
    stays there until 100 ps after the lines start to fire at fire_at (columns in `late` fire 0.5 ns
    later); the lines move 20 mV in 22 ps. sae rises 0.25 ns before fire_at in every access but
    the held-off one."""
    signals = signals or {}
    t = np.arange(0, split.FIRST_S + 5 * split.ACCESS_S, STEP)
    data = {"time": t, "vpp": np.full_like(t, VPP)}
    rows = {row: np.zeros_like(t) for row in split.WORDS}
    sae = np.zeros_like(t)
    splits = {column: np.zeros_like(t) for column in split.COLUMNS}
    lines = {}
    for column in split.COLUMNS:
        lines[column] = (np.full_like(t, HALF), np.full_like(t, HALF))

    accesses = [(0, 3), (1, 5)] + list(split.READS.values()) + [split.HELD_OFF]
    for access, row in accesses:
        start, stop = split.window(access)
        inside = (t >= start) & (t < stop)
        rows[row] += np.where(inside, ramp(t, start + 0.5 * NS, start + 1.5 * NS, 0, VPP)
                              - ramp(t, start + 12.5 * NS, start + 13.5 * NS, 0, VPP), 0)
        case = next((name for name, read in split.READS.items() if read[0] == access), None)
        for column in split.COLUMNS:
            sign = 1 if split.stored(row, column) else -1
            if (access, row) == split.HELD_OFF:
                on = start + 0.6 * NS
                settle = held_off * (1 - np.exp(-np.clip(t - on, 0, None) / tau))
                splits[column] += np.where(inside, sign * settle, 0)
                continue
            fire = start + fire_at + (0.5 * NS if column in late else 0)
            if column == min(split.COLUMNS):
                edge = start + fire_at - 0.25 * NS
                sae += np.where(inside, ramp(t, edge - 0.05 * NS, edge + 0.05 * NS, 0, 1.8), 0)
            value = signals.get((case, column), 0.2)
            develop = (ramp(t, start + 0.5 * NS, start + 2.5 * NS, 0, value)
                       + ramp(t, fire + 0.1 * NS, fire + 1.1 * NS, 0, 1.0))
            splits[column] += np.where(inside, sign * develop, 0)
            up, down = lines[column]
            lines[column] = (up + np.where(inside, ramp(t, fire, fire + NS, 0, 0.9), 0),
                             down - np.where(inside, ramp(t, fire, fire + NS, 0, 0.9), 0))

    data["sae"] = sae
    for row, wave in rows.items():
        data[f"xarray.wl{row}"] = wave
    for column in split.COLUMNS:
        data[f"xarray.xcol{column}.blt"] = HALF + splits[column] / 2
        data[f"xarray.xcol{column}.blb"] = HALF - splits[column] / 2
        if own_lines:
            data[f"xarray.xcol{column}.xamp.up1"], data[f"xarray.xcol{column}.xamp.dn1"] = lines[column]
    if not own_lines:
        data["xarray.up1"], data["xarray.dn1"] = lines[min(split.COLUMNS)]
    return data


def run(tmp_path, capsys, data, lines=SHARED):
    path = tmp_path / "split.dat"
    wavefile.write(path, data)
    code = split.main([str(path), "--lines", lines])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, captured.err


def test_known_signal_and_split_time(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, bench_waves({("after_restore", 4): 0.180}))
    assert code == 0
    assert figures["signal_mv"] == pytest.approx(180, abs=0.5)
    assert figures["wl_to_split_ns"] == pytest.approx(0.4 * math.log(10), abs=0.01)


def test_signal_is_read_where_the_lines_first_move():
    data = bench_waves()
    t = data["time"]
    start, stop = split.window(2)
    up, down = data["xarray.up1"], data["xarray.dn1"]
    expected = start + 4 * NS + 0.02 / 0.9 * NS
    assert split.firing_time(t, up, down, start + 0.6 * NS, stop) == pytest.approx(expected, abs=STEP)

    # either line alone fires
    flat = np.full_like(t, HALF)
    assert split.firing_time(t, up, flat, start + 0.6 * NS, stop) == pytest.approx(expected, abs=STEP)
    assert split.firing_time(t, flat, down, start + 0.6 * NS, stop) == pytest.approx(expected, abs=STEP)

    # a line resting off mid-rail fires on its own move
    assert split.firing_time(t, up + 0.3, down, start + 0.6 * NS, stop) == pytest.approx(expected, abs=STEP)


def test_drift_against_the_firing_direction_is_not_firing():
    data = bench_waves()
    t = data["time"]
    start, stop = split.window(2)
    # UP1 sags 180 mV and DN1 rises 100 mV between the wordline and the firing
    sag = ramp(t, start + 0.6 * NS, start + 3.5 * NS, 0, 0.18)
    up = data["xarray.up1"] - sag
    down = data["xarray.dn1"] + ramp(t, start + 0.6 * NS, start + 3.5 * NS, 0, 0.1)
    expected = start + 4 * NS + 0.02 / 0.9 * NS
    assert split.firing_time(t, up, down, start + 0.6 * NS, stop) == pytest.approx(expected, abs=STEP)


def test_swapped_lines_do_not_fire():
    data = bench_waves()
    t = data["time"]
    start, stop = split.window(2)
    with pytest.raises(ValueError, match="never move"):
        split.firing_time(t, data["xarray.dn1"], data["xarray.up1"], start + 0.6 * NS, stop)


@pytest.mark.parametrize("worst", [("after_write", 0), ("after_write", 4), ("after_restore", 8), ("after_restore", 12)])
def test_smallest_signal_of_either_value_and_either_read(tmp_path, capsys, worst):
    signals = {(case, column): 0.25 for case in split.READS for column in split.COLUMNS}
    signals[worst] = 0.155
    code, figures, _ = run(tmp_path, capsys, bench_waves(signals))
    assert code == 0
    assert figures["signal_mv"] == pytest.approx(155, abs=0.5)


def test_split_against_the_stored_bit_is_negative(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, bench_waves({("after_write", 4): -0.1}))
    assert code == 0
    assert figures["signal_mv"] == pytest.approx(-100, abs=0.5)


def test_own_lines_fire_each_column(tmp_path, capsys):
    data = bench_waves({("after_write", 8): 0.16}, own_lines=True, late=(8,))
    code, figures, _ = run(tmp_path, capsys, data, OWN)
    assert code == 0
    # column 8 fires 0.5 ns late on its own lines, after its split has stopped at its signal
    assert figures["signal_mv"] == pytest.approx(160, abs=0.5)


@pytest.mark.parametrize("tau, expected", [(0.2 * NS, 0.2), (0.8 * NS, 0.8)])
def test_split_time_scales(tmp_path, capsys, tau, expected):
    code, figures, _ = run(tmp_path, capsys, bench_waves(tau=tau))
    assert code == 0
    assert figures["wl_to_split_ns"] == pytest.approx(expected * math.log(10), abs=0.01)


def test_slower_column_sets_split_time():
    data = bench_waves()
    t = data["time"]
    start, stop = split.window(split.HELD_OFF[0])
    wordline = data["xarray.wl5"]
    fast = 0.3 * (1 - np.exp(-np.clip(t - start - 0.6 * NS, 0, None) / (0.2 * NS)))
    slow = 0.3 * (1 - np.exp(-np.clip(t - start - 0.6 * NS, 0, None) / (0.5 * NS)))
    times = [split.split_time(t, wave, wordline, VPP, start, stop) for wave in (fast, slow)]
    assert times[1] / times[0] == pytest.approx(2.5, rel=0.02)


def test_split_against_the_data_fails():
    data = bench_waves()
    t = data["time"]
    start, stop = split.window(split.HELD_OFF[0])
    with pytest.raises(ValueError, match="against the stored data"):
        split.split_time(t, -np.abs(data["xarray.xcol4.blt"] - HALF), data["xarray.wl5"], VPP, start, stop)


def test_lines_that_never_move_fail(tmp_path, capsys):
    data = bench_waves()
    data["xarray.up1"] = np.full_like(data["time"], HALF)
    data["xarray.dn1"] = np.full_like(data["time"], HALF)
    code, figures, err = run(tmp_path, capsys, data)
    assert code != 0 and figures == {}
    assert "never move" in err


def test_missing_probe_fails(tmp_path, capsys):
    data = bench_waves()
    del data["xarray.xcol12.blb"]
    code, figures, err = run(tmp_path, capsys, data)
    assert code != 0 and figures == {}
    assert "xarray.xcol12.blb" in err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "split.dat"
    path.write_text("time v(vpp)\n0 3.3\n1e-9 oops\n")
    assert split.main([str(path), "--lines", SHARED]) != 0
    assert capsys.readouterr().out == ""


def test_bad_lines_argument_fails(tmp_path, capsys):
    code, figures, err = run(tmp_path, capsys, bench_waves(), "xarray.up1")
    assert code != 0 and figures == {}
    assert "UP1:DN1" in err


def test_wordline_kick_is_before_rest(tmp_path, capsys):
    data = bench_waves({("after_write", 0): 0.17})
    t = data["time"]
    # DN1 dips 30 mV while the wordlines rise, in every access
    for access in range(5):
        start, _ = split.window(access)
        data["xarray.dn1"] = data["xarray.dn1"] - ramp(t, start + 0.6 * NS, start + 0.8 * NS, 0, 0.03) \
            + ramp(t, start + 0.8 * NS, start + 1.0 * NS, 0, 0.03)
    code, figures, _ = run(tmp_path, capsys, data)
    assert code == 0
    assert figures["signal_mv"] == pytest.approx(170, abs=0.5)


def test_lines_following_the_bitline_before_sae_are_not_firing(tmp_path, capsys):
    signals = {(case, column): 0.25 for case in split.READS for column in split.COLUMNS}
    signals["after_restore", 0] = 0.22
    data = bench_waves(signals)
    t = data["time"]
    start, _ = split.window(split.READS["after_restore"][0])
    # UP1 is pulled up 75 mV by BLT's charge sharing, long before sae
    data["xarray.up1"] = data["xarray.up1"] + np.where(t >= start, ramp(t, start + 1.0 * NS, start + 2.5 * NS, 0, 0.075), 0)
    code, figures, _ = run(tmp_path, capsys, data)
    assert code == 0
    assert figures["signal_mv"] == pytest.approx(220, abs=0.5)


def test_sae_that_never_rises_fails(tmp_path, capsys):
    data = bench_waves()
    data["sae"] = np.zeros_like(data["time"])
    code, figures, err = run(tmp_path, capsys, data)
    assert code != 0 and figures == {}
    assert "sae" in err


def test_missing_sae_fails(tmp_path, capsys):
    data = bench_waves()
    del data["sae"]
    code, figures, err = run(tmp_path, capsys, data)
    assert code != 0 and figures == {}
    assert "sae" in err


def test_held_off_read_against_its_data_keeps_the_signal(tmp_path, capsys):
    data = bench_waves(signals={("after_restore", 4): -0.05})
    start, stop = split.window(split.HELD_OFF[0])
    inside = (data["time"] >= start) & (data["time"] < stop)
    data["xarray.xcol4.blt"] = np.where(inside, 2 * HALF - data["xarray.xcol4.blt"], data["xarray.xcol4.blt"])
    data["xarray.xcol4.blb"] = np.where(inside, 2 * HALF - data["xarray.xcol4.blb"], data["xarray.xcol4.blb"])
    code, figures, err = run(tmp_path, capsys, data)
    assert code == 0, err
    assert figures["signal_mv"] == pytest.approx(-50, abs=2)
    assert "wl_to_split_ns" not in figures
    assert "no wl_to_split_ns, held off, column 4" in err and "against the stored data" in err
