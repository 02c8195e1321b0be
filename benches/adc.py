"""Whole converter at one corner: calibration at reset release, then six DC conversions at 40 kS/s, one forked run each."""

import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import cpu_seconds, spice_run
from benches import model as model_bench

PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
RESET_RELEASE = 2.2e-6
# One whole idle cycle, from this edge to the next. The cycle right after calibration is not yet idle at
# ss_cold, where the top plates are still coming back to vcm and return charge into it.
IDLE_EDGE = 11
FIRST_START_EDGE = 12
CONVERSION_CYCLES = 12
DATA_LATENCY = 1       # data and done are registered one edge after the tenth decision
SAMPLE_CYCLES = 25     # 40 kS/s
LSB = 1.8 / 512
SUPPLIES = ("Vdd", "Vrefp", "Vrefn", "Vcm")
START_FILE = "start.txt"
READY_FILE = "ready.txt"

# Differential inputs in LSB. Five sit a quarter LSB from the middle of their codes, so that an offset or gain
# error of a quarter LSB moves a code, while each of their decisions sees at least 0.88 mV of residue. The first
# and last lie within 3 LSB of the ends of full scale, and the third within half an LSB of zero. The fourth lies
# 0.02 LSB above the transition from code 684 to 685, so that its last decision races near balance at every
# corner and may time out. Either code is right there, an error of 0 or -1 LSB.
INPUTS_LSB = (-509.25, -311.75, -0.25, 173.52, 352.75, 509.25)

# Calibration is simulated once. The transient then pauses after calibration's last decision and forks into
# one run a conversion, which changes the input there and converts it after the idle cycle, as a converter paced
# at 40 kS/s does. The power counts calibration and the idle cycle once, from the first run, and every conversion
# from the run that made it.
PARTS = tuple((k,) for k in range(len(INPUTS_LSB)))
FORK_EDGE = FIRST_START_EDGE - 1 - 0.25


def ideal_code(vd):
    """data = 511 + round(vd / LSB), clipped to the 10-bit range."""
    return min(1023, max(0, 511 + math.floor(vd / LSB + 0.5)))


def edge(index):
    return FIRST_EDGE + index * PERIOD


def schedule(inputs_lsb=INPUTS_LSB, first=True):
    """Back-to-back conversions after calibration; the idle cycles of 40 kS/s are added from the idle energy.

    The first run's window holds calibration, the idle cycle and its conversions; a later run's only its
    conversions, from the same point of the cycle, so that the windows of all runs add up to one run's.
    """
    starts = [FIRST_START_EDGE + k * CONVERSION_CYCLES for k in range(len(inputs_lsb))]
    end = starts[-1] + CONVERSION_CYCLES
    begin = RESET_RELEASE if first else edge(FIRST_START_EDGE) + 0.3 * PERIOD
    return {
        "starts": starts,
        "inputs": [n * LSB for n in inputs_lsb],
        "calibration_input": INPUTS_LSB[0] * LSB,
        "reads": [edge(s + CONVERSION_CYCLES + DATA_LATENCY) + 0.5 * PERIOD for s in starts],
        "idle": (edge(IDLE_EDGE) + 0.3 * PERIOD, edge(IDLE_EDGE + 1) + 0.3 * PERIOD),
        "run": (begin, edge(end) + 0.3 * PERIOD),
        "missing_idle_cycles": len(starts) * (SAMPLE_CYCLES - CONVERSION_CYCLES),
        "stop": edge(end + DATA_LATENCY) + 0.6 * PERIOD,
    }


def part_schedules():
    """One schedule a run: its inputs, in the order of INPUTS_LSB."""
    return [schedule([INPUTS_LSB[k] for k in part], first=index == 0) for index, part in enumerate(PARTS)]


def stimulus(plan, vcm):
    """Calibration sees the first input; a run may change it at the fork. start is held over the run's start edges."""
    held = plan.get("calibration_input", plan["inputs"][0])
    rise = edge(plan["starts"][0]) - 0.3 * PERIOD
    fall = edge(plan["starts"][-1]) + 0.3 * PERIOD
    start = " ".join(f"{t:.9g} {v}" for t, v in ((0, 0), (rise, 0), (rise + 2e-9, "{vdd}"), (fall, "{vdd}"),
                                                 (fall + 2e-9, 0)))
    return (f"Vinp vinp_src 0 dc {vcm + held / 2:.9g}\nVinm vinm_src 0 dc {vcm - held / 2:.9g}\n"
            f"Vstart start_src 0 pwl({start})\n")


