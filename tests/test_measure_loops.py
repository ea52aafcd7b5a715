import numpy as np
import pytest

from measure import loops


def one_pole(frequency, gain, pole, second=None):
    s = 1j * frequency
    loop = gain / (1 + s / pole)
    if second:
        loop = loop / (1 + s / second)
    return loop


def test_one_pole_has_ninety_degrees():
    f = np.logspace(0, 9, 181)
    margin, unity = loops.phase_margin(f, one_pole(f, 100, 1e3))
    assert margin == pytest.approx(90.6, abs=0.5)
    assert unity == pytest.approx(1e5, rel=0.02)


def test_second_pole_at_unity_leaves_forty_five():
    f = np.logspace(0, 9, 361)
    # dominant pole 1 kHz, gain 1000, second pole at 1 MHz: unity near 786 kHz, margin about 52 degrees
    margin, _ = loops.phase_margin(f, one_pole(f, 1000, 1e3, 1e6))
    assert margin == pytest.approx(51.8, abs=1.0)


def test_positive_feedback_fails():
    f = np.logspace(0, 9, 181)
    with pytest.raises(ValueError):
        loops.phase_margin(f, -one_pole(f, 100, 1e3))


def test_loop_that_never_falls_fails():
    f = np.logspace(0, 3, 31)
    with pytest.raises(ValueError):
        loops.phase_margin(f, one_pole(f, 1e6, 1e9))


def write(path, header, rows):
    path.write_text(" " + " ".join(header) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows) + "\n")


def test_startup_error_from_both_starts(tmp_path, capsys):
    f = np.logspace(0, 9, 181)
    loop = one_pole(f, 100, 1e3)
    write(tmp_path / "ac.dat", ["frequency", "loop_re", "loop_im"], zip(f, loop.real, loop.imag))
    t = np.linspace(0, 5.2e-6, 521)
    supply = np.minimum(t / 100e-9, 1) * 1.8
    low = 0.9 + 0.012 * (t < 5.15e-6)
    high = 0.9 - 0.004 + 0 * t
    write(tmp_path / "tran.dat", ["time", "v(vramp)", "v(xlow.m)", "v(xhigh.m)"], zip(t, supply, low, high))
    status = loops.main([str(tmp_path / "ac.dat"), str(tmp_path / "tran.dat"), "--ramp", "100e-9"])
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert status == 0
    assert float(values["startup_low_mv"]) == pytest.approx(12.0, abs=0.1)
    assert float(values["startup_high_mv"]) == pytest.approx(4.0, abs=0.1)
    assert float(values["startup_mv"]) == pytest.approx(12.0, abs=0.1)


def test_missing_transient_fails(tmp_path, capsys):
    f = np.logspace(0, 9, 181)
    loop = one_pole(f, 100, 1e3)
    write(tmp_path / "ac.dat", ["frequency", "loop_re", "loop_im"], zip(f, loop.real, loop.imag))
    assert loops.main([str(tmp_path / "ac.dat"), str(tmp_path / "none.dat"), "--ramp", "1e-7"]) == 1
