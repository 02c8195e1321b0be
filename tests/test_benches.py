import math
import os
import subprocess
import sys

import pytest

from benches import adc, cpu_seconds, offset, spice_run
from scripts import bench_cpu
from sweeps import curve_table, lean, tolerance_table


# trip search against a known band

def banded(lower, upper):
    def decide(value):
        if value < lower:
            return 0
        if value < upper:
            return None
        return 1
    return decide


@pytest.mark.parametrize("lower, upper", [(0.73, 1.55), (-1.9, -0.3), (0.42, 0.42), (-0.05, 0.6)])
def test_lower_edge_found_to_resolution(lower, upper):
    found_lower, (below_upper, above_upper), trials = offset.find_edges(banded(lower, upper))
    assert abs(found_lower - lower) <= 0.05 + 1e-9
    assert below_upper <= upper <= above_upper
    assert trials <= offset.MAX_TRIALS


def test_upper_edge_is_not_bisected():
    # a trip inside the first bracket costs two end trials and four halvings, whatever the band
    seen = []

    def decide(value):
        seen.append(value)
        return banded(-0.33, 0.12)(value)

    found_lower, (below_upper, above_upper), trials = offset.find_edges(decide)
    assert abs(found_lower + 0.33) <= 0.05 + 1e-9
    assert trials == 6
    assert above_upper - below_upper > offset.RESOLUTION_MV
    assert seen[:2] == [-offset.FIRST_BRACKET_MV, offset.FIRST_BRACKET_MV]


def test_only_the_failed_end_widens():
    seen = []

    def decide(value):
        seen.append(value)
        return banded(1.1, 1.3)(value)

    offset.find_edges(decide)
    first = offset.FIRST_BRACKET_MV
    assert seen[:4] == [-first, first, 2 * first, pytest.approx(1.5 * first)]


def test_swapped_sign_is_not_monotonic():
    def decide(value):
        return 1 if value < 0.3 else 0
    with pytest.raises(spice_run.SimulationError):
        offset.find_edges(decide)


def test_trip_outside_every_bracket_fails():
    with pytest.raises(spice_run.SimulationError):
        offset.find_edges(banded(100.0, 101.0))


def test_trip_beyond_first_bracket_is_found():
    found_lower, _, _ = offset.find_edges(banded(6.2, 6.2))
    assert abs(found_lower - 6.2) <= 0.05 + 1e-9


def test_decision_reads_ready_and_comp():
    base = {"cal_done": 1.8, "ready": 1.8, "comp": 1.8, "bit": 1.8}
    assert offset.decision(base, 1.8) == 1
    assert offset.decision(dict(base, comp=0.0, bit=0.0), 1.8) == 0
    assert offset.decision(dict(base, ready=0.0, comp=0.0, bit=1.8), 1.8) is None


def test_decision_catches_engine_disagreement():
    with pytest.raises(spice_run.SimulationError):
        offset.decision({"cal_done": 1.8, "ready": 0.0, "comp": 0.0, "bit": 0.0}, 1.8)
    with pytest.raises(spice_run.SimulationError):
        offset.decision({"cal_done": 0.0, "ready": 1.8, "comp": 1.8, "bit": 1.8}, 1.8)


def test_trim_code_bit_order():
    entry = {f"code{b}": 0.0 for b in range(5)}
    entry["code4"] = 1.8
    entry["code0"] = 1.8
    assert offset.trim_code(entry, 1.8) == 17


def test_pretrim_adds_applied_trim():
    # code 10 applies (31 - 20) = 11 units against the input
    assert offset.pretrim(0.2, 10, 0.64) == pytest.approx(0.2 + 11 * 0.64)
    assert offset.pretrim(0.2, 21, 0.64) == pytest.approx(0.2 - 11 * 0.64)


# converter figures

def test_ideal_code_transfer():
    assert adc.ideal_code(0.0) == 511
    assert adc.ideal_code(adc.LSB) == 512
    assert adc.ideal_code(-adc.LSB) == 510
    assert adc.ideal_code(0.49 * adc.LSB) == 511
    assert adc.ideal_code(0.51 * adc.LSB) == 512
    assert adc.ideal_code(2.0) == 1023
    assert adc.ideal_code(-2.0) == 0


