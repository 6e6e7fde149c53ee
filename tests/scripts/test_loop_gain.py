import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import loop_gain  # noqa: E402

KNOWN_LOOP = ROOT / "tests" / "cases" / "known_loop.sp"
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def parameters(text):
    """The .param values of a deck, with SPICE's scale suffixes."""
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, number, suffix in re.findall(r"(\w+)=([\d.]+)(meg|[fpnumk])?", line, re.IGNORECASE):
                values[name] = float(number) * SI.get(suffix.lower(), 1.0)
    return values


def known_loop(p, frequency):
    s = 2j * np.pi * np.asarray(frequency)
    return p["g1"] * p["r1"] / (1 + s * p["r1"] * p["c1"]) * p["g2"] / (
        1 / p["ro"] + 1 / p["ri"] + s * (p["co"] + p["ci"]))


def exact_crossing(p):
    """Unity-gain frequency and phase margin of the analytic loop, by bisection."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(known_loop(p, middle)) > 1:
            low = middle
        else:
            high = middle
    loop = known_loop(p, low)
    return low, 180 + math.degrees(np.angle(loop))


@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    folder = tmp_path_factory.mktemp("known_loop")
    shutil.copy(KNOWN_LOOP, folder / "known_loop.sp")
    result = subprocess.run(["ngspice", "-b", "known_loop.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_known_margin_with_a_loaded_break(known_run):
    p = parameters(KNOWN_LOOP.read_text())
    ugf, margin = exact_crossing(p)
    assert 50 < margin < 70
    gain, frequency, pm = loop_gain.loop_figures(known_run, loops=1, levels=1)[(0, 0)]
    assert gain == pytest.approx(20 * math.log10(abs(known_loop(p, 1.0))), abs=0.01)
    assert frequency == pytest.approx(ugf, rel=2e-3)
    assert pm == pytest.approx(margin, abs=0.05)


def test_each_injection_alone_misreads_the_known_loop(known_run):
    # the case is loaded enough that a reading from one injection would be caught
    p = parameters(KNOWN_LOOP.read_text())
    _, margin = exact_crossing(p)
    frequency, (v_out, v_fb) = loop_gain.read_complex(known_run / "volt0", 2)
    _, (i_vt,) = loop_gain.read_complex(known_run / "curr0", 1)
    for alone in loop_gain.injection_ratios(v_out, v_fb, i_vt):
        try:
            _, crossings = loop_gain.margins(frequency, alone)
        except loop_gain.LoopError:
            continue
        assert abs(min(pm for _, pm in crossings) - margin) > 2


def test_analytic_loop_equals_the_combination():
    # both runs in closed form for a driver of open-circuit gain `gain` behind zo, feeding a gate
    # zi: 1 V across the source gives v_out = -gain - zo/zi; 1 A into out gives the node
    # 1/(1/zi + (1 + gain)/zo), and the gate's share of it flows through the source
    p = parameters(KNOWN_LOOP.read_text())
    frequency = np.logspace(0, 9, 50)
    s = 2j * np.pi * frequency
    zo = 1 / (1 / p["ro"] + s * p["co"])
    zi = 1 / (1 / p["ri"] + s * p["ci"])
    gain = p["g1"] * p["r1"] / (1 + s * p["r1"] * p["c1"]) * p["g2"] * zo
    v_fb = np.ones_like(s)
    v_out = -gain * v_fb - zo * v_fb / zi
    v_node = 1 / (1 / zi + (1 + gain) / zo)
    i_gate = v_node / zi
    loop = loop_gain.double_injection(v_out, v_fb, -i_gate)
    assert np.allclose(loop, known_loop(p, frequency), rtol=1e-9)


SCHEMATIC = {"ramp_buffer_p": ("sky130_fd_pr__pfet_01v8_lvt", 150), "ramp_buffer_n": ("sky130_fd_pr__nfet_01v8_lvt", 200)}


@pytest.mark.parametrize("cell", sorted(SCHEMATIC))
def test_open_loop_moves_the_feedback_gate(cell):
    text = (ROOT / "spice" / f"{cell}.spice").read_text()
    opened = loop_gain.open_loop(text, cell)
    ports, body = loop_gain.subcircuit(opened, f"{cell}_open")
    assert ports == ["in", "out", "ibias", "vdd", "vss", "fb"]
    moved = [line.split() for line in body if line.split()[2:3] == ["fb"]]
    assert [fields[0] for fields in moved] == ["xm1"]
    assert moved[0][5] == SCHEMATIC[cell][0]
    assert not any(loop_gain.transistor(line)[0] == "out" for line in body if loop_gain.transistor(line))
    # every other line is as it was
    _, original = loop_gain.subcircuit(text, cell)
    assert len(body) == len(original)
    assert [a for a, b in zip(body, original) if a != b] == [" ".join(moved[0])]


FINGERS = """.subckt cell in out tail vss
X0 f1 out tail tail sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.65
X1 tail out f1 tail sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.65
X2 f2 in tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=0.65
X3 vss o1 out vss sky130_fd_pr__nfet_01v8 w=8 l=1
Cw1 f1 out 8f
.ends cell
"""


def test_open_loop_takes_every_finger_and_leaves_the_wiring():
    opened = loop_gain.open_loop(FINGERS, "cell")
    _, body = loop_gain.subcircuit(opened, "cell_open")
    assert [line.split()[0] for line in body if line.split()[2] == "fb"] == ["X0", "X1"]
    assert "Cw1 f1 out 8f" in body
    assert "X3 vss o1 out vss sky130_fd_pr__nfet_01v8 w=8 l=1" in body


@pytest.mark.parametrize("change, says", [
    (("X1 tail out f1", "X1 tail vss f1"), "15 um on in"),
    (("X0 f1 out", "X0 f1 vss"), "15 um on in"),
    (("X2 f2 in tail tail sky130_fd_pr__pfet_01v8_lvt", "X2 f2 in tail tail sky130_fd_pr__pfet_01v8"), "one device type"),
    (("X0 f1 out tail tail sky130_fd_pr__pfet_01v8_lvt w=7.5", "X0 f1 x tail tail sky130_fd_pr__pfet_01v8_lvt w=7.5"), "15 um on in"),
])
def test_open_loop_refuses_a_break_that_is_not_the_pair(change, says):
    with pytest.raises(loop_gain.LoopError, match=says):
        loop_gain.open_loop(FINGERS.replace(*change), "cell")


def test_open_loop_refuses_a_cell_without_gates_on_out():
    text = FINGERS.replace(" out tail tail", " x tail tail").replace("X1 tail out", "X1 tail x")
    with pytest.raises(loop_gain.LoopError, match="no transistor"):
        loop_gain.open_loop(text, "cell")


def test_margins_refuse_a_positive_loop_and_a_loop_without_crossing():
    frequency = np.logspace(0, 9, 361)
    with pytest.raises(loop_gain.LoopError, match="not negative feedback"):
        loop_gain.margins(frequency, -1000 / (1 + 1j * frequency / 1e3))
    with pytest.raises(loop_gain.LoopError, match="does not reach 0 dB"):
        loop_gain.margins(frequency, 1000 / (1 + 1j * frequency / 1e12))


def test_read_complex_refuses_short_rows_and_unequal_frequencies(tmp_path):
    short = tmp_path / "short"
    short.write_text("1 0.5 0.1 1 0.2\n10 0.5 0.1 10 0.2 0.3\n")
    with pytest.raises(loop_gain.LoopError, match="5 fields, not 6"):
        loop_gain.read_complex(short, 2)
    unequal = tmp_path / "unequal"
    unequal.write_text("1 0.5 0.1 2 0.2 0.3\n10 0.5 0.1 10 0.2 0.3\n")
    with pytest.raises(loop_gain.LoopError, match="differ between vectors"):
        loop_gain.read_complex(unequal, 2)


def test_a_missing_level_is_an_error(known_run):
    with pytest.raises(OSError):
        loop_gain.loop_figures(known_run, loops=1, levels=2)
