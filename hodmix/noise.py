"""DSB noise-figure estimate of the mixer from .noise runs with its switches held static."""

import argparse
import math
import os
import re
import sys

import numpy as np


class MeasurementError(Exception):
    """The runs cannot give a trustworthy figure."""


def read_raw(path):
    """Read an ngspice raw file written with filetype=ascii; one value per variable and point."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no raw file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        complex_values = "complex" in header["Flags"]
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: header incomplete") from None
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasurementError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1])
    values_at = index + 1 + count
    if values_at >= len(lines) or lines[values_at] != "Values:":
        raise MeasurementError(f"{path}: no values")
    fields = []
    for line in lines[values_at + 1:]:
        parts = line.split()
        if not parts:
            continue
        fields.append(parts[-1])
    if len(fields) != count * points:
        raise MeasurementError(f"{path}: {len(fields)} values, expected {count * points} (truncated)")
    data = {}
    for number, name in enumerate(names):
        column = []
        for point in range(points):
            text = fields[point * count + number]
            try:
                if complex_values:
                    real, imaginary = text.split(",")
                    column.append(complex(float(real), float(imaginary)))
                else:
                    column.append(float(text))
            except ValueError:
                raise MeasurementError(f"{path}: unreadable value {text!r}") from None
        data[name] = np.array(column)
        if not np.all(np.isfinite(data[name])):
            raise MeasurementError(f"{path}: {name} not finite")
    return data


def device_totals(noise):
    """Each device's own output noise, without its per-mechanism parts."""
    names = [name for name in noise if name.startswith("onoise") and name != "onoise_spectrum"]
    parents = set(names)
    totals = {}
    for name in names:
        parent = any(name != other and name.startswith(other) and name[len(other)] in "._"
                     for other in parents)
        if not parent:
            totals[name] = float(noise[name][0])
    return totals


def _pick(data, name, path):
    if name not in data:
        raise MeasurementError(f"{path}: no {name}")
    return data[name][0]


# block of each noise source, by the first pattern its name holds
BLOCKS = [
    ("source_match", ("onoise_rsp", "onoise_rsn", "onoise_rmp", "onoise_rmn", ".xgm.xcsh", ".xgm.xcdc")),
    ("r_t", (".xgm.xrt",)),
    ("mt", (".xgm.xmt",)),
    ("at", (".xgm.xat", ".xgm.xrb", ".xgm.xcc")),
    ("fold", (".xfold.",)),
    ("switches", (".xquad.",)),
    ("if_side", (".xload.",)),
]


# The extraction renumbers the core's devices, so they are placed by the nets
# that they touch. Dummies have their gates on their own rail.
CORE_GATES = {"xgm_gp": "mt", "xgm_gn": "mt", "xgm_ga_p": "at", "xgm_ga_n": "at",
              "vbp": "fold", "vbc": "fold", "gate_p": "switches", "gate_n": "switches"}
CORE_RESISTORS = {frozenset(("xgm_gp", "vbm")): "r_t", frozenset(("xgm_gn", "vbm")): "r_t",
                  frozenset(("xgm_ga_p", "vba")): "at", frozenset(("xgm_ga_n", "vba")): "at",
                  frozenset(("gate_p", "vblp")): "switches", frozenset(("gate_n", "vbln")): "switches"}
EXTRACTED = re.compile(r"\.xcore\.(x\d+)\.")


