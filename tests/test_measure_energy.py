import numpy as np
import pytest

from measure import energy, stimulus, sequence, supplies

import wavefile

VDD = 1.8
NS = 1e-9
STEP = 10e-12


# share of the VDD current that each block draws; VPP goes to the wordline drivers alone
SHARES = {"wordline": 0.1, "column": 0.2, "sense": 0.2, "firing": 0.1, "precharge": 0.0, "vblp": 0.05,
          "servo": 0.0, "lead": 0.05, "control": 0.3}


def waves(read_start, array_ma=1.0, vpp_ma=0.2, logic_ma=0.5, word=0x5, shares=SHARES):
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
    for group in supplies.GROUPS:
        columns[f"i(vprobe_vdd_{group})"] = shares[group] * array_ma * 1e-3 * inside
        columns[f"i(vprobe_vpp_{group})"] = (vpp_ma if group == "wordline" else 0.0) * 1e-3 * inside
    return columns


def read_start(path):
    return stimulus.access_times(sequence.parse(path))[-1]


def run(tmp_path, capsys, columns, seq):
    path = tmp_path / "waves.txt"
    if columns is not None:
        wavefile.write(path, columns)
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


def test_known_breakdown(tmp_path, capsys):
    seq = tmp_path / "seq.txt"
    seq.write_text("write 3 0 0x5\nread 3 0\n")
    code, out = run(tmp_path, capsys, waves(read_start(seq)), seq)
    assert code == 0, out.err
    found = figures(out.out)
    # 1.8 V x 0.3 mA over 20 ns, 3.3 V x 0.2 mA over 20 ns
    assert found["sense_vdd_pj"] == pytest.approx(7.2, rel=2e-3)
    assert found["firing_vdd_pj"] == pytest.approx(3.6, rel=2e-3)
    assert found["control_vdd_pj"] == pytest.approx(10.8, rel=2e-3)
    assert found["wordline_vpp_pj"] == pytest.approx(13.2, rel=2e-3)
    assert found["wordline_vdd_pj"] == pytest.approx(3.6, rel=2e-3)
    assert found["precharge_vdd_pj"] == 0
    assert sum(found[f"{group}_{rail}_pj"] for group in supplies.GROUPS for rail in supplies.RAILS) == pytest.approx(49.2, rel=2e-3)


def test_breakdown_follows_each_block(tmp_path, capsys):
    seq = tmp_path / "seq.txt"
    seq.write_text("write 3 0 0x5\nread 3 0\n")
    shares = dict(SHARES, sense=0.05, vblp=0.2)
    code, out = run(tmp_path, capsys, waves(read_start(seq), shares=shares), seq)
    assert code == 0, out.err
    found = figures(out.out)
    assert found["sense_vdd_pj"] == pytest.approx(1.8, rel=2e-3)
    assert found["vblp_vdd_pj"] == pytest.approx(7.2, rel=2e-3)


def test_unprobed_draw_fails(tmp_path, capsys):
    seq = tmp_path / "seq.txt"
    seq.write_text("write 3 0 0x5\nread 3 0\n")
    code, out = run(tmp_path, capsys, waves(read_start(seq), shares=dict(SHARES, control=0.2)), seq)
    assert code != 0
    assert out.out == ""
    assert "past its probe" in out.err


def test_missing_probe_fails(tmp_path, capsys):
    seq = tmp_path / "seq.txt"
    seq.write_text("write 3 0 0x5\nread 3 0\n")
    columns = waves(read_start(seq))
    del columns["i(vprobe_vdd_lead)"]
    code, out = run(tmp_path, capsys, columns, seq)
    assert code != 0
    assert "i(vprobe_vdd_lead)" in out.err
