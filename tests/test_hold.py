import pytest

from xo32k.hold import trace_rows
from xo32k.spice import SimulationError


def trace(parts):
    return "\n".join(f"trace {part} 0.{part:03d} 0.3 0.4 0.8" for part in parts)


def test_rows_in_order():
    rows = trace_rows("header\n" + trace(range(1, 4)) + "\nxin_end_mv = 1", count=3)
    assert [row[0] for row in rows] == [1, 2, 3]
    assert rows[1][1] == pytest.approx(0.002)


def test_missing_window_fails():
    with pytest.raises(SimulationError):
        trace_rows(trace([1, 3]), count=3)


def test_windows_out_of_order_fail():
    with pytest.raises(SimulationError):
        trace_rows(trace([2, 1, 3]), count=3)


def test_garbled_line_fails():
    with pytest.raises(SimulationError):
        trace_rows(trace([1, 2]) + "\ntrace 3 nan? 0.3 0.4 0.8", count=3)


def test_short_line_fails():
    with pytest.raises(SimulationError):
        trace_rows(trace([1, 2]) + "\ntrace 3 0.1 0.3", count=3)


def test_empty_record_fails():
    with pytest.raises(SimulationError):
        trace_rows("", count=3)