def input_changes(plan, vcm):
    """Commands that set the run's first input at the fork, none if calibration already saw it."""
    held, first = plan.get("calibration_input", plan["inputs"][0]), plan["inputs"][0]
    if first == held:
        return []
    return [f"alter vinp dc = {vcm + first / 2:.9g}", f"alter vinm dc = {vcm - first / 2:.9g}"]


# A save typed at the prompt keeps the case of a name, and a branch saved as i(Vdd) cannot be found again.
SAVED = ("v(rst_n) v(cal_done) v(cal_fail) v(done) " + " ".join(f"i({s.lower()})" for s in SUPPLIES) + " "
         + " ".join(f"v(data{b})" for b in range(10)) + " " + " ".join(f"v(trim{b})" for b in range(5))
         + " v(xadc.ring_start) v(xadc.ready)")


def measures(plan, vdd, folder):
    """Commands run once a forked run has reached its end; they print its records."""
    half = vdd / 2
    lines = [f"wrdata {Path(folder) / START_FILE} v(xadc.ring_start)",
             f"wrdata {Path(folder) / READY_FILE} v(xadc.ready)",
             f"meas tran t_reset when v(rst_n)={half} rise=1",
             f"meas tran t_cal when v(cal_done)={half} rise=1",
             f"meas tran fail find v(cal_fail) at={plan['reads'][0]:.9g}"]
    lines += [f"meas tran code{b} find v(trim{b}) at={plan['reads'][0]:.9g}" for b in range(5)]
    lines.append('echo "record calibration t_reset $&t_reset t_cal $&t_cal fail $&fail '
                 + " ".join(f"code{b} $&code{b}" for b in range(5)) + '"')
    for window, (begin, end) in (("run", plan["run"]), ("idle", plan["idle"])):
        for supply in SUPPLIES:
            lines.append(f"meas tran q_{supply.lower()}_{window} integ i({supply.lower()}) from={begin:.9g} to={end:.9g}")
        lines.append(f'echo "record charge window {0 if window == "run" else 1} seconds {end - begin:.9g} '
                     + " ".join(f"q_{s.lower()} $&q_{s.lower()}_{window}" for s in SUPPLIES) + '"')
    for k, (read, vd) in enumerate(zip(plan["reads"], plan["inputs"])):
        lines.append(f"meas tran done{k} find v(done) at={read:.9g}")
        lines += [f"meas tran bit{k}_{b} find v(data{b}) at={read:.9g}" for b in range(10)]
        lines.append(f'echo "record conversion index {k} vd {vd:.9g} done $&done{k} '
                     + " ".join(f"b{b} $&bit{k}_{b}" for b in range(10)) + '"')
    return lines


def time_points(folder, fork_time, vdd, first):
    """Time points of a forked run and those inside the race, from its wrdata files.

    Points up to the fork are shared by every run and are counted in the first run only.
    """
    start = np.loadtxt(Path(folder) / START_FILE, ndmin=2)
    ready = np.loadtxt(Path(folder) / READY_FILE, ndmin=2)
    if start.shape != ready.shape or start.shape[1] != 2 or not np.array_equal(start[:, 0], ready[:, 0]):
        raise spice_run.SimulationError(f"{folder}: start and ready files do not share their time points")
    own = np.ones(len(start), bool) if first else start[:, 0] > fork_time
    race = (start[:, 1] > vdd / 2) & (ready[:, 1] < vdd / 2)
    return int((race & own).sum()), int(own.sum())


def races(start_rises, start_falls, ready_rises, windows):
    """Longest race from START to ready (s), timed-out decisions and decisions, for each window (begin, end).

    A decision is a rise of START inside the window. It timed out if ready did not rise before START fell, at
    the ring's reset on the next clock edge.
    """
    found = []
    for begin, end in windows:
        longest, timeouts, count = 0.0, 0, 0
        for rise in (r for r in start_rises if begin <= r < end):
            fall = next((f for f in start_falls if f > rise), None)
            if fall is None:
                raise spice_run.SimulationError(f"START rose at {rise:.9g} s and never fell")
            ready = next((r for r in ready_rises if rise < r < fall), None)
            count += 1
            if ready is None:
                timeouts += 1
            else:
                longest = max(longest, ready - rise)
        found.append((longest, timeouts, count))
    return found


def code_of(entry, vdd, prefix, width):
    return sum(1 << bit for bit in range(width) if entry[f"{prefix}{bit}"] > vdd / 2)


def cal_cycles(t_reset, t_cal):
    """Rising clock edges after reset release up to and including the one that ends calibration."""
    if not t_cal > t_reset:
        raise spice_run.SimulationError(f"calibration end {t_cal} is not after reset release {t_reset}")
    edges_before = lambda t: math.floor((t - FIRST_EDGE) / PERIOD + 1e-6)
    return edges_before(t_cal) - edges_before(t_reset)


