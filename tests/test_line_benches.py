import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import figures  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
RISE_START = 20e-6
FALL_START = 30e-6
EDGE = 1e-6


def synthetic_line_step(rise_peak=0.094, fall_peak=-0.05, rise_tau=0.5e-6, fall_tau=0.5e-6,
                        level=1.2, low=1.62, high=1.98, dt=5e-9, stop=40e-6, settle_from=1e-6,
                        shift=0.0):
    """VIN steps between low and high as the deck drives it. VOUT follows each edge linearly to its
    peak at the edge's end, then decays with its time constant back to level, or to level plus
    shift after the rise."""
    time = np.arange(0, stop + dt / 2, dt)
    vin = np.interp(time, [0, RISE_START, RISE_START + EDGE, FALL_START, FALL_START + EDGE, stop],
                    [low, low, high, high, low, low])
    vout = np.full_like(time, level)
    vout[time < settle_from] = 0.0
    for start, peak, tau in ((RISE_START, rise_peak, rise_tau), (FALL_START, fall_peak, fall_tau)):
        during = (time >= start) & (time < start + EDGE)
        after = time >= start + EDGE
        vout[during] += peak * (time[during] - start) / EDGE
        vout[after] += peak * np.exp(-(time[after] - start - EDGE) / tau)
    rising = (time >= RISE_START) & (time < RISE_START + EDGE)
    vout[rising] += shift * (time[rising] - RISE_START) / EDGE
    vout[time >= RISE_START + EDGE] += shift
    return {"time": time, "v(vin)": vin, "v(vout)": vout}


def settle_time(peak, tau, level=1.2):
    return EDGE + tau * math.log(abs(peak) / (figures.SETTLE_BAND * level))


# KNOWN ANSWERS

def test_line_step_known_response():
    result = figures.line_step_figures(synthetic_line_step())
    assert result["rise_move_mv"] == pytest.approx(94.0, abs=0.1)
    assert result["fall_move_mv"] == pytest.approx(-50.0, abs=0.1)
    assert result["vout_move_mv"] == pytest.approx(94.0, abs=0.1)
    assert result["rise_settle_us"] == pytest.approx(1e6 * settle_time(0.094, 0.5e-6), abs=0.02)
    assert result["fall_settle_us"] == pytest.approx(1e6 * settle_time(0.05, 0.5e-6), abs=0.02)
    assert result["settle_us"] == pytest.approx(result["rise_settle_us"])


def test_line_step_move_from_the_level_before():
    result = figures.line_step_figures(synthetic_line_step(level=1.19))
    assert result["rise_move_mv"] == pytest.approx(94.0, abs=0.1)


def test_line_step_inverted_response_keeps_its_sign():
    result = figures.line_step_figures(synthetic_line_step(rise_peak=-0.03, fall_peak=0.02))
    assert result["rise_move_mv"] == pytest.approx(-30.0, abs=0.1)
    assert result["fall_move_mv"] == pytest.approx(20.0, abs=0.1)
    assert result["vout_move_mv"] == pytest.approx(30.0, abs=0.1)


def test_line_step_falling_first():
    table = synthetic_line_step(rise_peak=0.03, fall_peak=-0.07)
    table["v(vin)"] = 1.62 + 1.98 - table["v(vin)"]
    result = figures.line_step_figures(table)
    assert result["fall_move_mv"] == pytest.approx(30.0, abs=0.1)
    assert result["rise_move_mv"] == pytest.approx(-70.0, abs=0.1)


# WORST OF THE EDGES

def test_line_step_worst_move_both_orders():
    for rise_peak, fall_peak in ((0.04, -0.09), (0.09, -0.04)):
        result = figures.line_step_figures(synthetic_line_step(rise_peak=rise_peak, fall_peak=fall_peak))
        assert result["vout_move_mv"] == pytest.approx(90.0, abs=0.1)


def test_line_step_worst_settle_both_orders():
    for rise_tau, fall_tau in ((0.3e-6, 1.2e-6), (1.2e-6, 0.3e-6)):
        result = figures.line_step_figures(synthetic_line_step(fall_peak=-0.094, rise_tau=rise_tau,
                                                               fall_tau=fall_tau))
        assert result["settle_us"] == pytest.approx(1e6 * settle_time(0.094, 1.2e-6), abs=0.02)
        assert min(result["rise_settle_us"], result["fall_settle_us"]) == pytest.approx(
            1e6 * settle_time(0.094, 0.3e-6), abs=0.02)


# FAILURES

def test_line_step_never_settles():
    with pytest.raises(figures.MeasureError):
        figures.line_step_figures(synthetic_line_step(shift=0.008))


def test_line_step_small_shift_settles():
    result = figures.line_step_figures(synthetic_line_step(shift=0.004))
    assert result["rise_move_mv"] == pytest.approx(98.0, abs=0.1)
    expected = EDGE + 0.5e-6 * math.log(0.094 / (figures.SETTLE_BAND * 1.2 - 0.004))
    assert result["rise_settle_us"] == pytest.approx(1e6 * expected, abs=0.02)


def test_line_step_not_settled_before_the_step():
    with pytest.raises(figures.MeasureError):
        figures.line_step_figures(synthetic_line_step(settle_from=19.8e-6))


def test_line_step_out_of_regulation():
    with pytest.raises(figures.MeasureError):
        figures.line_step_figures(synthetic_line_step(level=1.0))


def test_line_step_without_a_step():
    table = synthetic_line_step()
    table["v(vin)"] = np.full_like(table["time"], 1.8)
    with pytest.raises(figures.MeasureError):
        figures.line_step_figures(table)


def test_line_step_too_early():
    table = synthetic_line_step()
    keep = table["time"] >= RISE_START - 0.2e-6
    with pytest.raises(figures.MeasureError):
        figures.line_step_figures({name: values[keep] for name, values in table.items()})


# COMMAND LINE

def write_table(path, table):
    names = figures.LINE_STEP_COLUMNS
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_post(folder, name="line_step.dat"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "figures.py"),
                           "line_step", name], env=environment, capture_output=True, text=True)


def test_command_line_line_step(tmp_path):
    write_table(tmp_path / "line_step.dat", synthetic_line_step())
    run = run_post(tmp_path)
    assert run.returncode == 0
    printed = dict(line.split(" = ") for line in run.stdout.strip().splitlines())
    assert float(printed["vout_move_mv"]) == pytest.approx(94.0, abs=0.1)
    assert float(printed["fall_move_mv"]) == pytest.approx(-50.0, abs=0.1)


def test_command_line_missing_table(tmp_path):
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""


def test_command_line_garbled_table(tmp_path):
    write_table(tmp_path / "line_step.dat", synthetic_line_step())
    lines = (tmp_path / "line_step.dat").read_text().splitlines()
    lines[4000] = lines[4000].replace("e", "x", 1)
    (tmp_path / "line_step.dat").write_text("\n".join(lines) + "\n")
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""


def test_command_line_missing_column(tmp_path):
    table = synthetic_line_step()
    with open(tmp_path / "line_step.dat", "w") as handle:
        handle.write("time v(vout)\n")
        for row in zip(table["time"], table["v(vout)"]):
            handle.write(f"{row[0]:.9e} {row[1]:.9e}\n")
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""
