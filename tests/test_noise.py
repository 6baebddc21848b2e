"""Tests of the noise-figure estimate on hand-made raw files."""

import math
import os

import pytest

from hodmix.noise import MeasurementError, block_of, core_blocks, estimate, main, read_raw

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


def make_case(load_share, if_side_at_rf=3e-18, mt_at_rf=2e-18):
    # source 2e-18 V^2/Hz at the sideband, IF transimpedance 5 times the RF one
    source_if = 2 * (2 / math.pi) ** 2 * 2e-18 * 25
    write_raw("noise_rf.raw", {
        "onoise_rsp": 1e-18,
        "onoise_rsn": 1e-18,
        "onoise.m.xcore.xgm.xmt_p.msky130_fd_pr__nfet_01v8": mt_at_rf,
        "onoise.m.xcore.xgm.xmt_p.msky130_fd_pr__nfet_01v8.id": mt_at_rf,
        "onoise_r.xload.xrl_p.rbody": if_side_at_rf,
        "onoise_spectrum": 2e-18 + mt_at_rf + if_side_at_rf,
    })
    sink = load_share * source_if / 2
    write_raw("noise_if.raw", {
        "onoise.m.xload.xbl_p.msky130_fd_pr__nfet_01v8": sink,
        "onoise.m.xload.xbl_p.msky130_fd_pr__nfet_01v8.id": sink,
        "onoise_r.xload.xrl_p.rbody": sink,
        "onoise_r.xload.xrl_p.rbody_thermal": sink,
        "onoise_r.xcore.xgm.xrt_p.rbody": 5 * sink,
        "onoise_spectrum": 7 * sink,
    })
    write_raw("ac_rf.raw", {"v(ifp)": 1 + 0j, "v(ifn)": -1 + 0j}, complex_values=True)
    write_raw("ac_if.raw", {"v(ifp)": 3 + 4j, "v(ifn)": -3 - 4j}, complex_values=True)


def run_case():
    names = ["noise_rf.raw", "noise_if.raw", "ac_rf.raw", "ac_if.raw"]
    return estimate(*[read_raw(os.path.join(CASES, name)) for name in names])


def test_known_figure():
    # source 1, MT 1, IF side 1 in source units
    make_case(load_share=1.0)
    result = run_case()
    assert result["nf_dsb_db"] == pytest.approx(10 * math.log10(3), abs=0.01)
    assert result["noise_source_match"] == pytest.approx(1.0, rel=1e-6)
    assert result["noise_mt"] == pytest.approx(1.0, rel=1e-6)
    assert result["noise_if_side"] == pytest.approx(1.0, rel=1e-6)
    assert result["noise_r_t"] == 0


def test_load_noise_doubled():
    make_case(load_share=2.0)
    assert run_case()["nf_dsb_db"] == pytest.approx(10 * math.log10(4), abs=0.01)


def test_if_side_at_sideband_ignored():
    # the IF side's noise at 2.46 GHz stays there in a switching mixer
    make_case(load_share=1.0, if_side_at_rf=3e-18)
    low = run_case()["nf_dsb_db"]
    make_case(load_share=1.0, if_side_at_rf=30e-18)
    assert run_case()["nf_dsb_db"] == pytest.approx(low, abs=1e-9)


def test_rf_side_at_sideband_counted():
    make_case(load_share=1.0, mt_at_rf=2e-18)
    low = run_case()["nf_dsb_db"]
    make_case(load_share=1.0, mt_at_rf=6e-18)
    high = run_case()
    assert high["nf_dsb_db"] == pytest.approx(10 * math.log10(5), abs=0.01)
    assert high["nf_dsb_db"] > low


def edit_case(name, edit):
    path = os.path.join(CASES, name)
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(edit(lines))


def test_unread_device():
    # a device in the spectrum but not in the list would go uncounted
    make_case(load_share=1.0)
    edit_case("noise_rf.raw",
              lambda lines: "".join(lines).replace("onoise_r.xload.xrl_p.rbody", "inoise_r.xload.xrl_p.rbody", 1))
    with pytest.raises(MeasurementError, match="devices sum"):
        run_case()


def test_no_if_side_noise():
    # an IF run in which no load device makes noise is a broken run, not a quiet load
    make_case(load_share=0.0)
    with pytest.raises(MeasurementError, match="no IF-side device"):
        run_case()


def test_missing_run():
    make_case(load_share=1.0)
    os.remove(os.path.join(CASES, "ac_if.raw"))
    with pytest.raises(MeasurementError):
        run_case()
    assert main(["--dir", CASES]) != 0


def test_truncated_run():
    make_case(load_share=1.0)
    edit_case("noise_if.raw", lambda lines: lines[:-2])
    with pytest.raises(MeasurementError, match="truncated"):
        run_case()


CORE = """* The cells of bench noise
.subckt hodmix_core vdd vss rfp rfn lo_p lo_n ifp ifn vbm vba vbp vbc vblp vbln
X0 vdd vbp src_n vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 fold_p xgm_gp vss vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33
+ as=0.62 ps=4.62 w=2 l=0.15
X2 xgm_gp vbm vss sky130_fd_pr__res_high_po_5p73 l=7.8
X3 vss vss fold_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X4 gate_p lo_p sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
.ends
"""


def test_extracted_core_placed_by_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE)
    core = core_blocks(str(path))
    assert core == {"x0": "fold", "x1": "mt", "x2": "r_t", "x3": "other"}
    assert block_of("onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8", core) == "mt"
    assert block_of("onoise_r.xcore.x2.x0.rbody", core) == "r_t"
    assert block_of("onoise.m.xload.xbl_p.msky130_fd_pr__nfet_01v8", core) == "if_side"


def test_extracted_device_not_placed(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE)
    with pytest.raises(MeasurementError, match="no netlist places"):
        block_of("onoise.m.xcore.x9.msky130_fd_pr__nfet_01v8", core_blocks(str(path)))
    with pytest.raises(MeasurementError, match="no netlist places"):
        block_of("onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8")


def test_extracted_device_in_no_block(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE.replace("X1 fold_p xgm_gp", "X1 fold_p ifp"))
    with pytest.raises(MeasurementError, match="in no block"):
        core_blocks(str(path))
    with pytest.raises(MeasurementError, match="no netlist"):
        core_blocks(str(tmp_path / "missing.spice"))
