import random
from pathlib import Path

import numpy as np
import pytest

from benches import model as model_bench
from model import descant_model
from scripts import datasheet
from scripts.datasheet import RecordError

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def edited(tmp_path, name, old, new):
    """A copy of a case with one piece of text replaced."""
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# values.csv

def test_values_by_row_place_and_sample():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert datasheet.at_corner(values, "dc_conversion", "ss_cold") == [0.0, -1.0]
    assert datasheet.at_corner(values, "decision_time", "ff_hot") == [54.4775, 51.626]
    assert datasheet.at_corner(values, "power", "ss_cold") == []
    assert datasheet.samples(values, "offset_after_cal", "tt") == {1: -0.0486635, 2: 0.63387, 3: -0.53634}
    assert datasheet.samples(values, "offset_after_cal", "ss_cold") == {}


@pytest.mark.parametrize("old, new", [
    ("power,tt,5.98408,uW", "power,tt,,uW"),
    ("power,tt,5.98408,uW", "power,tt,5.98408 uW"),
    ("power,tt,5.98408,uW", "power,tt,nan,uW"),
    ("offset_after_cal,tt sample 2,", "offset_after_cal,tt sample two,"),
    ("row,where,value,unit,netlist", "row,where,value,unit"),
])
def test_garbled_values_raise(tmp_path, old, new):
    with pytest.raises(RecordError):
        datasheet.read_values(edited(tmp_path, "datasheet_values.csv", old, new))


def test_missing_values_file_raises(tmp_path):
    with pytest.raises(RecordError):
        datasheet.read_values(tmp_path / "values.csv")


# a row against the record

def row(name, **limits):
    return {"name": name, "figure": f"bench.{name}", "about": name, **limits}


def entry(state="met", worst="0", where="tt"):
    return {"state": state, "stretch": False, "Worst": worst, "Where": where, "Status": state}


def test_row_cells_at_every_corner():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    cells, seeds, state = datasheet.row_cells(row("decision_time", unit="ns", max=800.0), entry(), values, CORNERS)
    assert cells == ["74.7, 71.6", "97.3, 97.2", "54.5, 51.6"]
    assert (seeds, state) == ("", "met")

    cells, _, _ = datasheet.row_cells(row("dc_conversion", unit="LSB"), entry(), values, CORNERS)
    assert cells == ["0", "0, -1", "0"]


def test_row_cells_of_the_seeds():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    found = row("offset_after_cal", unit="mV", samples=3)
    cells, seeds, _ = datasheet.row_cells(found, entry(worst="0.63387", where="tt sample 2"), values, CORNERS)
    assert cells == ["", "", ""]
    assert seeds == "3 at tt: -0.54 to +0.63, worst +0.63 (seed 2)"


def test_a_missing_value_raises():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    with pytest.raises(RecordError, match="no value at ss_cold"):
        datasheet.row_cells(row("power", unit="uW"), entry(), values, CORNERS)
    with pytest.raises(RecordError, match="no value at tt"):
        datasheet.row_cells(row("cal_cycles"), entry(), values, CORNERS)
    with pytest.raises(RecordError, match="3 of its 20 seeds"):
        datasheet.row_cells(row("offset_after_cal", samples=20), entry(), values, CORNERS)


def test_a_row_held_to_its_corners():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    cells, _, _ = datasheet.row_cells(row("power", unit="uW", corners=["tt"]), entry(), values, CORNERS)
    assert cells == ["5.98", "", ""]


def test_unmeasured_rows():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    cells, seeds, state = datasheet.row_cells(row("logic_bench"), entry("not measured"), values, CORNERS)
    assert (cells, seeds, state) == (["", "", ""], "", "not measured")
    with pytest.raises(RecordError, match="not measured"):
        datasheet.row_cells(row("power", unit="uW"), entry("not measured"), values, CORNERS)


# table.md

def test_table_states():
    table = datasheet.read_table(CASES / "datasheet_table.md")
    assert table["mean power from supply and references over the calibration and conversion run, logic "
                 "excluded"]["state"] == "met"
    stretch = table["comparison energy at 0.5 mV over that at 20 mV, stretch"]
    assert (stretch["state"], stretch["stretch"], stretch["Worst"]) == ("missed", True, "7.189")
    assert table["failed checks of the self-checking engine bench"]["state"] == "not measured"


