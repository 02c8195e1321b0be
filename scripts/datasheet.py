"""doc/datasheet.md and its plots, from the records under runs/, the pending list, the drawn core and the engine."""

import csv
import hashlib
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import model as model_bench  # noqa: E402
from model import descant_model, measure  # noqa: E402
from scripts import datasheet_plots as plots  # noqa: E402

RUNS = ROOT / "runs"
DOC = ROOT / "doc"
OUT = ROOT / "build" / "datasheet"
SIGNOFF = RUNS / "signoff"
CURVE = RUNS / "epc_curve"
MISMATCH = RUNS / "mismatch_corners"
# each tolerance study and the record folders whose runs it compares
STUDIES = {
    "tolerance": ("tolerance", "tolerance_fine", "tolerance_step", "tolerance_chgtol", "tolerance_chgtol_fine"),
    "tolerance_race": ("tolerance_race", "tolerance_race_fine", "tolerance_floor"),
}
CURVE_DECK = "benches/epc_curve.sp"
# top plates driven through their switches, or released 50 ns before START as in the converter
RELEASES = {"1": "plates driven", "50n": "plates released"}
PENDING = ROOT / "signoff" / "pending"
LIMITS = ROOT / "signoff" / "descant.limits.toml"
CONFIGS = {"descant": ROOT / "signoff" / "descant.toml", "epc": ROOT / "signoff" / "epc.toml"}
GDS = ROOT / "build" / "gds" / "epc.gds"
TOP_CELL = ROOT / "cells" / "descant_adc.spice"
CDAC_CELL = ROOT / "cells" / "cdac_half.spice"
TRIM_CELL = ROOT / "cells" / "trim_array.spice"
RTL = ROOT / "rtl" / "sar_engine.sv"
TIMING_BENCH = ROOT / "scripts" / "engine_timing.sv"

# the specification's clock and conversion rate, at which the engine's timing run is clocked
CLOCK_HZ = 1e6
RATE_HZ = 40e3
# the model's ramp for DNL and INL
STEPS_PER_LSB = 256
# the model's SNDR as rebuilt must equal the printed one to the digits printed
SNDR_MATCH_DB = 5e-4

BLOCKS = {
    "epc": "edge-pursuit comparator: two NAND injectors, eight current-starved inverter cells, collapse "
           "detector, output sampler",
    "start_gen": "ring reset pulse after each rising clock edge, gated by cmp",
    "cdac_half": "one CDAC half of kit MIM units, 512 to 1 and a dummy",
    "bp_switch": "one bit's bottom-plate switch: input transmission gate, vrefp and vrefn switches",
    "top_switch": "top plate to vcm",
    "trim_array": "trim capacitors of 16, 8, 4, 2 and 1 units with their drivers",
    "drivers": "buffers from the engine to the switch gates",
    "dac_drivers": "buffers from the engine's trial word to the bottom-plate switches",
}

DIAGRAM = """\
 vinp ─► bottom-plate switches ×11 ─► CDAC P (512 … 1, dummy) ─┬── top_p ──┐
 vrefp, vrefn                          trim array P (16 … 1) ───┤           │   ┌──────────────────┐
                                       top-plate switch, vcm ───┘           ├──►│ EPC              │─► ready
 vinm ─► bottom-plate switches ×11 ─► CDAC N, trim array N ───── top_n ─────┘   │ injectors, ring, │─► comp
                                                                                │ detector, sampler│
 clk, rst_n, start ─► SAR engine ─► drivers ─► switches      cmp ─► start_gen ─►└──────────────────┘
                      ◄──────────── ready, comp"""

PORTS = (
    ("vinp, vinm", "analog in", "differential input, each 0 to 1.8 V, ±1.8 V full scale about 0.9 V"),
    ("vrefp, vrefn", "analog in", "references, 1.8 V and 0 V"),
    ("vcm", "analog in", "top-plate common mode, 0.9 V"),
    ("vdd, vss", "supply", "1.71 to 1.89 V, ground"),
    ("clk", "in", "conversion clock, 1 MHz"),
    ("rst_n", "in", "asynchronous reset, active low, and calibration at its release"),
    ("start", "in", "conversion request, taken at a rising clock edge"),
    ("data[9:0]", "out", "conversion result, held until the next result"),
    ("done", "out", "high for one clock cycle when data is new"),
    ("cal_done", "out", "calibration finished"),
    ("cal_fail", "out", "the trim search ended on code 0 or 31"),
    ("trim[4:0]", "out", "trim code found by calibration, for test"),
)

TIMING_FIGURES = ("cal_cycles", "sample_cycles", "sample_instant_cycles", "decision_cycles", "done_cycles",
                  "done_width_cycles", "done_spacing_cycles", "timing_errors")
