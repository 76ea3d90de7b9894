import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import vce  # noqa: E402
import vce_limit  # noqa: E402

LEVELS = (-20, -17, -14, -11, -8)


def log(lp=None, hl=None, supply="1.6", levels=LEVELS):
    """A run.log with every device at 1.0 V except the named (device: function of level) ones."""
    lines = ["ngspice noise", f"vce_limit_supply {supply}"]
    for range_name, raised in (("lp", lp or {}), ("hl", hl or {})):
        for level in levels:
            for device in vce.DEVICES:
                peak = raised[device](level) if device in raised else 1.0
                lines.append(f"vce_limit_point {range_name} {level} {device} {peak:.9g}")
    return "\n".join(lines) + "\n"


def rising(start, slope):
    """start volts at -20 dBm, rising slope volts per dB."""
    return lambda level: start + slope * (level + 20)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "vce_limit.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def figures_of(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def test_known_crossing_by_interpolation():
    peaks = vce_limit.parse_points(log(lp={"q2": rising(1.2, 0.05)}))

    assert vce_limit.range_crossing(peaks["lp"]) == (pytest.approx(-12.0, abs=1e-9), "q2")
    assert vce_limit.range_crossing(peaks["hl"]) is None


def test_series_that_never_crosses():
    assert vce_limit.crossing([(-20, 1.1), (-10, 1.5), (0, 1.59)]) is None


def test_series_above_the_limit_at_its_lowest_level_fails():
    with pytest.raises(ValueError):
        vce_limit.crossing([(-20, 1.61), (-10, 1.7)])


@pytest.mark.parametrize("early,late", [("q2", "q6"), ("q6", "q2")])
def test_first_device_to_cross_is_named_in_either_order(early, late):
    peaks = vce_limit.parse_points(log(hl={early: rising(1.3, 0.04), late: rising(1.4, 0.01)}))

    level, device = vce_limit.range_crossing(peaks["hl"])
    assert device == early
    assert level == pytest.approx(-12.5, abs=1e-9)


def test_script_prints_crossing_and_bound(tmp_path):
    (tmp_path / "run.log").write_text(log(lp={"q2": rising(1.2, 0.05)}, hl={"q6": rising(1.45, 0.005)}))
    result = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["vce_limit_lp_dbm"] == pytest.approx(-12.0)
    assert "vce_limit_hl_dbm" not in figures
    assert figures["vce_limit_hl_above_dbm"] == pytest.approx(-8.0)
    assert "# lp: q2 (lna) reaches 1.6 V at -12.00 dBm" in result.stdout
    assert "# hl: below 1.6 V up to -8 dBm, 1.5100 V in q6 (lo buffer)" in result.stdout


def test_script_needs_the_record_supply(tmp_path):
    (tmp_path / "run.log").write_text(log(supply="1.5"))
    result = run_post(tmp_path)

    assert result.returncode != 0
    assert "vce_limit" not in result.stdout


def test_missing_log_fails(tmp_path):
    result = run_post(tmp_path)

    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("spoil", [
    lambda text: text.replace("vce_limit_point lp -14 q2 1", "vce_limit_point lp -14 q2 x1", 1),
    lambda text: text.replace("vce_limit_point hl -8 q7 1", "vce_limit_point hl -8 q7 nan", 1),
    lambda text: text.replace("vce_limit_point lp -11 qlo 1\n", "", 1),
    lambda text: text.replace("vce_limit_point hl -20 q1 1\n", "vce_limit_point hl -20 q1 1\n" * 2, 1),
    lambda text: text.replace("vce_limit_point hl -17 q3 1", "vce_limit_point mid -17 q3 1", 1),
    lambda text: text.replace("vce_limit_point lp -17 q4 1", "vce_limit_point lp -17 q4", 1),
    lambda text: "\n".join(line for line in text.splitlines() if " hl " not in line),
    lambda text: text.replace("vce_limit_supply 1.6\n", ""),
    lambda text: text.replace("vce_limit_supply 1.6\n", "vce_limit_supply 1.6\n" * 2),
], ids=["word", "nan", "missing_device", "twice", "unknown_range", "short", "no_hl", "no_supply", "two_supplies"])
def test_garbled_log_fails(tmp_path, spoil):
    (tmp_path / "run.log").write_text(spoil(log()))
    result = run_post(tmp_path)

    assert result.returncode != 0
    assert " = " not in result.stdout


def test_transient_stopped_short_fails(tmp_path):
    text = log().replace("vce_limit_point hl -11 q1 1\n", "vce_limit_failed hl -11\nvce_limit_point hl -11 q1 1\n", 1)
    (tmp_path / "run.log").write_text(text)
    result = run_post(tmp_path)

    assert result.returncode != 0
    assert "stopped short" in result.stderr
    assert " = " not in result.stdout
