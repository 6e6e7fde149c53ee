import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def make_tools(**changes):
    environment = os.environ | changes
    return subprocess.run(["make", "-s", "tools"], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_tools_present():
    assert make_tools().returncode == 0


def test_missing_kit_stops():
    done = make_tools(PDK_ROOT="/nokit")
    assert done.returncode != 0
    assert "missing kit" in done.stderr


def test_missing_simulator_stops():
    done = make_tools(NGSPICE="ngspice-that-is-not-installed")
    assert done.returncode != 0
    assert "missing tool: ngspice-that-is-not-installed" in done.stderr


def test_stale_level_netlist_stops(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()
    (tmp_path / "scripts").mkdir()
    script = tmp_path / "scripts" / "gen_levels.py"
    script.write_text((ROOT / "scripts" / "gen_levels.py").read_text())
    (spice / "column.spice").write_text("* stale\n")
    done = subprocess.run(["python3", script, "--check"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "differ" in done.stderr
