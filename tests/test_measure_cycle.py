import numpy as np
import pytest

from measure import cycle, sequence, stimulus

import wavefile

VDD = 1.8
VPP = 3.3
NS = 1e-9
STEP = 10e-12
ROWS = ("write 7 0 0xF\nwrite 7 1 0xF\nwrite 7 2 0xF\nwrite 7 3 0xE\n"
        "write 8 0 0x0\nwrite 8 1 0x0\nwrite 8 2 0x0\nwrite 8 3 0x1\n")
SEQ_TEXT = ROWS + "read 8 3\nread 7 3\nread 7 3\n"
WORDS = (0x1, 0xE, 0xE)


def bit_line(t, start, latch, settle, high):
    """VDD/2, then a ramp from 4 ns that reaches 0.9 VDD of split at latch, the rail, then VDD/2 from settle."""
    rail = VDD if high else 0.0
    fraction = np.clip((t - start - 4 * NS) / (latch - 4 * NS) * 0.9, 0, 1)
    line = VDD / 2 + (rail - VDD / 2) * fraction
    line[t >= start + settle] = VDD / 2
    return line


def waves(seq_text, settle_a=18.0, settle_b=19.5, wl_fall=13.0, latch_a=7.0, latch_b=8.0, dl_time=11.0,
          words=WORDS):
    starts = stimulus.access_times(sequence.accesses(sequence.parse_text(seq_text)))
    start = starts[-2]
    t = np.arange(0, starts[-1] + 24 * NS, STEP)
    columns = {"time": t, "clk": np.zeros_like(t), "dvalid": np.zeros_like(t)}
    dout = [np.zeros_like(t) for _ in range(4)]
    for begin, word in zip(starts[-3:], words):
        valid = (t >= begin + 12.8 * NS) & (t < begin + 15.3 * NS)
        columns["dvalid"][valid] = VDD
        for bit in range(4):
            dout[bit][t >= begin + 12.8 * NS] = VDD if word >> bit & 1 else 0.0
    columns.update({f"dout{bit}": dout[bit] for bit in range(4)})
    columns["vpp"] = np.full_like(t, VPP)

    wl = np.zeros_like(t)
    for begin in starts[-2:]:
        wl += VPP * np.clip((t - begin - 1 * NS) / NS, 0, 1) * (t < begin + wl_fall * NS)
    columns["wl"] = wl
    columns["blta"] = bit_line(t, start, latch_a * NS, settle_a * NS, True)
    columns["blba"] = bit_line(t, start, latch_a * NS, settle_a * NS, False)
    columns["bltb"] = bit_line(t, start, latch_b * NS, settle_b * NS, False)
    columns["blbb"] = bit_line(t, start, latch_b * NS, settle_b * NS, True)
    columns["dl"] = np.where(t >= start + dl_time * NS, 0.0, VDD)
    return columns


def run(tmp_path, capsys, columns, seq_text=SEQ_TEXT, pairs="blta:blba,bltb:blbb"):
    seq = tmp_path / "seq.txt"
    seq.write_text(seq_text)
    path = tmp_path / "waves.txt"
    if columns is not None:
        wavefile.write(path, columns)
    code = cycle.main([str(path), str(seq), "--pairs", pairs, "--wl", "wl", "--dl", "dl", "--vdd", str(VDD)])
    return code, capsys.readouterr()


def figures(text):
    found = {}
    for line in text.strip().splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_known_figures(tmp_path, capsys):
    code, out = run(tmp_path, capsys, waves(SEQ_TEXT))
    assert code == 0, out.err
    found = figures(out.out)
    assert found["trc_ns"] == pytest.approx(19.5, abs=0.02)
    assert found["margin_share_ns"] == pytest.approx(0.7 + 3.75 - 1.9, abs=0.02)
    assert found["margin_restore_ns"] == pytest.approx(0.7 + 7.5 - 8.0, abs=0.02)
    assert found["margin_data_ns"] == pytest.approx(12.5 - 11.0, abs=0.02)
    assert found["margin_close_ns"] == pytest.approx(0.7 + 13.75 - 13.0, abs=0.02)
    assert found["margin_equalise_ns"] == pytest.approx(0.5, abs=0.02)


