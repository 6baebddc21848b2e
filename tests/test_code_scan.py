"""Tests of the code scan's file and its summary: best code, order of rows, missing and garbled rows."""

import pytest

from hodmix.code_scan import COLUMNS, FIRST_LINE, ScanError, merge, read_scan, summarise, write_scan

CORNERS = ["tt", "ss_cold", "ff_cold"]


def row(corner, code, iip3, note=""):
    margin = None if iip3 is None else 40.0
    return {"corner": corner, "code": f"{code:03b}", "iip3_dbm": iip3, "floor_margin_10mhz_db": margin,
            "floor_margin_40mhz_db": margin, "vba_mv": 650.0 - 10 * code, "note": note, "commit": "0000000"}


# IIP3 peaking at one code, falling 0.3 dB a step on each side
def peak(corner, best, top=6.0):
    return [row(corner, code, top - 0.3 * abs(code - best)) for code in range(8)]


def write_lines(path, lines):
    path.write_text(FIRST_LINE + ",".join(COLUMNS) + "\n" + "\n".join(lines) + "\n")
    return path


def test_known_best_code():
    summary = summarise(peak("tt", 2) + peak("ff_cold", 5), CORNERS)
    tt, ss_cold, ff_cold = summary
    assert (tt["best"], tt["best_dbm"], tt["default_dbm"], tt["near"]) == ("010", 6.0, pytest.approx(5.4), False)
    assert (ff_cold["best"], ff_cold["near"]) == ("101", True)
    assert not ss_cold["run"]


@pytest.mark.parametrize("reverse", [False, True])
def test_codes_in_both_orders(reverse):
    # unequal near the top: code 3 beats code 5 by 0.01 dB
    rows = peak("tt", 4, top=5.0)
    rows[4]["iip3_dbm"] = 4.5
    rows[3]["iip3_dbm"], rows[5]["iip3_dbm"] = 5.01, 5.0
    if reverse:
        rows.reverse()
    tt = summarise(rows, CORNERS)[0]
    assert (tt["best"], tt["best_dbm"], tt["near"]) == ("011", 5.01, True)


def test_run_without_figure_is_kept_and_not_judged(tmp_path):
    rows = peak("tt", 4)
    rows[6] = row("tt", 6, None, "no figure: IM3 low side is 12.0 dB above the window-difference floor, needs 20 dB")
    path = tmp_path / "code_scan.csv"
    write_scan(path, rows, CORNERS)
    back = read_scan(path, CORNERS)
    assert len(back) == 8 and back[6]["iip3_dbm"] is None and back[6]["note"].startswith("no figure")
    tt = summarise(back, CORNERS)[0]
    assert (tt["best"], tt["near"], tt["without"]) == ("100", None, ["110"])


def test_missing_row_fails():
    rows = peak("tt", 4)
    del rows[7]
    with pytest.raises(ScanError, match="111 are missing"):
        summarise(rows, CORNERS)


def test_one_corner_run_alone_replaces_only_its_rows(tmp_path):
    path = tmp_path / "code_scan.csv"
    write_scan(path, peak("tt", 4) + peak("ff_cold", 1), CORNERS)
    write_scan(path, merge(read_scan(path, CORNERS), peak("ff_cold", 5)), CORNERS)
    tt, _, ff_cold = summarise(read_scan(path, CORNERS), CORNERS)
    assert (tt["best"], ff_cold["best"]) == ("100", "101")


@pytest.mark.parametrize("line, message", [
    ("tt,100,6.1,40.0,40.0,608.00,,0000000,extra", "fields"),
    ("tt,100,six,40.0,40.0,608.00,,0000000", "not a number"),
    ("tt,100,nan,40.0,40.0,608.00,,0000000", "not finite"),
    ("tt,8,6.1,40.0,40.0,608.00,,0000000", "three bits"),
    ("typical,100,6.1,40.0,40.0,608.00,,0000000", "locked list"),
    ("tt,100,,40.0,40.0,608.00,,0000000", "no reason"),
    ("tt,100,6.1,,40.0,608.00,,0000000", "both floor margins"),
    ("tt,100,6.1,40.0,40.0,608.00,,", "revision"),
])
def test_garbled_row_fails(tmp_path, line, message):
    with pytest.raises(ScanError, match=message):
        read_scan(write_lines(tmp_path / "code_scan.csv", [line]), CORNERS)


def test_repeated_row_fails(tmp_path):
    line = "tt,100,6.1,40.0,40.0,608.00,,0000000"
    with pytest.raises(ScanError, match="twice"):
        read_scan(write_lines(tmp_path / "code_scan.csv", [line, line]), CORNERS)


def test_missing_or_headless_file_fails(tmp_path):
    with pytest.raises(ScanError, match="no scan"):
        read_scan(tmp_path / "code_scan.csv", CORNERS)
    path = tmp_path / "headless.csv"
    path.write_text(",".join(COLUMNS) + "\n")
    with pytest.raises(ScanError, match="generator"):
        read_scan(path, CORNERS)