def core_blocks(path):
    """Block of each device of an extracted hodmix_core in a netlist, by instance name."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no netlist to place the extracted core's devices")
    text = re.sub(r"\n\+", " ", open(path).read())
    found = re.search(r"(?ms)^\.subckt hodmix_core .*?^\.ends", text)
    if not found:
        raise MeasurementError(f"{path}: no subcircuit hodmix_core")
    blocks = {}
    for line in found[0].splitlines()[1:-1]:
        fields = line.lower().split()
        if not fields or not fields[0].startswith("x"):
            continue
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), "")
        if "fet" in model:
            drain, gate, source, body = fields[1:5]
            if (gate, body) in (("vss", "vss"), ("vdd", "vdd")):
                blocks[fields[0]] = "other"
            elif gate in CORE_GATES:
                blocks[fields[0]] = CORE_GATES[gate]
            else:
                raise MeasurementError(f"{path}: core device {fields[0]} has its gate on {gate}, in no block")
        elif "res" in model:
            nets = frozenset(fields[1:3])
            if nets not in CORE_RESISTORS:
                raise MeasurementError(f"{path}: core resistor {fields[0]} joins {' and '.join(sorted(nets))}, "
                                       f"in no block")
            blocks[fields[0]] = CORE_RESISTORS[nets]
    return blocks


def block_of(name, core=None):
    for block, patterns in BLOCKS:
        if any(pattern in name for pattern in patterns):
            return block
    found = EXTRACTED.search(name)
    if found:
        if core is None or found[1] not in core:
            raise MeasurementError(f"{name}: an extracted core device that no netlist places")
        return core[found[1]]
    return "other"


def estimate(noise_rf, noise_if, ac_rf, ac_if, core=None):
    """DSB noise figure and its split by block, in units of the source's own noise.

    The switches are static, so the RF run carries every device's noise at the
    sideband straight to the IF nodes. A switching mixer moves only what enters
    ahead of the switch outputs down to the IF, so the IF-side devices count at
    the IF alone, against the source noise commutated by both sidebands.
    """
    source_rf = _pick(noise_rf, "onoise_rsp", "rf noise") + _pick(noise_rf, "onoise_rsn", "rf noise")
    if source_rf <= 0:
        raise MeasurementError("the source resistors make no noise at the output")

    transimpedance_rf = abs(_pick(ac_rf, "v(ifp)", "rf ac") - _pick(ac_rf, "v(ifn)", "rf ac"))
    transimpedance_if = abs(_pick(ac_if, "v(ifp)", "if ac") - _pick(ac_if, "v(ifn)", "if ac"))
    if transimpedance_rf <= 0 or transimpedance_if <= 0:
        raise MeasurementError("IF transimpedance is zero")
    source_if = 2 * (2 / math.pi) ** 2 * source_rf * (transimpedance_if / transimpedance_rf) ** 2

    split = {block: 0.0 for block, _ in BLOCKS}
    split["other"] = 0.0
    rf_devices = device_totals(noise_rf)
    if_devices = device_totals(noise_if)
    for name, value in rf_devices.items():
        block = block_of(name, core)
        if block != "if_side":
            split[block] += value / source_rf
    for name, value in if_devices.items():
        if block_of(name, core) == "if_side":
            split["if_side"] += value / source_if
    if split["if_side"] <= 0:
        raise MeasurementError("no IF-side device makes noise at the IF")

    # the devices must account for the whole spectrum, or a name went unread
    listed = sum(rf_devices.values())
    total_rf = _pick(noise_rf, "onoise_spectrum", "rf noise")
    if abs(listed - total_rf) > 1e-3 * total_rf:
        raise MeasurementError(f"rf noise: devices sum to {listed:.4g}, spectrum {total_rf:.4g}")

    factor = sum(split.values())
    result = {"nf_dsb_db": 10 * math.log10(factor)}
    result.update({f"noise_{block}": value for block, value in split.items()})
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hodmix.noise")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--netlist", default="cells.spice",
                        help="netlist of the cells in --dir, which places an extracted core's devices")
    args = parser.parse_args(argv)
    files = ["noise_rf.raw", "noise_if.raw", "ac_rf.raw", "ac_if.raw"]
    try:
        runs = [read_raw(os.path.join(args.dir, name)) for name in files]
        extracted = any(EXTRACTED.search(name) for name in runs[0])
        core = core_blocks(os.path.join(args.dir, args.netlist)) if extracted else None
        result = estimate(*runs, core=core)
    except MeasurementError as error:
        print(f"noise: no figure: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
