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
ROOT = os.path.join(os.path.dirname(__file__), "..")


def gray_controls(code):
    gray = code ^ (code >> 1)
    g3, g2, g1, g0 = (gray >> 3) & 1, (gray >> 2) & 1, (gray >> 1) & 1, gray & 1
    return g3, g2, g1 ^ g3 ^ g2, g0


def synthetic_wake(levels, t_en=0.5e-6, ss_start=3e-6, step=1.25e-6, tau=0.1e-6,
                   dt=5e-9, stop=30e-6, quiescent=60e-6, load=5e-3, bump=0.0):
    """A wake as the deck writes it: VOUT settles on each code with time constant tau."""
    time = np.arange(0, stop + dt / 2, dt)
    en = np.where(time >= t_en, SUPPLY, 0.0)
    target = np.zeros_like(time)
    code = np.zeros_like(time, dtype=int)
    ss = np.zeros_like(time, dtype=bool)
    nm_start = ss_start + 16 * step
    for k in range(16):
        inside = (time >= ss_start + k * step) & (time < ss_start + (k + 1) * step)
        target[inside] = levels[k]
        code[inside] = k
        ss |= inside
    after = time >= nm_start
    target[after] = levels[15]
    code[after] = 15
    vout = np.zeros_like(time)
    for index in range(1, len(time)):
        vout[index] = vout[index - 1] + (target[index] - vout[index - 1]) * (1 - math.exp(-dt / tau))
    vout += bump * np.exp(-((time - nm_start - 0.3e-6) / 0.1e-6) ** 2)
    controls = np.array([gray_controls(k) for k in code]) * SUPPLY
    iload = vout / 1.2 * load
    iin = iload + quiescent
    iin[np.argmin(np.abs(time - 28e-6))] += 3e-3
    return {
        "time": time, "v(en)": en, "v(vout)": vout,
        "v(seg1)": controls[:, 0], "v(seg0)": controls[:, 1],
        "v(tap1)": controls[:, 2], "v(tap0)": controls[:, 3],
        "v(hold)": np.where(time < ss_start - 1.25e-6, SUPPLY, 0.0),
        "v(park)": np.where((time >= ss_start - 1.25e-6) & (time < ss_start), SUPPLY, 0.0),
        "v(ready)": np.where(after, SUPPLY, 0.0),
        "iin": iin, "iload": iload,
    }


def ideal_levels():
    return (np.arange(16) + 1) * LSB


# CODE DECODING

def test_decode_every_code():
    controls = np.array([gray_controls(k) for k in range(16)]) * SUPPLY
    codes = figures.decode_codes(controls[:, 0], controls[:, 1], controls[:, 2], controls[:, 3], SUPPLY)
    assert list(codes) == list(range(16))


def test_decode_swapped_tap_bits_differ():
    controls = np.array([gray_controls(k) for k in range(16)]) * SUPPLY
    codes = figures.decode_codes(controls[:, 0], controls[:, 1], controls[:, 3], controls[:, 2], SUPPLY)
    assert list(codes) != list(range(16))


# WAKE

def test_wake_known_ramp():
    result = figures.wake_figures(synthetic_wake(ideal_levels()), SUPPLY)
    assert result["ramp_steps"] == 16
    assert result["step_0_lsb"] == pytest.approx(1.0, abs=0.01)
    # code 15 starts at 3 + 15 x 1.25 us and the 0.1 us settling from 1.125 V needs ln(75/24)
    expected = 3e-6 + 15 * 1.25e-6 + 0.1e-6 * math.log(75 / 24) - 0.5e-6
    assert result["t_reg_us"] == pytest.approx(1e6 * expected, abs=0.02)
    assert result["iq_ua"] == pytest.approx(60.0, rel=0.01)
    assert result["iin_peak_ma"] == pytest.approx(8.06, rel=0.005)
    assert result["overshoot_mv"] == pytest.approx(0.0, abs=0.01)


def test_wake_lost_first_code():
    levels = ideal_levels()
    levels[0] = 0.3 * LSB
    result = figures.wake_figures(synthetic_wake(levels), SUPPLY)
    assert result["step_0_lsb"] == pytest.approx(0.3, abs=0.01)
    assert result["step_1_lsb"] == pytest.approx(1.7, abs=0.01)
    assert result["ramp_steps"] == 14


