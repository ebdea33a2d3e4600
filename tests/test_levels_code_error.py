import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import figures  # noqa: E402

SUPPLY = 1.8
LSB = 0.075
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "post", "figures.py")


def code_starts():
    """Code start times of the levels deck: SS from 2 us, 6 us for codes 0 to 3, 3 us after."""
    return [2e-6 + 6e-6 * k for k in range(4)] + [26e-6 + 3e-6 * (k - 4) for k in range(4, 16)]


def levels_run(levels, tau=0.3e-6, dt=10e-9, stop=62e-6):
    """Columns as the levels deck writes them, with VOUT settling on each code with time constant tau."""
    time = np.arange(0, stop + dt / 2, dt)
    starts = code_starts() + [stop + dt]
    target = np.zeros_like(time)
    code = np.zeros_like(time, dtype=int)
    for k in range(16):
        inside = (time >= starts[k]) & (time < starts[k + 1])
        target[inside] = levels[k]
        code[inside] = k
    vout = np.zeros_like(time)
    for index in range(1, len(time)):
        vout[index] = vout[index - 1] + (target[index] - vout[index - 1]) * (1 - math.exp(-dt / tau))
    gray = code ^ (code >> 1)
    g3, g2, g1, g0 = (gray >> 3) & 1, (gray >> 2) & 1, (gray >> 1) & 1, gray & 1
    return {
        "time": time, "v(vout)": vout,
        "v(seg1)": g3 * SUPPLY, "v(seg0)": g2 * SUPPLY,
        "v(tap1)": (g1 ^ g3 ^ g2) * SUPPLY, "v(tap0)": g0 * SUPPLY,
        "v(hold)": np.where(time < 0.9e-6, SUPPLY, 0.0),
        "v(park)": np.where((time >= 0.9e-6) & (time < 2e-6), SUPPLY, 0.0),
    }


def ideal_levels():
    return (np.arange(16) + 1) * LSB


def write_run(folder, table):
    names = figures.LEVELS_COLUMNS
    with open(os.path.join(folder, "levels.dat"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(SUPPLY))
    return subprocess.run([sys.executable, SCRIPT, "levels", "levels.dat"], env=environment,
                          capture_output=True, text=True)


# KNOWN ANSWERS

def test_ideal_levels_give_no_error():
    result = figures.levels_figures(levels_run(ideal_levels()), SUPPLY)
    assert result["code_error_mv"] == pytest.approx(0.0, abs=0.01)


def test_one_code_off():
    levels = ideal_levels()
    levels[6] += 0.004
    result = figures.levels_figures(levels_run(levels), SUPPLY)
    assert result["code_error_mv"] == pytest.approx(4.0, abs=0.01)
    assert result["vout_6_v"] == pytest.approx(0.529, abs=1e-5)


def test_one_code_low():
    levels = ideal_levels()
    levels[9] -= 0.004
    result = figures.levels_figures(levels_run(levels), SUPPLY)
    assert result["code_error_mv"] == pytest.approx(4.0, abs=0.01)
    assert result["vout_9_v"] == pytest.approx(0.746, abs=1e-5)
    assert result["vout_8_v"] == pytest.approx(0.675, abs=1e-5)


def test_worst_of_low_and_high_both_orders():
    for first, second in ((3, 12), (12, 3)):
        for low, high in ((0.007, 0.003), (0.003, 0.007)):
            levels = ideal_levels()
            levels[first] -= low
            levels[second] += high
            result = figures.levels_figures(levels_run(levels), SUPPLY)
            assert result["code_error_mv"] == pytest.approx(7.0, abs=0.01)


def test_dnl_beside_code_error():
    levels = ideal_levels()
    levels[8:] += LSB / 2
    result = figures.levels_figures(levels_run(levels), SUPPLY)
    assert result["dnl_lsb"] == pytest.approx(1.5 / (15.5 / 15) - 1, abs=1e-3)
    assert result["code_error_mv"] == pytest.approx(37.5, abs=0.01)


def test_level_read_at_the_end_of_each_code():
    # With a slow settle the start of each code still shows the code before it, 75 mV away.
    levels = ideal_levels()
    levels[0] += 0.002
    result = figures.levels_figures(levels_run(levels, tau=0.5e-6), SUPPLY)
    assert result["code_error_mv"] == pytest.approx(2.0, abs=0.05)


def test_unsettled_code_reads_short():
    # A 0.6 us tail leaves exp(-5) of the 75 mV step, 0.51 mV, after a 3 us hold.
    result = figures.levels_figures(levels_run(ideal_levels(), tau=0.6e-6), SUPPLY)
    shortfall = LSB * math.exp(-5)
    assert result["vout_4_v"] == pytest.approx(5 * LSB - shortfall, abs=1e-5)
    assert result["vout_14_v"] == pytest.approx(15 * LSB - shortfall, abs=1e-5)
    assert result["vout_3_v"] == pytest.approx(4 * LSB, abs=1e-5)
    assert result["code_error_mv"] == pytest.approx(1e3 * shortfall, abs=0.01)


# COMMAND LINE

def test_command_line_prints_code_error(tmp_path):
    levels = ideal_levels()
    levels[15] -= 0.005
    write_run(tmp_path, levels_run(levels))
    run = run_script(tmp_path)
    assert run.returncode == 0
    printed = dict(line.split(" = ") for line in run.stdout.strip().splitlines())
    assert float(printed["code_error_mv"]) == pytest.approx(5.0, abs=0.01)


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path, levels_run(ideal_levels()))
    path = tmp_path / "levels.dat"
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    run = run_script(tmp_path)
    assert run.returncode != 0
    assert "code_error_mv" not in run.stdout


def test_missing_table_fails(tmp_path):
    run = run_script(tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""


def test_missing_column_fails(tmp_path):
    table = levels_run(ideal_levels())
    names = [name for name in figures.LEVELS_COLUMNS if name != "v(park)"]
    with open(tmp_path / "levels.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    run = run_script(tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""


def test_ramp_never_released_fails():
    table = levels_run(ideal_levels())
    table["v(park)"] = np.full_like(table["time"], SUPPLY)
    with pytest.raises(figures.MeasureError):
        figures.levels_figures(table, SUPPLY)


def test_missing_code_fails():
    table = levels_run(ideal_levels())
    keep = table["time"] < 58e-6
    with pytest.raises(figures.MeasureError):
        figures.levels_figures({name: values[keep] for name, values in table.items()}, SUPPLY)
