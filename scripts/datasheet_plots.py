#!/usr/bin/env python3
import argparse
import datetime
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import split, waves  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 85)
WAVE_CORNER = "sf_temp_85"
LIMIT_MV = 150            # bitline_signal
OFFSET_LIMIT_MV = 50      # offset, mean plus and minus three sigma
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
POINT = re.compile(r"^(\w+)_temp_(-?\d+)$")


# READING THE RUNS

def figures(path):
    """Every "name = number" line of a bench's post log."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}:{number}: '{match.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {match.group(1)} is not finite")
        found[match.group(1)] = value
    return found


def figure(path, name):
    found = figures(path)
    if name not in found:
        raise ValueError(f"{path}: no {name}")
    return found[name]


def bench_folder(root, bench):
    folder = Path(root) / "spec" / bench
    if not folder.is_dir():
        raise ValueError(f"{folder}: no runs of the {bench} bench")
    return folder


def offsets(root, bench):
    """Offsets of every sample in mV, by sample number, and the samples that gave none."""
    folder = bench_folder(root, bench)
    values, missing = {}, []
    for run in folder.iterdir():
        match = SAMPLE.match(run.name)
        if not match:
            continue
        number = int(match.group(2))
        try:
            values[number] = figure(run / "post.log", "offset_mv")
        except ValueError:
            missing.append(number)
    if not values:
        raise ValueError(f"{folder}: no sample gave an offset")
    return dict(sorted(values.items())), sorted(missing)


def statistics(values):
    """Mean, sigma (n - 1), and mean plus and minus three sigma."""
    values = list(values)
    if len(values) < 2:
        raise ValueError(f"{len(values)} samples, need at least 2")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def signals(root):
    """(signal_mv, wl_to_split_ns) of the split bench at every corner and temperature."""
    folder = bench_folder(root, "split")
    found = {}
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            log = folder / f"{corner}_temp_{temperature}" / "post.log"
            found[corner, temperature] = figure(log, "signal_mv"), figure(log, "wl_to_split_ns")
    return found


def worst_read(values):
    """The (case, column) with the smallest signal."""
    if not values:
        raise ValueError("no reads")
    return min(values, key=values.get)


def view(root):
    """The netlist column of the run's values.csv (schematic or extracted), the same for every row."""
    path = Path(root) / "spec" / "values.csv"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split(",") for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][-1] != "netlist":
        raise ValueError(f"{path}: no netlist column")
    views = {line[-1] for line in lines[1:]}
    if len(views) != 1:
        raise ValueError(f"{path}: views {', '.join(sorted(views)) or 'none'}")
    return views.pop()


def run_date(path):
    return datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# PLOTS

def setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 8, "figure.dpi": 100})
    return pyplot


def plot_waveform(pyplot, root, output):
    run = bench_folder(root, "split") / WAVE_CORNER
    lines = "xarray.xcol{c}.xamp.up1:xarray.xcol{c}.xamp.dn1"
    data = waves.read(run / "split.dat", split.probes(lines))
    values, _, _ = split.measure(data, lines)
    case, column = worst_read(values)
    access, row = split.READS[case]
    start, stop = split.window(access)
    up, down = split.lines_of(lines, column)
    t = data["time"]
    inside = (t >= start) & (t <= stop)
    ns = (t[inside] - start) * 1e9

    figure_, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 4.4), sharex=True,
                                              gridspec_kw={"height_ratios": [1, 2]})
    top.plot(ns, data[f"xarray.wl{row}"][inside], label=f"WL{row}")
    top.plot(ns, data["sae"][inside], label="sae")
    top.set_ylabel("V")
    top.legend(loc="right", frameon=False)
    bottom.plot(ns, data[f"xarray.xcol{column}.blt"][inside], label="BLT")
    bottom.plot(ns, data[f"xarray.xcol{column}.blb"][inside], label="BLB")
    bottom.plot(ns, data[up][inside], "--", label="UP1")
    bottom.plot(ns, data[down][inside], "--", label="DN1")
    bottom.set_ylabel("V")
    bottom.set_xlabel("ns from T0")
    bottom.legend(loc="right", frameon=False)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    case_name = case.replace("_", " ")
    top.set_title(f"Read {case_name}, row {row}, column {column}, stored {split.stored(row, column)}: "
                  f"signal {values[case, column] * 1e3:.1f} mV\n"
                  f"split bench, sf 85 C, {view(root)}, {run_date(run / 'split.dat')}")
    figure_.tight_layout()
    figure_.savefig(output)
    pyplot.close(figure_)
    return case, column, values[case, column]


