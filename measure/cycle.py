import argparse
import sys

import numpy as np

from measure import common, port, schedule, sequence, settle, stimulus, waves

WL_HIGH = 0.9
LATCHED = 0.9
DL_BAND = 0.1


def row_cells(ops, upto, row):
    """Value of every column of a row once access `upto` has run."""
    words = {}
    for op in ops[:upto + 1]:
        if op.kind in ("write", "preload") and op.row == row:
            words[op.col] = op.data
    if len(words) != sequence.COLS:
        raise ValueError(f"row {row} is not written in every word before access {upto}")
    cells = {}
    for col, word in words.items():
        for bit in range(sequence.BITS):
            cells[sequence.cell_of(row, col, bit)[1]] = word >> bit & 1
    return cells


def timed_read(ops):
    """Index of the timed read: the first of two back-to-back reads of one row that ends the
    sequence, after an access that left the opposite value in every column."""
    if len(ops) < 3 or ops[-1].kind != "read" or ops[-2].kind != "read" or ops[-1].row != ops[-2].row:
        raise ValueError("the sequence must end with two reads of the same row")
    index = len(ops) - 2
    before, timed = ops[index - 1], ops[index]
    old, new = row_cells(ops, index - 1, before.row), row_cells(ops, index, timed.row)
    same = sorted(column for column in new if old[column] == new[column])
    if same:
        raise ValueError(f"the access before the timed read leaves the same value in columns "
                         f"{', '.join(map(str, same))}")
    return index


def first_rise(t, y, level, start, what):
    times = waves.crossings(t, y, level, "rise")
    times = times[times >= start]
    if not len(times):
        raise ValueError(f"{what} never rises through {level:.3f} V after {start:g} s")
    return float(times[0])


def latched(t, blt, blb, vdd, start, stop):
    """First moment after start at which |BLT - BLB| reaches LATCHED * VDD, before stop. The
    column's read may pull the split back for a while later, which is not the latch's time."""
    window = (t >= start) & (t <= stop)
    reached = np.flatnonzero(np.abs(blt[window] - blb[window]) >= LATCHED * vdd)
    if not len(reached):
        raise ValueError(f"bit lines not at {LATCHED:g} VDD apart by {stop:g} s")
    return float(t[window][reached[0]])


def data_settled(t, dl, vdd, start, stop):
    """Moment from which a data line stays within DL_BAND * VDD of the rail it ends nearer at
    stop, so that a line still moving when it is registered gives a negative margin."""
    rail = vdd if waves.value_at(t, dl, stop) > vdd / 2 else 0.0
    window = (t >= start) & (t <= stop)
    tw, inside = t[window], np.abs(dl[window] - rail) <= DL_BAND * vdd
    if not len(tw) or not inside[-1]:
        raise ValueError(f"data line not within {DL_BAND:g} VDD of {rail:g} V by {stop:g} s")
    outside = np.flatnonzero(~inside)
    return float(tw[outside[-1] + 1]) if len(outside) else start


def measure(data, start, times, pairs, wl, dls, vdd, vpp):
    """Read-restore time from start, what set it, and the margin of every phase, all in seconds."""
    t = data["time"]
    # nothing the next access drives can move before its clock edge
    end = start + times["taccess"]
    if not (t[0] <= start and end <= t[-1]):
        raise ValueError(f"waves from {t[0]:g} to {t[-1]:g} s do not hold the access from {start:g} to {end:g} s")
    window = (t >= start) & (t <= end)
    clipped = {name: values[window] for name, values in data.items()}
    tw = clipped["time"]

    # read-restore time: word line closed, then every pair equalised before the next access
    close = settle.wordline_fall(tw, clipped[wl], start)
    finish, worst = close, wl
    for blt, blb in pairs:
        try:
            moment = settle.pair_settle(tw, clipped[blt], clipped[blb], vdd, start)
        except ValueError as error:
            raise ValueError(f"{blt}:{blb} before the next access: {error}") from None
        if moment > finish:
            finish, worst = moment, f"{blt}:{blb}"

    # phase margins against the schedule, outputs one clock-to-output after their edges
    output = start + times["tcq"]
    opened = first_rise(t, data[wl], WL_HIGH * vpp, start, "word line")
    released = min(close, output + times["teq_rise"])
    restored = max(latched(t, data[blt], data[blb], vdd, start + times["tsae_rise"], released)
                   for blt, blb in pairs)
    sample = start + times["tdout"]
    loaded = max(data_settled(t, data[dl], vdd, start, output + times["teq_rise"]) for dl in dls)
    margins = {
        "margin_share_ns": output + times["tsae_rise"] - opened,
        "margin_restore_ns": output + times["tread_rise"] - restored,
        "margin_data_ns": sample - loaded,
        "margin_close_ns": output + times["teq_rise"] - close,
        "margin_equalise_ns": start + times["taccess"] - finish,
    }
    return finish - start, worst, margins


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.cycle",
                                     description="Read-restore time and phase margins of a read after opposite data.")
    parser.add_argument("waves")
    parser.add_argument("seq")
    parser.add_argument("--pairs", required=True, help="blt0:blb0,blt5:blb5")
    parser.add_argument("--wl", required=True)
    parser.add_argument("--dl", required=True, help="dl0,dl1,dl2,dl3")
    parser.add_argument("--schedule", default=str(schedule.DEFAULT))
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    try:
        vdd = common.supply(args.vdd)
        times = schedule.read(args.schedule)
        ops = sequence.parse(args.seq)
        index = timed_read(ops)
        pairs = settle.parse_pairs(args.pairs)
        wl = waves.normalise(args.wl)
        dls = [waves.normalise(name) for name in args.dl.split(",") if name.strip()]
        if not dls:
            raise ValueError("no data line in --dl")
        names = port.COLUMNS + ["vpp", wl] + dls + [name for pair in pairs for name in pair]
        data = waves.read(args.waves, names)
        errors = port.bit_errors(port.read_words(data, vdd), sequence.expected_reads(ops))
        if errors:
            raise ValueError(f"{errors} bits read wrong, so the cycle has no valid time")
        start = stimulus.access_times(sequence.accesses(ops))[index - len(sequence.preloads(ops))]
        trc, worst, margins = measure(data, start, times, pairs, wl, dls, vdd, float(data["vpp"][0]))
    except ValueError as error:
        print(f"cycle: {error}", file=sys.stderr)
        return 1

    print(f"cycle: set by {worst}", file=sys.stderr)
    print(f"trc_ns = {trc * 1e9:.4f}")
    for name, seconds in margins.items():
        print(f"{name} = {seconds * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
