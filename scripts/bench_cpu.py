"""CPU minutes of each bench of a signoff run, summed from the cpu_seconds figure that every run prints."""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^cpu_seconds = ([0-9.]+)\s*$", re.MULTILINE)
LOGS = ("command.log", "run.log")


class MissingFigure(RuntimeError):
    pass


def run_seconds(folder):
    """The last cpu_seconds of one run folder, from its command or deck log."""
    for name in LOGS:
        log = folder / name
        if log.is_file():
            found = FIGURE.findall(log.read_text(errors="replace"))
            if found:
                return float(found[-1])
    raise MissingFigure(f"{folder} has no cpu_seconds in {' or '.join(LOGS)}")


def bench_seconds(out):
    """{bench: (runs, seconds)} over every run folder under OUT/spec/BENCH/."""
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise MissingFigure(f"{spec} is missing")
    totals = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise MissingFigure(f"{bench} holds no run")
        totals[bench.name] = (len(runs), sum(run_seconds(run) for run in runs))
    if not totals:
        raise MissingFigure(f"{spec} holds no bench")
    return totals


def table(totals):
    lines = ["| bench | runs | CPU minutes |", "|---|---|---|"]
    lines += [f"| {name} | {runs} | {seconds / 60:.1f} |" for name, (runs, seconds) in totals.items()]
    lines.append(f"| all | {sum(r for r, _ in totals.values())} | {sum(s for _, s in totals.values()) / 60:.1f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: bench_cpu.py SIGNOFF_OUT_FOLDER")
    try:
        print(table(bench_seconds(sys.argv[1])))
    except (MissingFigure, OSError, ValueError) as error:
        sys.exit(f"bench_cpu: {error}")
