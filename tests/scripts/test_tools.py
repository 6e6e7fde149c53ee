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

