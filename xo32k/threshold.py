"""Threshold bench: the worst-phase XIN amplitude at which amp_ok flips, a mismatch sample a run."""

import sys

from xo32k.spice import Corner
from xo32k.transistor import threshold_xin_mean, trip_amplitude


def main():
    corner = Corner.from_environment()

    # the core's bias and the detector with the comparator are separate decks, so that the
    # bisection's transient does not carry the core's devices
    xin_mean, xin_code7, slope = threshold_xin_mean(corner)
    print(f"xin_code7 = {xin_code7:.6f}")
    print(f"slope_mv = {slope * 1e3:.4f}")
    print(f"xin_mean = {xin_mean:.6f}")
    print(f"threshold_mv = {trip_amplitude(corner, xin_mean) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
