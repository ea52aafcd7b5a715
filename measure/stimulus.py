import argparse
import re
import sys
from pathlib import Path

from measure import sequence

PERIOD_PS = 2500
FIRST_RISE_PS = 1250
EDGE_PS = 100
CYCLES_PER_ACCESS = 8
TAIL_PS = 4000
# An access left running at power-up takes up to eight clocks to finish under reset.
RESET_CYCLES = 10
POINTS_PER_LINE = 6

CLOCK = "Vclk clk_src 0 PULSE(0 {vdd} 1.2n 0.1n 0.1n 1.15n 2.5n)"


def rising_edge_ps(k):
    return FIRST_RISE_PS + k * PERIOD_PS


def access_times_ps(count, reset_cycles, idle_cycles):
    if reset_cycles < 1 or idle_cycles < 0:
        raise ValueError("need at least 1 reset cycle and no negative idle cycles")
    first = rising_edge_ps(reset_cycles + idle_cycles)
    return [first + k * CYCLES_PER_ACCESS * PERIOD_PS for k in range(count)]


def access_times(ops, reset_cycles=RESET_CYCLES, idle_cycles=2):
    """T0 of each access in seconds: the rising clock edge that samples it."""
    return [t * 1e-12 for t in access_times_ps(len(ops), reset_cycles, idle_cycles)]


def drive(ops, reset_cycles=RESET_CYCLES, idle_cycles=2):
    """Level changes per source node as (time in ps, bit), each ramp centred on a falling clock edge."""
    starts = access_times_ps(len(ops), reset_cycles, idle_cycles)
    half = PERIOD_PS // 2
    changes = {"rst_n_src": [(reset_cycles * PERIOD_PS, 1)]}

    # Inputs for an access change half a cycle after the previous T0, not just before their own T0.
    # DIN is driven low on reads.
    for k, op in enumerate(ops):
        at = starts[0] - half if k == 0 else starts[k - 1] + half
        bits = {"req_src": 1, "we_src": int(op.kind == "write")}
        bits.update({f"row{i}_src": op.row >> i & 1 for i in range(4)})
        bits.update({f"col{i}_src": op.col >> i & 1 for i in range(2)})
        bits.update({f"din{i}_src": (op.data or 0) >> i & 1 for i in range(4)})
        for node, bit in bits.items():
            changes.setdefault(node, []).append((at, bit))
    changes["req_src"].append((starts[-1] + half, 0))

    # drop repeated levels
    for node, events in changes.items():
        level = 0
        kept = []
        for at, bit in events:
            if bit != level:
                kept.append((at, bit))
                level = bit
        changes[node] = kept
    return changes


def level_text(levels, param):
    """PWL level for one level per variant; variant k runs where the deck's {param} equals k."""
    if len(set(levels)) == 1:
        return ("0", "{vdd}")[levels[0]]
    terms = [f"({param}=={k})" for k, level in enumerate(levels) if level]
    return f"{{vdd*{terms[0]}}}" if len(terms) == 1 else f"{{vdd*({'+'.join(terms)})}}"


def pwl(node, variants, param=None):
    """PWL source for one node, from the (time in ps, bit) changes of each variant."""
    times = sorted({at for events in variants for at, _ in events})
    points = [("0", "0")]
    before = [0] * len(variants)
    for at in times:
        after = list(before)
        for k, events in enumerate(variants):
            for when, bit in events:
                if when == at:
                    after[k] = bit
        points.append((f"{at - EDGE_PS // 2}p", level_text(before, param)))
        points.append((f"{at + EDGE_PS // 2}p", level_text(after, param)))
        before = after

    chunks = [" ".join(f"{t} {v}" for t, v in points[i:i + POINTS_PER_LINE])
              for i in range(0, len(points), POINTS_PER_LINE)]
    name = "V" + node.removesuffix("_src")
    lines = [f"{name} {node} 0 PWL({chunks[0]}"] + [f"+ {chunk}" for chunk in chunks[1:]]
    lines[-1] += ")"
    return lines


def nanoseconds(ps):
    whole, fraction = divmod(ps, 1000)
    return f"{whole}.{fraction:03d}".rstrip("0").rstrip(".") + "n"


