import math
from pathlib import Path

import numpy as np
import pytest

from measure import model

import wavefile

CASES = Path(__file__).parent / "cases"
NS = 1e-9
VDD = 1.8
VPP = 3.3
STEP = 5e-12
NAMES = ("cell_on_f", "cell_off_f", "gm_first_s")


# VALUES FILES

def test_values_are_read():
    values = model.read_values(CASES / "model_values_good.txt", NAMES)
    assert values["cell_on_f"] == pytest.approx(2.65495e-14)
    assert values["gm_first_s"] == pytest.approx(-5.12955e-05)


@pytest.mark.parametrize("case", ["model_values_empty.txt", "model_values_garbled.txt", "model_values_text.txt",
                                  "no_such_file.txt"])
def test_bad_values_fail(case):
    with pytest.raises(ValueError):
        model.read_values(CASES / case, NAMES)


def test_missing_value_fails():
    with pytest.raises(ValueError, match="write_a"):
        model.read_values(CASES / "model_values_good.txt", NAMES + ("write_a",))


# ACCESS DEVICE

def sweep_current(gate, low=0.0, threshold=0.8, gamma=0.45, phi=0.66, gain=160e-6, theta=0.3):
    """Drop of 50 mV, square law in triode with mobility degradation, smoothed below threshold."""
    vt = threshold + gamma * (math.sqrt(phi + low) - math.sqrt(phi))
    overdrive = 0.03 * np.log1p(np.exp((gate - low - vt - model.SWEEP_DROP / 2) / 0.03))
    return -gain / (1 + theta * overdrive) * overdrive * model.SWEEP_DROP


def test_threshold_of_a_known_device():
    gate = np.arange(0, VPP + 1e-9, 0.02)
    assert model.threshold(gate, sweep_current(gate)) == pytest.approx(0.8, abs=0.03)
    assert model.threshold(gate, sweep_current(gate, threshold=0.4)) == pytest.approx(0.4, abs=0.03)


def test_threshold_needs_conduction():
    gate = np.arange(0, VPP + 1e-9, 0.02)
    with pytest.raises(ValueError):
        model.threshold(gate, np.zeros_like(gate))


def test_body_effect_is_recovered():
    lows = [0.0, 0.9, 1.26]
    thresholds = [0.8 + 0.45 * (math.sqrt(0.66 + low) - math.sqrt(0.66)) for low in lows]
    threshold_zero, gamma, phi = model.body_effect(lows, thresholds)
    assert threshold_zero == pytest.approx(0.8)
    assert gamma == pytest.approx(0.45, rel=0.05)
    assert phi == pytest.approx(0.66, abs=0.05)


def test_falling_threshold_fails():
    with pytest.raises(ValueError):
        model.body_effect([0.0, 0.9, 1.26], [0.8, 0.7, 0.6])


def test_mobility_degradation_and_resistance():
    gate = np.arange(0, VPP + 1e-9, 0.02)
    current = sweep_current(gate, theta=0.3)
    assert model.mobility_degradation(gate, current, 0.8, VPP) == pytest.approx(0.3, rel=0.1)
    overdrive = VPP - 0.8 - model.SWEEP_DROP / 2
    expected = 1 / (160e-6 / (1 + 0.3 * overdrive) * overdrive)
    assert model.access_resistance(gate, current, VPP) == pytest.approx(expected, rel=0.02)
    assert model.access_resistance(gate, 2 * current, VPP) == pytest.approx(expected / 2, rel=0.02)


# LEAKAGE

def test_leakage_doubling():
    assert model.leakage_doubling(2e-12, -1e-12, 8e-12, -4e-12) == pytest.approx(15.0)
    assert model.leakage_doubling(2e-12, -1e-12, 4e-12, -2e-12) == pytest.approx(30.0)


def test_leakage_that_does_not_grow_fails():
    with pytest.raises(ValueError):
        model.leakage_doubling(8e-12, -4e-12, 2e-12, -1e-12)


# WORDLINE AND LEAD

def ramp(t, start, stop, low, high):
    return low + (high - low) * np.clip((t - start) / (stop - start), 0, 1)


def lines_waves(lead=1.2 * NS, equalise=2.0 * NS, release=0.1 * NS):
    t = np.arange(0, 14 * NS, STEP)
    rise, fall = model.SELECT_EDGES
    return {
        "time": t,
        "sel": ramp(t, rise, rise + 0.1 * NS, 0, VDD) - ramp(t, fall, fall + 0.1 * NS, 0, VDD),
        # 10% at 2.15 ns, 50% at 2.35 ns, 90% at 2.55 ns; 50% falling at 10.55 ns
        "wl": ramp(t, 2.1 * NS, 2.6 * NS, 0, VPP) - ramp(t, 10.3 * NS, 10.8 * NS, 0, VPP),
        "sae": ramp(t, rise, rise + 0.1 * NS, 0, VDD),
        "sae2": ramp(t, rise + lead, rise + lead + 0.1 * NS, 0, VDD),
        "eq_in": VDD - ramp(t, 1.5 * NS, 1.6 * NS, 0, VDD) + ramp(t, fall, fall + 0.1 * NS, 0, VDD),
        "eq_line": VDD - ramp(t, 1.5 * NS + release, 1.6 * NS + release, 0, VDD) + ramp(t, fall + equalise, fall + equalise + 0.1 * NS, 0, VDD),
        # eq_b rises from 1.8 to 2.2 ns
        "eq_line_b": ramp(t, 1.8 * NS, 2.2 * NS, 0, VDD),
        # -2 uA for 0.5 ns gives -1 fC, then +1 uA for 0.5 ns takes back 0.5 fC
        "i(vrelease_t)": np.where((t > 1.6 * NS) & (t < 2.1 * NS), -2e-6, 0) + np.where((t > 2.1 * NS) & (t < 2.6 * NS), 1e-6, 0),
        "i(vrelease_b)": np.where((t > 1.6 * NS) & (t < 2.1 * NS), -2e-6, 0) + np.where((t > 2.1 * NS) & (t < 2.6 * NS), 1e-6, 0),
    }


