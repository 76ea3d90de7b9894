import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lo_drive  # noqa: E402

TWO_PI = 2 * math.pi
STOP = 19e-9


def bases(b4_mv=260.0, b5_mv=200.0, shift_deg=175.0, rf_mv=40.0, points=None):
    """Switch bases on an lo tone, b5 shifted from b4, each with rf leaking at 5796 MHz."""
    step = 2e-12
    time = points or [index * step for index in range(int(round(STOP / step)) + 1)]

    def base(amplitude_mv, shift):
        return [1.49 + amplitude_mv * 1e-3 * math.cos(TWO_PI * lo_drive.LO_HZ * t + math.radians(shift))
                + rf_mv * 1e-3 * math.cos(TWO_PI * 5796e6 * t + shift) for t in time]

    return {"time": time, "b4": base(b4_mv, 30.0), "b5": base(b5_mv, 30.0 - shift_deg)}


def test_known_amplitudes_balance_and_phase():
    figures = lo_drive.measure(bases())

    assert figures["lo_b4_mv"] == pytest.approx(260.0, rel=2e-3)
    assert figures["lo_b5_mv"] == pytest.approx(200.0, rel=2e-3)
    assert figures["lo_min_mv"] == pytest.approx(200.0, rel=2e-3)
    assert figures["lo_balance_db"] == pytest.approx(20 * math.log10(1.3), abs=0.02)
    assert figures["lo_phase_deg"] == pytest.approx(175.0, abs=0.1)
    assert figures["lo_phase_error_deg"] == pytest.approx(5.0, abs=0.1)


@pytest.mark.parametrize("b4_mv,b5_mv", [(260.0, 200.0), (200.0, 260.0)])
def test_smaller_base_and_balance_in_either_order(b4_mv, b5_mv):
    figures = lo_drive.measure(bases(b4_mv=b4_mv, b5_mv=b5_mv))

    assert figures["lo_min_mv"] == pytest.approx(200.0, rel=2e-3)
    assert figures["lo_balance_db"] == pytest.approx(2.279, abs=0.02)


@pytest.mark.parametrize("shift", [175.0, -175.0])
def test_phase_error_either_way(shift):
    assert lo_drive.measure(bases(shift_deg=shift))["lo_phase_error_deg"] == pytest.approx(5.0, abs=0.1)


def test_bases_in_phase_read_as_180_degrees_off():
    assert lo_drive.measure(bases(shift_deg=0.0))["lo_phase_error_deg"] == pytest.approx(180.0, abs=0.1)


def test_uneven_grid_reads_the_same():
    points = sorted({index * 2e-12 for index in range(9500)} | {index * 3.1e-12 for index in range(6100)})

    assert lo_drive.measure(bases(points=points))["lo_min_mv"] == pytest.approx(200.0, rel=2e-3)


def test_no_lo_at_one_base_reads_no_amplitude():
    figures = lo_drive.measure(bases(b5_mv=0.0))

    assert figures["lo_min_mv"] < 0.01
    assert figures["lo_balance_db"] > 80


def test_flat_bases_fail():
    data = bases()
    data["b4"] = data["b5"] = [1.49] * len(data["time"])

    with pytest.raises(ValueError):
        lo_drive.measure(data)


def test_a_run_shorter_than_the_window_fails():
    data = bases()
    keep = [index for index, moment in enumerate(data["time"]) if moment < 15e-9]
    short = {name: [values[index] for index in keep] for name, values in data.items()}

    with pytest.raises(ValueError):
        lo_drive.measure(short)


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "lo_drive.py")], cwd=folder,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def write_waveform(path, data):
    names = list(data)
    lines = [" ".join(names)]
    lines += [" ".join(f"{data[name][index]:.10e}" for name in names) for index in range(len(data["time"]))]
    path.write_text("\n".join(lines) + "\n")


def test_script_prints_the_figures(tmp_path):
    write_waveform(tmp_path / "lo_drive", bases())

    run = run_script(tmp_path)

    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["lo_min_mv"]) == pytest.approx(200.0, rel=2e-3)
    assert float(printed["lo_balance_db"]) == pytest.approx(2.279, abs=0.02)


@pytest.mark.parametrize("text", [None, "time b4\n0 1.49\n1e-9 1.5\n", "time b4 b5\n0 1.49 1.49\n1e-9 1.5\n"])
def test_missing_or_garbled_waveform_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "lo_drive").write_text(text)

    run = run_script(tmp_path)

    assert run.returncode != 0
    assert " = " not in run.stdout
