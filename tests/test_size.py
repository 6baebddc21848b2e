"""Tests of the two-tone optimum that make size reports."""

import math

import numpy as np
import pytest

from hodmix.size import PIN_DBM, SizingError, two_tone_optimum


def scan(optimum, shifts, floor=0.0):
    # IM3 phasor linear in the shift, zero at the optimum unless a quadrature floor is left
    rows = []
    for shift in shifts:
        ratio = complex(2.0 * (shift - optimum), floor)
        rows.append(dict(shift=shift, iip3=PIN_DBM - 10 * math.log10(abs(ratio))))
    return rows


SHIFTS = list(np.arange(-40e-3, 40.5e-3, 10e-3) + 0.298)


@pytest.mark.parametrize("optimum", [0.2949, 0.3036])
def test_known_optimum(optimum):
    assert two_tone_optimum(scan(optimum, SHIFTS, floor=1e-3)) == pytest.approx(optimum, abs=0.1e-3)


@pytest.mark.parametrize("optimum", [0.2949, 0.3036])
def test_both_orders(optimum):
    rows = scan(optimum, SHIFTS, floor=1e-3)
    assert two_tone_optimum(rows[::-1]) == pytest.approx(two_tone_optimum(rows), abs=1e-9)


def test_unequal_sides_of_the_peak():
    # best row at 298 mV, with 288 mV far better than 308 mV: the vertex leans to 288
    rows = scan(0.2945, SHIFTS, floor=1e-3)
    assert 0.288 < two_tone_optimum(rows) < 0.298


def test_optimum_at_the_edge_fails():
    with pytest.raises(SizingError, match="edge"):
        two_tone_optimum(scan(0.250, SHIFTS, floor=1e-3))
    with pytest.raises(SizingError, match="edge"):
        two_tone_optimum(scan(0.350, SHIFTS, floor=1e-3))


def test_short_scan_fails():
    with pytest.raises(SizingError, match="fewer"):
        two_tone_optimum(scan(0.298, SHIFTS[:2], floor=1e-3))
    with pytest.raises(SizingError, match="fewer"):
        two_tone_optimum([])


def test_value_not_finite_fails():
    rows = scan(0.2949, SHIFTS, floor=1e-3)
    rows[4]["iip3"] = float("nan")
    with pytest.raises(SizingError, match="not finite"):
        two_tone_optimum(rows)


def test_repeated_shift_fails():
    rows = scan(0.2949, SHIFTS, floor=1e-3)
    rows[5]["shift"] = rows[4]["shift"]
    with pytest.raises(SizingError, match="repeats"):
        two_tone_optimum(rows)
