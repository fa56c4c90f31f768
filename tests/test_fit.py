import math

import numpy as np
import pytest

from xo32k import fit, physics
from xo32k.measure import MeasureError


def point_from(core, code, amplitude):
    """Envelope run that a core with known parameters gives from a preset amplitude."""
    change = 0.0
    for _ in range(50):
        mean = amplitude * math.sqrt(1 + change / 100)
        rate = (core.rneg(code, mean) - physics.RM) / (2 * physics.LM)
        change = 100 * math.expm1(rate * fit.CYCLES / fit.FREQUENCY)
    return fit.EnvelopePoint(code, amplitude, change)


def test_point_of_the_crystal_alone_has_its_motional_resistance():
    decay = 100 * math.expm1(-physics.RM / (2 * physics.LM) * fit.CYCLES / fit.FREQUENCY)
    assert fit.EnvelopePoint(8, 0.1, decay).rneg == pytest.approx(0.0, abs=1e-6)


def test_point_with_no_change_sits_at_rm():
    assert fit.EnvelopePoint(8, 0.1, 0.0).rneg == pytest.approx(physics.RM)


def test_growth_and_decay_are_not_swapped():
    assert fit.EnvelopePoint(8, 0.1, 5.0).rneg > physics.RM > fit.EnvelopePoint(8, 0.1, -5.0).rneg


def test_fit_recovers_known_parameters():
    truth = fit.CoreFit(1.3 * fit.UNIT_CURRENT, 0.8 * 0.036, 0.8 * 0.040)
    points = [point_from(truth, code, amplitude) for code, amplitude in ((5, 0.115), (6, 0.115), (8, 0.05), (8, 0.25))]
    core, residual = fit.fit_core(points, 0.036, 0.040)
    assert core.unit_current / fit.UNIT_CURRENT == pytest.approx(1.3, rel=0.03)
    assert core.slope_n == pytest.approx(0.8 * 0.036, rel=0.03)
    assert residual < 0.01


def test_fit_tells_a_factor_of_two_in_current():
    truth = fit.CoreFit(2 * fit.UNIT_CURRENT, 0.036, 0.040)
    points = [point_from(truth, code, amplitude) for code, amplitude in ((3, 0.115), (4, 0.115), (5, 0.05), (5, 0.25))]
    core, _ = fit.fit_core(points, 0.036, 0.040)
    assert core.unit_current / fit.UNIT_CURRENT == pytest.approx(2.0, rel=0.05)


def test_fit_needs_two_amplitudes():
    points = [fit.EnvelopePoint(code, 0.11, change) for code, change in ((5, -0.5), (6, 0.5), (7, 1.5))]
    with pytest.raises(MeasureError):
        fit.fit_core(points, 0.036, 0.040)


def test_fit_needs_three_points():
    with pytest.raises(MeasureError):
        fit.fit_core([fit.EnvelopePoint(8, 0.05, 6.0), fit.EnvelopePoint(8, 0.25, -2.0)], 0.036, 0.040)


def test_steady_amplitude_has_rm():
    core = fit.CoreFit(fit.UNIT_CURRENT, 0.036, 0.040)
    amplitude = core.steady_amplitude(8)
    assert core.rneg(8, amplitude) == pytest.approx(physics.RM, rel=1e-6)
    assert core.steady_amplitude(12) > amplitude


def test_steady_amplitude_of_a_dead_code_fails():
    with pytest.raises(MeasureError):
        fit.CoreFit(fit.UNIT_CURRENT, 0.036, 0.040).steady_amplitude(1)


def test_detector_slope_is_recovered():
    amplitudes = (0.08, 0.10, 0.12, 0.14, 0.16)
    splits = [fit.detector_split(amplitude, 0.042) for amplitude in amplitudes]
    assert fit.fit_detector(amplitudes, splits) == pytest.approx(0.042, rel=1e-3)


def test_detector_fit_rejects_a_negative_split():
    with pytest.raises(MeasureError):
        fit.fit_detector((0.08, 0.10), (0.03, -0.04))


def test_envelope_zero_between_growth_and_decay():
    points = [fit.EnvelopePoint(8, 0.05, 6.0), fit.EnvelopePoint(8, 0.25, -2.0)]
    share = 6.0 / 8.0
    assert fit.envelope_zero(points) == pytest.approx(0.05 * (0.25 / 0.05) ** share)


def test_envelope_zero_takes_the_nearest_bracket_in_either_order():
    points = [fit.EnvelopePoint(8, 0.25, -2.0), fit.EnvelopePoint(8, 0.17, 0.2),
              fit.EnvelopePoint(8, 0.05, 6.0), fit.EnvelopePoint(8, 0.19, -0.1)]
    zero = fit.envelope_zero(points)
    assert 0.17 < zero < 0.19
    assert fit.envelope_zero(list(reversed(points))) == pytest.approx(zero)


def test_envelope_zero_with_decay_below_growth_fails():
    with pytest.raises(MeasureError):
        fit.envelope_zero([fit.EnvelopePoint(8, 0.05, -1.0), fit.EnvelopePoint(8, 0.25, 2.0)])


def test_time_constant_of_a_known_decay():
    time = np.linspace(0, 0.02, 200)
    assert fit.time_constant(time, 0.03 * np.exp(-time / 4e-3)) == pytest.approx(4e-3, rel=1e-6)


def test_time_constant_takes_a_negative_difference():
    time = np.linspace(0, 0.02, 200)
    assert fit.time_constant(time, -0.03 * np.exp(-time / 8e-3)) == pytest.approx(8e-3, rel=1e-6)


def test_time_constant_of_a_growing_difference_fails():
    time = np.linspace(0, 0.02, 200)
    with pytest.raises(MeasureError):
        fit.time_constant(time, 0.003 * np.exp(time / 8e-3))


def test_time_constant_below_the_floor_fails():
    with pytest.raises(MeasureError):
        fit.time_constant(np.linspace(0, 1, 10), np.full(10, 1e-4))