@pytest.mark.parametrize("old, new", [
    ("| met on the schematic |\n| start", "| passed |\n| start"),
    ("| Worst |", "| Worst value |"),
    ("| 5.9841 | uW | tt |", "| 5.9841 | uW |"),
])
def test_garbled_table_raises(tmp_path, old, new):
    with pytest.raises(RecordError):
        datasheet.read_table(edited(tmp_path, "datasheet_table.md", old, new))


# source.txt, runs.txt and the pending list

def test_source_with_its_model_run():
    source = datasheet.read_source(CASES / "datasheet_source.txt")
    assert source["commit"].startswith("27d5e29") and source["tree"] == []
    assert (source["command"], source["verdict"], source["core"]) == ("make signoff", "OPEN", "extracted")
    assert source["blocks"] == {"bp_switch": "schematic", "epc": "extracted"}
    model = source["model"]
    assert model["commit"].startswith("13fe5d0")
    assert model["tree"] == ["M benches/model.py", "?? scripts/datasheet.py"]
    assert model["core"] == "extracted"
    assert source["notes"] == ["a stand-in record"]


def test_source_of_a_sweep_record():
    source = datasheet.read_source(Path(__file__).parent.parent / "runs" / "mismatch_corners" / "source.txt")
    assert source["core"] == "extracted" and source["command"].startswith("signoff sim")


@pytest.mark.parametrize("old, new", [
    ("commit 27d5e29eeadda0f04fc76a789bb943ee9af8a259\n", ""),
    ("commit 27d5e29eeadda0f04fc76a789bb943ee9af8a259", "commit 27d5e29"),
    ("verdict: OPEN", "verdict OPEN"),
])
def test_garbled_source_raises(tmp_path, old, new):
    with pytest.raises(RecordError):
        datasheet.read_source(edited(tmp_path, "datasheet_source.txt", old, new))


def test_run_figures():
    runs = datasheet.read_runs(CASES / "datasheet_runs.txt")
    assert datasheet.run_figure(runs, "adc", "tt", "power_uw") == 5.98408
    assert datasheet.run_figures(runs, "epc_delay", "tt", "t_decide_ns") == [74.7429, 71.614]
    assert runs[("bp_settle", "tt")] == []
    with pytest.raises(RecordError, match="printed no power_uw"):
        datasheet.run_figure(runs, "offset", "tt", "power_uw")
    with pytest.raises(RecordError, match="no adc run ss_cold"):
        datasheet.run_figure(runs, "adc", "ss_cold", "power_uw")
    with pytest.raises(RecordError, match="2 times"):
        datasheet.run_figure(runs, "epc_delay", "tt", "t_decide_ns")


def test_garbled_runs_raise(tmp_path):
    with pytest.raises(RecordError):
        datasheet.read_runs(edited(tmp_path, "datasheet_runs.txt", "power_uw=5.98408", "power_uw=5.98 uW"))


def test_pending_needs_a_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("descant:spec:logic_bench   the bench is not built yet\n\nci_time  too slow\n")
    assert datasheet.read_pending(path) == [("descant:spec:logic_bench", "the bench is not built yet"),
                                            ("ci_time", "too slow")]
    path.write_text("descant:spec:logic_bench\n")
    with pytest.raises(RecordError):
        datasheet.read_pending(path)


# tolerance studies

def test_convergence_verdicts():
    found = datasheet.read_convergence(CASES / "datasheet_convergence.md")
    verdict = found[("reltol 1m chgtol 1e-17", "reltol 100u chgtol 1e-17")]
    assert (verdict["percent"], verdict["where"], verdict["ss_cold"]) == (9.6, "ss_cold, driven, 20u", "50 uV")
    assert len(found) == 2
    assert datasheet.setting_values("reltol 1m chgtol 1e-17") == {"reltol": 1e-3, "chgtol": 1e-17}
    assert datasheet.settings_equal(datasheet.setting_values("reltol 1m chgtol 1e-17"),
                                    {"reltol": 1e-3, "chgtol": 1e-17})
    assert not datasheet.settings_equal(datasheet.setting_values("reltol 1m chgtol 1e-17 race 30p"),
                                        {"reltol": 1e-3, "chgtol": 1e-17})


def test_garbled_convergence_raises(tmp_path):
    with pytest.raises(RecordError):
        datasheet.read_convergence(edited(tmp_path, "datasheet_convergence.md", "9.6% (ss", "9.6 (ss"))


# resolution within a cycle

def point(size_mv, sign, time_ns):
    return {"size_mv": size_mv, "vdiff_mv": sign * size_mv, "t_decide_ns": time_ns}


