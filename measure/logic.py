import re
from pathlib import Path

FIGURE = re.compile(r"^([a-z]+)\.([a-z_]+)\s*=\s*(\S*)\s*$")
PROBLEM = re.compile(r"\b(error|fatal|warning: .*(unknown|not found))\b", re.IGNORECASE)


def figures(text, names, prefix="logic"):
    """Each named figure that a bench printed as "PREFIX.NAME = COUNT", exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) != prefix or match.group(2) not in names:
            continue
        name, value = match.group(2), match.group(3)
        if name in found:
            raise ValueError(f"{prefix}.{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise ValueError(f"{prefix}.{name} = '{value}' is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no figure for {', '.join(prefix + '.' + name for name in missing)}")
    return found


def problems(text):
    return [line.strip() for line in text.splitlines() if PROBLEM.search(line)]


def read(path, names):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    return figures(path.read_text(errors="replace"), names)
