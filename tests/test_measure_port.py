import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import port

import wavefile

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SEQ = CASES / "seq_port.txt"
EXPECTED = [0xA, 0x5, 0x1, 0x5]
VDD = 1.8
STEP = 10e-12
NS = 1e-9


def read_port(words, finish=True):
    """DVALID high 2 to 4 ns into each 20 ns slot; DOUT shows the complement, then the word from 2.5 to 3.5 ns."""
    t = np.arange(0, 20 * NS * len(words) + 10 * NS, STEP)
    clk = np.where((t % (2.5 * NS)) >= 1.25 * NS, VDD, 0.0)
    dvalid = np.zeros_like(t)
    dout = [np.zeros_like(t) for _ in range(4)]
    for k, word in enumerate(words):
        slot = 20 * NS * k + 10 * NS
        end = slot + 4 * NS if finish or k < len(words) - 1 else t[-1] + 1
        dvalid[(t >= slot + 2 * NS) & (t < end)] = VDD
        valid = (t >= slot + 2.5 * NS) & (t < slot + 3.5 * NS)
        for i in range(4):
            dout[i][valid] = VDD if word >> i & 1 else 0.0
            dout[i][(t >= slot + 2 * NS) & (t < slot + 2.5 * NS)] = VDD if (~word) >> i & 1 else 0.0
    columns = {"time": t, "clk": clk, "dvalid": dvalid}
    columns.update({f"dout{i}": dout[i] for i in range(4)})
    return columns


def run(tmp_path, columns, *options, vdd=VDD, seq=SEQ):
    path = tmp_path / "waves.txt"
    if columns is not None:
        wavefile.write(path, columns)
    command = [str(path), str(seq)] + (["--vdd", str(vdd)] if vdd is not None else []) + list(options)
    return subprocess.run([sys.executable, "-m", "measure.port"] + command,
                          cwd=ROOT, capture_output=True, text=True)


def measure(tmp_path, capsys, columns, *options, vdd=VDD, seq=SEQ):
    path = tmp_path / "waves.txt"
    if columns is not None:
        wavefile.write(path, columns)
    code = port.main([str(path), str(seq)] + (["--vdd", str(vdd)] if vdd is not None else []) + list(options))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


def test_cli_decodes_words_at_pulse_middle(tmp_path):
    result = run(tmp_path, read_port(EXPECTED), "--print")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "read 0: got 0xA expected 0xA",
        "read 1: got 0x5 expected 0x5",
        "read 2: got 0x1 expected 0x1",
        "read 3: got 0x5 expected 0x5",
        "bit_errors = 0",
        "reads = 4",
    ]


def test_cli_fails_without_waves(tmp_path):
    result = run(tmp_path, None)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


def test_counts_bits_not_words():
    assert port.bit_errors([0xA, 0x5, 0x1, 0x5], EXPECTED) == 0
    assert port.bit_errors([0xB, 0x5, 0x1, 0x5], EXPECTED) == 1
    assert port.bit_errors([0x5, 0x5, 0x1, 0x5], EXPECTED) == 4
    assert port.bit_errors([0xA, 0x5, 0x1, 0x4], EXPECTED) == 1
    assert port.bit_errors([0xA, 0x5, 0x8, 0x5], EXPECTED) == 2


@pytest.mark.parametrize("words, errors", [
    ([0xB, 0x5, 0x1, 0x2], 1 + 3),
    ([0xD, 0x5, 0x1, 0x4], 3 + 1),
    ([0x2, 0x5, 0x1, 0x5], 1),
    ([0xA, 0x5, 0x1, 0xD], 1),
])
def test_errors_anywhere_in_the_sequence(tmp_path, capsys, words, errors):
    code, out, _ = measure(tmp_path, capsys, read_port(words))
    assert code == 0
    assert figures(out) == {"bit_errors": str(errors), "reads": "4"}


@pytest.mark.parametrize("words, errors, reads", [
    (EXPECTED[:3], 4, 3),
    (EXPECTED + [0x5], 4, 5),
    ([0xA, 0x4], 1 + 4 + 4, 2),
])
def test_missing_and_extra_reads(tmp_path, capsys, words, errors, reads):
    code, out, _ = measure(tmp_path, capsys, read_port(words))
    assert code == 0
    assert figures(out) == {"bit_errors": str(errors), "reads": str(reads)}


def test_pulse_that_never_falls_is_missing(tmp_path, capsys):
    code, out, _ = measure(tmp_path, capsys, read_port(EXPECTED, finish=False), "--print")
    assert code == 0
    assert figures(out) == {"bit_errors": "4", "reads": "3"}
    assert "read 3: got - expected 0x5" in out