@pytest.mark.parametrize("order", [1, -1])
def test_resolution_stops_at_the_first_slow_size(order):
    points = [point(1.0, 1, 70.0), point(1.0, -1, 72.0), point(0.1, 1, 300.0), point(0.1, -1, 500.0),
              point(0.02, 1, 900.0), point(0.02, -1, 400.0)]
    assert datasheet.resolution(points[::order], 880.0) == 0.1
    assert datasheet.resolution(points[::order], 950.0) == 0.02
    assert datasheet.resolution(points[::order], 60.0) is None


def test_a_timed_out_input_is_not_resolved():
    points = [point(1.0, 1, 70.0), point(1.0, -1, 72.0), point(0.1, 1, None), point(0.1, -1, 100.0)]
    random.Random(3).shuffle(points)
    assert datasheet.resolution(points, 880.0) == 1.0


# the trim law behind the residual offset

def test_trim_law_and_midpoints():
    # ss_cold: +0.144 mV before the trim, code 16 leaves +0.829 mV with a unit of 0.685 mV
    datasheet.check_trim_law((0.143726, 0.828928), 16, 0.685202, "ss_cold")
    assert datasheet.midpoint_code(0.143726, 0.685202) == 15
    assert datasheet.midpoint_code(-8.33312, 0.644753) == 21
    with pytest.raises(RecordError):
        datasheet.check_trim_law((0.143726, 0.828928), 15, 0.685202, "ss_cold")


# the model's record and linearity

def parameters(msb_error_units=0.0):
    units = [512 + msb_error_units, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1]
    weights = [0.96 * unit / 1024 for unit in units]
    trim = [0.000343 * unit for unit in (16, 8, 4, 2, 1)]
    frequencies = np.geomspace(10, 1e10, 181)
    return descant_model.Parameters(
        weights, list(weights), trim, list(trim), 7.7e-12, 7.7e-12, 0.0, (-1e-6, 1e-6), -7.0, 80.0, 918.0,
        frequencies, np.full(frequencies.shape, (20e-9) ** 2))


def record(found):
    return {"parameters": found, "corner": {"vdd": 1.8, "vrefp": 1.8, "vcm": 0.9, "temp": 27.0}}


@pytest.mark.parametrize("error", [0.5, -0.5])
def test_linearity_finds_a_wide_or_narrow_mid_code(error):
    found = datasheet.linearity(record(parameters(error)), 15)
    middle = list(found["codes"]).index(511)
    assert found["dnl"][middle] == pytest.approx(error, abs=0.02)
    others = np.delete(found["dnl"], middle)
    assert np.max(np.abs(others)) < 0.02
    assert found["inl"][middle] == pytest.approx(error / 2, abs=0.02)
    assert found["missing_codes"] == 0


def test_linearity_of_exact_weights():
    found = datasheet.linearity(record(parameters()), 15)
    assert len(found["codes"]) == 1022
    assert np.max(np.abs(found["dnl"])) < 0.01 and np.max(np.abs(found["inl"])) < 0.01


def test_model_parameters_round_trip(tmp_path):
    path = tmp_path / "model_parameters.json"
    found = parameters(0.25)
    corner = {"vdd": 1.8, "vrefp": 1.8, "vcm": 0.9, "temp": 27.0}
    model_bench.write_parameters(path, found, corner, 0)
    back = model_bench.read_parameters(path)
    assert back["corner"] == corner and back["seed"] == 0 and back["samples"] == model_bench.SAMPLES
    for name in ("weights_p", "trim_n", "band_mv", "noise_psd"):
        assert np.array_equal(getattr(back["parameters"], name), getattr(found, name))
    assert back["parameters"].t0_ns == found.t0_ns

    # the same converter, so the same codes
    first = model_bench.sine_codes(model_bench.converter(found, corner, 0), corner)
    second = model_bench.sine_codes(model_bench.converter(back["parameters"], corner, 0), corner)
    assert first[0] == second[0] and np.array_equal(first[2], second[2])


def test_model_parameters_missing_a_field_raise(tmp_path):
    path = tmp_path / "model_parameters.json"
    model_bench.write_parameters(path, parameters(), {"vdd": 1.8, "vrefp": 1.8, "vcm": 0.9, "temp": 27.0}, 0)
    path.write_text(path.read_text().replace('"law_c"', '"law_d"'))
    with pytest.raises(ValueError, match="law"):
        model_bench.read_parameters(path)
    path.write_text("{")
    with pytest.raises(ValueError):
        model_bench.read_parameters(path)
