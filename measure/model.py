import math
import re
from pathlib import Path

import numpy as np

from measure import split, waves

# BLOCK BENCH PLAN
SWEEP_DROP = 0.05           # V across the access device in the gate sweep
SWEEP_LOWS = (0.0, 0.5, 0.7)  # low side of each swept device, share of VDD
PRECHARGE_STEP = 0.05       # V of each bitline from VDD/2 on the precharge
LEAKAGE_RISE = 30.0         # C between the two leakage runs
SELECT_EDGES = (2e-9, 10e-9)  # select and sae rise and fall, eq rises, in the lines run

# SPLIT BENCH PLAN
# write 0101 to word 0 of row 3, then read it held off
HELD_OFF = (22e-9, 42e-9)
WORDLINE = "xarray.wl3"
STORED = {0: 1, 4: 0, 8: 1, 12: 0}

LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_values(path, names):
    """The "name = number" lines of a file, every one of names present and finite."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not 'name = number': '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}:{number}: {match.group(1)} has no value") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {match.group(1)} is not finite")
        values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return values


# ACCESS DEVICE

def threshold(gate, current, drop=SWEEP_DROP):
    """Gate-to-low-side threshold at the steepest point of a small-drop sweep, extrapolated
    linearly to zero current, less half the drop (square law in triode)."""
    gate = np.asarray(gate, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if len(gate) < 5 or np.any(np.diff(gate) <= 0):
        raise ValueError("the gate sweep needs at least 5 rising points")
    slope = np.gradient(current, gate)
    steepest = int(np.argmax(slope))
    if slope[steepest] <= 0:
        raise ValueError("the access device never conducts in the sweep")
    if steepest in (0, len(gate) - 1):
        raise ValueError("the steepest point of the sweep lies at its end")
    return float(gate[steepest] - current[steepest] / slope[steepest] - drop / 2)


def body_effect(lows, thresholds):
    """Threshold at 0 V, body coefficient and surface potential of
    Vt = Vt0 + gamma (sqrt(phi + Vsb) - sqrt(phi)), fitted over the low-side levels."""
    lows = np.asarray(lows, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if len(lows) < 3 or lows[0] != 0:
        raise ValueError("the body effect needs three levels, the first at 0 V")
    best = None
    for phi in np.linspace(0.3, 1.5, 241):
        shape = np.sqrt(phi + lows) - np.sqrt(phi)
        gamma = float(np.dot(shape, thresholds - thresholds[0]) / np.dot(shape, shape))
        error = float(np.sum((thresholds[0] + gamma * shape - thresholds) ** 2))
        if best is None or error < best[0]:
            best = (error, gamma, float(phi))
    _, gamma, phi = best
    if gamma <= 0:
        raise ValueError(f"the threshold falls with the low side ({thresholds[0]:.3f} to {thresholds[-1]:.3f} V)")
    return float(thresholds[0]), gamma, phi


def mobility_degradation(gate, current, threshold_zero, vpp, drop=SWEEP_DROP):
    """theta of G = beta Vov / (1 + theta Vov), from the conductance at VPP and at half its
    overdrive, low side at 0 V."""
    gate = np.asarray(gate, dtype=float)
    conductance = np.abs(np.asarray(current, dtype=float)) / drop
    full = vpp - threshold_zero - drop / 2
    half = full / 2
    if half <= 0:
        raise ValueError(f"no overdrive at VPP ({vpp} V against a threshold of {threshold_zero:.3f} V)")
    ratio = np.interp(vpp, gate, conductance) / np.interp(threshold_zero + drop / 2 + half, gate, conductance)
    theta = (full - ratio * half) / (half * full * (ratio - 1))
    if not ratio > 1 or theta < 0:
        raise ValueError(f"conductance at VPP is {ratio:.3f} of that at half overdrive")
    return float(theta)


def access_resistance(gate, current, vpp, drop=SWEEP_DROP):
    """Drop over current with the gate at VPP and the low side at 0 V."""
    gate = np.asarray(gate, dtype=float)
    current = abs(float(np.interp(vpp, gate, np.asarray(current, dtype=float))))
    if not gate[0] <= vpp <= gate[-1] + 1e-9 or current <= 0:
        raise ValueError(f"the sweep does not reach VPP = {vpp} V with current")
    return drop / current


# WORDLINE AND LEAD

def edge(t, y, level, direction, after):
    times = waves.crossings(t, y, level, direction)
    times = times[times > after]
    if not len(times):
        raise ValueError(f"no {direction} through {level:.3f} V after {after * 1e9:.2f} ns")
    return float(times[0])


def line_times(data, vdd, vpp):
    """Wordline delay, ramp, settling, fall delay and fall time, the lead, and the delays from eq
    to the equaliser's line, rising and falling, from the lines run."""
    t = data["time"]
    rise, fall = SELECT_EDGES
    select_rise = edge(t, data["sel"], vdd / 2, "rise", rise - 1e-9)
    select_fall = edge(t, data["sel"], vdd / 2, "fall", fall - 1e-9)
    ten = edge(t, data["wl"], 0.1 * vpp, "rise", select_rise)
    half = edge(t, data["wl"], 0.5 * vpp, "rise", ten)
    ninety = edge(t, data["wl"], 0.9 * vpp, "rise", half)
    high = edge(t, data["wl"], 0.9 * vpp, "fall", select_fall)
    down = edge(t, data["wl"], 0.5 * vpp, "fall", high)
    low = edge(t, data["wl"], 0.1 * vpp, "fall", down)
    sae = edge(t, data["sae"], vdd / 2, "rise", rise - 1e-9)
    sae2 = edge(t, data["sae2"], vdd / 2, "rise", sae)
    release_in = edge(t, data["eq_in"], vdd / 2, "fall", 0)
    release = edge(t, data["eq_line"], vdd / 2, "fall", 0)
    eq_in = edge(t, data["eq_in"], vdd / 2, "rise", fall - 1e-9)
    eq = edge(t, data["eq_line"], vdd / 2, "rise", fall - 1e-9)
    if eq < eq_in or release < release_in:
        raise ValueError("the equaliser's line moves before eq")
    return {"WORDLINE_DELAY": ten - select_rise, "WORDLINE_RAMP": half - ten,
            "WORDLINE_SETTLE": ninety - half, "WORDLINE_FALL": down - select_fall,
            "WORDLINE_FALL_TIME": low - high, "LEAD": sae2 - sae, "EQUALISE_DELAY": eq - eq_in,
            "EQUALISE_RELEASE": release - release_in}