CURVE_COLUMNS = ("corner", "release", "vdiff", "vdiff_mv", "status", "t_decide_ns", "energy_pj", "decision")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"^(met|missed|not measured)(?: on the [a-z ]+?)?( \(stretch\))?$")
PLACE = re.compile(r"^([A-Za-z0-9_]+)(?: sample (\d+))?$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


class RecordError(RuntimeError):
    pass


def short(commit):
    return commit[:7]


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: '{text}' is not finite")
    return value


def lines_of(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    return path.read_text(errors="replace").splitlines()


# records

def read_values(path):
    """{row: [(place, value, unit)]} of a signoff values.csv, in its order."""
    lines = lines_of(path)
    if not lines or lines[0].split(",") != VALUES_HEADER:
        raise RecordError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    found = {}
    for line_number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not PLACE.match(fields[1]):
            raise RecordError(f"{path}:{line_number}: garbled line '{line}'")
        row, place, value, unit, _ = fields
        found.setdefault(row, []).append((place, number(value, f"{path}:{line_number}"), unit))
    if not found:
        raise RecordError(f"{path} holds no value")
    return found


def split_place(place):
    """('tt', None) for 'tt' and ('tt', 11) for 'tt sample 11'."""
    match = PLACE.match(place)
    if not match:
        raise RecordError(f"'{place}' is not a corner or a sample")
    return match.group(1), None if match.group(2) is None else int(match.group(2))


def at_corner(values, row, corner):
    """Values of a row at a corner on nominal devices; none for a corner that the row does not hold."""
    return [value for place, value, _ in values.get(row, []) if split_place(place) == (corner, None)]


def samples(values, row, corner):
    """{sample: value} of a row at a corner."""
    found = {}
    for place, value, _ in values.get(row, []):
        where, sample = split_place(place)
        if where == corner and sample is not None:
            if sample in found:
                raise RecordError(f"{row} holds {place} twice")
            found[sample] = value
    return found


def read_table(path):
    """{about: {column: text}} of a signoff table.md, the status parsed."""
    rows = [line for line in lines_of(path) if line.startswith("|")]
    cells = [[cell.strip() for cell in row.strip().strip("|").split("|")] for row in rows]
    if len(cells) < 3 or cells[0] != TABLE_HEADER:
        raise RecordError(f"{path}: no table with the columns {', '.join(TABLE_HEADER)}")
    found = {}
    for row in cells[2:]:
        if len(row) != len(TABLE_HEADER):
            raise RecordError(f"{path}: garbled row {row}")
        entry = dict(zip(TABLE_HEADER, row))
        status = STATUS.match(entry["Status"])
        if not status:
            raise RecordError(f"{path}: unknown status '{entry['Status']}'")
        entry["state"] = status.group(1)
        entry["stretch"] = bool(status.group(2))
        if entry["Row"] in found:
            raise RecordError(f"{path}: row '{entry['Row']}' twice")
        found[entry["Row"]] = entry
    return found


def read_source(path):
    """Commit, tree, command and core of a record's source.txt, and the same of its model run if named."""
    found = {"model": {}}
    changed = None
    for line in lines_of(path):
        target, text = (found["model"], line[6:]) if line.startswith("model ") else (found, line)
        if text.startswith("commit "):
            target["commit"] = text.split()[1]
        elif text == "tree clean":
            target["tree"] = []
        elif text == "tree changed from that commit:":
            changed = target["tree"] = []
            continue
        elif text.startswith("command: "):
            target["command"] = text[len("command: "):]
        elif text.startswith("verdict: "):
            target["verdict"] = text[len("verdict: "):]
        elif text.startswith("comparator core: "):
            target["core"] = text[len("comparator core: "):]
        elif text.startswith("signoff sim exit status "):
            target["status"] = text
        elif text.startswith("blocks: "):
            target["blocks"] = dict(item.rsplit(" ", 1) for item in text[len("blocks: "):].split(", "))
        elif text.startswith("note: "):
            target.setdefault("notes", []).append(text[len("note: "):])
        elif changed is not None and (line.startswith("  ") or re.match(r"^[ MADRCUT?!]{2} \S", line)):
            changed.append(line.strip())
            continue
        else:
            raise RecordError(f"{path}: garbled line '{line}'")
        changed = None
    for key in ("commit", "tree", "command"):
        if key not in found:
            raise RecordError(f"{path} names no {key}")
    if not re.fullmatch(r"[0-9a-f]{40}", found["commit"]):
        raise RecordError(f"{path}: '{found['commit']}' is not a commit")
    return found


def core_of(source, path):
    core = source.get("core")
    if core not in ("extracted", "schematic"):
        raise RecordError(f"{path} names no comparator core")
    return core


def read_runs(path):
    """{(bench, run): [(name, value)]} of a runs.txt, one line a run."""
    found = {}
    for line_number, line in enumerate(lines_of(path), 1):
        match = re.match(r"^(\S+) (\S+): (.*)$", line)
        if not match:
            raise RecordError(f"{path}:{line_number}: garbled line '{line}'")
        bench, run, text = match.groups()
        figures = []
        if text != "no figures":
            for word in text.split():
                pair = FIGURE.match(word)
                if not pair:
                    raise RecordError(f"{path}:{line_number}: garbled figure '{word}'")
                figures.append((pair.group(1), number(pair.group(2), f"{path}:{line_number}")))
        found[(bench, run)] = figures
    return found


def run_figures(runs, bench, run, name):
    """Every value of one figure of one run, in the order printed; none raises."""
    if (bench, run) not in runs:
        raise RecordError(f"no {bench} run {run} in the record")
    found = [value for key, value in runs[(bench, run)] if key == name]
    if not found:
        raise RecordError(f"the {bench} run {run} printed no {name}")
    return found


def run_figure(runs, bench, run, name):
    found = run_figures(runs, bench, run, name)
    if len(found) != 1:
        raise RecordError(f"the {bench} run {run} printed {name} {len(found)} times")
    return found[0]


def read_pending(path):
    """[(key, reason)] of the pending list."""
    found = []
    for line in lines_of(path):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise RecordError(f"{path}: '{line}' gives no reason")
        found.append((parts[0], parts[1].strip()))
    return found


def read_curve(path):
    """[{column: value}] of the comparator curve; a failed run raises."""
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        missing = [name for name in CURVE_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise RecordError(f"{path} has no column {', '.join(missing)}")
        found = []
        for row in reader:
            where = f"{path}, {row['corner']} {row['release']} {row['vdiff']}"
            if row["status"] == "decided":
                entry = {name: number(row[name], where) for name in ("vdiff_mv", "t_decide_ns", "energy_pj")}
                entry["decision"] = int(number(row["decision"], where))
            elif row["status"] == "timed out":
                entry = {"vdiff_mv": number(row["vdiff_mv"], where), "t_decide_ns": None, "energy_pj": None,
                         "decision": None}
            else:
                raise RecordError(f"{where}: status '{row['status']}'")
            entry.update(corner=row["corner"], release=row["release"], size_mv=abs(si_number(row["vdiff"])) * 1e3)
            found.append(entry)
    if not found:
        raise RecordError(f"{path} holds no run")
    return found


CONVERGENCE_COLUMNS = ("setting", "against", "differing decisions", "largest move of a decision time",
                       "within 5% from, tt", "within 5% from, ss_cold")


def read_convergence(path):
    """{(setting, against): verdict} from the verdict table of a tolerance study."""
    header = None
    found = {}
    for line in lines_of(path):
        if not line.startswith("|"):
            if found:
                break
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            missing = [name for name in CONVERGENCE_COLUMNS if name not in header]
            if missing:
                raise RecordError(f"{path}: the verdict table has no column {', '.join(missing)}")
            continue
        if set(line) <= set("|- "):
            continue
        if len(cells) != len(header):
            raise RecordError(f"{path}: garbled row '{line}'")
        entry = dict(zip(header, cells))
        if not entry["against"]:
            continue
        move = re.match(r"^([0-9.]+)% \(([^)]*)\)$", entry["largest move of a decision time"])
        if not move:
            raise RecordError(f"{path}: garbled largest move '{entry['largest move of a decision time']}'")
        found[(entry["setting"], entry["against"])] = {
            "percent": float(move.group(1)), "where": move.group(2), "differing": entry["differing decisions"],
            "tt": entry["within 5% from, tt"], "ss_cold": entry["within 5% from, ss_cold"]}
    if not found:
        raise RecordError(f"{path} holds no verdict")
    return found


def setting_values(text):
    """{'reltol': 1e-3, 'chgtol': 1e-17} from 'reltol 1m chgtol 1e-17'."""
    words = text.split()
    if len(words) % 2:
        raise RecordError(f"garbled setting '{text}'")
    return {name: si_number(value) for name, value in zip(words[::2], words[1::2])}


def si_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnumk]?)", text)
    if not match:
        raise RecordError(f"'{text}' is not a number")
    return number(match.group(1), text) * scale.get(match.group(2), 1.0)


# configuration

def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None


def spec_rows():
    """[(config, row)] of every [[spec]] row: the locked limits and the project's own."""
    limits = load_toml(LIMITS)
    rows = [("descant", row) for row in limits.get("spec", [])]
    rows += [("descant", row) for row in load_toml(CONFIGS["descant"]).get("spec", [])]
    rows += [("epc", row) for row in load_toml(CONFIGS["epc"]).get("spec", [])]
    if not rows:
        raise RecordError("no [[spec]] row in the configurations")
    return rows


def corners():
    found = load_toml(LIMITS).get("corner", [])
    if not found:
        raise RecordError(f"{LIMITS} has no corner")
    return found


def spec_row(name):
    for _, row in spec_rows():
        if row["name"] == name:
            return row
    raise RecordError(f"no [[spec]] row {name}")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") not in (None, "", "code") else ""
    if "min" in row and "max" in row:
        if row["min"] == -row["max"]:
            return f"±{plain(row['max'])}{unit}"
        return f"{plain(row['min'])} to {plain(row['max'])}{unit}"
    if "max" in row:
        return f"at most {plain(row['max'])}{unit}"
    if "min" in row:
        return f"at least {plain(row['min'])}{unit}"
    raise RecordError(f"row {row['name']} has no limit")


def joined(parts):
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def ordinal(count):
    suffix = "th" if 10 <= count % 100 <= 20 else {1: "st", 2: "nd", 3: "rd"}.get(count % 10, "th")
    return f"{count}{suffix}"


def plain(value):
    return f"{value:g}"


# number formats

DECIMALS = {"mV": 2, "ns": 1, "uW": 2, "dB": 2, "%": 1, "": 2}


def shown(value, unit, signed=False):
    """A figure to the digits its unit needs: whole numbers as such, offsets with their sign."""
    if value == round(value) and (unit not in DECIMALS or unit == ""):
        text = f"{value:.0f}"
    else:
        text = f"{value:.{DECIMALS.get(unit, 3)}f}"
    return f"+{text}" if (signed or unit == "mV") and value > 0 else text


def listed(values, unit):
    """Distinct values in their order, as the record holds them."""
    signed = any(value < 0 for value in values)
    return ", ".join(shown(value, unit, signed) for value in values)


def scientific(value):
    mantissa, exponent = f"{value:e}".split("e")
    return f"{float(mantissa):g}e{int(exponent)}"


# engine timing

def engine_timing():
    """Clock-edge counts from a Verilator run of the engine in rtl/ around a behavioural comparator."""
    folder = OUT / "engine_timing"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    period_ns = round(1e9 / CLOCK_HZ)
    spacing = round(CLOCK_HZ / RATE_HZ)
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-TIMESCALEMOD", "-j", "1",
               "--Mdir", str(folder), "--top-module", "engine_timing", f"-GPERIOD_NS={period_ns}",
               f"-GSPACING={spacing}", "-o", "engine_timing", str(RTL), str(TIMING_BENCH)]
    log = folder / "build.log"
    with open(log, "w") as file:
        built = subprocess.run(command, stdout=file, stderr=subprocess.STDOUT, cwd=folder)
    if built.returncode:
        raise RecordError(f"the engine's timing run did not build (see {log})")
    ran = subprocess.run([str(folder / "engine_timing")], capture_output=True, text=True, timeout=120)
    (folder / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise RecordError(f"the engine's timing run failed (see {folder / 'run.log'})")
    found = {}
    for line in ran.stdout.splitlines():
        match = re.match(r"^([a-z_]+) = ([-0-9.]+)$", line)
        if match:
            found[match.group(1)] = number(match.group(2), "engine timing")
    missing = [name for name in TIMING_FIGURES if name not in found]
    if missing:
        raise RecordError(f"the engine's timing run printed no {', '.join(missing)} (see {folder / 'run.log'})")
    if found["timing_errors"]:
        raise RecordError(f"the engine's timing run found errors (see {folder / 'run.log'})")
    found["period_ns"] = period_ns
    found["spacing"] = spacing
    found["state"] = file_state(RTL)
    return found


def file_state(path):
    """Commit of the work tree and whether the file differs from it."""
    relative = str(Path(path).relative_to(ROOT))
    head = git("rev-parse", "HEAD").strip()
    changed = bool(git("status", "--porcelain", "--", relative).strip())
    digest = hashlib.md5(Path(path).read_bytes()).hexdigest()
    return {"commit": head, "changed": changed, "md5": digest}


def git(*arguments):
    done = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
    if done.returncode:
        raise RecordError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
    return done.stdout


# model

def rebuilt_model(path, tt):
    """The model of the record's tt nominal run: its trim code, sine codes, SNDR, spectrum and ramp."""
    try:
        record = model_bench.read_parameters(path)
    except ValueError as error:
        raise RecordError(str(error)) from None
    values = record["corner"]
    if record["seed"] != 0:
        raise RecordError(f"{path} is of mismatch seed {record['seed']}, not of nominal devices")
    if not (math.isclose(values["vdd"], tt["vdd"]) and math.isclose(values["temp"], tt["temp"])):
        raise RecordError(f"{path} is not of the corner tt")

    model = model_bench.converter(record["parameters"], values, record["seed"], record["noise_stream"])
    code, cycles, codes = model_bench.sine_codes(model, values, record["samples"], record["rate_hz"],
                                                 record["tone_hz"], record["amplitude_lsb"])
    found = {"record": record, "code": code, "cycles": cycles, "sndr_db": measure.sndr_db(codes, cycles)}

    # one-sided amplitude spectrum against a full-scale sine
    full_scale = 2 ** (descant_model.BITS - 1)
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean())) / len(codes)
    amplitude[-1] /= 2
    level = 20 * np.log10(np.maximum(amplitude[1:], 1e-12) / full_scale)
    others = np.delete(amplitude[1:], cycles - 1)
    found["frequencies_hz"] = np.arange(1, len(amplitude)) * record["rate_hz"] / record["samples"]
    found["level_dbfs"] = level
    found["tone_hz"] = cycles * record["rate_hz"] / record["samples"]
    found["sfdr_db"] = 20 * math.log10(amplitude[cycles] / others.max())

    found.update(linearity(record, code))
    return found


