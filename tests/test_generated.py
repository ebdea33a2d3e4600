import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_dac_netlist_matches_its_generator(tmp_path):
    fresh = tmp_path / "ldo_dac.spice"
    subprocess.run([sys.executable, os.path.join(ROOT, "tools", "gen_ldo_dac.py"), str(fresh)], check=True)
    with open(os.path.join(ROOT, "spice", "ldo_dac.spice")) as committed:
        assert committed.read() == fresh.read_text()