def test_preloaded_rows_give_the_same_figures(tmp_path, capsys):
    preloaded = ROWS.replace("write", "preload") + "read 8 3\nread 7 3\nread 7 3\n"
    code, out = run(tmp_path, capsys, waves(preloaded), seq_text=preloaded)
    assert code == 0, out.err
    assert figures(out.out)["trc_ns"] == pytest.approx(19.5, abs=0.02)
    assert figures(out.out)["margin_share_ns"] == pytest.approx(0.7 + 3.75 - 1.9, abs=0.02)


@pytest.mark.parametrize("first, second", [(18.0, 19.5), (19.5, 18.0)])
def test_worst_pair_in_either_order(tmp_path, capsys, first, second):
    code, out = run(tmp_path, capsys, waves(SEQ_TEXT, settle_a=first, settle_b=second))
    assert code == 0, out.err
    assert figures(out.out)["trc_ns"] == pytest.approx(19.5, abs=0.02)


@pytest.mark.parametrize("first, second", [(7.0, 8.5), (8.5, 7.0)])
def test_latest_restore_in_either_order(tmp_path, capsys, first, second):
    code, out = run(tmp_path, capsys, waves(SEQ_TEXT, latch_a=first, latch_b=second))
    assert code == 0, out.err
    assert figures(out.out)["margin_restore_ns"] == pytest.approx(0.7 + 7.5 - 8.5, abs=0.02)


def test_late_data_line_gives_negative_margin(tmp_path, capsys):
    code, out = run(tmp_path, capsys, waves(SEQ_TEXT, dl_time=13.0))
    assert code == 0, out.err
    assert figures(out.out)["margin_data_ns"] == pytest.approx(12.5 - 13.0, abs=0.02)


def test_read_dip_after_latch_keeps_restore_time(tmp_path, capsys):
    columns = waves(SEQ_TEXT)
    start = stimulus.access_times(sequence.parse_text(SEQ_TEXT))[-2]
    dip = (columns["time"] >= start + 10.8 * NS) & (columns["time"] < start + 11.5 * NS)
    columns["blta"][dip] = VDD * 0.8
    code, out = run(tmp_path, capsys, columns)
    assert code == 0, out.err
    assert figures(out.out)["margin_restore_ns"] == pytest.approx(0.7 + 7.5 - 8.0, abs=0.02)


def test_word_line_sets_time(tmp_path, capsys):
    code, out = run(tmp_path, capsys, waves(SEQ_TEXT, settle_a=14.5, settle_b=14.5, wl_fall=15.0))
    assert code == 0, out.err
    found = figures(out.out)
    assert found["trc_ns"] == pytest.approx(15.0, abs=0.02)
    assert found["margin_close_ns"] == pytest.approx(-0.55, abs=0.02)


def test_unsettled_before_next_access_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, waves(SEQ_TEXT, settle_b=21.0))
    assert code != 0
    assert out.out == ""
    assert "before the next access" in out.err


def test_wrong_read_gives_no_time(tmp_path, capsys):
    code, out = run(tmp_path, capsys, waves(SEQ_TEXT, words=(0x1, 0xE, 0x6)))
    assert code != 0
    assert out.out == ""
    assert "read wrong" in out.err


def test_same_data_before_the_read_fails(tmp_path, capsys):
    seq_text = SEQ_TEXT.replace("write 8 3 0x1", "write 8 3 0x0")
    code, out = run(tmp_path, capsys, waves(seq_text, words=(0x0, 0xE, 0xE)), seq_text=seq_text)
    assert code != 0
    assert "columns 3" in out.err


def test_sequence_must_end_with_two_reads_of_one_row(tmp_path, capsys):
    seq_text = ROWS + "read 7 3\nread 8 3\nread 7 3\n"
    code, out = run(tmp_path, capsys, waves(seq_text, words=(0xE, 0x1, 0xE)), seq_text=seq_text)
    assert code != 0
    assert "two reads of the same row" in out.err


def test_missing_pair_fails(tmp_path, capsys):
    columns = waves(SEQ_TEXT)
    del columns["blbb"]
    code, out = run(tmp_path, capsys, columns)
    assert code != 0


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(dvalid)\n 0 x\n")
    seq = tmp_path / "seq.txt"
    seq.write_text(SEQ_TEXT)
    code = cycle.main([str(path), str(seq), "--pairs", "a:b", "--wl", "wl", "--dl", "dl", "--vdd", "1.8"])
    assert code != 0