def initial_conditions(preloads, cells, release_ps):
    """Each preloaded word's stores: .ic at the operating point, and a bench switch that holds
    them to their level until release_ps, since the sequencer may run a row at power-up."""
    if preloads and not cells:
        raise ValueError("a preload needs the store node of a cell (--cells)")
    if not preloads:
        return []
    lines = [f"Vpreload preload_hold 0 PWL(0 {{vdd}} {release_ps - EDGE_PS // 2}p {{vdd}} {release_ps + EDGE_PS // 2}p 0)",
             "Vpreload_high preload_high 0 {vdd}",
             ".model preload_switch sw vt={vdd/2} vh=0 ron=1k roff=1e15"]
    for op in preloads:
        for bit in range(sequence.BITS):
            row, column = sequence.cell_of(op.row, op.col, bit)
            node = cells.format(row=row, column=column)
            high = op.data >> bit & 1
            lines.append(f".ic v({node})={'{vdd}' if high else '0'}")
            lines.append(f"Spreload_{row}_{column} {node} {'preload_high' if high else '0'} preload_hold 0 preload_switch")
    return lines


def render(ops, source, reset_cycles=RESET_CYCLES, idle_cycles=2, cells=None):
    return render_variants([ops], [source], None, reset_cycles, idle_cycles, cells)


def render_variants(variants, sources, param, reset_cycles=RESET_CYCLES, idle_cycles=2, cells=None):
    """One drive for several sequences of equal length, chosen in the deck by .param {param} = 0, 1, ..."""
    if len(variants) > 1 and not param:
        raise ValueError("several sequences need the parameter that selects them")
    loaded = [sequence.preloads(ops) for ops in variants]
    if len(variants) > 1 and any(loaded):
        raise ValueError("preloads are not supported with several sequences")
    variants = [sequence.accesses(ops) for ops in variants]
    lengths = {len(ops) for ops in variants}
    if len(lengths) != 1:
        raise ValueError(f"sequences differ in length ({', '.join(str(len(ops)) for ops in variants)} accesses)")
    count = lengths.pop()
    starts = access_times_ps(count, reset_cycles, idle_cycles)
    changes = [drive(ops, reset_cycles, idle_cycles) for ops in variants]
    nodes = (["rst_n_src", "req_src", "we_src"] + [f"row{i}_src" for i in range(4)]
             + [f"col{i}_src" for i in range(2)] + [f"din{i}_src" for i in range(4)])

    # access list
    lines = [f"* generated by measure/stimulus.py from {', '.join(str(source) for source in sources)}; do not edit"]
    for index, ops in enumerate(variants):
        if len(variants) > 1:
            lines.append(f"* {param} = {index}: {sources[index]}")
        for k, op in enumerate(ops):
            data = "-" if op.data is None else f"0x{op.data:X}"
            lines.append(f"* access {k} {op.kind} {op.row} {op.col} {data} T0={nanoseconds(starts[k])}")

    for op in loaded[0]:
        lines.append(f"* preload {op.row} {op.col} 0x{op.data:X}")

    # timing and sources
    lines.append(f".param tfirst={nanoseconds(starts[0])}")
    lines.append(f".param tstop={nanoseconds(starts[-1] + CYCLES_PER_ACCESS * PERIOD_PS + TAIL_PS)}")
    lines.append(CLOCK)
    for node in nodes:
        lines += pwl(node, [variant.get(node, []) for variant in changes], param)
    lines += initial_conditions(loaded[0], cells, starts[0] - PERIOD_PS)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.stimulus",
                                     description="Write the PWL drive for an access sequence.")
    parser.add_argument("seq", nargs="+", help="one sequence, or one for each value of --param")
    parser.add_argument("out")
    parser.add_argument("--param", help="deck parameter that selects the sequence (0 for the first)")
    parser.add_argument("--reset-cycles", type=int, default=RESET_CYCLES)
    parser.add_argument("--idle-cycles", type=int, default=2)
    parser.add_argument("--cells", help="store node of a cell, with {row} and {column}, for preloads")
    args = parser.parse_args(argv)

    try:
        if args.param and not re.fullmatch(r"[a-z_][a-z0-9_]*", args.param):
            raise ValueError(f"'{args.param}' is not a parameter name")
        variants = [sequence.parse(seq) for seq in args.seq]
        if args.cells and not ("{row}" in args.cells and "{column}" in args.cells
                               and re.fullmatch(r"[\w.{}]+", args.cells)):
            raise ValueError(f"--cells '{args.cells}' must name a node with {{row}} and {{column}}")
        text = render_variants(variants, args.seq, args.param, args.reset_cycles, args.idle_cycles, args.cells)
    except ValueError as error:
        print(f"stimulus: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"stimulus: {len(sequence.accesses(variants[0]))} accesses into {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
