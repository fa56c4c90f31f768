"""Pierce oscillator relations after Vittoz, in SI units."""

import math

RM = 70e3
CM = 3.4e-15
LM = 6.94e3
C0_PINS = 1.3e-12 + 1.5e-12
LOAD = 11e-12
OMEGA = 2 * math.pi * 32768.0


def bessel_i(order, x, terms=60):
    """Modified Bessel function of the first kind, order 0 or 1, by its series."""
    if order not in (0, 1):
        raise ValueError("order is 0 or 1")
    total, term = 0.0, (x / 2) ** order / math.factorial(order)
    for k in range(terms):
        total += term
        term *= (x / 2) ** 2 / ((k + 1) * (k + 1 + order))
    return total


def large_signal_ratio(amplitude, slope_voltage):
    """Gm(A) / gm of a weak-inversion device whose mean current is held: 2 I1(x) / (x I0(x))."""
    x = amplitude / slope_voltage
    if x == 0:
        return 1.0
    return 2 * bessel_i(1, x) / (x * bessel_i(0, x))


def mean_shift(amplitude, slope_voltage):
    """Fall of the gate's mean that keeps a weak-inversion device's mean current: n UT ln I0(A / n UT)."""
    return slope_voltage * math.log(bessel_i(0, amplitude / slope_voltage))


def critical_gm(c0=C0_PINS, c1=2 * LOAD, c2=2 * LOAD, rm=RM, omega=OMEGA):
    load = c1 * c2 / (c1 + c2)
    return 4 * rm * omega ** 2 * (c0 + load) ** 2


def negative_resistance(gm, c0=C0_PINS, c1=2 * LOAD, c2=2 * LOAD, omega=OMEGA):
    """Real part of the impedance that the inverter shows the motional branch (negative)."""
    return -gm * c1 * c2 / ((gm * c0) ** 2 + omega ** 2 * (c0 * c1 + c0 * c2 + c1 * c2) ** 2)
