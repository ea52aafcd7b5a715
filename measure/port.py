import argparse
import os
import sys

from measure import common, sequence, waves

BITS = 4
COLUMNS = ["time", "dvalid"] + [f"dout{i}" for i in range(BITS)]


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


def chosen(seqs, param):
    """The sequence that this run's parameter picks, from SIGNOFF_<PARAM>; the only one without a parameter."""
    if not param:
        if len(seqs) > 1:
            raise ValueError("several sequences need --param to pick one")
        return seqs[0]
    name = f"SIGNOFF_{param.upper()}"
    text = os.environ.get(name)
    if text is None:
        raise ValueError(f"{name} is not set, so no sequence is picked")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} '{text}' is not a number") from None
    if value != int(value) or not 0 <= value < len(seqs):
        raise ValueError(f"{name} = {text} picks none of the {len(seqs)} sequences")
    return seqs[int(value)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.port",
                                     description="Decode DVALID/DOUT reads and count bit errors.")
    parser.add_argument("waves")
    parser.add_argument("seq", nargs="+", help="one sequence, or one for each value of --param")
    parser.add_argument("--param", help="run parameter that picks the sequence (0 for the first)")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--print", dest="show", action="store_true", help="print each read word")
    args = parser.parse_args(argv)

    try:
        vdd = common.supply(args.vdd)
        seq = chosen(args.seq, args.param)
        expected = sequence.expected_reads(sequence.parse(seq))
        got = read_words(waves.read(args.waves, COLUMNS), vdd)
    except ValueError as error:
        print(f"port: {error}", file=sys.stderr)
        return 1

    if args.show:
        for k in range(max(len(got), len(expected))):
            shown = [f"0x{words[k]:X}" if k < len(words) else "-" for words in (got, expected)]
            print(f"read {k}: got {shown[0]} expected {shown[1]}")
    if args.param:
        print(f"port: {args.param} {os.environ[f'SIGNOFF_{args.param.upper()}']} reads {seq}", file=sys.stderr)
    print(f"bit_errors = {bit_errors(got, expected)}")
    print(f"reads = {len(got)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
