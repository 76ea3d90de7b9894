import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "ctrl_flow.sh"
RTL = ROOT / "rtl" / "rxfe_ctrl.sv"

sys.path.insert(0, str(ROOT / "benches"))
import ctrl_flow  # noqa: E402


def case(name):
    return str(CASES / f"ctrl_flow_{name}.log")


def run_parser(route, setup, hold):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ctrl_flow.py"),
                           case(route), case(setup), case(hold)],
                          capture_output=True, text=True, timeout=30)


# known answers

def test_figures_from_clean_run():
    result = run_parser("route_cleared", "slack_slow", "slack_fast")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "drc_violations = 0",
        "setup_slack_ns = 1.5619",
        "hold_slack_ns = -0.0420",
    ]


def test_count_after_falling_iterations_is_the_last():
    text = Path(case("route_cleared")).read_text()
    assert ctrl_flow.route_violations(text) == 0


def test_count_after_antenna_reroute_is_the_last():
    text = Path(case("route_rerouted")).read_text()
    assert ctrl_flow.route_violations(text) == 3


def test_negative_slack_keeps_its_sign():
    text = Path(case("slack_fast")).read_text()
    assert ctrl_flow.worst_slack(text, "min") == pytest.approx(-0.042)


# failures

@pytest.mark.parametrize("name", ["route_unfinished", "route_garbled", "slack_slow"])
def test_bad_route_log_fails(name):
    with pytest.raises(ctrl_flow.ReportError):
        ctrl_flow.route_violations(Path(case(name)).read_text())


@pytest.mark.parametrize("name", ["slack_unconstrained", "slack_twice", "slack_garbled",
                                  "route_cleared"])
def test_bad_slack_log_fails(name):
    with pytest.raises(ctrl_flow.ReportError):
        ctrl_flow.worst_slack(Path(case(name)).read_text(), "max")


def test_swapped_slack_logs_fail():
    result = run_parser("route_cleared", "slack_fast", "slack_slow")
    assert result.returncode != 0
    assert "slack_ns" not in result.stdout


def test_missing_log_fails():
    result = run_parser("route_cleared", "slack_slow", "absent")
    assert result.returncode != 0
    assert result.stdout == ""


def test_empty_log_fails():
    with pytest.raises(ctrl_flow.ReportError):
        ctrl_flow.route_violations("")
    with pytest.raises(ctrl_flow.ReportError):
        ctrl_flow.worst_slack("", "min")


# the flow script itself, on inputs that stop it in synthesis

def run_bench(tmp_path, rtl):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")}
    return subprocess.run(["bash", str(SCRIPT), str(rtl)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


def test_missing_rtl_stops_the_bench(tmp_path):
    result = run_bench(tmp_path, tmp_path / "absent.sv")
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_rtl_stops_the_bench(tmp_path):
    rtl = tmp_path / "rxfe_ctrl.sv"
    rtl.write_text(RTL.read_text().replace("endmodule", "endmodule oops ("))

    result = run_bench(tmp_path, rtl)

    assert result.returncode != 0
    assert result.stdout == ""
