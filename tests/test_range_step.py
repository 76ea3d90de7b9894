import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import range_step  # noqa: E402

STEP = 0.5e-9
LP, HL = 3e-3, 8e-3


def toggle(tau_up, tau_down, dip=0.0, end=6050e-9):
    """LP to HL at the first edge and back at the second, each an exponential with its own tau."""
    (up, _), (down, _) = range_step.EDGES["up"], range_step.EDGES["down"]
    time = [index * STEP for index in range(round(end / STEP) + 1)]
    current = []
    for moment in time:
        if moment < up:
            current.append(LP)
        elif moment < down:
            current.append(HL + (LP - HL) * math.exp(-(moment - up) / tau_up))
        else:
            since = moment - down
            current.append(LP + (HL - LP) * math.exp(-since / tau_down) - dip * LP * math.exp(-since / 200e-9) * (1 - math.exp(-since / 20e-9)))
    return time, current


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "range_step.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def run(folder, time, current):
    lines = ["time ilna"] + [f"{t:.6e} {i:.6e}" for t, i in zip(time, current)]
    (folder / range_step.FILE_NAME).write_text("\n".join(lines) + "\n")
    result = run_post(folder)
    values = {name: float(value) for name, _, value in (line.partition(" = ") for line in result.stdout.splitlines()) if value}
    return result, values


def test_known_settling_in_both_directions(tmp_path):
    result, values = run(tmp_path, *toggle(60e-9, 30e-9))

    assert result.returncode == 0, result.stderr
    assert values["i_hl_ma"] == pytest.approx(8.0, rel=1e-4)
    assert values["i_lp_ma"] == pytest.approx(3.0, rel=1e-4)
    # within 2% of the new value once the step of (old - new) has decayed to 0.02 * new
    assert values["settle_up_ns"] == pytest.approx(60 * math.log(5 / 0.16), abs=1.0)
    assert values["settle_down_ns"] == pytest.approx(30 * math.log(5 / 0.06), abs=1.0)
    assert values["settle_ns"] == pytest.approx(values["settle_up_ns"])
    assert values["overshoot_up_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("taus", [(40e-9, 90e-9), (90e-9, 40e-9)])
def test_worst_direction_is_taken_in_either_order(tmp_path, taus):
    _, values = run(tmp_path, *toggle(*taus))

    assert values["settle_ns"] == pytest.approx(max(values["settle_up_ns"], values["settle_down_ns"]))
    slower = "up" if taus[0] > taus[1] else "down"
    assert values["settle_ns"] == pytest.approx(values[f"settle_{slower}_ns"])


def test_dip_below_the_low_range_is_reported(tmp_path):
    _, values = run(tmp_path, *toggle(30e-9, 10e-9, dip=0.30))

    assert 10 < values["overshoot_down_pct"] < 30
    assert values["settle_down_ns"] > 200


def test_run_ending_early_fails(tmp_path):
    result, values = run(tmp_path, *toggle(30e-9, 30e-9, end=5000e-9))

    assert result.returncode != 0
    assert "settle_ns" not in values


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)

    assert result.returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / range_step.FILE_NAME).write_text("time ilna\n0 1e-3\n1e-9 nan\n")
    result = run_post(tmp_path)

    assert result.returncode != 0
