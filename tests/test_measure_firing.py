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


def read_waves(fires, splits, first="up1"):
    """Two reads from 0 and 20 ns. Read k's pair opens linearly from its start by splits[k] per ns,
    and its chosen sense line leaves MIDDLE at 0.2 V/ns from fires[k]."""
    blt, blb = np.full_like(T, MIDDLE), np.full_like(T, MIDDLE)
    up1, dn1 = np.full_like(T, MIDDLE), np.full_like(T, MIDDLE)
    for start, fire, split in zip((0.0, 20 * NS), fires, splits):
        window = (T >= start) & (T < start + 15 * NS)
        opening = np.clip((T - start) / NS, 0, None) * split / 2
        blt = np.where(window, MIDDLE + opening, blt)
        blb = np.where(window, MIDDLE - opening, blb)
        moving = window & (T > fire)
        line = up1 if first == "up1" else dn1
        line[moving] = MIDDLE - 0.2 * (T[moving] - fire) / NS
    return {"time": T, "blt": blt, "blb": blb, "up1": up1, "dn1": dn1}


def write_waves(path, data):
    names = list(data)
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{v:.10e}" for v in row) for row in np.column_stack([data[n] for n in names])[::4]]
    path.write_text("\n".join(lines) + "\n")


SENSE = ["up1", "dn1"]


@pytest.mark.parametrize("first", ["up1", "dn1"])
def test_split_at_firing_is_known(first):
    # fires at 4 ns, 20 mV later at 4.1 ns, where a pair opening 50 mV/ns has split 205 mV
    data = read_waves([4 * NS, 24 * NS], [0.05, 0.05], first)
    results = firing.signal(data, [(1, 0.0), (1, 20 * NS)], 3 * NS, "blt", "blb", SENSE)
    for _, start, fire, split in results:
        assert fire == pytest.approx(start + 4.1 * NS, abs=2e-12)
        assert split == pytest.approx(0.205, abs=1e-4)


def test_stored_zero_wants_blb_high():
    data = read_waves([4 * NS, 24 * NS], [0.05, -0.05])
    results = firing.signal(data, [(1, 0.0), (0, 20 * NS)], 3 * NS, "blt", "blb", SENSE)
    assert [round(split, 4) for *_, split in results] == [0.205, 0.205]
    wrong = firing.signal(data, [(0, 0.0), (1, 20 * NS)], 3 * NS, "blt", "blb", SENSE)
    assert [round(split, 4) for *_, split in wrong] == [-0.205, -0.205]


@pytest.mark.parametrize("splits, smallest", [((0.05, 0.03), 123.0), ((0.03, 0.05), 123.0)])
def test_prints_the_smaller_read_in_either_order(tmp_path, splits, smallest):
    path = tmp_path / "waves.txt"
    write_waves(path, read_waves([4 * NS, 24 * NS], splits))
    result = subprocess.run([sys.executable, "-m", "measure.firing", str(path), "--reads", "1@0n,1@20n"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "signal_mv"
    assert float(value) == pytest.approx(smallest, abs=0.5)


def test_later_firing_gives_more_signal():
    data = read_waves([6 * NS, 24 * NS], [0.05, 0.05])
    (_, _, fire, split), _ = firing.signal(data, [(1, 0.0), (1, 20 * NS)], 3 * NS, "blt", "blb", SENSE)
    assert fire == pytest.approx(6.1 * NS, abs=2e-12)
    assert split == pytest.approx(0.305, abs=1e-4)


@pytest.mark.parametrize("change, message", [
    ("no_fire", "no sense line leaves"),
    ("no_column", "no column dn1"),
    ("bad_reads", "bad read"),
    ("late_read", "outside the waveform"),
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
