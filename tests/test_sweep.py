"""Tests of the model sweep's intercept and compression point, and of the held-LO fit."""

import math

import numpy as np
import pytest

from hodmix.iip3 import Record
from hodmix.model import FitError, fit_edge, fit_static
from hodmix.sweep import NoCompression, SweepError, compression, gain_change, intercept


def cubic_points(gain_db, iip3_dbm, powers):
    return [(pin, pin + gain_db, 3 * pin - 2 * iip3_dbm + gain_db) for pin in powers]


def test_intercept_known():
    points = cubic_points(-0.5, 6.0, [-40, -35, -30, -25])
    assert intercept(points) == pytest.approx(6.0, abs=1e-9)


def test_intercept_in_both_orders_ignores_high_power():
    points = cubic_points(-0.5, 6.0, [-40, -30]) + [(0.0, -10.0, -5.0)]
    assert intercept(points) == pytest.approx(6.0, abs=1e-9)
    assert intercept(list(reversed(points))) == pytest.approx(6.0, abs=1e-9)


def test_compression_known():
    # gain falls 0.5 dB at -5 dBm and 1.5 dB at 0 dBm, so 1 dB at -2.5 dBm
    points = [(-40.0, -40.0), (-5.0, -5.5), (0.0, -1.5)]
    assert compression(points) == pytest.approx(-2.5, abs=1e-9)
    assert compression(list(reversed(points))) == pytest.approx(-2.5, abs=1e-9)


def test_expanding_gain_has_no_compression_point():
    # gain rises 0.3 dB by 0 dBm: no compression point, and the change is reported
    points = [(-40.0, -40.0), (-5.0, -4.9), (0.0, 0.3)]
    with pytest.raises(NoCompression, match="does not fall"):
        compression(points)
    assert gain_change(points) == pytest.approx(0.3, abs=1e-9)
    assert gain_change([(-40.0, -40.0), (-5.0, -5.5), (0.0, -1.5)]) == pytest.approx(-1.5, abs=1e-9)


def test_missing_points_fail():
    with pytest.raises(SweepError):
        intercept([(-40.0, -40.0, -130.0)])
    with pytest.raises(SweepError, match="does not fall"):
        compression([(-40.0, -40.0), (0.0, -0.2)])


def held_record(g1, c3, amplitude=0.02, noise=0.0):
    """A held-LO record with i = g1 v + c3 v^3 on the differential pin voltage."""
    time = np.linspace(0, 250e-9, 125001)
    omega1, omega2 = 2 * math.pi * 2.46e9, 2 * math.pi * 2.47e9
    v = amplitude * (np.cos(omega1 * time) + np.cos(omega2 * time))
    quadrature = -amplitude * (np.sin(omega1 * time) + np.sin(omega2 * time))
    current = (g1.real * v + g1.imag * quadrature + c3.real * v ** 3 + 3 * c3.imag * v ** 2 * quadrature)
    # a product at 2.45 GHz that grows through the record, so the two windows differ
    current = current + noise * (time / 250e-9) * np.cos(2 * math.pi * 2.45e9 * time)
    return Record(time, {"vin": v, "iout": current, "icommon": 0 * time})


def test_held_fit_known():
    g1, c3 = complex(-4e-3, 2e-3), complex(2.5e-3, 1.4e-3)
    fit = fit_static(held_record(g1, c3))
    assert fit["g1"] == pytest.approx(g1, rel=2e-3)
    # per side g3 is four times the differential cubic
    assert fit["g3"] == pytest.approx(4 * c3, rel=1e-2)


def test_held_fit_sign_of_imaginary_part():
    fit = fit_static(held_record(complex(-4e-3, 0), complex(0, 2e-3)))
    assert fit["g3"].imag > 0 and abs(fit["g3"].real) < 0.05 * abs(fit["g3"].imag)


def test_held_fit_without_distortion_fails():
    with pytest.raises(FitError, match="floor"):
        fit_static(held_record(complex(-4e-3, 0), complex(0, 0), noise=1e-9))


def test_edge_known():
    differences = [-1.6, -0.8, -0.4, -0.2, 0.2, 0.4, 0.8, 1.6]
    gains = [math.tanh(x / 0.2) / math.tanh(-1.6 / 0.2) * complex(-4e-3, 1e-3) for x in differences]
    edge, error = fit_edge(differences, gains)
    assert edge == pytest.approx(0.2, rel=0.02)
    assert error < 1e-2
