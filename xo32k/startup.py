"""Post-processing of the startup bench: time until the macro's clock is ready."""

import os
import sys
from pathlib import Path

import numpy as np

from xo32k import physics
from xo32k.measure import MeasureError, crossings, duty_cycles, first_lasting, motional_drive, read_wrdata

# eight crystal cycles each, after the preset kick at 1.01 ms
EARLY = (1.10e-3, 1.35e-3)
LATE = (1.70e-3, 1.95e-3)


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
    time, amp_ok, clock, supply, code, current, voltage = read_wrdata(folder / "startup.txt", 6)
    drive, early, late = motional_drive(time, current, voltage, physics.LM, physics.CM, physics.RM, EARLY, LATE)
    print(f"energy_early_nj = {early * 1e9:.6f}")
    print(f"energy_late_nj = {late * 1e9:.6f}")
    print(f"drive = {drive:.4f}")
    print(f"code_early = {float(np.interp(sum(EARLY) / 2, time, code)):.2f}")
    print(f"code_late = {float(np.interp(sum(LATE) / 2, time, code)):.2f}")
    if drive <= 1:
        print("no start-up time: the core does not drive the crystal after reset")
        return 0
    print(f"ready_ms = {ready_time(time, amp_ok, clock, float(supply[-1])) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