def release_charges(data, vdd):
    """Charge that the precharge's devices put into each held bitline as eq falls, and take
    back as eq_b rises, with the windows of both edges from eq's own fall."""
    t = data["time"]
    start = edge(t, data["eq_in"], vdd / 2, "fall", 0)
    release_start = edge(t, data["eq_line"], 0.9 * vdd, "fall", 0)
    release_end = edge(t, data["eq_line"], 0.1 * vdd, "fall", release_start)
    cancel_start = edge(t, data["eq_line_b"], 0.1 * vdd, "rise", start)
    cancel_end = edge(t, data["eq_line_b"], 0.9 * vdd, "rise", cancel_start)
    current = (data["i(vrelease_t)"] + data["i(vrelease_b)"]) / 2

    # the current turns from giving to taking back after its deepest point
    inside = (t >= start) & (t <= cancel_end + (cancel_end - start))
    deepest = t[inside][int(np.argmin(current[inside]))]
    turns = waves.crossings(t[inside], current[inside], 0.0, "rise")
    turns = turns[turns > deepest]
    if current[inside].min() >= 0 or not len(turns):
        raise ValueError("the held bitlines see no release followed by a take-back")
    turn = float(turns[0])
    given = (t >= start) & (t <= turn)
    taken = (t > turn) & inside
    return {"RELEASE_CHARGE": float(np.trapezoid(current[given], t[given])),
            "RELEASE_START": release_start - start, "RELEASE_END": release_end - start,
            "CANCEL_CHARGE": float(np.trapezoid(current[taken], t[taken])),
            "CANCEL_START": cancel_start - start, "CANCEL_END": cancel_end - start}


# PARAMETERS

BLOCK_VALUES = ("leakage_zero_a", "leakage_one_a", "leakage_zero_hot_a", "leakage_one_hot_a",
                "precharge_split_a", "precharge_common_a", "threshold_first_v", "threshold_second_v",
                "gm_first_s", "gm_second_s", "write_a", "cell_on_f", "cell_off_f",
                "couple_off_bitline_f", "couple_off_store_f", "couple_on_f")
BITLINE_VALUES = ("bitline_true_f", "bitline_complement_f", "bitline_pair_f")


def leakage_doubling(zero, one, zero_hot, one_hot, rise=LEAKAGE_RISE):
    """Degrees for each doubling of the store's leakage slope, zero less one."""
    cold, hot = zero - one, zero_hot - one_hot
    if cold <= 0 or hot <= cold:
        raise ValueError(f"leakage slope {cold:.3g} A at the corner and {hot:.3g} A {rise:.0f} C above it")
    return rise * math.log(2) / math.log(hot / cold)


