import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
RTL = os.path.join(ROOT, "rtl", "ldo_seq.sv")
BENCH = os.path.join(ROOT, "tests", "logic", "ldo_seq_tb.sv")

# A second top that ends the run at 3 ms of its 15.6 ms, past several ramps in both modes.
EARLY_STOP = """`timescale 1ns / 1ps
module early_stop;
    initial #3000000 $finish;
endmodule
"""

# Slips the bench must catch: a divider of 8, the falling STROBE edge, a release one edge early.
MUTANTS = {
    "divider_of_8": ("assign tick = (prescale == 4'd15);", "assign tick = (prescale[2:0] == 3'd7);"),
    "strobe_falling_edge": ("strobe_sync[1] & ~strobe_sync[2]", "~strobe_sync[1] & strobe_sync[2]"),
    "release_one_edge_early": ("assign rst_n = release_sync[1];", "assign rst_n = release_sync[0];"),
}


def run_bench(folder, edit=None, stop_early=False):
    text = open(RTL).read()
    if edit:
        assert edit[0] in text
        text = text.replace(*edit)
    design = folder / "ldo_seq.sv"
    design.write_text(text)
    sources = [str(design), BENCH]
    if stop_early:
        stop = folder / "early_stop.sv"
        stop.write_text(EARLY_STOP)
        sources.append(str(stop))

    program = str(folder / "bench.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", program, *sources], check=True)
    result = subprocess.run(["vvp", "-n", program], capture_output=True, text=True, check=True)
    return result.stdout


def failures(output):
    found = re.findall(r"^failures = (\d+)$", output, re.M)
    assert len(found) == 1
    return int(found[0])


def wrong_checks(output):
    found = re.search(r"^(\d+) checks with wrong outputs$", output, re.M)
    return int(found.group(1)) if found else 0


def test_clean_design_passes(tmp_path):
    output = run_bench(tmp_path)
    assert failures(output) == 0
    assert wrong_checks(output) == 0


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_slip_is_caught(tmp_path, name):
    output = run_bench(tmp_path, MUTANTS[name], stop_early=True)
    assert wrong_checks(output) > 0
    assert failures(output) > 0


def test_early_end_fails(tmp_path):
    output = run_bench(tmp_path, stop_early=True)
    assert wrong_checks(output) == 0
    assert "run ended after" in output
    assert failures(output) > 0


def test_missing_design_fails_make(tmp_path):
    shutil.copy(os.path.join(ROOT, "Makefile"), tmp_path)
    shutil.copytree(os.path.join(ROOT, "tests", "logic"), tmp_path / "tests" / "logic")
    result = subprocess.run(["make", "-s", "logic"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures = " not in result.stdout
