import csv
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "make_datasheet.py"
spec = importlib.util.spec_from_file_location("make_datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "ss_cold", "ff_hot"]

CELLS = ("* The cells of bench wake\n* ldo_dac, extracted by Magic\n.subckt ldo_dac a\n.ends\n"
         "* ldo_ea\n.subckt ldo_ea a\n.ends\n")

with open(CASES / "values.csv", newline="") as handle:
    FULL_VALUES = [tuple(fields) for fields in csv.reader(handle)][1:]


def write_values(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(datasheet.VALUES_HEADER)
        writer.writerows(rows)


def make_project(tmp_path, rows=FULL_VALUES, pending=""):
    (tmp_path / "signoff").mkdir()
    for name in ("demo.limits.toml", "demo.toml"):
        shutil.copy(CASES / name, tmp_path / "signoff" / name)
    (tmp_path / "signoff" / "pending").write_text(pending)
    run = tmp_path / "build" / "signoff" / "demo"
    write_values(run / "spec" / "values.csv", rows)
    shutil.copy(CASES / "report.json", run / "report.json")
    for corner in CORNERS:
        for name in (corner, f"{corner}_iload_0.0005", f"{corner}_iload_0.005", f"{corner}_sample_1",
                     f"{corner}_sample_2"):
            folder = run / "spec" / "wake" / name
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(CELLS)
    return run


def load(tmp_path, rows=FULL_VALUES, pending=""):
    run = make_project(tmp_path, rows, pending)
    entries = datasheet.read_pending(tmp_path / "signoff" / "pending")
    return datasheet.load_sources([run], tmp_path, entries)[0]


def summary_of(source, name):
    row = next(item for item in source["config"]["spec"] if item["name"] == name)
    reason = datasheet.pending_reason(source["pending"], "demo", name)
    return row, datasheet.summarise(row, source["values"].get(name, []), CORNERS, reason)


def table_line(source, name):
    lines = datasheet.result_table([source])
    return next(line for line in lines if line.startswith(f"| {name}"))


# SUMMARY

def test_max_row_gives_min_typ_max_and_worst_run(tmp_path):
    row, summary = summary_of(load(tmp_path), "wake_time")
    assert (summary["min"], summary["typ"], summary["max"]) == (20.6, 21.2, 21.5)
    assert datasheet.run_text(row, summary) == "wake, ss_cold, 5 mA"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_does_not_depend_on_order(tmp_path, order):
    rows = [entry for entry in FULL_VALUES if entry[0] in ("phase_margin", "line_regulation")][::order]
    source = load(tmp_path, rows)
    row, summary = summary_of(source, "phase_margin")
    assert summary["worst"]["value"] == 65.0 and summary["worst"]["corner"] == "ff_hot"
    row, summary = summary_of(source, "line_regulation")
    assert summary["worst"]["value"] == -0.2 and summary["worst"]["corner"] == "ss_cold"


@pytest.mark.parametrize("values, worst", [((0.3, -0.1), 0.3), ((-0.1, 0.3), 0.3), ((0.2, -0.3), -0.3)])
def test_two_sided_row_takes_the_value_nearest_a_limit(values, worst):
    row = {"min": -0.35, "max": 0.35}
    entries = [{"value": value} for value in values]
    assert datasheet.worst_of(row, entries)["value"] == worst


def test_statistic_row_keeps_the_judged_side(tmp_path):
    row, summary = summary_of(load(tmp_path), "ramp_dnl")
    assert (summary["min"], summary["typ"], summary["max"]) == (0.040, 0.048, 0.052)
    assert summary["worst"]["corner"] == "ss_cold"


def test_sampled_row_without_corners_runs_at_typical_only(tmp_path):
    row, summary = summary_of(load(tmp_path), "code_error_mismatch")
    assert summary["count"] == 2 and (summary["min"], summary["typ"], summary["max"]) == (4.1, None, 7.3)
    assert datasheet.run_text(row, summary) == "wake, tt, sample 1"


def test_missing_run_shows_incomplete_and_no_number(tmp_path):
    rows = [entry for entry in FULL_VALUES if entry[:2] != ("wake_time", "ss_cold iload=0.005")]
    source = load(tmp_path, rows)
    _, summary = summary_of(source, "wake_time")
    assert summary == {"status": "incomplete", "found": 5, "expected": 6}
    line = table_line(source, "wake_time")
    assert "| incomplete |" in line and "5 of 6 runs" in line and "21" not in line.split("|", 3)[3]


def test_row_with_no_value_shows_not_run(tmp_path):
    source = load(tmp_path, [entry for entry in FULL_VALUES if entry[0] != "phase_margin"])
    assert "| not run |" in table_line(source, "phase_margin")


def test_row_added_after_the_run_shows_not_run_and_no_number(tmp_path):
    source = load(tmp_path)
    line = table_line(source, "nm_phase_margin")
    assert line == "| nm_phase_margin | min 65 |  | not run |  | deg | none of 3 runs in the report |  |"


def test_pending_row_shows_pending_even_with_values(tmp_path):
    source = load(tmp_path, pending="demo:spec:phase_margin   the loop is not closed yet\nmodel   not built yet\n")
    line = table_line(source, "phase_margin")
    assert "| pending |" in line
    assert "65" not in line and "75" not in line and "82" not in line
    block = datasheet.results_block([source], source["pending"])
    assert "- model: not built yet" in block


def test_rows_fall_into_their_groups(tmp_path):
    lines = datasheet.result_table([load(tmp_path)])
    titles = [line for line in lines if line.startswith("| **")]
    assert titles == ["| **Specification rows** | | | | | | | |", "| **Project rows** | | | | | | | |",
                      "| **Model** | | | | | | | |", "| **Datasheet characteristics** | | | | | | | |"]
    line = next(line for line in lines if line.startswith("| line_regulation"))
    assert lines.index(line) == lines.index(titles[3]) + 1


def test_table_names_the_netlist_of_each_run(tmp_path):
    source = load(tmp_path)
    assert table_line(source, "wake_time").endswith("| wake, ss_cold, 5 mA | extracted ldo_dac |")
    assert table_line(source, "model_wake_time").endswith("| model |")


# INPUTS THAT MUST FAIL

def test_missing_values_file_fails(tmp_path):
    run = make_project(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.load_sources([run], tmp_path, [])


@pytest.mark.parametrize("value", ["21.0.1", "fast", "nan", ""])
def test_garbled_value_fails(tmp_path, value):
    run = make_project(tmp_path)
    with open(run / "spec" / "values.csv", "a") as handle:
        handle.write(f'phase_margin,"tt",{value},deg,schematic\n')
    with pytest.raises(datasheet.DatasheetError, match="values.csv:25"):
        datasheet.load_sources([run], tmp_path, [])


@pytest.mark.parametrize("where", ["slow_hot", "tt load=5", "tt iload=fast", "tt sample x"])
def test_garbled_place_fails(where):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where(where, CORNERS)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nwake_time,21\n")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_values(path, CORNERS)


def test_run_without_cells_file_fails(tmp_path):
    source = load(tmp_path)
    (source["run"] / "spec" / "wake" / "ff_hot" / "cells.spice").unlink()
    with pytest.raises(datasheet.DatasheetError, match="cells.spice"):
        datasheet.result_table([source])


def test_command_line_fails_on_a_missing_folder(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "eldstep_ldo")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and "no such file" in result.stderr


# PLACES, FORMATS AND CURVES

def test_place_with_load_and_sample():
    assert datasheet.parse_where("tt iload=0.005 sample 8", CORNERS) == {
        "corner": "tt", "load": 0.005, "sample": 8, "statistic": None}
    assert datasheet.parse_where("ff_hot, 3sigma of 20 samples", CORNERS)["statistic"] == "3sigma of 20 samples"


@pytest.mark.parametrize("value, text", [(21.0217, "21.0"), (0.048484, "0.0485"), (356.44, "356"), (16.0, "16"),
                                         (0.000180837, "< 0.001"), (-0.0002, "> -0.001"), (1234.6, "1235")])
def test_number_format(value, text):
    assert datasheet.format_number(value) == text


def test_least_rejection_finds_the_dip():
    frequency = np.logspace(1, 7, 61)
    rejection = 10 * np.abs(np.log10(frequency / 2.511886e6)) - 0.1
    value, where = datasheet.least_rejection(frequency, rejection)
    assert value == pytest.approx(-0.1, abs=1e-6)
    assert where == pytest.approx(2.511886e6, rel=1e-3)


def test_least_rejection_needs_points_in_the_band():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.least_rejection(np.array([10.0, 100.0]), np.array([80.0, 70.0]))


def test_block_is_replaced_between_its_markers():
    begin, end = datasheet.markers("results")
    text = f"intro\n{begin}\nold table\n{end}\nafter\n"
    assert datasheet.replace_block(text, "results", ["new"]) == f"intro\n{begin}\nnew\n{end}\nafter\n"


def test_document_without_markers_fails():
    with pytest.raises(datasheet.DatasheetError, match="exactly one"):
        datasheet.replace_block("no markers here\n", "results", ["new"])


# CLOCK STOP FIGURES

CLOCK_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
sd_park             =  1.800000e+00
sd_current          =  3.564420e-04 from=  4.700000e-06 to=  7.700000e-06
sd_iin_ua = 356.438
sd_vout_mv = 9.93281
ss_code = 3
ss_vout_v = 0.301511
ss_iq_ua = 259.614
end_vout_v = 1.19907
"""


def test_figures_read_from_a_run_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(CLOCK_LOG)
    found = datasheet.figures_from_log(path)
    assert found["sd_iin_ua"] == 356.438 and found["ss_code"] == 3 and found["sd_park"] == 1.8
    assert "sd_current" not in found


def test_garbled_figure_in_a_run_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(CLOCK_LOG.replace("356.438", "356.4.38"))
    with pytest.raises(datasheet.DatasheetError, match="run.log:4"):
        datasheet.figures_from_log(path)


def clock_source(tmp_path, log_for):
    run = tmp_path / "demo"
    for corner in CORNERS:
        folder = run / "spec" / "clock_stop" / f"{corner}_iload_0.005"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(log_for(corner))
    config = {"corner": [{"name": corner} for corner in CORNERS]}
    return {"config": config, "run": run}


def test_clock_stop_table_keeps_each_corner_in_its_column(tmp_path):
    values = {"tt": "356.438", "ss_cold": "301.2", "ff_hot": "512.9"}
    source = clock_source(tmp_path, lambda corner: CLOCK_LOG.replace("356.438", values[corner]))
    lines = datasheet.clock_stop_block(source)
    assert lines[0] == "| Figure (5 mA load) | tt | ss_cold | ff_hot |"
    assert lines[2] == "| VIN current, CLK stopped in SD waiting (uA) | 356 | 301 | 513 |"


def test_clock_stop_table_fails_on_a_missing_figure(tmp_path):
    source = clock_source(tmp_path, lambda corner: CLOCK_LOG.replace("ss_iq_ua = 259.614\n", "")
                          if corner == "ff_hot" else CLOCK_LOG)
    with pytest.raises(datasheet.DatasheetError, match="no ss_iq_ua"):
        datasheet.clock_stop_block(source)


# README AND DATASHEET

def test_results_block_names_the_run_and_its_verdict(tmp_path):
    source = load(tmp_path)
    lines = datasheet.results_block([source], [])
    assert lines[0] == f"Generated by `make datasheet` from {source['run']} (signoff run, SIGNOFF PASS)."


def test_run_without_a_report_is_no_whole_run(tmp_path):
    source = load(tmp_path)
    (source["run"] / "report.json").unlink()
    assert "no whole-run verdict" in datasheet.results_block([source], [])[0]


def test_garbled_report_fails(tmp_path):
    source = load(tmp_path)
    (source["run"] / "report.json").write_text('{"verdict": ')
    with pytest.raises(datasheet.DatasheetError, match="no verdict"):
        datasheet.results_block([source], [])


def test_readme_and_datasheet_get_the_same_table(tmp_path):
    source = load(tmp_path)
    begin, end = datasheet.markers("results")
    lines = datasheet.results_block([source], [])
    for name in ("README.md", "datasheet.md"):
        (tmp_path / name).write_text(f"# {name}\n\n{begin}\nold\n{end}\n\nafter\n")
        datasheet.update_document(tmp_path / name, {"results": lines})
    readme = (tmp_path / "README.md").read_text()
    assert readme.split(begin)[1] == (tmp_path / "datasheet.md").read_text().split(begin)[1]
    assert "| wake_time (0.5, 5 mA) | max 25 | 20.6 | 21.2 | 21.5 | us | wake, ss_cold, 5 mA | extracted ldo_dac |" \
        in readme


# LOAD STEP PLOT

def load_step_source(tmp_path, skip=None):
    run = tmp_path / "demo"
    for corner in CORNERS:
        if corner == skip:
            continue
        folder = run / "spec" / "load_step" / corner
        folder.mkdir(parents=True)
        time = np.linspace(19e-6, 27e-6, 81)
        load = np.where(time < 20e-6, 0.5e-3, 5e-3)
        rows = "\n".join(f"{t:.9e} {1.2 - 0.1 * (t > 20e-6):.6f} {i:.6e}" for t, i in zip(time, load))
        (folder / "load_step.dat").write_text("time v(vout) iload\n" + rows + "\n")
    return {"config": {"corner": [{"name": corner} for corner in CORNERS]}, "run": run}


def test_load_step_plot_is_drawn(tmp_path):
    datasheet.plot_load_step(load_step_source(tmp_path), tmp_path / "plots")
    assert (tmp_path / "plots" / "datasheet_load_step.png").stat().st_size > 1000


def test_load_step_plot_fails_on_a_missing_run(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.plot_load_step(load_step_source(tmp_path, skip="ff_hot"), tmp_path / "plots")