def linearity(record, code):
    """DNL and INL (end points) of the model without noise, from a ramp over the whole range."""
    values = record["corner"]
    quiet = descant_model.Converter(record["parameters"], values["vrefp"], values["temp"],
                                    np.random.default_rng(0), noisy=False)
    half = 2 ** (descant_model.BITS - 1)
    lsb = values["vrefp"] / half
    steps = np.arange(-(half + 1) * STEPS_PER_LSB, (half + 1) * STEPS_PER_LSB + 1) / STEPS_PER_LSB
    vd = steps * lsb
    codes = quiet.convert(values["vcm"] + vd / 2, values["vcm"] - vd / 2, code)
    counts = np.bincount(codes, minlength=2 * half)[1:-1]
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl)
    return {"codes": np.arange(1, 2 * half - 1), "dnl": dnl, "inl": inl, "missing_codes": int(np.sum(counts == 0))}


# area

def gds_box(path):
    """Width and height (um) of the top cell of a GDS."""
    if not Path(path).is_file():
        raise RecordError(f"{path} is missing (make build/gds/epc.gds)")
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    if box.empty():
        raise RecordError(f"{path} is empty")
    return box.width(), box.height()


def mim_units(path):
    """[(w, l, count)] of the kit MIM capacitors of a cell."""
    found = []
    for line in lines_of(path):
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x") or not any("cap_mim_m3_1" in w for w in words):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            found.append((float(params["w"]), float(params["l"]), int(params.get("m", "1"))))
        except (KeyError, ValueError):
            raise RecordError(f"{path}: garbled capacitor '{line}'") from None
    if not found:
        raise RecordError(f"{path} holds no MIM capacitor")
    return found


