import math

import numpy as np
import pytest

from xo32k import startup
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


def write_record(folder, drive, ok_at=0.8e-3):
    inductance, capacitance, resistance = 6.94e3, 3.4e-15, 70e3
    omega = 1 / math.sqrt(inductance * capacitance)
    sigma = (drive - 1) * resistance / (2 * inductance)
    time, amp_ok, clock = record(ok_at, lambda number: 0.5, cycles=66, points=300)
    current = 0.85e-6 * np.exp(sigma * time) * np.sin(omega * time)
    voltage = -0.85e-6 * math.sqrt(inductance / capacitance) * np.exp(sigma * time) * np.cos(omega * time)
    columns = (amp_ok, clock, np.full(time.size, LEVEL), np.full(time.size, 31.0), current, voltage)
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(folder / "startup.txt", table)


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


def test_a_driving_core_prints_the_ready_time(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, 3.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    printed = figures(capsys.readouterr().out)
    assert float(printed["drive"]) == pytest.approx(3.0, abs=0.01)
    assert float(printed["code_late"]) == 31
    assert float(printed["ready_ms"]) == pytest.approx(0.8, abs=1e-3)


@pytest.mark.parametrize("drive", [0.0, 0.9])
def test_a_core_that_does_not_drive_prints_no_ready_time(tmp_path, monkeypatch, capsys, drive):
    write_record(tmp_path, drive)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    printed = figures(capsys.readouterr().out)
    assert float(printed["drive"]) == pytest.approx(drive, abs=0.01)
    assert "ready_ms" not in printed


def test_a_missing_or_short_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        startup.main()
    write_record(tmp_path, 3.0)
    lines = (tmp_path / "startup.txt").read_text().splitlines()
    (tmp_path / "startup.txt").write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")
    with pytest.raises(MeasureError):
        startup.main()
