import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import saturation  # noqa: E402


def block(devices):
    """One 'show m : id vds vdsat' block of (name, id, vds, vdsat)."""
    return "\n".join([
        "device " + " ".join(name for name, *_ in devices),
        "id " + " ".join(f"{current:e}" for _, current, _, _ in devices),
        "vds " + " ".join(f"{vds:e}" for _, _, vds, _ in devices),
        "vdsat " + " ".join(f"{vdsat:e}" for _, _, _, vdsat in devices),
    ]) + "\n"


def test_known_margin_and_swapped_terminals():
    # a pMOS with negative VDS and an nMOS whose drain and source came out swapped
    text = block([("m.xb0.m1", -20e-6, -0.40, 0.15), ("m.xb0.m2", 20e-6, -0.30, 0.12)])
    margin, where = saturation.least_margin(text, ["m.xb0."])
    assert margin == pytest.approx(0.18)
    assert where == "m.xb0.m2"


@pytest.mark.parametrize("first, second", [(0.20, 0.35), (0.35, 0.20)])
def test_least_in_both_orders(first, second):
    text = block([("m.xb1.a", 1e-5, first + 0.1, 0.1)]) + block([("m.xb1.b", 1e-5, second + 0.1, 0.1)])
    margin, _ = saturation.least_margin(text, ["m.xb1."])
    assert margin == pytest.approx(0.20)


def test_idle_devices_and_other_cells_are_left_out():
    text = block([("m.xb2.dummy", 3e-15, 0.0, 0.1), ("m.xcmp.m1", 1e-5, 0.0, 0.1),
                  ("m.xb2.m3", 1e-5, 0.5, 0.1)])
    assert saturation.least_margin(text, ["m.xb2."]) == (pytest.approx(0.4), "m.xb2.m3")


def test_no_device_fails():
    with pytest.raises(ValueError):
        saturation.least_margin("nothing printed\n", ["m."])


def test_garbled_value_fails(tmp_path):
    (tmp_path / "run.log").write_text(block([("m.xb0.m1", 1e-5, 0.4, 0.1)]).replace("4.000000e-01", "0.4x"))
    done = subprocess.run([sys.executable, ROOT / "scripts/saturation.py", "m.xb0."], capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "scripts/saturation.py"], capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0


def test_command_line_prints_figure(tmp_path):
    (tmp_path / "run.log").write_text(block([("m.xb3.m9", 1e-5, 0.3, 0.1)]))
    done = subprocess.run([sys.executable, ROOT / "scripts/saturation.py", "m.xb3."], capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, check=True)
    assert "saturation_margin_mv = 200.0000" in done.stdout.split("\n")
