"""Write doc/datasheet.md and its plots from a recorded signoff run, the curve CSVs and the model's power sweep."""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from hodmix.model import FitError, match_inductance

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
# the model's power sweeps (make sweep): typical and the corner of lowest IIP3
SWEEP_CORNERS = ("tt", "ss_hot")
DRAWN = ("hodmix", "hodmix_core")
STATUS = re.compile(r"^(met|missed|not measured|measured)(?: on the [\w ]+?)?( \(stretch\))?$")
LIMIT = re.compile(r"^(at least|at most) (\S+)$")
FORMATS = {"dB": "{:.2f}", "dBm": "{:+.2f}", "mW": "{:.2f}", "V": "{:.3f}", "mA": "{:.4f}", "um2": "{:,.0f}"}
THESIS = ('"Low-Power and High-Linearity Mixer Adopting Derivative Cancellation by Complex Transconductance '
          'Equivalent Circuit", master\'s thesis')


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    about: str
    unit: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    bench: str = ""
    status: str = ""
    worst: float = None
    where: str = ""
    values: list = field(default_factory=list)
    netlist: str = ""


# signoff configuration: rows, corners and benches

def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: configuration missing")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    merged = {"spec": [], "bench": [], "corner": []}
    if "include" in config:
        included = load_config(config["include"])
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def format_value(value, unit):
    return FORMATS.get(unit, "{:.4g}").format(value)


def format_limit(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g} {row.unit}"
    if row.minimum is not None:
        return f"at least {row.minimum:g} {row.unit}"
    if row.maximum is not None:
        return f"at most {row.maximum:g} {row.unit}"
    return "reported"


# recorded run

