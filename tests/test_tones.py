import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tones  # noqa: E402


def grid(stop, step):
    count = int(round(stop / step))
    return [index * step for index in range(count + 1)]


def test_known_tone_amplitude_and_phase():
    time = grid(100e-9, 10e-12)
    values = [0.3 * math.cos(2 * math.pi * 50e6 * t - 0.7) + 0.1 for t in time]

    tone = tones.phasor(time, values, 50e6, 20e-9, 80e-9)

    assert abs(tone) == pytest.approx(0.3, rel=1e-3)
    assert math.atan2(tone.imag, tone.real) == pytest.approx(-0.7, abs=1e-3)


def test_uneven_grid_reads_the_same():
    time = sorted(set(grid(100e-9, 10e-12)[::3] + grid(100e-9, 7e-12)))
    values = [0.3 * math.sin(2 * math.pi * 50e6 * t) for t in time]

    assert abs(tones.phasor(time, values, 50e6, 20e-9, 80e-9)) == pytest.approx(0.3, rel=1e-3)


def test_other_whole_tone_reads_nothing():
    time = grid(100e-9, 10e-12)
    values = [0.3 * math.sin(2 * math.pi * 100e6 * t) for t in time]

    assert abs(tones.phasor(time, values, 50e6, 20e-9, 80e-9)) < 1e-4


def test_mean_and_swing_of_a_known_wave():
    time = grid(100e-9, 10e-12)
    values = [0.25 + 0.2 * math.sin(2 * math.pi * 50e6 * t) for t in time]

    assert tones.mean(time, values, 20e-9, 80e-9) == pytest.approx(0.25, abs=1e-4)
    assert tones.swing(time, values, 20e-9, 80e-9) == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("peak,dip", [(0.3, 0.1), (0.1, 0.3)])
def test_swing_takes_the_larger_side(peak, dip):
    time = grid(10e-9, 10e-12)
    values = [0.0] * len(time)
    values[300] = peak
    values[700] = -dip

    assert tones.swing(time, values, 1e-9, 9e-9) == pytest.approx(max(peak, dip), abs=1e-3)


@pytest.mark.parametrize("start,stop", [(-1e-9, 5e-9), (5e-9, 11e-9), (5e-9, 5e-9)])
def test_window_outside_the_run_fails(start, stop):
    time = grid(10e-9, 10e-12)

    with pytest.raises(ValueError):
        tones.window(time, [0.0] * len(time), start, stop)


def test_no_tone_has_no_level():
    with pytest.raises(ValueError):
        tones.db(0.0)


def test_missing_column_or_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lines = ["time a"] + [f"{index * 1e-12:.6e} 0.1" for index in range(200)]
    (tmp_path / "wave").write_text("\n".join(lines) + "\n")

    assert tones.read_waveform("wave", ("a",))["a"][0] == 0.1
    with pytest.raises(ValueError):
        tones.read_waveform("wave", ("a", "b"))
    with pytest.raises(OSError):
        tones.read_waveform("other", ("a",))
