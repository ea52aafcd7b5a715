import argparse
import sys

import numpy as np

from measure import common, schedule, settle, waves

FIRE_STEP = 0.020
SPLIT_FRACTION = 0.9
WL_HIGH_FRACTION = 0.9


def parse_accesses(text):
    """Expected data of each access: ('write', value) or ('read', value of the last write)."""
    accesses = []
    value = None
    for item in text.split(","):
        item = item.strip().upper()
        if item in ("W0", "W1"):
            value = int(item[1])
            accesses.append(("write", value))
        elif item == "R":
            if value is None:
                raise ValueError("a read comes before any write in --accesses")
            accesses.append(("read", value))
        else:
            raise ValueError(f"bad access '{item}' in --accesses (want W0, W1 or R)")
    return accesses


def firing_time(t, lines, start, stop):
    """First moment in [start, stop) where any sense line leaves its level at start by FIRE_STEP."""
    window = (t >= start) & (t < stop)
    if not np.any(window):
        raise ValueError(f"no samples between {start:g} and {stop:g} s")
    earliest = None
    for line in lines:
        rest = waves.value_at(t, line, start)
        moved = np.flatnonzero(window & (np.abs(line - rest) >= FIRE_STEP))
        if len(moved) and (earliest is None or t[moved[0]] < earliest):
            earliest = float(t[moved[0]])
    return earliest


def wordline_fall(t, wl, start, stop):
    """Last moment before the word line leaves its high level in [start, stop)."""
    window = (t >= start) & (t < stop)
    if not np.any(window):
        raise ValueError(f"no samples between {start:g} and {stop:g} s")
    peak = float(np.max(wl[window]))
    falls = waves.crossings(t[window], wl[window], WL_HIGH_FRACTION * peak, "fall")
    if not len(falls):
        raise ValueError(f"word line does not fall between {start:g} and {stop:g} s")
    return float(falls[0]), peak


def measure(data, accesses, t0, times, pairs, fire, vblp, wl, vdd, vpp):
    t = data["time"]
    half = vdd / 2
    period = times["taccess"]
    stop = t0 + len(accesses) * period
    if t[-1] < stop:
        raise ValueError(f"waves end at {t[-1]:g} s, before the last access ends at {stop:g} s")

    firing, vblp_errors, settled, pair_splits = [], [], {0: [], 1: []}, []
    for k, (kind, value) in enumerate(accesses):
        start, end = t0 + k * period, t0 + (k + 1) * period
        end_vblp = waves.value_at(t, data[vblp], end)
        vblp_errors.append(end_vblp - half)
        if kind != "read":
            continue

        # split before the word line falls, with the sign of the data
        fall, peak = wordline_fall(t, data[wl], start, end)
        if peak < vpp / 2:
            raise ValueError(f"access {k}: word line peaks at {peak:.3f} V, under VPP/2")
        sign = 1 if value else -1
        for blt, blb in pairs:
            split = sign * (waves.value_at(t, data[blt], fall) - waves.value_at(t, data[blb], fall))
            if split < SPLIT_FRACTION * vdd:
                raise ValueError(f"access {k}: {blt}:{blb} split {split * 1e3:.0f} mV before the word line "
                                 f"fell, under {SPLIT_FRACTION:g} VDD")

        # precharge level at firing: BLB carries no cell, so it shows the level the signal rides on
        moment = firing_time(t, [data[name] for name in fire], start + times["tsae_rise"], end)
        if moment is None:
            raise ValueError(f"access {k}: no sense line moved by {FIRE_STEP * 1e3:.0f} mV")
        level = waves.value_at(t, data[vblp], moment)
        vblp_errors.append(level - half)
        firing += [waves.value_at(t, data[blb], moment) - level for _, blb in pairs]

        # level at the end of the last read of a run
        last = k + 1 == len(accesses) or accesses[k + 1][0] != "read"
        if last:
            for blt, blb in pairs:
                high, low = waves.value_at(t, data[blt], end), waves.value_at(t, data[blb], end)
                settled[value].append((high + low) / 2 - half)
                pair_splits.append(abs(high - low))

    if not firing:
        raise ValueError("no reads in --accesses")
    figures = {}
    for value, name in ((1, "ones_mv"), (0, "zeros_mv")):
        if settled[value]:
            figures[name] = worst(settled[value]) * 1e3
    figures["worst_mv"] = max(abs(value) for value in figures.values())
    figures["pair_mv"] = max(pair_splits) * 1e3
    figures["firing_mv"] = worst(firing) * 1e3
    # a row bounds the magnitude, so the sign goes in a figure of its own
    figures["vblp_signed_mv"] = worst(vblp_errors) * 1e3
    figures["vblp_mv"] = abs(figures["vblp_signed_mv"])
    return figures


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.precharge",
                                     description="Precharge level after runs of back-to-back reads.")
    parser.add_argument("waves")
    parser.add_argument("--accesses", required=True, help="W1,R,R,W0,R")
    parser.add_argument("--t0", type=float, required=True, help="T0 of the first access, s")
    parser.add_argument("--pairs", required=True, help="blt0:blb0,blt15:blb15")
    parser.add_argument("--fire", required=True, help="up1,dn1")
    parser.add_argument("--vblp", required=True)
    parser.add_argument("--wl", required=True)
    parser.add_argument("--schedule", default=str(schedule.DEFAULT))
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    try:
        vdd = common.supply(args.vdd)
        times = schedule.read(args.schedule)
        accesses = parse_accesses(args.accesses)
        pairs = settle.parse_pairs(args.pairs)
        fire = [waves.normalise(name) for name in args.fire.split(",") if name.strip()]
        if not fire:
            raise ValueError("no sense line in --fire")
        vblp, wl = waves.normalise(args.vblp), waves.normalise(args.wl)
        names = ["time", "vpp", vblp, wl] + fire + [name for pair in pairs for name in pair]
        data = waves.read(args.waves, names)
        vpp = float(data["vpp"][0])
        figures = measure(data, accesses, args.t0, times, pairs, fire, vblp, wl, vdd, vpp)
    except ValueError as error:
        print(f"precharge: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
