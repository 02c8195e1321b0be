"""Tolerance study of the comparator: decision times at each simulator setting, and how far each moves from the next tighter one."""

import argparse
import csv
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweeps import curve_table

PLATES = {"1": "driven", "50n": "floating"}
LIMIT_PCT = 5.0
COLUMNS = ["corner", "plates", "vdiff", "setting", "vdiff_mv", "status", "t_decide_ns", "energy_pj", "decision",
           "cpu_seconds"]


def outcome(entry):
    """+1 or -1 for a decided comparison, 0 for a timeout, None for a run that printed too little."""
    if entry["status"] == "decided":
        return int(float(entry["decision"]))
    return 0 if entry["status"] == "timed out" else None


def compare(cases, setting, reference):
    """Cases where the setting's decision differs from the reference's, and the largest move of a decision time.

    cases maps (corner, plates, vdiff) to {setting: row}. A timeout on either side counts as a differing decision.
    """
    differing, worst = [], (0.0, None)
    for case, runs in sorted(cases.items()):
        loose, tight = runs[setting], runs[reference]
        if outcome(loose) is None or outcome(tight) is None:
            raise ValueError(f"{case} has a failed run at {setting} or {reference}")
        if outcome(loose) != outcome(tight) or outcome(loose) == 0:
            differing.append(case)
            continue
        move = abs(float(loose["t_decide_ns"]) - float(tight["t_decide_ns"])) / float(tight["t_decide_ns"]) * 100
        if move > worst[0]:
            worst = (move, case)
    return differing, worst


def choose(cases, order):
    """The loosest setting that decides every case as the next tighter one does, with times within LIMIT_PCT."""
    verdicts = []
    for setting, reference in zip(order, order[1:]):
        differing, (move, case) = compare(cases, setting, reference)
        verdicts.append((setting, reference, differing, move, case, not differing and move < LIMIT_PCT))
    chosen = next((verdict[0] for verdict in verdicts if verdict[5]), None)
    return chosen, verdicts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reltol_folder", type=Path, help="signoff sim --out folder of the reltol sweep")
    parser.add_argument("step_folder", type=Path, help="signoff sim --out folder of the step-limit run")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--inputs", required=True)
    parser.add_argument("--reltols", required=True, help="loosest first")
    parser.add_argument("--tmax", required=True)
    parser.add_argument("--csv", type=Path, required=True)
    args = parser.parse_args()

    corners, inputs = args.corners.split(","), args.inputs.split(",")
    settings = [(f"reltol {value}", args.reltol_folder, {"reltol": value}) for value in args.reltols.split(",")]
    settings.append((f"step {args.tmax}", args.step_folder, {"tmax": args.tmax}))

    cases, rows, errors = {}, [], []
    for label, folder, swept in settings:
        for corner in corners:
            for release, plates in PLATES.items():
                for vdiff in inputs:
                    entry, error = curve_table.row(folder, corner, {"release": release, "vdiff": vdiff, **swept})
                    entry.update(plates=plates, setting=label)
                    rows.append(entry)
                    cases.setdefault((corner, plates, vdiff), {})[label] = entry
                    if error:
                        errors.append(error)
    with args.csv.open("w", newline="") as file:
        writer = csv.DictWriter(file, COLUMNS, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    if errors:
        for error in errors:
            print(f"tolerance: {error}", file=sys.stderr)
        return 1

    # each reltol against the next tighter one, the tightest against the step limit
    order = [label for label, _, _ in settings]
    chosen, verdicts = choose(cases, order)
    print(f"| setting | against | differing decisions | largest move of a decision time | within {LIMIT_PCT:g}% |")
    print("|---|---|---|---|---|")
    for setting, reference, differing, move, case, good in verdicts:
        where = f"{move:.1f}% ({', '.join(case)})" if case else "none"
        shown = "; ".join(", ".join(item) for item in differing) or "none"
        print(f"| {setting} | {reference} | {shown} | {where} | {'yes' if good else 'no'} |")
    print()
    print(f"chosen: {chosen or 'none of the settings'}")
    return 0 if chosen else 1


if __name__ == "__main__":
    sys.exit(main())
