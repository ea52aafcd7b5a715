#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def renamed(text, old, new):
    """The one .subckt old in text, renamed to new."""
    lines, inside, found = [], False, 0
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", old]:
            inside, found = True, found + 1
            line = line.replace(f".subckt {old}", f".subckt {new}", 1)
        elif inside and words[:1] == [".ends"]:
            inside = False
            line = f".ends {new}"
        if inside or line.startswith(".ends"):
            lines.append(line)
    if found != 1:
        raise ValueError(f"{found} definitions of .subckt {old}")
    return "\n".join(lines) + "\n"


def loaded_array(text):
    """The array without column 0, whose nets become ports so the bench can place the drawn
    column itself, and with the other fifteen as schematic loads."""
    text = renamed(text, "array", "array_column")
    pattern = re.compile(r"^(xcol(\d+) .*) column\s*$", re.M)
    columns = sorted(int(match[2]) for match in pattern.finditer(text))
    if columns != list(range(16)):
        raise ValueError(f"the array holds columns {columns}, not 0 to 15")
    lines = text.splitlines()
    ports = lines[0].split()[2:]
    drawn = next(line for line in lines if line.startswith("xcol0 ")).split()[1:-1]
    exposed = [net for net in dict.fromkeys(drawn) if net not in ports]
    lines[0] = " ".join([lines[0]] + exposed)
    # the drawn column brings its own wiring, so the estimate on its bitlines goes too
    lines = [line for line in lines if not line.startswith("xcol0 ") and "xcol0." not in line]
    return pattern.sub(lambda m: f"{m[1]} column_load", "\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the array for the column bench: fifteen schematic columns, column 0 left to the bench.")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        column = renamed((ROOT / "ip/column.spice").read_text(), "column", "column_load")
        array = loaded_array((ROOT / "ip/array.spice").read_text())
    except ValueError as error:
        print(f"column_loads: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("* column_load is the schematic column under its own name\n" + column + array)
    return 0


if __name__ == "__main__":
    sys.exit(main())
