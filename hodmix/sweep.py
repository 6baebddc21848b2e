"""Input-power sweeps of the Verilog-A model: two-tone and single-tone."""

import argparse
import csv
import json
import math
import os
import sys

import numpy as np

from hodmix.curves import commit
from hodmix.iip3 import MeasurementError, Plan, bin_phasor, clean_time, read_record, resample
from hodmix.model import OSDI, ROOT, STARTS, FitError, model_deck, model_two_tone, run_ngspice, spice_init


class SweepError(Exception):
    """A sweep that cannot give the intercept or the compression point."""


class NoCompression(SweepError):
    """The gain does not fall by the asked drop within the swept powers."""


def intercept(points, below=-25.0):
    """IIP3 from lines of slope 1 and 3 through the points at or below `below` dBm.

    points: (pin_dbm, fund_dbv, im3_dbv) tuples, in any order.
    """
    low = sorted(point for point in points if point[0] <= below)
    if len(low) < 2:
        raise SweepError(f"fewer than two points at or below {below} dBm")
    fund = np.mean([point[1] - point[0] for point in low])
    im3 = np.mean([point[2] - 3 * point[0] for point in low])
    # fund + pin = im3 + 3 pin
    return (fund - im3) / 2


def compression(points, drop=1.0):
    """Input power where the gain has fallen `drop` dB under its value at the lowest power.

    points: (pin_dbm, fund_dbv) tuples, in any order. The crossing is
    interpolated linearly between the two points around it.
    """
    points = sorted(points)
    if len(points) < 2:
        raise SweepError("fewer than two points")
    reference = points[0][1] - points[0][0]
    for (pin_a, out_a), (pin_b, out_b) in zip(points, points[1:]):
        loss_a, loss_b = reference - (out_a - pin_a), reference - (out_b - pin_b)
        if loss_a < drop <= loss_b:
            return pin_a + (drop - loss_a) * (pin_b - pin_a) / (loss_b - loss_a)
    raise NoCompression(f"gain does not fall {drop} dB by {points[-1][0]} dBm")


def gain_change(points):
    """Gain at the highest power less the gain at the lowest, in dB; positive where it expands."""
    points = sorted(points)
    if len(points) < 2:
        raise SweepError("fewer than two points")
    return (points[-1][1] - points[-1][0]) - (points[0][1] - points[0][0])


def single_tone(params, pin_dbm, folder):
    """IF amplitude (dBV) of one tone at 20 MHz."""
    name = f"single_{pin_dbm:+.1f}"
    run_ngspice(model_deck(params, pin_dbm, "1p", f"{name}.txt", tones=1), name, folder)
    plan = Plan(starts=STARTS, settle_nodes=())
    record = clean_time(read_record(os.path.join(folder, f"{name}.txt")), plan)
    samples = resample(record, "vdiff", STARTS[1], plan)
    return 20 * math.log10(abs(bin_phasor(samples, 2)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hodmix.sweep")
    parser.add_argument("params", help="params.json of a model bench run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", default="doc/data")
    parser.add_argument("--work", default="build/sweep")
    parser.add_argument("--first", type=float, default=-40.0)
    parser.add_argument("--last", type=float, default=5.0)
    parser.add_argument("--step", type=float, default=2.5)
    args = parser.parse_args(argv)
    try:
        with open(args.params) as handle:
            params = json.load(handle)
    except (OSError, ValueError) as error:
        print(f"sweep: no figure: {args.params}: {error}", file=sys.stderr)
        return 2
    osdi = os.path.join(ROOT, OSDI)
    if not os.path.isfile(osdi):
        print(f"sweep: no figure: {OSDI} is not built (make model)", file=sys.stderr)
        return 2
    folder = os.path.abspath(os.path.join(args.work, args.corner))
    os.makedirs(folder, exist_ok=True)
    spice_init(folder, osdi)

    powers = np.arange(args.first, args.last + args.step / 2, args.step)
    rows = []
    try:
        for pin in powers:
            two = model_two_tone(params, float(pin), folder, name=f"two_{pin:+.1f}")
            fund = [2 * (two[f"iip3_{side}_dbm"] - pin) + two[f"im3_{side}_dbv"] for side in ("low", "high")]
            rows.append(dict(pin_dbm=float(pin), fund_dbv=float(np.mean(fund)),
                             im3_low_dbv=two["im3_low_dbv"], im3_high_dbv=two["im3_high_dbv"],
                             single_dbv=single_tone(params, float(pin), folder)))
        iip3 = min(intercept([(row["pin_dbm"], row["fund_dbv"], row[f"im3_{side}_dbv"]) for row in rows])
                   for side in ("low", "high"))
        single = [(row["pin_dbm"], row["single_dbv"]) for row in rows]
        change = gain_change(single)
        try:
            p1db = compression(single)
        except NoCompression:
            # no 1 dB fall within the sweep (an expanding cubic has none); the gain change says which way it went
            p1db = None
    except (FitError, MeasurementError, SweepError) as error:
        print(f"sweep: no figure: {error}", file=sys.stderr)
        return 2

    os.makedirs(args.out, exist_ok=True)
    path = os.path.join(args.out, f"sweep_{args.corner}.csv")
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by make sweep (python3 -m hodmix.sweep) at commit {commit()}, Verilog-A model "
                     f"fitted at {args.corner} to the extracted core\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4f}" for key, value in row.items()})
    summary_path = os.path.join(args.out, "sweep_summary.json")
    summary = {}
    if os.path.isfile(summary_path):
        with open(summary_path) as handle:
            summary = json.load(handle)
    summary[args.corner] = {"iip3_dbm": round(iip3, 3), "p1db_dbm": None if p1db is None else round(p1db, 3),
                            "gain_change_db": round(change, 3), "last_dbm": float(powers[-1]), "netlist": "model",
                            "commit": commit(),
                            "params": {key: value for key, value in params.items()}}
    with open(summary_path, "w") as handle:
        json.dump(summary, handle, indent=1, sort_keys=True)
    compressed = (f"single-tone p1db_dbm = {p1db:.3f}" if p1db is not None else
                  f"no 1 dB compression up to {powers[-1]:+.1f} dBm")
    print(f"{args.corner}: extrapolated iip3_dbm = {iip3:.3f}, {compressed}, gain change {change:+.3f} dB, wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
