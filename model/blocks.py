"""Block runs that give the converter model its parameters, at the corner and sample that signoff set."""

from dataclasses import dataclass
from pathlib import Path

from benches import spice_run
from model import descant_model, measure, noise

PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
EDGE_TIME = 2e-9

# CDAC run. The bottom plates of both halves step by CHARGE_STEP while the top plates sit on vcm, and the
# charge through the top switches gives the halves' capacitance; the top switch needs 8 time constants at
# ss_cold. Then each bit steps to +HALF_SWING and to -HALF_SWING about vcm with the top plates floating, so
# that its weight is the chord through the top plates' working level, and each trim bit steps to vrefp.
CHARGE_STEP = 0.01
CHARGE_UP, CHARGE_DOWN = 0.05e-6, 1.05e-6
RELEASE = 2.0e-6
BITS = ("9", "8", "7", "6", "5", "4", "3", "2", "1", "0", "d")
WEIGHT_NAMES = (9, 8, 7, 6, 5, 4, 3, 2, 1, 0, -1)
TRIM_BITS = (4, 3, 2, 1, 0)
STEPS_BEGIN = 2.1e-6
STEP_SLOT = 0.25e-6
STEP_HOLD = 0.1e-6
HALF_SWING = 0.45
READ_BEFORE = 5e-9

# Comparator run: one comparison every other clock cycle, with the top plates on vcm in between to clear
# the kickback. The top plates open half a cycle before the comparison's edge, as in a conversion.
FIRST_COMPARISON_EDGE = 2
COMPARISON_EDGES = 2
INPUT_BEFORE = 0.3e-6
READY_BY = 0.44e-6
CMP_HIGH = 0.45e-6
MAX_COMPARISONS = 12
PLATE_GAIN = 0.96

# inputs (top-plate differential, mV): a pair that brackets the offset, then a pair about the bracket's estimate
BRACKET_MV = 8.0
BRACKET_SHIFTS = 2
CLOSE_MV = 3.0
# the decision-time law was fitted to the comparator's curve up to 20 mV
FIT_RANGE_MV = 20.0


@dataclass
class Comparison:
    requested_mv: float
    input_mv: float
    decision: int | None
    time_ns: float | None
    start_delay_ns: float


@dataclass
class BlockRuns:
    parameters: descant_model.Parameters
    comparisons: list
    fit_residual_ns: float


def edge(index):
    return FIRST_EDGE + index * PERIOD


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


# CDAC run

def bit_slot(index):
    return STEPS_BEGIN + index * STEP_SLOT


def trim_slot(index):
    return bit_slot(len(BITS) + index)


def cdac_end():
    return trim_slot(len(TRIM_BITS))


def cdac_sources(vdd):
    lines = []
    for index, bit in enumerate(BITS):
        begin = bit_slot(index)
        shape = [(0, 0), (begin, 0), (begin + EDGE_TIME, HALF_SWING), (begin + STEP_HOLD, HALF_SWING),
                 (begin + STEP_HOLD + EDGE_TIME, -HALF_SWING), (begin + 2 * STEP_HOLD, -HALF_SWING),
                 (begin + 2 * STEP_HOLD + EDGE_TIME, 0)]
        for side in "pn":
            lines.append(f"Vstep_{side}{bit} step_{side}{bit} common_{side} {pwl(shape)}")
            lines.append(f"Rbot_{side}{bit} step_{side}{bit} bot_{side}{bit} 10")
    top = [(0, vdd), (RELEASE, vdd), (RELEASE + EDGE_TIME, 0)]
    lines += [f"Vsmp_top smp_top_src 0 {pwl(top)}", "Rsmp_top smp_top_src smp_top_i 50"]
    for index, bit in enumerate(TRIM_BITS):
        begin = trim_slot(index)
        shape = [(0, 0), (begin, 0), (begin + EDGE_TIME, vdd), (begin + STEP_HOLD, vdd),
                 (begin + STEP_HOLD + EDGE_TIME, 0)]
        for side in "pn":
            lines.append(f"Vt{side}{bit} t{side}{bit}_src 0 {pwl(shape)}")
            lines.append(f"Rt{side}{bit} t{side}{bit}_src t{side}{bit}_i 50")
    return "\n".join(lines) + "\n"