def read_recorded_line(text, path):
    first = text.split("\n", 1)[0].lstrip("# ").strip()
    found = re.match(r"^Recorded by make record from (.+), commit (\w+), run on ([\d-]+)\.$", first)
    if not found:
        raise DatasheetError(f"{path}: first line must name the command, commit and date (make record)")
    return {"line": first, "command": found[1], "commit": found[2], "date": found[3]}


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: recorded table missing (make record)")
    text = path.read_text()
    run = read_recorded_line(text, path)
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != \
            ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]:
        raise DatasheetError(f"{path}: not a signoff spec table")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: row with {len(cells)} cells: {line}")
        about, limit, worst, unit, where, _, _, status = cells
        table[about] = {"limit": limit, "worst": worst, "unit": unit, "where": where, "status": status}
    return run, table


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: recorded values missing (make record)")
    text = path.read_text()
    run = read_recorded_line(text, path)
    reader = csv.reader(text.splitlines()[1:])
    if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header must be row,where,value,unit,netlist")
    values = {}
    for number, cells in enumerate(reader, start=3):
        if len(cells) != 5:
            raise DatasheetError(f"{path}:{number}: {len(cells)} fields")
        try:
            value = float(cells[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unreadable value {cells[2]!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value not finite")
        values.setdefault(cells[0], []).append((cells[1], value, cells[4]))
    return run, values


def pick_worst(values, minimum, maximum):
    """The (where, value) nearest to failing its limit, or furthest past it."""
    if not values:
        return None
    # signoff reports a row without a limit by its first value
    if minimum is None and maximum is None:
        return values[0]

    def margin(item):
        value = item[1]
        return min(value - minimum if minimum is not None else math.inf,
                   maximum - value if maximum is not None else math.inf)

    return min(values, key=margin)


def parse_status(text, about):
    found = STATUS.match(text)
    if not found:
        raise DatasheetError(f"unknown status {text!r} of row {about!r}")
    if found[1] == "measured":
        return "reported"
    return found[1] + (found[2] or "")


def deck_text(deck, root):
    """A bench deck with the bench files that it includes; cells are left out, as signoff supplies them."""
    path = Path(root) / deck
    if not path.is_file():
        raise DatasheetError(f"{path}: bench deck missing")
    text = path.read_text()
    for include in re.findall(r"(?im)^\.include\s+(\S+)", text):
        if include.startswith("benches/"):
            text += "\n" + deck_text(include, root)
    return text


def netlist_of(bench, recorded, benches, root, commands=()):
    """What the row's figure was simulated on, from signoff's word and the bench's own instances."""
    if bench in commands:
        return "model, fitted to the extracted core"
    if bench.startswith("$") or recorded == "configured":
        return "layout"
    if recorded == "extracted":
        return "extracted"
    if bench not in benches:
        return "model" if bench == "model" else "no bench"
    instances = re.findall(r"(?im)^x\S*\s.*\s(\w+)\s*$", deck_text(benches[bench], root))
    if recorded == "schematic" and any(cell in DRAWN for cell in instances):
        return "extracted core"
    return recorded


def read_rows(table_path, values_path, config_path, root, pending=()):
    table_run, table = read_table(table_path)
    values_run, values = read_values(values_path)
    if table_run["line"] != values_run["line"]:
        raise DatasheetError(f"{table_path} and {values_path} name different runs")
    config = load_config(config_path)
    corners = [corner["name"] for corner in config["corner"]]
    if corners != CORNERS:
        raise DatasheetError(f"{config_path}: corners {corners}, the datasheet has columns for {CORNERS}")
    benches = {bench["name"]: bench["deck"] for bench in config["bench"] if "deck" in bench}
    commands = {bench["name"] for bench in config["bench"] if "command" in bench}
    rows = []
    for spec in config["spec"]:
        about = spec.get("about", spec["name"])
        if about not in table:
            raise DatasheetError(f"row {spec['name']} ({about!r}) is not in {table_path}")
        line = table.pop(about)
        row = Row(spec["name"], about, spec.get("unit", line["unit"]), spec.get("min"), spec.get("max"),
                  spec.get("stretch", False), spec["figure"].split(".")[0])
        found = LIMIT.match(line["limit"])
        recorded_limit = (float(found[2]) if found and found[1] == "at least" else None,
                          float(found[2]) if found and found[1] == "at most" else None)
        if line["limit"] != "no limit" and not found or recorded_limit != (row.minimum, row.maximum):
            raise DatasheetError(f"row {row.name}: recorded limit {line['limit']!r} is not the configuration's")
        row.status = parse_status(line["status"], about)
        entries = values.pop(row.name, [])
        row.values = [(where, value) for where, value, _ in entries]
        if row.status == "not measured":
            if entries:
                raise DatasheetError(f"row {row.name}: not measured in the table but has values")
        else:
            if not entries:
                raise DatasheetError(f"row {row.name}: no values in {values_path}")
            row.where, row.worst = pick_worst(row.values, row.minimum, row.maximum)
            recorded = float(line["worst"]) if re.match(r"^[-+0-9.eE]+$", line["worst"]) else None
            if recorded is None or not math.isclose(recorded, row.worst, rel_tol=1e-3, abs_tol=1e-3) \
                    or line["where"] != row.where:
                raise DatasheetError(f"row {row.name}: the table's worst ({line['worst']} at {line['where']}) is not "
                                     f"the worst of its values ({row.worst:g} at {row.where})")
            netlists = {netlist for _, _, netlist in entries}
            if len(netlists) != 1:
                raise DatasheetError(f"row {row.name}: values on several netlists")
            row.netlist = netlist_of(row.bench, netlists.pop(), benches, root, commands)
        if row.status.startswith(("missed", "not measured")) and not row.stretch \
                and any(key.endswith(f":spec:{row.name}") for key in pending):
            row.status += ", open in signoff/pending"
        rows.append(row)
    if table:
        raise DatasheetError(f"{table_path}: rows not in the configuration: {', '.join(table)}")
    if values:
        raise DatasheetError(f"{values_path}: rows not in the configuration: {', '.join(values)}")
    return table_run, rows


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        return set()
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


def corner_cells(row):
    cells = {}
    for corner in CORNERS:
        entries = [value for where, value in row.values if where == corner]
        seeds = [value for where, value in row.values if where.startswith(f"{corner} sample ")]
        summary = [(where, value) for where, value in row.values if where.startswith(f"{corner}, ")]
        if entries:
            cells[corner] = format_value(entries[0], row.unit)
        elif seeds:
            cells[corner] = (f"{format_value(min(seeds), row.unit)} to {format_value(max(seeds), row.unit)} "
                             f"({len(seeds)} seeds)")
        elif summary:
            cells[corner] = f"{format_value(summary[0][1], row.unit)} ({summary[0][0].split(', ', 1)[1]})"
        else:
            cells[corner] = ""
    return cells


# curve data

def read_curve(path, columns, what):
    """Rows of a CSV as dicts, with its first comment line, which must say what generated it."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; {what}")
    lines = path.read_text().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    reader = csv.reader(body)
    header = next(reader, None)
    if header != columns:
        raise DatasheetError(f"{path}: columns {header}, expected {columns}")
    rows = []
    for number, cells in enumerate(reader, start=2):
        if len(cells) != len(columns):
            raise DatasheetError(f"{path}: data row {number} has {len(cells)} fields")
        row = {}
        for name, cell in zip(columns, cells):
            if name == "code":
                if not re.fullmatch(r"[01]{3}", cell):
                    raise DatasheetError(f"{path}: data row {number}: code {cell!r} is not three bits")
                row[name] = cell
                continue
            try:
                row[name] = float(cell)
            except ValueError:
                raise DatasheetError(f"{path}: data row {number}: unreadable {name} {cell!r}") from None
            if not math.isfinite(row[name]):
                raise DatasheetError(f"{path}: data row {number}: {name} not finite")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no data")
    return (comments[0] if comments else ""), rows


def provenance(comment, path):
    if not comment.startswith("generated by make "):
        raise DatasheetError(f"{path}: first line must say which make target and run generated it")
    found = re.search(r"runs of commit (\w+)", comment)
    netlist = re.search(r"netlist: ([^;]+)", comment)
    if not found or not netlist:
        raise DatasheetError(f"{path}: first line must name the commit and the netlist")
    return {"line": comment, "target": comment.split()[3], "commit": found[1], "netlist": netlist[1],
            "dirty": "uncommitted" in comment}


def read_iip3_code(path):
    comment, rows = read_curve(path, ["code", "aux_en", "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "vba_mv"],
                               "run make curve-iip3")
    source = provenance(comment, path)
    active = sorted((row for row in rows if row["aux_en"] == 1), key=lambda row: row["code"])
    grounded = [row for row in rows if row["aux_en"] == 0]
    if [row["code"] for row in active] != [f"{code:03b}" for code in range(8)] or len(grounded) != 1 \
            or len(rows) != 9:
        raise DatasheetError(f"{path}: needs each code 000 to 111 once with aux_en 1, and one row with aux_en 0")
    return source, active, grounded[0]


def read_gain_temperature(path):
    comment, rows = read_curve(path, ["vdd_v", "temp_c", "cg_db", "power_mw", "cascode_margin_v"],
                               "run make curve-gain")
    source = provenance(comment, path)
    points = {(row["vdd_v"], row["temp_c"]) for row in rows}
    supplies = sorted({row["vdd_v"] for row in rows})
    temperatures = sorted({row["temp_c"] for row in rows})
    if len(points) != len(rows) or len(points) != len(supplies) * len(temperatures) or len(temperatures) < 2:
        raise DatasheetError(f"{path}: needs every supply at every temperature, once")
    return source, rows


def read_s11(path):
    columns = ["frequency_ghz"] + [f"s11_{corner}_db" for corner in CORNERS]
    comment, rows = read_curve(path, columns, "run make curve-s11")
    source = provenance(comment, path)
    frequencies = [row["frequency_ghz"] for row in rows]
    if len(rows) < 3 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise DatasheetError(f"{path}: frequencies must rise over at least three points")
    return source, rows


def read_model_sweep(data):
    """The Verilog-A model's power sweeps and their IIP3 and P1dB; none of it may be missing."""
    what = "the Verilog-A model's power sweep has not been written yet, and the datasheet needs it"
    sweeps = {}
    for corner in SWEEP_CORNERS:
        path = Path(data) / f"sweep_{corner}.csv"
        comment, rows = read_curve(path, ["pin_dbm", "fund_dbv", "im3_low_dbv", "im3_high_dbv", "single_dbv"], what)
        levels = [row["pin_dbm"] for row in rows]
        if len(rows) < 5 or any(b <= a for a, b in zip(levels, levels[1:])):
            raise DatasheetError(f"{path}: input power must rise over at least five points")
        sweeps[corner] = (comment, rows)
    path = Path(data) / "sweep_summary.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; {what}")
    try:
        summary = json.loads(path.read_text())
        figures = {}
        for corner in sweeps:
            entry = summary[corner]
            # no compression point within the sweep is null; the gain change over the sweep says which way it went
            figures[corner] = {"iip3_dbm": float(entry["iip3_dbm"]),
                               "p1db_dbm": None if entry["p1db_dbm"] is None else float(entry["p1db_dbm"]),
                               "gain_change_db": float(entry["gain_change_db"]),
                               "last_dbm": float(entry["last_dbm"])}
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: needs iip3_dbm, p1db_dbm, gain_change_db and last_dbm for "
                             f"{' and '.join(SWEEP_CORNERS)} ({error!r})") from None
    if not all(value is None or math.isfinite(value) for corner in figures.values() for value in corner.values()):
        raise DatasheetError(f"{path}: a figure is not finite")
    return sweeps, figures


def compression_words(corner, values):
    """The model's compression point, or its gain change where it has none in the sweep."""
    if values["p1db_dbm"] is not None:
        return (f"At {corner} the model gives an IIP3 of {values['iip3_dbm']:+.2f} dBm and a P1dB of "
                f"{values['p1db_dbm']:+.2f} dBm.")
    why = ("the fitted cubic term expands the gain rather than compressing it" if values["gain_change_db"] > 0
           else "the fitted cubic term compresses it only slowly")
    return (f"At {corner} the model gives an IIP3 of {values['iip3_dbm']:+.2f} dBm, and its single-tone gain does "
            f"not fall 1 dB up to {values['last_dbm']:+.1f} dBm: it changes by {values['gain_change_db']:+.2f} dB "
            f"there, because {why}, so the model has no P1dB in the sweep.")


# plots

def figure_style():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "figure.figsize": (6.0, 3.6),
                            "savefig.dpi": 100})
    return pyplot


