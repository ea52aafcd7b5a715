import argparse
import sys

from measure import split, waves

WINDOW = 10e-9  # s, from the rest sample to the latest firing
ACCESS = 20e-9  # s, one access, within which the held-off read's wordline rises and falls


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


def held_off_time(data, value, start, blt, blb, wordline, rail):
    """Wordline-to-split time of a read with the amplifier held off, as the split bench takes
    it: the wordline at 10% of VPP to the split, signed the stored value's way, at 90% of its
    level where the wordline falls through half of VPP."""
    t = data["time"]
    vpp = waves.value_at(t, data[rail], start)
    if vpp <= 0:
        raise ValueError(f"no wordline rail at {start * 1e9:.2f} ns ({vpp:.3f} V)")
    signed = (data[blt] - data[blb]) * (1 if value == 1 else -1)
    return split.split_time(t, signed, data[wordline], vpp, start, start + ACCESS)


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
    parser.add_argument("--held-off", help="1@122n: stored value and start of a read with the amplifier held off, "
                        "which prints wl_to_split_ns from the columns wl and rail")
    args = parser.parse_args(argv)

    try:
        reads = parse_reads(args.reads)
        held = parse_reads(args.held_off) if args.held_off else []
        if len(held) > 1:
            raise ValueError("--held-off takes one read")
        columns = ["time", "blt", "blb", "up1", "dn1"] + (["wl", "rail"] if held else [])
        data = waves.read(args.waves, columns)
        results = signal(data, reads, seconds(args.rest), "blt", "blb", "up1", "dn1")
        times = [held_off_time(data, value, start, "blt", "blb", "wl", "rail") for value, start in held]
    except ValueError as error:
        print(f"firing: {error}", file=sys.stderr)
        return 1

    for value, start, fire, value_mv in ((v, s, f, x * 1e3) for v, s, f, x in results):
        print(f"firing: read of a stored {value} from {start * 1e9:.2f} ns fires at {fire * 1e9:.3f} ns "
              f"with {value_mv:.1f} mV", file=sys.stderr)
    print(f"{args.name} = {min(x for *_, x in results) * 1e3:.2f}")
    for time in times:
        print(f"wl_to_split_ns = {time * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
