import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import supply_step  # noqa: E402

STEP = 0.5e-9


def response(before, after, overshoot, tau, edge=50e-9, end=6050e-9):
    """A current that sits at before, steps to after at the edge and decays from after*(1+overshoot) with tau."""
    time = [index * STEP for index in range(round(end / STEP) + 1)]
    current = [before if moment < edge - 1e-15 else after * (1 + overshoot * math.exp(-(moment - edge) / tau))
               for moment in time]
    return time, current


def write(folder, name, time, current):
    lines = ["time ilna"] + [f"{t:.6e} {i:.6e}" for t, i in zip(time, current)]
    (folder / name).write_text("\n".join(lines) + "\n")


def test_known_overshoot_and_settling():
    time, current = response(3e-3, 3e-3, 0.30, 40e-9)
    settled, peak, settle = supply_step.edge_response(time, current, 50e-9, 500e-9)

    assert settled == pytest.approx(3e-3, rel=1e-4)
    assert peak == pytest.approx(30.0, abs=0.1)
    # 30% decays to 2% after tau * ln(15)
    assert settle == pytest.approx(40 * math.log(15), abs=1.0)


def test_undershoot_counts_as_a_peak():
    time, current = response(3e-3, 3e-3, -0.45, 20e-9)
    _, peak, settle = supply_step.edge_response(time, current, 50e-9, 500e-9)

    assert peak == pytest.approx(45.0, abs=0.1)
    assert settle == pytest.approx(20 * math.log(22.5), abs=1.0)


def test_peak_is_relative_to_the_value_after_the_edge():
    time, current = response(4e-3, 2e-3, 0.0, 10e-9)
    settled, peak, _ = supply_step.edge_response(time, current, 50e-9, 500e-9)

    assert settled == pytest.approx(2e-3, rel=1e-6)
    assert peak == pytest.approx(0.0, abs=1e-6)


def test_run_ending_early_fails():
    time, current = response(3e-3, 3e-3, 0.1, 10e-9, end=400e-9)
    with pytest.raises(ValueError):
        supply_step.edge_response(time, current, 50e-9, 500e-9)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "supply_step.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines()) if value}


@pytest.mark.parametrize("worse", ["lp", "hl"])
def test_worst_range_is_taken_in_either_order(tmp_path, worse):
    for range_name, file_name in supply_step.RANGES.items():
        overshoot = 0.40 if range_name == worse else 0.10
        time, current = response(3e-3, 3e-3, overshoot, 30e-9)
        write(tmp_path, file_name, time, current)
    result = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["peak_pct"] == pytest.approx(40.0, abs=0.2)
    assert values[f"peak_{worse}_up_pct"] == pytest.approx(40.0, abs=0.2)
    assert values["settle_ns"] == pytest.approx(30 * math.log(20), abs=1.0)


def test_missing_range_fails(tmp_path):
    time, current = response(3e-3, 3e-3, 0.1, 30e-9)
    write(tmp_path, supply_step.RANGES["lp"], time, current)
    result = run_post(tmp_path)

    assert result.returncode != 0
    assert "peak_pct" not in result.stdout


def test_garbled_file_fails(tmp_path):
    for file_name in supply_step.RANGES.values():
        (tmp_path / file_name).write_text("time ilna\n0 1e-3\n1e-9 nan\n")
    result = run_post(tmp_path)

    assert result.returncode != 0
