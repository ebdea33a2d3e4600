import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "run_crossings.py"
spec = importlib.util.spec_from_file_location("run_crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

WAKE_TIME = {"name": "wake_time", "figure": "wake.t_reg_us", "max": 25, "unit": "us",
             "at": {"iload": [0.0005, 0.005]}}
PHASE_MARGIN = {"name": "phase_margin", "figure": "loop.pm_deg", "min": 45, "unit": "deg"}
RAMP = {"name": "ramp", "figure": "wake.ramp_steps", "min": 16, "max": 16}
INRUSH = {"name": "inrush", "figure": "wake.iin_peak_ma", "max": 8, "at": {"iload": 0.005}}
DNL_SAMPLES = {"name": "ramp_dnl", "figure": "wake.track_dnl_lsb", "max": 0.25, "samples": 20}
QUIESCENT = {"name": "quiescent", "figure": "wake.iq_ua", "max": 120, "corners": ["tt"],
             "at": {"iload": 0.0005}}


# PARSING

def test_printed_figure_read_back_exactly():
    text = ("Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n"
            "gain_dc             =  2.915305e+03\n"
            "t_reg_us = 21.1693\n"
            "No. of Data Rows : 1\n")
    figures = crossings.parse_figures(text)
    assert figures == {"gain_dc": [2915.305], "t_reg_us": [21.1693]}


def test_figure_printed_twice_keeps_both_values():
    assert crossings.parse_figures("isink_ua = 6.1\nisink_ua = 6.3\n") == {"isink_ua": [6.1, 6.3]}


@pytest.mark.parametrize("line", ["t_reg_us = 21.1.6", "t_reg_us = fast", "pm_deg = 4x5",
                                  "gain_hi_db = "])
def test_garbled_figure_raises(line):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(f"iq_ua = 30\n{line}\n")


def test_garbled_output_fails_the_run():
    logs = ["t_reg_us = 21.2\novershoot_mv = 0.0.1\n"]
    figures, error = crossings.collect(0, "wake ss_1v62_0c: ...", logs)
    assert figures == {} and "garbled" in error


def test_run_with_no_figures_fails():
    figures, error = crossings.collect(0, "nofig tt: no line 'name = number' was printed",
                                       ["Circuit: deck\nnothing here\n"])
    assert figures == {} and "no figure" in error


def test_failed_run_keeps_last_error_lines():
    log = "".join(f"line {number}\n" for number in range(20)) + "error: the bias did not start\n"
    output = ("ldo_ea_dc ss_1v62_0c: the measure gain_hi found nothing; see build/run.log\n"
              "Not a sign-off.\n")
    figures, error = crossings.collect(1, output, [log])
    assert figures == {}
    assert error.splitlines()[:2] == ["the measure gain_hi found nothing", "signoff sim exited with 1"]
    assert "the bias did not start" in error and "line 0\n" not in error


def test_figures_of_deck_and_post_are_joined():
    figures, error = crossings.collect(0, "", ["nm_vout_v = 1.199\n", "pm_deg = 84.9\ndc_sign = 1\n"])
    assert error == "" and figures == {"nm_vout_v": [1.199], "pm_deg": [84.9], "dc_sign": [1.0]}


# JUDGING

@pytest.mark.parametrize("value, met", [(24.99, True), (25.0, True), (25.01, False), (50.0, False)])
def test_max_row_on_both_sides(value, met):
    assert crossings.judge(WAKE_TIME, [value]) == (value, met)


@pytest.mark.parametrize("value, met", [(45.01, True), (45.0, True), (44.99, False), (-60.0, False)])
def test_min_row_on_both_sides(value, met):
    assert crossings.judge(PHASE_MARGIN, [value]) == (value, met)


@pytest.mark.parametrize("value, met", [(15, False), (16, True), (17, False)])
def test_exact_row(value, met):
    assert crossings.judge(RAMP, [value]) == (value, met)


@pytest.mark.parametrize("values", [[21.0, 26.0], [26.0, 21.0]])
def test_worst_of_two_values_in_either_order(values):
    assert crossings.judge(WAKE_TIME, values) == (26.0, False)
    assert crossings.judge(PHASE_MARGIN, values) == (21.0, False)


def test_missing_or_non_finite_figure_is_a_miss():
    assert crossings.judge(WAKE_TIME, []) == (None, False)
    value, met = crossings.judge(PHASE_MARGIN, [math.nan])
    assert math.isnan(value) and not met


def test_rows_apply_by_bench_load_and_corner():
    low = crossings.Run("ss_lowrc_1v62_0c", "wake", 0.0005)
    high = crossings.Run("ss_lowrc_1v62_0c", "wake", 0.005)
    rows = [WAKE_TIME, PHASE_MARGIN, RAMP, INRUSH, QUIESCENT, DNL_SAMPLES]
    assert [row["name"] for row in rows if crossings.row_applies(row, low)] == ["wake_time", "ramp"]
    assert [row["name"] for row in rows if crossings.row_applies(row, high)] == [
        "wake_time", "ramp", "inrush"]
    typical = crossings.Run("tt", "wake", 0.0005)
    assert [row["name"] for row in rows if crossings.row_applies(row, typical)] == [
        "wake_time", "ramp", "quiescent", "ramp_dnl"]


def test_missing_figure_where_a_row_expects_it():
    run = crossings.Run("ff_lowrc_1v62_85c", "wake", 0.005,
                        figures={"t_reg_us": [21.0], "ramp_steps": [16.0]})
    verdicts = crossings.judge_run(run, [WAKE_TIME, RAMP, INRUSH])
    assert [(verdict.row["name"], verdict.value, verdict.met) for verdict in verdicts] == [
        ("wake_time", 21.0, True), ("ramp", 16.0, True), ("inrush", None, False)]
    assert crossings.reason(verdicts[2]) == "the bench did not print it"


def test_reason_names_the_bad_steps():
    figures = {f"step_{code}_lsb": [1.0] for code in range(16)}
    figures["step_0_lsb"] = [0.3]
    figures["ramp_steps"] = [15.0]
    run = crossings.Run("ss_1v62_0c", "wake", 0.0005, figures=figures)
    verdict = crossings.judge_run(run, [RAMP])[0]
    assert not verdict.met
    assert crossings.reason(verdict) == "steps outside 0.5 to 1.5 LSB: code 0 at 0.3 LSB"
