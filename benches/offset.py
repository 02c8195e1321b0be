"""Trip point of the calibrated comparator: one calibration, then a bisection over decisions of its conversions."""

import math
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import cpu_seconds, spice_run

PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
FIRST_CONVERSION = 11  # rising edge that takes the first request and registers the trim code
CONVERSION_CYCLES = 12
TRIALS_PER_CONVERSION = 9
RESOLUTION_MV = 0.1
# 1.56 mV halves to 0.0975 mV in four trials, with room for inputs that land a little off their request
FIRST_BRACKET_MV = 0.78
WIDENINGS = 4
MAX_TRIALS = 40
GAIN_STEP_MV = 100.0
LAST_MV = 1000.0       # input of the tenth decision, which no trial reads
START_FILE = "start.txt"


def edge(index):
    return FIRST_EDGE + index * PERIOD


class Fixture:
    """Calibration once, then back-to-back conversions whose first nine decisions are trials.

    Each trial sets the load bottom plates while the engine has just read the previous decision and START is
    still low. The trial's input is taken from the top plates themselves just before START rises, less their
    differential at the first decision edge with no input, and referred to the input by the plates' gain. The
    kickback that earlier decisions left on the floating plates is so part of the measured input, and the trip
    point is that of a first decision.
    """

    def __init__(self, session, vdd, vcm):
        self.session, self.vdd, self.vcm, self.half = session, vdd, vcm, vdd / 2
        self.trials, self.slot, self.conversion, self.bottom_mv = [], 0, -1, 0.0
        session.command("save v(clk) v(top_p) v(top_n) v(ready) v(ready_engine) v(comp) v(cmp) v(ring_start) v(cal_done) "
                        + " ".join(f"v(d{b}_i)" for b in range(10)) + " " + " ".join(f"v(trim{b})" for b in range(5)))
        last = edge(FIRST_CONVERSION + (MAX_TRIALS // TRIALS_PER_CONVERSION + 2) * CONVERSION_CYCLES)
        first = edge(FIRST_CONVERSION) + 0.2 * PERIOD
        session.run_to(first, first=f"tran 20n {last:.9g}")
        t1 = session.value("t_trial1", f"when v(cmp)={self.half} rise=1")
        step = lambda node: (self.at(node, t1 + 30e-9) - self.at(node, t1 - 20e-9))
        # the first trim trial moves both top plates by 16 units
        self.unit_top = (step("top_p") + step("top_n")) / 2 / 16
        # ring reset after a decision edge, from the second trim trial
        second = FIRST_EDGE + (math.floor((t1 - FIRST_EDGE) / PERIOD) + 1) * PERIOD
        fall = session.value("reset_fall", f"when v(ring_start)={self.half} fall=1 td={second:.12g}")
        rise = session.value("reset_rise", f"when v(ring_start)={self.half} rise=1 td={fall:.12g}")
        self.set_delay = fall - second + 0.25 * (rise - fall)
        self.code = trim_code({f"code{b}": self.at(f"trim{b}", first) for b in range(5)}, vdd)
        self.cal_done = self.at("cal_done", first)
        self.gain = None

    def at(self, node, time):
        return self.session.value("probe", f"find v({node}) at={time:.12g}")

    def diff(self, time):
        return self.at("top_n", time) - self.at("top_p", time)

    def bottoms(self, value_mv):
        self.bottom_mv = value_mv
        self.session.command(f"alter vbp dc = {self.vcm - value_mv * 5e-4:.9g}")
        self.session.command(f"alter vbn dc = {self.vcm + value_mv * 5e-4:.9g}")

    def decision_edge(self, slot):
        """Rising edge that starts decision D(slot) of the present conversion (slot 1 to 10)."""
        return FIRST_CONVERSION + self.conversion * CONVERSION_CYCLES + 1 + slot

    def begin_conversion(self):
        """Paused in S1 with the top plates on vcm: zero the input, measure the gain once, stop at D1."""
        self.conversion += 1
        session, s2 = self.session, edge(FIRST_CONVERSION + self.conversion * CONVERSION_CYCLES + 1)
        self.bottoms(0.0)
        if self.gain is None:
            session.run_to(s2 + 0.6 * PERIOD)
            before = self.diff(s2 + 0.6 * PERIOD)
            self.bottoms(GAIN_STEP_MV)
            session.run_to(s2 + 0.8 * PERIOD)
            self.gain = (self.diff(s2 + 0.8 * PERIOD) - before) / (GAIN_STEP_MV * 1e-3)
            self.bottoms(0.0)
        d1 = edge(self.decision_edge(1))
        session.run_to(d1 + 10e-9)
        self.zero = self.diff(d1 + 9.5e-9)
        self.slot = 1

    def decide(self, value_mv):
        if len(self.trials) >= MAX_TRIALS:
            raise spice_run.SimulationError(f"more than {MAX_TRIALS} trials")
        if self.slot == 0:
            self.begin_conversion()
        session, slot = self.session, self.slot
        start = edge(self.decision_edge(slot))

        # The reset that follows a timeout kicks the plates unlike one that follows a collapse, so the
        # input is read and set a quarter of the way into the reset pulse, when the ring is in reset.
        settle = start + self.set_delay
        if settle < start + 10.5e-9:
            raise spice_run.SimulationError(f"ring reset {self.set_delay * 1e9:.1f} ns after the edge is too early")
        session.run_to(settle)
        now = (self.diff(settle) - self.zero) / self.gain * 1e3
        self.bottoms(self.bottom_mv + value_mv - now)

        following = edge(self.decision_edge(slot + 1))
        session.run_to(following + 10e-9)
        rise = session.value("start_rise", f"when v(ring_start)={self.half} rise=1 td={start:.12g}")
        # what the engine read: its delayed ready and comp where the clock crossed the bridges' threshold
        sampled = session.value("clk_cross", f"when v(clk)={self.half} rise=1 td={following - 5e-9:.12g}")
        entry = {"cal_done": self.cal_done,
                 "ready": self.at("ready_engine", sampled),
                 "comp": self.at("comp", sampled),
                 "bit": self.at(f"d{10 - slot}_i", following + 10e-9)}
        applied = (self.diff(rise - 3e-9) - self.zero) / self.gain * 1e3
        self.trials.append((applied, entry))

        if slot == TRIALS_PER_CONVERSION:
            self.bottoms(LAST_MV)
            session.run_to(edge(self.decision_edge(11)) + 0.2 * PERIOD)
            self.slot = 0
        else:
            self.slot = slot + 1
        return applied, decision(entry, self.vdd)


def decision(entry, vdd):
    """0 or 1 for a decided first bit, None for a timeout; the engine's own bit must agree (a timeout keeps it)."""
    high = vdd / 2
    if entry["cal_done"] < high:
        raise spice_run.SimulationError("calibration had not ended just after the edge that takes the first request")
    decided = entry["ready"] > high
    value = (1 if entry["comp"] > high else 0) if decided else None
    kept = entry["bit"] > high
    if kept != (value != 0):
        raise spice_run.SimulationError(f"engine bit {int(kept)} disagrees with ready/comp ({entry})")
    return value


def trim_code(entry, vdd):
    return sum(1 << bit for bit in range(5) if entry[f"code{bit}"] > vdd / 2)


def find_edges(decide, resolution=RESOLUTION_MV, bracket=FIRST_BRACKET_MV, widenings=WIDENINGS,
               max_trials=MAX_TRIALS):
    """Bracket the lower edge of the timed-out band of a monotonic decision to the resolution.

    decide(v) gives 0 below the band, None inside it and 1 above it. The engine's bit changes at the lower edge,
    since a timeout keeps the bit, so only that edge is bisected. A timed-out trial costs a whole cycle of ring
    activity, so the upper edge is only bracketed by the trials already made. Returns the lower edge, the bracket
    (highest input that did not decide 1, lowest that did) of the upper edge, and the number of trials.
    """
    results = {}

    def at(value):
        """decide(value) may return (the input it really applied, result)."""
        if len(results) >= max_trials:
            raise spice_run.SimulationError(f"no bracket after {max_trials} trials")
        outcome = decide(value)
        applied, result = outcome if isinstance(outcome, tuple) else (value, outcome)
        results[round(applied, 6)] = result
        return result

    for wanted, start in ((0, -bracket), (1, bracket)):
        value = start
        for _ in range(widenings + 1):
            if at(value) == wanted:
                break
            value *= 2
        else:
            raise spice_run.SimulationError(f"no decision of {wanted} within +-{abs(value) / 2:g} mV")

    def brackets():
        zeros = [v for v, r in results.items() if r == 0]
        ones = [v for v, r in results.items() if r == 1]
        others = [v for v, r in results.items() if r != 0]
        below_one = [v for v, r in results.items() if r != 1]
        lower = (max(zeros), min(others))
        upper = (max(below_one), min(ones))
        if lower[0] > lower[1] or upper[0] > upper[1]:
            raise spice_run.SimulationError(f"decisions are not monotonic in the input: {sorted(results.items())}")
        return lower, upper

    lower, upper = brackets()
    while lower[1] - lower[0] > resolution:
        at((lower[0] + lower[1]) / 2)
        lower, upper = brackets()
    return sum(lower) / 2, upper, len(results)


def main():
    header, netlist, folder = spice_run.signoff_files()
    vdd = float(spice_run.environ("SIGNOFF_VDD"))
    vcm = float(spice_run.environ("SIGNOFF_VCM"))
    body = (Path(__file__).with_name("offset_fixture.sp").read_text() + spice_run.step_control(FIRST_EDGE, PERIOD)
           )
    text = spice_run.deck("offset calibrated trip point", header, netlist, ["cells/sar_engine_io.spice"], body,
                          {"t_start": edge(FIRST_CONVERSION) - 0.3 * PERIOD})
    session = spice_run.Session(text, folder, "offset")
    try:
        fixture = Fixture(session, vdd, vcm)
        lower, upper, trials = find_edges(fixture.decide)
        session.command(f"wrdata {START_FILE} v(ring_start)")
        printed = [line for command in spice_run.race_points("ring_start", "ready", vdd / 2)
                   for line in session.command(command)]
        points = spice_run.records("\n".join(printed), "points")
        if len(points) != 1:
            raise spice_run.SimulationError(f"expected 1 points record, got {len(points)}")
    finally:
        session.close()
    earliest, latest = spice_run.check_starts(spice_run.rises(folder / START_FILE, vdd / 2), FIRST_EDGE, PERIOD)

    # input-referred trim unit: top-plate step per unit over the plates' share of a bottom-plate step
    gain = fixture.gain
    unit_mv = fixture.unit_top / gain * 1e3

    # band of timed-out inputs, its upper edge from the trials already made
    spice_run.figure("offset_mv", lower)
    spice_run.figure("band_mv", max(0.0, sum(upper) / 2 - lower))
    spice_run.figure("band_resolution_mv", upper[1] - upper[0])
    spice_run.figure("trim_code", fixture.code)
    spice_run.figure("pretrim_offset_mv", pretrim(lower, fixture.code, unit_mv))
    spice_run.figure("trim_unit_mv", unit_mv)
    spice_run.figure("plate_gain", gain)
    spice_run.figure("trials", trials)
    spice_run.figure("start_earliest_ns", earliest * 1e9)
    spice_run.figure("start_latest_ns", latest * 1e9)
    spice_run.figure("race_points", points[0]["race"])
    spice_run.figure("time_points", points[0]["all"])
    for value, entry in fixture.trials:
        outcome = {0: "clear", 1: "keep", None: "timeout"}[decision(entry, vdd)]
        print(f"trial {value:+.4f} mV: {outcome}")
    spice_run.figure("cpu_seconds", cpu_seconds.process_seconds())


def pretrim(trip_mv, code, unit_mv):
    """Trip point with no differential trim: conversions apply (31 - 2 code) units against the input."""
    return trip_mv + (31 - 2 * code) * unit_mv


if __name__ == "__main__":
    try:
        main()
    except spice_run.SimulationError as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
