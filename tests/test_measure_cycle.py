import numpy as np
import pytest

from measure import cycle, sequence, stimulus

import wavefile

VDD = 1.8
NS = 1e-9
STEP = 10e-12
SEQ_TEXT = "write 7 3 0xE\nread 7 3\nread 7 3\n"


def settling(t, start, settle, high):
    """A bit line at a rail from start, then exactly at VDD/2 from settle."""
    line = np.full_like(t, VDD / 2)
    line[(t >= start + 2 * NS) & (t < settle)] = VDD if high else 0.0
    return line


def waves(seq, settle_a, settle_b, wl_fall, words=(0xE, 0xE)):
    starts = stimulus.access_times(sequence.parse(seq))
    last = starts[-1]
    t = np.arange(0, last + 24 * NS, STEP)
    columns = {"time": t, "clk": np.zeros_like(t), "dvalid": np.zeros_like(t)}
    dout = [np.zeros_like(t) for _ in range(4)]
    for start, word in zip(starts[1:], words):
        valid = (t >= start + 12.8 * NS) & (t < start + 15.3 * NS)
        columns["dvalid"][valid] = VDD
        for bit in range(4):
            dout[bit][t >= start + 12.8 * NS] = VDD if word >> bit & 1 else 0.0
    columns.update({f"dout{bit}": dout[bit] for bit in range(4)})
    columns["wl"] = np.where((t >= last) & (t < last + wl_fall), 3.3, 0.0)
    columns["blta"] = settling(t, last, last + settle_a, True)
    columns["blba"] = settling(t, last, last + settle_a, False)
    columns["bltb"] = settling(t, last, last + settle_b, False)
    columns["blbb"] = settling(t, last, last + settle_b, True)
    return columns


def run(tmp_path, capsys, columns, seq_text=SEQ_TEXT, pairs="blta:blba,bltb:blbb"):
    seq = tmp_path / "seq.txt"
    seq.write_text(seq_text)
    path = tmp_path / "waves.txt"
    if columns is not None:
        wavefile.write(path, columns)
    code = cycle.main([str(path), str(seq), "--pairs", pairs, "--wl", "wl", "--vdd", str(VDD)])
    return code, capsys.readouterr()


def trc(text):
    name, value = text.strip().split(" = ")
    assert name == "trc_ns"
    return float(value)


@pytest.mark.parametrize("first, second", [(18.0, 19.5), (19.5, 18.0)])
def test_worst_pair_in_either_order(tmp_path, capsys, first, second):
    seq = tmp_path / "seq.txt"
    seq.write_text(SEQ_TEXT)
    code, out = run(tmp_path, capsys, waves(seq, first * NS, second * NS, 15.2 * NS))
    assert code == 0, out.err
    assert trc(out.out) == pytest.approx(19.5, abs=0.02)


def test_word_line_sets_time(tmp_path, capsys):
    seq = tmp_path / "seq.txt"
    seq.write_text(SEQ_TEXT)
    code, out = run(tmp_path, capsys, waves(seq, 17.0 * NS, 17.0 * NS, 19.0 * NS))
    assert code == 0
    assert trc(out.out) == pytest.approx(19.0, abs=0.02)


def test_wrong_read_gives_no_time(tmp_path, capsys):
    seq = tmp_path / "seq.txt"
    seq.write_text(SEQ_TEXT)
    code, out = run(tmp_path, capsys, waves(seq, 18.0 * NS, 18.0 * NS, 15.2 * NS, words=(0xE, 0x6)))
    assert code != 0
    assert out.out == ""
    assert "read wrong" in out.err


def test_sequence_must_end_with_read(tmp_path, capsys):
    seq = tmp_path / "seq.txt"
    seq.write_text(SEQ_TEXT)
    columns = waves(seq, 18.0 * NS, 18.0 * NS, 15.2 * NS)
    code, out = run(tmp_path, capsys, columns, seq_text=SEQ_TEXT + "write 7 3 0x1\n")
    assert code != 0


def test_missing_pair_fails(tmp_path, capsys):
    seq = tmp_path / "seq.txt"
    seq.write_text(SEQ_TEXT)
    columns = waves(seq, 18.0 * NS, 18.0 * NS, 15.2 * NS)
    del columns["blbb"]
    code, out = run(tmp_path, capsys, columns)
    assert code != 0


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(dvalid)\n 0 x\n")
    seq = tmp_path / "seq.txt"
    seq.write_text(SEQ_TEXT)
    code = cycle.main([str(path), str(seq), "--pairs", "a:b", "--wl", "wl", "--vdd", "1.8"])
    assert code != 0
