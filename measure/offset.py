import argparse
import sys

import numpy as np

from measure import common, waves

REST_AT = 3.5e-9      # s after T0, before sae reaches the lines
DECIDE_AT = 12.5e-9   # s after T0, WL fall
MOVED = 0.005         # V, a sense line has left rest
BRACKET = 0.001       # V, the bisection's resolution
DATA = 0.1            # V, the least neighbours' data step that names a case
COLUMNS = ["xcol.blt", "xcol.blb", "xcol.xamp.up1", "xcol.xamp.dn1", "signal_step", "data_step", "search", "split"]


def firing_time(t, up, dn, start, end):
    """First time in [start, end] at which UP1 or DN1 leaves its level at start by MOVED."""
    window = (t >= start) & (t <= end)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"no samples between {start:g} and {end:g} s")
    tw, uw, dw = t[window], up[window], dn[window]
    up_rest, dn_rest = np.interp(start, t, up), np.interp(start, t, dn)
    times = list(waves.crossings(tw, uw, up_rest + MOVED, "rise"))
    times += list(waves.crossings(tw, dw, dn_rest - MOVED, "fall"))
    if not times:
        raise ValueError(f"neither UP1 nor DN1 moved between {start:g} and {end:g} s")
    return min(times)


def accesses(data, t0, period):
    """Number of accesses in the run, access 0 included: the deck stops at the end of the last one."""
    span = (data["time"][-1] - t0) / period
    count = int(np.floor(span + 1e-6))
    if count < 2:
        raise ValueError(f"the run holds {span:.2f} accesses, no trial")
    return count


def cases(data, t0, period, count, names):
    """The trial accesses of each case's last search, in run order. The neighbours' data step is
    positive in the first case and negative in the second, each case's accesses follow one
    another, and the search source holds the number of the search that a trial belongs to. A
    case's earlier searches are windows that the boundary lay outside, and are not read."""
    t = data["time"]
    groups = {}
    last = 0
    for access in range(1, count):
        start = t0 + access * period + REST_AT
        value = waves.value_at(t, data["data_step"], start)
        if abs(value) < DATA:
            raise ValueError(f"access {access} has no neighbours' data step ({value * 1e3:.1f} mV)")
        search = waves.value_at(t, data["search"], start)
        if abs(search - round(search)) > 0.01 or round(search) < 1:
            raise ValueError(f"access {access} carries no search number ({search:g})")
        search = round(search)
        if search < last:
            raise ValueError(f"access {access} returns to search {search} after search {last}")
        last = search
        number = 0 if value > 0 else 1
        if number >= len(names):
            raise ValueError(f"access {access} belongs to no case of {','.join(names)}")
        if number < max(groups, default=0):
            raise ValueError(f"access {access} returns to case {names[number]} after a later case")
        groups.setdefault(number, {}).setdefault(search, []).append(access)
    chosen = []
    for number, name in enumerate(names):
        searches = groups.get(number, {})
        final = searches[max(searches)] if searches else []
        if len(final) < 2:
            raise ValueError(f"case {name} has fewer than two trials in its last search")
        chosen.append(final)
    return chosen


def trials(data, t0, period, numbers, vdd):
    """(injected step, decision, BLT - BLB at firing, BLT - VDD/2 at firing) of each access."""
    t = data["time"]
    found = []
    for access in numbers:
        start = t0 + access * period
        fire = firing_time(t, data["xcol.xamp.up1"], data["xcol.xamp.dn1"], start + REST_AT, start + DECIDE_AT)
        decided = waves.value_at(t, data["split"], start + DECIDE_AT)
        if abs(decided) < vdd / 6:
            raise ValueError(f"access {access} split only {decided * 1e3:.1f} mV by T5, under VDD/6")
        blt = waves.value_at(t, data["xcol.blt"], fire)
        blb = waves.value_at(t, data["xcol.blb"], fire)
        step = waves.value_at(t, data["signal_step"], start + REST_AT)
        found.append((step, decided > 0, blt - blb, blt - vdd / 2))
    return found


def boundary(found, gain):
    """Offset of one bisection: the larger in magnitude of BLT - BLB and BLT - VDD/2, each the
    mean of the lowest trial that resolved high and the highest that resolved low. gain is the
    injection source's volts for each volt of trial."""
    high = [trial for trial in found if trial[1]]
    low = [trial for trial in found if not trial[1]]
    if not high or not low:
        raise ValueError("every trial resolved the same way, so the boundary is outside the bracket")
    lowest_high = min(high, key=lambda trial: trial[0])
    highest_low = max(low, key=lambda trial: trial[0])
    if lowest_high[0] <= highest_low[0]:
        raise ValueError("a trial resolved high below one that resolved low")
    step = (lowest_high[0] - highest_low[0]) / gain
    if step > BRACKET * 1.0001:
        raise ValueError(f"the boundary trials are {step * 1e3:.2f} mV apart, not within 1 mV")
    width = lowest_high[2] - highest_low[2]
    split = (lowest_high[2] + highest_low[2]) / 2
    level = (lowest_high[3] + highest_low[3]) / 2
    offset = split if abs(split) >= abs(level) else level
    return offset, split, level, width


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.offset",
                                     description="Amplifier offset from a bisection run as consecutive accesses.")
    parser.add_argument("waves")
    parser.add_argument("--cases", default="ones,zeros",
                        help="names of the cases in run order: neighbours' data step positive, then negative")
    parser.add_argument("--t0", type=float, default=1e-9)
    parser.add_argument("--period", type=float, default=20e-9)
    parser.add_argument("--gain", type=float, required=True, help="injection volts for each volt of trial")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    try:
        vdd = common.supply(args.vdd)
        names = [name for name in args.cases.split(",") if name]
        if not 1 <= len(names) <= 2:
            raise ValueError("need one or two cases")
        data = waves.read(args.waves, COLUMNS)
        count = accesses(data, args.t0, args.period)
        results = {}
        for name, numbers in zip(names, cases(data, args.t0, args.period, count, names)):
            results[name] = boundary(trials(data, args.t0, args.period, numbers, vdd), args.gain)
    except ValueError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    worst = max(results.values(), key=lambda result: abs(result[0]))
    print(f"offset_mv = {worst[0] * 1e3:.3f}")
    for name, (offset, split, level, width) in results.items():
        print(f"offset_{name}_mv = {offset * 1e3:.3f}")
        print(f"split_{name}_mv = {split * 1e3:.3f}")
        print(f"level_{name}_mv = {level * 1e3:.3f}")
        print(f"bracket_{name}_mv = {width * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
