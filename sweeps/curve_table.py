"""Collect the epc_curve runs of one signoff sim folder into a CSV table on stdout."""

import argparse
import csv
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
COLUMNS = ["corner", "vdiff", "vdiff_mv", "status", "t_decide_ns", "energy_pj", "decision"]


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append(match[2])
    return found


def row(folder, corner, vdiff):
    entry = {"corner": corner, "vdiff": vdiff, "status": "failed"}
    log = folder / "spec" / "epc_curve" / f"{corner}_vdiff_{vdiff}" / "run.log"
    if not log.is_file():
        return entry, f"{log} is missing"

    found = figures(log)
    wanted = ["vdiff_mv", "timed_out", "energy_pj"]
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--inputs", required=True, help="the --at vdiff values, with commas between them")
    args = parser.parse_args()

    # every expected run gets a row, and a run that printed too little is marked failed
    writer = csv.DictWriter(sys.stdout, COLUMNS, extrasaction="ignore")
    writer.writeheader()
    errors = []
    for corner in args.corners.split(","):
        for vdiff in args.inputs.split(","):
            entry, error = row(args.folder, corner, vdiff)
            writer.writerow(entry)
            if error:
                errors.append(error)

    for error in errors:
        print(f"epc_curve: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