def test_line_times():
    times = model.line_times(lines_waves(), VDD, VPP)
    assert times["WORDLINE_DELAY"] == pytest.approx(0.1 * NS, abs=0.01 * NS)
    assert times["WORDLINE_RAMP"] == pytest.approx(0.2 * NS, abs=0.01 * NS)
    assert times["WORDLINE_SETTLE"] == pytest.approx(0.2 * NS, abs=0.01 * NS)
    assert times["WORDLINE_FALL"] == pytest.approx(0.5 * NS, abs=0.01 * NS)
    assert times["WORDLINE_FALL_TIME"] == pytest.approx(0.4 * NS, abs=0.01 * NS)
    assert times["EQUALISE_DELAY"] == pytest.approx(2.0 * NS, abs=0.01 * NS)
    assert times["EQUALISE_RELEASE"] == pytest.approx(0.1 * NS, abs=0.01 * NS)
    assert times["LEAD"] == pytest.approx(1.2 * NS, abs=0.01 * NS)


def test_release_charges():
    charges = model.release_charges(lines_waves(), VDD)
    assert charges["RELEASE_CHARGE"] == pytest.approx(-1e-15, rel=0.02)
    assert charges["CANCEL_CHARGE"] == pytest.approx(0.5e-15, rel=0.02)
    assert charges["CANCEL_START"] == pytest.approx(0.29 * NS, abs=0.01 * NS)
    assert charges["CANCEL_END"] == pytest.approx(0.61 * NS, abs=0.01 * NS)


def test_release_without_take_back_fails():
    data = lines_waves()
    data["i(vrelease_t)"] = np.abs(data["i(vrelease_t)"])
    data["i(vrelease_b)"] = np.abs(data["i(vrelease_b)"])
    with pytest.raises(ValueError):
        model.release_charges(data, VDD)


@pytest.mark.parametrize("late", [{"lead": -0.5 * NS}, {"equalise": -0.5 * NS}, {"release": -0.3 * NS}])
def test_second_line_before_the_first_fails(late):
    with pytest.raises(ValueError):
        model.line_times(lines_waves(**late), VDD, VPP)


# PARAMETERS

def blocks():
    return {"leakage_zero_a": 2e-12, "leakage_one_a": -1e-12, "leakage_zero_hot_a": 8e-12, "leakage_one_hot_a": -4e-12,
            "precharge_split_a": 60e-6, "precharge_common_a": 10e-6, "threshold_first_v": 0.91,
            "threshold_second_v": 0.89, "gm_first_s": -50e-6, "gm_second_s": -25e-6, "write_a": 600e-6,
            "cell_on_f": 26e-15, "cell_off_f": 1e-15, "couple_off_bitline_f": 0.1e-15,
            "couple_off_store_f": 0.2e-15, "couple_on_f": 0.8e-15}


def access_waves():
    gate = np.arange(0, VPP + 1e-9, 0.02)
    data = {"v-sweep": gate}
    for k, share in enumerate(model.SWEEP_LOWS):
        data[f"i(vhigh{k})"] = sweep_current(gate, low=share * VDD)
    return data


def test_parameters():
    bitline = {"bitline_true_f": 60e-15, "bitline_complement_f": 58e-15, "bitline_pair_f": 5e-15}
    found = model.parameters(blocks(), bitline, access_waves(), lines_waves(), VDD, VPP, 27.0)
    assert found["STORE_CAPACITANCE"] == pytest.approx(25e-15)
    assert found["LINK_RESISTANCE"] == pytest.approx(5e3)
    assert found["EQUALISER_RESISTANCE"] == pytest.approx(2e3)
    assert found["FIRST_OFFSET"] == pytest.approx(0.01)
    assert found["SECOND_OFFSET"] == pytest.approx(-0.01)
    assert found["WRITE_RESISTANCE"] == pytest.approx(1.5e3)
    assert found["GATE_COUPLING_OFF"] == pytest.approx(0.15e-15)
    assert found["LEAKAGE_DOUBLING"] == pytest.approx(15.0)
    assert found["FIRST_GAIN"] == pytest.approx(50e-6 * 1.2e-9 / 58e-15, rel=0.01)
    assert found["LATCH_TIME_CONSTANT"] == pytest.approx(60e-15 / 25e-6)
    assert found["ACCESS_THRESHOLD"] == pytest.approx(0.8, abs=0.03)
    assert found["BODY_EFFECT"] == pytest.approx(0.45, rel=0.15)
    assert ".STORE_CAPACITANCE(2.500000e-14)" in model.overrides(found)


