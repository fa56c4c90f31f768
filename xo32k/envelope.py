"""Envelope bench: A_th and k_s on transistors, then growth at 100 mVpp and decay at 500 mVpp at k_s + 2."""

import concurrent.futures
import sys

from xo32k.spice import Corner, workers
from xo32k.transistor import calibration_point, core_bias, envelope

GROW_AMPLITUDE = 0.050
DECAY_AMPLITUDE = 0.250


def main():
    corner = Corner.from_environment()
    a_th, predicted, k_s, changes, _ = calibration_point(corner)
    print(f"a_th_mv = {a_th * 1e3:.3f}")
    print(f"k_s_predicted = {predicted}")
    for code, change in sorted(changes.items()):
        print(f"change_at_a_th_code{code}_pct = {change:.4f}")
    print(f"k_s = {k_s}")

    code = min(k_s + 2, 31)
    bias = core_bias(corner, code)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers(2)) as pool:
        growing = pool.submit(envelope, corner, code, GROW_AMPLITUDE, bias, "grow")
        decaying = pool.submit(envelope, corner, code, DECAY_AMPLITUDE, bias, "decay")
        (grow, grow_loss), (decay, decay_loss) = growing.result(), decaying.result()
    print(f"grow_pct = {grow:.4f}")
    print(f"decay_pct = {-decay:.4f}")
    print(f"numerical_loss_pct = {max(abs(grow_loss), abs(decay_loss)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
