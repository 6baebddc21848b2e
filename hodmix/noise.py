"""DSB noise-figure estimate of the mixer from .noise runs with its switches held static."""

import argparse
import math
import os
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


def estimate(noise_rf, noise_if, ac_rf, ac_if, if_block=".xload."):
    """Return the DSB noise figure with the IF-side devices, and with all IF noise."""
    source_rf = _pick(noise_rf, "onoise_rsp", "rf noise") + _pick(noise_rf, "onoise_rsn", "rf noise")
    if source_rf <= 0:
        raise MeasurementError("the source resistors make no noise at the output")
    factor_rf = _pick(noise_rf, "onoise_spectrum", "rf noise") / source_rf

    transimpedance_rf = abs(_pick(ac_rf, "v(ifp)", "rf ac") - _pick(ac_rf, "v(ifn)", "rf ac"))
    transimpedance_if = abs(_pick(ac_if, "v(ifp)", "if ac") - _pick(ac_if, "v(ifn)", "if ac"))
    if transimpedance_rf <= 0 or transimpedance_if <= 0:
        raise MeasurementError("IF transimpedance is zero")

    # source noise current at the switch output, commutated by a square wave from both sidebands
    source_if = 2 * (2 / math.pi) ** 2 * source_rf * (transimpedance_if / transimpedance_rf) ** 2

    loads = [value for name, value in device_totals(noise_if).items() if if_block in name]
    if not loads:
        raise MeasurementError(f"no device of {if_block.strip('.')} makes noise at the IF")
    total_if = _pick(noise_if, "onoise_spectrum", "if noise")
    return {
        "nf_dsb_db": 10 * math.log10(factor_rf + sum(loads) / source_if),
        "nf_dsb_all_db": 10 * math.log10(factor_rf + total_if / source_if),
        "nf_rf_db": 10 * math.log10(factor_rf),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hodmix.noise")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    files = ["noise_rf.raw", "noise_if.raw", "ac_rf.raw", "ac_if.raw"]
    try:
        runs = [read_raw(os.path.join(args.dir, name)) for name in files]
        result = estimate(*runs)
    except MeasurementError as error:
        print(f"noise: no figure: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
