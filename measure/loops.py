import argparse
import sys

import numpy as np

from measure import common, waves

SETTLED_AFTER = 5e-6   # s after the supply ramp ends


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


def startup_error(t, level, reference, at):
    """|level - reference| at the given time."""
    return abs(waves.value_at(t, level, at) - waves.value_at(t, reference, at))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loops",
                                     description="Servo phase margin and start-up error.")
    parser.add_argument("ac", help="frequency, loop_re, loop_im")
    parser.add_argument("tran", help="time, supply, replica thresholds started low and high")
    parser.add_argument("--ramp", type=float, required=True, help="supply ramp time in s")
    args = parser.parse_args(argv)

    try:
        ac = waves.read(args.ac, ["frequency", "loop_re", "loop_im"])
        margin, unity = phase_margin(ac["frequency"], ac["loop_re"] + 1j * ac["loop_im"])
        tran = waves.read(args.tran, ["vramp", "xlow.m", "xhigh.m"])
        half = tran["vramp"] / 2
        at = args.ramp + SETTLED_AFTER
        errors = {name: startup_error(tran["time"], tran[name], half, at) for name in ("xlow.m", "xhigh.m")}
    except ValueError as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1

    print(f"phase_margin_deg = {margin:.2f}")
    print(f"unity_khz = {unity / 1e3:.1f}")
    print(f"loop_gain_db = {20 * np.log10(abs(ac['loop_re'][0] + 1j * ac['loop_im'][0])):.1f}")
    print(f"startup_low_mv = {errors['xlow.m'] * 1e3:.2f}")
    print(f"startup_high_mv = {errors['xhigh.m'] * 1e3:.2f}")
    print(f"startup_mv = {max(errors.values()) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
