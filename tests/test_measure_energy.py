import numpy as np
import pytest

from measure import energy, stimulus, sequence

VDD = 1.8
NS = 1e-9
STEP = 10e-12


def write_waves(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(name if name == "time" or name.startswith("i(") else f"v({name})" for name in names)]
    lines += [" " + " ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def waves(read_start, array_ma=1.0, vpp_ma=0.2, logic_ma=0.5, word=0x5):
    """Rails draw constant currents inside the read's 20 ns and nothing outside; DVALID shows the word."""
    t = np.arange(0, read_start + 30 * NS, STEP)
    inside = ((t >= read_start) & (t <= read_start + 20 * NS)).astype(float)
    dvalid = np.where((t >= read_start + 12.8 * NS) & (t < read_start + 15.3 * NS), VDD, 0.0)
    columns = {"time": t, "clk": np.zeros_like(t), "dvalid": dvalid}
    for bit in range(4):
        columns[f"dout{bit}"] = np.full_like(t, VDD if word >> bit & 1 else 0.0)
    columns.update({"vdd": np.full_like(t, VDD), "vpp": np.full_like(t, 3.3), "vddl": np.full_like(t, VDD),
                    "i(vdd)": -array_ma * 1e-3 * inside, "i(vpp)": -vpp_ma * 1e-3 * inside,
                    "i(vddl)": -logic_ma * 1e-3 * inside})
    return columns


def read_start(path):
    return stimulus.access_times(sequence.parse(path))[-1]


def run(tmp_path, capsys, columns, seq):
    path = tmp_path / "waves.txt"
    if columns is not None:
        write_waves(path, columns)
    code = energy.main([str(path), str(seq), "--vdd", str(VDD)])
    return code, capsys.readouterr()


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.strip().splitlines()}


def test_known_energy(tmp_path, capsys):
    seq = tmp_path / "seq.txt"
    seq.write_text("write 3 0 0x5\nread 3 0\n")
    code, out = run(tmp_path, capsys, waves(read_start(seq)), seq)
    assert code == 0, out.err
    found = figures(out.out)
    # 1.8 V x 1 mA + 3.3 V x 0.2 mA over 20 ns, and 1.8 V x 0.5 mA over 20 ns
    assert found["row_pj"] == pytest.approx(49.2, rel=2e-3)
    assert found["logic_pj"] == pytest.approx(18.0, rel=2e-3)


def test_rails_are_not_swapped(tmp_path, capsys):
    seq = tmp_path / "seq.txt"
    seq.write_text("write 3 0 0x5\nread 3 0\n")
    code, out = run(tmp_path, capsys, waves(read_start(seq), array_ma=0.1, vpp_ma=0.0, logic_ma=2.0), seq)
    assert code == 0
    found = figures(out.out)
    assert found["row_pj"] == pytest.approx(3.6, rel=2e-3)
    assert found["logic_pj"] == pytest.approx(72.0, rel=2e-3)


def test_window_is_the_last_access(tmp_path, capsys):
    seq = tmp_path / "seq.txt"
    seq.write_text("write 3 0 0x5\nread 3 0\n")
    columns = waves(read_start(seq))
    # current in the write before the read must not count
    earlier = (columns["time"] >= read_start(seq) - 20 * NS) & (columns["time"] < read_start(seq) - 1 * NS)
    columns["i(vdd)"] = columns["i(vdd)"] - 5e-3 * earlier
    code, out = run(tmp_path, capsys, columns, seq)
    assert code == 0
    assert figures(out.out)["row_pj"] == pytest.approx(49.2, rel=2e-3)


def test_wrong_read_fails(tmp_path, capsys):
    seq = tmp_path / "seq.txt"
    seq.write_text("write 3 0 0x5\nread 3 0\n")
    code, out = run(tmp_path, capsys, waves(read_start(seq), word=0x4), seq)
    assert code != 0
    assert out.out == ""


def test_missing_current_fails(tmp_path, capsys):
    seq = tmp_path / "seq.txt"
    seq.write_text("write 3 0 0x5\nread 3 0\n")
    columns = waves(read_start(seq))
    del columns["i(vpp)"]
    code, out = run(tmp_path, capsys, columns, seq)
    assert code != 0
    assert "i(vpp)" in out.err


def test_missing_file_fails(tmp_path, capsys):
    seq = tmp_path / "seq.txt"
    seq.write_text("write 3 0 0x5\nread 3 0\n")
    code, out = run(tmp_path, capsys, None, seq)
    assert code != 0


def test_short_waves_fail(tmp_path, capsys):
    seq = tmp_path / "seq.txt"
    seq.write_text("write 3 0 0x5\nread 3 0\n")
    columns = waves(read_start(seq))
    keep = columns["time"] < read_start(seq) + 17 * NS
    code, out = run(tmp_path, capsys, {name: values[keep] for name, values in columns.items()}, seq)
    assert code != 0
    assert "outside" in out.err
