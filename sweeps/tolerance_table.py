"""Tolerance study of the comparator: decision times at each simulator setting, and how far each moves from the next tighter one."""

import argparse
import csv
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweeps import curve_table

CORNERS = ("tt", "ss_cold")
SWEPT = ("chgtol", "race", "release", "reltol", "tmax", "vdiff")
# the deck's own values where a run does not set them
DEFAULTS = {"reltol": "1m", "chgtol": "1e-14"}
PLATES = {"1.0": "driven", "50n": "floating"}
LIMIT_PCT = 5.0
COLUMNS = ["corner", "plates", "vdiff", "setting", "vdiff_mv", "status", "t_decide_ns", "energy_pj", "decision",
           "cpu_seconds"]


def outcome(entry):
    """+1 or -1 for a decided comparison, 0 for a timeout or a run stopped at signoff's run limit, None for a run
    that printed too little."""
    if entry["status"] == "decided":
        return int(float(entry["decision"]))
    return 0 if entry["status"] in ("timed out", "run limit") else None


def compare(cases, setting, reference):
    """Cases where the setting's decision differs from the reference's, and the largest move of a decision time.

    cases maps (corner, plates, vdiff) to {setting: row}; only cases run at both settings count. A timeout on
    either side counts as a differing decision.
    """
    differing, worst = [], (0.0, None)
    for case, runs in sorted(cases.items()):
        if setting not in runs or reference not in runs:
            continue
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


def magnitude(vdiff):
    """|input| in volts from an --at value such as -50u."""
    scale = {"u": 1e-6, "m": 1e-3}
    text = vdiff.lstrip("+-")
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def converged_down_to(cases, setting, reference, corner):
    """The smallest input magnitude from which every larger case of the corner agrees within LIMIT_PCT, or None."""
    levels = sorted({magnitude(case[2]) for case in cases if case[0] == corner})
    for level in levels:
        chosen = {case: runs for case, runs in cases.items() if case[0] == corner and magnitude(case[2]) >= level}
        differing, (move, _) = compare(chosen, setting, reference)
        if not differing and move < LIMIT_PCT:
            return level
    return None


def choose(cases, order):
    """The loosest setting that decides every case as the next tighter one does, with times within LIMIT_PCT."""
    verdicts = []
    for setting, reference in zip(order, order[1:]):
        differing, (move, case) = compare(cases, setting, reference)
        verdicts.append((setting, reference, differing, move, case, not differing and move < LIMIT_PCT))
    chosen = next((verdict[0] for verdict in verdicts if verdict[5]), None)
    return chosen, verdicts


def parse(name):
    """Corner and --at values of a run folder, named by signoff as CORNER_NAME_VALUE_NAME_VALUE..."""
    corner = next((corner for corner in CORNERS if name.startswith(corner + "_")), None)
    if corner is None:
        return None
    words = name[len(corner) + 1:].split("_")
    if len(words) % 2 or any(key not in SWEPT for key in words[::2]):
        return None
    swept = dict(zip(words[::2], words[1::2]))
    if "release" not in swept or "vdiff" not in swept:
        return None
    return corner, swept


def label(swept):
    """The simulator setting of a run: reltol and chgtol, and the step limit or race gate where one was set."""
    values = {**DEFAULTS, **swept}
    text = f"reltol {values['reltol']} chgtol {values['chgtol']}"
    text += f" tmax {values['tmax']}" if "tmax" in values else ""
    return text + (f" race {values['race']}" if "race" in values else "")


def stopped(logs):
    """Runs that signoff stopped at its run limit, as 'corner key=value ...', from the sweeps' own logs."""
    found = set()
    for log in logs:
        for line in Path(log).read_text().splitlines():
            match = re.match(r"epc_curve (\S+(?: \S+=\S+)+): ngspice had not finished after \d+ minutes", line)
            if match:
                found.add(match.group(1))
    return found


def describe(corner, swept):
    return corner + "".join(f" {key}={swept[key]}" for key in sorted(swept))


