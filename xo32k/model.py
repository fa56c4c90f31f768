"""Model bench, transistor part: A_th, k_s, the comparator's trip amplitude and the current at k_s + 2."""

import sys

from xo32k.spice import Corner
from xo32k.transistor import calibration_point, locked_current, trip_amplitude

LOCK_OFFSET = 2
RINGING = 0.18


def main():
    corner = Corner.from_environment()
    a_th, predicted, k_s, _ = calibration_point(corner)
    print(f"a_th_mv = {a_th * 1e3:.3f}")
    print(f"k_s_predicted = {predicted}")
    print(f"k_s = {k_s}")
    print(f"trip_mv = {trip_amplitude(corner) * 1e3:.3f}")

    # the search on the model is not built, so the current is taken at k_s + 2 itself
    code = min(k_s + LOCK_OFFSET, 31)
    print(f"code_locked = {code}")
    print(f"i_locked_na = {locked_current(corner, code, RINGING) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