def instances(path, cell):
    count = sum(1 for line in lines_of(path) if line[:1].lower() == "x" and line.split()[-1] == cell)
    if not count:
        raise RecordError(f"{path} holds no {cell}")
    return count


# figures of the records

class Records:
    def __init__(self):
        self.source = {name: read_source(SIGNOFF / name / "source.txt") for name in CONFIGS}
        self.values = {name: read_values(SIGNOFF / name / "values.csv") for name in CONFIGS}
        self.table = {name: read_table(SIGNOFF / name / "table.md") for name in CONFIGS}
        self.runs = {name: read_runs(SIGNOFF / name / "runs.txt") for name in CONFIGS}
        for name in CONFIGS:
            core_of(self.source[name], SIGNOFF / name / "source.txt")
        model = self.source["descant"]["model"]
        for key in ("commit", "tree", "command", "core"):
            if key not in model:
                raise RecordError(f"{SIGNOFF / 'descant' / 'source.txt'} names no model {key}")
        self.curve_source = read_source(CURVE / "source.txt")
        self.curve = read_curve(CURVE / "curve.csv")
        self.mismatch_source = read_source(MISMATCH / "source.txt")
        self.mismatch = read_runs(MISMATCH / "runs.txt")
        self.pending = read_pending(PENDING)
        self.corners = corners()
        self.corner_names = [corner["name"] for corner in self.corners]


def offset_points(records):
    """Pre-trim offset and offset after calibration of every seed and of the nominal part, by corner."""
    runs = records.runs["descant"]
    values = records.values["descant"]
    found = {}
    tt = records.corner_names[0]
    after = samples(values, "offset_after_cal", tt)
    if not after:
        raise RecordError("the signoff record holds no offset_after_cal sample")
    seeds = []
    for sample, value in sorted(after.items()):
        run = f"{tt}_sample_{sample}"
        printed = run_figure(runs, "offset", run, "offset_mv")
        if not math.isclose(printed, value, rel_tol=1e-5, abs_tol=1e-6):
            raise RecordError(f"offset_after_cal of sample {sample} is {value} in values.csv and {printed} printed")
        seeds.append((run_figure(runs, "offset", run, "pretrim_offset_mv"), value))
    found[tt] = {"seeds": seeds, "nominal": nominal_offset(runs, tt), "record": "signoff"}

    for corner in records.corner_names[1:]:
        seeds = []
        for (bench, run), _ in sorted(records.mismatch.items()):
            if bench == "offset" and run.startswith(f"{corner}_sample_"):
                seeds.append((run_figure(records.mismatch, bench, run, "pretrim_offset_mv"),
                              run_figure(records.mismatch, bench, run, "offset_mv")))
        if not seeds:
            raise RecordError(f"{MISMATCH} holds no seed at {corner}")
        found[corner] = {"seeds": seeds, "nominal": nominal_offset(runs, corner), "record": "mismatch_corners"}
    return found


def nominal_offset(runs, corner):
    return run_figure(runs, "offset", corner, "pretrim_offset_mv"), run_figure(runs, "offset", corner, "offset_mv")


def curve_by_corner(curve, release):
    found = {}
    for entry in curve:
        if entry["release"] == release:
            found.setdefault(entry["corner"], []).append(entry)
    return found


def resolution(points, available_ns):
    """Smallest input size from which every input of either sign decides within the time available."""
    smallest = None
    for size in sorted({point["size_mv"] for point in points}, reverse=True):
        chosen = [point for point in points if point["size_mv"] == size]
        if any(point["t_decide_ns"] is None or point["t_decide_ns"] > available_ns for point in chosen):
            break
        smallest = size
    return smallest


def curve_setting(source):
    """reltol and chgtol of the curve deck at the record's commit, its defaults being what the sweep ran."""
    if any(CURVE_DECK in line for line in source["tree"]):
        raise RecordError(f"the curve record ran a changed {CURVE_DECK}")
    deck = git("show", f"{source['commit']}:{CURVE_DECK}")
    found = {}
    for name in ("reltol", "chgtol"):
        match = re.search(rf"^\.param {name}\s*=\s*(\S+)", deck, re.MULTILINE)
        if not match:
            raise RecordError(f"{CURVE_DECK} at {short(source['commit'])} sets no {name}")
        found[name] = si_number(match.group(1))
    return found


def tolerance_rows(setting):
    """The verdict of each tolerance study on the curve's own setting, with the commits of its runs."""
    found = []
    for study, folders in STUDIES.items():
        verdicts = read_convergence(RUNS / study / "convergence.md")
        commits = []
        for folder in folders:
            commit = read_source(RUNS / folder / "source.txt")["commit"]
            if short(commit) not in commits:
                commits.append(short(commit))
        chosen = [(pair, verdict) for pair, verdict in verdicts.items()
                  if settings_equal(setting_values(pair[0]), setting)]
        if not chosen:
            raise RecordError(f"{RUNS / study / 'convergence.md'} has no verdict on the curve's setting")
        for (_, against), verdict in chosen:
            found.append({"study": study, "commits": commits, "against": against, **verdict})
    return found


def settings_equal(first, second):
    return set(first) == set(second) and all(math.isclose(first[key], second[key]) for key in first)


# the document

class Document:
    def __init__(self):
        self.lines = []

    def add(self, *lines):
        self.lines.extend(lines)

    def paragraph(self, text):
        self.lines.extend([text, ""])

    def table(self, header, rows):
        self.lines.append("| " + " | ".join(header) + " |")
        self.lines.append("|" + "---|" * len(header))
        for row in rows:
            self.lines.append("| " + " | ".join(str(cell) for cell in row) + " |")
        self.lines.append("")

    def text(self):
        return "\n".join(self.lines).rstrip() + "\n"


def tree_text(tree):
    return "clean" if not tree else "changed: " + ", ".join(line.split()[-1] for line in tree)