def energy_j(charges, volts):
    """Energy delivered by the supply and reference sources (ngspice's source current flows in at +)."""
    return -sum(volts[name] * charges[name] for name in volts)


def power_uw(run, idle, missing_idle_cycles, volts):
    """Mean power of the run paced at 40 kS/s: the back-to-back run plus the idle cycles it skipped."""
    energy = energy_j(run, volts) + missing_idle_cycles * energy_j(idle, volts)
    seconds = run["seconds"] + missing_idle_cycles * idle["seconds"]
    return energy / seconds * 1e6


def figures(outputs, vdd, vrefp, vcm):
    """Figures of the runs of PARTS, one log each, in the order of PARTS."""
    if len(outputs) != len(PARTS):
        raise spice_run.SimulationError(f"expected {len(PARTS)} run logs, got {len(outputs)}")
    calibrations, runs, idle, conversions = [], [], None, [None] * len(INPUTS_LSB)
    for index, (part, output) in enumerate(zip(PARTS, outputs)):
        calibration = spice_run.records(output, "calibration")
        charge = spice_run.records(output, "charge")
        converted = spice_run.records(output, "conversion")
        if len(calibration) != 1 or len(charge) != 2 or len(converted) != len(part):
            raise spice_run.SimulationError(
                f"run {index}: expected 1 calibration, 2 charge and {len(part)} conversion records, "
                f"got {len(calibration)}, {len(charge)}, {len(converted)}")
        calibrations.append(calibration[0])
        run, idle_entry = sorted(charge, key=lambda entry: entry["window"])
        runs.append(run)
        if index == 0:
            idle = idle_entry
        for entry in converted:
            conversions[part[int(entry["index"])]] = entry
    first = calibrations[0]
    for index, other in enumerate(calibrations[1:], start=1):
        if (code_of(other, vdd, "code", 5) != code_of(first, vdd, "code", 5)
                or (other["fail"] > vdd / 2) != (first["fail"] > vdd / 2) or abs(other["t_cal"] - first["t_cal"]) > 1e-9):
            raise spice_run.SimulationError(
                f"run {index} calibrated differently from run 0 (trim code {code_of(other, vdd, 'code', 5)} against "
                f"{code_of(first, vdd, 'code', 5)}, end {other['t_cal']:.9g} against {first['t_cal']:.9g} s)")
    run = {key: sum(entry[key] for entry in runs) for key in runs[0] if key != "window"}
    result = {"cal_cycles": cal_cycles(first["t_reset"], first["t_cal"]),
              "cal_trim_code": code_of(first, vdd, "code", 5),
              "cal_fail": int(first["fail"] > vdd / 2)}
    volts = {"q_vdd": vdd, "q_vrefp": vrefp, "q_vrefn": 0.0, "q_vcm": vcm}
    missing = len(INPUTS_LSB) * (SAMPLE_CYCLES - CONVERSION_CYCLES)
    result["power_uw"] = power_uw(run, idle, missing, volts)
    result["power_back_to_back_uw"] = power_uw(run, idle, 0, volts)
    errors, codes = [], []
    for entry in conversions:
        if entry["done"] < vdd / 2:
            raise spice_run.SimulationError(f"conversion of {entry['vd']:.6g} V has no done at its read time")
        code = code_of(entry, vdd, "b", 10)
        codes.append(code)
        errors.append(code - ideal_code(entry["vd"]))
    result["codes"] = codes
    result["dc_error_lsb"] = errors
    return result


def model_conversions(folder, values):
    """The model's trim code and its codes for the six inputs."""
    runs = model_bench.block_runs(folder, values)
    model = model_bench.converter(runs.parameters, values)
    code = int(model.calibrate()[0])
    inputs = np.array(INPUTS_LSB) * LSB
    return code, model.convert(values["vcm"] + inputs / 2, values["vcm"] - inputs / 2, code).tolist()


def model_errors(model_codes, codes):
    """Model code less the transistors' code, input by input."""
    if len(model_codes) != len(codes):
        raise spice_run.SimulationError(f"{len(model_codes)} model codes for {len(codes)} conversions")
    return [int(model) - int(transistors) for model, transistors in zip(model_codes, codes)]


def model_process(folder, values):
    """The model's trim code and codes in a child process, written to folder/result.txt; returns its pid."""
    def work():
        code, codes = model_conversions(folder, values)
        (folder / "result.txt").write_text(" ".join(str(int(c)) for c in [code, *codes]) + "\n")
    return spice_run.fork_child(folder, work)


def model_result(folder):
    words = (folder / "result.txt").read_text().split()
    if len(words) != 1 + len(INPUTS_LSB):
        raise spice_run.SimulationError(f"{folder / 'result.txt'} holds {len(words)} numbers")
    return int(words[0]), [int(word) for word in words[1:]]


