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


FREQUENCY = np.logspace(0, 9, 361)
RAMP = 100e-9


def write_ac(path, servo, vblp):
    header = ["frequency", "servo_re", "servo_im", "vblp_re", "vblp_im"]
    write(path, header, zip(FREQUENCY, servo.real, servo.imag, vblp.real, vblp.imag))


def write_tran(path, replica_low, replica_high, vblp_low, vblp_high, drop=None):
    """Each start settles to VDD/2 plus its offset in V; drop leaves one column out."""
    t = np.linspace(0, 5.2e-6, 521)
    supply = np.minimum(t / RAMP, 1) * 1.8
    columns = {"time": t, "v(vramp)": supply}
    for name, offset in (("v(xlow.m)", replica_low), ("v(xhigh.m)", replica_high),
                         ("v(vblp_low)", vblp_low), ("v(vblp_high)", vblp_high)):
        # far off except near 5.1 us, so a figure read at another moment is caught
        columns[name] = supply / 2 + offset + 0.2 * ((t < 5.05e-6) | (t > 5.15e-6))
    if drop:
        del columns[drop]
    write(path, list(columns), zip(*columns.values()))


def run(tmp_path, capsys, servo, vblp, starts=(0.0, 0.0, 0.0, 0.0), drop=None):
    write_ac(tmp_path / "ac.dat", servo, vblp)
    write_tran(tmp_path / "tran.dat", *starts, drop=drop)
    status = loops.main([str(tmp_path / "ac.dat"), str(tmp_path / "tran.dat"), "--ramp", str(RAMP)])
    out = capsys.readouterr()
    values = dict(line.split(" = ") for line in out.out.splitlines())
    return status, {name: float(value) for name, value in values.items()}, out.err


@pytest.mark.parametrize("servo_second, vblp_second, worst", [(None, 1e6, 51.8), (1e6, None, 51.8)])
def test_phase_margin_is_the_worse_loop(tmp_path, capsys, servo_second, vblp_second, worst):
    servo = one_pole(FREQUENCY, 1000, 1e3, servo_second)
    vblp = one_pole(FREQUENCY, 1000, 1e3, vblp_second)
    status, values, _ = run(tmp_path, capsys, servo, vblp)
    assert status == 0
    assert values["phase_margin_deg"] == pytest.approx(worst, abs=1.0)
    assert min(values["servo_margin_deg"], values["vblp_margin_deg"]) == pytest.approx(worst, abs=1.0)
    assert max(values["servo_margin_deg"], values["vblp_margin_deg"]) == pytest.approx(90.1, abs=0.5)


def test_startup_error_from_both_starts(tmp_path, capsys):
    loop = one_pole(FREQUENCY, 100, 1e3)
    status, values, _ = run(tmp_path, capsys, loop, loop, starts=(0.012, -0.004, 0.003, -0.007))
    assert status == 0
    assert values["replica_low_mv"] == pytest.approx(12.0, abs=0.1)
    assert values["replica_high_mv"] == pytest.approx(4.0, abs=0.1)
    assert values["vblp_low_mv"] == pytest.approx(3.0, abs=0.1)
    assert values["vblp_high_mv"] == pytest.approx(7.0, abs=0.1)
    assert values["startup_mv"] == pytest.approx(12.0, abs=0.1)


@pytest.mark.parametrize("starts", [(0.002, -0.004, 0.003, -0.016), (-0.016, 0.003, -0.004, 0.002)])
def test_startup_is_the_worst_start(tmp_path, capsys, starts):
    loop = one_pole(FREQUENCY, 100, 1e3)
    status, values, _ = run(tmp_path, capsys, loop, loop, starts=starts)
    assert status == 0
    assert values["startup_mv"] == pytest.approx(16.0, abs=0.1)


def test_unstable_vblp_loop_fails(tmp_path, capsys):
    loop = one_pole(FREQUENCY, 100, 1e3)
    status, _, err = run(tmp_path, capsys, loop, -loop)
    assert status == 1
    assert "vblp loop" in err and "loop gain" in err


def test_missing_vblp_start_fails(tmp_path, capsys):
    loop = one_pole(FREQUENCY, 100, 1e3)
    status, values, err = run(tmp_path, capsys, loop, loop, drop="v(vblp_high)")
    assert status == 1
    assert values == {}
    assert "vblp_high" in err


def test_missing_transient_fails(tmp_path, capsys):
    loop = one_pole(FREQUENCY, 100, 1e3)
    write_ac(tmp_path / "ac.dat", loop, loop)
    assert loops.main([str(tmp_path / "ac.dat"), str(tmp_path / "none.dat"), "--ramp", "1e-7"]) == 1
