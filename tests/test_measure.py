import math

import numpy as np
import pytest

from xo32k import measure
from xo32k.measure import MeasureError

FREQUENCY = 32768.0


def sine(amplitude=0.1, cycles=60, points=200, offset=0.4, growth=0.0, frequency=FREQUENCY):
    time = np.arange(cycles * points) / (points * frequency)
    envelope = amplitude * np.exp(growth * time)
    return time, offset + envelope * np.sin(2 * math.pi * frequency * time)


def square(duty, cycles=20, points=1000, frequency=FREQUENCY):
    time = np.arange(cycles * points) / (points * frequency)
    phase = (time * frequency) % 1.0
    return time, np.where(phase < duty, 1.8, 0.0)


def test_frequency_of_a_known_sine():
    time, value = sine(frequency=32770.0)
    assert measure.frequency(time, value, 0.4) == pytest.approx(32770.0, rel=1e-6)


def test_frequency_is_not_off_by_two():
    time, value = sine(frequency=FREQUENCY / 2, cycles=40)
    assert measure.frequency(time, value, 0.4) == pytest.approx(FREQUENCY / 2, rel=1e-6)


def test_frequency_over_the_last_periods():
    time, value = sine(cycles=30)
    assert measure.frequency(time, value, 0.4, periods=16) == pytest.approx(FREQUENCY, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.4, periods=100)


def test_duty_cycle_and_its_edges():
    time, value = square(0.3)
    assert measure.duty_cycles(time, value, 0.9) == pytest.approx(0.3, abs=2e-3)
    # the complement: a swapped edge would read 0.3 here
    assert measure.duty_cycles(time, 1.8 - value, 0.9) == pytest.approx(0.7, abs=2e-3)


def test_crossings_rise_and_fall_differ():
    time, value = sine(cycles=4)
    rises = measure.crossings(time, value, 0.4, "rise")
    falls = measure.crossings(time, value, 0.4, "fall")
    assert falls[0] - rises[0] == pytest.approx(0.5 / FREQUENCY, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.4, "both")


def test_cycle_amplitude_is_the_peak():
    _, amplitudes = measure.cycle_amplitudes(*sine(amplitude=0.11))
    assert amplitudes == pytest.approx(0.11, rel=1e-3)


def test_envelope_growth_and_decay_have_their_sign():
    rate = 0.02 * FREQUENCY / 400  # 2% over 400 cycles
    assert measure.envelope_change_pct(*sine(growth=rate, cycles=120)) == pytest.approx(100 * math.expm1(0.02), rel=1e-2)
    assert measure.envelope_change_pct(*sine(growth=-rate, cycles=120)) == pytest.approx(100 * math.expm1(-0.02), rel=1e-2)


def test_envelope_needs_enough_cycles():
    with pytest.raises(MeasureError):
        measure.envelope_change_pct(*sine(cycles=25))


def test_first_lasting_takes_the_last_rise():
    time = np.linspace(0, 10, 1001)
    value = np.where((time > 2) & (time < 3), 1.0, 0.0) + np.where(time > 6, 1.0, 0.0)
    assert measure.first_lasting(time, value, 0.5) == pytest.approx(6.0, abs=0.02)
    with pytest.raises(MeasureError):
        measure.first_lasting(time, 1.0 - value, 0.5)


def test_level_crossing_in_either_order():
    assert measure.level_crossing([80, 120], [40, 80], 60) == pytest.approx(100)
    assert measure.level_crossing([120, 80], [80, 40], 60) == pytest.approx(100)
    assert measure.level_crossing([80, 120, 160], [70, 50, 30], 60) == pytest.approx(100)
    with pytest.raises(MeasureError):
        measure.level_crossing([80, 120], [10, 20], 60)


def test_lowest_passing_from_above_and_below():
    for answer in (0, 5, 6, 31):
        for start in (0, 6, 31):
            code, seen = measure.lowest_passing(lambda code: code >= answer, start)
            assert code == answer
            assert all(result == (checked >= answer) for checked, result in seen.items())
    with pytest.raises(MeasureError):
        measure.lowest_passing(lambda code: False, 6)


