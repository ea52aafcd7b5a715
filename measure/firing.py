import argparse
import sys

import numpy as np

from measure import waves

LEAVE = 0.020  # V, a sense line that has moved this far from rest has fired
WINDOW = 10e-9  # s, from the rest sample to the latest firing


def firing_time(t, lines, rest):
    """First time after rest where any sense line has left its level at rest by LEAVE."""
    first = None
    for line in lines:
        level = waves.value_at(t, line, rest)
        after = t >= rest
        moved = np.abs(line[after] - level) - LEAVE
        hits = np.flatnonzero(moved >= 0)
        if not len(hits):
            continue
        k = np.flatnonzero(after)[hits[0]]
        if k == 0 or t[k] == rest:
            when = float(t[k])
        else:
            # interpolate between the last sample inside the band and the first outside it
            m0, m1 = abs(line[k - 1] - level) - LEAVE, abs(line[k] - level) - LEAVE
            when = float(t[k - 1] + (t[k] - t[k - 1]) * (-m0) / (m1 - m0)) if m1 != m0 else float(t[k])
        first = when if first is None else min(first, when)
    if first is None or first > rest + WINDOW:
        raise ValueError(f"no sense line leaves its rest level by {LEAVE * 1e3:.0f} mV within "
                         f"{WINDOW * 1e9:.0f} ns of {rest * 1e9:.3f} ns")
    return first


def signal(data, reads, rest_after, blt, blb, sense):
    """Signed split at each read's firing, positive where it has the stored value's sign."""
    t = data["time"]
    results = []
    for value, start in reads:
        rest = start + rest_after
        fire = firing_time(t, [data[name] for name in sense], rest)
        split = waves.value_at(t, data[blt], fire) - waves.value_at(t, data[blb], fire)
        results.append((value, start, fire, split if value else -split))
    return results


def parse_reads(text):
    """'1@22n,0@42n': the stored value and the start of each read."""
    reads = []
    for item in text.split(","):
        parts = item.strip().split("@")
        if len(parts) != 2 or parts[0] not in ("0", "1"):
            raise ValueError(f"bad read '{item}' in --reads (want VALUE@TIME, value 0 or 1)")
        reads.append((int(parts[0]), seconds(parts[1])))
    return reads


def seconds(text):
    text = text.strip().lower()
    scale = {"n": 1e-9, "p": 1e-12, "u": 1e-6}.get(text[-1:], None)
    try:
        return float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        raise ValueError(f"bad time '{text}'") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.firing",
                                     description="Bitline split at the moment the first sense line fires.")
    parser.add_argument("waves")
    parser.add_argument("--reads", required=True, help="1@22n,0@42n: stored value and start of each read")
    parser.add_argument("--rest", default="3n", help="rest sample after each read's start")
    parser.add_argument("--blt", default="blt")
    parser.add_argument("--blb", default="blb")
    parser.add_argument("--sense", default="up1,dn1")
    parser.add_argument("--name", default="signal_mv")
    args = parser.parse_args(argv)

    try:
        reads = parse_reads(args.reads)
        blt, blb = waves.normalise(args.blt), waves.normalise(args.blb)
        sense = [waves.normalise(name) for name in args.sense.split(",") if name.strip()]
        if not sense:
            raise ValueError("no sense lines in --sense")
        data = waves.read(args.waves, ["time", blt, blb] + sense)
        results = signal(data, reads, seconds(args.rest), blt, blb, sense)
    except ValueError as error:
        print(f"firing: {error}", file=sys.stderr)
        return 1

    for value, start, fire, split in results:
        print(f"firing: read of a stored {value} from {start * 1e9:.2f} ns fires at {fire * 1e9:.3f} ns "
              f"with {split * 1e3:.1f} mV", file=sys.stderr)
    print(f"{args.name} = {min(split for *_, split in results) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
