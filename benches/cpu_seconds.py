"""CPU seconds (user plus system) of a bench run, printed as a figure for the CI time budget."""

import os
import resource
import sys


def process_seconds():
    """This process and every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def proc_stat(pid, root="/proc"):
    """(command name, parent pid, user plus system seconds) from /proc/PID/stat."""
    with open(f"{root}/{pid}/stat") as file:
        text = file.read()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    ticks = os.sysconf("SC_CLK_TCK")
    return name, int(fields[1]), (int(fields[11]) + int(fields[12])) / ticks


def ancestor_seconds(name, pid=None, root="/proc"):
    """CPU seconds of the nearest ancestor process called name (ngspice runs a deck's shell command via sh)."""
    pid = os.getppid() if pid is None else pid
    while pid > 1:
        found, parent, seconds = proc_stat(pid, root)
        if found == name:
            return seconds
        pid = parent
    raise RuntimeError(f"no {name} process above {os.getpid()}")


if __name__ == "__main__":
    try:
        print(f"cpu_seconds = {ancestor_seconds('ngspice'):.2f}")
    except (OSError, RuntimeError, ValueError) as error:
        print(f"cpu_seconds: {error}", file=sys.stderr)
        sys.exit(1)
