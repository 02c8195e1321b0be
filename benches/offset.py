"""Trip point of the calibrated comparator: one calibration, then a bisection over the first decision's input."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spice_run

PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
FIRST_CONVERSION = 13  # rising edge that takes the first request; calibration has ended by then
CONVERSION_CYCLES = 12
RESOLUTION_MV = 0.1
FIRST_BRACKET_MV = 1.0
WIDENINGS = 4
MAX_TRIALS = 30
AFTER_MV = 1000.0      # input of the nine later decisions, so that they collapse within a lap


def edge(index):
    return FIRST_EDGE + index * PERIOD


def trial_times(index):
    """Pauses and read times of one back-to-back conversion: S1 at its first edge, D1 two edges later."""
    first = FIRST_CONVERSION + index * CONVERSION_CYCLES
    d1, d2, d3 = edge(first + 2), edge(first + 3), edge(first + 4)
    return {
        "zero": edge(first) + 0.2 * PERIOD,     # S1, top plates on vcm
        "test": d1 - 0.3 * PERIOD,              # S2, after the top plates opened
        "after": d2 + 10e-9,                    # the engine has read D1, D2's START is not up yet
        "read": d2 - 5e-9,
        "diff1": d1 + 35e-9,
        "diff2": d3 + 35e-9,
    }


class Fixture:
    """Calibration once, then one conversion a trial whose first decision sees the test input."""

    def __init__(self, session, vdd, vcm):
        self.session, self.vdd, self.vcm, self.trials = session, vdd, vcm, []
        half = vdd / 2
        session.command("save v(top_p) v(top_n) v(ready) v(comp) v(cmp) v(d9_i) v(cal_done) "
                        + " ".join(f"v(trim{b})" for b in range(5)))
        last = edge(FIRST_CONVERSION + (MAX_TRIALS + 1) * CONVERSION_CYCLES)
        session.run_to(trial_times(0)["zero"], first=f"tran 20n {last:.9g}")
        t1 = session.value("t_trial1", f"when v(cmp)={half} rise=1")
        step = lambda node: (session.value(f"{node}_after", f"find v({node}) at={t1 + 30e-9:.9g}")
                             - session.value(f"{node}_before", f"find v({node}) at={t1 - 20e-9:.9g}"))
        # the first trim trial moves both top plates by 16 units
        self.unit_top = (step("top_p") + step("top_n")) / 2 / 16
        self.code = trim_code({f"code{b}": session.value(f"code{b}", f"find v(trim{b}) at={trial_times(0)['zero']:.9g}")
                               for b in range(5)}, vdd)
        self.cal_done = session.value("cal_done_end", f"find v(cal_done) at={trial_times(0)['zero']:.9g}")

    def bottoms(self, value_mv):
        self.session.command(f"alter vbp dc = {self.vcm - value_mv * 5e-4:.9g}")
        self.session.command(f"alter vbn dc = {self.vcm + value_mv * 5e-4:.9g}")

    def decide(self, value_mv):
        index = len(self.trials)
        if index >= MAX_TRIALS:
            raise spice_run.SimulationError(f"more than {MAX_TRIALS} trials")
        times, session = trial_times(index), self.session
        self.bottoms(0.0)
        session.run_to(times["test"])
        self.bottoms(value_mv)
        session.run_to(times["after"])
        self.bottoms(AFTER_MV)
        entry = {"cal_done": self.cal_done,
                 "ready": session.value("ready_end", f"find v(ready) at={times['read']:.9g}"),
                 "comp": session.value("comp_end", f"find v(comp) at={times['read']:.9g}"),
                 "bit": session.value("bit9", f"find v(d9_i) at={times['after']:.9g}")}
        session.run_to(trial_times(index + 1)["zero"])
        diff = lambda at: (session.value("n_at", f"find v(top_n) at={at:.9g}")
                           - session.value("p_at", f"find v(top_p) at={at:.9g}"))
        entry["gain"] = (diff(times["diff2"]) - diff(times["diff1"])) / ((AFTER_MV - value_mv) * 1e-3)
        self.trials.append((value_mv, entry))
        return decision(entry, self.vdd)


def decision(entry, vdd):
    """0 or 1 for a decided first bit, None for a timeout; the engine's own bit must agree (a timeout keeps it)."""
    high = vdd / 2
    if entry["cal_done"] < high:
        raise spice_run.SimulationError("calibration had not ended when the conversion was read")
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
    """Bracket both edges of the timed-out band of a monotonic decision to the resolution.

    decide(v) gives 0 below the band, None inside it and 1 above it. Returns the lower edge (where the
    engine's bit changes, since a timeout keeps the bit), the upper edge and the number of trials.
    """
    results = {}

    def at(value):
        value = round(value, 6)
        if value not in results:
            if len(results) >= max_trials:
                raise spice_run.SimulationError(f"no bracket after {max_trials} trials")
            results[value] = decide(value)
        return results[value]

    low, high = -bracket, bracket
    for _ in range(widenings + 1):
        if at(low) == 0 and at(high) == 1:
            break
        low, high = 2 * low, 2 * high
    else:
        raise spice_run.SimulationError(f"decisions do not change sign within +-{high / 2:g} mV")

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

    while True:
        lower, upper = brackets()
        if lower[1] - lower[0] > resolution:
            at((lower[0] + lower[1]) / 2)
        elif upper[1] - upper[0] > resolution:
            at((upper[0] + upper[1]) / 2)
        else:
            break
    return sum(lower) / 2, sum(upper) / 2, len(results)


def main():
    header, netlist, folder = spice_run.signoff_files()
    vdd = float(spice_run.environ("SIGNOFF_VDD"))
    vcm = float(spice_run.environ("SIGNOFF_VCM"))
    body = Path(__file__).with_name("offset_fixture.sp").read_text()
    text = spice_run.deck("offset calibrated trip point", header, netlist, ["cells/sar_engine_io.spice"], body,
                          {"t_start": edge(FIRST_CONVERSION) - 0.3 * PERIOD})
    session = spice_run.Session(text, folder, "offset")
    try:
        fixture = Fixture(session, vdd, vcm)
        lower, upper, trials = find_edges(fixture.decide)
    finally:
        session.close()

    # input-referred trim unit: top-plate step per unit over the plates' share of a bottom-plate step
    gain = sum(entry["gain"] for _, entry in fixture.trials) / len(fixture.trials)
    unit_mv = fixture.unit_top / gain * 1e3

    spice_run.figure("offset_mv", lower)
    spice_run.figure("band_mv", upper - lower)
    spice_run.figure("trim_code", fixture.code)
    spice_run.figure("pretrim_offset_mv", pretrim(lower, fixture.code, unit_mv))
    spice_run.figure("trim_unit_mv", unit_mv)
    spice_run.figure("plate_gain", gain)
    spice_run.figure("trials", trials)
    for value, entry in fixture.trials:
        outcome = {0: "clear", 1: "keep", None: "timeout"}[decision(entry, vdd)]
        print(f"trial {value:+.4f} mV: {outcome}")


def pretrim(trip_mv, code, unit_mv):
    """Trip point with no differential trim: conversions apply (31 - 2 code) units against the input."""
    return trip_mv + (31 - 2 * code) * unit_mv


if __name__ == "__main__":
    try:
        main()
    except spice_run.SimulationError as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
