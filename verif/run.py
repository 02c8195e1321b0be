"""Engine testbench on the RTL and its timed gate netlist, and the Icarus reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.cpu_seconds import process_seconds

ROOT = Path(__file__).resolve().parent.parent
VERIF = ROOT / "verif"
RTL = ROOT / "rtl" / "sar_engine.sv"

# unit delay of every combinational gate; the flops stay ideal
GATE_DELAY_NS = 0.3

TOOLS = ("yosys", "verilator", "iverilog", "vvp")
CHECKS = ("CONVERSIONS", "TIMEOUTS", "TRIM_ENDS", "START_HELD", "START_IN_CAL", "RESET_MID_CONVERSION",
          "CYCLE_OUTPUTS")
EXPECTED = {"rtl": CHECKS, "gates": CHECKS + ("ORDER",)}
MIN_RISING_EDGES = 25
OUTPUTS = ("yosys.log", "yosys.out", "gates.v", "gates_timed.v", "verilator.log", "engine_bench.log", "iverilog.log",
           "reset_test.vvp", "reset_test.log")

# guards against a hung tool, in seconds of wall time
BUILD_LIMIT = 900
RUN_LIMIT = 300

RESULT = re.compile(r"^result (\w+) (\w+) failures (\d+) cases (\d+)(?: (.*))?$")
RESULT_END = re.compile(r"^result (\w+) end$")
RESET_FIGURE = re.compile(r"^reset_(samples|rising_edges|unknown_bits) = (\d+)$")
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?);\s*$", re.M)
LITERAL = re.compile(r"\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+")
NET = re.compile(r"\\\S+|[A-Za-z_][\w$]*(?:\s*\[\s*\d+\s*\])?")


class BenchError(Exception):
    pass


def tool_run(command, folder, log_name, limit):
    """Run a tool in folder with its output in log_name; return the output."""
    log = folder / log_name
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=limit)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} passed {limit} s, log in {log}")
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, log in {log}:\n{tail}")
    return text


def gate_depth(assigns):
    """Deepest chain of assignments from a register, input or constant to any net.

    assigns holds (target, expression) pairs. A net read whole but driven bit by bit takes its deepest bit.
    """
    drivers = {}
    for target, expression in assigns:
        drivers[net_name(target)] = [net_name(net) for net in NET.findall(LITERAL.sub(" ", expression))]
    bits = {}
    for net in drivers:
        bits.setdefault(net.split("[")[0], []).append(net)

    depth, visiting = {}, set()

    def walk(net):
        if net in depth:
            return depth[net]
        if net in visiting:
            raise BenchError(f"combinational loop through {net}")
        visiting.add(net)
        whole = net.split("[")[0]
        if net in drivers:
            value = 1 + max((walk(source) for source in drivers[net]), default=0)
        elif whole in drivers:
            value = walk(whole)
        elif whole == net and whole in bits:
            value = max(walk(bit) for bit in bits[whole])
        else:
            value = 0
        visiting.discard(net)
        depth[net] = value
        return value

    return max((walk(net) for net in drivers), default=0)


def net_name(text):
    return re.sub(r"\s+", "", text)


def timed_netlist(text, delay_ns):
    """A Yosys netlist with a delay on every continuous assignment, and its deepest path in gates.

    write_verilog emits each combinational cell as one assign, and its flops as always blocks, which stay ideal.
    """
    assigns = ASSIGN.findall(text)
    if not assigns:
        raise BenchError("the gate netlist has no assign")
    timed = re.sub(r"^(\s*)assign\s", rf"\1assign #{delay_ns} ", text, flags=re.M)
    return "`timescale 1ns/1ps\n" + timed, gate_depth(assigns)


def parse_bench(text):
    """Failures and cases of every check from the bench's output: {(bench, check): (failures, cases, note)}."""
    results, ended = {}, set()
    for line in text.splitlines():
        if not line.startswith("result"):
            continue
        match = RESULT.match(line)
        if match:
            key = (match.group(1), match.group(2))
            if key in results:
                raise BenchError(f"check reported twice: {line}")
            results[key] = (int(match.group(3)), int(match.group(4)), match.group(5) or "")
            continue
        match = RESULT_END.match(line)
        if match:
            ended.add(match.group(1))
            continue
        raise BenchError(f"unparsed result line: {line}")
    for bench, checks in EXPECTED.items():
        if bench not in ended:
            raise BenchError(f"the {bench} bench did not finish")
        for check in checks:
            if (bench, check) not in results:
                raise BenchError(f"no result of {bench} {check}")
            if results[(bench, check)][1] == 0:
                raise BenchError(f"{bench} {check} checked nothing")
    extra = set(results) - {(bench, check) for bench, checks in EXPECTED.items() for check in checks}
    if extra:
        raise BenchError(f"unexpected checks: {sorted(extra)}")
    return results