def row_source(row, core, bench_cells):
    """Where a row's figure comes from: the model, or transistors with the comparator core as recorded."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if row["figure"].split(".")[1].startswith("model_"):
        return "model against transistors"
    cells = bench_cells.get(bench)
    if cells is None:
        raise RecordError(f"row {row['name']} comes from bench {bench}, which no configuration has")
    if not cells:
        return "logic, no analog block"
    if "epc" not in cells:
        return "transistors, schematic"
    return f"transistors, comparator core {core}"


def bench_cells():
    """{bench: cells} of every configuration's benches: a command bench lists its cells, a deck instantiates
    them, and a command bench without cells simulates none."""
    found = {}
    for config in CONFIGS.values():
        for bench in load_toml(config).get("bench", []):
            if "deck" in bench:
                deck = lines_of(ROOT / bench["deck"])
                found[bench["name"]] = {line.split()[-1] for line in deck if line[:1].lower() == "x"}
            else:
                found[bench["name"]] = set(bench.get("cell", []))
    return found


def row_cells(row, entry, values, corner_names):
    """A row's distinct values at each corner, the spread of its seeds and its state.

    A row that the record measured must hold a value at each of its corners, or all of its seeds, and a row
    that it did not measure must hold none.
    """
    name, unit = row["name"], row.get("unit", "")
    nominal = {corner: list(dict.fromkeys(at_corner(values, name, corner))) for corner in corner_names}
    seeds = {corner: samples(values, name, corner) for corner in corner_names}
    if entry["state"] == "not measured":
        if any(nominal.values()) or any(seeds.values()):
            raise RecordError(f"row {name} is not measured in table.md but holds values")
        return ["" for _ in corner_names], "", "not measured"

    if "samples" in row:
        for corner in row.get("corners", corner_names[:1]):
            if len(seeds[corner]) != row["samples"]:
                raise RecordError(f"row {name} holds {len(seeds[corner])} of its {row['samples']} seeds at {corner}")
    else:
        for corner in row.get("corners", corner_names):
            if not nominal[corner]:
                raise RecordError(f"row {name} has no value at {corner}")

    cells = [listed(nominal[corner], unit) if nominal[corner] else "" for corner in corner_names]
    spread = []
    for corner, found in seeds.items():
        if found:
            signed = min(found.values()) < 0
            worst = number(entry["Worst"], f"worst of {name}")
            where = entry["Where"].replace(f"{corner} sample ", "seed ")
            spread.append(f"{len(found)} at {corner}: {shown(min(found.values()), unit, signed)} to "
                          f"{shown(max(found.values()), unit, signed)}, worst {shown(worst, unit, signed)} ({where})")
    state = entry["state"] + (", stretch" if entry["stretch"] else "")
    return cells, "; ".join(spread), state


def results(document, records):
    corner_names = records.corner_names
    cells = bench_cells()
    pending = {key for key, _ in records.pending}
    for config in CONFIGS:
        source = records.source[config]
        rows = []
        for row_config, row in spec_rows():
            if row_config != config:
                continue
            entry = records.table[config].get(row["about"])
            if entry is None:
                raise RecordError(f"the {config} record has no row '{row['about']}' ({row['name']})")
            values, seeds, state = row_cells(row, entry, records.values[config], corner_names)
            if state == "not measured":
                made_by = ["", ""]
                if f"{config}:spec:{row['name']}" in pending:
                    state += ", open"
            else:
                made_by = [row_source(row, source["core"], cells), short(source["commit"])]
            limit = limit_text(row) + (", stretch" if row.get("stretch") else "")
            rows.append([f"`{row['name']}`", row["about"], limit, *values, seeds, state, *made_by])
        if config == "descant":
            document.add("## Results", "")
            document.paragraph(
                "Every row of the specification and the project's own rows, each figure at every corner as the "
                "sign-off run printed it. A cell holds the distinct values that the row measured at that corner "
                "(two for the two signs of a comparator input, for example), and a row with mismatch gives the "
                "range over its seeds and its worst seed. Transistor rows simulate the comparator core as the "
                "record names it and every other block from its schematic. Model rows come from the converter "
                "model, whose parameters come from block runs of the same circuits at the same corner and seed. "
                f"The sign-off run's verdict was {source.get('verdict', 'not recorded')}, and the rows not "
                "measured stand open (section \"Open items\").")
        else:
            document.add("### The comparator core alone", "")
            document.paragraph(
                "`signoff/epc.toml` holds the drawn core alone, with its extraction, on the decision-time bench, "
                "whose START comes from the schematic start_gen. Its run's verdict was "
                f"{source.get('verdict', 'not recorded')}.")
        document.table(["row", "figure", "limit", *corner_names, "seeds", "status", "source", "run"], rows)


def build(records, timing, model):
    document = Document()
    names = ["runs/signoff/descant", "runs/signoff/epc", "runs/epc_curve", "runs/mismatch_corners",
             *(f"runs/{study}" for study in STUDIES), "signoff/pending", "build/gds/epc.gds",
             "rtl/sar_engine.sv"]
    document.add(f"<!-- generated by `make datasheet` (scripts/datasheet.py) from {', '.join(names)}; "
                 "edit those and regenerate -->", "")
    document.add("# descant-edge datasheet", "")
    introduction(document, records)
    blocks(document, records)
    ports_and_timing(document, records, timing, model)
    conditions(document, records)
    results(document, records)
    power_and_area(document, records)
    curves(document, records, model)
    resolution_section(document, records)
    residual_offset(document, records)
    open_items(document, records)
    return document


def introduction(document, records):
    document.paragraph(
        "descant-edge is a 10-bit, 40 kS/s differential SAR ADC for the SKY130 1.8 V devices, meant for an "
        "always-on sensor channel. Its comparator is an edge-pursuit comparator (EPC). Two NAND injectors launch "
        "two edges into a ring of eight current-starved inverter cells, the input speeds one edge and slows the "
        "other, and the ring collapses when one edge catches the other. Small inputs take many laps and large "
        "ones collapse at once, so the comparison energy follows the input. The comparator's offset comes from "
        "delay-cell mismatch, and the converter cancels it at every reset release with a 5-bit trim-capacitor "
        "array on the CDAC top plates, which the SAR engine searches itself.")
    document.paragraph(
        "`make datasheet` reads every figure here from the records below and names the run that made it. Only the "
        "engine's clock-edge counts and the areas come from the work tree itself, from a logic simulation of the "
        "engine and from the drawn core and the schematics.")
    rows = []
    for name in CONFIGS:
        source = records.source[name]
        rows.append([f"`runs/signoff/{name}`", f"`{source['command']}`", short(source["commit"]),
                     tree_text(source["tree"]), source["core"]])
    model_source = records.source["descant"]["model"]
    rows.append(["`runs/signoff/descant/model_tt.json` (model parameters, tt)", f"`{model_source['command']}`",
                 short(model_source["commit"]), tree_text(model_source["tree"]),
                 core_of(model_source, "the model record")])
    for folder, source in (("epc_curve", records.curve_source), ("mismatch_corners", records.mismatch_source)):
        rows.append([f"`runs/{folder}`", f"`{source['command'].split(' --out ')[0]}`", short(source["commit"]),
                     tree_text(source["tree"]), core_of(source, folder)])
    document.table(["record", "command", "commit", "tree", "comparator core"], rows)
    for name in CONFIGS:
        for note in records.source[name].get("notes", []):
            document.paragraph(f"Note on `runs/signoff/{name}`: {note}")


def blocks(document, records):
    document.add("## Blocks", "")
    document.add("```", DIAGRAM, "```", "")
    simulated = records.source["descant"].get("blocks")
    if not simulated:
        raise RecordError("the sign-off record names no blocks")
    rows = [[f"`{cell}`", block_text(cell), "drawn, extracted" if kind == "extracted" else kind]
            for cell, kind in simulated.items()]
    rows.append(["`sar_engine`", "SystemVerilog engine: calibration, conversions and timeouts, run in ngspice "
                 "through d_cosim", "RTL, compiled by Verilator"])
    document.table(["block", "contents", "in the sign-off run"], rows)


def block_text(cell):
    """A block's contents, or the first comment line of its schematic."""
    if cell in BLOCKS:
        return BLOCKS[cell]
    for line in lines_of(ROOT / "cells" / f"{cell}.spice"):
        if line.startswith("*") and not line[1:].strip().startswith("generated by"):
            return line[1:].strip()
    raise RecordError(f"no description of block {cell}")