def save(pyplot, figure, path, source):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.01, source, fontsize=6, color="0.35")
    # no software tag, so a rerun on the same data gives the same file
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


def plot_iip3_corners(pyplot, rows, path, source):
    by_name = {row.name: row for row in rows}
    corners = by_name["iip3"].values
    seeds = [value for where, value in by_name["iip3_mismatch"].values]
    figure, axes = pyplot.subplots()
    positions = range(len(corners))
    axes.plot(positions, [value for _, value in corners], "o", color="C0", label="IIP3, no mismatch")
    axes.plot([CORNERS.index("tt") + 0.15] * len(seeds), seeds, "_", color="C1", markersize=12,
              label=f"tt, {len(seeds)} mismatch seeds")
    axes.axhline(by_name["iip3"].minimum, color="C3", linestyle="--", label="limit")
    axes.axhline(by_name["iip3_stretch"].minimum, color="C2", linestyle=":", label="stretch")
    axes.set_xticks(list(positions), [where for where, _ in corners])
    axes.set_ylabel("IIP3 (dBm)")
    axes.legend(loc="best", fontsize=8)
    save(pyplot, figure, path, source)


def plot_iip3_code(pyplot, active, grounded, limit, path, source):
    figure, axes = pyplot.subplots()
    positions = range(len(active))
    axes.plot(positions, [row["iip3_dbm"] for row in active], "o-", label="auxiliary transistors biased")
    axes.axhline(grounded["iip3_dbm"], color="C1", linestyle="--",
                 label=f"auxiliary gates at vss (code {grounded['code']})")
    axes.axhline(limit, color="C3", linestyle=":", label="limit")
    axes.set_xticks(list(positions), [f"{row['code']}\n{row['vba_mv']:.0f} mV" for row in active])
    axes.set_xlabel("shift code and vba")
    axes.set_ylabel("IIP3 (dBm)")
    axes.legend(fontsize=8)
    save(pyplot, figure, path, source)


