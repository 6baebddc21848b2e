"""Copy a signoff run's spec table and values into doc/data/signoff with the commit, date and command."""

import argparse
import datetime
import hashlib
import json
import subprocess
import sys
from pathlib import Path


class RecordError(Exception):
    pass


def committed(commit, path):
    done = subprocess.run(["git", "show", f"{commit}:{path}"], capture_output=True)
    return done.stdout if done.returncode == 0 else None


def check_inputs(run, commit):
    """Every input of the run that the commit holds must be that commit's file."""
    report = run / "report.json"
    if not report.is_file():
        raise RecordError(f"{report}: no report, so the run's inputs cannot be checked")
    inputs = json.loads(report.read_text()).get("inputs", {})
    if not inputs:
        raise RecordError(f"{report}: lists no inputs")
    differ = []
    for path, digest in sorted(inputs.items()):
        # build outputs are not committed; the GDS carries a time stamp
        if path.startswith("build/"):
            continue
        content = committed(commit, path)
        if content is None or hashlib.sha256(content).hexdigest() != digest:
            differ.append(path)
    if differ:
        raise RecordError(f"the run does not match commit {commit}: {', '.join(differ)}")


def record(run, commit, date, command, out):
    spec = run / "spec"
    for name in ("table.md", "values.csv"):
        if not (spec / name).is_file():
            raise RecordError(f"{spec / name}: missing")
    check_inputs(run, commit)
    line = f"Recorded by make record from {command}, commit {commit}, run on {date}."
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text(line + "\n\n" + (spec / "table.md").read_text())
    (out / "values.csv").write_text(f"# {line}\n" + (spec / "values.csv").read_text())
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hodmix.record")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/hodmix"))
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", help="day of the run; default: the day its values.csv was written")
    parser.add_argument("--command", default="signoff run signoff/hodmix.toml")
    parser.add_argument("--out", type=Path, default=Path("doc/data/signoff"))
    args = parser.parse_args(argv)
    date = args.date
    if date is None:
        values = args.run / "spec" / "values.csv"
        if not values.is_file():
            print(f"record: {values}: missing", file=sys.stderr)
            return 1
        date = datetime.date.fromtimestamp(values.stat().st_mtime).isoformat()
    try:
        line = record(args.run, args.commit, date, args.command, args.out)
    except RecordError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
