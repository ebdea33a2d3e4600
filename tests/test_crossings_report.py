import importlib.util
import json
import shutil
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "crossings_report.py"
spec = importlib.util.spec_from_file_location("crossings_report", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

CASES = ROOT / "tests" / "cases" / "crossings"
CORNERS = ["ss_1v62_0c", "ff_lowrc_1v62_85c"]


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    return run


def write(run, out):
    return crossings.main([str(run), str(out), "--config", str(CASES / "crossings.toml")])


def lines_of(run):
    config = crossings.read_config(CASES / "crossings.toml")
    report = crossings.read_report(run)
    values = crossings.read_values(run, CORNERS)
    return crossings.document(config, report, values, "build/signoff/crossings")


# KNOWN ANSWER

def test_each_crossing_keeps_its_own_figure_and_the_row_its_verdict():
    lines = lines_of(CASES / "run")
    assert "| wake_time | 0.5 mA | max 25 us | 21.38 | 20.75 | pass |" in lines
    assert "| wake_time | 5 mA | max 25 us | 21.47 | 20.84 | pass |" in lines
    assert "| ea_headroom |  | min 0 mV | 16.63 | -3.038 | fail |" in lines


def test_row_that_gave_no_value_shows_no_figure_and_its_error():
    lines = lines_of(CASES / "run")
    assert "| ramp | 5 mA | = 16 | no figure | no figure | error |" in lines
    assert any(line.startswith("| ramp | error | 1 of 4 runs gave no value") for line in lines)


def test_stretch_row_takes_its_verdict_from_the_note():
    lines = lines_of(CASES / "run")
    assert "| output_noise |  | max 150 uV | 74.3 | 79.8 | stretch, met |" in lines


def test_open_item_shows_open(tmp_path):
    run = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"][1]["pending"] = "ldo_ea headroom at the fast low-supply crossing"
    (run / "report.json").write_text(json.dumps(report))
    assert "| ea_headroom |  | min 0 mV | 16.63 | -3.038 | open |" in lines_of(run)


def test_misses_outside_the_rows_are_listed():
    lines = lines_of(CASES / "run")
    assert "- faults run: error, the copy could not be made" in lines
    assert not any(line.startswith("- spec") for line in lines)


def test_document_names_the_command_and_the_verdict():
    text = "\n".join(lines_of(CASES / "run"))
    assert f"`{crossings.RUN_COMMAND}`" in text
    assert "The run ended in SIGNOFF FAIL." in text


def test_makefile_runs_the_command_that_the_document_names():
    makefile = (ROOT / "Makefile").read_text()
    recipe = makefile.split("\ncrossings:", 1)[1].split("\n\n", 1)[0]
    assert crossings.RUN_COMMAND in recipe and "tools/crossings_report.py" in recipe


def test_command_line_writes_the_document(tmp_path):
    out = tmp_path / "crossings.md"
    assert write(CASES / "run", out) == 0
    assert out.read_text().startswith("# eldstep_ldo at the crossings\n")


# INPUTS THAT MUST FAIL

def test_missing_report_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(crossings.ReportError, match="report.json: no such file"):
        crossings.read_report(run)
    assert write(run, tmp_path / "out.md") == 1 and not (tmp_path / "out.md").exists()


@pytest.mark.parametrize("text", ['{"verdict": "PASS"', '{"verdict": "PASS", "checks": {}}',
                                  '{"verdict": "MAYBE", "checks": {"spec": {"items": [], "notes": []}}}',
                                  '{"verdict": "PASS", "checks": {"spec": {"items": [{"name": "x"}], "notes": []}}}'])
def test_garbled_report_fails(tmp_path, text):
    run = copy_run(tmp_path)
    (run / "report.json").write_text(text)
    with pytest.raises(crossings.ReportError):
        crossings.read_report(run)


def test_missing_values_fail(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(crossings.ReportError, match="values.csv: no such file"):
        crossings.read_values(run, CORNERS)


@pytest.mark.parametrize("line, match", [
    ("wake_time,ss_1v62_0c iload=0.005,21.4.7,us,configured", "not a finite number"),
    ("wake_time,ss_1v62_0c iload=0.005,nan,us,configured", "not a finite number"),
    ("wake_time,tt iload=0.005,21.47,us,configured", "names no crossing"),
    ("wake_time,ss_1v62_0c load=5m,21.47,us,configured", "not a crossing and a load"),
    ("wake_time,ss_1v62_0c,21.47", "3 fields"),
])
def test_garbled_values_fail(tmp_path, line, match):
    run = copy_run(tmp_path)
    with open(run / "spec" / "values.csv", "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(crossings.ReportError, match=match):
        crossings.read_values(run, CORNERS)


def test_wrong_values_header_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "values.csv").write_text("row,value\nwake_time,21\n")
    with pytest.raises(crossings.ReportError, match="header"):
        crossings.read_values(run, CORNERS)


# THE CROSSINGS CONFIGURATION

def load_rows(path):
    """Rows of a configuration and of the files that it includes, by name."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows = {row["name"]: row for row in data.get("spec", [])}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        rows.update(load_rows(ROOT / name))
    return rows


def test_every_crossing_row_is_a_row_of_the_main_configuration():
    main = load_rows(ROOT / "signoff" / "eldstep_ldo.toml")
    for name, row in load_rows(ROOT / crossings.CONFIG).items():
        assert name in main, f"{name} is no longer a row of signoff/eldstep_ldo.toml"
        for key in ("figure", "min", "max", "unit", "at", "samples", "statistic", "stretch"):
            assert row.get(key) == main[name].get(key), f"{name}: {key} differs from signoff/eldstep_ldo.toml"