def test_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure.frequency([0, 1, 1, 2], [0, 1, 0, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.duty_cycles([0, 1, 2], [0, float("nan"), 1], 0.5)
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1e-6 oops\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("0 0.1 0 0.2\n1e-6 0.2 1e-6 0.3\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(short, 1)


def test_wrdata_columns(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text("0 0.1 0 0.5\n1e-6 0.2 1e-6 0.6\n2e-6 0.3 2e-6 0.7\n")
    time, first, second = measure.read_wrdata(record, 2)
    assert list(first) == [0.1, 0.2, 0.3]
    assert list(second) == [0.5, 0.6, 0.7]


def test_wrdata_repeated_and_backward_time(tmp_path):
    repeated = tmp_path / "repeated.txt"
    repeated.write_text("0 0.1\n1e-6 0.2\n1e-6 0.25\n2e-6 0.3\n")
    time, value = measure.read_wrdata(repeated, 1)
    assert list(time) == [0, 1e-6, 2e-6]
    assert list(value) == [0.1, 0.25, 0.3]
    backward = tmp_path / "backward.txt"
    backward.write_text("0 0.1\n2e-6 0.2\n1e-6 0.3\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(backward, 1)


def test_cycle_means_of_a_known_offset():
    time, value = sine(amplitude=0.15, offset=0.37)
    _, means = measure.cycle_means(time, value)
    assert means == pytest.approx(0.37, abs=1e-4)


def test_cycle_means_follow_a_moving_offset():
    time, value = sine(amplitude=0.1, offset=0.0)
    value = value + 0.5 - 100 * time
    centres, means = measure.cycle_means(time, value)
    assert means == pytest.approx(0.5 - 100 * centres, abs=1e-3)
    assert np.polyfit(centres, means, 1)[0] == pytest.approx(-100, rel=0.02)


def test_cycle_means_of_a_flat_record_fail():
    time = np.linspace(0, 1e-3, 100)
    with pytest.raises(MeasureError):
        measure.cycle_means(time, np.full(100, 0.4))


def motional_arm(drive, ripple=0.0, points=300, cycles=70):
    # L i^2 / 2 + C v^2 / 2 grows as exp(2 sigma t), and drive = 1 + 2 sigma L / R
    inductance, capacitance, resistance = 6.94e3, 3.4e-15, 70e3
    omega = 1 / math.sqrt(inductance * capacitance)
    sigma = (drive - 1) * resistance / (2 * inductance)
    time = np.arange(cycles * points) * 2 * math.pi / (omega * points)
    current = 0.85e-6 * np.exp(sigma * time) * np.sin(omega * time + 0.3)
    voltage = -(1 + ripple) * 0.85e-6 * math.sqrt(inductance / capacitance) * np.exp(sigma * time) * np.cos(omega * time + 0.3)
    return time, current, voltage, inductance, capacitance, resistance


WINDOWS = ((0.3e-3, 0.6e-3), (1.5e-3, 1.8e-3))


@pytest.mark.parametrize("drive", [0.0, 1.0, 2.5, 4.6])
def test_motional_drive_of_a_known_arm(drive):
    arm = motional_arm(drive)
    result, early, late = measure.motional_drive(*arm, *WINDOWS)
    assert result == pytest.approx(drive, abs=2e-3)
    assert early == pytest.approx(0.5 * 6.94e3 * 0.85e-6 ** 2 * math.exp((drive - 1) * 70e3 / 6.94e3 * 0.45e-3), rel=2e-3)
    assert late / early == pytest.approx(math.exp((drive - 1) * 70e3 / 6.94e3 * 1.2e-3), rel=2e-3)


def test_motional_drive_averages_the_ripple_within_a_cycle():
    arm = motional_arm(1.5, ripple=0.02)
    assert measure.motional_drive(*arm, *WINDOWS)[0] == pytest.approx(1.5, abs=2e-3)


def test_motional_drive_tells_decay_from_growth():
    decaying = measure.motional_drive(*motional_arm(0.0), *WINDOWS)[0]
    growing = measure.motional_drive(*motional_arm(2.0), *WINDOWS)[0]
    assert decaying < 0.01 and growing > 1.99


def test_motional_drive_of_a_bad_record_fails():
    time, current, voltage, *arm = motional_arm(2.0)
    with pytest.raises(MeasureError):
        measure.motional_drive(time, current, voltage, *arm, (0.3e-3, 0.6e-3), (1.9e-3, 2.5e-3))
    with pytest.raises(MeasureError):
        measure.motional_drive(time, current, voltage, *arm, WINDOWS[1], WINDOWS[0])
    with pytest.raises(MeasureError):
        measure.motional_drive(time, current, voltage, *arm, (0.3e-3, 0.33e-3), WINDOWS[1])
    with pytest.raises(MeasureError):
        measure.motional_drive(time, np.zeros_like(current), voltage, *arm, *WINDOWS)
    garbled = current.copy()
    garbled[5000] = math.nan
    with pytest.raises(MeasureError):
        measure.motional_drive(time, garbled, voltage, *arm, *WINDOWS)
    with pytest.raises(MeasureError):
        measure.motional_drive(time, current, voltage[:-10], *arm, *WINDOWS)