def collect(folders, limit_logs=()):
    """Every epc_curve run of the study folders: cases, CSV rows and the runs that printed too little.

    A run that signoff's own log says it stopped at its run limit is kept as 'run limit', which differs from
    every decision; any other run that printed too little is an error.
    """
    cases, rows, errors = {}, [], []
    limited = stopped(limit_logs)
    for folder in folders:
        runs = sorted((Path(folder) / "spec" / "epc_curve").glob("*"))
        if not runs:
            errors.append(f"{folder} holds no epc_curve runs")
        for run in runs:
            parsed = parse(run.name)
            if not parsed or parsed[1]["release"] not in PLATES:
                errors.append(f"{run} is not a run of the study")
                continue
            corner, swept = parsed
            entry, error = curve_table.row(folder, corner, swept)
            if error and describe(corner, swept) in limited:
                entry, error = {"corner": corner, **swept, "status": "run limit"}, None
            plates, setting = PLATES[swept["release"]], label(swept)
            entry.update(plates=plates, setting=setting)
            rows.append(entry)
            cases.setdefault((corner, plates, swept["vdiff"]), {})[setting] = entry
            if error:
                errors.append(error)
    return cases, rows, errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="signoff sim --out folders of the study")
    parser.add_argument("--order", required=True, help="chains of settings, loosest first, as 'reltol 1m chgtol 1e-14,reltol 300u chgtol 1e-14'; "
                        "chains are separated by ';', and other settings are only tabled")
    parser.add_argument("--csv", type=Path, required=True)
    parser.add_argument("--limit-logs", nargs="*", default=[], type=Path,
                        help="signoff sim logs of the sweeps, which name the runs stopped at the run limit")
    args = parser.parse_args()

    cases, rows, errors = collect(args.folders, args.limit_logs)
    with args.csv.open("w", newline="") as file:
        writer = csv.DictWriter(file, COLUMNS, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    if errors:
        for error in errors:
            print(f"tolerance: {error}", file=sys.stderr)
        return 1

    chains = [chain.split(",") for chain in args.order.split(";")]
    order = list(dict.fromkeys(setting for chain in chains for setting in chain))
    corners = sorted({case[0] for case in cases}, key=CORNERS.index)
    print(f"| setting | against | differing decisions | largest move of a decision time | within {LIMIT_PCT:g}% | "
          + " | ".join(f"within {LIMIT_PCT:g}% from, {corner}" for corner in corners) + " |")
    print("|---|---|---|---|---|" + "---|" * len(corners))
    for chain in chains:
        chosen, verdicts = choose(cases, chain)
        for setting, reference, differing, move, case, good in verdicts:
            where = f"{move:.1f}% ({', '.join(case)})" if case else "none"
            shown = "; ".join(", ".join(item) for item in differing) or "none"
            levels = [converged_down_to(cases, setting, reference, corner) for corner in corners]
            shown_levels = [f"{level * 1e6:g} uV" if level is not None else "no input" for level in levels]
            print(f"| {setting} | {reference} | {shown} | {where} | {'yes' if good else 'no'} | "
                  + " | ".join(shown_levels) + " |")
        print(f"| loosest within {LIMIT_PCT:g}% on every case | | | {chosen or 'none'} | |" + " |" * len(corners))

    # decision time of every case at every setting, in ns, with its sign
    print()
    columns = order + sorted({setting for runs in cases.values() for setting in runs} - set(order))
    print("| corner | plates | input | " + " | ".join(columns) + " |")
    print("|---|---|---|" + "---|" * len(columns))
    for case, runs in sorted(cases.items()):
        cells = [shown_time(runs[setting]) if setting in runs else "" for setting in columns]
        print(f"| {' | '.join(case)} | " + " | ".join(cells) + " |")

    # CPU seconds of each setting, summed over the cases of each corner and plates
    print()
    groups = sorted({case[:2] for case in cases})
    print("| setting | " + " | ".join(f"CPU s, {corner} {plates}" for corner, plates in groups) + " | CPU s, all |")
    print("|---|" + "---|" * (len(groups) + 1))
    for setting in columns:
        sums = [cpu_sum(cases, setting, group) for group in groups]
        total = "" if None in sums else f"{sum(sums):.0f}"
        print(f"| {setting} | " + " | ".join("" if value is None else f"{value:.0f}" for value in sums)
              + f" | {total} |")
    return 0


def cpu_sum(cases, setting, group):
    """CPU seconds of the setting's runs over the cases of one corner and plates, None if one is missing."""
    runs = [runs.get(setting) for case, runs in cases.items() if case[:2] == group]
    if any(run is None or "cpu_seconds" not in run for run in runs):
        return None
    return sum(float(run["cpu_seconds"]) for run in runs)


def shown_time(entry):
    if entry["status"] == "run limit":
        return "past the run limit"
    if outcome(entry) == 0:
        return "timed out"
    return f"{float(entry['t_decide_ns']):.0f} ({'+' if outcome(entry) > 0 else '-'})"


if __name__ == "__main__":
    sys.exit(main())
