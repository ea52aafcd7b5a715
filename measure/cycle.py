import argparse
import sys

from measure import common, port, sequence, settle, stimulus, waves


def last_read_start(ops):
    """T0 of the last access, which must be a read."""
    if ops[-1].kind != "read":
        raise ValueError("the sequence must end with a read")
    return stimulus.access_times(ops)[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.cycle",
                                     description="Read-restore time of the last read, once every read returned its data.")
    parser.add_argument("waves")
    parser.add_argument("seq")
    parser.add_argument("--pairs", required=True, help="blt0:blb0,blt5:blb5")
    parser.add_argument("--wl", required=True)
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    try:
        vdd = common.supply(args.vdd)
        ops = sequence.parse(args.seq)
        pairs = settle.parse_pairs(args.pairs)
        wl = waves.normalise(args.wl)
        data = waves.read(args.waves, port.COLUMNS + [wl] + [name for pair in pairs for name in pair])
        errors = port.bit_errors(port.read_words(data, vdd), sequence.expected_reads(ops))
        if errors:
            raise ValueError(f"{errors} bits read wrong, so the cycle has no valid time")
        trc, worst = settle.cycle_time(data, last_read_start(ops), pairs, wl, vdd)
    except ValueError as error:
        print(f"cycle: {error}", file=sys.stderr)
        return 1

    print(f"cycle: set by {worst}", file=sys.stderr)
    print(f"trc_ns = {trc * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
