import numpy as np
import pytest

from xo32k.measure import MeasureError
from xo32k.startup import ready_time

FREQUENCY = 32768.0
LEVEL = 1.8


def record(ok_at, duty_of, cycles=60, points=400):
    time = np.arange(cycles * points) / (points * FREQUENCY)
    period = np.floor(time * FREQUENCY)
    phase = time * FREQUENCY - period
    duty = np.array([duty_of(int(number)) for number in period])
    clock = np.where(phase < duty, LEVEL, 0.0)
    amp_ok = np.where(time >= ok_at, LEVEL, 0.0)
    return time, amp_ok, clock


def test_ready_waits_for_sixteen_good_periods():
    time, amp_ok, clock = record(0.0, lambda number: 0.5 if number >= 10 else 0.2)
    # periods 10 to 25 are good, so the 26th rising edge ends the run
    assert ready_time(time, amp_ok, clock, LEVEL) == pytest.approx(26 / FREQUENCY, rel=1e-3)


def test_ready_waits_for_amp_ok():
    time, amp_ok, clock = record(40.5 / FREQUENCY, lambda number: 0.5)
    assert ready_time(time, amp_ok, clock, LEVEL) == pytest.approx(40.5 / FREQUENCY, rel=1e-3)


def test_a_bad_period_restarts_the_count():
    time, amp_ok, clock = record(0.0, lambda number: 0.3 if number == 12 else 0.5)
    # periods 0 to 11 are too few, 13 to 28 make the run
    assert ready_time(time, amp_ok, clock, LEVEL) == pytest.approx(29 / FREQUENCY, rel=1e-3)


def test_duty_limits_both_ways():
    for duty in (0.35, 0.65):
        time, amp_ok, clock = record(0.0, lambda number, duty=duty: duty)
        with pytest.raises(MeasureError):
            ready_time(time, amp_ok, clock, LEVEL)


def test_amp_ok_that_never_rises_fails():
    time, amp_ok, clock = record(1.0, lambda number: 0.5)
    with pytest.raises(MeasureError):
        ready_time(time, amp_ok, clock, LEVEL)


def test_a_glitch_is_a_bad_period():
    time, amp_ok, clock = record(0.0, lambda number: 0.5)
    glitch = (time > 12.7 / FREQUENCY) & (time < 12.72 / FREQUENCY)
    clock = np.where(glitch, LEVEL, clock)
    # period 12 has two falling edges, so 13 to 28 make the run
    assert ready_time(time, amp_ok, clock, LEVEL) == pytest.approx(29 / FREQUENCY, rel=1e-3)
