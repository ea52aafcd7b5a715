from pathlib import Path

import pytest

from measure import sequence

CASES = Path(__file__).parent / "cases"


def test_parse_and_replay():
    ops = sequence.parse(CASES / "seq_basic.txt")
    assert [(op.kind, op.row, op.col, op.data, op.line) for op in ops] == [
        ("write", 0, 0, 0xA, 2),
        ("write", 15, 3, 0x5, 3),
        ("read", 0, 0, None, 4),
        ("write", 0, 0, 0xF, 6),
        ("read", 0, 0, None, 7),
        ("read", 15, 3, None, 8),
    ]
    assert sequence.expected_reads(ops) == [0xA, 0xF, 0x5]


@pytest.mark.parametrize("text, message", [
    ("write 16 0 0x1", "row 16"),
    ("write 0 4 0x1", "column 4"),
    ("read -1 0", "row '-1'"),
    ("write 0 0 0x10", "wider than 4 bits"),
    ("write 0 0 0b10000", "wider than 4 bits"),
    ("write 0 0 10", "not 0x hex or 0b binary"),
    ("write 0 0 0xG", "not 0x hex or 0b binary"),
    ("write 0 0", "cannot parse"),
    ("read 0 0 0xA", "cannot parse"),
    ("erase 0 0", "cannot parse"),
    ("fill stripes", "unknown pattern"),
    ("readall 3", "cannot parse"),
])
def test_parse_rejects_bad_line_with_its_number(text, message):
    with pytest.raises(ValueError, match=f"line 3: .*{message}"):
        sequence.parse_text(f"# header\nwrite 1 1 0x1\n{text}\n")


def test_parse_file_errors():
    with pytest.raises(ValueError, match="seq_bad_row.txt: line 3: row 16"):
        sequence.parse(CASES / "seq_bad_row.txt")
    with pytest.raises(ValueError, match="no such file"):
        sequence.parse(CASES / "seq_missing.txt")
    with pytest.raises(ValueError, match="no accesses"):
        sequence.parse(CASES / "waves_empty.txt")


def test_read_of_unwritten_word_fails():
    with pytest.raises(ValueError, match="line 2: read of word 0 1 before any write"):
        sequence.expected_reads(sequence.parse(CASES / "seq_unwritten.txt"))


def test_cell_of_interleaves_bits_across_columns():
    assert sequence.cell_of(3, 0, 0) == (3, 0)
    assert sequence.cell_of(3, 1, 0) == (3, 1)
    assert sequence.cell_of(3, 1, 2) == (3, 9)
    assert sequence.cell_of(15, 3, 3) == (15, 15)
    cells = {sequence.cell_of(row, col, bit) for row in range(16) for col in range(4) for bit in range(4)}
    assert len(cells) == 256


def test_bulk_fill_and_readall():
    ops = sequence.parse(CASES / "seq_bulk.txt")
    assert len(ops) == 64 + 64 + 64 + 2
    assert all(op.line == 2 for op in ops[64:128])
    assert [(op.row, op.col) for op in ops[64:68]] == [(0, 0), (0, 1), (0, 2), (0, 3)]
    assert (ops[127].row, ops[127].col) == (15, 3)

    reads = sequence.expected_reads(ops)
    assert len(reads) == 66
    assert reads[:5] == [0x0, 0xF, 0x0, 0xF, 0xF]
    assert reads[64:] == [0xF, 0x0]

    # every physical cell alternates with its neighbours
    for row in range(16):
        for col in range(4):
            for bit in range(4):
                cell_row, cell_column = sequence.cell_of(row, col, bit)
                assert reads[row * 4 + col] >> bit & 1 == (cell_row + cell_column) % 2


def test_preloads_stand_before_the_accesses():
    ops = sequence.parse(CASES / "seq_preload.txt")
    assert [(op.kind, op.row, op.col, op.data) for op in sequence.preloads(ops)] == [
        ("preload", 5, 2, 0x9), ("preload", 6, 0, 0x1)]
    assert [op.kind for op in sequence.accesses(ops)] == ["read", "write", "read"]
    assert sequence.expected_reads(ops) == [0x9, 0x6]


def test_preload_after_an_access_fails():
    with pytest.raises(ValueError, match="line 2: preload after the first access"):
        sequence.parse_text("read 0 0\npreload 0 0 0x1\n")


def test_preloads_alone_are_no_accesses(tmp_path):
    path = tmp_path / "seq.txt"
    path.write_text("preload 0 0 0x1\n")
    with pytest.raises(ValueError, match="no accesses"):
        sequence.parse(path)