def parameters(blocks, bitline, access, lines, vdd, vpp, temperature):
    """The model's parameters from the block runs: blocks and bitline as read_values gives
    them, access and lines as waves.read gives them."""
    gate = access["v-sweep"]
    lows = [share * vdd for share in SWEEP_LOWS]
    thresholds = [threshold(gate, access[f"i(vhigh{k})"]) - low for k, low in enumerate(lows)]
    threshold_zero, gamma, phi = body_effect(lows, thresholds)
    for name in ("gm_first_s", "gm_second_s"):
        if abs(blocks[name]) <= 0:
            raise ValueError(f"{name} is zero")
    gm_first, gm_second = abs(blocks["gm_first_s"]), abs(blocks["gm_second_s"])
    link = PRECHARGE_STEP / blocks["precharge_common_a"]
    across = blocks["precharge_split_a"] - blocks["precharge_common_a"]
    if link <= 0 or across <= 0:
        raise ValueError("the precharge conducts the wrong way")
    store = blocks["cell_on_f"] - blocks["cell_off_f"]
    if store <= 0:
        raise ValueError(f"store capacitance {store:.3g} F")
    if blocks["write_a"] <= 0:
        raise ValueError("the write driver does not pull its bitline down")
    if min(bitline.values()) <= 0:
        raise ValueError("a bitline capacitance is not positive")

    found = {
        "VDD": vdd,
        "VPP": vpp,
        "TEMPERATURE": temperature,
        "STORE_CAPACITANCE": store,
        "ACCESS_RESISTANCE": access_resistance(gate, access["i(vhigh0)"], vpp),
        "ACCESS_THRESHOLD": threshold_zero,
        "BODY_EFFECT": gamma,
        "SURFACE_POTENTIAL": phi,
        "MOBILITY_DEGRADATION": mobility_degradation(gate, access["i(vhigh0)"], threshold_zero, vpp),
        "GATE_COUPLING_OFF": (blocks["couple_off_bitline_f"] + blocks["couple_off_store_f"]) / 2,
        "GATE_COUPLING_ON": blocks["couple_on_f"],
        "LEAKAGE_AT_ZERO": blocks["leakage_zero_a"],
        "LEAKAGE_AT_VDD": blocks["leakage_one_a"],
        "LEAKAGE_TEMPERATURE": temperature,
        "LEAKAGE_DOUBLING": leakage_doubling(blocks["leakage_zero_a"], blocks["leakage_one_a"],
                                             blocks["leakage_zero_hot_a"], blocks["leakage_one_hot_a"]),
        "BITLINE_CAPACITANCE": bitline["bitline_true_f"],
        "COMPLEMENT_CAPACITANCE": bitline["bitline_complement_f"],
        "PAIR_CAPACITANCE": bitline["bitline_pair_f"],
        "EQUALISER_RESISTANCE": 2 * PRECHARGE_STEP / across,
        "LINK_RESISTANCE": link,
        "FIRST_OFFSET": blocks["threshold_first_v"] - vdd / 2,
        "SECOND_OFFSET": blocks["threshold_second_v"] - vdd / 2,
        "WRITE_RESISTANCE": vdd / 2 / blocks["write_a"],
    }
    found.update(line_times(lines, vdd, vpp))
    found.update(release_charges(lines, vdd))
    found["FIRST_GAIN"] = gm_first * found["LEAD"] / found["COMPLEMENT_CAPACITANCE"]
    found["LATCH_TIME_CONSTANT"] = found["BITLINE_CAPACITANCE"] / gm_second
    for name, value in found.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    return found


def overrides(found):
    """Parameter overrides for array_model, one a line."""
    return ",\n".join(f"    .{name}({value:.6e})" for name, value in found.items()) + "\n"


# COMPARISON

def held_off_pairs(path):
    """Time, VPP, the wordline and each stored column's BLT - BLB taken the way of its data, in
    the held-off read's waves."""
    names = ["time", "vpp", WORDLINE]
    for column in STORED:
        names += [f"xarray.xcol{column}.blt", f"xarray.xcol{column}.blb"]
    data = waves.read(path, names)
    pairs = {}
    for column, bit in STORED.items():
        pair = data[f"xarray.xcol{column}.blt"] - data[f"xarray.xcol{column}.blb"]
        pairs[column] = pair if bit else -pair
    return data["time"], float(data["vpp"][0]), data[WORDLINE], pairs


def split_times(path):
    """Wordline-to-split time of each column of the held-off read, as the split bench takes it,
    and the larger of a stored 0 and a stored 1."""
    t, vpp, wordline, pairs = held_off_pairs(path)
    start, stop = HELD_OFF
    times = {column: split.split_time(t, pair, wordline, vpp, start, stop) for column, pair in pairs.items()}
    return max(times.values()), times


def held_off_signals(path):
    """|BLT - BLB| of each column where the held-off read's wordline falls through half VPP, taken
    the way of its data, and the smallest of them."""
    t, vpp, wordline, pairs = held_off_pairs(path)
    start, stop = HELD_OFF
    on = split.wordline_on(t, wordline, vpp, start, stop)
    off = split.first_crossing(t, wordline, split.WORDLINE_OFF * vpp, "fall", on, stop, "the wordline")
    signals = {column: float(waves.value_at(t, pair, off)) for column, pair in pairs.items()}
    return min(signals.values()), signals


def error_pct(model, transistors):
    if not transistors > 0:
        raise ValueError(f"transistor split time {transistors} s is not positive")
    return 100 * (model - transistors) / transistors
