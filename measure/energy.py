import argparse
import sys

import numpy as np

from measure import common, port, sequence, stimulus, waves

ACCESS_S = 20e-9
RAILS = {"row_pj": ["vdd", "vpp"], "logic_pj": ["vddl"]}


def rail_energy(data, rails, start, stop):
    """Energy drawn from the named sources between start and stop, in joules."""
    t = data["time"]
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the waves ({t[0]:g} to {t[-1]:g} s)")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    total = 0.0
    # ngspice gives a source's current flowing into its positive node, so power out is -v*i
    for rail in rails:
        power = -np.interp(grid, t, data[rail]) * np.interp(grid, t, data[f"i({rail})"])
        total += float(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.energy",
                                     description="Energy of the last access from the array's and the sequencer's rails.")
    parser.add_argument("waves")
    parser.add_argument("seq")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    try:
        vdd = common.supply(args.vdd)
        ops = sequence.parse(args.seq)
        names = port.COLUMNS + [name for rails in RAILS.values() for rail in rails for name in (rail, f"i({rail})")]
        data = waves.read(args.waves, names)
        errors = port.bit_errors(port.read_words(data, vdd), sequence.expected_reads(ops))
        if errors:
            raise ValueError(f"{errors} bits read wrong, so the access is not a working read")
        start = stimulus.access_times(ops)[-1]
        figures = {name: rail_energy(data, rails, start, start + ACCESS_S) for name, rails in RAILS.items()}
    except ValueError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1

    for name, joules in figures.items():
        print(f"{name} = {joules * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
