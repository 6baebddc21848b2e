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


# geometry read from the cells

from hodmix import size  # noqa: E402

CELL = """* a cell
.subckt demo a b vss
xmt d g vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74
xbad d g vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
xodd d g vss vss sky130_fd_pr__nfet_01v8 w=8u l=0.15 nf=4 ad=1 as=1 pd=1 ps=1
.ends demo
"""


def test_instance_joins_continuation_lines(tmp_path):
    path = tmp_path / "demo.spice"
    path.write_text(CELL)
    device = size.instance(path, "xmt")
    assert device["model"] == "sky130_fd_pr__nfet_01v8"
    assert (device["w"], device["nf"], device["ad"], device["ps"]) == (8, 4, 1.16, 13.74)


def test_instance_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "demo.spice"
    path.write_text(CELL)
    with pytest.raises(size.SizingError, match="no device"):
        size.instance(path, "xat")
    with pytest.raises(size.SizingError, match="lacks"):
        size.instance(path, "xbad")
    with pytest.raises(size.SizingError, match="not a number"):
        size.instance(path, "xodd")
    with pytest.raises(OSError):
        size.instance(tmp_path / "absent.spice", "xmt")


@pytest.mark.parametrize("device", [size.MT, size.AT])
def test_finger_layout_matches_the_cells(device):
    # the AT widths that make size tries are drawn like the cell's own devices
    drawn = dict(word.split("=") for word in size.geometry(round(device["nf"])).split())
    for key in ("w", "l", "nf", "ad", "as", "pd", "ps"):
        assert float(drawn[key]) == pytest.approx(device[key], abs=1e-3), key


def test_sizing_reads_the_transconductor_and_switch():
    assert (size.MT["w"], size.MT["nf"], size.AT["w"], size.AT["nf"]) == (8, 4, 18, 9)
    assert (size.SWITCH["w"], size.SWITCH["l"], size.SWITCH["nf"]) == (50, 0.15, 10)
    assert size.MATCH_INDUCTOR == pytest.approx(8.2e-9)


def test_spice_param(tmp_path):
    path = tmp_path / "deck.spice"
    path.write_text(".param lm=8.5n rm={2*lm}\n.param cap=2p\n.param odd=3x\n")
    assert size.spice_param(path, "lm") == pytest.approx(8.5e-9)
    assert size.spice_param(path, "cap") == pytest.approx(2e-12)
    with pytest.raises(size.SizingError, match="no .param"):
        size.spice_param(path, "rt")
    with pytest.raises(size.SizingError, match="unit"):
        size.spice_param(path, "odd")


LIMITS = """[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
"""


def test_locked_corners(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    corners = size.locked_corners(path)
    assert [corner["name"] for corner in corners] == ["tt", "ss_cold"]
    assert corners[0]["passives"] == "nom" and corners[1]["passives"] == "high"
    assert corners[1]["temp"] == -40 and corners[1]["vdd"] == 1.62


def test_locked_corners_garbled_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace('cap = "high"', 'cap = "low"'))
    with pytest.raises(size.SizingError, match="splits"):
        size.locked_corners(path)
    path.write_text(LIMITS.split("[[corner]]", 2)[2].join(["[[corner]]", ""]))
    with pytest.raises(size.SizingError, match="first"):
        size.locked_corners(path)
    path.write_text("")
    with pytest.raises(size.SizingError, match="first"):
        size.locked_corners(path)


# shift code of a gate voltage

LADDER = np.array([0.650, 0.640, 0.630, 0.620, 0.610, 0.600, 0.590, 0.580])


@pytest.mark.parametrize("gate, code", [(0.610, 4.0), (0.625, 2.5), (0.660, -1.0), (0.560, 9.0)])
def test_code_of(gate, code):
    assert size.code_of(LADDER, gate) == pytest.approx(code, abs=1e-9)


def test_code_of_unequal_steps():
    # wider steps at the low codes: 0.615 V lies a quarter of the way from code 3 to 4
    ladder = np.array([0.700, 0.680, 0.660, 0.640, 0.620, 0.615, 0.610, 0.605])
    assert size.code_of(ladder, 0.635) == pytest.approx(3.25)
    assert size.code_of(ladder, 0.6125) == pytest.approx(5.5)


# bias laws

def synthetic_results():
    """Replica curves of V_GS = offset + 40 mV x ln(J / 1 uA/um) and bias blocks of 10, 12 and 8 mV steps."""
    results = []
    for name, offset, optimum, step in (("tt", 0.60, 0.585, 0.010), ("ss_cold", 0.65, 0.62, 0.012),
                                        ("ff_hot", 0.52, 0.53, 0.008)):
        curve = offset + 0.040 * np.log(size.REPLICA_DENSITIES / 1e-6)
        vba = 0.612 + step * (size.DEFAULT_CODE - np.arange(8))
        results.append(dict(corner=dict(name=name, locked=True), bias=0.9, at_design=dict(shift=0.9 - optimum),
                            replicas=dict(at=curve, long=curve + 0.05), codes=dict(vba=vba, vbm=0.62, long_density=1e-6)))
    return results


def test_replica_law_is_pinned_at_tt():
    results = synthetic_results()
    law = size.law_gates(results, "replica", 1.0)
    assert law["gates"]["tt"] == pytest.approx(0.612, abs=1e-6)
    # the same density at every corner, plus that corner's three-unit string drop
    assert law["gates"]["ss_cold"] == pytest.approx(0.582 + 0.050 + 0.036, abs=1e-6)
    assert law["gates"]["ff_hot"] == pytest.approx(0.582 - 0.080 + 0.024, abs=1e-6)
    assert law["density"] == pytest.approx(1e-6 * math.exp(-0.018 / 0.040), rel=1e-4)


def test_blend_law_weights_the_other_replica():
    results = synthetic_results()
    law = size.law_gates(results, "mt_blend", 0.5)
    # vbm is the same 0.62 V everywhere, so half of each curve's offset reaches the gate
    assert law["gates"]["tt"] == pytest.approx(0.612, abs=1e-6)
    assert law["gates"]["ss_cold"] - law["gates"]["tt"] == pytest.approx(0.025 + 0.006, abs=1e-6)
    assert law["gates"]["ff_hot"] - law["gates"]["tt"] == pytest.approx(-0.040 - 0.006, abs=1e-6)


def test_law_steps_keep_the_tt_offset():
    results = synthetic_results()
    gates = {"tt": 0.612, "ss_cold": 0.662, "ff_hot": 0.532}
    steps, offset = size.law_steps(results, gates)
    assert offset == pytest.approx(0.027)
    # targets 0.647 (ss_cold) and 0.557 (ff_hot), in steps of 12 and 8 mV
    assert steps["tt"] == pytest.approx(0.0, abs=1e-9)
    assert steps["ss_cold"] == pytest.approx(1.25)
    assert steps["ff_hot"] == pytest.approx(-3.125)
    assert size.worst_step(results, steps) == pytest.approx(3.125)
    assert size.worst_step(results, dict(steps, ss_cold=-4.0)) == pytest.approx(4.0)


def test_law_that_cannot_be_pinned():
    results = synthetic_results()
    # at an AT replica weight of 0.05 the long-channel replica alone overshoots the pin
    assert size.law_gates(results, "long_blend", 0.05) is None
    with pytest.raises(size.SizingError, match="outside"):
        size.replica_voltage(results[0]["replicas"]["at"], 1e-3)
