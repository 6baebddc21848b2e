"""Two-tone IIP3 of the mixer from a transient record of its IF outputs."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np


class MeasurementError(Exception):
    """The record cannot give a trustworthy figure."""


@dataclass
class Plan:
    pin_dbm: float = -30.0
    if_tones: tuple = (20e6, 30e6)
    window: float = 100e-9
    starts: tuple = (200e-9, 300e-9)
    signal: str = "vdiff"
    settle_nodes: tuple = ("vbm", "vba", "fold_p", "fold_n")
    settle_limit: float = 0.5e-3
    settle_span: float = 10e-9
    floor_margin: float = 20.0
    samples: int = 131072
    max_gap: float = 50e-12


@dataclass
class Record:
    time: np.ndarray
    columns: dict


def read_record(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no record")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unreadable number") from None
    if len(header) < 2 or header[0] != "time":
        raise MeasurementError(f"{path}: header must start with time")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value not finite")
    names = [_node_name(name) for name in header[1:]]
    return Record(data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)})


def _node_name(vector):
    # v(xdut.xcore.fold_p) -> fold_p, v(xdut.vbm) -> vbm
    name = vector
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.split(".")[-1]


def clean_time(record, plan):
    """Drop repeated time points; refuse a record that runs backwards or has holes."""
    time = record.time
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasurementError("time runs backwards")
    # of a repeated point ngspice's last value is the one after the breakpoint
    keep = np.concatenate((step > 0, [True]))
    time = time[keep]
    if np.max(np.diff(time)) > plan.max_gap:
        raise MeasurementError(f"time step of {np.max(np.diff(time)) * 1e12:.1f} ps exceeds {plan.max_gap * 1e12:.0f} ps")
    columns = {name: values[keep] for name, values in record.columns.items()}
    return Record(time, columns)


def resample(record, name, start, plan):
    if name not in record.columns:
        raise MeasurementError(f"no column {name}")
    stop = start + plan.window
    if record.time[0] > start + 1e-15 or record.time[-1] < stop - 1e-15:
        raise MeasurementError(
            f"record covers {record.time[0] * 1e9:.3f} to {record.time[-1] * 1e9:.3f} ns, "
            f"window is {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    grid = start + np.arange(plan.samples) * (plan.window / plan.samples)
    return np.interp(grid, record.time, record.columns[name])


def bin_phasor(samples, cycles):
    """Complex amplitude of the component with a whole number of cycles in the window."""
    phase = 2 * math.pi * cycles * np.arange(len(samples)) / len(samples)
    return 2 * np.mean(samples * np.exp(-1j * phase))


def if_bins(plan):
    low, high = sorted(plan.if_tones)
    spacing = high - low
    bins = {"fund_low": low, "fund_high": high, "im3_low": low - spacing, "im3_high": high + spacing}
    cycles = {}
    for key, frequency in bins.items():
        count = frequency * plan.window
        if frequency <= 0 or abs(count - round(count)) > 1e-6:
            raise MeasurementError(f"{key} at {frequency / 1e6:g} MHz is not coherent in the window")
        cycles[key] = int(round(count))
    return cycles


def intercepts(record, plan=Plan()):
    """IIP3 and floor margin of each side, without holding the margins to the plan."""
    record = clean_time(record, plan)
    cycles = if_bins(plan)
    first, last = plan.starts
    slack = 1e-15
    if record.time[0] > first + slack or record.time[-1] < last + plan.window - slack:
        raise MeasurementError(
            f"record covers {record.time[0] * 1e9:.3f} to {record.time[-1] * 1e9:.3f} ns, "
            f"windows span {first * 1e9:.3f} to {(last + plan.window) * 1e9:.3f} ns (truncated)")

    for node in plan.settle_nodes:
        if node not in record.columns:
            raise MeasurementError(f"no column {node}")
        spans = []
        for start in (first, last):
            grid = start + np.arange(1024) * (plan.settle_span / 1024)
            spans.append(np.mean(np.interp(grid, record.time, record.columns[node])))
        if abs(spans[1] - spans[0]) > plan.settle_limit:
            raise MeasurementError(
                f"{node} moved {abs(spans[1] - spans[0]) * 1e3:.3f} mV between the window starts (unsettled)")

    early = resample(record, plan.signal, first, plan)
    late = resample(record, plan.signal, last, plan)
    amplitude = {key: abs(bin_phasor(late, count)) for key, count in cycles.items()}
    floor = {key: abs(bin_phasor(late - early, count)) for key, count in cycles.items()}

    result = {}
    for side in ("low", "high"):
        fund, im3 = amplitude[f"fund_{side}"], amplitude[f"im3_{side}"]
        if fund <= 0 or im3 <= 0:
            raise MeasurementError(f"{side} side has an empty bin")
        margin = math.inf if floor[f"im3_{side}"] == 0 else 20 * math.log10(im3 / floor[f"im3_{side}"])
        result[f"floor_margin_{side}_db"] = margin
        result[f"im3_{side}_dbv"] = 20 * math.log10(im3)
        result[f"iip3_{side}_dbm"] = plan.pin_dbm + 20 * math.log10(fund / im3) / 2
    return result


def measure(record, plan=Plan()):
    result = intercepts(record, plan)
    for side in ("low", "high"):
        if result[f"floor_margin_{side}_db"] < plan.floor_margin:
            raise MeasurementError(
                f"IM3 {side} side is {result[f'floor_margin_{side}_db']:.1f} dB above the window-difference "
                f"floor, needs {plan.floor_margin:.0f} dB")
    result["iip3_dbm"] = min(result["iip3_low_dbm"], result["iip3_high_dbm"])
    return result


def plan_from(args):
    return Plan(pin_dbm=args.pin, if_tones=tuple(args.tones), window=args.window,
                starts=tuple(args.starts), settle_nodes=tuple(args.settle))


def _print(result, prefix=""):
    low_mhz, high_mhz = "10mhz", "40mhz"
    print(f"{prefix}iip3_dbm = {result['iip3_dbm']:.3f}")
    print(f"{prefix}iip3_low_dbm = {result['iip3_low_dbm']:.3f}")
    print(f"{prefix}iip3_high_dbm = {result['iip3_high_dbm']:.3f}")
    print(f"{prefix}floor_margin_{low_mhz}_db = {min(result['floor_margin_low_db'], 999):.1f}")
    print(f"{prefix}floor_margin_{high_mhz}_db = {min(result['floor_margin_high_db'], 999):.1f}")


def argument_parser():
    parser = argparse.ArgumentParser(prog="python3 -m hodmix.iip3")
    parser.add_argument("records", nargs="+", help="the record, or with --gain the aux-on then aux-off records")
    parser.add_argument("--gain", action="store_true", help="print the IIP3 step between two records")
    parser.add_argument("--each", action="store_true", help="print the IIP3 of every record, named by its file")
    parser.add_argument("--agree", action="store_true",
                        help="print how far the IM3 products of two records of one circuit lie apart")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder of the records")
    parser.add_argument("--pin", type=float, default=-30.0, help="available power of each tone, dBm")
    parser.add_argument("--tones", type=float, nargs=2, default=[20e6, 30e6], help="IF of the two tones, Hz")
    parser.add_argument("--window", type=float, default=100e-9)
    parser.add_argument("--starts", type=float, nargs=2, default=[200e-9, 300e-9])
    parser.add_argument("--settle", nargs="*", default=["vbm", "vba", "fold_p", "fold_n"])
    return parser


def main(argv=None):
    args = argument_parser().parse_args(argv)
    plan = plan_from(args)
    paths = [os.path.join(args.dir, record) for record in args.records]
    try:
        if args.agree:
            if len(paths) != 2:
                raise MeasurementError("--agree needs two records")
            first, second = (measure(read_record(path), plan) for path in paths)
            _print(first, "bench_")
            _print(second, "tight_")
            shift = max(abs(first[f"im3_{side}_dbv"] - second[f"im3_{side}_dbv"]) for side in ("low", "high"))
            print(f"im3_shift_db = {shift:.3f}")
        elif args.each:
            failed = 0
            for path in paths:
                stem = os.path.splitext(os.path.basename(path))[0]
                try:
                    _print(measure(read_record(path), plan), f"{stem}_")
                except MeasurementError as error:
                    print(f"iip3: {stem}: no figure: {error}", file=sys.stderr)
                    failed += 1
            if failed:
                return 2
        elif args.gain:
            if len(paths) != 2:
                raise MeasurementError("--gain needs the aux-on and aux-off records")
            active = measure(read_record(paths[0]), plan)
            grounded = measure(read_record(paths[1]), plan)
            _print(active, "aux_on_")
            _print(grounded, "aux_off_")
            print(f"iip3_gain_db = {active['iip3_dbm'] - grounded['iip3_dbm']:.3f}")
        else:
            if len(paths) != 1:
                raise MeasurementError("give one record")
            _print(measure(read_record(paths[0]), plan))
    except MeasurementError as error:
        print(f"iip3: no figure: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