def ports_and_timing(document, records, timing, model):
    values = model["record"]["corner"]
    half = 2 ** (descant_model.BITS - 1)
    lsb_mv = values["vrefp"] / half * 1e3
    example_v = 0.5
    example = int(descant_model.ideal_code(example_v, values["vrefp"]))

    document.add("## Ports", "")
    document.table(["port", "direction", "description"], PORTS)
    document.paragraph(
        f"The transfer is data = {half - 1} + round(vd / {lsb_mv:.3f} mV), clipped to 0 and {2 * half - 1}, where "
        f"vd = vinp − vinm and the LSB is vrefp / {half}. Zero input reads {half - 1}, and vd = +{example_v:g} V "
        f"reads {example}.")

    document.add("## Timing", "")
    period = timing["period_ns"]
    start = 0
    sample = int(timing["sample_cycles"])
    decisions = int(timing["decision_cycles"])
    done = int(timing["done_cycles"])
    document.paragraph(
        f"The engine runs on a {1e3 / period:g} MHz clock (period {period} ns). A conversion starts at the rising "
        f"edge that finds start high, edge {start} below. It takes {sample} sample cycles and {decisions} decision "
        f"cycles, {sample + decisions} in all, and with start every {timing['spacing']} cycles the converter runs "
        f"at {CLOCK_HZ / timing['spacing'] / 1e3:g} kS/s and idles in between.")
    width = int(timing["done_width_cycles"])
    rows = [
        ["start taken, bottom plates on the inputs and top plates on vcm", f"{start}"],
        ["sampling instant: top plates released from vcm (smp_top falls)",
         f"the falling edge {timing['sample_instant_cycles']:g} cycles after edge {start}"],
        ["bottom plates leave the inputs (smp falls), MSB trial applied", f"{sample}"],
        [f"{decisions} decisions, MSB first, each taken at the edge that ends its cycle",
         f"{sample + 1} to {sample + decisions}"],
        [f"data updated, done high for {width} cycle{'s' if width != 1 else ''}", f"{done}"],
        [f"next start at {CLOCK_HZ / timing['spacing'] / 1e3:g} kS/s", f"{int(timing['done_spacing_cycles'])}"],
    ]
    document.table(["event", "rising clock edge"], rows)
    latency = done - sample - decisions
    if latency == 0:
        registered = "The data and done outputs are registered at the edge that takes the last decision."
    elif latency == 1:
        registered = ("The data and done outputs follow the last decision by one cycle. The engine samples each decision "
                      "into one register at the rising edge, and data is registered from it at the next edge.")
    else:
        registered = f"The data and done outputs follow the last decision by {latency} cycles."
    document.paragraph(
        f"{registered} In each decision cycle start_gen holds the ring in reset for at least 30 ns after the edge while "
        "the DAC settles, then raises START, and the ring has the rest of the cycle. A comparison that has not "
        "raised ready by the next rising edge keeps its bit.")
    document.paragraph(
        f"At the release of rst_n the engine calibrates first, and cal_done rises at the "
        f"{ordinal(int(timing['cal_cycles']))} rising edge after the release, the reset synchroniser's included. "
        "Both CDAC halves hold the first trial word, the top plates are released as in a conversion, and the "
        "engine binary-searches the 5-bit trim code, one decision a cycle. A trial t drives trim_p = t and "
        "trim_n = 32 − t, half a step below the level that conversions apply (trim_p = code, trim_n = 31 − code), "
        "so the search rounds. A final code of 0 or 31 raises cal_fail.")
    state = timing["state"]
    recorded = at_corner(records.values["descant"], "cal_cycles", records.corner_names[0])
    note = ""
    if recorded and int(recorded[0]) != int(timing["cal_cycles"]):
        note = (f" The converter record measured {int(recorded[0])} cycles to cal_done (`cal_cycles`), so the engine "
                f"has changed since its run of commit {short(records.source['descant']['commit'])}.")
    document.paragraph(
        "These edge counts come from a Verilator run of `rtl/sar_engine.sv` around a behavioural comparator "
        f"(`scripts/engine_timing.sv`), made by `make datasheet` on the work tree of commit {short(state['commit'])}"
        f"{', with the engine changed from that commit' if state['changed'] else ''} (md5 {state['md5'][:8]})."
        + note)


def conditions(document, records):
    document.add("## Operating conditions", "")
    tt = records.corner_names[0]
    seeds = len(samples(records.values["descant"], "offset_after_cal", tt))
    rows = []
    for corner in records.corners:
        params = corner["params"]
        passives = corner.get("res", "typical") if corner.get("res") == corner.get("cap") else \
            f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        if corner["name"] == tt:
            mismatch = f"nominal, and {seeds} seeds"
        else:
            outside = sum(1 for bench, run in records.mismatch if bench == "offset"
                          and run.startswith(f"{corner['name']}_sample_"))
            mismatch = f"nominal, and {outside} seeds outside CI" if outside else "nominal"
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives,
                     f"{params['vrefp']:g} V / {params['vcm']:g} V", mismatch])
    document.table(["corner", "devices", "vdd", "temperature", "resistors and capacitors",
                    "vrefp / vcm", "mismatch"], rows)
    document.paragraph(
        "The references and the common mode come from outside and do not follow the supply, and vrefn is 0 V. "
        "The sign-off run holds every row at every corner on nominal devices and the rows with mismatch over the "
        "seeds at tt. `make mismatch-corners` runs the offset bench's seeds at the outer corners outside CI "
        "(section \"Offset before and after calibration\").")


def power_and_area(document, records):
    document.add("## Power and area", "")
    runs = records.runs["descant"]
    commit = short(records.source["descant"]["commit"])
    core = records.source["descant"]["core"]
    power_row = spec_row("power")
    bound = power_row.get("corners", records.corner_names)
    rows = []
    for corner in records.corner_names:
        power = run_figure(runs, "adc", corner, "power_uw")
        rows.append([corner, f"{power:.2f} uW", limit_text(power_row) if corner in bound else "not bound"])
    inputs = len(run_figures(runs, "adc", records.corner_names[0], "dc_error_lsb"))
    document.paragraph(
        "Power is the mean power from the supply and the references over the converter bench's run, a "
        f"calibration, an idle cycle and {inputs} conversions at {RATE_HZ / 1e3:g} kS/s, with the engine's logic "
        f"excluded (transistors, comparator core {core}, sign-off run of commit {commit}).")
    document.table(["corner", "power", "limit"], rows)

    width, height = gds_box(GDS)
    units = {}
    for cell, path in (("cdac_half", CDAC_CELL), ("trim_array", TRIM_CELL)):
        found = mim_units(path)
        units[cell] = (instances(TOP_CELL, cell), sum(count for _, _, count in found),
                       sum(w * l * count for w, l, count in found), found[0][:2])
    mim = sum(copies * area for copies, _, area, _ in units.values())
    rows = [["comparator core (`epc`), drawn", f"{width:.2f} × {height:.2f} um", f"{width * height:.1f} um2",
             "bounding box of `build/gds/epc.gds`, drawn by `layout/epc.py`"]]
    for cell, (copies, count, area, (w, l)) in units.items():
        rows.append([f"`{cell}`, {copies} of them", f"{count} units of {w:g} × {l:g} um",
                     f"{copies * area:.0f} um2", "estimate: MIM area of the schematic, not drawn"])
    rows.append(["MIM in all", "", f"{mim:.0f} um2", "estimate"])
    document.table(["block", "size", "area", "from"], rows)
    document.paragraph(
        "The CDAC and the trim arrays are not drawn yet, so their area is the capacitor area of the schematic "
        "alone, without the kit's spacing between capacitors, the switches or the wiring. The area is reported "
        "and not bound.")


