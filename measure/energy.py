import argparse
import sys

import numpy as np

from measure import common, port, sequence, stimulus, supplies, waves

ACCESS_S = 20e-9
RAILS = {"row_pj": ["vdd", "vpp"], "logic_pj": ["vddl"]}
# the blocks' share may differ from the row energy by this much before a block is taken as unprobed
UNACCOUNTED = 0.01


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


def probe_energy(data, rail, group, start, stop):
    """Energy that one block draws from one rail through its probe, in joules."""
    t = data["time"]
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    # the probe runs from the rail into the block, so its current is the block's draw
    power = np.interp(grid, t, data[rail]) * np.interp(grid, t, data[f"i({supplies.probe(rail, group)})"])
    return float(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2)


def breakdown(data, start, stop):
    return {f"{group}_{rail}_pj": probe_energy(data, rail, group, start, stop)
            for group in supplies.GROUPS for rail in supplies.RAILS}


def probe_columns():
    return [f"i({supplies.probe(rail, group)})" for group in supplies.GROUPS for rail in supplies.RAILS]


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
        data = waves.read(args.waves, names + probe_columns())
        errors = port.bit_errors(port.read_words(data, vdd), sequence.expected_reads(ops))
        if errors:
            raise ValueError(f"{errors} bits read wrong, so the access is not a working read")
        start = stimulus.access_times(sequence.accesses(ops))[-1]
        figures = {name: rail_energy(data, rails, start, start + ACCESS_S) for name, rails in RAILS.items()}
        blocks = breakdown(data, start, start + ACCESS_S)
        unaccounted = figures["row_pj"] - sum(blocks.values())
        if abs(unaccounted) > UNACCOUNTED * abs(figures["row_pj"]):
            raise ValueError(f"the blocks account for {sum(blocks.values()) * 1e12:.4f} of {figures['row_pj'] * 1e12:.4f} pJ, "
                             "so VDD or VPP reaches a block past its probe")
        figures.update(blocks)
    except ValueError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1

    for name, joules in figures.items():
        print(f"{name} = {joules * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