def test_store_smaller_than_nothing_fails():
    bad = blocks()
    bad["cell_on_f"], bad["cell_off_f"] = bad["cell_off_f"], bad["cell_on_f"]
    bitline = {"bitline_true_f": 60e-15, "bitline_complement_f": 58e-15, "bitline_pair_f": 5e-15}
    with pytest.raises(ValueError):
        model.parameters(bad, bitline, access_waves(), lines_waves(), VDD, VPP, 27.0)


# COMPARISON

def held_off_waves(taus):
    """The held-off read with each column's split rising from the wordline's 10% point with its
    own time constant; the wordline rises at 22.5 ns and falls at 34.5 ns."""
    t = np.arange(0, model.HELD_OFF[1], STEP)
    start = model.HELD_OFF[0]
    wordline = ramp(t, start + 0.5 * NS, start + 1.5 * NS, 0, VPP) - ramp(t, start + 12.5 * NS, start + 13.5 * NS, 0, VPP)
    on = start + 0.6 * NS
    data = {"time": t, "vpp": np.full_like(t, VPP), model.WORDLINE: wordline}
    for column, bit in model.STORED.items():
        split = 0.25 * (1 - np.exp(-np.clip(t - on, 0, None) / taus[column]))
        sign = 1 if bit else -1
        data[f"xarray.xcol{column}.blt"] = 0.9 + sign * split / 2
        data[f"xarray.xcol{column}.blb"] = 0.9 - sign * split / 2
    return data


@pytest.mark.parametrize("slow", [0, 4])
def test_split_time_is_the_slower_value(tmp_path, slow):
    taus = {column: 0.2 * NS for column in model.STORED}
    taus[slow] = 0.4 * NS
    path = tmp_path / "waves.dat"
    wavefile.write(path, held_off_waves(taus))
    worst, times = model.split_times(path)
    assert worst == pytest.approx(0.4 * NS * math.log(10), rel=0.02)
    assert times[12 - slow] == pytest.approx(0.2 * NS * math.log(10), rel=0.02)


def test_split_against_the_data_fails(tmp_path):
    data = held_off_waves({column: 0.2 * NS for column in model.STORED})
    data["xarray.xcol4.blt"], data["xarray.xcol4.blb"] = data["xarray.xcol4.blb"], data["xarray.xcol4.blt"]
    path = tmp_path / "waves.dat"
    wavefile.write(path, data)
    with pytest.raises(ValueError):
        model.split_times(path)


def test_error_sign_and_size():
    assert model.error_pct(1.1e-9, 1.0e-9) == pytest.approx(10.0)
    assert model.error_pct(0.9e-9, 1.0e-9) == pytest.approx(-10.0)
    assert model.error_pct(2.0e-9, 1.0e-9) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        model.error_pct(1.0e-9, 0.0)


@pytest.mark.parametrize("weak", [0, 4])
def test_held_off_signal_is_the_smallest(tmp_path, weak):
    data = held_off_waves({column: 0.2 * NS for column in model.STORED})
    # column weak settles at half the others' 250 mV
    other = {0: 4, 4: 0}[weak]
    for column in (weak,):
        middle = (data[f"xarray.xcol{column}.blt"] + data[f"xarray.xcol{column}.blb"]) / 2
        half = (data[f"xarray.xcol{column}.blt"] - data[f"xarray.xcol{column}.blb"]) / 2
        data[f"xarray.xcol{column}.blt"] = middle + half / 2
        data[f"xarray.xcol{column}.blb"] = middle - half / 2
    path = tmp_path / "waves.dat"
    wavefile.write(path, data)
    smallest, signals = model.held_off_signals(path)
    assert smallest == pytest.approx(0.125, rel=0.01)
    assert signals[weak] == pytest.approx(0.125, rel=0.01)
    assert signals[other] == pytest.approx(0.25, rel=0.01)


def test_held_off_signal_against_the_data_is_negative(tmp_path):
    data = held_off_waves({column: 0.2 * NS for column in model.STORED})
    data["xarray.xcol8.blt"], data["xarray.xcol8.blb"] = data["xarray.xcol8.blb"], data["xarray.xcol8.blt"]
    path = tmp_path / "waves.dat"
    wavefile.write(path, data)
    smallest, signals = model.held_off_signals(path)
    assert smallest == pytest.approx(-0.25, rel=0.01)
    assert signals[8] < 0


def test_held_off_signal_needs_the_pairs(tmp_path):
    data = held_off_waves({column: 0.2 * NS for column in model.STORED})
    del data["xarray.xcol12.blb"]
    path = tmp_path / "waves.dat"
    wavefile.write(path, data)
    with pytest.raises(ValueError, match="xcol12"):
        model.held_off_signals(path)