def test_wake_overshoot():
    result = figures.wake_figures(synthetic_wake(ideal_levels(), bump=0.012), SUPPLY)
    assert result["overshoot_mv"] == pytest.approx(12.0, abs=0.2)


def test_wake_never_regulates():
    levels = ideal_levels() * 0.9
    with pytest.raises(figures.MeasureError):
        figures.wake_figures(synthetic_wake(levels), SUPPLY)


def test_wake_bleeder_is_not_the_ramp_marker():
    table = synthetic_wake(ideal_levels())
    table["v(bleed)"] = np.zeros_like(table["time"])
    assert figures.wake_figures(table, SUPPLY)["ramp_steps"] == 16


def test_wake_start_glitch_is_not_the_baseline():
    table = synthetic_wake(ideal_levels())
    table["v(vout)"] = table["v(vout)"] + 0.02 * (table["time"] > 1e-6)
    table["v(hold)"][0] = 0.0
    result = figures.wake_figures(table, SUPPLY)
    assert result["step_0_lsb"] == pytest.approx(1.0, abs=0.01)


def test_wake_stuck_in_park():
    table = synthetic_wake(ideal_levels())
    table["v(park)"] = np.full_like(table["time"], SUPPLY)
    with pytest.raises(figures.MeasureError):
        figures.wake_figures(table, SUPPLY)


def test_wake_without_nm():
    table = synthetic_wake(ideal_levels())
    table["v(ready)"] = np.zeros_like(table["time"])
    with pytest.raises(figures.MeasureError):
        figures.wake_figures(table, SUPPLY)


def test_wake_tracking_dnl_both_orders():
    for narrow, wide in ((3, 11), (11, 3)):
        levels = ideal_levels()
        levels[narrow] -= 0.4 * LSB
        levels[wide] += 0.2 * LSB
        result = figures.wake_figures(synthetic_wake(levels), SUPPLY)
        assert result["track_dnl_lsb"] == pytest.approx(0.4, abs=0.005)


def test_wake_missing_code_leaves_tracking_out():
    table = synthetic_wake(ideal_levels())
    codes = figures.decode_codes(table["v(seg1)"], table["v(seg0)"], table["v(tap1)"],
                                 table["v(tap0)"], SUPPLY)
    for name, bit in zip(("v(seg1)", "v(seg0)", "v(tap1)", "v(tap0)"), gray_controls(5)):
        table[name][codes == 6] = bit * SUPPLY
    result = figures.wake_figures(table, SUPPLY)
    assert "track_dnl_lsb" not in result
    assert result["step_5_lsb"] == pytest.approx(2.0, abs=0.01)
    assert math.isnan(result["step_6_lsb"]) and math.isnan(result["step_7_lsb"])
    assert result["ramp_steps"] == 13


def synthetic_reentry(levels, vout_left=0.34, held_until=0.5e-6):
    """NM at 1.2 V, EN low from 1 us to 1.1 us with VOUT left at vout_left, then a second wake
    in which VOUT stays at vout_left until held_until (second-wake time)."""
    second = synthetic_wake(levels, t_en=0.5e-6)
    dt = second["time"][1] - second["time"][0]
    first_time = np.arange(0, 1.1e-6, dt)
    first = {name: np.full_like(first_time, values[-1]) for name, values in second.items()}
    first["time"] = first_time
    first["v(en)"] = np.where(first_time < 1e-6, SUPPLY, 0.0)
    first["v(vout)"] = np.where(first_time < 1e-6, 1.2, vout_left)
    first["v(ready)"] = np.where(first_time < 1e-6, SUPPLY, 0.0)
    first["v(hold)"] = np.where(first_time < 1e-6, 0.0, SUPPLY)
    shifted = dict(second)
    shifted["time"] = second["time"] + 0.6e-6
    shifted["v(vout)"] = second["v(vout)"].copy()
    shifted["v(vout)"][second["time"] <= held_until] = vout_left
    return {name: np.concatenate((first[name], shifted[name])) for name in second}


def test_reentry_second_ramp_only():
    result = figures.reentry_figures(synthetic_reentry(ideal_levels(), vout_left=0.0), SUPPLY)
    assert result["ramp_steps"] == 16
    assert result["vout_at_reentry_v"] == pytest.approx(0.0, abs=1e-6)
    assert result["t_reg_us"] == pytest.approx(21.36, abs=0.02)