def converted(session, plan, vcm, vdd, folder):
    """Work of one forked run: its input, the rest of the transient, then its records."""
    def work():
        for line in input_changes(plan, vcm):
            session.command(line)
        session.command("resume")
        for line in measures(plan, vdd, folder):
            session.command(line)
    return work


def main():
    header, netlist, folder = spice_run.signoff_files()
    vdd = float(spice_run.environ("SIGNOFF_VDD"))
    vrefp = float(spice_run.environ("SIGNOFF_VREFP"))
    vcm = float(spice_run.environ("SIGNOFF_VCM"))
    plans = part_schedules()
    if len({plan["stop"] for plan in plans}) != 1 or len({plan["starts"][0] for plan in plans}) != 1:
        raise spice_run.SimulationError("the forked runs must share their start edges and end")

    # the model on the same inputs, with its own block runs at this corner and sample, beside the runs
    values = {"vdd": vdd, "vrefp": vrefp, "vcm": vcm, "temp": float(spice_run.environ("SIGNOFF_TEMP"))}
    children = {model_process(folder / "model", values): folder / "model"}

    text = spice_run.deck("adc whole converter", header, netlist,
                          ["cells/sar_engine_io.spice", "cells/descant_adc.spice"],
                          Path(__file__).with_name("adc_fixture.sp").read_text()
                          + spice_run.step_control(FIRST_EDGE, PERIOD) + stimulus(plans[0], vcm), {})
    folders = [folder / f"part{index}" for index in range(len(plans))]
    fork_time = edge(FORK_EDGE)
    try:
        session = spice_run.Library(text, folder / "calibration", "adc")
        session.command("save " + SAVED)
        session.run_to(fork_time, first=f"tran 20n {plans[0]['stop']:.9g}")
        for plan, run_folder in zip(plans, folders):
            children[session.fork(run_folder, "adc", converted(session, plan, vcm, vdd, run_folder))] = run_folder
        session.close()
    except BaseException:
        spice_run.stop_children(children)
        raise
    spice_run.wait_children(children)
    outputs = [(run_folder / "adc.log").read_text(errors="replace") for run_folder in folders]
    model_code, codes = model_result(folder / "model")

    result = figures(outputs, vdd, vrefp, vcm)
    found, earliest, latest, race_total, points_total = [None] * len(INPUTS_LSB), [], [], 0, 0
    for index, (part, plan, part_folder) in enumerate(zip(PARTS, plans, folders)):
        start_rises = spice_run.rises(part_folder / START_FILE, vdd / 2)
        first, last = spice_run.check_starts(start_rises, FIRST_EDGE, PERIOD)
        earliest.append(first)
        latest.append(last)
        windows = [(edge(start), edge(start + CONVERSION_CYCLES)) for start in plan["starts"]]
        part_races = races(start_rises, spice_run.rises(part_folder / START_FILE, vdd / 2, falling=True),
                           spice_run.rises(part_folder / READY_FILE, vdd / 2), windows)
        for k, entry in zip(part, part_races):
            found[k] = entry
        race, points = time_points(part_folder, fork_time, vdd, index == 0)
        race_total += race
        points_total += points
    earliest, latest = min(earliest), max(latest)
    for error in result["dc_error_lsb"]:
        spice_run.figure("dc_error_lsb", error)
    for name in ("cal_cycles", "cal_trim_code", "cal_fail", "power_uw", "power_back_to_back_uw"):
        spice_run.figure(name, result[name])
    spice_run.figure("start_earliest_ns", earliest * 1e9)
    spice_run.figure("start_latest_ns", latest * 1e9)
    # each conversion's longest race and its timed-out decisions, in the order of the inputs
    for longest, timeouts, count in found:
        if count == 0:
            raise spice_run.SimulationError("a conversion's window holds no rise of START")
        spice_run.figure("race_longest_ns", longest * 1e9)
        spice_run.figure("timeouts", timeouts)
        spice_run.figure("decisions", count)
    # time points of calibration and every conversion, and those inside the race
    spice_run.figure("race_points", race_total)
    spice_run.figure("time_points", points_total)
    print("codes: " + " ".join(str(code) for code in result["codes"]))

    for error in model_errors(codes, result["codes"]):
        spice_run.figure("model_error_lsb", error)
    spice_run.figure("model_trim_code", model_code)
    print("model codes: " + " ".join(str(code) for code in codes))
    spice_run.figure("cpu_seconds", cpu_seconds.process_seconds())


if __name__ == "__main__":
    try:
        main()
    except spice_run.SimulationError as error:
        print(f"adc: {error}", file=sys.stderr)
        sys.exit(1)
