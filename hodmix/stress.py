"""Largest voltage across every terminal pair of every MOS in a transient, with V_GS, V_GD and V_DS held to a limit."""

import argparse
import os
import re
import sys

import numpy as np


class StressError(Exception):
    """The record or the netlist cannot give a trustworthy figure."""


MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.I)
GROUND = {"0", "gnd"}
PAIRS = ("gs", "gd", "gb", "ds", "db", "sb")


def read_netlist(paths):
    """Subcircuits and the top-level instance lines of SPICE files, continuation lines joined."""
    subcircuits = {}
    top = []
    current = None
    for path in paths:
        if not os.path.isfile(path):
            raise StressError(f"{path}: no netlist")
        lines = []
        for raw in open(path):
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
                subcircuits[current[0]] = current
            elif head == ".ends":
                current = None
            elif head.startswith("x"):
                (current[2] if current else top).append(words)
    return subcircuits, top


def split_instance(words):
    """Instance name, nodes and model of an x line."""
    plain = [w for w in words if "=" not in w]
    if len(plain) < 3:
        raise StressError(f"instance line too short: {' '.join(words)}")
    return plain[0].lower(), [w.lower() for w in plain[1:-1]], plain[-1].lower()


def flatten(subcircuits, top):
    """Every MOS as (path, kind, {d, g, s, b}) with ngspice's node names."""
    devices = []

    def walk(lines, prefix, mapping):
        for words in lines:
            name, nodes, model = split_instance(words)
            nets = [mapping.get(node, node if node in GROUND or not prefix else f"{prefix}.{node}")
                    for node in nodes]
            path = f"{prefix}.{name}" if prefix else name
            if MOS.match(model):
                if len(nets) != 4:
                    raise StressError(f"{path}: MOS with {len(nets)} terminals")
                kind = "p" if "pfet" in model else "n"
                devices.append((path, kind, dict(zip("dgsb", nets))))
            elif model in subcircuits:
                _, ports, body = subcircuits[model]
                if len(ports) != len(nets):
                    raise StressError(f"{path}: {len(nets)} nodes for {model} with {len(ports)} ports")
                walk(body, path, dict(zip(ports, nets)))

    walk(top, "", {})
    if not devices:
        raise StressError("no MOS found in the netlist")
    return devices


def read_raw(path):
    """Time and node voltages of an ngspice ASCII raw file."""
    if not os.path.isfile(path):
        raise StressError(f"{path}: no record")
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", text)
    if not match or "Variables:\n" not in text or "\nValues:\n" not in text:
        raise StressError(f"{path}: not an ASCII raw file")
    count, points = int(match.group(1)), int(match.group(2))
    header = text.split("Variables:\n", 1)[1].split("Values:\n", 1)[0].splitlines()
    names = [line.split()[1].lower() for line in header if line.strip()]
    if len(names) != count:
        raise StressError(f"{path}: {len(names)} variables listed, header says {count}")
    try:
        numbers = [float(word.split(",")[0]) for word in text.split("\nValues:\n", 1)[1].split()]
    except ValueError:
        raise StressError(f"{path}: unreadable value") from None
    # each point is its index followed by the values
    if len(numbers) != points * (count + 1):
        raise StressError(f"{path}: {len(numbers)} numbers for {points} points of {count} variables (truncated)")
    table = np.array(numbers).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: value not finite")
    voltages = {}
    for index, name in enumerate(names):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        voltages[node] = table[:, index]
    if "time" not in voltages:
        raise StressError(f"{path}: no time vector")
    return voltages.pop("time"), voltages


def stress(devices, time, voltages, windows):
    """Per device and window, the largest magnitude across each terminal pair."""
    zero = np.zeros_like(time)
    rows = []
    for path, kind, nets in devices:
        waves = {}
        for terminal, net in nets.items():
            if net in GROUND:
                waves[terminal] = zero
            elif net in voltages:
                waves[terminal] = voltages[net]
            else:
                raise StressError(f"{path}: node {net} not in the record")
        row = {"device": path, "kind": kind}
        for label, (start, stop) in windows.items():
            inside = (time >= start) & (time <= stop)
            if not np.any(inside):
                raise StressError(f"window {label} holds no point")
            for pair in PAIRS:
                row[f"{pair}_{label}"] = float(np.max(np.abs(waves[pair[0]][inside] - waves[pair[1]][inside])))
        rows.append(row)
    return rows


JUDGED = ("gs", "gd", "ds")


def largest(rows, labels):
    """Per device, the largest V_GS, V_GD and V_DS over the windows, with the window that gave it."""
    for row in rows:
        for pair in JUDGED:
            label = max(labels, key=lambda item: row[f"{pair}_{item}"])
            row[pair] = row[f"{pair}_{label}"]
            row[f"{pair}_window"] = label
    return rows


def over_limit(rows, limit):
    """(device, pair, window, volts) for every V_GS, V_GD and V_DS above the limit."""
    return [(row["device"], pair, row[f"{pair}_window"], row[pair])
            for row in rows for pair in JUDGED if row[pair] > limit]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hodmix.stress")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--raw", default="stress.raw")
    parser.add_argument("--netlist", nargs="+", default=["run.sp", "cells.spice"])
    parser.add_argument("--start", type=float, nargs=2, default=[0.0, 10e-9], help="start window, s")
    parser.add_argument("--steady", type=float, nargs=2, default=[30e-9, 40e-9], help="steady window, s")
    parser.add_argument("--limit", type=float, default=1.99, help="largest V_GS, V_GD and V_DS allowed, V")
    parser.add_argument("--table", default="stress.md")
    args = parser.parse_args(argv)
    labels = ("start", "steady")
    try:
        subcircuits, top = read_netlist([os.path.join(args.dir, path) for path in args.netlist])
        devices = flatten(subcircuits, top)
        time, voltages = read_raw(os.path.join(args.dir, args.raw))
        rows = stress(devices, time, voltages, {"start": tuple(args.start), "steady": tuple(args.steady)})
    except StressError as error:
        print(f"stress: no figure: {error}", file=sys.stderr)
        return 2
    largest(rows, labels)

    # table, worst device first
    keys = [f"{pair}_{label}" for label in labels for pair in PAIRS]
    with open(os.path.join(args.dir, args.table), "w") as handle:
        handle.write("| Device | Type | V_GS | V_GD | V_DS | " + " | ".join(keys) + " |\n")
        handle.write("|---" * (len(keys) + 5) + "|\n")
        for row in sorted(rows, key=lambda item: -max(item[pair] for pair in JUDGED)):
            values = [row[pair] for pair in JUDGED] + [row[key] for key in keys]
            handle.write(f"| {row['device']} | {row['kind']} | " + " | ".join(f"{value:.3f}" for value in values) + " |\n")

    # the judged figures first, then every pair in each window
    for pair in JUDGED:
        worst = max(rows, key=lambda item: item[pair])
        print(f"v{pair}_max_v = {worst[pair]:.4f}")
        print(f"# v{pair}_max_v: {worst['device']}, {worst[f'{pair}_window']}")
    for key in keys:
        worst = max(rows, key=lambda item: item[key])
        print(f"{key}_max_v = {worst[key]:.4f}")
        print(f"# {key}: {worst['device']}")

    # Junction pairs (gb, db, sb) are printed but not judged.
    over = over_limit(rows, args.limit)
    print(f"limit_v = {args.limit:.4f}")
    print(f"devices_over = {len({device for device, _, _, _ in over})}")
    for device, pair, window, volts in over:
        print(f"# over {args.limit} V: {device} V_{pair.upper()} {volts:.4f} V ({window})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