def plot_gain_temperature(pyplot, rows, limit, path, source):
    figure, axes = pyplot.subplots()
    for supply in sorted({row["vdd_v"] for row in rows}):
        points = sorted((row["temp_c"], row["cg_db"]) for row in rows if row["vdd_v"] == supply)
        axes.plot(*zip(*points), "o-", label=f"{supply:.2f} V")
    axes.axhline(limit, color="C3", linestyle=":", label="limit")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("conversion gain (dB)")
    axes.legend(fontsize=8)
    save(pyplot, figure, path, source)


def plot_s11(pyplot, rows, limit, path, source):
    figure, axes = pyplot.subplots()
    frequencies = [row["frequency_ghz"] for row in rows]
    for corner in CORNERS:
        axes.plot(frequencies, [row[f"s11_{corner}_db"] for row in rows], label=corner)
    axes.axvspan(2.40, 2.48, color="0.9", zorder=0)
    axes.axhline(limit, color="C3", linestyle=":", label="limit, 2.40 to 2.48 GHz")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.legend(fontsize=8, ncol=2)
    save(pyplot, figure, path, source)


def plot_model_sweep(pyplot, sweeps, figures, path, source):
    figure, panels = pyplot.subplots(1, 2, figsize=(7.5, 3.6), sharey=True)
    for axes, (corner, (_, rows)) in zip(panels, sweeps.items()):
        levels = [row["pin_dbm"] for row in rows]
        fundamental = [row["fund_dbv"] for row in rows]
        single = [row["single_dbv"] for row in rows]
        im3 = [max(row["im3_low_dbv"], row["im3_high_dbv"]) for row in rows]
        iip3, p1db = figures[corner]["iip3_dbm"], figures[corner]["p1db_dbm"]
        gain = fundamental[0] - levels[0]
        span = [levels[0], max(levels[-1], iip3)]
        axes.plot(levels, fundamental, "C0", label="fundamental, two tones")
        axes.plot(levels, single, "C2", linewidth=0.8, label="fundamental, one tone")
        axes.plot(levels, im3, "C1", label="IM3, worse side")
        axes.plot(span, [level + gain for level in span], "C0:", linewidth=0.8)
        axes.plot(span, [3 * level - 2 * iip3 + gain for level in span], "C1:", linewidth=0.8)
        axes.plot([iip3], [iip3 + gain], "ks", markersize=4, label=f"IIP3 {iip3:+.1f} dBm")
        if p1db is not None:
            axes.axvline(p1db, color="C2", linestyle="--", linewidth=0.8, label=f"P1dB {p1db:+.1f} dBm")
        axes.set_title(f"model, {corner}")
        axes.set_xlabel("input power per tone (dBm)")
        axes.legend(fontsize=7, loc="lower right")
    panels[0].set_ylabel("differential IF amplitude (dBV)")
    save(pyplot, figure, path, source)


# text

