"""Tests of the datasheet generator on small recorded runs and curve files."""

import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from hodmix.datasheet import (NOISE_PARTS, DatasheetError, Row, changes_since, compression_words, generate,
                              if_port_row, main, noise_table, pick_worst, read_iip3_code, read_model_sweep,
                              read_rows)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
CONFIG = CASES / "config.toml"
LINE = "Recorded by make record from signoff run signoff/test.toml, commit 1234567, run on 2026-01-02."


def rows_of(table=CASES / "table.md", values=CASES / "values.csv", pending=("test:spec:step",)):
    return read_rows(table, values, CONFIG, ROOT, set(pending))


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text(f"# {LINE}\nrow,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def write_table(folder, gain_row):
    text = (CASES / "table.md").read_text().splitlines()
    text[4] = gain_row
    path = folder / "table.md"
    path.write_text("\n".join(text) + "\n")
    return path


# known answer

def test_known_rows():
    run, rows = rows_of()
    assert run["commit"] == "1234567" and run["date"] == "2026-01-02"
    gain, step, model, area = rows
    assert (gain.worst, gain.where, gain.status, gain.netlist) == (4.5, "ss_hot", "met", "extracted core")
    assert dict(gain.values) == {"tt": 6, "ss_cold": 7, "ss_hot": 4.5, "ff_cold": 5, "ff_hot": 5.5}
    assert (step.worst, step.netlist, step.status) == (2.5, "schematic", "missed, open in signoff/pending")
    assert (model.worst, model.status, model.values) == (None, "not measured", [])
    assert (area.worst, area.netlist, area.status) == (1000, "layout", "reported")


def test_code_curve_reads_every_code():
    source, active, grounded = read_iip3_code(CASES / "iip3_code.csv")
    assert [row["code"] for row in active] == ["000", "001", "010", "011", "100", "101", "110", "111"]
    assert max(active, key=lambda row: row["iip3_dbm"])["code"] == "101"
    assert (grounded["code"], grounded["iip3_dbm"]) == ("100", 3.0)
    assert source["netlist"].startswith("whole mixer, extracted hodmix_core")


def test_whole_datasheet(tmp_path, monkeypatch):
    # the history of a clone may be shallow; changes_since has its own test on a made-up repository
    monkeypatch.setattr("hodmix.datasheet.changes_since", lambda commit, root: "CHANGES OF THE TEST.")
    data = tmp_path / "data"
    shutil.copytree(CASES, data)
    out = tmp_path / "doc" / "datasheet.md"
    picture = tmp_path / "doc" / "hodmix_core.png"
    picture.parent.mkdir()
    picture.write_bytes((ROOT / "doc" / "hodmix_core.png").read_bytes())
    paths = {"out": out, "signoff": ROOT / "doc" / "data" / "signoff", "data": data,
             "config": ROOT / "signoff" / "hodmix.toml", "pending": ROOT / "signoff" / "pending",
             "readme": ROOT / "README.md", "layout": picture, "layout_script": tmp_path / "none.tcl", "root": ROOT}
    generate(paths)
    text = out.read_text()
    assert "A stretch row gates nothing. CHANGES OF THE TEST." in text
    # the performance rows come from the recorded run of the project, whatever its figures
    _, recorded = read_rows(paths["signoff"] / "table.md", paths["signoff"] / "values.csv", paths["config"], ROOT,
                            set())
    iip3 = next(row for row in recorded if row.name == "iip3")
    cells = " | ".join(f"{dict(iip3.values)[corner]:+.2f}" for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"))
    assert (f"| `iip3` | at least -2 dBm | {cells} | {iip3.worst:+.2f} dBm ({iip3.where}) | iip3 | extracted core "
            f"| {iip3.status} |") in text
    step = next(row for row in recorded if row.name == "mgtr_iip3_gain")
    assert f"| `mgtr_iip3_gain` | at least 6 dB | {step.worst:.2f} |" in text and "| mgtr | schematic |" in text
    assert "IIP3 peaks inside the code range, at code 101 (+6.00 dBm)" in text
    assert "a step of 2.75 dB on the extracted core" in text
    assert ("misses the 0.15 V of its row at 3 of the 9 points (0.066 V at 1.62 V and 27 C, -0.130 V at 1.62 V and "
            "125 C, 0.050 V at 1.80 V and 125 C)") in text
    assert "the gain spreads by 2.01 dB, and over the four extreme points" in text and "runs, by 2.01 dB." in text
    assert "These are model figures." in text and "At tt the model gives an IIP3 of +10.00 dBm" in text
    assert "## Noise" in text and "| total noise factor |" in text
    assert next(line for line in text.splitlines() if line.startswith("| ifp, ifn |")).count("common mode") >= 1
    for name in ("iip3_corners", "iip3_code", "gain_temperature", "s11_sweep", "model_sweep"):
        size = (tmp_path / "doc" / "datasheet" / f"{name}.png").stat().st_size
        assert 5_000 < size < 150_000


# worst corner, in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_minimum_row(tmp_path, order):
    lines = ["gain,tt,6,dB,schematic", "gain,ss_cold,4.5,dB,schematic", "gain,ff_hot,5,dB,schematic",
             "step,tt,2.5,dB,schematic", "area,the bounding box of core,1000,um2,configured"]
    lines[:3] = lines[:3][::order]
    values = write_values(tmp_path, lines)
    table = write_table(tmp_path, "| Gain of the test | at least 3 | 4.5 | dB | ss_cold | 4.5 | 6 | met on the schematic |")
    _, rows = rows_of(table, values)
    assert (rows[0].worst, rows[0].where) == (4.5, "ss_cold")


@pytest.mark.parametrize("values", [[("a", -14.7), ("b", -26.4)], [("b", -26.4), ("a", -14.7)]])
def test_worst_of_a_maximum_row(values):
    assert pick_worst(values, None, -8) == ("a", -14.7)
    assert pick_worst(values, -30, None) == ("b", -26.4)


def test_table_that_disagrees_with_its_values(tmp_path):
    table = write_table(tmp_path, "| Gain of the test | at least 3 | 6 | dB | tt | 4.5 | 7 | met on the schematic |")
    with pytest.raises(DatasheetError, match="not the worst of its values"):
        rows_of(table)


# missing or garbled input

def test_missing_values(tmp_path):
    with pytest.raises(DatasheetError, match="values missing"):
        rows_of(values=tmp_path / "values.csv")


def test_garbled_value(tmp_path):
    values = write_values(tmp_path, ["gain,tt,six,dB,schematic"])
    with pytest.raises(DatasheetError, match="unreadable value"):
        rows_of(values=values)


def test_table_of_another_run(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values.csv").read_text().replace("1234567", "7654321"))
    with pytest.raises(DatasheetError, match="different runs"):
        rows_of(values=values)


def test_missing_model_sweep(tmp_path):
    shutil.copy(CASES / "sweep_tt.csv", tmp_path)
    shutil.copy(CASES / "sweep_summary.json", tmp_path)
    with pytest.raises(DatasheetError, match="sweep_ss_hot.csv: missing; the Verilog-A model's power sweep"):
        read_model_sweep(tmp_path)


def test_truncated_code_curve(tmp_path):
    path = tmp_path / "iip3_code.csv"
    path.write_text("".join((CASES / "iip3_code.csv").read_text().splitlines(keepends=True)[:-2]))
    with pytest.raises(DatasheetError, match="each code 000 to 111"):
        read_iip3_code(path)


def test_curve_without_its_generator(tmp_path):
    path = tmp_path / "iip3_code.csv"
    path.write_text("".join((CASES / "iip3_code.csv").read_text().splitlines(keepends=True)[1:]))
    with pytest.raises(DatasheetError, match="which make target"):
        read_iip3_code(path)


def test_command_fails_without_the_model(tmp_path, capsys):
    data = tmp_path / "data"
    shutil.copytree(CASES, data)
    (data / "sweep_summary.json").unlink()
    status = main(["--out", str(tmp_path / "datasheet.md"), "--data", str(data), "--root", str(ROOT),
                   "--config", str(ROOT / "signoff" / "hodmix.toml"), "--signoff", str(ROOT / "doc/data/signoff"),
                   "--readme", str(ROOT / "README.md"), "--pending", str(ROOT / "signoff/pending"),
                   "--layout", str(ROOT / "doc/hodmix_core.png")])
    assert status == 1
    assert "sweep_summary.json: missing" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_expanding_model_has_no_compression_point(tmp_path):
    shutil.copytree(CASES, tmp_path / "data")
    path = tmp_path / "data" / "sweep_summary.json"
    summary = json.loads(path.read_text())
    summary["tt"].update(p1db_dbm=None, gain_change_db=0.4)
    path.write_text(json.dumps(summary))
    _, figures = read_model_sweep(tmp_path / "data")
    assert figures["tt"]["p1db_dbm"] is None
    words = compression_words("tt", figures["tt"])
    assert "does not fall 1 dB up to +0.0 dBm: it changes by +0.40 dB" in words and "expands" in words


def test_summary_without_gain_change(tmp_path):
    shutil.copytree(CASES, tmp_path / "data")
    path = tmp_path / "data" / "sweep_summary.json"
    summary = json.loads(path.read_text())
    del summary["ss_hot"]["gain_change_db"]
    path.write_text(json.dumps(summary))
    with pytest.raises(DatasheetError, match="gain_change_db"):
        read_model_sweep(tmp_path / "data")


def test_changes_since_names_the_changed_inputs(tmp_path):
    def run(*arguments):
        subprocess.run(["git", "-C", str(tmp_path), *arguments], check=True, capture_output=True)

    run("init", "-q")
    run("config", "user.email", "test@example.invalid")
    run("config", "user.name", "test")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "a.spice").write_text("* a\n")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "note.md").write_text("note\n")
    run("add", "-A")
    run("commit", "-qm", "first")
    first = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD"], capture_output=True,
                           text=True, check=True).stdout.strip()
    (tmp_path / "doc" / "note.md").write_text("another note\n")
    run("commit", "-qam", "a note only")
    assert f"are those of commit {first}" in changes_since(first, tmp_path)
    (tmp_path / "cells" / "a.spice").write_text("* a, changed\n")
    run("commit", "-qam", "a cell")
    assert changes_since(first, tmp_path).endswith(f"changed after commit {first}: cells/a.spice.")
    with pytest.raises(DatasheetError, match="cannot compare"):
        changes_since("0000000", tmp_path)


