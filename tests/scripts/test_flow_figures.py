import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"

VIOLATION = "violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"


def build_folder(folder, count=2, listed=2, slow="setup_slack_ns = -0.2500\nhold_slack_ns = 0.5000\n",
                 fast="setup_slack_ns = 1.5000\nhold_slack_ns = -0.1250\n"):
    logs = folder / "logs" / figures.DESIGN
    reports = folder / "reports" / figures.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({figures.ROUTE_METRIC: count, "other": 7}))
    (reports / "5_route_drc.rpt").write_text(VIOLATION * listed)
    for corner, text in (("slow", slow), ("fast", fast)):
        if text is not None:
            (folder / f"slack_{corner}.log").write_text("Startpoint: a\n   3.353   slack (MET)\n" + text)
    return folder


def run_figures(folder):
    return subprocess.run([sys.executable, ROOT / "flow/figures.py", folder], capture_output=True, text=True)


# FIGURES FROM A BUILD FOLDER
def test_known_figures_keep_their_signs(tmp_path):
    done = run_figures(build_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "route_violations = 2",
        "setup_slack_slow_ns = -0.2500",
        "hold_slack_slow_ns = 0.5000",
        "setup_slack_fast_ns = 1.5000",
        "hold_slack_fast_ns = -0.1250",
    ]


def test_clean_route_gives_zero(tmp_path):
    assert figures.figures(build_folder(tmp_path, count=0, listed=0))["route_violations"] == 0


@pytest.mark.parametrize("count, listed", [(3, 1), (1, 3)])
def test_route_count_must_match_the_report(tmp_path, count, listed):
    assert run_figures(build_folder(tmp_path, count=count, listed=listed)).returncode != 0


def test_route_metric_missing_fails(tmp_path):
    folder = build_folder(tmp_path)
    (folder / "logs" / figures.DESIGN / "5_2_route.json").write_text('{"other": 0}')
    assert run_figures(folder).returncode != 0


def test_route_report_missing_fails(tmp_path):
    folder = build_folder(tmp_path)
    (folder / "reports" / figures.DESIGN / "5_route_drc.rpt").unlink()
    assert run_figures(folder).returncode != 0


def test_missing_corner_log_fails(tmp_path):
    assert run_figures(build_folder(tmp_path, fast=None)).returncode != 0


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 3.35x\nhold_slack_ns = 0.1\n",
    "setup_slack_ns = inf\nhold_slack_ns = 0.1\n",
    "setup_slack_ns = 1e30\nhold_slack_ns = 0.1\n",
    "setup_slack_ns = 3.3\n",
    "setup_slack_ns = 3.3\nsetup_slack_ns = 2.0\nhold_slack_ns = 0.1\n",
    "",
])
def test_garbled_slack_fails(tmp_path, text):
    assert run_figures(build_folder(tmp_path, slow=text)).returncode != 0


# SLACK FROM OPENSTA
NETLIST = """module tiny (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__buf_1 drive (.A(a), .X(y));
endmodule
"""

SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "tiny"
*DATE "0"
*VENDOR "none"
*PROGRAM "none"
*VERSION "0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
a I
y O

*D_NET a 0.001
*CONN
*P a I
*I drive:A I
*CAP
1 a 0.001
*RES
1 a drive:A 1.0
*END

*D_NET y 0.001
*CONN
*I drive:X O
*P y O
*CAP
1 y 0.001
*RES
1 drive:X y 1.0
*END
"""

# A port-to-port path through one buffer: setup slack is 50 - 10 - 20 less the buffer, and hold
# slack is the 3 ns input delay less the 2 ns that the output holds, plus the buffer.
SDC = """create_clock -name clock -period 50
set_input_delay -clock clock -max 10 [get_ports a]
set_input_delay -clock clock -min 3 [get_ports a]
set_output_delay -clock clock -max 20 [get_ports y]
set_output_delay -clock clock -min -2 [get_ports y]
"""


def run_slack(folder, sdc):
    (folder / "tiny.v").write_text(NETLIST)
    (folder / "tiny.spef").write_text(SPEF)
    (folder / "tiny.sdc").write_text(sdc)
    environment = os.environ | {"MRSS_LIBERTY": str(LIBERTY), "MRSS_NETLIST": str(folder / "tiny.v"),
                                "MRSS_SPEF": str(folder / "tiny.spef"), "MRSS_SDC": str(folder / "tiny.sdc"),
                                "MRSS_DESIGN": "tiny"}
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/slack.tcl")],
                          capture_output=True, text=True, env=environment, cwd=folder)


def test_slack_of_a_known_path(tmp_path):
    done = run_slack(tmp_path, SDC)
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures.slacks(done.stdout)
    assert 19.0 < found["setup_slack_ns"] < 20.0
    assert 1.0 < found["hold_slack_ns"] < 2.0


def test_slack_without_a_timed_path_fails(tmp_path):
    done = run_slack(tmp_path, "create_clock -name clock -period 50\n")
    assert done.returncode != 0
    assert "slack_ns =" not in done.stdout


# THE FLOW SCRIPT
def test_missing_flow_stops_with_its_name(tmp_path):
    done = subprocess.run(["bash", ROOT / "flow/run.sh"], capture_output=True, text=True,
                          env=os.environ | {"FLOW_HOME": str(tmp_path / "no_flow")})
    assert done.returncode != 0
    assert "no OpenROAD-flow-scripts" in done.stderr
    assert done.stdout == ""
