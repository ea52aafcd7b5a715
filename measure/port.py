import argparse
import sys

from measure import common, sequence, waves

BITS = 4
COLUMNS = ["time", "clk", "dvalid"] + [f"dout{i}" for i in range(BITS)]


def pulses(t, dvalid, vdd):
    """(rise, fall) of each DVALID pulse; a pulse still high at the end is dropped."""
    rises = waves.crossings(t, dvalid, vdd / 2, "rise")
    falls = waves.crossings(t, dvalid, vdd / 2, "fall")
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            found.append((rise, later[0]))
    return found


def read_words(data, vdd):
    t = data["time"]
    words = []
    # sample mid-pulse
    for rise, fall in pulses(t, data["dvalid"], vdd):
        middle = (rise + fall) / 2
        word = 0
        for i in range(BITS):
            if waves.value_at(t, data[f"dout{i}"], middle) > vdd / 2:
                word |= 1 << i
        words.append(word)
    return words


def bit_errors(got, expected):
    pairs = sum(bin(a ^ b).count("1") for a, b in zip(got, expected))
    return pairs + BITS * abs(len(got) - len(expected))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.port",
                                     description="Decode DVALID/DOUT reads and count bit errors.")
    parser.add_argument("waves")
    parser.add_argument("seq")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--print", dest="show", action="store_true", help="print each read word")
    args = parser.parse_args(argv)

    try:
        vdd = common.supply(args.vdd)
        expected = sequence.expected_reads(sequence.parse(args.seq))
        got = read_words(waves.read(args.waves, COLUMNS), vdd)
    except ValueError as error:
        print(f"port: {error}", file=sys.stderr)
        return 1

    if args.show:
        for k in range(max(len(got), len(expected))):
            shown = [f"0x{words[k]:X}" if k < len(words) else "-" for words in (got, expected)]
            print(f"read {k}: got {shown[0]} expected {shown[1]}")
    print(f"bit_errors = {bit_errors(got, expected)}")
    print(f"reads = {len(got)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