PORTS = """| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ifp, ifn | output | differential IF |"""


@pytest.mark.parametrize("order", [(0.52, 0.31), (0.31, 0.52)])
def test_if_port_row_gives_the_range(order):
    row = Row("if_common_mode", "IF common mode", "V", values=[("tt", order[0]), ("ss_hot", order[1])],
              netlist="extracted core")
    table = if_port_row(PORTS, row, "signoff run of commit 1234567")
    line = table.splitlines()[-1]
    assert "common mode 0.31 to 0.52 V" in line and line.endswith("1234567) |")
    assert table.splitlines()[2] == PORTS.splitlines()[2]


def test_if_port_row_missing():
    row = Row("if_common_mode", "IF common mode", "V", values=[("tt", 0.3)])
    with pytest.raises(DatasheetError, match="ifp, ifn"):
        if_port_row(PORTS.replace("| ifp, ifn |", "| if |"), row, "run")


def noise_rows(parts, figure):
    rows = {f"nf_part_{key}": Row(f"nf_part_{key}", key, "source units", worst=value)
            for (key, _), value in zip(NOISE_PARTS, parts)}
    rows["nf_dsb"] = Row("nf_dsb", "DSB NF", "dB", worst=figure)
    return rows


def test_noise_table_adds_up():
    parts = [1.0, 0.5, 6.0, 0.5, 16.0, 1.0, 5.0, 0.0]
    table = noise_table(noise_rows(parts, 10 * math.log10(30)))
    assert "| fold sources and cascodes | 16.00 | 53 % |" in table
    assert table.splitlines()[-1].startswith("| total noise factor | 30.0 (14.77 dB)")


def test_noise_table_that_does_not_add_up():
    # a factor of 2 in one part must not pass
    parts = [1.0, 0.5, 6.0, 0.5, 16.0, 1.0, 5.0, 0.0]
    with pytest.raises(DatasheetError, match="add up"):
        noise_table(noise_rows(parts, 10 * math.log10(30 + 16)))


def test_noise_table_missing_part():
    rows = noise_rows([1.0, 0.5, 6.0, 0.5, 16.0, 1.0, 5.0, 0.0], 10 * math.log10(30))
    del rows["nf_part_fold"]
    with pytest.raises(DatasheetError, match="nf_part_fold"):
        noise_table(rows)