def test_reentry_charged_start_loses_step_0():
    table = synthetic_reentry(ideal_levels(), vout_left=0.34, held_until=2.9975e-6)
    result = figures.reentry_figures(table, SUPPLY)
    assert result["vout_at_reentry_v"] == pytest.approx(0.34, abs=1e-6)
    assert result["step_0_lsb"] < 0
    assert result["ramp_steps"] == 15


# TEST MODE

def test_testmode_worst_code_both_orders():
    for low_code, high_code in ((2, 9), (9, 2)):
        levels = ideal_levels()
        levels[low_code] -= 0.008
        levels[high_code] += 0.005
        result = figures.testmode_figures(synthetic_wake(levels), SUPPLY)
        assert result["code_error_mv"] == pytest.approx(8.0, abs=0.05)
        assert result[f"vout_{low_code}_v"] == pytest.approx(levels[low_code], abs=1e-4)


# LEVELS

def test_dnl_known_answer_both_orders():
    for wide in (4, 11):
        levels = ideal_levels().copy()
        levels[wide:] += 0.25 * LSB
        levels[-1] = levels[-2] + LSB * (1 - 0.25 / 14)
        result = figures.dnl(levels)
        assert result == pytest.approx(0.25, abs=0.03)


def test_dnl_wide_first_step():
    # 1.6 LSB against a mean step of 15.6 / 15 LSB
    levels = ideal_levels()
    levels[0] -= 0.6 * LSB
    assert figures.dnl(levels) == pytest.approx(1.6 / 1.04 - 1, rel=1e-9)


def test_dnl_wide_last_step():
    levels = ideal_levels()
    levels[15] += 0.6 * LSB
    assert figures.dnl(levels) == pytest.approx(1.6 / 1.04 - 1, rel=1e-9)


def test_dnl_ideal_is_zero():
    assert figures.dnl(ideal_levels()) == pytest.approx(0.0, abs=1e-9)


def test_dnl_falling_levels_fail():
    with pytest.raises(figures.MeasureError):
        figures.dnl(ideal_levels()[::-1])


def test_dnl_missing_level_fails():
    levels = ideal_levels()
    levels[7] = math.nan
    with pytest.raises(figures.MeasureError):
        figures.dnl(levels)
    with pytest.raises(figures.MeasureError):
        figures.dnl(ideal_levels()[:15])


# INPUTS

def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_read_missing_file(tmp_path):
    with pytest.raises(figures.MeasureError):
        figures.read_table(str(tmp_path / "none.dat"), ["time"])


def test_read_garbled_line(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v(vout)\n0 0\n1e-9 zz\n")
    with pytest.raises(figures.MeasureError):
        figures.read_table(str(path), ["time", "v(vout)"])


def test_read_missing_column(tmp_path):
    path = tmp_path / "short.dat"
    write_table(path, ["time", "v(vout)"], [[0, 1e-9], [0, 0.1]])
    with pytest.raises(figures.MeasureError):
        figures.read_table(str(path), ["time", "v(vout)", "iin"])


def test_command_line_levels(tmp_path):
    table = synthetic_wake(ideal_levels())
    names = figures.LEVELS_COLUMNS
    write_table(tmp_path / "levels.dat", names, [table[name] for name in names])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "figures.py"),
                          "levels", "levels.dat"], env=environment, capture_output=True, text=True)
    assert run.returncode == 0
    printed = dict(line.split(" = ") for line in run.stdout.strip().splitlines())
    assert float(printed["dnl_lsb"]) == pytest.approx(0.0, abs=0.01)
    assert float(printed["vout_15_v"]) == pytest.approx(1.2, abs=1e-3)


def test_command_line_missing_table(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "figures.py"),
                          "wake", "wake.dat"], env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""


# LOOP GAIN

def bilateral_loop(frequency, dc_gain=1000.0, poles=(1e3, 3e5), output_resistance=1e3,
                   load=1e3, receiver=1e3):
    """An inverting amplifier A(f) with output resistance, loaded at the driver node and at the
    receiver node: the probe's two ratios and the loop gain, which is known in closed form."""
    s = 1j * frequency
    gain = dc_gain / ((1 + s / poles[0]) * (1 + s / poles[1]))
    voltage_ratio = (gain / output_resistance + 1 / receiver) / (1 / output_resistance + 1 / load)
    current_ratio = receiver / output_resistance * (1 + gain) + receiver / load
    parallel = load * receiver / (load + receiver)
    exact = gain * parallel / (output_resistance + parallel)
    return voltage_ratio, current_ratio, exact


