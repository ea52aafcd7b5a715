import argparse
import sys

import numpy as np

from measure import common, waves

SETTLED_AFTER = 5e-6   # s after the supply ramp ends

LOOPS = ("servo", "vblp")

# controlled level of each start, against VDD/2
STARTS = {"replica_low": "xlow.m", "replica_high": "xhigh.m", "vblp_low": "vblp_low", "vblp_high": "vblp_high"}


def phase_margin(frequency, loop):
    """Phase margin in degrees at the first fall of |loop| through 1; loop is the return
    ratio, positive at low frequency for negative feedback."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if not loop[0].real > 1:
        raise ValueError(f"loop gain at {frequency[0]:g} Hz is {loop[0]:.3g}, not a positive gain above 1")
    magnitude = np.abs(loop)
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ValueError("the loop gain never falls below 1")
    i = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # log-linear interpolation between the two points around unity
    x0, x1 = np.log10(frequency[i - 1]), np.log10(frequency[i])
    y0, y1 = np.log10(magnitude[i - 1]), np.log10(magnitude[i])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    unity_phase = np.interp(x, [x0, x1], [phase[i - 1], phase[i]])
    return 180 + unity_phase, 10 ** x


def loop_margin(name, frequency, loop):
    try:
        return phase_margin(frequency, loop)
    except ValueError as error:
        raise ValueError(f"{name} loop: {error}") from None


def startup_error(t, level, reference, at):
    """|level - reference| at the given time."""
    return abs(waves.value_at(t, level, at) - waves.value_at(t, reference, at))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loops",
                                     description="Phase margin and start-up error of the servo and the VBLP buffer.")
    parser.add_argument("ac", help="frequency, then the real and imaginary return ratio of each loop")
    parser.add_argument("tran", help="time, supply, replica thresholds and VBLP started low and high")
    parser.add_argument("--ramp", type=float, required=True, help="supply ramp time in s")
    args = parser.parse_args(argv)

    try:
        ac = waves.read(args.ac, ["frequency"] + [f"{loop}_{part}" for loop in LOOPS for part in ("re", "im")])
        returns = {loop: ac[f"{loop}_re"] + 1j * ac[f"{loop}_im"] for loop in LOOPS}
        margins = {loop: loop_margin(loop, ac["frequency"], returns[loop]) for loop in LOOPS}
        tran = waves.read(args.tran, ["vramp"] + list(STARTS.values()))
        half = tran["vramp"] / 2
        at = args.ramp + SETTLED_AFTER
        errors = {name: startup_error(tran["time"], tran[node], half, at) for name, node in STARTS.items()}
    except ValueError as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1

    for loop in LOOPS:
        margin, unity = margins[loop]
        print(f"{loop}_margin_deg = {margin:.2f}")
        print(f"{loop}_unity_khz = {unity / 1e3:.1f}")
        print(f"{loop}_gain_db = {20 * np.log10(abs(returns[loop][0])):.1f}")
    print(f"phase_margin_deg = {min(margin for margin, _ in margins.values()):.2f}")
    for name, error in errors.items():
        print(f"{name}_mv = {error * 1e3:.2f}")
    print(f"startup_mv = {max(errors.values()) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
