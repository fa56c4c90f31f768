"""Transistor runs shared by the envelope and model benches: A_th, the core's bias, envelope runs and k_s."""

import dataclasses
import math

import numpy as np

from xo32k import physics
from xo32k.fit import time_constant
from xo32k.measure import MeasureError, cycle_means, envelope_change_pct, level_crossing, lowest_passing, read_wrdata
from xo32k.spice import PERIOD, SimulationError, need, render, run, values

THRESHOLD = 0.060
CYCLES = 400
SKIP = 20
AMPLITUDES = (0.08, 0.10, 0.12, 0.14, 0.16)


def detector_threshold(corner, xin_bias):
    """A_th: XIN peak amplitude at which VREP - VDET reaches 60 mV, by interpolation between held amplitudes."""
    amplitudes = {f"amplitude{index}": amplitude for index, amplitude in enumerate(AMPLITUDES)}
    found = values(run(corner, "detector_threshold", render("detector_threshold.sp", xin_bias=xin_bias, **amplitudes)))
    splits = [abs(value) for value in need(found, *(f"split{index}" for index in range(len(AMPLITUDES))))]
    return level_crossing(AMPLITUDES, splits, THRESHOLD), splits


@dataclasses.dataclass
class CoreBias:
    xin: float
    vs: float
    slope_n: float
    slope_p: float

    def at(self, amplitude):
        """XIN mean and VS once the swing has settled at this amplitude."""
        xin = self.xin - physics.mean_shift(amplitude, self.slope_n)
        return xin, self.vs + (xin - self.xin) - physics.mean_shift(amplitude, self.slope_p)


def core_operating_point(corner, code, name="core_op"):
    """XIN and VS of the core at a held code, with no swing."""
    return need(values(run(corner, f"{name}_{code}", render("core_op.sp", code=code))), "xin_dc", "vs_dc")


def core_bias(corner, code):
    """Small-signal bias of the core, and each device's n UT from a doubling of the current."""
    low = max(code // 2, 1)
    xin_low, vs_low = core_operating_point(corner, low)
    xin_high, vs_high = core_operating_point(corner, 2 * low)
    xin, vs = core_operating_point(corner, code) if code != 2 * low else (xin_high, vs_high)
    slope_n = (xin_high - xin_low) / math.log(2)
    slope_p = (vs_high - vs_low - (xin_high - xin_low)) / math.log(2)
    if not (0.5 < slope_n / corner.thermal_voltage < 3 and 0.5 < slope_p / corner.thermal_voltage < 3):
        raise SimulationError(f"the core's slopes of {slope_n * 1e3:.1f} and {slope_p * 1e3:.1f} mV are not those of weak inversion")
    return CoreBias(xin, vs, slope_n, slope_p)


def envelope(corner, code, amplitude, bias, name, offset=0.0):
    """XIN envelope change over 400 cycles at a code from a preset amplitude, and the uncoupled crystal's numerical loss.

    offset moves the preset XIN, XOUT and VS away from their large-signal values.
    """
    xin, vs = bias.at(amplitude)
    body = render("envelope_run.sp", code=code, amplitude=amplitude, xin_start=xin + offset, vs_start=vs + offset)
    run(corner, name, body.replace("wrdata envelope.txt", f"wrdata {name}.txt"))
    record = corner.folder / f"{name}.txt"
    time, xin_wave, reference = read_wrdata(record, 2)
    change = envelope_change_pct(time, xin_wave, CYCLES, SKIP)
    exact = 100 * math.expm1(-physics.RM / (2 * physics.LM) * CYCLES * PERIOD)
    loss = envelope_change_pct(time, reference, CYCLES, SKIP) - exact
    return change, loss


def mean_time_constant(corner, code, amplitude, bias, settled, offset=0.03):
    """Time constant of the XIN mean, from a run preset off its large-signal value against the settled run's record."""
    envelope(corner, code, amplitude, bias, "mean_offset", offset)
    time, xin, _ = read_wrdata(corner.folder / "mean_offset.txt", 2)
    centres, means = cycle_means(time, xin)
    time, xin, _ = read_wrdata(corner.folder / f"{settled}.txt", 2)
    settled_centres, settled_means = cycle_means(time, xin)
    difference = means - np.interp(centres, settled_centres, settled_means)
    return time_constant(centres - centres[0], difference)


def threshold_code(corner, a_th, bias_of, start):
    """k_s: the lowest code whose XIN envelope grows at A_th. Returns (k_s, {code: change})."""
    changes = {}

    def grows(code):
        changes[code], _ = envelope(corner, code, a_th, bias_of(code), f"ks_code{code}")
        return changes[code] > 0

    k_s, _ = lowest_passing(grows, start, 1, 31)
    return k_s, changes


def calibration_point(corner):
    """A_th, then k_s searched from its prediction.

    Returns (a_th, predicted, k_s, {code: change at A_th}, detector splits at AMPLITUDES).
    """
    middle = core_bias(corner, 6)
    a_th, splits = detector_threshold(corner, middle.at(0.11)[0])
    predicted = predicted_code(a_th, middle)
    k_s, changes = threshold_code(corner, a_th, lambda code: core_bias(corner, code), predicted)
    return a_th, predicted, k_s, changes, splits


def threshold_xin_mean(corner, amplitude=0.11):
    """XIN mean of the macro at the trip amplitude: the core's bias at code 7, lowered by n UT ln I0(A / n UT)
    with n UT from the change of the bias between codes 7 and 3. Returns (mean, bias at code 7, n UT)."""
    xin_code7, _ = core_operating_point(corner, 7, "threshold_core")
    xin_code3, _ = core_operating_point(corner, 3, "threshold_core")
    slope = (xin_code7 - xin_code3) / math.log(7 / 3)
    if not 0.5 < slope / corner.thermal_voltage < 3:
        raise SimulationError(f"the core's slope of {slope * 1e3:.1f} mV is not that of weak inversion")
    return xin_code7 - physics.mean_shift(amplitude, slope), xin_code7, slope


def trip_amplitude(corner, xin_mean):
    """Worst-phase XIN peak amplitude at which the comparator flags amplitude-OK, by the threshold deck."""
    found = values(run(corner, "trip_amplitude", render("threshold.sp", xin_mean=xin_mean)))
    return need(found, "threshold_mv")[0] * 1e-3


def locked_current(corner, code, amplitude):
    """Mean supply current of the whole macro at a held code with the detector off, crystal ringing near its amplitude."""
    found = values(run(corner, f"locked_current_{code}", render("locked_current.sp", code=code, amplitude=amplitude)))
    supply, high, low = need(found, "supply", "clock_high", "clock_low")
    if high < 0.9 * corner.vdd or low > 0.1 * corner.vdd:
        raise SimulationError(f"CLK_OUT swings only from {low:.3f} to {high:.3f} V at code {code}, so the current is not that of a running macro")
    return -supply


def predicted_code(a_th, bias, unit=15e-9):
    """k_s from Vittoz's relation with the large-signal Gm of both devices at A_th."""
    per_code = unit * (physics.large_signal_ratio(a_th, bias.slope_n) / bias.slope_n
                       + physics.large_signal_ratio(a_th, bias.slope_p) / bias.slope_p)
    for code in range(1, 32):
        if -physics.negative_resistance(code * per_code) > physics.RM:
            return code
    raise MeasureError("no code reaches the crystal's loss by the prediction")
