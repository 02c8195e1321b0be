"""Collect the epc_curve runs of one signoff sim folder into a CSV table on stdout."""

import argparse
import csv
import itertools
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
FIGURES = ["vdiff_mv", "status", "t_decide_ns", "energy_pj", "decision", "cpu_seconds"]


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append(match[2])
    return found


def signoff_value(text):
    """An --at value as signoff writes it into a run's name: a plain number as a float, one with a suffix as given."""
    try:
        return str(float(text))
    except ValueError:
        return text


def run_folder(folder, corner, swept):
    """signoff names a run after its corner and its --at values, in the order of their names."""
    name = corner + "".join(f"_{key}_{signoff_value(swept[key])}" for key in sorted(swept))
    return Path(folder) / "spec" / "epc_curve" / name


def row(folder, corner, swept):
    entry = {"corner": corner, **swept, "status": "failed"}
    log = run_folder(folder, corner, swept) / "run.log"
    if not log.is_file():
        return entry, f"{log} is missing"

    found = figures(log)
    wanted = ["vdiff_mv", "timed_out", "energy_pj", "cpu_seconds"]
    if found.get("timed_out") == ["0"]:
        wanted += ["t_decide_ns", "decision"]
    for name in wanted:
        values = found.get(name, [])
        if len(values) != 1:
            return entry, f"{log} printed {name} {len(values)} times"
        try:
            float(values[0])
        except ValueError:
            return entry, f"{log} printed {name} = {values[0]}"
        entry[name] = values[0]

    if entry["timed_out"] not in ("0", "1"):
        return entry, f"{log} printed timed_out = {entry['timed_out']}"
    entry["status"] = "timed out" if entry.pop("timed_out") == "1" else "decided"
    return entry, None


def sweep(at):
    """Every combination of the --at values, as signoff runs them."""
    names = [name for name, _ in at]
    return [dict(zip(names, values)) for values in itertools.product(*(values for _, values in at))]


def parse_at(text):
    name, _, values = text.partition("=")
    if not name or not values:
        raise argparse.ArgumentTypeError(f"expected NAME=VALUES, got {text}")
    return name, values.split(",")


def collect(folder, corners, at):
    """One row for every expected run, and the reasons of the runs that printed too little."""
    rows, errors = [], []
    for corner in corners:
        for swept in sweep(at):
            entry, error = row(folder, corner, swept)
            rows.append(entry)
            if error:
                errors.append(error)
    return rows, errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--at", required=True, action="append", type=parse_at, help="NAME=VALUES, as given to signoff sim")
    args = parser.parse_args()

    rows, errors = collect(args.folder, args.corners.split(","), args.at)
    writer = csv.DictWriter(sys.stdout, ["corner"] + [name for name, _ in args.at] + FIGURES, extrasaction="ignore")
    writer.writeheader()
    writer.writerows(rows)
    for error in errors:
        print(f"epc_curve: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
