import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import firing

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
T = np.arange(0, 45 * NS, 5e-12)
MIDDLE = 0.9


def read_waves(fires, splits, first="up1", drift=0.0):
    """Two reads from 0 and 20 ns. Read k's pair opens linearly from its start by splits[k] per ns.
    From 3 ns the sense lines drift against their firing way by drift per ns, and from fires[k]
    the chosen line moves its firing way at 0.2 V/ns more."""
    blt, blb = np.full_like(T, MIDDLE), np.full_like(T, MIDDLE)
    up1, dn1 = np.full_like(T, MIDDLE), np.full_like(T, MIDDLE)
    for start, fire, split in zip((0.0, 20 * NS), fires, splits):
        window = (T >= start) & (T < start + 15 * NS)
        opening = np.clip((T - start) / NS, 0, None) * split / 2
        blt = np.where(window, MIDDLE + opening, blt)
        blb = np.where(window, MIDDLE - opening, blb)
        drifting = window & (T > start + 3 * NS)
        up1[drifting] = MIDDLE - drift * (T[drifting] - start - 3 * NS) / NS
        dn1[drifting] = MIDDLE + drift * (T[drifting] - start - 3 * NS) / NS
        moving = window & (T > fire)
        if first == "up1":
            up1[moving] += 0.2 * (T[moving] - fire) / NS
        else:
            dn1[moving] -= 0.2 * (T[moving] - fire) / NS
    return {"time": T, "blt": blt, "blb": blb, "up1": up1, "dn1": dn1}


def write_waves(path, data):
    names = list(data)
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{v:.10e}" for v in row) for row in np.column_stack([data[n] for n in names])[::4]]
    path.write_text("\n".join(lines) + "\n")


def measured(data, reads):
    return firing.signal(data, reads, 3 * NS, "blt", "blb", "up1", "dn1")


@pytest.mark.parametrize("first", ["up1", "dn1"])
def test_split_at_firing_is_known(first):
    # fires at 4 ns, 20 mV later at 4.1 ns, where a pair opening 50 mV/ns has split 205 mV
    data = read_waves([4 * NS, 24 * NS], [0.05, 0.05], first)
    for _, start, fire, split in measured(data, [(1, 0.0), (1, 20 * NS)]):
        assert fire == pytest.approx(start + 4.1 * NS, abs=2e-12)
        assert split == pytest.approx(0.205, abs=1e-4)


def test_drift_against_the_firing_way_is_not_firing():
    # The lines drift 50 mV/ns the other way from 3 ns, 50 mV by 4 ns. UP1 then turns at
    # 0.15 V/ns, so it is 20 mV above its lowest 0.133 ns later.
    data = read_waves([4 * NS, 24 * NS], [0.05, 0.05], drift=0.05)
    (_, _, fire, _), _ = measured(data, [(1, 0.0), (1, 20 * NS)])
    assert fire == pytest.approx(4.0 * NS + 0.02 / 0.15 * NS, abs=2e-12)


def test_stored_zero_wants_blb_high():
    data = read_waves([4 * NS, 24 * NS], [0.05, -0.05])
    assert [round(s, 4) for *_, s in measured(data, [(1, 0.0), (0, 20 * NS)])] == [0.205, 0.205]
    assert [round(s, 4) for *_, s in measured(data, [(0, 0.0), (1, 20 * NS)])] == [-0.205, -0.205]


@pytest.mark.parametrize("splits", [(0.05, 0.03), (0.03, 0.05)])
def test_prints_the_smaller_read_in_either_order(tmp_path, splits):
    path = tmp_path / "waves.txt"
    write_waves(path, read_waves([4 * NS, 24 * NS], splits))
    result = subprocess.run([sys.executable, "-m", "measure.firing", str(path), "--reads", "1@0n,1@20n"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "signal_mv"
    assert float(value) == pytest.approx(123.0, abs=0.5)


def test_later_firing_gives_more_signal():
    data = read_waves([6 * NS, 24 * NS], [0.05, 0.05])
    (_, _, fire, split), _ = measured(data, [(1, 0.0), (1, 20 * NS)])
    assert fire == pytest.approx(6.1 * NS, abs=2e-12)
    assert split == pytest.approx(0.305, abs=1e-4)


@pytest.mark.parametrize("change, message", [
    ("no_fire", "never move by 20 mV"),
    ("no_column", "no column dn1"),
    ("bad_reads", "bad read"),
    ("late_read", "no samples between"),
    ("garbled", "non-numeric cell"),
])
def test_fails_loudly(tmp_path, capsys, change, message):
    data = read_waves([4 * NS, 24 * NS], [0.05, 0.05])
    reads = "1@0n,1@20n"
    if change == "no_fire":
        data["up1"] = np.full_like(T, MIDDLE)
    elif change == "no_column":
        del data["dn1"]
    elif change == "bad_reads":
        reads = "1:0n,2@20n"
    elif change == "late_read":
        reads = "1@0n,1@60n"
    path = tmp_path / "waves.txt"
    write_waves(path, data)
    if change == "garbled":
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    code = firing.main([str(path), "--reads", reads])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert message in captured.err


def held_off_waves(value=1, level=0.2, tau=0.5 * NS, vpp=3.3):
    """A read from 20 ns with the amplifier held off: the wordline ramps 0 to VPP over 1 ns from
    21 ns and falls over 1 ns from 32 ns; the pair opens the stored value's way towards level
    with time constant tau from the moment the wordline is at 10% of VPP (21.1 ns)."""
    data = read_waves([4 * NS, 24 * NS], [0.05, 0.05])
    t = data["time"]
    wl = np.clip((t - 21 * NS) / NS, 0, 1) * vpp - np.clip((t - 32 * NS) / NS, 0, 1) * vpp
    on = 21.1 * NS
    opening = np.where(t > on, level * (1 - np.exp(-(t - on) / tau)), 0.0) * (1 if value == 1 else -1)
    held = (t >= 20 * NS)
    data["blt"] = np.where(held, MIDDLE + opening / 2, data["blt"])
    data["blb"] = np.where(held, MIDDLE - opening / 2, data["blb"])
    data["wl"] = wl
    data["rail"] = np.full_like(t, vpp)
    return data


@pytest.mark.parametrize("value", [0, 1])
def test_held_off_time_is_known(value):
    # 90% of a settled exponential is tau * ln 10 after the wordline's 10% point
    for tau in (0.5 * NS, 0.25 * NS):
        data = held_off_waves(value, tau=tau)
        time = firing.held_off_time(data, value, 20 * NS, "blt", "blb", "wl", "rail")
        assert time == pytest.approx(tau * np.log(10), rel=0.01)


def test_held_off_split_against_the_data_fails():
    data = held_off_waves(1)
    with pytest.raises(ValueError):
        firing.held_off_time(data, 0, 20 * NS, "blt", "blb", "wl", "rail")


def test_held_off_time_is_printed_and_needs_the_wordline(tmp_path):
    path = tmp_path / "waves.txt"
    data = held_off_waves(1, tau=0.4 * NS)
    write_waves(path, data)
    command = [sys.executable, "-m", "measure.firing", str(path), "--reads", "1@0n", "--held-off", "1@20n"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(values["wl_to_split_ns"]) == pytest.approx(0.4 * np.log(10), rel=0.02)
    del data["wl"]
    write_waves(path, data)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
