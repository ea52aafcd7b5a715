import pytest

from measure import schedule


def test_project_schedule_matches_the_sequencer_table():
    times = schedule.read()
    expected = {"tclk": 2.5, "taccess": 20, "twl_rise": 0, "twl_fall": 12.5, "teq_fall": 0, "teq_rise": 13.75,
                "tsae_rise": 3.75, "tsae_fall": 13.75, "twrite_rise": 5, "twrite_fall": 10, "tread_rise": 7.5,
                "tread_fall": 12.5, "tdout": 12.5, "tready": 17.5}
    for name, nanoseconds in expected.items():
        assert times[name] == pytest.approx(nanoseconds * 1e-9, abs=1e-15), name


def test_suffixes_expressions_and_order():
    times = schedule.parse_text(".param a=2.5n b={4*a} c={b-a/2}\n.param d=1e-9 e=3meg f={-a}\n")
    assert times["a"] == pytest.approx(2.5e-9)
    assert times["b"] == pytest.approx(10e-9)
    assert times["c"] == pytest.approx(8.75e-9)
    assert times["d"] == pytest.approx(1e-9)
    assert times["e"] == pytest.approx(3e6)
    assert times["f"] == pytest.approx(-2.5e-9)


def test_names_with_digits_are_not_numbers():
    times = schedule.parse_text(".param t0=2n t1={t0+1n}\n")
    assert times["t1"] == pytest.approx(3e-9)


def test_subcircuit_parameters_are_skipped():
    times = schedule.parse_text(".param a=1n\n.subckt x n params: a=5n\n.param b=7n\n.ends x\n")
    assert times == {"a": pytest.approx(1e-9)}


@pytest.mark.parametrize("text, message", [
    (".param b={a*2}\n", "used before it is set"),
    (".param a={2**3}\n", "cannot read"),
    (".param a={__import__('os')}\n", "cannot read"),
    (".param\n", "empty"),
])
def test_bad_parameters_fail(text, message):
    with pytest.raises(ValueError, match=message):
        schedule.parse_text(text)


def test_missing_edge_fails(tmp_path):
    path = tmp_path / "schedule.spice"
    path.write_text(".param tclk=2.5n taccess={8*tclk}\n")
    with pytest.raises(ValueError, match="no .param"):
        schedule.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        schedule.read(tmp_path / "absent.spice")