def cdac_control():
    """Record lines: the charge of each half, then each bit's and trim bit's weights, the dummy as bit -1."""
    lines = [".control",
             "save top_p top_n vcm_p#branch vcm_n#branch "
             + " ".join(f"bot_{side}{bit}" for side in "pn" for bit in BITS) + " "
             + " ".join(f"xtrim_{side}.p{bit}" for side in "pn" for bit in TRIM_BITS),
             f"tran 1n {cdac_end():.9g} 0 10n"]
    for side in "pn":
        lines.append(f"meas tran q_{side} integ i(vcm_{side}) from={CHARGE_UP - READ_BEFORE:.9g} "
                     f"to={CHARGE_DOWN - READ_BEFORE:.9g}")
    lines.append('echo "record charge q_p $&q_p q_n $&q_n"')

    # echo prints six digits, so each weight is formed in ngspice and printed whole
    def step(kind, name, driven, high, low):
        for side in "pn":
            for level, at in (("high", high), ("low", low)):
                for node, label in ((f"top_{side}", "top"), (driven.format(side=side), "drive")):
                    lines.append(f"meas tran {label}_{level} find v({node}) at={at:.9g}")
            lines.append(f"let moved_{side} = drive_high - drive_low")
            lines.append(f"let weight_{side} = (top_high - top_low) / moved_{side}")
        lines.append(f'echo "record {kind} bit {name} weight_p $&weight_p moved_p $&moved_p '
                     f'weight_n $&weight_n moved_n $&moved_n"')

    for index, bit in enumerate(BITS):
        begin = bit_slot(index)
        step("weight", WEIGHT_NAMES[index], "bot_{side}" + bit, begin + STEP_HOLD - READ_BEFORE, begin + 2 * STEP_HOLD - READ_BEFORE)
    for index, bit in enumerate(TRIM_BITS):
        begin = trim_slot(index)
        step("trim", bit, f"xtrim_{{side}}.p{bit}", begin + STEP_HOLD - READ_BEFORE, begin - READ_BEFORE)
    lines.append(".endc")
    return "\n".join(lines) + "\n"


STEP_KEYS = ("bit", "weight_p", "moved_p", "weight_n", "moved_n")
# a driven plate moves by 0.9 V (bits) or vrefp (trim bits)
LEAST_MOVE = 0.5


def step_weights(entries, names):
    """Each side's weights from the step records, in the order of names; a plate that did not move raises."""
    if [entry["bit"] for entry in entries] != list(names):
        raise ValueError(f"step records for bits {[entry['bit'] for entry in entries]}, expected {list(names)}")
    found = {"p": [], "n": []}
    for entry in entries:
        for side in "pn":
            if entry[f"moved_{side}"] < LEAST_MOVE:
                raise ValueError(f"a driven plate moved only {entry[f'moved_{side}']:.4g} V")
            found[side].append(entry[f"weight_{side}"])
    return found


def cdac_run(header, netlist, folder, vdd):
    body = Path(spice_run.ROOT / "benches" / "model_cdac.sp").read_text() + cdac_sources(vdd) + cdac_control()
    text = spice_run.deck("model CDAC and trim steps", header, netlist, [], body,
                          {"charge_up": CHARGE_UP, "charge_down": CHARGE_DOWN, "charge_step": CHARGE_STEP})
    output = spice_run.run(text, folder, "cdac", minutes=20)
    charge = measure.read_records(output, "charge", ("q_p", "q_n"), count=1)[0]
    weights = step_weights(measure.read_records(output, "weight", STEP_KEYS), WEIGHT_NAMES)
    trims = step_weights(measure.read_records(output, "trim", STEP_KEYS), TRIM_BITS)
    return charge, weights, trims


# Comparator run

def comparison_edge(number):
    return edge(FIRST_COMPARISON_EDGE + COMPARISON_EDGES * number)


def comparator_sources(vdd):
    """Top switches and comparison enable, each through 50 ohm with 2 ns edges."""
    top, cmp = [(0, vdd)], [(0, 0)]
    for number in range(MAX_COMPARISONS):
        at = comparison_edge(number)
        top += [(at - PERIOD / 2, vdd), (at - PERIOD / 2 + EDGE_TIME, 0),
                (at + PERIOD / 2, 0), (at + PERIOD / 2 + EDGE_TIME, vdd)]
        cmp += [(at, 0), (at + EDGE_TIME, vdd), (at + CMP_HIGH, vdd), (at + CMP_HIGH + EDGE_TIME, 0)]
    return (f"Vsmp_top smp_top_src 0 {pwl(top)}\nRsmp_top smp_top_src smp_top_i 50\n"
            f"Vcmp cmp_src 0 {pwl(cmp)}\nRcmp cmp_src cmp_i 50\n")