def test_inputs_cover_the_transfer():
    # distance of each input from the middle of its code and from the nearest code transition, in LSB
    middle = [abs(n - round(n)) for n in adc.INPUTS_LSB]
    transition = [abs(n - (math.floor(n) + 0.5)) for n in adc.INPUTS_LSB]
    assert min(adc.INPUTS_LSB) <= -509 and max(adc.INPUTS_LSB) >= 509
    assert min(abs(n) for n in adc.INPUTS_LSB) <= 0.5
    assert min(middle) >= 0.15
    assert min(transition) <= 0.05
    assert adc.ideal_code(173.52 * adc.LSB) == 685


def test_cal_cycles_counts_edges():
    # reset released at 1.2 us, edges at 1.5, 2.5 ... ; cal_done just after the edge at 10.5 us
    assert adc.cal_cycles(1.2e-6, 10.503e-6) == 10
    assert adc.cal_cycles(1.2e-6, 1.503e-6) == 1
    with pytest.raises(spice_run.SimulationError):
        adc.cal_cycles(2e-6, 1e-6)


def test_power_sign_and_scale():
    volts = {"q_vdd": 1.8, "q_vrefp": 1.8, "q_vcm": 0.9}
    run = {"seconds": 10e-6, "q_vdd": -50e-12, "q_vrefp": -10e-12, "q_vcm": 0.0}
    idle = {"seconds": 1e-6, "q_vdd": -1e-12, "q_vrefp": 0.0, "q_vcm": 0.0}
    assert adc.power_uw(run, idle, 0, volts) == pytest.approx(10.8)
    # ten skipped idle cycles add 18 pJ over 10 us
    assert adc.power_uw(run, idle, 10, volts) == pytest.approx((108 + 18) / 20)
    swapped = dict(run, q_vdd=-10e-12, q_vrefp=-50e-12)
    assert adc.power_uw(swapped, idle, 0, volts) == pytest.approx(10.8)


def record_text(codes, inputs, first=True, trim="code4 1.8 code3 0 code2 0 code1 0 code0 1.8"):
    """One run's records: calibration, its two charge windows and its conversions."""
    lines = [f"record calibration t_reset 2.2e-6 t_cal 10.503e-6 fail 0 {trim}",
             "record charge window 1 seconds 1e-6 q_vdd -1e-12 q_vrefp 0 q_vrefn 0 q_vcm 0",
             f"record charge window 0 seconds {6e-6 if first else 4e-6} q_vdd {-30e-12 if first else -20e-12} "
             f"q_vrefp {-6e-12 if first else -4e-12} q_vrefn 0 q_vcm 0"]
    for k, (code, vd) in enumerate(zip(codes, inputs)):
        bits = " ".join(f"b{b} {1.8 if code >> b & 1 else 0}" for b in range(10))
        lines.append(f"record conversion index {k} vd {vd} done 1.8 {bits}")
    return "\n".join(lines)


def part_logs(codes, inputs, **second):
    return [record_text([codes[k] for k in part], [inputs[k] for k in part], first=index == 0,
                        **(second if index else {}))
            for index, part in enumerate(adc.PARTS)]


def test_figures_from_records():
    inputs = [n * adc.LSB for n in adc.INPUTS_LSB]
    codes = [adc.ideal_code(vd) for vd in inputs]
    codes[2] += 2
    codes[4] -= 1
    result = adc.figures(part_logs(codes, inputs), 1.8, 1.8, 0.9)
    assert result["dc_error_lsb"] == [0, 0, 2, 0, -1, 0]
    assert result["codes"] == codes
    assert result["cal_cycles"] == 9
    assert result["cal_trim_code"] == 17
    # the runs' windows add up: 5 pJ from vdd and 1 pJ from vrefp a microsecond in every run
    assert result["power_back_to_back_uw"] == pytest.approx(10.8)
    seconds = 6 + 4 * (len(adc.PARTS) - 1)
    missing = adc.schedule()["missing_idle_cycles"]
    assert result["power_uw"] == pytest.approx((10.8 * seconds + 1.8 * missing) / (seconds + missing))


def test_runs_that_calibrate_differently_fail():
    inputs = [n * adc.LSB for n in adc.INPUTS_LSB]
    codes = [adc.ideal_code(vd) for vd in inputs]
    logs = part_logs(codes, inputs, trim="code4 1.8 code3 0 code2 0 code1 0 code0 0")
    with pytest.raises(spice_run.SimulationError):
        adc.figures(logs, 1.8, 1.8, 0.9)


