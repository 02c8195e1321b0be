"""Run ngspice on a fixture deck inside a signoff command bench and read back what it printed."""

import ctypes
import math
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# Time-step control of the converter and offset fixtures
# Between a ring reset and the next START the circuit is quiet, and ngspice's steps grew to 10 ns. A 2 ns step
# then crossed START's rising edge and the whole race of a large input without being rejected, because the
# truncation-error estimate spanned the long steps before it (ff_hot, bit 7 of the input at -311.75 LSB
# decided at +240 mV of plate differential). A 1 ns limit on every step cured it, but then every quiet
# microsecond took at least a thousand time points.
# We now keep the steps short only in a window after every clock edge, with a sine on a capacitor of its own
# node, and START's rise (50 ns after the edge at ff_hot to about 121 ns at ss_cold) must fall inside it.
# The window holds a whole number of periods, so the source returns to zero without a jump. It opens just
# after the clock edge, a breakpoint, so ngspice enters it with short steps. A step of a whole number of
# periods from outside it would see no change in the sine and would not be cut.
STEP_WINDOW = (5e-9, 205e-9)
STEP_PERIOD = 10e-9
# START must rise this far inside the window
START_MARGIN = 20e-9

ERROR = re.compile(r"\berror\b|failed|singular|timestep too small|no such vector", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def signoff_files():
    """The header and cell netlist that signoff wrote for this corner and sample."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing.args[0]} is not set") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return header, netlist, folder


def environ(name):
    value = os.environ.get(name, "")
    if not value:
        raise SimulationError(f"not run by signoff: {name} is not set")
    return value


def project_file(name):
    """A project file with $ROOT replaced, as signoff does for a deck's own includes."""
    return (ROOT / name).read_text().replace("$ROOT", str(ROOT))


def deck(title, header, netlist, includes, body, params):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [project_file(name) for name in includes]
    lines += [f".param {name}={value!r}" for name, value in params.items()]
    lines.append(body)
    return "\n".join(lines) + "\n.end\n"


def step_control(first_edge, period):
    """Deck lines of the windowed step control for a clock with the given first rising edge and period."""
    phase = f"(time-{first_edge:.9g}-floor((time-{first_edge:.9g})/{period:.9g})*{period:.9g})"
    begin, end = STEP_WINDOW
    wave = f"sin({2 * math.pi / STEP_PERIOD:.10g}*({phase}-{begin:.9g}))"
    return ("* step control\n"
            f"Bstep step_control 0 V = ({phase} > {begin:.9g} && {phase} < {end:.9g}) ? {wave} : 0\n"
            "Cstep step_control 0 1p\n")


def race_points(start, ready, half):
    """Control lines that print the time points taken in all and those inside the race (START high, ready low).

    Both vectors must be saved. The count is taken from them after the run, so the circuit is not changed.
    """
    inside = f"(v({start}) gt {half:.6g}) * (v({ready}) lt {half:.6g})"
    return [f"let race_on = {inside}",
            "let race_points = mean(race_on)*length(race_on)",
            "let time_points = length(time)",
            'echo "record points race $&race_points all $&time_points"']


def rises(path, threshold, falling=False):
    """Times at which the value column of a wrdata file rises (or falls) through threshold, interpolated."""
    found, last = [], None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            continue
        try:
            point = float(words[0]), float(words[1])
        except ValueError:
            raise SimulationError(f"garbled line in {path}: {line.strip()}") from None
        if last is not None and ((last[1] >= threshold > point[1]) if falling else (last[1] < threshold <= point[1])):
            found.append(last[0] + (threshold - last[1]) / (point[1] - last[1]) * (point[0] - last[0]))
        last = point
    return found


def check_starts(rise_times, first_edge, period):
    """Earliest and latest rise of START after its clock edge; a rise too near the ends of the step window raises."""
    if not rise_times:
        raise SimulationError("START never rose")
    low, high = STEP_WINDOW[0] + START_MARGIN, STEP_WINDOW[1] - START_MARGIN
    phases = [(rise - first_edge) % period for rise in rise_times]
    for rise, phase in zip(rise_times, phases):
        if not low <= phase <= high:
            raise SimulationError(f"START rose {phase * 1e9:.1f} ns after its clock edge (at {rise * 1e6:.4f} us), "
                                  f"outside {low * 1e9:.0f} to {high * 1e9:.0f} ns, where the step control holds")
    return min(phases), max(phases)


def run(text, folder, name, minutes=120):
    """Run one deck in batch mode and return its log; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=log.open("w"), stderr=subprocess.STDOUT, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    output = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}, see {log}")
    bad = [line for line in output.splitlines() if ERROR.search(line)]
    if bad:
        raise SimulationError(f"{name}: {bad[0].strip()} (see {log})")
    return output


class Session:
    """One interactive ngspice (pipe mode) that a script steps with stop, alter and resume."""

    MARKER = "@@ ready"

    def __init__(self, text, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / f"{name}.sp").write_text(text)
        self.log = (self.folder / f"{name}.log").open("w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", f"{name}.sp"], cwd=self.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("echo loaded")

    def command(self, text):
        """Send one command and return what it printed; an ngspice error or a dead process raises."""
        began = time.monotonic()
        self.process.stdin.write(f"{text}\necho @@ ready\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.MARKER:
                break
            lines.append(line.rstrip())
        else:
            raise SimulationError(f"ngspice ended during '{text}' (see {self.log.name})")
        return self.checked(text, lines, began)

    def checked(self, text, lines, began):
        """Log the command's time and return what it printed; an ngspice error raises."""
        self.log.write(f"@@ {time.monotonic() - began:.1f} s\n")
        self.log.flush()
        bad = [line for line in lines if ERROR.search(line)]
        if bad:
            raise SimulationError(f"'{text}': {bad[0].strip()} (see {self.log.name})")
        return lines

    def run_to(self, time, first=None):
        """Pause the transient at time; first is the tran command that starts it.

        An equality stop can be missed when its breakpoint merges with a nearby one, and the transient then
        runs on to its end, so the stop is an inequality, deleted once it has been met.
        """
        self.command(f"stop when time >= {time:.12g}")
        lines = self.command(first or "resume")
        met = [found.group(1) for line in lines if (found := re.match(r"\s*(\d+)\s*: condition met: stop", line))]
        if not met:
            raise SimulationError(f"the transient did not stop at {time:.12g} s (see {self.log.name})")
        self.command("delete " + " ".join(met))

    def value(self, name, expression):
        """A meas result; a failed or missing meas raises."""
        lines = self.command(f"meas tran {name} {expression}")
        for line in lines:
            words = line.replace("=", " = ").split()
            if len(words) >= 3 and words[0].lower() == name.lower() and words[1] == "=":
                try:
                    return float(words[2])
                except ValueError:
                    break
        raise SimulationError(f"meas {name} printed no value (see {self.log.name})")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


class Library(Session):
    """ngspice loaded into this process as a library, so that a paused transient can be forked.

    A forked child carries on from the pause with the whole circuit state, the history of every saved vector
    and the engine's cosimulation, so work done before the pause is simulated once for all children. The
    library holds one circuit a process, and no other thread may run while it forks.
    """

    active = None

    def __init__(self, text, folder, name):
        if Library.active is not None:
            raise SimulationError("ngspice is already loaded in this process")
        Library.active = self
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        deck_file = self.folder / f"{name}.sp"
        deck_file.write_text(text)
        self.log = (self.folder / f"{name}.log").open("w")
        self.lines = []
        os.environ["OMP_NUM_THREADS"] = "1"
        self.lib = ctypes.CDLL("libngspice.so.0")
        printer = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        status = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                 ctypes.c_void_p)
        # the callbacks must outlive the library's use of them
        self.callbacks = (printer(self._print), status(lambda *_: 0), leave(self._exit))
        self.lib.ngSpice_Init(*self.callbacks, None, None, None, None)
        for line in SPICEINIT.splitlines():
            self.command(line)
        self.command(f"source {deck_file}")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.lines.append(f"ngspice asked to exit with status {status}: failed")
        return 0

    def command(self, text):
        began = time.monotonic()
        self.log.write(f"ngspice -> {text}\n")
        first = len(self.lines)
        if self.lib.ngSpice_Command(text.encode()) != 0:
            self.lines.append(f"'{text}' failed")
        lines = self.lines[first:]
        del self.lines[:]
        return self.checked(text, lines, began)

    def fork(self, folder, name, work):
        """Run work() in a child that carries on from here, logging to folder/name.log; returns its pid."""
        self.log.flush()

        def child():
            self.log = (Path(folder) / f"{name}.log").open("w")
            try:
                work()
            finally:
                self.log.flush()

        return fork_child(folder, child)

    def close(self):
        self.log.close()


