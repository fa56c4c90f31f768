"""Model bench: the envelope model fitted on transistors at the corner, the search on it with the logic, and the current at its lock."""

import concurrent.futures
import sys

from xo32k import fit, physics
from xo32k.spice import Corner, SimulationError, need, render, run, values, workers
from xo32k.transistor import AMPLITUDES, calibration_point, core_bias, envelope, locked_current, mean_time_constant, threshold_xin_mean, trip_amplitude

LOCK_OFFSET = 2
TOP_CODE = 31
GROW_AMPLITUDE = 0.050
DECAY_AMPLITUDE = 0.250
MOTIONAL_START = 1e-9
RINGING = 0.18
REPLICA_TAU = 0.4e-3
SETTLED = 0.002


def envelope_zero(corner, code, bias, grow, decay):
    """Envelope-zero amplitude on transistors at a code, from the grow and decay runs and two runs near the zero."""
    points = [grow, decay]
    for index in range(2):
        guess = fit.envelope_zero(points)
        points.append(fit.EnvelopePoint(code, guess, envelope(corner, code, guess, bias, f"zero{index}")[0]))
    return fit.envelope_zero(points), points[2:]


def model_parameters(core, detector_slope, trip, mean_tau):
    return dict(unit_current=core.unit_current, slope_n=core.slope_n, slope_p=core.slope_p, detector_slope=detector_slope,
                trip_amplitude=trip, mean_tau=mean_tau, replica_tau=REPLICA_TAU)


def main():
    corner = Corner.from_environment()

    # transistor runs, the slowest ones beside the chain that needs k_s
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers(4)) as pool:
        tripping = pool.submit(lambda: trip_amplitude(corner, threshold_xin_mean(corner)[0]))
        a_th, predicted, k_s, changes, splits = calibration_point(corner)
        target = min(k_s + LOCK_OFFSET, TOP_CODE)
        bias = core_bias(corner, target)
        growing = pool.submit(envelope, corner, target, GROW_AMPLITUDE, bias, "grow")
        decaying = pool.submit(envelope, corner, target, DECAY_AMPLITUDE, bias, "decay")
        grow = fit.EnvelopePoint(target, GROW_AMPLITUDE, growing.result()[0])
        settling = pool.submit(mean_time_constant, corner, target, GROW_AMPLITUDE, bias, "grow")
        decay = fit.EnvelopePoint(target, DECAY_AMPLITUDE, decaying.result()[0])
        a_zero, zero_runs = envelope_zero(corner, target, bias, grow, decay)
        mean_tau = settling.result()
        trip = tripping.result()
    print(f"a_th_mv = {a_th * 1e3:.3f}")
    print(f"k_s_predicted = {predicted}")
    print(f"k_s = {k_s}")
    print(f"trip_mv = {trip * 1e3:.3f}")

    # fit, with the runs near the envelope zero held out of it
    points = [fit.EnvelopePoint(code, a_th, change) for code, change in sorted(changes.items())] + [grow, decay]
    core, residual = fit.fit_core(points, bias.slope_n, bias.slope_p)
    detector_slope = fit.fit_detector(AMPLITUDES, splits)
    print(f"fit_unit_current_na = {core.unit_current * 1e9:.4f}")
    print(f"fit_slope_n_mv = {core.slope_n * 1e3:.3f}")
    print(f"fit_slope_p_mv = {core.slope_p * 1e3:.3f}")
    print(f"fit_residual_pct = {residual * 100:.3f}")
    print(f"fit_detector_slope_mv = {detector_slope * 1e3:.3f}")
    print(f"fit_mean_tau_ms = {mean_tau * 1e3:.3f}")
    for index, point in enumerate(zero_runs):
        print(f"zero_run{index}_mv = {point.amplitude * 1e3:.3f}")
        print(f"zero_run{index}_change_pct = {point.change_pct:.4f}")
    print(f"a_zero_mv = {a_zero * 1e3:.3f}")
    parameters = model_parameters(core, detector_slope, trip, mean_tau)

    # model at the target code, settled
    held = values(run(corner, "model_held", kit=False, body=render("model_held.sp", code=target, start_amplitude=a_zero, **parameters)))
    early, steady = need(held, "amplitude_early", "amplitude_end")
    if abs(steady / early - 1) > SETTLED:
        raise SimulationError(f"the model's amplitude at code {target} still moves from {early * 1e3:.2f} to {steady * 1e3:.2f} mV")
    print(f"a_model_mv = {steady * 1e3:.3f}")
    print(f"amplitude_error_pct = {100 * abs(steady - a_zero) / a_zero:.3f}")

    # start-up at the top code from a 1 nA motional current
    start = MOTIONAL_START / (physics.OMEGA * 2 * physics.LOAD)
    started = values(run(corner, "model_start", kit=False, body=render("model_start.sp", start_amplitude=start, **parameters)))
    print(f"t_ok_ms = {need(started, 't_ok')[0] * 1e3:.2f}")

    # search with the logic
    found = values(run(corner, "model_search", kit=False, body=render("model_search.sp", start_amplitude=start, **parameters)))
    if "t_lock" not in found:
        raise SimulationError("the search on the model did not lock within its 20 s")
    t_lock, code, failed, amp_ok = need(found, "t_lock", "code_end", "fail_end", "amp_ok_end")
    if failed > 0.9 or amp_ok < 0.9 or abs(code - round(code)) > 1e-6:
        raise SimulationError(f"the search ended at code {code} with FAIL {failed:.2f} V and AMP_OK {amp_ok:.2f} V")
    code = int(round(code))
    print(f"t_lock_s = {t_lock:.4f}")
    print(f"code_locked = {code}")
    print(f"lock_error = {abs(code - target)}")

    # current at the model's lock, on transistors
    # Taken at typical alone, where its rows hold it, because a run costs about a minute and the
    # comparator fault's rerun of this bench pays it again.
    if corner.typical:
        print(f"i_locked_na = {locked_current(corner, code, RINGING) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