def test_missing_conversion_fails():
    inputs = [n * adc.LSB for n in adc.INPUTS_LSB]
    logs = part_logs([511] * 6, inputs)
    logs[1] = record_text([511] * 2, inputs[3:5], first=False)
    with pytest.raises(spice_run.SimulationError):
        adc.figures(logs, 1.8, 1.8, 0.9)
    with pytest.raises(spice_run.SimulationError):
        adc.figures(logs[:1], 1.8, 1.8, 0.9)


def test_parts_cover_every_input_once_and_share_calibration():
    assert sorted(k for part in adc.PARTS for k in part) == list(range(len(adc.INPUTS_LSB)))
    plans = adc.part_schedules()
    # windows of all runs add up to the one run's: calibration once, then six conversions
    whole = adc.schedule()
    seconds = sum(end - begin for begin, end in (plan["run"] for plan in plans))
    assert seconds == pytest.approx(whole["run"][1] - whole["run"][0])
    assert plans[0]["run"][0] == adc.RESET_RELEASE
    assert all(plan["run"][0] > adc.edge(adc.IDLE_EDGE + 1) for plan in plans[1:])
    # every run forks from the same transient, so they share start edges and end
    assert len({plan["stop"] for plan in plans}) == 1 and len({tuple(plan["starts"]) for plan in plans}) == 1
    # the fork comes after the edge that ends calibration and before the idle cycle
    assert adc.edge(10) < adc.edge(adc.FORK_EDGE) < adc.edge(adc.IDLE_EDGE)
    deck = adc.stimulus(plans[0], 0.9).split("\n")
    assert float(deck[0].split()[-1]) == pytest.approx(0.9 + adc.INPUTS_LSB[0] * adc.LSB / 2)
    assert float(deck[1].split()[-1]) == pytest.approx(0.9 - adc.INPUTS_LSB[0] * adc.LSB / 2)
    assert adc.input_changes(plans[0], 0.9) == []
    changes = adc.input_changes(plans[3], 0.9)
    assert changes[0].startswith("alter vinp dc") and changes[1].startswith("alter vinm dc")
    assert float(changes[0].split()[-1]) == pytest.approx(0.9 + adc.INPUTS_LSB[3] * adc.LSB / 2)
    assert float(changes[1].split()[-1]) == pytest.approx(0.9 - adc.INPUTS_LSB[3] * adc.LSB / 2)


def test_time_points_count_the_shared_part_once(tmp_path):
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    start = [0.0, 1.8, 1.8, 0.0, 1.8, 1.8]
    ready = [0.0, 0.0, 1.8, 0.0, 0.0, 0.0]
    (tmp_path / adc.START_FILE).write_text("\n".join(f"{t} {v}" for t, v in zip(times, start)))
    (tmp_path / adc.READY_FILE).write_text("\n".join(f"{t} {v}" for t, v in zip(times, ready)))
    assert adc.time_points(tmp_path, 2.5, 1.8, True) == (3, 6)
    assert adc.time_points(tmp_path, 2.5, 1.8, False) == (2, 3)
    (tmp_path / adc.READY_FILE).write_text("\n".join(f"{t} {v}" for t, v in zip(times[:-1], ready)))
    with pytest.raises(spice_run.SimulationError):
        adc.time_points(tmp_path, 2.5, 1.8, False)


def test_garbled_record_fails():
    with pytest.raises(spice_run.SimulationError):
        spice_run.records("record trial ready 1.8 comp", "trial")
    with pytest.raises(spice_run.SimulationError):
        spice_run.records("record trial ready high", "trial")


def test_missing_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice_run.SimulationError):
        spice_run.signoff_files()


# ngspice sessions on a circuit with a known answer

RC = """* rc step
Vin in 0 dc 0
R1 in out 1k
C1 out 0 1n
"""


