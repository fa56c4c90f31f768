import math

import pytest

from xo32k import transistor
from xo32k.spice import Corner, SimulationError, render


def corner_at(temp):
    return Corner("tt", 1.8, temp, None, None, None)


def core_with_slope(monkeypatch, slope, xin_code7=0.42):
    bias = {7: xin_code7, 3: xin_code7 - slope * math.log(7 / 3)}
    monkeypatch.setattr(transistor, "core_operating_point", lambda corner, code, name: (bias[code], 0.8))


def test_mean_is_lowered_by_the_bessel_term(monkeypatch):
    core_with_slope(monkeypatch, 0.038)
    mean, xin_code7, slope = transistor.threshold_xin_mean(corner_at(27))
    assert slope == pytest.approx(0.038)
    assert xin_code7 == 0.42
    # n UT ln I0(A / n UT) at A = 110 mV and n UT = 38 mV, from the series of I0
    x = 0.11 / 0.038
    bessel = sum((x / 2) ** (2 * k) / math.factorial(k) ** 2 for k in range(30))
    assert mean == pytest.approx(0.42 - 0.038 * math.log(bessel), abs=1e-9)
    assert 0.42 - mean == pytest.approx(0.0570, abs=0.0005)


def test_a_steeper_core_lowers_the_mean_more(monkeypatch):
    core_with_slope(monkeypatch, 0.030)
    shallow = transistor.threshold_xin_mean(corner_at(27))[0]
    core_with_slope(monkeypatch, 0.045)
    steep = transistor.threshold_xin_mean(corner_at(27))[0]
    assert steep > shallow


def test_a_core_out_of_weak_inversion_fails(monkeypatch):
    core_with_slope(monkeypatch, 0.2)
    with pytest.raises(SimulationError):
        transistor.threshold_xin_mean(corner_at(27))
    core_with_slope(monkeypatch, -0.038)
    with pytest.raises(SimulationError):
        transistor.threshold_xin_mean(corner_at(27))


def test_the_deck_takes_the_mean():
    assert ".param xin_mean=0.3645\n" in render("threshold.sp", xin_mean=0.3645)