def fork_child(folder, work):
    """Run work() in a forked child and return its pid.

    The child leaves with status 0 once work has returned, and otherwise writes why to folder/error.txt.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sys.stdout.flush()
    sys.stderr.flush()
    pid = os.fork()
    if pid:
        return pid
    status = 1
    try:
        work()
        status = 0
    except BaseException as error:
        (folder / "error.txt").write_text(f"{type(error).__name__}: {error}\n")
    finally:
        os._exit(status)


def stop_children(children):
    """Kill and reap forked children {pid: folder} after a failure."""
    for pid in children:
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    for pid in children:
        try:
            os.waitpid(pid, 0)
        except ChildProcessError:
            pass


def wait_children(children, minutes=120):
    """Wait for every forked child {pid: folder}; a child that failed or ran past the limit raises."""
    deadline = time.monotonic() + minutes * 60
    failed, waiting = [], dict(children)
    while waiting:
        for pid in list(waiting):
            done, status = os.waitpid(pid, os.WNOHANG)
            if done:
                folder = waiting.pop(pid)
                if os.waitstatus_to_exitcode(status) != 0:
                    error = Path(folder) / "error.txt"
                    failed.append(f"{folder}: " + (error.read_text().strip() if error.is_file() else
                                                   f"exit {os.waitstatus_to_exitcode(status)}"))
        if waiting and time.monotonic() > deadline:
            stop_children(waiting)
            raise SimulationError(f"forked runs in {', '.join(str(f) for f in waiting.values())} ran past "
                                  f"{minutes} minutes")
        if waiting:
            time.sleep(1)
    if failed:
        raise SimulationError("; ".join(failed))


def records(output, tag):
    """Lines 'record TAG key value key value ...' as dicts of floats, in order."""
    found = []
    for line in output.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "record" or words[1] != tag:
            continue
        pairs = words[2:]
        if len(pairs) % 2:
            raise SimulationError(f"garbled record: {line.strip()}")
        entry = {}
        for key, value in zip(pairs[::2], pairs[1::2]):
            try:
                entry[key] = float(value)
            except ValueError:
                raise SimulationError(f"garbled record: {line.strip()}") from None
        found.append(entry)
    return found


def figure(name, value):
    print(f"{name} = {value:.6g}")