def test_session_pauses_alters_and_measures(tmp_path):
    session = spice_run.Session(RC + ".end\n", tmp_path, "rc")
    try:
        session.command("save v(out)")
        session.run_to(2e-6, first="tran 10n 10e-6")
        assert session.value("early", "find v(out) at=1.9e-6") == pytest.approx(0.0, abs=1e-6)
        session.command("alter vin dc = 1")
        session.run_to(3e-6)
        # one time constant after the step
        assert session.value("late", "find v(out) at=3e-6") == pytest.approx(1 - 2.718281828 ** -1, abs=5e-3)
        with pytest.raises(spice_run.SimulationError):
            session.value("missing", "find v(nothere) at=1e-6")
        # a pause past the end of the transient is never met
        with pytest.raises(spice_run.SimulationError):
            session.run_to(20e-6)
    finally:
        session.close()


FORKED = """
import os, sys
sys.path.insert(0, sys.argv[1])
from pathlib import Path
from benches import spice_run
folder = Path(sys.argv[2])
session = spice_run.Library(sys.argv[3], folder, "rc")
session.command("save v(out)")
session.run_to(2e-6, first="tran 10n 4e-6")
def step(level, name):
    def work():
        session.command(f"alter vin dc = {level}")
        session.command("resume")
        for line in session.command("meas tran late find v(out) at=3e-6"):
            if line.startswith("late"):
                (folder / name / "late.txt").write_text(line.split("=")[1])
    return work
def broken():
    session.command("meas tran missing find v(nothere) at=1e-6")
children = {session.fork(folder / name, "rc", step(level, name)): folder / name
            for name, level in (("one", 1), ("two", 2))}
spice_run.wait_children(children)
try:
    spice_run.wait_children({session.fork(folder / "bad", "rc", broken): folder / "bad"})
except spice_run.SimulationError as error:
    print("failed as expected:", error)
"""