def plot_signals(pyplot, root, output):
    found = signals(root)
    figure_, axis = pyplot.subplots(figsize=(6.4, 3.0))
    width = 0.38
    for offset, temperature in ((-width / 2, -40), (width / 2, 85)):
        heights = [found[corner, temperature][0] for corner in CORNERS]
        bars = axis.bar([k + offset for k in range(len(CORNERS))], heights, width, label=f"{temperature} C")
        axis.bar_label(bars, fmt="%.1f", fontsize=7)
    axis.axhline(LIMIT_MV, color="red", linewidth=1, label=f"limit {LIMIT_MV} mV")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("signal_mv")
    axis.set_ylim(0, 1.2 * max(value for value, _ in found.values()))
    axis.legend(loc="lower right", frameon=False)
    logs = bench_folder(root, "split")
    axis.set_title(f"Bitline signal, split bench, every corner, {view(root)}, {run_date(logs / 'tt_temp_85' / 'post.log')}")
    figure_.tight_layout()
    figure_.savefig(output)
    pyplot.close(figure_)
    return found


def plot_offsets(pyplot, root, output):
    runs = {bench: offsets(root, bench) for bench in ("offset", "conventional")}
    every = [value for values, _ in runs.values() for value in values.values()]
    low, high = math.floor(min(every) / 5) * 5, math.ceil(max(every) / 5) * 5
    bins = list(range(int(low), int(high) + 5, 5))
    figure_, axis = pyplot.subplots(figsize=(6.4, 3.2))
    summary = {}
    for bench, label in (("offset", "split-driving-line"), ("conventional", "conventional")):
        values, missing = runs[bench]
        mean, sigma, lower, upper = statistics(values.values())
        summary[bench] = len(values), missing, mean, sigma, lower, upper
        failed = f", {len(missing)} without a figure" if missing else ""
        axis.hist(list(values.values()), bins=bins, alpha=0.6,
                  label=f"{label}: {len(values)} samples{failed}, mean {mean:.1f}, sigma {sigma:.1f} mV")
    for edge in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        axis.axvline(edge, color="red", linewidth=1)
    axis.set_xlabel("offset_mv")
    axis.set_ylabel("samples")
    axis.yaxis.get_major_locator().set_params(integer=True)
    axis.legend(loc="upper left", frameon=False)
    logs = bench_folder(root, "offset")
    axis.set_title(f"Offset, offset and conventional benches, tt, {view(root)}, {run_date(logs / 'tt_sample_1' / 'post.log')}")
    figure_.tight_layout()
    figure_.savefig(output)
    pyplot.close(figure_)
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the runs of make datasheet_runs.")
    parser.add_argument("runs", help="folder with split/ and offset/ from signoff sim")
    parser.add_argument("doc", help="folder for the PNGs")
    args = parser.parse_args(argv)
    runs, doc = Path(args.runs), Path(args.doc)

    try:
        pyplot = setup()
        case, column, worst = plot_waveform(pyplot, runs / "split", doc / "datasheet_read.png")
        found = plot_signals(pyplot, runs / "split", doc / "datasheet_signal.png")
        summary = plot_offsets(pyplot, runs / "offset", doc / "datasheet_offset.png")
    except (ValueError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    print(f"read at sf 85 C: {case.replace('_', ' ')}, column {column}, {worst * 1e3:.1f} mV")
    for (corner, temperature), (signal, time) in found.items():
        print(f"split {corner} {temperature} C: {signal:.2f} mV, {time:.4f} ns")
    for bench, (count, missing, mean, sigma, lower, upper) in summary.items():
        print(f"{bench}: {count} samples, mean {mean:.2f} mV, sigma {sigma:.2f} mV, "
              f"mean - 3 sigma {lower:.2f} mV, mean + 3 sigma {upper:.2f} mV, without a figure: {missing or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
