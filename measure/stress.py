import argparse
import sys

import numpy as np

from measure import waves


def peak(data, nodes):
    """Largest voltage between any two of the nodes at one instant, and the time and pair
    where it occurs. VSS is node 0 and is always one of them."""
    if len(nodes) < 1:
        raise ValueError("need at least one node")
    levels = np.vstack([np.zeros_like(data["time"])] + [data[node] for node in nodes])
    names = ["0"] + list(nodes)
    span = levels.max(axis=0) - levels.min(axis=0)
    at = int(np.argmax(span))
    high, low = int(np.argmax(levels[:, at])), int(np.argmin(levels[:, at]))
    return float(span[at]), float(data["time"][at]), names[high], names[low]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.stress",
                                     description="Largest voltage across the thin-oxide devices among the given nodes.")
    parser.add_argument("waves")
    parser.add_argument("--nodes", required=True, help="nodes joined by commas, the supply among them")
    args = parser.parse_args(argv)

    nodes = [waves.normalise(node) for node in args.nodes.split(",") if node.strip()]
    try:
        data = waves.read(args.waves, ["time"] + nodes)
        value, time, high, low = peak(data, nodes)
    except ValueError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    print(f"stress: {value:.4f} V from {low} to {high} at {time * 1e9:.3f} ns", file=sys.stderr)
    print(f"peak_v = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