def test_threshold_is_half_supply(tmp_path, capsys):
    columns = read_port(EXPECTED)
    for i in range(4):
        columns[f"dout{i}"] = columns[f"dout{i}"] * (1.0 / VDD)
    assert figures(measure(tmp_path, capsys, columns, vdd=1.8)[1])["bit_errors"] == "0"
    assert figures(measure(tmp_path, capsys, columns, vdd=2.4)[1])["bit_errors"] == "7"


def test_supply_from_environment(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    code, out, _ = measure(tmp_path, capsys, read_port(EXPECTED), vdd=None)
    assert code == 0
    assert figures(out) == {"bit_errors": "0", "reads": "4"}


@pytest.mark.parametrize("change, message", [
    ("no_vdd", "no supply voltage"),
    ("bad_environment_vdd", "SIGNOFF_VDD 'high' is not a number"),
    ("no_dout3", "no column dout3"),
    ("bad_seq", "line 2: read of word 0 1 before any write"),
    ("garbled", "non-numeric"),
])
def test_fails_on_missing_or_garbled_input(tmp_path, capsys, monkeypatch, change, message):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    columns = read_port(EXPECTED)
    vdd, seq = VDD, SEQ
    if change == "no_vdd":
        vdd = None
    elif change == "bad_environment_vdd":
        vdd = None
        monkeypatch.setenv("SIGNOFF_VDD", "high")
    elif change == "no_dout3":
        del columns["dout3"]
    elif change == "bad_seq":
        seq = CASES / "seq_unwritten.txt"
    elif change == "garbled":
        wavefile.write(tmp_path / "waves.txt", columns)
        text = (tmp_path / "waves.txt").read_text()
        (tmp_path / "waves.txt").write_text(text.replace("e-", "x-", 1))
        columns = None
    code, out, err = measure(tmp_path, capsys, columns, vdd=vdd, seq=seq)
    assert code != 0
    assert out == ""
    assert message in err


# PATTERN PARAMETER
INVERSE = CASES / "seq_port_inverse.txt"


@pytest.mark.parametrize("pattern, words", [("0", EXPECTED), ("1.0", [0x5, 0xA, 0xE, 0xA])])
def test_parameter_picks_the_sequence(tmp_path, capsys, monkeypatch, pattern, words):
    monkeypatch.setenv("SIGNOFF_PATTERN", pattern)
    path = tmp_path / "waves.txt"
    wavefile.write(path, read_port(words))
    code = port.main([str(path), str(SEQ), str(INVERSE), "--param", "pattern", "--vdd", str(VDD)])
    out = capsys.readouterr().out
    assert code == 0
    assert figures(out) == {"bit_errors": "0", "reads": "4"}


@pytest.mark.parametrize("pattern, errors", [("0", 16), ("1", 0)])
def test_inverse_read_against_each_pattern(tmp_path, capsys, monkeypatch, pattern, errors):
    monkeypatch.setenv("SIGNOFF_PATTERN", pattern)
    path = tmp_path / "waves.txt"
    wavefile.write(path, read_port([0x5, 0xA, 0xE, 0xA]))
    code = port.main([str(path), str(SEQ), str(INVERSE), "--param", "pattern", "--vdd", str(VDD)])
    assert code == 0
    assert figures(capsys.readouterr().out)["bit_errors"] == str(errors)


@pytest.mark.parametrize("pattern, message", [
    (None, "SIGNOFF_PATTERN is not set"),
    ("2", "picks none of the 2 sequences"),
    ("0.5", "picks none"),
    ("-1", "picks none"),
    ("one", "not a number"),
])
def test_parameter_must_pick_one_sequence(tmp_path, capsys, monkeypatch, pattern, message):
    if pattern is None:
        monkeypatch.delenv("SIGNOFF_PATTERN", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_PATTERN", pattern)
    path = tmp_path / "waves.txt"
    wavefile.write(path, read_port(EXPECTED))
    code = port.main([str(path), str(SEQ), str(INVERSE), "--param", "pattern", "--vdd", str(VDD)])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert message in captured.err


def test_several_sequences_need_the_parameter(tmp_path, capsys):
    path = tmp_path / "waves.txt"
    wavefile.write(path, read_port(EXPECTED))
    code = port.main([str(path), str(SEQ), str(INVERSE), "--vdd", str(VDD)])
    captured = capsys.readouterr()
    assert code != 0 and captured.out == ""
    assert "need --param" in captured.err
