"""Post-processing of the startup bench: time until the macro's clock is ready."""

import os
import sys
from pathlib import Path

from xo32k.measure import MeasureError, crossings, duty_cycles, first_lasting, read_wrdata, swing

EARLY = (1.5e-3, 2.0e-3)
LATE = (5.5e-3, 6.0e-3)


def ready_time(time, amp_ok, clock, level, periods=16, low=0.4, high=0.6):
    """Earliest time at which amp_ok has risen for good and the last `periods` clock periods were all within duty limits."""
    settled = first_lasting(time, amp_ok, level / 2)
    rises = crossings(time, clock, level / 2, "rise")
    duties = duty_cycles(time, clock, level / 2, strict=False)
    run = 0
    for index, duty in enumerate(duties):
        run = run + 1 if low <= duty <= high else 0
        end = float(rises[index + 1])
        following = float(rises[index + 2]) if index + 2 < rises.size else float("inf")
        if run >= periods and following > settled:
            return max(end, settled)
    raise MeasureError(f"no {periods} periods in a row with duty from {low:.0%} to {high:.0%}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, amp_ok, clock, xin, supply = read_wrdata(folder / "startup.txt", 4)
    early, late = swing(time, xin, *EARLY), swing(time, xin, *LATE)
    growth = late / early
    print(f"envelope_early_mv = {early / 2 * 1e3:.3f}")
    print(f"envelope_late_mv = {late / 2 * 1e3:.3f}")
    print(f"growth = {growth:.6f}")
    if growth <= 1:
        print("no start-up time: the XIN envelope did not grow after reset")
        return 0
    print(f"ready_ms = {ready_time(time, amp_ok, clock, float(supply[-1])) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
