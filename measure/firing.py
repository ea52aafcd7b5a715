import argparse
import sys

from measure import split, waves

WINDOW = 10e-9  # s, from the rest sample to the latest firing


def signal(data, reads, rest_after, blt, blb, up, down):
    """Split at each read's firing, positive where it has the stored value's sign. The firing
    moment is the split bench's: UP1 or DN1 moving 20 mV the firing way from rest."""
    t = data["time"]
    results = []
    for value, start in reads:
        rest = start + rest_after
        fire = split.firing_time(t, data[up], data[down], rest, rest + WINDOW)
        results.append((value, start, fire, split.signal(t, data[blt], data[blb], value, fire)))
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
                                     description="Bitline split at the moment the first inverter fires.")
    parser.add_argument("waves")
    parser.add_argument("--reads", required=True, help="1@22n,0@42n: stored value and start of each read")
    parser.add_argument("--rest", default="3n", help="rest sample after each read's start")
    parser.add_argument("--name", default="signal_mv")
    args = parser.parse_args(argv)

    try:
        reads = parse_reads(args.reads)
        data = waves.read(args.waves, ["time", "blt", "blb", "up1", "dn1"])
        results = signal(data, reads, seconds(args.rest), "blt", "blb", "up1", "dn1")
    except ValueError as error:
        print(f"firing: {error}", file=sys.stderr)
        return 1

    for value, start, fire, value_mv in ((v, s, f, x * 1e3) for v, s, f, x in results):
        print(f"firing: read of a stored {value} from {start * 1e9:.2f} ns fires at {fire * 1e9:.3f} ns "
              f"with {value_mv:.1f} mV", file=sys.stderr)
    print(f"{args.name} = {min(x for *_, x in results) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