def test_tian_matches_the_known_loop_gain():
    frequency = np.logspace(1, 8, 141)
    voltage_ratio, current_ratio, exact = bilateral_loop(frequency)
    measured = figures.tian_loop_gain(voltage_ratio, current_ratio)
    assert np.allclose(measured, exact, rtol=1e-9)


def test_margin_known_answer():
    frequency = np.logspace(1, 8, 701)
    voltage_ratio, current_ratio, exact = bilateral_loop(frequency)
    result = figures.loop_margins(frequency, figures.tian_loop_gain(voltage_ratio, current_ratio))
    fine = np.logspace(4, 6, 200001)
    fine_gain = bilateral_loop(fine)[2]
    crossing = np.argmin(np.abs(np.abs(fine_gain) - 1))
    expected_margin = 180 + np.degrees(np.angle(fine_gain[crossing]))
    assert result["crossover_khz"] == pytest.approx(fine[crossing] / 1e3, rel=0.01)
    assert result["pm_deg"] == pytest.approx(expected_margin, abs=0.3)
    assert result["dc_sign"] == 1
    assert result["dc_gain_db"] == pytest.approx(20 * np.log10(abs(exact[0])), abs=0.01)


def test_margin_second_pole_halves_it():
    frequency = np.logspace(1, 8, 701)
    wide = figures.loop_margins(frequency, bilateral_loop(frequency, poles=(1e3, 3e6))[2])
    close = figures.loop_margins(frequency, bilateral_loop(frequency, poles=(1e3, 1e5))[2])
    assert wide["pm_deg"] > 75
    assert close["pm_deg"] < 45


def test_positive_feedback_sign():
    frequency = np.logspace(1, 8, 141)
    _, _, exact = bilateral_loop(frequency)
    assert figures.loop_margins(frequency, -exact)["dc_sign"] == -1


def write_loop_table(path, frequency, voltage_ratio, current_ratio):
    with open(path, "w") as handle:
        handle.write("frequency tv tv ti ti\n")
        for row in zip(frequency, voltage_ratio, current_ratio):
            handle.write(f"{row[0]:.9e} {row[1].real:.9e} {row[1].imag:.9e} "
                         f"{row[2].real:.9e} {row[2].imag:.9e}\n")


def test_loop_worst_state_both_orders(tmp_path):
    frequency = np.logspace(1, 8, 281)
    for first, second in (((1e3, 3e6), (1e3, 2e5)), ((1e3, 2e5), (1e3, 3e6))):
        tables = {"loop_nm.dat": (1e3, 1e6), "loop_ss0.dat": first, "loop_ss1.dat": (1e3, 2e6),
                  "loop_ss3.dat": second, "loop_ss9.dat": (1e3, 2e6)}
        for name, poles in tables.items():
            write_loop_table(tmp_path / name, frequency, *bilateral_loop(frequency, poles=poles)[:2])
        result = figures.loop_figures(str(tmp_path))
        assert result["ss_pm_deg"] == pytest.approx(min(result["ss0_pm_deg"], result["ss3_pm_deg"]))
        assert result["ss_pm_deg"] < 60 < max(result["ss0_pm_deg"], result["ss3_pm_deg"])
        assert result["pm_deg"] == result["nm_pm_deg"]


def test_loop_sign_worst_state(tmp_path):
    frequency = np.logspace(1, 8, 281)
    for inverted in ("nm", "ss9"):
        for state, name in figures.LOOP_STATES:
            dc_gain = -1000.0 if state == inverted else 1000.0
            voltage_ratio, current_ratio, _ = bilateral_loop(frequency, dc_gain=dc_gain)
            write_loop_table(tmp_path / name, frequency, voltage_ratio, current_ratio)
        result = figures.loop_figures(str(tmp_path))
        assert [result[f"{state}_dc_sign"] for state, _ in figures.LOOP_STATES].count(-1) == 1
        assert result[f"{inverted}_dc_sign"] == -1
        assert result["dc_sign"] == -1


def test_loop_missing_state_fails(tmp_path):
    with pytest.raises(figures.MeasureError):
        figures.loop_figures(str(tmp_path))


def test_ac_table_without_imaginary_column(tmp_path):
    path = tmp_path / "loop_nm.dat"
    path.write_text("frequency tv ti\n1 1 2\n10 1 2\n")
    with pytest.raises(figures.MeasureError):
        figures.read_ac_table(str(path), ["tv", "ti"])
