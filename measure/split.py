import argparse
import sys

import numpy as np

from measure import waves

# BENCH PLAN
# Word 0 of rows 3 and 5 (columns 0, 4, 8 and 12) holds opposite data, so the read after a
# restore and the held-off read follow an access that left the opposite split on their bitlines.
FIRST_S = 2e-9
ACCESS_S = 20e-9
COLUMNS = (0, 4, 8, 12)
WORDS = {3: 0x5, 5: 0xA}
READS = {"after_write": (2, 5), "after_restore": (3, 3)}
HELD_OFF = (4, 5)

FIRE_V = 0.020      # V, a firing line that has moved this far from its rest has fired
WORDLINE_ON = 0.1   # share of VPP that starts the wordline-to-split time
# The wordline's edge kicks the floating lines by about 20 mV (tt -40 C), so they are at rest
# only once it is up.
WORDLINE_UP = 0.9
# The floating UP1 and DN1 follow BLT through the first inverter's gates during charge sharing,
# the firing way for either stored value (75 mV on UP1 in the split bench at fs 85 C,
# schematic), so their rest is taken at the sae edge, before which nothing can fire.
SAE_SHARE = 0.5     # share of the sae swing
WORDLINE_OFF = 0.5  # share of VPP, falling, where the settled split is taken
SETTLED = 0.9


def stored(row, column):
    return WORDS[row] >> (column // 4) & 1


def window(access):
    start = FIRST_S + access * ACCESS_S
    return start, start + ACCESS_S


def first_crossing(t, y, level, direction, start, stop, what):
    times = waves.crossings(t, y, level, direction)
    times = times[(times > start) & (times < stop)]
    if not len(times):
        raise ValueError(f"{what} never crosses {level:.4g} ({direction}) between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(times[0])


def wordline_on(t, wordline, vpp, start, stop, share=WORDLINE_ON):
    return first_crossing(t, wordline, share * vpp, "rise", start, stop, "the wordline")


def firing_time(t, up, down, rest_time, stop):
    """First moment after rest_time where UP1 has risen FIRE_V above its lowest level since then, or
    DN1 has fallen FIRE_V below its highest. Floating lines drift the other way through the first
    inverter once the wordline opens, and that drift is not firing."""
    t = np.asarray(t, dtype=float)
    after = np.nonzero((t > rest_time) & (t < stop))[0]
    if len(after) < 2:
        raise ValueError(f"no samples between {rest_time * 1e9:.2f} and {stop * 1e9:.2f} ns")
    fired = []
    for line, sign in ((np.asarray(up, dtype=float), 1), (np.asarray(down, dtype=float), -1)):
        moved = sign * line[after]
        extreme = np.minimum.accumulate(moved)
        rise = moved - extreme
        hits = np.nonzero(rise >= FIRE_V)[0]
        if len(hits):
            k = hits[0]
            before = rise[k - 1] if k else 0.0
            share = (FIRE_V - before) / (rise[k] - before) if rise[k] > before else 1.0
            fired.append(t[after[k - 1]] + share * (t[after[k]] - t[after[k - 1]]) if k else t[after[0]])
    if not fired:
        raise ValueError(f"the firing lines never move by {FIRE_V * 1e3:.0f} mV after {rest_time * 1e9:.2f} ns")
    return float(min(fired))


def signal(t, blt, blb, bit, when):
    """BLT - BLB at `when`, positive in the direction of the stored bit (a wrong split is negative)."""
    split = waves.value_at(t, blt, when) - waves.value_at(t, blb, when)
    return split if bit else -split


def sae_edge(t, sae, start, stop):
    """First rise of sae through SAE_SHARE of its swing in the access from start to stop."""
    sae = np.asarray(sae, dtype=float)
    low, high = float(np.min(sae)), float(np.max(sae))
    if high - low < 0.5:
        raise ValueError(f"sae swings only {(high - low) * 1e3:.0f} mV")
    return first_crossing(t, sae, low + SAE_SHARE * (high - low), "rise", start, stop, "sae")


def split_time(t, split, wordline, vpp, start, stop):
    """Wordline at WORDLINE_ON of VPP to the split at SETTLED of its level when the wordline falls."""
    on = wordline_on(t, wordline, vpp, start, stop)
    off = first_crossing(t, wordline, WORDLINE_OFF * vpp, "fall", on, stop, "the wordline")
    settled = waves.value_at(t, split, off)
    if settled <= 0:
        raise ValueError(f"the split settles at {settled * 1e3:.1f} mV, against the stored data")
    reached = first_crossing(t, split, SETTLED * settled, "rise", on, off, "the split")
    return reached - on


def lines_of(template, column):
    names = [waves.normalise(name.replace("{c}", str(column))) for name in template.split(":")]
    if len(names) != 2 or not all(names):
        raise ValueError(f"--lines '{template}' is not UP1:DN1")
    return names


def probes(template):
    names = ["time", "vpp", "sae"] + [f"xarray.wl{row}" for row in WORDS]
    for column in COLUMNS:
        names += [f"xarray.xcol{column}.blt", f"xarray.xcol{column}.blb"] + lines_of(template, column)
    return list(dict.fromkeys(names))


def measure(data, template):
    t = data["time"]
    vpp = float(data["vpp"][0])
    signals = {}
    times = {}
    for case, (access, row) in READS.items():
        start, stop = window(access)
        rest = max(wordline_on(t, data[f"xarray.wl{row}"], vpp, start, stop, WORDLINE_UP),
                   sae_edge(t, data["sae"], start, stop))
        for column in COLUMNS:
            up, down = (data[name] for name in lines_of(template, column))
            fire = firing_time(t, up, down, rest, stop)
            signals[case, column] = signal(t, data[f"xarray.xcol{column}.blt"], data[f"xarray.xcol{column}.blb"],
                                           stored(row, column), fire)

    # A held-off read that settles against its data has no split time, but the signals stand.
    access, row = HELD_OFF
    start, stop = window(access)
    problems = []
    for column in COLUMNS:
        split = data[f"xarray.xcol{column}.blt"] - data[f"xarray.xcol{column}.blb"]
        if not stored(row, column):
            split = -split
        try:
            times[column] = split_time(t, split, data[f"xarray.wl{row}"], vpp, start, stop)
        except ValueError as error:
            problems.append(f"held off, column {column}: {error}")
    return signals, times, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.split",
                                     description="Bitline signal at firing and wordline-to-split time of the split bench.")
    parser.add_argument("waves")
    parser.add_argument("--lines", required=True,
                        help="UP1:DN1 nodes that fire the first inverter; {c} stands for the column")
    args = parser.parse_args(argv)

    try:
        data = waves.read(args.waves, probes(args.lines))
        signals, times, problems = measure(data, args.lines)
    except ValueError as error:
        print(f"split: {error}", file=sys.stderr)
        return 1

    for (case, column), value in signals.items():
        print(f"split: {case} column {column} stored {stored(READS[case][1], column)}: {value * 1e3:.1f} mV", file=sys.stderr)
    for column, value in times.items():
        print(f"split: held off, column {column}: {value * 1e9:.4f} ns", file=sys.stderr)
    print(f"signal_mv = {min(signals.values()) * 1e3:.2f}")
    if problems:
        for problem in problems:
            print(f"split: no wl_to_split_ns, {problem}", file=sys.stderr)
    else:
        print(f"wl_to_split_ns = {max(times.values()) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
