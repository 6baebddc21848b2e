"""Tests of the two-tone IIP3 measurement on synthetic records."""

import math
import os

import numpy as np
import pytest

from hodmix.iip3 import MeasurementError, Plan, main, measure, read_record

CASES = os.path.join(os.path.dirname(__file__), "cases")
os.makedirs(CASES, exist_ok=True)
PIN = -30.0
FUND = 0.02


def write_case(name, signal, nodes=None, stop=401e-9, seed=1):
    # ngspice-like time grid: 2 to 8 ps steps with a repeated breakpoint now and then
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 8e-12, size=int(stop / 2e-12))
    time = 199e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    time = np.sort(np.concatenate((time, time[::5000])))
    columns = {"vdiff": signal(time)}
    for node in ("vbm", "vba", "fold_p", "fold_n"):
        columns[f"v(xdut.{node})"] = (nodes or {}).get(node, lambda t: 0.8 + 0 * t)(time)
    path = os.path.join(CASES, f"{name}.txt")
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + list(columns)) + "\n")
        for index, moment in enumerate(time):
            values = [moment] + [column[index] for column in columns.values()]
            handle.write(" ".join(f"{value:.12e}" for value in values) + "\n")
    return path


def two_tone(im3_low_dbc, im3_high_dbc, extra=None):
    low = FUND * 10 ** (im3_low_dbc / 20)
    high = FUND * 10 ** (im3_high_dbc / 20)

    def signal(t):
        wave = (FUND * np.cos(2 * np.pi * 20e6 * t) + FUND * np.cos(2 * np.pi * 30e6 * t + 0.3)
                + low * np.cos(2 * np.pi * 10e6 * t + 1.1) + high * np.cos(2 * np.pi * 40e6 * t - 0.7)
                + 1e-3 * np.cos(2 * np.pi * 2.44e9 * t) + 3e-4 * np.cos(2 * np.pi * 4.88e9 * t))
        return wave + (extra(t) if extra else 0)
    return signal


def test_known_im3():
    # IM3 60 dB under the tones at -30 dBm gives IIP3 = -30 + 60 / 2 = 0 dBm
    result = measure(read_record(write_case("known_im3", two_tone(-60, -60))))
    assert result["iip3_low_dbm"] == pytest.approx(0.0, abs=0.05)
    assert result["iip3_high_dbm"] == pytest.approx(0.0, abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(0.0, abs=0.05)


def test_im3_doubled_moves_three_db():
    result = measure(read_record(write_case("doubled_im3", two_tone(-60 + 20 * math.log10(2), -60))))
    assert result["iip3_low_dbm"] == pytest.approx(-3.01, abs=0.05)


@pytest.mark.parametrize("low, high, worse", [(-50, -64, "low"), (-64, -50, "high")])
def test_worse_side_in_both_orders(low, high, worse):
    result = measure(read_record(write_case(f"unequal_{worse}", two_tone(low, high))))
    assert result["iip3_dbm"] == pytest.approx(PIN + 25, abs=0.05)
    assert result["iip3_dbm"] == result[f"iip3_{worse}_dbm"]
    other = "high" if worse == "low" else "low"
    assert result[f"iip3_{other}_dbm"] == pytest.approx(PIN + 32, abs=0.05)


def test_missing_record():
    with pytest.raises(MeasurementError):
        read_record(os.path.join(CASES, "no_such_record.txt"))
    assert main(["--dir", CASES, "no_such_record.txt"]) != 0


def test_truncated_record():
    path = write_case("truncated", two_tone(-60, -60), stop=360e-9)
    with pytest.raises(MeasurementError, match="truncated"):
        measure(read_record(path))
    assert main(["--dir", CASES, os.path.basename(path)]) != 0


def test_cut_line():
    path = write_case("cut_line", two_tone(-60, -60))
    with open(path) as handle:
        lines = handle.readlines()
    lines[-1] = lines[-1][:40] + "\n"
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(MeasurementError):
        read_record(path)


def test_unsettled_bias_node():
    drift = {"vba": lambda t: 0.6 + 2e-3 * (t - 200e-9) / 100e-9}
    path = write_case("unsettled", two_tone(-60, -60), nodes=drift)
    with pytest.raises(MeasurementError, match="unsettled"):
        measure(read_record(path))
    assert main(["--dir", CASES, os.path.basename(path)]) != 0


def test_im3_under_floor():
    # a slow beat that does not repeat from one window to the next
    def beat(t):
        return 2e-4 * np.cos(2 * np.pi * 12.5e6 * t) * (t > 300e-9)
    path = write_case("under_floor", two_tone(-70, -70, extra=beat))
    with pytest.raises(MeasurementError, match="floor"):
        measure(read_record(path))
    assert main(["--dir", CASES, os.path.basename(path)]) != 0


def test_time_running_backwards():
    path = write_case("backwards", two_tone(-60, -60))
    with open(path) as handle:
        lines = handle.readlines()
    lines[100], lines[101] = lines[101], lines[100]
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(MeasurementError, match="backwards"):
        measure(read_record(path))


def test_incoherent_plan():
    with pytest.raises(MeasurementError, match="coherent"):
        measure(read_record(write_case("incoherent", two_tone(-60, -60))), Plan(if_tones=(20e6, 33e6)))


def test_gain_of_two_records(capsys):
    # IM3 12 dB lower with the auxiliary transistors active is a 6 dB IIP3 step
    active = write_case("gain_active", two_tone(-70, -70))
    grounded = write_case("gain_grounded", two_tone(-58, -58))
    assert main(["--gain", "--dir", CASES, os.path.basename(active), os.path.basename(grounded)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iip3_gain_db"]) == pytest.approx(6.0, abs=0.05)


def test_agreement_of_two_records(capsys):
    # IM3 low side 0.8 dB apart, high side 0.3 dB
    bench = write_case("agree_bench", two_tone(-60, -60))
    tight = write_case("agree_tight", two_tone(-60.8, -59.7))
    assert main(["--agree", "--dir", CASES, os.path.basename(bench), os.path.basename(tight)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["im3_shift_db"]) == pytest.approx(0.8, abs=0.02)


def test_value_not_finite():
    path = write_case("not_finite", two_tone(-60, -60))
    with open(path) as handle:
        lines = handle.readlines()
    fields = lines[500].split()
    fields[1] = "nan"
    lines[500] = " ".join(fields) + "\n"
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(MeasurementError, match="not finite"):
        read_record(path)


def test_each_record_named(capsys):
    write_case("each_a", two_tone(-60, -60))
    write_case("each_b", two_tone(-50, -50))
    assert main(["--dir", CASES, "--each", "each_a.txt", "each_b.txt"]) == 0
    text = capsys.readouterr().out
    assert "each_a_iip3_dbm = -0.0" in text or "each_a_iip3_dbm = 0.0" in text
    assert "each_b_iip3_dbm = -5.0" in text
    # a missing record fails the whole call, after the others print
    assert main(["--dir", CASES, "--each", "each_a.txt", "no_such_record.txt"]) == 2
