"""Envelope bench: A_th and k_s on transistors, then growth at 100 mVpp and decay at 500 mVpp at k_s + 2."""

import sys

from xo32k.spice import Corner
from xo32k.transistor import core_bias, detector_threshold, envelope, predicted_code, threshold_code

GROW_AMPLITUDE = 0.050
DECAY_AMPLITUDE = 0.250


def main():
    corner = Corner.from_environment()
    middle = core_bias(corner, 6)
    a_th, splits = detector_threshold(corner, middle.at(0.11)[0])
    print(f"a_th_mv = {a_th * 1e3:.3f}")
    start = predicted_code(a_th, middle)
    print(f"k_s_predicted = {start}")
    k_s, changes = threshold_code(corner, a_th, lambda code: core_bias(corner, code), start)
    for code, change in sorted(changes.items()):
        print(f"change_at_a_th_code{code}_pct = {change:.4f}")
    print(f"k_s = {k_s}")

    code = min(k_s + 2, 31)
    bias = core_bias(corner, code)
    grow, grow_loss = envelope(corner, code, GROW_AMPLITUDE, bias, "grow")
    decay, decay_loss = envelope(corner, code, DECAY_AMPLITUDE, bias, "decay")
    print(f"grow_pct = {grow:.4f}")
    print(f"decay_pct = {-decay:.4f}")
    print(f"numerical_loss_pct = {max(abs(grow_loss), abs(decay_loss)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