def curves(document, records, model):
    document.add("## Curves", "")
    curve_source = records.curve_source
    released = list(RELEASES)[1]
    by_corner = curve_by_corner(records.curve, released)
    if not by_corner:
        raise RecordError(f"{CURVE / 'curve.csv'} holds no run with the plates released")
    plotted = {}
    for corner in records.corner_names:
        points = [(p["vdiff_mv"], p["t_decide_ns"], p["energy_pj"], p["decision"])
                  for p in by_corner.get(corner, []) if p["t_decide_ns"] is not None]
        if not points:
            raise RecordError(f"{CURVE / 'curve.csv'} holds no decided run at {corner}")
        plotted[corner] = points
    plots.comparator_curve(plotted, DOC / "datasheet_comparator.png")
    document.add("### Comparator decision time and energy", "")
    document.add("![decision time and energy of the comparator against input](datasheet_comparator.png)", "")
    wrong = [abs(v) for points in plotted.values() for v, _, _, d in points if d != math.copysign(1, v)]
    crosses = ""
    if wrong:
        crosses = (" A cross marks a decision against the input's sign, at inputs of up to "
                   f"{max(wrong) * 1e3:.0f} uV, which is the bare core's own offset and is trimmed out in the "
                   "converter.")
    document.paragraph(
        "The comparator alone (bench `epc_curve`, the decision-time fixture with start_gen) at one input a run, "
        f"with the top plates released from vcm {si_number(released) * 1e9:g} ns before START as in the "
        "converter. Solid lines are inputs of the + sign and dashed lines of the − sign." + crosses + " Energy is "
        "the comparator's supply charge times vdd from START to 10 ns after ready "
        f"(`runs/epc_curve`, commit {short(curve_source['commit'])}, comparator core {curve_source['core']}).")

    points = offset_points(records)
    limit_row = spec_row("offset_after_cal")
    plots.offsets({corner: {"seeds": found["seeds"], "nominal": found["nominal"]} for corner, found in points.items()},
                  [limit_row["min"], limit_row["max"]], DOC / "datasheet_offset.png")
    document.add("### Offset before and after calibration", "")
    document.add("![offset after calibration against the pre-trim offset](datasheet_offset.png)", "")
    rows = []
    for corner, found in points.items():
        pretrim = [p for p, _ in found["seeds"]]
        after = [a for _, a in found["seeds"]]
        record = (f"sign-off, commit {short(records.source['descant']['commit'])}" if found["record"] == "signoff"
                  else f"`runs/mismatch_corners`, commit {short(records.mismatch_source['commit'])}")
        rows.append([corner, len(found["seeds"]), f"{min(pretrim):+.2f} to {max(pretrim):+.2f} mV",
                     f"{min(after):+.2f} to {max(after):+.2f} mV",
                     f"{found['nominal'][0]:+.2f} / {found['nominal'][1]:+.2f} mV", record])
    document.table(["corner", "seeds", "pre-trim offset", "offset after calibration",
                    "nominal devices, before / after", "seeds from"], rows)
    document.paragraph(
        "Each point is one part: its comparator offset before the trim and the trip point left after "
        f"calibration, both from the offset bench (transistors, comparator core {records.source['descant']['core']}, "
        f"other blocks schematic). The dotted lines are the {limit_text(limit_row)} limit. The nominal parts (diamonds) come from the sign-off "
        "run at every corner. The seeds at the outer corners come from a separate run, so the circuit may differ "
        "from the sign-off run's by the commits between them.")

    plots.spectrum(model["frequencies_hz"], model["level_dbfs"], model["sndr_db"], DOC / "datasheet_spectrum.png")
    plots.linearity(model["codes"], model["dnl"], model["inl"], DOC / "datasheet_linearity.png")
    record = model["record"]
    source = records.source["descant"]["model"]
    printed = run_figure(records.runs["descant"], "model", records.corner_names[0], "sndr_db")
    same_run = source["commit"] == records.source["descant"]["commit"] and not source["tree"]
    if same_run and abs(printed - model["sndr_db"]) > SNDR_MATCH_DB:
        raise RecordError(f"the rebuilt model gives {model['sndr_db']:.4f} dB where its run printed {printed}")
    document.add("### Model spectrum", "")
    document.add("![model spectrum of the full-scale sine](datasheet_spectrum.png)", "")
    enob = (model["sndr_db"] - 1.76) / 6.02
    document.paragraph(
        f"The converter model at tt on nominal devices converts a coherent sine of {model['cycles']} cycles in "
        f"{record['samples']} samples at {record['rate_hz'] / 1e3:g} kS/s ({model['tone_hz'] / 1e3:.3f} kHz), "
        f"{record['amplitude_lsb']} LSB in amplitude, after its own calibration (trim code {model['code']}). The "
        f"FFT has no window. SNDR is {model['sndr_db']:.2f} dB ({enob:.2f} bits) and SFDR "
        f"{model['sfdr_db']:.1f} dB. The model's parameters come from its block runs on the {source['core']} "
        "comparator core and the schematics of the other blocks, in the run of the model record above (commit "
        f"{short(source['commit'])}), and the sign-off run printed {printed:.2f} dB for the same corner "
        f"(commit {short(records.source['descant']['commit'])}).")

    document.add("### Model DNL and INL", "")
    document.add("![model DNL and INL](datasheet_linearity.png)", "")
    document.paragraph(
        f"The same model with its noise turned off converts a ramp of {STEPS_PER_LSB} steps an LSB over the whole "
        f"range, and the codes' counts give DNL and the end-point INL of codes 1 to {len(model['codes'])}: "
        f"DNL {model['dnl'].min():+.3f} to {model['dnl'].max():+.3f} LSB, INL {model['inl'].min():+.3f} to "
        f"{model['inl'].max():+.3f} LSB, and {model['missing_codes']} missing codes. These are nominal devices, so "
        "they show the CDAC's systematic weights only.")

    document.add("### Drawn comparator core", "")
    document.add("![epc layout: diffusion, poly, lvt implant, met2 to met4](epc_layout.png)", "")
    document.paragraph(
        "The comparator core as `layout/epc.py` draws it (`make plots`). The ring is folded into two rows of "
        "five stages, row B being row A turned by 180 degrees, so both edges meet the same devices and wiring.")