def parse_reset(text):
    """(unknown bits, samples, rising edges) from the reset test's output."""
    figures = {}
    for line in text.splitlines():
        match = RESET_FIGURE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise BenchError(f"reset figure printed twice: {line}")
            figures[match.group(1)] = int(match.group(2))
    for name in ("samples", "rising_edges", "unknown_bits"):
        if name not in figures:
            raise BenchError(f"the reset test printed no reset_{name}")
    if figures["rising_edges"] < MIN_RISING_EDGES:
        raise BenchError(f"the reset test sampled {figures['rising_edges']} rising edges, fewer than {MIN_RISING_EDGES}")
    return figures["unknown_bits"], figures["samples"], figures["rising_edges"]


def synthesise(rtl, folder):
    script = (f"read_slang {rtl} --top sar_engine; synth -top sar_engine -flatten; "
              "abc -g AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT,MUX; opt_clean -purge; "
              "rename sar_engine sar_engine_gates; stat; write_verilog -noattr gates.v")
    tool_run(["yosys", "-q", "-l", "yosys.log", "-p", script], folder, "yosys.out", BUILD_LIMIT)
    text, deepest = timed_netlist((folder / "gates.v").read_text(), GATE_DELAY_NS)
    (folder / "gates_timed.v").write_text(text)
    cells = len(re.findall(r"^\s*assign\s", text, re.M))
    return cells, deepest


def build_bench(rtl, folder):
    command = ["verilator", "--binary", "--timing", "-O1", "--threads", "1", "--build-jobs", "1",
               "--verilate-jobs", "1", "--timescale", "1ns/1ps", "-Wno-ZERODLY", "--top-module", "engine_bench",
               "-Mdir", "obj", "-o", "engine_bench", "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O1 OPT_GLOBAL=-O1",
               str(rtl), "gates_timed.v", str(VERIF / "engine_bench.sv")]
    tool_run(command, folder, "verilator.log", BUILD_LIMIT)


def run_reset_test(rtl, folder):
    tool_run(["iverilog", "-g2012", "-o", "reset_test.vvp", str(rtl), str(VERIF / "reset_test.sv")],
             folder, "iverilog.log", BUILD_LIMIT)
    return parse_reset(tool_run(["vvp", "-n", "reset_test.vvp"], folder, "reset_test.log", RUN_LIMIT))


def build_folder(chosen):
    folder = (chosen or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "verif")).resolve()
    if ROOT in (folder, *folder.parents) and ROOT / "build" not in (folder, *folder.parents):
        raise BenchError(f"{folder} is in the source tree, outside build/")
    folder.mkdir(parents=True, exist_ok=True)

    # a stale model or log from an earlier run could stand in for a failed step
    shutil.rmtree(folder / "obj", ignore_errors=True)
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="engine source (default rtl/sar_engine.sv)")
    parser.add_argument("--out", type=Path, default=None, help="build folder (default $SIGNOFF_DIR or build/verif)")
    args = parser.parse_args(argv)
    rtl = args.rtl.resolve()
    errors, results, reset = [], None, None

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"missing tools: {' '.join(missing)}")
        if not rtl.is_file():
            raise BenchError(f"no engine source {rtl}")
        folder = build_folder(args.out)
    except (BenchError, OSError) as error:
        print(f"rtl bench failed: {error}", file=sys.stderr)
        return 1

    # The bench and the reset test run apart, so that one's failure still leaves the other's listing.
    try:
        cells, deepest = synthesise(rtl, folder)
        print(f"gate netlist: {cells} gates of {GATE_DELAY_NS} ns, deepest path {deepest} gates "
              f"({deepest * GATE_DELAY_NS:.2f} ns), ideal flops")
        build_bench(rtl, folder)
        output = tool_run([str(folder / "obj" / "engine_bench"), f"+deepest_path_ns={deepest * GATE_DELAY_NS:.3f}"],
                          folder, "engine_bench.log", RUN_LIMIT)
        results = parse_bench(output)
    except (BenchError, OSError) as error:
        errors.append(f"engine bench: {error}")
    try:
        reset = run_reset_test(rtl, folder)
    except (BenchError, OSError) as error:
        errors.append(f"reset test: {error}")

    if results:
        for (bench, check), (failed, cases, note) in results.items():
            print(f"{bench:6s} {check.lower():21s} {failed:5d} failures in {cases:6d} {note}")
        for line in [line for line in output.splitlines() if line.startswith("fail ")][:30]:
            print(line)
    if reset:
        unknown, samples, edges = reset
        print(f"reset  unknown output bits     {unknown:5d} in {samples} samples of every output bit, "
              f"{edges} rising edges from the release")
    if errors:
        print("\n".join(f"rtl bench failed: {error}" for error in errors), file=sys.stderr)
        return 1

    print(f"bench_failures = {sum(failed for failed, _, _ in results.values())}")
    print(f"reset_unknown_outputs = {reset[0]}")
    print(f"cpu_seconds = {process_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
