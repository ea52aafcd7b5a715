import argparse
import sys

import numpy as np

from measure import common, waves

WL_LOW = 0.3
PAIR_SPLIT = 0.010
PAIR_OFFSET = 0.020


def wordline_fall(t, wl, start):
    """Last downward crossing of WL_LOW after start."""
    falls = waves.crossings(t, wl, WL_LOW, "fall")
    falls = falls[falls >= start]
    if not len(falls):
        raise ValueError(f"word line never falls below {WL_LOW} V after {start:g} s")
    if wl[-1] > WL_LOW:
        raise ValueError(f"word line is above {WL_LOW} V at the end of the waves")
    return float(falls[-1])


def pair_settle(t, blt, blb, vdd, start):
    """First sample after start from which the pair stays equalised to the end."""
    window = t >= start
    t, blt, blb = t[window], blt[window], blb[window]
    if not len(t):
        raise ValueError(f"no samples after {start:g} s")
    middle = vdd / 2
    settled = ((np.abs(blt - blb) <= PAIR_SPLIT)
               & (np.abs(blt - middle) <= PAIR_OFFSET)
               & (np.abs(blb - middle) <= PAIR_OFFSET))
    if not settled[-1]:
        raise ValueError(f"bit lines not equalised at the last sample ({t[-1]:g} s): "
                         f"{blt[-1]:.4f} V and {blb[-1]:.4f} V")
    unsettled = np.flatnonzero(~settled)
    return float(t[unsettled[-1] + 1] if len(unsettled) else t[0])


def cycle_time(data, start, pairs, wl, vdd):
    """Read-restore time from start, and the pair or word line that set it."""
    t = data["time"]
    if not t[0] <= start <= t[-1]:
        raise ValueError(f"start {start:g} s is outside the waves ({t[0]:g} to {t[-1]:g} s)")
    # word line, then each pair
    end, worst = wordline_fall(t, data[wl], start), wl
    for blt, blb in pairs:
        settle = pair_settle(t, data[blt], data[blb], vdd, start)
        if settle > end:
            end, worst = settle, f"{blt}:{blb}"
    return end - start, worst


def parse_pairs(text):
    pairs = []
    for item in text.split(","):
        names = item.split(":")
        if len(names) != 2 or not all(name.strip() for name in names):
            raise ValueError(f"bad pair '{item}' in --pairs (want blt:blb,...)")
        pairs.append(tuple(waves.normalise(name) for name in names))
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.settle",
                                     description="Read-restore cycle time from word line and bit-line pairs.")
    parser.add_argument("waves")
    parser.add_argument("--start", type=float, required=True, help="clock edge that starts the read, s")
    parser.add_argument("--pairs", required=True, help="blt0:blb0,blt5:blb5")
    parser.add_argument("--wl", required=True)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--name", default="trc_ns")
    args = parser.parse_args(argv)

    try:
        vdd = common.supply(args.vdd)
        pairs = parse_pairs(args.pairs)
        wl = waves.normalise(args.wl)
        data = waves.read(args.waves, ["time", wl] + [name for pair in pairs for name in pair])
        trc, worst = cycle_time(data, args.start, pairs, wl, vdd)
    except ValueError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    print(f"settle: set by {worst}", file=sys.stderr)
    print(f"{args.name} = {trc * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