def git(*arguments):
    done = subprocess.run(["git", *arguments], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else None


# what a signoff run of the whole mixer reads: the cells, benches, layout script, configurations and faults
RUN_INPUTS = ("cells", "benches", "layout", "model", "signoff/hodmix.toml", "signoff/hodmix.limits.toml",
              "signoff/hodmix_core.toml", "tests/faults", "hodmix/iip3.py", "hodmix/model.py", "hodmix/noise.py")


def changes_since(commit, root):
    """Words on the run's input files changed between the recorded commit and HEAD."""
    head = git("-C", str(root), "rev-parse", "--short", "HEAD")
    changed = git("-C", str(root), "diff", "--name-only", commit, "HEAD", "--", *RUN_INPUTS)
    if head is None or changed is None:
        raise DatasheetError(f"cannot compare commit {commit} with HEAD in {root}")
    if not changed:
        return (f"This datasheet was generated at commit {head}, whose cells, benches, layout script, "
                f"configurations and planted faults are those of commit {commit}.")
    names = ", ".join(changed.splitlines())
    return (f"This datasheet was generated at commit {head}. Of the files that the run reads or that sit beside "
            f"them ({', '.join(RUN_INPUTS)}), these changed after commit {commit}: {names}.")


def check_layout_picture(picture, script):
    """The picture must be newer than the last change of the layout script."""
    if not Path(picture).is_file():
        raise DatasheetError(f"{picture}: missing (make layout-png)")
    drawn = git("log", "-1", "--format=%h", "--", str(script))
    pictured = git("log", "-1", "--format=%h", "--", str(picture))
    changed = git("status", "--porcelain", "--", str(picture))
    if drawn and not changed and (not pictured or git("merge-base", "--is-ancestor", drawn, pictured) is None):
        raise DatasheetError(f"{picture} is older than the last change of {script} ({drawn}); run make layout-png")
    if changed:
        return "a picture not yet committed"
    return f"the picture as of commit {pictured}" if pictured else "a picture outside the repository"


def ports_table(readme):
    readme = Path(readme)
    if not readme.is_file():
        raise DatasheetError(f"{readme}: missing")
    found = re.search(r"(?ms)^## Ports of hodmix\n+(\|.*?)\n\n", readme.read_text())
    if not found:
        raise DatasheetError(f"{readme}: no section 'Ports of hodmix' with a table")
    return found[1]


def if_port_row(ports, row, recorded):
    """The ports table with the recorded IF common-mode range added to the ifp, ifn row."""
    lines = ports.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("| ifp, ifn |"):
            low = min(value for _, value in row.values)
            high = max(value for _, value in row.values)
            lines[number] = (line.rstrip().rstrip("|").rstrip()
                             + f"; common mode {low:.2f} to {high:.2f} V over the corners (mix bench, "
                               f"{row.netlist}, {recorded}) |")
            return "\n".join(lines)
    raise DatasheetError("the ports table has no row for ifp, ifn")


NOISE_PARTS = (("source_match", "source and match"), ("r_t", "R_t"), ("mt", "MT"), ("at", "AT"),
               ("fold", "fold sources and cascodes"), ("switches", "switches"),
               ("if_side", "IF side (R_L and bleed sinks), counted at the IF"), ("other", "bias, LO buffer and the core's dummies"))


def noise_table(by_name):
    """The noise split at tt, which must add up to the noise figure's factor."""
    parts = []
    for key, words in NOISE_PARTS:
        row = by_name.get(f"nf_part_{key}")
        if row is None or row.worst is None:
            raise DatasheetError(f"the recorded run has no figure for row nf_part_{key}")
        parts.append((words, row.worst))
    total = sum(value for _, value in parts)
    figure = by_name["nf_dsb"].worst
    if not math.isclose(10 * math.log10(total), figure, abs_tol=0.01):
        raise DatasheetError(f"the noise parts add up to {10 * math.log10(total):.3f} dB, the row reads {figure:.3f} dB")
    lines = ["| Block | Source units | Share |", "|---|---|---|"]
    lines += [f"| {words} | {value:.2f} | {100 * value / total:.0f} % |" for words, value in parts]
    lines.append(f"| total noise factor | {total:.1f} ({figure:.2f} dB) | |")
    return "\n".join(lines)


def code_words(active, grounded, limit):
    default = next(row for row in active if row["code"] == grounded["code"])
    best = max(active, key=lambda row: row["iip3_dbm"])
    worst = min(active, key=lambda row: row["iip3_dbm"])
    ends = {active[0]["code"], active[-1]["code"]}
    step = default["iip3_dbm"] - grounded["iip3_dbm"]
    span = abs(active[-1]["vba_mv"] - active[0]["vba_mv"])
    shows = "shows such a peak" if best["code"] not in ends else "shows one side of such a peak"
    if step < 7:
        contrast = (f"Our step against grounded auxiliary gates, {step:.2f} dB, is short of the thesis's. "
                    f"The note on the MGTR step (doc/notes/mgtr-step.md) gives the reason: the IM3 of the quad and "
                    f"IF side adds in phase to that of the transconductor, and the auxiliary transistors cancel only "
                    f"part of it, so the whole mixer shows less than the stage's own step.")
    else:
        contrast = f"Our step against grounded auxiliary gates, {step:.2f} dB, is as large as the thesis's."
    if best["code"] in ends:
        shape = (f"IIP3 is highest at the end of the code range (code {best['code']}, {best['iip3_dbm']:+.2f} dBm), "
                 f"so the peak of the cancellation lies at or beyond code {best['code']}")
    else:
        shape = (f"IIP3 peaks inside the code range, at code {best['code']} ({best['iip3_dbm']:+.2f} dBm), and "
                 f"falls on both sides of it")
    return (
        f"{shape}. Over the eight codes it spans {worst['iip3_dbm']:+.2f} to {best['iip3_dbm']:+.2f} dBm, so every "
        f"code {'meets' if worst['iip3_dbm'] >= limit else 'does not meet'} the {limit:g} dBm limit at tt. "
        f"At the default code {default['code']} IIP3 is {default['iip3_dbm']:+.2f} dBm, and with the auxiliary "
        f"gates at vss it is {grounded['iip3_dbm']:+.2f} dBm, a step of "
        f"{step:.2f} dB on the extracted core.\n\n"
        f"We compare this curve with the measured IIP3 against the auxiliary gate bias in {THESIS}, section 4.3.2, "
        f"Figure 4.25. The text copy that we have does not carry the figure's points, so the shapes can be compared "
        f"in words only. The text states that IIP3 varies with that bias, its section 4.3.1 gives the MGTR "
        f"condition as a shift of 0.21 V, and Figure 4.24 shows that grounding the auxiliary gates costs more than "
        f"7 dB. Derivative cancellation predicts a peak at the bias where the g_m'' of the two transistors cancel, "
        f"falling on either side. Our curve {shows} within its {span:.0f} mV range of vba. {contrast}")


def spread_words(rows):
    """Gain spread over the whole sweep against that of its four extreme points, as the spread bench runs them."""
    gains = [point["cg_db"] for point in rows]
    supplies = (min(point["vdd_v"] for point in rows), max(point["vdd_v"] for point in rows))
    temperatures = (min(point["temp_c"] for point in rows), max(point["temp_c"] for point in rows))
    extremes = [point["cg_db"] for point in rows if point["vdd_v"] in supplies and point["temp_c"] in temperatures]
    return (f"Over these {len(rows)} points the gain spreads by {max(gains) - min(gains):.2f} dB, and over the four "
            f"extreme points of supply and temperature, which the spread bench runs, by "
            f"{max(extremes) - min(extremes):.2f} dB.")


def margin_words(rows, row):
    """The points of the gain sweep where the fold cascode margin misses its row."""
    short = sorted((point for point in rows if point["cascode_margin_v"] < row.minimum),
                   key=lambda point: (point["vdd_v"], point["temp_c"]))
    if not short:
        return (f"The fold cascode margin stays at or above the {row.minimum:g} V of its row at every point "
                f"({min(point['cascode_margin_v'] for point in rows):.3f} V at least).")
    listed = ", ".join(f"{point['cascode_margin_v']:.3f} V at {point['vdd_v']:.2f} V and {point['temp_c']:g} C"
                       for point in short)
    return (f"The same runs give the fold cascode margin, which misses the {row.minimum:g} V of its row at "
            f"{len(short)} of the {len(rows)} points ({listed}). The locked corners do not hold tt at these "
            f"supplies and temperatures, so signoff does not judge them.")


def fixture_inductance(root):
    """Series Lm of the benches' RF fixture, in nH."""
    try:
        return match_inductance(str(Path(root) / "benches" / "fixture_rf.spice")) * 1e9
    except FitError as error:
        raise DatasheetError(str(error)) from None


def model_against_transistors(figures, row):
    """The model's IIP3 at each sweep corner against the transistors' in the recorded run."""
    values = dict(row.values)
    words = []
    for corner, figure in figures.items():
        if corner == "tt" or corner not in values:
            continue
        difference = figure["iip3_dbm"] - values[corner]
        words.append(f"At {corner}, where the model was fitted afresh, it reads {abs(difference):.2f} dB "
                     f"{'higher' if difference > 0 else 'lower'} than the transistors' "
                     f"{values[corner]:+.2f} dBm of the recorded run.")
    return " ".join(words)


def lo_port_words(row):
    """The LO pins' input real part, from the recorded lo_input_passive row."""
    if row.worst is None:
        raise DatasheetError("the recorded run has no figure for lo_input_passive")
    passive = row.worst > 0
    return (f"The real part of the input impedance at lop and lon from 2.3 to 2.6 GHz is at least "
            f"{row.worst:.0f} ohm ({row.where}, row lo_input_passive, the worse of small signal at the inverters' "
            f"switching point and the LO fundamental with the LO running), so "
            + ("no passive LO source can make the port oscillate in that band; the row does not look outside it."
               if passive else "the port can oscillate from a passive source, and its impedance must be kept low."))


def conditions(lm_nh):
    return "\n".join([
        "| Condition | Value | Note |",
        "|---|---|---|",
        "| Supply vdd | 1.62 to 1.98 V | one supply for the core, bias and LO buffer |",
        "| Temperature | -40 to 125 C | |",
        "| Reference ibias | 20 uA at 27 C, proportional to absolute temperature, sunk by the IP | see below |",
        "| LO drive | complementary rail-to-rail square wave on lop and lon, 2.40 to 2.48 GHz, from 50 ohm or less "
        "on each pin, 40 ps edges | see below |",
        f"| RF drive | 50 ohm on each of rfp and rfn through a series {lm_nh:.1f} nH inductor of Q 10 | the match is "
        f"outside the IP |",
        "| Shift code shift2, shift1, shift0 | 100 | static; each step moves vba by 10.8 mV at tt, 7.5 to 16.1 mV over "
        "the corners (bias_block, schematic) |",
        "| aux_en | high | low holds the auxiliary gates at vss |",
        "| IF load | 2 pF from each of ifp and ifn to vss | the next stage |",
    ])


def render(run, rows, curves, model, layout, figure_names, paths):
    iip3_source, active, grounded = curves["iip3"]
    gain_source, gain_rows = curves["gain"]
    s11_source, s11_rows = curves["s11"]
    sweeps, model_figures = model
    by_name = {row.name: row for row in rows}
    recorded = f"the signoff run of commit {run['commit']} on {run['date']} ({run['command']})"

    def curve_run(source):
        dirty = " (with uncommitted changes)" if source["dirty"] else ""
        return f"`make {source['target']}` at commit {source['commit']}{dirty}"

    lines = [
        f"<!-- Generated by make datasheet (python3 -m hodmix.datasheet) from {paths['signoff']} and {paths['data']}; "
        f"do not edit by hand. -->",
        "",
        "# Hodmix datasheet",
        "",
        "Hodmix is a 2.4 GHz double-balanced down-conversion mixer IP on SKY130 for the receiver of a wireless "
        "microcontroller. Its transconductor is a tail-less pseudo-differential common-source pair linearised by "
        "multiple gated transistors (MGTR), whose RF current is folded into a PMOS switching quad. It runs from one "
        "1.62 to 1.98 V supply over -40 to 125 C with no trim, and its IIP3 limit is -2 dBm at every corner.",
        "",
        "## Ports",
        "",
        paths["ports"],
        "",
        "## Operating conditions",
        "",
        "The figures below hold under these conditions, which every testbench applies.",
        "",
        conditions(paths["lm_nh"]),
        "",
        "The reference current must be accurate. The mix bench on the extracted core at 0.95, 1 and 1.05 times "
        "ibias (`signoff sim signoff/hodmix.toml mix --at ibias_scale=...` on a scratch copy with the circuit of commit e0c1660) gives a power at tt of "
        "10.93, 11.27 and 11.61 mW, within the 12 mW limit at +5 %, and a fold cascode margin at ss_cold of 0.177, "
        "0.159 and 0.141 V and at ff_hot of 0.209, 0.185 and 0.162 V. The margin's 0.15 V row therefore holds at "
        "ss_cold only up to about +2.5 % of ibias. Conversion gain at tt moves by about 0.04 dB per % of ibias. Other "
        "rows were not run off the nominal reference.",
        "",
        "The 1.98 V rating of the LO buffer holds for the drive above: `make stress` at ff_cold, -40 C and 1.98 V "
        "on the schematic (a scratch copy with the circuit of commit e0c1660, that of the recorded run) gives at most 1.9811 V as V_GS, V_GD or "
        "V_DS of any MOS, the LO start included; junction pairs are printed, not rated, and the switch gates, "
        "which are MIM plates on poly resistors, reach 3.17 V against their bulk at the start "
        "(doc/notes/device-voltages.md). Skew between lop and lon and sources above 50 ohm were run only on an "
        "earlier buffer (doc/design_review.rst, section \"Review of the changed bias and LO plan\", row R5) and "
        "not on this one. "
        + lo_port_words(by_name["lo_input_passive"]),
        "",
        "## Performance",
        "",
        f"Every figure in this table is from {recorded}, with the shift code at 100 and aux_en high. Mismatch rows "
        f"use eight fixed seeds at tt. \"Extracted core\" means the whole mixer with the extracted hodmix_core "
        f"(capacitance only) and the schematics of hodmix_load, hodmix_bias and hodmix_lobuf. A stretch row gates "
        f"nothing. {paths['changes']}",
        "",
        "| Row | Limit | " + " | ".join(CORNERS) + " | Worst | Bench | Netlist | Status |",
        "|---|---|" + "---|" * len(CORNERS) + "---|---|---|---|",
    ]
    for row in rows:
        cells = corner_cells(row)
        worst = f"{format_value(row.worst, row.unit)} {row.unit} ({row.where})" if row.worst is not None else ""
        lines.append(f"| `{row.name}` | {format_limit(row)} | " + " | ".join(cells[corner] for corner in CORNERS)
                     + f" | {worst} | {row.bench.lstrip('$') if row.netlist != 'layout' else 'layout'} | "
                       f"{row.netlist or 'not run'} | {row.status} |")
    lines += ["", "The rows measure the following.", "", "| Row | Measures |", "|---|---|"]
    lines += [f"| `{row.name}` | {row.about} |" for row in rows]

    names = figure_names
    tt_limit = by_name["iip3"].minimum
    lines += [
        "",
        "## Noise",
        "",
        f"The DSB noise figure is an estimate from .noise with the switches held static, from the noise bench of "
        f"{recorded} on the {by_name['nf_dsb'].netlist}, at tt. The devices ahead of the switch outputs count at the "
        f"2.46 GHz sideband, and those of the IF load at 20 MHz only, because a switching mixer does not bring their "
        f"sideband noise down to the IF. The split is in units of the source's own noise, so the parts add up to the "
        f"noise factor.",
        "",
        noise_table(by_name),
        "",
        "## Curves",
        "",
        "### IIP3 over the corners",
        "",
        f"![IIP3 at each corner]({names['iip3_corners']})",
        "",
        f"IIP3 at the five corners and over the eight mismatch seeds at tt, from the iip3 bench of {recorded}, on "
        f"the {by_name['iip3'].netlist}. The worst corner is {by_name['iip3'].where} at "
        f"{by_name['iip3'].worst:+.2f} dBm.",
        "",
        "### IIP3 against the shift code",
        "",
        f"![IIP3 against the shift code at tt]({names['iip3_code']})",
        "",
        f"IIP3 at tt for each shift code, and with aux_en low at the default code, from the iip3 bench "
        f"({curve_run(iip3_source)}) on the {iip3_source['netlist']}. The vba labels are the mean of vba over the "
        f"second window of each run.",
        "",
        code_words(active, grounded, tt_limit),
        "",
        "### Conversion gain against temperature",
        "",
        f"![Conversion gain against temperature]({names['gain_temperature']})",
        "",
        f"Conversion gain at tt from the mix bench at each temperature and supply ({curve_run(gain_source)}) on the "
        f"{gain_source['netlist']}. The gain spans {min(row['cg_db'] for row in gain_rows):.2f} to "
        f"{max(row['cg_db'] for row in gain_rows):.2f} dB. " + spread_words(gain_rows) + " " + margin_words(gain_rows, by_name["fold_cascode_margin"]),
        "",
        "### Input match",
        "",
        f"![S11 from 2.30 to 2.60 GHz]({names['s11_sweep']})",
        "",
        f"S11 at the five corners from the s11_sweep bench ({curve_run(s11_source)}) on the "
        f"{s11_source['netlist']}. The shaded band is 2.40 to 2.48 GHz, where the worst is "
        f"{max(row[f's11_{corner}_db'] for row in s11_rows for corner in CORNERS if 2.3999 <= row['frequency_ghz'] <= 2.4801):.2f} dB.",
        "",
        "### Model power sweep",
        "",
        f"![Model power sweep at {' and '.join(SWEEP_CORNERS)}]({names['model_sweep']})",
        "",
        "These are model figures. They come from the Verilog-A model (polynomial transconductor, tanh LO "
        "commutation), not from transistors. The dotted lines are slopes of one and three through the extrapolated "
        "IIP3, and a dashed line marks the 1 dB compression point of a single tone where there is one. The model is "
        "a cubic, so "
        "its curves at high power say nothing of the transistors. Its agreement with the "
        "transistors is held at tt only (doc/notes/model-fit.md). "
        + model_against_transistors(model_figures, by_name["iip3"]) + " "
        + " ".join(compression_words(corner, values) for corner, values in model_figures.items())
        + " " + " ".join(f"The {corner} sweep is {paths['data']}/sweep_{corner}.csv"
                         + (f" ({comment})." if comment else ".") for corner, (comment, _) in sweeps.items()),
        "",
        "## Core layout",
        "",
        f"![hodmix_core layout]({names['layout']})",
        "",
        f"The drawn hodmix_core (transconductor, fold sources and quad), from layout/hodmix_core.tcl through "
        f"`make layout-png` ({layout}). "
        f"It covers {format_value(by_name['core_area'].worst, 'um2')} um2 in {recorded}.",
        "",
    ]
    return "\n".join(lines)


def generate(paths):
    pending = read_pending(paths["pending"])
    run, rows = read_rows(Path(paths["signoff"]) / "table.md", Path(paths["signoff"]) / "values.csv",
                          paths["config"], paths["root"], pending)
    for name in ("iip3", "iip3_mismatch", "iip3_stretch", "core_area", "if_common_mode", "nf_dsb"):
        if not any(row.name == name for row in rows):
            raise DatasheetError(f"the recorded run has no row {name}")
    data = Path(paths["data"])
    curves = {"iip3": read_iip3_code(data / "iip3_code.csv"),
              "gain": read_gain_temperature(data / "gain_temperature.csv"),
              "s11": read_s11(data / "s11_sweep.csv")}
    model = read_model_sweep(data)
    layout = check_layout_picture(paths["layout"], paths["layout_script"])
    by_name = {row.name: row for row in rows}
    ports = if_port_row(ports_table(paths["readme"]), by_name["if_common_mode"],
                        f"signoff run of commit {run['commit']}")
    paths = dict(paths, ports=ports, lm_nh=fixture_inductance(paths["root"]),
                 changes=changes_since(run["commit"], paths["root"]))

    out = Path(paths["out"])
    folder = out.parent / "datasheet"
    names = {name: f"datasheet/{name}.png" for name in
             ("iip3_corners", "iip3_code", "gain_temperature", "s11_sweep", "model_sweep")}
    names["layout"] = os.path.relpath(Path(paths["layout"]).resolve(), out.parent.resolve())

    def label(source):
        dirty = " with uncommitted changes" if source["dirty"] else ""
        netlist = source["netlist"].split(", schematics of")[0]
        return f"make {source['target']}, commit {source['commit']}{dirty}; {netlist}"

    pyplot = figure_style()
    plot_iip3_corners(pyplot, rows, folder / "iip3_corners.png",
                      f"signoff run of commit {run['commit']}, {run['date']}, iip3 bench; {by_name['iip3'].netlist}")
    plot_iip3_code(pyplot, curves["iip3"][1], curves["iip3"][2], by_name["iip3"].minimum, folder / "iip3_code.png",
                   label(curves["iip3"][0]))
    plot_gain_temperature(pyplot, curves["gain"][1], by_name["conversion_gain"].minimum,
                          folder / "gain_temperature.png", label(curves["gain"][0]))
    plot_s11(pyplot, curves["s11"][1], by_name["s11"].maximum, folder / "s11_sweep.png", label(curves["s11"][0]))
    plot_model_sweep(pyplot, *model, folder / "model_sweep.png",
                     f"Verilog-A model, not transistors; "
                     + " and ".join(f"{paths['data']}/sweep_{corner}.csv" for corner in SWEEP_CORNERS))
    out.write_text(render(run, rows, curves, model, layout, names, paths))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hodmix.datasheet")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--signoff", default="doc/data/signoff", help="folder of the recorded table.md and values.csv")
    parser.add_argument("--data", default="doc/data", help="folder of the curve CSVs and the model's sweep")
    parser.add_argument("--config", default="signoff/hodmix.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--layout", default="doc/hodmix_core.png")
    parser.add_argument("--layout-script", default="layout/hodmix_core.tcl")
    parser.add_argument("--root", default=".", help="project root, for the bench decks")
    args = parser.parse_args(argv)
    paths = {key: getattr(args, key) for key in
             ("out", "signoff", "data", "config", "pending", "readme", "layout", "layout_script", "root")}
    try:
        out = generate(paths)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