def resolution_section(document, records):
    document.add("## Comparator resolution within a cycle", "")
    runs = records.runs["descant"]
    period = 1e9 / CLOCK_HZ
    setting = curve_setting(records.curve_source)
    tolerances = tolerance_rows(setting)
    accuracy = max(entry["percent"] for entry in tolerances) / 100
    rows = []
    marginal = False
    for corner in records.corner_names:
        available = period - run_figure(runs, "adc", corner, "start_latest_ns")
        cells = [corner, f"{available:.1f} ns"]
        for release in RELEASES:
            points = curve_by_corner(records.curve, release).get(corner, [])
            if not points:
                raise RecordError(f"{CURVE / 'curve.csv'} holds no run at {corner} with release {release}")
            smallest = resolution(points, available)
            longest = max(p["t_decide_ns"] for p in points if p["t_decide_ns"] is not None)
            if smallest is None:
                cells += [f"{longest:.1f} ns", "none"]
                continue
            slowest = max(p["t_decide_ns"] for p in points if p["size_mv"] >= smallest)
            near = slowest * (1 + accuracy) > available
            marginal |= near
            cells += [f"{longest:.1f} ns", f"{smallest * 1e3:.0f} uV{' (marginal)' if near else ''}"]
        rows.append(cells)
    document.paragraph(
        "In a decision cycle the ring has the time from START to the next rising edge. The table holds the "
        "longest decision of the comparator's curve at each corner against the time that the converter leaves, "
        "one clock period less its latest START (converter bench, sign-off run of commit "
        f"{short(records.source['descant']['commit'])}). The resolution is the smallest input size from which "
        "every input of the curve, of either sign, decides within that time. The curve's smallest input is "
        f"{min(p['size_mv'] for p in records.curve) * 1e3:.0f} uV.")
    header = ["corner", "time after START"]
    for release, plates in RELEASES.items():
        header += [f"longest decision, {plates}", f"resolved within the cycle, {plates}"]
    document.table(header, rows)

    document.paragraph(
        f"The curve ran at reltol {scientific(setting['reltol'])} with the charge floor, chgtol, lowered to "
        f"{scientific(setting['chgtol'])} C, the deck's setting at commit {short(records.curve_source['commit'])}. "
        "At ngspice's default floor the extracted core times out near balance, because a resolved race needs "
        "steps of a few ps. The tolerance studies set those decision times against tighter settings on the same "
        "comparator runs:")
    rows = [[f"`runs/{entry['study']}`", ", ".join(entry["commits"]), entry["against"],
             f"{entry['percent']:.1f}% ({entry['where']})", entry["differing"], entry["tt"], entry["ss_cold"]]
            for entry in tolerances]
    document.table(["study", "commits", "against", "largest move of a decision time", "decisions of another sign",
                    "within 5% from, tt", "within 5% from, ss_cold"], rows)
    text = f"So a decision time near balance may be off by up to {accuracy * 100:.1f}% at this setting."
    if marginal:
        text += (" A resolution marked marginal above rests on a decision that lies within that much of the time "
                 "available.")
    document.paragraph(text)


def residual_offset(document, records):
    document.add("## Offset left by calibration", "")
    runs = records.runs["descant"]
    commit = short(records.source["descant"]["commit"])
    units = {corner: run_figure(runs, "offset", corner, "trim_unit_mv") for corner in records.corner_names}
    nominal = {corner: nominal_offset(runs, corner) for corner in records.corner_names}
    codes = {corner: int(run_figure(runs, "offset", corner, "trim_code")) for corner in records.corner_names}
    for corner in records.corner_names:
        check_trim_law(nominal[corner], codes[corner], units[corner], corner)
    document.paragraph(
        "One trim code moves trim_p and trim_n in opposite directions, so a code step moves the trip point by "
        f"two trim units. The trim unit at the input is {min(units.values()):.2f} to {max(units.values()):.2f} mV "
        f"across the corners ({', '.join(f'{unit:.3f} mV at {corner}' for corner, unit in units.items())}, offset "
        f"bench, sign-off run of commit {commit}). The search rounds, so a calibrated part sits within about one "
        "trim unit of zero, and that residual is left by design.")

    worst = max(nominal, key=lambda corner: abs(nominal[corner][1]))
    pretrim, after = nominal[worst]
    unit = units[worst]
    lower = midpoint_code(pretrim, unit)
    other_code = lower if codes[worst] == lower + 1 else lower + 1
    other = after + (2 * other_code - 2 * codes[worst]) * unit
    distance = abs(pretrim / unit - (TRIM_CENTRE - 2 * lower))
    rest = joined([f"on code {codes[corner]} at {nominal[corner][1]:+.2f} mV at {corner}"
                   for corner in records.corner_names if corner != worst])
    tt = records.corner_names[0]
    seeds = samples(records.values["descant"], "offset_after_cal", tt)
    largest = max(abs(value) for value in seeds.values())
    document.paragraph(
        f"The nominal part at {worst} shows it. Its pre-trim offset of {pretrim:+.2f} mV lies "
        f"{distance:.2f} of a trim unit from the midpoint between codes {lower} and {lower + 1}, where either code "
        f"leaves about one trim unit. It ended on code {codes[worst]} at {after:+.2f} mV, where code {other_code} "
        f"would have left about {other:+.2f} mV. The other nominal parts ended {rest}. The {len(seeds)} seeds at "
        f"{tt} end within {largest:.2f} mV of zero, against a trim unit of {units[tt]:.3f} mV there.")


# A part on code c sits at its pre-trim offset plus (2 c - 31) trim units, so the midpoint between codes c
# and c + 1 lies at a pre-trim offset of (30 - 2 c) units.
TRIM_CENTRE = 30
TRIM_LAW_MV = 0.05


def check_trim_law(offsets, code, unit, where):
    pretrim, after = offsets
    expected = pretrim + (2 * code - TRIM_CENTRE - 1) * unit
    if abs(expected - after) > TRIM_LAW_MV:
        raise RecordError(f"at {where} code {code} left {after:+.3f} mV where the trim law gives {expected:+.3f}")


def midpoint_code(pretrim, unit):
    """The lower code of the midpoint nearest a pre-trim offset."""
    return round((TRIM_CENTRE - pretrim / unit) / 2)


def open_items(document, records):
    document.add("## Open items", "")
    document.paragraph(
        "Every item of the pending list, `signoff/pending`, with its reason. No release is cut while one stands.")
    document.table(["item", "reason"], [[f"`{key}`", reason] for key, reason in records.pending])


def main():
    records = Records()
    OUT.mkdir(parents=True, exist_ok=True)
    timing = engine_timing()
    tt = records.corners[0]
    model = rebuilt_model(SIGNOFF / "descant" / "model_tt.json", tt)
    document = build(records, timing, model)
    (DOC / "datasheet.md").write_text(document.text())
    print(f"datasheet: wrote {DOC / 'datasheet.md'} and its plots")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError, ValueError, KeyError, subprocess.SubprocessError) as error:
        sys.exit(f"datasheet: {error}")
