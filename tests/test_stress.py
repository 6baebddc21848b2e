"""Tests of the MOS terminal-voltage measurement on a small netlist and raw file."""

import os

import numpy as np
import pytest

from hodmix.stress import StressError, flatten, main, read_netlist, read_raw, stress

CASES = os.path.join(os.path.dirname(__file__), "cases")
os.makedirs(CASES, exist_ok=True)

NETLIST = """* two-device cell under a top instance
.subckt pair vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp out in vdd
+ vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends pair
"""


def write(name, text):
    path = os.path.join(CASES, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def write_raw(name, time, waves, points=None):
    names = ["time"] + [f"v({node})" for node in waves]
    lines = ["Title: case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(time)}", "Variables:"]
    lines += [f"\t{index}\t{label}\tvoltage" for index, label in enumerate(names)]
    lines.append("Values:")
    for index, moment in enumerate(time):
        lines.append(f" {index}\t{moment:.12e}")
        lines += [f"\t{waves[node][index]:.12e}" for node in waves]
    return write(name, "\n".join(lines) + "\n")


def case(name, gate_peak, top_swap=False, at=1e-9):
    """Gate swings to gate_peak at 1 ns (or at), output sits at 1.0 V, vdd at 1.8 V."""
    time = np.linspace(0, 4e-9, 401)
    gate = np.where(np.abs(time - at) < 0.05e-9, gate_peak, 0.5)
    waves = {"vdd": 1.8 + 0 * time, "xdut.in": gate, "xdut.out": 1.0 + 0 * time}
    top = "xdut vdd 0 xdut.in xdut.out pair\n" if not top_swap else "xdut vdd 0 xdut.out xdut.in pair\n"
    deck = write(f"{name}.sp", "* top\n" + top)
    cells = write(f"{name}_cells.spice", NETLIST)
    raw = write_raw(f"{name}.raw", time, waves)
    return deck, cells, raw


def test_known_peak():
    deck, cells, raw = case("stress_peak", 2.3)
    devices = flatten(*read_netlist([deck, cells]))
    assert {path for path, _, _ in devices} == {"xdut.xn", "xdut.xp"}
    time, voltages = read_raw(raw)
    rows = {row["device"]: row for row in stress(devices, time, voltages, {"start": (0, 2e-9), "steady": (2e-9, 4e-9)})}
    # nfet: gate 2.3 against source 0, drain 1.0 and bulk 0
    assert rows["xdut.xn"]["gs_start"] == pytest.approx(2.3, abs=1e-9)
    assert rows["xdut.xn"]["gd_start"] == pytest.approx(1.3, abs=1e-9)
    assert rows["xdut.xn"]["gs_steady"] == pytest.approx(0.5, abs=1e-9)
    # pfet: source and bulk at vdd, so the gate at 0.5 V is 1.3 V below them
    assert rows["xdut.xp"]["gs_steady"] == pytest.approx(1.3, abs=1e-9)
    assert rows["xdut.xp"]["gb_start"] == pytest.approx(1.3, abs=1e-9)
    # channel and junctions: nfet drain 1.0 V over source and bulk, pfet drain 0.8 V under them
    assert rows["xdut.xn"]["ds_steady"] == pytest.approx(1.0, abs=1e-9)
    assert rows["xdut.xn"]["db_steady"] == pytest.approx(1.0, abs=1e-9)
    assert rows["xdut.xn"]["sb_steady"] == pytest.approx(0.0, abs=1e-9)
    assert rows["xdut.xp"]["ds_steady"] == pytest.approx(0.8, abs=1e-9)
    assert rows["xdut.xp"]["db_steady"] == pytest.approx(0.8, abs=1e-9)


def test_worst_in_both_orders(capsys):
    for name, peak in (("stress_low", 1.2), ("stress_high", 2.6)):
        deck, cells, raw = case(name, peak)
        assert main(["--dir", CASES, "--raw", os.path.basename(raw), "--netlist", os.path.basename(deck),
                     os.path.basename(cells), "--start", "0", "2e-9", "--steady", "2e-9", "4e-9",
                     "--table", f"{name}.md"]) == 0
    text = capsys.readouterr().out
    low, high = text.split("devices_over")[0], text.split("devices_over")[1]
    assert "gs_start_max_v = 1.3000" in low
    assert "gs_start_max_v = 2.6000" in high
    assert "devices_over = 1" in text


def test_swapped_terminals_move_the_figure():
    deck, cells, raw = case("stress_swap", 2.3, top_swap=True)
    devices = flatten(*read_netlist([deck, cells]))
    time, voltages = read_raw(raw)
    rows = {row["device"]: row for row in stress(devices, time, voltages, {"start": (0, 2e-9)})}
    # the gate now sits on the 1.0 V net and the drain carries the pulse
    assert rows["xdut.xn"]["gs_start"] == pytest.approx(1.0, abs=1e-9)
    assert rows["xdut.xn"]["gd_start"] == pytest.approx(1.3, abs=1e-9)


def test_truncated_raw_fails():
    time = np.linspace(0, 1e-9, 11)
    raw = write_raw("stress_short.raw", time, {"vdd": 1.8 + 0 * time}, points=20)
    with pytest.raises(StressError, match="truncated"):
        read_raw(raw)


def test_missing_inputs_fail(capsys):
    with pytest.raises(StressError, match="no record"):
        read_raw(os.path.join(CASES, "stress_absent.raw"))
    deck, cells, raw = case("stress_node", 1.0)
    devices = flatten(*read_netlist([deck, cells]))
    time, voltages = read_raw(raw)
    del voltages["xdut.out"]
    with pytest.raises(StressError, match="not in the record"):
        stress(devices, time, voltages, {"start": (0, 2e-9)})
    assert main(["--dir", CASES, "--raw", "stress_absent.raw", "--netlist", os.path.basename(deck),
                 os.path.basename(cells)]) == 2


def run_main(name, deck, cells, raw, *extra):
    return main(["--dir", CASES, "--raw", os.path.basename(raw), "--netlist", os.path.basename(deck),
                 os.path.basename(cells), "--start", "0", "2e-9", "--steady", "2e-9", "4e-9",
                 "--table", f"{name}.md", *extra])


def test_limit_is_1_99(capsys):
    # nfet V_GS just under and just over 1.99 V, with the default limit
    for name, peak, count in (("stress_under", 1.985, 0), ("stress_over", 1.995, 1)):
        assert run_main(name, *case(name, peak)) == 0
        text = capsys.readouterr().out
        assert "limit_v = 1.9900" in text
        assert f"devices_over = {count}" in text
    assert "# over 1.99 V: xdut.xn V_GS 1.9950 V (start)" in text


def test_largest_over_both_windows(capsys):
    # the same peak in the start window and then in the steady window
    for name, at, window in (("stress_early", 1e-9, "start"), ("stress_late", 3e-9, "steady")):
        assert run_main(name, *case(name, 2.2, at=at)) == 0
        text = capsys.readouterr().out
        assert "vgs_max_v = 2.2000" in text
        assert f"# vgs_max_v: xdut.xn, {window}" in text
        # gate 2.2 V against the drain at 1.0 V
        assert "vgd_max_v = 1.2000" in text
        # nfet drain at 1.0 V, pfet drain 0.8 V under its source
        assert "vds_max_v = 1.0000" in text
        assert "# vds_max_v: xdut.xn" in text


def test_junctions_not_judged(capsys):
    # nfet source held at 1.0 V over its bulk: V_GB 2.5 V, but V_GS only 1.5 V
    time = np.linspace(0, 4e-9, 401)
    waves = {"g": 2.5 + 0 * time, "d": 1.8 + 0 * time, "s": 1.0 + 0 * time}
    deck = write("stress_body.sp", "* top\nxn d g s 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    cells = write("stress_body_cells.spice", "* no cells\n")
    raw = write_raw("stress_body.raw", time, waves)
    assert run_main("stress_body", deck, cells, raw) == 0
    text = capsys.readouterr().out
    assert "gb_start_max_v = 2.5000" in text
    assert "vgs_max_v = 1.5000" in text
    assert "devices_over = 0" in text


def test_table_leads_with_the_worst_device():
    deck, cells, raw = case("stress_table", 2.3)
    assert run_main("stress_table", deck, cells, raw) == 0
    lines = open(os.path.join(CASES, "stress_table.md")).read().splitlines()
    assert lines[0].startswith("| Device | Type | V_GS | V_GD | V_DS | gs_start |")
    first = [cell.strip() for cell in lines[2].strip("|").split("|")]
    assert first[:5] == ["xdut.xn", "n", "2.300", "1.300", "1.000"]
    second = [cell.strip() for cell in lines[3].strip("|").split("|")]
    # pfet: gate 0.5 V under the 1.8 V source, and 2.3 V lifts it 0.5 V over
    assert second[:5] == ["xdut.xp", "p", "1.300", "1.300", "0.800"]
