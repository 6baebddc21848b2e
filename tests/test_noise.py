"""Tests of the noise-figure estimate on hand-made raw files."""

import math
import os

import pytest

from hodmix.noise import MeasurementError, estimate, main, read_raw

CASES = os.path.join(os.path.dirname(__file__), "cases")
os.makedirs(CASES, exist_ok=True)


def write_raw(name, values, complex_values=False):
    path = os.path.join(CASES, name)
    with open(path, "w") as handle:
        handle.write("Title: * test\nPlotname: test\n")
        handle.write(f"Flags: {'complex' if complex_values else 'real'}\n")
        handle.write(f"No. Variables: {len(values) + 1}\nNo. Points: 1\nVariables:\n")
        handle.write("\t0\tfrequency\tfrequency\n")
        for number, key in enumerate(values, start=1):
            handle.write(f"\t{number}\t{key}\tvoltage\n")
        handle.write("Values:\n")
        for number, value in enumerate([2.46e9] + list(values.values())):
            text = f"{value.real:.15e},{value.imag:.15e}" if complex_values else f"{value:.15e}"
            handle.write(f" {number}\t{text}\n" if number == 0 else f"\t{text}\n")
    return path


def make_case(load_share):
    # source 2e-18 V^2/Hz of 4e-18 at RF: F_rf = 2; IF transimpedance ratio 5
    source_if = 2 * (2 / math.pi) ** 2 * 2e-18 * 25
    write_raw("noise_rf.raw", {"onoise_rsp": 1e-18, "onoise_rsn": 1e-18, "onoise_spectrum": 4e-18})
    sink = load_share * source_if / 2
    write_raw("noise_if.raw", {
        "onoise.m.xload.xbl_p.msky130_fd_pr__nfet_01v8": sink,
        "onoise.m.xload.xbl_p.msky130_fd_pr__nfet_01v8.id": sink,
        "onoise_r.xload.xrl_p.rbody": sink,
        "onoise_r.xload.xrl_p.rbody_thermal": sink,
        "onoise_r.xcore.xgm.xrtp.rbody": 5 * sink,
        "onoise_spectrum": 8 * sink,
    })
    write_raw("ac_rf.raw", {"v(ifp)": 1 + 0j, "v(ifn)": -1 + 0j}, complex_values=True)
    write_raw("ac_if.raw", {"v(ifp)": 3 + 4j, "v(ifn)": -3 - 4j}, complex_values=True)


def run_case():
    names = ["noise_rf.raw", "noise_if.raw", "ac_rf.raw", "ac_if.raw"]
    return estimate(*[read_raw(os.path.join(CASES, name)) for name in names])


def test_known_figure():
    # load noise equal to the commutated source noise adds 1 to F_rf = 2
    make_case(load_share=1.0)
    result = run_case()
    assert result["nf_dsb_db"] == pytest.approx(10 * math.log10(3), abs=0.01)
    assert result["nf_rf_db"] == pytest.approx(10 * math.log10(2), abs=0.01)
    assert result["nf_dsb_all_db"] == pytest.approx(10 * math.log10(2 + 4), abs=0.01)


def test_load_noise_doubled():
    make_case(load_share=2.0)
    assert run_case()["nf_dsb_db"] == pytest.approx(10 * math.log10(4), abs=0.01)


def test_missing_run():
    make_case(load_share=1.0)
    os.remove(os.path.join(CASES, "ac_if.raw"))
    with pytest.raises(MeasurementError):
        run_case()
    assert main(["--dir", CASES]) != 0


def test_truncated_run():
    make_case(load_share=1.0)
    path = os.path.join(CASES, "noise_if.raw")
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[:-2])
    with pytest.raises(MeasurementError, match="truncated"):
        run_case()
