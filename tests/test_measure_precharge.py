import numpy as np
import pytest

from measure import precharge

import wavefile

VDD = 1.8
VPP = 3.3
NS = 1e-9
T0 = 2 * NS
STEP = 20e-12
ACCESSES = "W1,R,R,W0,R,R"
PAIRS = "blta:blba,bltb:blbb"


def waves(levels_a, levels_b, split=1.0, vblp=0.0, fire=True, dead=(), count=6):
    """Accesses 20 ns apart: word line 1 to 13 ns, rails from 6 to 14 ns with `split` of the full
    value (sign of the written data), then each pair at VDD/2 + its level until the next restore."""
    t = np.arange(0, T0 + count * 20 * NS + 0.5 * NS, STEP)
    values = [1, 1, 1, 0, 0, 0]
    columns = {"time": t, "vpp": np.full_like(t, VPP), "vblp": np.full_like(t, VDD / 2 + vblp),
               "wl": np.zeros_like(t), "up1": np.full_like(t, 0.9), "dn1": np.full_like(t, 0.9)}
    lines = {name: np.full_like(t, VDD / 2) for name in ("blta", "blba", "bltb", "blbb")}
    for k in range(count):
        start = T0 + k * 20 * NS
        local = t - start
        columns["wl"][(local >= 1 * NS) & (local < 13 * NS)] = VPP
        if fire:
            columns["up1"][(local >= 4.5 * NS) & (local < 14 * NS)] = VDD
        sign = 1 if values[k] else -1
        restore = (local >= 6 * NS) & (local < 14 * NS)
        after = (local >= 14 * NS) & (local < 26 * NS)
        for pair, levels in (("a", levels_a), ("b", levels_b)):
            swing = 0 if k in dead else split * VDD / 2
            lines[f"blt{pair}"][restore] = VDD / 2 + sign * swing
            lines[f"blb{pair}"][restore] = VDD / 2 - sign * swing
            lines[f"blt{pair}"][after] = VDD / 2 + levels[k]
            lines[f"blb{pair}"][after] = VDD / 2 + levels[k]
    columns.update(lines)
    return columns


def run(tmp_path, capsys, columns, accesses=ACCESSES):
    path = tmp_path / "waves.txt"
    if columns is not None:
        wavefile.write(path, columns)
    code = precharge.main([str(path), "--accesses", accesses, "--t0", str(T0), "--pairs", PAIRS,
                           "--fire", "up1,dn1", "--vblp", "vblp", "--wl", "wl", "--vdd", str(VDD)])
    return code, capsys.readouterr()


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.strip().splitlines())}


LEVELS = [0.0, 0.004, 0.012, 0.0, -0.006, -0.015]


def test_known_levels(tmp_path, capsys):
    code, out = run(tmp_path, capsys, waves(LEVELS, [0.0] * 6, vblp=0.003))
    assert code == 0, out.err
    found = figures(out.out)
    assert found["ones_mv"] == pytest.approx(12, abs=0.1)
    assert found["zeros_mv"] == pytest.approx(-15, abs=0.1)
    assert found["worst_mv"] == pytest.approx(15, abs=0.1)
    assert found["pair_mv"] == pytest.approx(0, abs=0.1)
    # BLB at each firing is the level the access before left; pair a after access 4 is the worst
    assert found["firing_mv"] == pytest.approx(-6 - 3, abs=0.1)
    assert found["vblp_mv"] == pytest.approx(3, abs=0.1)
    assert found["vblp_signed_mv"] == pytest.approx(3, abs=0.1)


@pytest.mark.parametrize("first, second", [(LEVELS, [0.0] * 6), ([0.0] * 6, LEVELS)])
def test_worst_pair_in_either_order(tmp_path, capsys, first, second):
    code, out = run(tmp_path, capsys, waves(first, second))
    assert code == 0, out.err
    assert figures(out.out)["worst_mv"] == pytest.approx(15, abs=0.1)


def test_dead_read_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, waves(LEVELS, LEVELS, dead=(4,)))
    assert code != 0
    assert out.out == ""
    assert "access 4" in out.err and "split" in out.err


def test_weak_split_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, waves(LEVELS, LEVELS, split=0.85))
    assert code != 0
    assert "split" in out.err


def test_swapped_data_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, waves(LEVELS, LEVELS), accesses="W0,R,R,W1,R,R")
    assert code != 0
    assert "access 1" in out.err


def test_no_firing_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, waves(LEVELS, LEVELS, fire=False))
    assert code != 0
    assert "no sense line moved" in out.err


def test_short_waves_fail(tmp_path, capsys):
    columns = waves(LEVELS, LEVELS)
    keep = columns["time"] < T0 + 110 * NS
    code, out = run(tmp_path, capsys, {name: values[keep] for name, values in columns.items()})
    assert code != 0
    assert "before the last access ends" in out.err


@pytest.mark.parametrize("accesses", ["R,W1,R", "W1,R,X", ""])
def test_bad_access_list_fails(tmp_path, capsys, accesses):
    code, out = run(tmp_path, capsys, waves(LEVELS, LEVELS), accesses=accesses)
    assert code != 0


@pytest.mark.parametrize("name", ["blbb", "vblp"])
def test_missing_column_fails(tmp_path, capsys, name):
    columns = waves(LEVELS, LEVELS)
    del columns[name]
    code, out = run(tmp_path, capsys, columns)
    assert code != 0
    assert name in out.err


def vblp_with(columns, moments):
    """VBLP at VDD/2 + 1 mV, with (time, error in V) held for 0.4 ns around each moment, and a
    40 mV spike between firing and cycle end, which no figure may read."""
    t = columns["time"]
    vblp = np.full_like(t, VDD / 2 + 0.001)
    for k in range(6):
        spike = T0 + k * 20 * NS + 9 * NS
        vblp[(t >= spike) & (t < spike + 1 * NS)] += 0.040
    for moment, error in moments:
        vblp[np.abs(t - moment) <= 0.2 * NS] = VDD / 2 + error
    columns["vblp"] = vblp
    return columns


FIRING_4 = T0 + 4 * 20 * NS + 4.5 * NS
END_2 = T0 + 3 * 20 * NS


@pytest.mark.parametrize("moments, expected", [
    ([(FIRING_4, -0.008), (END_2, 0.005)], -8.0),
    ([(FIRING_4, -0.005), (END_2, 0.008)], 8.0),
])
def test_vblp_worst_of_firings_and_cycle_ends(tmp_path, capsys, moments, expected):
    code, out = run(tmp_path, capsys, vblp_with(waves(LEVELS, LEVELS), moments))
    assert code == 0, out.err
    found = figures(out.out)
    assert found["vblp_signed_mv"] == pytest.approx(expected, abs=0.1)
    assert found["vblp_mv"] == pytest.approx(abs(expected), abs=0.1)


def test_vblp_without_errors_reads_its_offset(tmp_path, capsys):
    code, out = run(tmp_path, capsys, vblp_with(waves(LEVELS, LEVELS), []))
    assert code == 0, out.err
    assert figures(out.out)["vblp_mv"] == pytest.approx(1.0, abs=0.1)
