import argparse
import sys

import numpy as np

from measure import split, waves

# BENCH PLAN
# Row 0 holds 0x5 in word 0 and is read in the third access, after row 1 took the opposite data.
READ_ACCESS = 2
ROW = 0
ONE_COLUMN, ZERO_COLUMN = 0, 4
MIN_SIGNAL_V = 0.150
RAMP_FLAT_V = 1e-3   # the calibration ramp is taken from where it leaves 0 to where it reaches its top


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


def leakage(level, store, current):
    """Cell leakage at a store level, from the swept store; outside the sweep is an error."""
    if not store[0] <= level <= store[-1]:
        raise ValueError(f"store level {level:.3f} V is outside the leakage sweep ({store[0]:.3f} to {store[-1]:.3f} V)")
    return abs(float(np.interp(level, store, current)))


def tolerated_droop(signal_one, signal_zero, level_one, level_zero):
    """Droop of each level that leaves MIN_SIGNAL_V, with the signal linear in the stored level."""
    if level_one <= level_zero:
        raise ValueError(f"stored 1 at {level_one:.3f} V is not above stored 0 at {level_zero:.3f} V")
    slope = (signal_one + signal_zero) / (level_one - level_zero)
    if slope <= 0:
        raise ValueError("the read signal does not grow with the stored level")
    return (signal_one - MIN_SIGNAL_V) / slope, (signal_zero - MIN_SIGNAL_V) / slope


def measure(data, sweep, template):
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
    order = np.argsort(sweep["leak_store"])
    store, current = sweep["leak_store"][order], sweep["i(vhold)"][order]
    currents = {bit: leakage(levels[bit], store, current) for bit in (1, 0)}
    times = {bit: capacitance * droops[bit] / currents[bit] for bit in (1, 0)}
    return {"capacitance": capacitance, "signals": signals, "levels": levels,
            "droops": droops, "currents": currents, "times": times}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.retention",
                                     description="Retention time from the store, the read signal and the cell's leakage.")
    parser.add_argument("waves")
    parser.add_argument("sweep")
    parser.add_argument("--lines", required=True,
                        help="UP1:DN1 nodes that fire the first inverter; {c} stands for the column")
    args = parser.parse_args(argv)

    try:
        names = ["time", "vpp", "ramp", "i(vramp)", f"xarray.wl{ROW}"]
        for column in (ONE_COLUMN, ZERO_COLUMN):
            names += [f"xarray.xcol{column}.blt", f"xarray.xcol{column}.blb", f"xarray.xcol{column}.xcell{ROW}.store"]
            names += split.lines_of(args.lines, column)
        data = waves.read(args.waves, list(dict.fromkeys(names)))
        sweep = waves.read(args.sweep, ["leak_store", "i(vhold)"])
        found = measure(data, sweep, args.lines)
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
