import numpy as np
import pytest

from measure import stress
from tests.wavefile import write


def data(**levels):
    t = np.linspace(0, 10e-9, 101)
    return {"time": t, **{name: level(t) if callable(level) else np.full_like(t, level)
                          for name, level in levels.items()}}


def test_supply_alone_is_its_level():
    value, _, high, low = stress.peak(data(vdd=1.98), ["vdd"])
    assert value == pytest.approx(1.98)
    assert (high, low) == ("vdd", "0")


def test_overshoot_above_the_supply_counts():
    bump = lambda t: 1.98 + 0.15 * np.exp(-((t - 4e-9) / 0.3e-9) ** 2)
    value, time, high, _ = stress.peak(data(vdd=1.98, up2=bump), ["vdd", "up2"])
    assert value == pytest.approx(2.13, abs=1e-3)
    assert time == pytest.approx(4e-9, abs=0.1e-9)
    assert high == "up2"


def test_undershoot_below_ground_counts_in_either_order():
    dip = lambda t: -0.2 * (t > 6e-9)
    for nodes in (["vdd", "dn1"], ["dn1", "vdd"]):
        value, _, high, low = stress.peak(data(vdd=1.8, dn1=dip), nodes)
        assert value == pytest.approx(2.0)
        assert (high, low) == ("vdd", "dn1")


def test_command_prints_the_peak(tmp_path, capsys):
    path = tmp_path / "s.dat"
    write(path, data(vdd=1.98, blt=1.5))
    assert stress.main([str(path), "--nodes", "v(vdd),v(blt)"]) == 0
    assert "peak_v = 1.9800" in capsys.readouterr().out


def test_missing_node_fails(tmp_path, capsys):
    path = tmp_path / "s.dat"
    write(path, data(vdd=1.98))
    assert stress.main([str(path), "--nodes", "vdd,up2"]) == 1
    assert "up2" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "s.dat"
    path.write_text("time vdd\n0 1.98\nx y\n")
    assert stress.main([str(path), "--nodes", "vdd"]) == 1
