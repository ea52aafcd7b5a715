import argparse
import re
import sys

import numpy as np

from measure import split, waves

# BENCH PLAN
# Row 0 holds 0x5 in word 0 and is read in the third access, after row 1 took the opposite data.
READ_ACCESS = 2
ROW = 0
ONE_COLUMN, ZERO_COLUMN = 0, 4
MIN_SIGNAL_V = 0.150
RAMP_FLAT_V = 1e-3   # V, the calibration ramp is taken from where it leaves 0 to where it reaches its top
LEAK_GAP_V = 0.05    # V, widest step of the leakage grid that a level may fall in


def store_capacitance(t, ramp, current):
    """Charge over voltage across the calibration ramp, from its first move to its top."""
    top = float(np.max(ramp))
    if top - float(ramp[0]) < 10 * RAMP_FLAT_V:
        raise ValueError("the calibration ramp does not move")
    start = t[np.nonzero(ramp > ramp[0] + RAMP_FLAT_V)[0][0] - 1]
    stop = t[np.nonzero(ramp >= top - RAMP_FLAT_V)[0][0]]
    inside = (t >= start) & (t <= stop)
    times, currents = t[inside], current[inside]
    charge = float(np.sum((currents[1:] + currents[:-1]) * np.diff(times)) / 2)
    swing = waves.value_at(t, ramp, stop) - waves.value_at(t, ramp, start)
    return abs(charge / swing)


def leakage_grid(data):
    """(store level, leakage current) of the held probe cells, sorted by level, from the last sample."""
    names = sorted(name for name in data if re.fullmatch(r"leak_[a-z]+\d+", name))
    if len(names) < 2:
        raise ValueError("fewer than two leakage cells in the waves")
    missing = [f"i(v{name})" for name in names if f"i(v{name})" not in data]
    if missing:
        raise ValueError(f"no column {', '.join(missing)}")
    levels = np.array([data[name][-1] for name in names])
    currents = np.array([data[f"i(v{name})"][-1] for name in names])
    order = np.argsort(levels)
    return levels[order], currents[order]


def leakage(level, store, current):
    """Cell leakage at a store level, between the two nearest grid levels. Where both carry current
    the same way, log|I| is interpolated, since subthreshold and junction currents are exponential."""
    if not store[0] <= level <= store[-1]:
        raise ValueError(f"store level {level:.3f} V is outside the leakage grid ({store[0]:.3f} to {store[-1]:.3f} V)")
    upper = max(int(np.searchsorted(store, level, side="left")), 1)
    lower = upper - 1
    gap = store[upper] - store[lower]
    if gap > LEAK_GAP_V:
        raise ValueError(f"store level {level:.3f} V falls in a {gap * 1e3:.0f} mV gap of the leakage grid")
    share = (level - store[lower]) / gap
    low, high = current[lower], current[upper]
    if low * high > 0:
        return float(np.exp(np.log(abs(low)) + share * (np.log(abs(high)) - np.log(abs(low)))))
    return abs(float(low + share * (high - low)))


def tolerated_droop(signal_one, signal_zero, level_one, level_zero):
    """Droop of each level that leaves MIN_SIGNAL_V, with the signal linear in the stored level."""
    if level_one <= level_zero:
        raise ValueError(f"stored 1 at {level_one:.3f} V is not above stored 0 at {level_zero:.3f} V")
    slope = (signal_one + signal_zero) / (level_one - level_zero)
    if slope <= 0:
        raise ValueError("the read signal does not grow with the stored level")
    # A read already under the bound tolerates no droop, so its retention is zero, not negative.
    return max(0.0, (signal_one - MIN_SIGNAL_V) / slope), max(0.0, (signal_zero - MIN_SIGNAL_V) / slope)


def measure(data, template):
    t = data["time"]
    start, stop = split.window(READ_ACCESS)
    rest = split.wordline_on(t, data[f"xarray.wl{ROW}"], float(data["vpp"][0]), start, stop, split.WORDLINE_UP)
    signals = {}
    levels = {}
    for column, bit in ((ONE_COLUMN, 1), (ZERO_COLUMN, 0)):
        up, down = (data[name] for name in split.lines_of(template, column))
        fire = split.firing_time(t, up, down, rest, stop)
        signals[bit] = split.signal(t, data[f"xarray.xcol{column}.blt"], data[f"xarray.xcol{column}.blb"], bit, fire)
        levels[bit] = waves.value_at(t, data[f"xarray.xcol{column}.xcell{ROW}.store"], start)

    capacitance = store_capacitance(t, data["ramp"], data["i(vramp)"])
    droops = dict(zip((1, 0), tolerated_droop(signals[1], signals[0], levels[1], levels[0])))
    store, current = leakage_grid(data)
    currents = {bit: leakage(levels[bit], store, current) for bit in (1, 0)}
    times = {bit: capacitance * droops[bit] / currents[bit] for bit in (1, 0)}
    return {"capacitance": capacitance, "signals": signals, "levels": levels,
            "droops": droops, "currents": currents, "times": times}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.retention",
                                     description="Retention time from the store, the read signal and the cell's leakage.")
    parser.add_argument("waves")
    parser.add_argument("--lines", required=True,
                        help="UP1:DN1 nodes that fire the first inverter; {c} stands for the column")
    args = parser.parse_args(argv)

    try:
        names = ["time", "vpp", "ramp", "i(vramp)", f"xarray.wl{ROW}"]
        for column in (ONE_COLUMN, ZERO_COLUMN):
            names += [f"xarray.xcol{column}.blt", f"xarray.xcol{column}.blb", f"xarray.xcol{column}.xcell{ROW}.store"]
            names += split.lines_of(args.lines, column)
        data = waves.read(args.waves, list(dict.fromkeys(names)))
        found = measure(data, args.lines)
    except ValueError as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1

    for bit in (1, 0):
        print(f"retention: stored {bit} at {found['levels'][bit]:.3f} V, signal {found['signals'][bit] * 1e3:.1f} mV, "
              f"droop {found['droops'][bit] * 1e3:.0f} mV, leakage {found['currents'][bit] * 1e12:.3f} pA",
              file=sys.stderr)
    print(f"store_ff = {found['capacitance'] * 1e15:.3f}")
    print(f"leak1_pa = {found['currents'][1] * 1e12:.4f}")
    print(f"leak0_pa = {found['currents'][0] * 1e12:.4f}")
    print(f"retention_us = {min(found['times'].values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
