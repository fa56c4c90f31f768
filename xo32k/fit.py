"""Parameters of the envelope model, fitted to transistor runs at one corner."""

import dataclasses
import math

import numpy as np

from xo32k import physics
from xo32k.measure import MeasureError
from xo32k.spice import FREQUENCY

CYCLES = 400
UNIT_CURRENT = 15e-9


@dataclasses.dataclass(frozen=True)
class EnvelopePoint:
    """One transistor envelope run: code, preset XIN peak amplitude and change over 400 cycles in percent."""
    code: int
    amplitude: float
    change_pct: float

    @property
    def rneg(self):
        """|Rneg| that the motional branch saw on average over the run."""
        if self.change_pct <= -100:
            raise MeasureError(f"an envelope change of {self.change_pct}% has no growth rate")
        rate = math.log1p(self.change_pct / 100) * FREQUENCY / CYCLES
        return physics.RM + 2 * physics.LM * rate

    @property
    def mean_amplitude(self):
        return self.amplitude * math.sqrt(1 + self.change_pct / 100)


@dataclasses.dataclass(frozen=True)
class CoreFit:
    """Gm(A, k) = k I_u (Gm_n(A) / gm_n + Gm_p(A) / gm_p) / (slope), after Vittoz, with I_u and the slopes fitted."""
    unit_current: float
    slope_n: float
    slope_p: float

    def gm(self, code, amplitude):
        return code * self.unit_current * (physics.large_signal_ratio(amplitude, self.slope_n) / self.slope_n
                                           + physics.large_signal_ratio(amplitude, self.slope_p) / self.slope_p)

    def rneg(self, code, amplitude):
        return -physics.negative_resistance(self.gm(code, amplitude))

    def steady_amplitude(self, code, low=1e-4, high=2.0):
        """XIN peak amplitude at which |Rneg| falls to Rm, by bisection in ln A."""
        margin = lambda amplitude: self.rneg(code, amplitude) - physics.RM
        if margin(low) <= 0:
            raise MeasureError(f"code {code} does not start the crystal on the fitted model")
        if margin(high) >= 0:
            raise MeasureError(f"code {code} has no steady amplitude below {high} V on the fitted model")
        for _ in range(80):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if margin(middle) > 0 else (low, middle)
        return math.sqrt(low * high)


def fit_core(points, slope_n, slope_p, iterations=60):
    """Least-squares fit of the unit current and a common scale of both slopes to |Rneg| of the runs.

    The slopes start from the core's own bias (n UT of each device); the scale takes up what
    the Bessel form misses at large amplitude. Residuals are relative to Rm.
    """
    points = list(points)
    if len(points) < 3:
        raise MeasureError(f"{len(points)} envelope runs cannot fit two parameters with a check")
    if len({round(point.amplitude, 6) for point in points}) < 2:
        raise MeasureError("the envelope runs must cover two amplitudes or more")
    if not (slope_n > 0 and slope_p > 0):
        raise MeasureError("the device slopes must be positive")
    measured = np.array([point.rneg for point in points])

    def model(parameters):
        gain, scale = np.exp(parameters)
        core = CoreFit(UNIT_CURRENT * gain, slope_n * scale, slope_p * scale)
        return np.array([core.rneg(point.code, point.mean_amplitude) for point in points])

    def residual(parameters):
        return (model(parameters) - measured) / physics.RM

    parameters = np.zeros(2)
    damping = 1e-3
    cost = float(np.sum(residual(parameters) ** 2))
    for _ in range(iterations):
        base = residual(parameters)
        jacobian = np.empty((len(points), 2))
        for column in range(2):
            shifted = parameters.copy()
            shifted[column] += 1e-6
            jacobian[:, column] = (residual(shifted) - base) / 1e-6
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ base)
        trial = parameters + step
        trial_cost = float(np.sum(residual(trial) ** 2))
        if trial_cost < cost:
            parameters, cost, damping = trial, trial_cost, damping / 3
            if np.max(np.abs(step)) < 1e-9:
                break
        else:
            damping *= 10
    gain, scale = np.exp(parameters)
    if not (0.2 < gain < 5 and 0.3 < scale < 3):
        raise MeasureError(f"the fit left the physical range (gain {gain:.3g}, slope scale {scale:.3g})")
    return CoreFit(UNIT_CURRENT * gain, slope_n * scale, slope_p * scale), math.sqrt(cost / len(points))


def detector_split(amplitude, slope):
    """Detector's settled split VREP - VDET in weak inversion: n UT ln I0(A / n UT)."""
    return physics.mean_shift(amplitude, slope)


def fit_detector(amplitudes, splits):
    """Slope n UT of the detector whose split best matches the held-amplitude runs, by golden-section search."""
    amplitudes, splits = np.asarray(amplitudes, float), np.asarray(splits, float)
    if amplitudes.size != splits.size or amplitudes.size < 2:
        raise MeasureError("the detector fit needs two or more amplitude and split pairs")
    if not (np.all(np.isfinite(splits)) and np.all(splits > 0)):
        raise MeasureError("every detector split must be positive")
    cost = lambda slope: float(np.sum([(detector_split(a, slope) - s) ** 2 for a, s in zip(amplitudes, splits)]))
    low, high = 0.01, 0.1
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        low, high = (low, right) if cost(left) < cost(right) else (left, high)
    slope = 0.5 * (low + high)
    if min(slope - 0.01, 0.1 - slope) < 1e-4:
        raise MeasureError(f"the detector slope ran to the end of its range ({slope * 1e3:.1f} mV)")
    return slope


def time_constant(time, difference, floor=1e-3):
    """Time constant of a decaying difference, from a log-linear fit over the points above floor."""
    time, difference = np.asarray(time, float), np.abs(np.asarray(difference, float))
    if time.shape != difference.shape or time.size < 3:
        raise MeasureError("the decay needs equal records of three points or more")
    above = difference > floor
    if above.sum() < 3 or not above[0]:
        raise MeasureError(f"the difference starts at {difference[0]:.3g}, too close to its floor of {floor:.3g}")
    last = np.argmin(above) if not above.all() else above.size
    slope, _ = np.polyfit(time[:last], np.log(difference[:last]), 1)
    if slope >= 0:
        raise MeasureError("the difference does not decay")
    return -1 / slope


def envelope_zero(points):
    """Amplitude at which the envelope change crosses zero, interpolated in ln A between the nearest runs that bracket it."""
    points = sorted(points, key=lambda point: point.amplitude)
    if len(points) < 2:
        raise MeasureError("the envelope zero needs two runs or more")
    best = None
    for low, high in zip(points[:-1], points[1:]):
        if low.change_pct > 0 >= high.change_pct:
            width = math.log(high.amplitude / low.amplitude)
            if best is None or width < best[0]:
                share = low.change_pct / (low.change_pct - high.change_pct)
                best = (width, low.amplitude * math.exp(share * width))
    if best is None:
        raise MeasureError("no pair of runs brackets the envelope zero with growth below and decay above")
    return best[1]
