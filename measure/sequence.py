import re
from dataclasses import dataclass
from pathlib import Path

ROWS = 16
COLS = 4
BITS = 4
PATTERNS = ("checkerboard", "inverse")


@dataclass(frozen=True)
class Op:
    kind: str
    row: int
    col: int
    data: int | None
    line: int


def cell_of(row, col, bit):
    """Array cell (row, column) that holds bit `bit` of word (row, col)."""
    return row, BITS * bit + col


def pattern_word(pattern, row, col):
    word = 0
    for bit in range(BITS):
        cell_row, cell_column = cell_of(row, col, bit)
        value = (cell_row + cell_column) % 2
        if pattern == "inverse":
            value ^= 1
        word |= value << bit
    return word


def all_words():
    return [(row, col) for row in range(ROWS) for col in range(COLS)]


def _number(text, low, high, what, number):
    if not re.fullmatch(r"\d+", text):
        raise ValueError(f"line {number}: {what} '{text}' is not a decimal number")
    value = int(text)
    if not low <= value <= high:
        raise ValueError(f"line {number}: {what} {value} outside {low}..{high}")
    return value


def _data(text, number):
    if re.fullmatch(r"0x[0-9a-fA-F]+", text):
        value = int(text[2:], 16)
    elif re.fullmatch(r"0b[01]+", text):
        value = int(text[2:], 2)
    else:
        raise ValueError(f"line {number}: data '{text}' is not 0x hex or 0b binary")
    if value >= 1 << BITS:
        raise ValueError(f"line {number}: data {text} wider than {BITS} bits")
    return value


def parse_text(text):
    ops = []
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        keyword, arguments = words[0], words[1:]

        if keyword in ("write", "preload") and len(arguments) == 3:
            row = _number(arguments[0], 0, ROWS - 1, "row", number)
            col = _number(arguments[1], 0, COLS - 1, "column", number)
            if keyword == "preload" and accesses(ops):
                raise ValueError(f"line {number}: preload after the first access")
            ops.append(Op(keyword, row, col, _data(arguments[2], number), number))
        elif keyword == "read" and len(arguments) == 2:
            row = _number(arguments[0], 0, ROWS - 1, "row", number)
            col = _number(arguments[1], 0, COLS - 1, "column", number)
            ops.append(Op("read", row, col, None, number))
        elif keyword == "fill" and len(arguments) == 1:
            if arguments[0] not in PATTERNS:
                raise ValueError(f"line {number}: unknown pattern '{arguments[0]}'")
            ops += [Op("write", row, col, pattern_word(arguments[0], row, col), number)
                    for row, col in all_words()]
        elif keyword == "readall" and not arguments:
            ops += [Op("read", row, col, None, number) for row, col in all_words()]
        else:
            raise ValueError(f"line {number}: cannot parse '{raw.strip()}'")
    return ops


def accesses(ops):
    """The accesses of a sequence, without the words stored before power-up."""
    return [op for op in ops if op.kind != "preload"]


def preloads(ops):
    return [op for op in ops if op.kind == "preload"]


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        ops = parse_text(path.read_text())
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not accesses(ops):
        raise ValueError(f"{path}: no accesses")
    return ops


def expected_reads(ops):
    memory = [[None] * COLS for _ in range(ROWS)]
    expected = []
    for op in ops:
        if op.kind in ("write", "preload"):
            memory[op.row][op.col] = op.data
        elif memory[op.row][op.col] is None:
            raise ValueError(f"line {op.line}: read of word {op.row} {op.col} before any write")
        else:
            expected.append(memory[op.row][op.col])
    return expected
