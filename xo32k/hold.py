"""Hold bench: the core held for one dwell at k_s + 2 from just above A_th and at the top code, against the trip amplitude."""

import concurrent.futures
import sys

from xo32k.spice import Corner, SimulationError, need, render, run, values, workers
from xo32k.transistor import calibration_point, core_bias, threshold_xin_mean, trip_amplitude

LOCK_OFFSET = 2
TOP_CODE = 31
LOCK_PRESET = 1.1
TOP_PRESET = 0.150
TRACE = 16


def trace_rows(text, count=TRACE):
    """The deck's trace lines as [window, XIN peak, XIN mean, XOUT mean, VS], in order and complete."""
    rows = []
    for line in text.splitlines():
        if line.startswith("trace "):
            words = line.split()[1:]
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise SimulationError(f"unreadable trace line: {line!r}") from None
            if len(rows[-1]) != 5:
                raise SimulationError(f"trace line with {len(rows[-1])} values, not 5: {line!r}")
    if [int(row[0]) for row in rows] != list(range(1, count + 1)):
        raise SimulationError(f"trace windows {[row[0] for row in rows]} are not 1 to {count}")
    return rows


def dwell(corner, code, amplitude, name):
    """XIN peak over the dwell's last four cycles, the means there, and the trace every 1024 cycles."""
    xin, vs = core_bias(corner, code).at(amplitude)
    text = run(corner, name, render("hold.sp", code=code, amplitude=amplitude, xin_start=xin, vs_start=vs))
    found = values(text)
    end, xin_mean, xout_mean, vs_mean, loss = need(found, "xin_end_mv", "xin_mean_v", "xout_mean_v", "vs_v", "numerical_loss_pct")
    return end * 1e-3, xin_mean, xout_mean, vs_mean, loss, trace_rows(text)


def main():
    corner = Corner.from_environment()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers(2)) as pool:
        tripping = pool.submit(lambda: trip_amplitude(corner, threshold_xin_mean(corner)[0]))
        top = pool.submit(dwell, corner, TOP_CODE, TOP_PRESET, "hold_top")
        a_th, _, k_s, _, _ = calibration_point(corner)
        code = min(k_s + LOCK_OFFSET, TOP_CODE)
        lock = dwell(corner, code, LOCK_PRESET * a_th, "hold_lock")
        trip, top = tripping.result(), top.result()
    print(f"a_th_mv = {a_th * 1e3:.3f}")
    print(f"k_s = {k_s}")
    print(f"trip_mv = {trip * 1e3:.3f}")
    print(f"lock_code = {code}")
    print(f"lock_preset_mv = {LOCK_PRESET * a_th * 1e3:.3f}")
    for name, (end, xin_mean, xout_mean, vs_mean, loss, trace) in (("lock", lock), ("top", top)):
        print(f"{name} dwell: cycles, XIN peak mV, XIN mean V, XOUT mean V, VS V")
        for part, peak, xin_window, xout_window, vs_window in trace:
            print(f"  {int(part) * 1024:6d} {peak * 1e3:8.2f} {xin_window:7.4f} {xout_window:7.4f} {vs_window:7.4f}")
        print(f"{name}_end_mv = {end * 1e3:.3f}")
        print(f"{name}_xin_mean_v = {xin_mean:.4f}")
        print(f"{name}_xout_mean_v = {xout_mean:.4f}")
        print(f"{name}_vs_v = {vs_mean:.4f}")
        print(f"{name}_numerical_loss_pct = {loss:.4f}")
        print(f"{name}_margin_mv = {(end - trip) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
