import numpy as np

PLAIN = ("time", "frequency")


def write(path, columns):
    """A waves file as wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    header = [name if name in PLAIN or name.startswith("i(") else f"v({name})" for name in names]
    lines = [" " + " ".join(header)] + [" " + " ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