class Comparator:
    """One ngspice session of comparisons on floating top plates, each input set while the ring is in reset.

    The input is the top plates' own differential change (top_n less top_p) from before the bottom plates
    move to just before START rises, so that the injection of the top switches' release counts as offset,
    as in a conversion.
    """

    def __init__(self, session, vdd, vcm):
        self.session, self.vdd, self.vcm, self.half = session, vdd, vcm, vdd / 2
        self.comparisons = []
        session.command("save top_p top_n ring_start ready comp")
        session.run_to(comparison_edge(0) - INPUT_BEFORE, first=f"tran 1n {comparison_edge(MAX_COMPARISONS):.9g} 0 10n")

    def at(self, node, time):
        return self.session.value("probe", f"find v({node}) at={time:.12g}")

    def bottoms(self, input_mv):
        self.session.command(f"alter vbp dc = {self.vcm - input_mv * 5e-4 / PLATE_GAIN:.9g}")
        self.session.command(f"alter vbn dc = {self.vcm + input_mv * 5e-4 / PLATE_GAIN:.9g}")

    def compare(self, requested_mv):
        number = len(self.comparisons)
        if number >= MAX_COMPARISONS:
            raise spice_run.SimulationError(f"more than {MAX_COMPARISONS} comparisons")
        session, at = self.session, comparison_edge(number)
        session.run_to(at - INPUT_BEFORE)
        before = self.at("top_n", at - INPUT_BEFORE) - self.at("top_p", at - INPUT_BEFORE)
        self.bottoms(requested_mv)

        # ready after the ring's collapse stays high until cmp falls
        session.run_to(at + READY_BY)
        start = session.value("start_rise", f"when v(ring_start)={self.half} rise=1 td={at:.12g}")
        input_mv = (self.at("top_n", start - 3e-9) - self.at("top_p", start - 3e-9) - before) * 1e3
        time_ns = decision = None
        if self.at("ready", at + READY_BY) > self.half:
            ready = session.value("ready_rise", f"when v(ready)={self.half} rise=1 td={start:.12g}")
            time_ns = (ready - start) * 1e9
            decision = int(self.at("comp", ready + 20e-9) > self.half)

        session.run_to(at + PERIOD / 2 + 10e-9)
        self.bottoms(0.0)
        found = Comparison(requested_mv, input_mv, decision, time_ns, (start - at) * 1e9)
        self.comparisons.append(found)
        return found


def search_offset(compare):
    """Decided comparisons on both sides of the offset, outside the band of timed-out inputs.

    compare(v) returns a Comparison. A pair at +-BRACKET_MV brackets the offset, or the bracket steps out on
    the side that both decided against, keeping its inner end, until it holds the offset or one of its ends
    times out. A second pair sits CLOSE_MV either side of the
    bracket's estimate, and a side with fewer than two decisions within FIT_RANGE_MV of the estimate gets
    another comparison further out. Returns those decisions.
    """
    made = []

    def record(value):
        found = compare(value)
        made.append(found)
        return found

    # a comparison that times out lies within the band, so its input is the estimate
    low, high = record(-BRACKET_MV), record(BRACKET_MV)
    for _ in range(BRACKET_SHIFTS + 1):
        if low.decision is None or high.decision is None:
            estimate = (low if low.decision is None else high).input_mv
            break
        if (low.decision, high.decision) == (0, 1):
            estimate = measure.pair_estimate(low.input_mv, low.time_ns, high.input_mv, high.time_ns)
            break
        if low.decision != high.decision:
            raise spice_run.SimulationError(
                f"decisions at {low.input_mv:+.1f} and {high.input_mv:+.1f} mV are reversed")
        if low.decision == 1:
            low, high = record(low.input_mv - 2 * BRACKET_MV), low
        else:
            low, high = high, record(high.input_mv + 2 * BRACKET_MV)
    else:
        raise spice_run.SimulationError(f"no offset between {low.input_mv:+.1f} and {high.input_mv:+.1f} mV")

    record(estimate - CLOSE_MV)
    record(estimate + CLOSE_MV)

    def near(side):
        return [f for f in made if f.decision == side and abs(f.input_mv - estimate) <= FIT_RANGE_MV]

    for side, sign in ((0, -1), (1, 1)):
        while len(near(side)) < 2:
            outermost = max(abs(f.input_mv - estimate) for f in near(side)) if near(side) else CLOSE_MV
            record(estimate + sign * (outermost + CLOSE_MV))
    return near(0) + near(1)


def comparator_run(header, netlist, folder, vdd, vcm):
    body = Path(spice_run.ROOT / "benches" / "model_comparator.sp").read_text() + comparator_sources(vdd)
    text = spice_run.deck("model comparator decisions", header, netlist, [], body, {})
    session = spice_run.Session(text, folder, "comparator")
    try:
        comparator = Comparator(session, vdd, vcm)
        used = search_offset(comparator.compare)
    finally:
        session.close()
    return used, comparator.comparisons


def run(header, netlist, folder, vdd, vcm):
    """Every block run of the model at this corner and sample."""
    folder = Path(folder)
    charge, weights, trims = cdac_run(header, netlist, folder / "cdac", vdd)
    used, comparisons = comparator_run(header, netlist, folder / "comparator", vdd, vcm)
    fit = measure.fit_decision_times([f.input_mv for f in used], [f.time_ns for f in used],
                                     [f.decision for f in used])
    available_ns = PERIOD * 1e9 - sum(f.start_delay_ns for f in comparisons) / len(comparisons)
    frequencies, psd = noise.stage_noise(header, folder / "noise", vdd, vcm)
    total_p, total_n = sum(weights["p"]), sum(weights["n"])
    parameters = descant_model.Parameters(
        weights["p"], weights["n"], trims["p"], trims["n"],
        capacitance_p=charge["q_p"] / CHARGE_STEP / total_p, capacitance_n=charge["q_n"] / CHARGE_STEP / total_n,
        offset_mv=fit["vos_mv"], band_mv=measure.band_edges(fit, available_ns), t0_ns=fit["t0_ns"],
        law_c=fit["c"], available_ns=available_ns, noise_frequencies=frequencies, noise_psd=psd)
    return BlockRuns(parameters, comparisons, fit["residual_ns"])
