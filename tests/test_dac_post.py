import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "benches", "post", "dac.py")
LSB_VOLTS = 0.0375


def write_levels(folder, steps, name="dac_levels.dat"):
    """A levels table as the deck writes it, from step sizes in LSB above a code-0 level."""
    level = LSB_VOLTS
    lines = ["code level", f"0 {level:.6g}"]
    for code, step in enumerate(steps, start=1):
        level += step * LSB_VOLTS
        lines.append(f"{code} {level:.6g}")
    (folder / name).write_text("\n".join(lines) + "\n")


def run(folder, name="dac_levels.dat"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT, name], env=environment, capture_output=True,
                          text=True)


def figure(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "dnl_lsb"
    return float(value)


# KNOWN LEVELS

def test_even_steps_give_zero(tmp_path):
    write_levels(tmp_path, [1.0] * 15)
    assert figure(run(tmp_path)) == pytest.approx(0.0, abs=1e-4)


def test_large_error_first(tmp_path):
    # steps 1.5, 1 x 13, 1.2 LSB: the mean step is 15.7 / 15, so the first is 0.4331 LSB off
    write_levels(tmp_path, [1.5] + [1.0] * 13 + [1.2])
    assert figure(run(tmp_path)) == pytest.approx(1.5 * 15 / 15.7 - 1, rel=1e-3)


def test_large_error_last(tmp_path):
    write_levels(tmp_path, [1.2] + [1.0] * 13 + [1.5])
    assert figure(run(tmp_path)) == pytest.approx(1.5 * 15 / 15.7 - 1, rel=1e-3)


def test_short_step_counts(tmp_path):
    # one step of 0.4 LSB: the mean step is 14.4 / 15, so it is 0.5833 LSB short
    write_levels(tmp_path, [1.0] * 7 + [0.4] + [1.0] * 7)
    assert figure(run(tmp_path)) == pytest.approx(1 - 0.4 * 15 / 14.4, rel=1e-3)


# BAD INPUT

def assert_fails(result):
    assert result.returncode != 0
    assert "dnl_lsb" not in result.stdout


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path))


def test_garbled_level_fails(tmp_path):
    write_levels(tmp_path, [1.0] * 15)
    path = tmp_path / "dac_levels.dat"
    path.write_text(path.read_text().replace("\n7 ", "\n7 volts"))
    assert_fails(run(tmp_path))


def test_fifteen_codes_fail(tmp_path):
    write_levels(tmp_path, [1.0] * 14)
    assert_fails(run(tmp_path))


def test_codes_out_of_order_fail(tmp_path):
    write_levels(tmp_path, [1.0] * 15)
    path = tmp_path / "dac_levels.dat"
    lines = path.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run(tmp_path))


def test_missing_header_fails(tmp_path):
    write_levels(tmp_path, [1.0] * 15)
    path = tmp_path / "dac_levels.dat"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    assert_fails(run(tmp_path))


def test_not_a_number_fails(tmp_path):
    write_levels(tmp_path, [1.0] * 15)
    path = tmp_path / "dac_levels.dat"
    lines = path.read_text().splitlines()
    lines[10] = "9 nan"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run(tmp_path))
