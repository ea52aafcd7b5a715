import re
from dataclasses import dataclass

from measure import logic

FAILURE = re.compile(r"^records_bench: ([0-9.]+) ns: row (\d+) column (\d+) read ([01xz]), expected ([01])$")
NAMES = ("reads", "bit_errors")


def figures(text, names=NAMES):
    """Each named figure that the bench printed as "records.NAME = COUNT", exactly once."""
    found = logic.figures(text, names, prefix="records")
    if "reads" in found and found["reads"] == 0:
        raise ValueError("the bench read nothing")
    return found


def failures(text):
    """The cells the bench reported wrong, in the order it read them: (ns, row, column, read, expected)."""
    found = []
    for line in text.splitlines():
        match = FAILURE.match(line.strip())
        if match:
            found.append((float(match.group(1)), int(match.group(2)), int(match.group(3)), match.group(4), int(match.group(5))))
    return found


# HOLD SEARCH

class SearchError(Exception):
    pass


@dataclass
class Hold:
    passed: float      # longest gap that passed, None where the first one failed
    failed: float      # shortest gap that failed
    trials: int


def search(passes, first, doublings, bisections):
    """Bracket the gap at which passes() first turns false: from `first`, double up to
    `doublings` times until a gap fails, then halve the bracket `bisections` times."""
    if first <= 0 or doublings < 1 or bisections < 0:
        raise SearchError("the search needs a positive first gap and at least one doubling")
    trials = 1
    if not passes(first):
        return Hold(None, first, trials)
    low = first
    for _ in range(doublings):
        high = 2.0 * low
        trials += 1
        if not passes(high):
            break
        low = high
    else:
        raise SearchError(f"no failure up to {low:g} after {doublings} doublings")
    for _ in range(bisections):
        middle = (low + high) / 2.0
        trials += 1
        if passes(middle):
            low = middle
        else:
            high = middle
    return Hold(low, high, trials)


def shortest(holds):
    """The corner whose hold failed first, by its shortest failing gap."""
    if not holds:
        raise ValueError("no hold time to compare")
    return min(holds, key=lambda corner: holds[corner].failed)