def test_library_forks_a_paused_transient(tmp_path):
    done = subprocess.run([sys.executable, "-c", FORKED, str(spice_run.ROOT), str(tmp_path), RC + ".end\n"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    # each child steps the source at 2 us and reads one time constant later
    assert float((tmp_path / "one" / "late.txt").read_text()) == pytest.approx(1 - math.exp(-1), abs=5e-3)
    assert float((tmp_path / "two" / "late.txt").read_text()) == pytest.approx(2 * (1 - math.exp(-1)), abs=1e-2)
    assert "failed as expected" in done.stdout and "nothere" in done.stdout


def test_forked_child_reports_its_failure(tmp_path):
    good = spice_run.fork_child(tmp_path / "good", lambda: (tmp_path / "good" / "out.txt").write_text("7"))
    spice_run.wait_children({good: tmp_path / "good"})
    assert (tmp_path / "good" / "out.txt").read_text() == "7"

    def broken():
        raise spice_run.SimulationError("no such vector")
    bad = spice_run.fork_child(tmp_path / "bad", broken)
    with pytest.raises(spice_run.SimulationError, match="no such vector"):
        spice_run.wait_children({bad: tmp_path / "bad"})


def test_batch_run_reports_ngspice_errors(tmp_path):
    good = RC + ".control\ntran 10n 2u\nmeas tran v_end find v(out) at=2u\necho \"record rc v $&v_end\"\n.endc\n.end\n"
    output = spice_run.run(good, tmp_path, "good")
    assert spice_run.records(output, "rc")[0]["v"] == pytest.approx(0.0, abs=1e-6)
    bad = RC + ".control\ntran 10n 2u\nmeas tran v_end find v(nothere) at=2u\n.endc\n.end\n"
    with pytest.raises(spice_run.SimulationError):
        spice_run.run(bad, tmp_path, "bad")


def test_step_control_window(tmp_path):
    # clock edges at 0.5 us + n us; the source is a sine inside the window and zero outside it
    begin, end = spice_run.STEP_WINDOW
    probes = {"before": 1.4e-6, "inside": 1.5e-6 + begin + spice_run.STEP_PERIOD / 4, "after": 1.5e-6 + end + 100e-9}
    lines = [f"meas tran {name} find v(step_control) at={time:.12g}" for name, time in probes.items()]
    text = (RC + spice_run.step_control(0.5e-6, 1e-6) + ".control\ntran 0.5n 2u\n" + "\n".join(lines)
            + '\necho "record step before $&before inside $&inside after $&after"\n.endc\n.end\n')
    found = spice_run.records(spice_run.run(text, tmp_path, "step"), "step")[0]
    assert found["before"] == pytest.approx(0.0, abs=1e-9)
    assert found["inside"] == pytest.approx(1.0, abs=0.02)
    assert found["after"] == pytest.approx(0.0, abs=1e-9)


def test_race_points_count_only_the_race(tmp_path):
    # START rises at 100 ns, ready at 300 ns: with 1 ns steps about 200 of the 500 or so points lie between
    text = ("* race points\nVs start 0 pwl(0 0 100n 0 101n 1.8)\nVr ready 0 pwl(0 0 300n 0 301n 1.8)\n"
            "Rs start 0 1k\nRr ready 0 1k\n.control\nsave v(start) v(ready)\ntran 1n 500n 0 1n\n"
            + "\n".join(spice_run.race_points("start", "ready", 0.9)) + "\n.endc\n.end\n")
    points = spice_run.records(spice_run.run(text, tmp_path, "points"), "points")[0]
    assert 190 <= points["race"] <= 210 and 490 <= points["all"] <= 560


def test_falls_of_a_wrdata_file(tmp_path):
    points = [(0, 0), (1e-6, 0), (1.002e-6, 1.8), (2e-6, 1.8), (2.002e-6, 0)]
    path = tmp_path / "start.txt"
    path.write_text("".join(f" {t:.10e}  {v:.10e} \n" for t, v in points))
    assert spice_run.rises(path, 0.9) == pytest.approx([1.001e-6])
    assert spice_run.rises(path, 0.9, falling=True) == pytest.approx([2.001e-6])


def test_races_longest_and_timeouts():
    # two windows: decided races of 100 and 250 ns and one timeout, then one race of 40 ns
    rises = [1.1e-6, 2.1e-6, 3.1e-6, 11.1e-6]
    falls = [2.01e-6, 3.01e-6, 4.01e-6, 12.01e-6]
    ready = [1.2e-6, 2.35e-6, 11.14e-6]
    found = adc.races(rises, falls, ready, [(1e-6, 10e-6), (10e-6, 20e-6)])
    assert [count for _, _, count in found] == [3, 1]
    assert [timeouts for _, timeouts, _ in found] == [1, 0]
    assert [longest for longest, _, _ in found] == pytest.approx([250e-9, 40e-9])


def test_race_that_never_ends_fails():
    with pytest.raises(spice_run.SimulationError):
        adc.races([1.1e-6], [], [1.2e-6], [(1e-6, 2e-6)])


def test_start_rises_inside_the_window(tmp_path):
    # START low, rising through 0.9 V 80 ns after the edge at 1.5 us and 120 ns after the one at 2.5 us
    points = [(0, 0), (1.579e-6, 0), (1.581e-6, 1.8), (1.6e-6, 0), (2.619e-6, 0), (2.621e-6, 1.8)]
    path = tmp_path / "start.txt"
    path.write_text("".join(f" {t:.10e}  {v:.10e} \n" for t, v in points))
    times = spice_run.rises(path, 0.9)
    assert times == pytest.approx([1.58e-6, 2.62e-6])
    earliest, latest = spice_run.check_starts(times, 0.5e-6, 1e-6)
    assert earliest == pytest.approx(80e-9) and latest == pytest.approx(120e-9)


def test_start_outside_the_window_fails():
    end = spice_run.STEP_WINDOW[1]
    with pytest.raises(spice_run.SimulationError):
        spice_run.check_starts([3.5e-6 + end - spice_run.START_MARGIN / 2], 0.5e-6, 1e-6)
    with pytest.raises(spice_run.SimulationError):
        spice_run.check_starts([3.5e-6 + 2e-9], 0.5e-6, 1e-6)
    with pytest.raises(spice_run.SimulationError):
        spice_run.check_starts([], 0.5e-6, 1e-6)


def test_edges_with_inexact_inputs():
    # the fixture applies its input through measured plates, so it lands near the request
    decide = banded(0.37, 0.37)

    def inexact(value):
        applied = value + 0.013
        return applied, decide(applied)

    found_lower, _, _ = offset.find_edges(inexact)
    assert abs(found_lower - 0.37) <= 0.05 + 1e-9


# CPU time of the bench runs

def test_cpu_of_an_ancestor(tmp_path):
    ticks = os.sysconf("SC_CLK_TCK")
    # a made-up process tree: 40 (sh) under 30 (ngspice) under 20 (python)
    for pid, name, parent, user, system in ((40, "sh", 30, 1, 0), (30, "ngspice", 20, 3 * ticks, ticks),
                                            (20, "python3 x", 1, 9 * ticks, 0)):
        (tmp_path / str(pid)).mkdir()
        fields = ["S", str(parent)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 5
        (tmp_path / str(pid) / "stat").write_text(f"{pid} ({name}) " + " ".join(fields) + "\n")
    assert cpu_seconds.ancestor_seconds("ngspice", pid=40, root=tmp_path) == pytest.approx(4.0)
    assert cpu_seconds.ancestor_seconds("python3 x", pid=40, root=tmp_path) == pytest.approx(9.0)
    with pytest.raises(RuntimeError):
        cpu_seconds.ancestor_seconds("verilator", pid=40, root=tmp_path)


def test_cpu_of_this_process_counts_children():
    before = cpu_seconds.process_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    assert cpu_seconds.process_seconds() > before


def write_run(folder, log, text):
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_bench_cpu_sums_runs(tmp_path):
    write_run(tmp_path / "spec/offset/tt", "command.log", "offset_mv = 0.1\ncpu_seconds = 120\n")
    write_run(tmp_path / "spec/offset/tt_sample_1", "command.log", "cpu_seconds = 60.5\n")
    write_run(tmp_path / "spec/epc_delay/ss_cold", "run.log", "cpu_seconds = 3\nt_decide_ns = 80\ncpu_seconds = 30\n")
    totals = bench_cpu.bench_seconds(tmp_path)
    assert totals == {"epc_delay": (1, 30.0), "offset": (2, 180.5)}
    assert "| all | 3 | 3.5 |" in bench_cpu.table(totals)


def test_bench_cpu_fails_on_a_run_without_figure(tmp_path):
    write_run(tmp_path / "spec/adc/tt", "command.log", "cpu_seconds = 900\n")
    write_run(tmp_path / "spec/adc/ff_hot", "command.log", "adc: ngspice exited 1\n")
    with pytest.raises(bench_cpu.MissingFigure):
        bench_cpu.bench_seconds(tmp_path)
    with pytest.raises(bench_cpu.MissingFigure):
        bench_cpu.bench_seconds(tmp_path / "nothere")


# comparator curve table

def curve_log(root, corner, swept, text):
    folder = curve_table.run_folder(root, corner, swept)
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_curve_run_folder_follows_signoff_names(tmp_path):
    folder = curve_table.run_folder(tmp_path, "tt", {"vdiff": "-100u", "release": "50n", "reltol": "30u"})
    assert folder.name == "tt_release_50n_reltol_30u_vdiff_-100u"
    # signoff writes a plain number as a float
    folder = curve_table.run_folder(tmp_path, "ss_cold", {"release": "1", "reltol": "1e-4", "vdiff": "1m"})
    assert folder.name == "ss_cold_release_1.0_reltol_0.0001_vdiff_1m"


def test_curve_rows_decided_and_timed_out(tmp_path):
    curve_log(tmp_path, "tt", {"vdiff": "1m"},
              "vdiff_mv = 1\ntimed_out = 0\nenergy_pj = 12.9\nt_decide_ns = 57.2\ndecision = 1\ncpu_seconds = 14\n")
    curve_log(tmp_path, "tt", {"vdiff": "-20u"}, "vdiff_mv = -0.02\ntimed_out = 1\nenergy_pj = 846.7\ncpu_seconds = 170\n")
    decided, error = curve_table.row(tmp_path, "tt", {"vdiff": "1m"})
    assert error is None
    assert decided["status"] == "decided" and decided["t_decide_ns"] == "57.2" and decided["decision"] == "1"
    timed_out, error = curve_table.row(tmp_path, "tt", {"vdiff": "-20u"})
    assert error is None
    assert timed_out["status"] == "timed out" and "t_decide_ns" not in timed_out


def test_curve_rows_missing_or_garbled_fail(tmp_path):
    curve_log(tmp_path, "ss_cold", {"vdiff": "1m"}, "vdiff_mv = 1\ntimed_out = 0\nenergy_pj = 12.9\ncpu_seconds = 9\n")
    curve_log(tmp_path, "ss_cold", {"vdiff": "2m"},
              "vdiff_mv = 2\ntimed_out = 0\nenergy_pj = nan?\nt_decide_ns = 40\ndecision = 1\ncpu_seconds = 9\n")
    for vdiff in ("1m", "2m", "5m"):
        entry, error = curve_table.row(tmp_path, "ss_cold", {"vdiff": vdiff})
        assert error is not None and entry["status"] == "failed"


def test_curve_sweep_is_every_combination():
    runs = curve_table.sweep([("release", ["1", "50n"]), ("vdiff", ["1m", "-1m", "20u"])])
    assert len(runs) == 6 and {"release": "50n", "vdiff": "20u"} in runs


# pre-trim lean

EPC_NETLIST = """.subckt epc inp inm start ready comp vdd vss
X1 xi0_nd inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X2 xc1_nd inm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X3 vdd inp xi0_pu vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
X4 vdd inm xc1_pu vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
X5 r0 r9 xi0_pu vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
X6 r1 r0 xc1_pu vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3
X7 r0 r9 xi0_ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
X8 xi0_ns start xi0_nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
X9 r1 r0 xc1_nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
X10 n0 r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt other a
X1 a inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
"""


def test_lean_groups_ring_devices(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EPC_NETLIST)
    devices = lean.ring_devices(netlist)
    assert devices["x1"] == ("nfet_limiter", "inp") and devices["x2"] == ("nfet_limiter", "inm")
    assert devices["x5"] == ("pfet_switch", "inp") and devices["x6"] == ("pfet_switch", "inm")
    assert devices["x7"] == ("nfet_switch", "inp") and devices["x9"] == ("nfet_switch", "inm")
    assert "x8" not in devices and "x10" not in devices and len(devices) == 8


def test_lean_empty_group_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EPC_NETLIST.replace("X2 xc1_nd inm", "X2 xc1_nd vss"))
    with pytest.raises(lean.ListingError):
        lean.ring_devices(netlist)


def test_lean_regression_finds_known_weights():
    rows = []
    for k in range(12):
        row = {"nfet_limiter": math.sin(k), "pfet_limiter": math.cos(3 * k), "pfet_switch": (k % 5) - 2.0,
               "nfet_switch": math.sin(2.7 * k + 1)}
        row["pretrim_offset_mv"] = -0.3 + 1.0 * row["nfet_limiter"] + 0.2 * row["pfet_switch"] - 0.5 * row["nfet_switch"]
        rows.append(row)
    intercept, weights, rms = lean.regress(rows)
    assert intercept == pytest.approx(-0.3)
    assert weights["nfet_limiter"] == pytest.approx(1.0) and weights["pfet_switch"] == pytest.approx(0.2)
    assert weights["nfet_switch"] == pytest.approx(-0.5) and abs(weights["pfet_limiter"]) < 1e-9
    assert rms < 1e-9


def test_lean_differences_are_inp_less_inm():
    devices = {"a": ("nfet_limiter", "inp"), "b": ("nfet_limiter", "inm"), "c": ("pfet_limiter", "inp"),
               "d": ("pfet_limiter", "inm"), "e": ("pfet_switch", "inp"), "f": ("pfet_switch", "inm"),
               "g": ("nfet_switch", "inp"), "h": ("nfet_switch", "inm")}
    found = {"a": 0.004, "b": 0.001, "c": 0.0, "d": 0.002, "e": 0.0, "f": 0.0, "g": 0.0, "h": 0.0}
    result = lean.differences(devices, found)
    assert result["nfet_limiter"] == pytest.approx(3.0) and result["pfet_limiter"] == pytest.approx(-2.0)


def test_lean_pretrim_missing_or_twice_fails(tmp_path):
    (tmp_path / "command.log").write_text("offset_mv = 0.1\n")
    with pytest.raises(lean.ListingError):
        lean.pretrim(tmp_path)
    (tmp_path / "command.log").write_text("pretrim_offset_mv = 0.1\npretrim_offset_mv = 0.2\n")
    with pytest.raises(lean.ListingError):
        lean.pretrim(tmp_path)


# tolerance study

def decided(time, sign=1):
    return {"status": "decided", "t_decide_ns": str(time), "decision": str(sign)}


TIMED_OUT = {"status": "timed out"}


def test_tolerance_picks_loosest_converged_setting():
    cases = {("tt", "driven", "100u"): {"a": TIMED_OUT, "b": decided(175), "c": decided(210), "d": decided(216)},
             ("tt", "driven", "-1m"): {"a": decided(60, -1), "b": decided(61, -1), "c": decided(62, -1),
                                       "d": decided(62, -1)}}
    chosen, verdicts = tolerance_table.choose(cases, ["a", "b", "c", "d"])
    assert chosen == "c"
    assert verdicts[0][2] == [("tt", "driven", "100u")]
    assert verdicts[1][3] == pytest.approx(35 / 210 * 100)


def test_tolerance_worst_move_in_either_order():
    for first, second in ((decided(100), decided(50)), (decided(50), decided(100))):
        cases = {("tt", "driven", "1m"): {"a": decided(100), "b": decided(100)},
                 ("ss_cold", "floating", "1m"): {"a": first, "b": second}}
        differing, (move, case) = tolerance_table.compare(cases, "a", "b")
        assert not differing and case == ("ss_cold", "floating", "1m")
        assert move == pytest.approx(50.0 if first["t_decide_ns"] == "50" else 100.0)


def test_tolerance_sign_change_or_timeout_differs():
    cases = {("tt", "floating", "20u"): {"a": decided(300, -1), "b": decided(300, 1)},
             ("tt", "floating", "50u"): {"a": TIMED_OUT, "b": TIMED_OUT}}
    differing, _ = tolerance_table.compare(cases, "a", "b")
    assert differing == [("tt", "floating", "20u"), ("tt", "floating", "50u")]
    chosen, _ = tolerance_table.choose(cases, ["a", "b"])
    assert chosen is None


def test_tolerance_failed_run_fails():
    cases = {("tt", "driven", "1m"): {"a": {"status": "failed"}, "b": decided(60)}}
    with pytest.raises(ValueError):
        tolerance_table.compare(cases, "a", "b")


def test_tolerance_run_names_parse():
    corner, swept = tolerance_table.parse("ss_cold_chgtol_1e-16_release_1.0_reltol_100u_vdiff_-20u")
    assert corner == "ss_cold" and swept == {"chgtol": "1e-16", "release": "1.0", "reltol": "100u", "vdiff": "-20u"}
    assert tolerance_table.label(swept) == "reltol 100u chgtol 1e-16"
    corner, swept = tolerance_table.parse("tt_release_50n_tmax_20p_vdiff_1m")
    assert tolerance_table.label(swept) == "reltol 1m chgtol 1e-14 tmax 20p"
    corner, swept = tolerance_table.parse("tt_chgtol_1e-14_race_100p_release_50n_reltol_1m_vdiff_20u")
    assert tolerance_table.label(swept) == "reltol 1m chgtol 1e-14 race 100p"
    assert tolerance_table.parse("ff_hot_release_1.0_vdiff_1m") is None
    assert tolerance_table.parse("tt_release_1.0_gain_3_vdiff_1m") is None


def test_tolerance_converged_down_to_an_input():
    cases = {("ss_cold", "driven", "20u"): {"a": decided(600), "b": decided(900)},
             ("ss_cold", "driven", "-50u"): {"a": decided(540), "b": decided(560)},
             ("ss_cold", "driven", "1m"): {"a": decided(96), "b": decided(97)},
             ("tt", "driven", "20u"): {"a": TIMED_OUT, "b": decided(300)}}
    assert tolerance_table.converged_down_to(cases, "a", "b", "ss_cold") == pytest.approx(50e-6)
    assert tolerance_table.converged_down_to(cases, "a", "b", "tt") is None
    assert tolerance_table.magnitude("-50u") == pytest.approx(50e-6) and tolerance_table.magnitude("1m") == 1e-3


def test_tolerance_runs_stopped_at_the_run_limit(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("epc_curve ss_cold chgtol=1e-14 race=30p release=50n reltol=1m vdiff=20u: ngspice had not "
                   "finished after 30 minutes (patience = 3 triples every time-out); see run.log\n"
                   "epc_curve tt chgtol=1e-14 release=1.0 vdiff=1m: t_decide_ns=74\n")
    found = tolerance_table.stopped([log])
    assert found == {"ss_cold chgtol=1e-14 race=30p release=50n reltol=1m vdiff=20u"}
    swept = {"vdiff": "20u", "reltol": "1m", "release": "50n", "race": "30p", "chgtol": "1e-14"}
    assert tolerance_table.describe("ss_cold", swept) in found
    assert tolerance_table.outcome({"status": "run limit"}) == 0
