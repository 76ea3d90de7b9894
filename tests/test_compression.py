import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import compression  # noqa: E402

LEVELS = (-40, -34, -30, -27, -24, -21, -18, -15, -12, -9)
LP_LEVELS = (-40, -37, -35, -34, -33, -32, -31, -30, -28, -26, -25)
HL_LEVELS = (-40, -30, -25, -23, -22, -21, -20, -19, -18, -17, -15, -12, -9)


def amplitude_mv(level, gain_db):
    """If amplitude into 1 kohm for a conversion gain at an available input level."""
    power_w = 10 ** ((level + gain_db) / 10) / 1000
    return math.sqrt(2 * power_w * 1000) * 1000


def curve(gain_db, knee, slope=0.5, levels=LEVELS):
    """Flat gain up to knee, then falling by slope dB per dB: the 1 dB point lies at knee + 1/slope."""
    return [(level, amplitude_mv(level, gain_db - max(0.0, level - knee) * slope)) for level in levels]


def text(points):
    return "\n".join(f"compression_point {level} {amplitude:.9g}" for level, amplitude in points) + "\n"


def test_known_gain_and_compression_point():
    small_signal, p1db = compression.compression_point(compression.parse_points(text(curve(20.0, -27.0))))

    assert small_signal == pytest.approx(20.0, abs=1e-6)
    assert p1db == pytest.approx(-25.0, abs=1e-6)


def test_double_amplitude_adds_six_db_and_keeps_the_point():
    points = [(level, 2 * amplitude) for level, amplitude in curve(20.0, -27.0)]
    small_signal, p1db = compression.compression_point(compression.parse_points(text(points)))

    assert small_signal == pytest.approx(26.0206, abs=1e-3)
    assert p1db == pytest.approx(-25.0, abs=1e-6)


def test_order_of_lines_does_not_matter():
    points = curve(14.0, -21.0, slope=0.25)
    forward = compression.compression_point(compression.parse_points(text(points)))
    backward = compression.compression_point(compression.parse_points(text(points[::-1])))

    assert forward == backward
    assert forward[1] == pytest.approx(-17.0, abs=1e-6)


def test_no_compression_within_the_sweep_fails():
    with pytest.raises(ValueError):
        compression.compression_point(compression.parse_points(text(curve(20.0, 0.0))))


@pytest.mark.parametrize("body", [
    "compression_point -40\n",
    "compression_point -40 abc\n",
    "compression_point -40 -3\ncompression_point -30 10\ncompression_point -20 20\n",
    "compression_point -40 10\ncompression_point -40 11\ncompression_point -30 20\n",
    "compression_point -40 10\ncompression_point -30 20\n",
], ids=["short", "word", "negative", "twice", "too_few"])
def test_garbled_points_fail(body):
    with pytest.raises(ValueError):
        compression.parse_points(body)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "compression.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def test_script_prints_both_figures(tmp_path):
    (tmp_path / "run.log").write_text("ngspice noise\n" + text(curve(18.0, -30.0)))
    result = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    assert "p1db_in_dbm = -28.0000" in result.stdout
    assert "small_signal_gain_db = 18.0000" in result.stdout
    assert "top_level_dbm = -9.0" in result.stdout


@pytest.mark.parametrize("levels,gain,knee,slope,p1db", [
    (LP_LEVELS, 24.9, -34.9, 0.5, -32.9),
    (HL_LEVELS, 13.2, -21.2, 0.5, -19.2),
], ids=["lp", "hl"])
def test_each_range_finds_its_point_within_its_own_levels(tmp_path, levels, gain, knee, slope, p1db):
    (tmp_path / "run.log").write_text(text(curve(gain, knee, slope, levels)))
    result = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    assert f"p1db_in_dbm = {p1db:.4f}" in result.stdout
    assert f"small_signal_gain_db = {gain:.4f}" in result.stdout
    assert f"top_level_dbm = {levels[-1]:.1f}" in result.stdout


def test_lp_levels_of_the_deck_stop_at_the_largest_test_input():
    deck = (ROOT / "benches" / "compression.sp").read_text()
    lists = [line.split("(")[1].split(")")[0].split() for line in deck.splitlines() if "set levels" in line]
    high, low = [[float(level) for level in levels] for levels in lists]

    assert low == list(LP_LEVELS) and max(low) == -25
    assert high == list(HL_LEVELS) and max(high) == -9
    for levels, p1db in ((low, -32.9), (high, -18.3)):
        assert sum(1 for level in levels if abs(level - p1db) <= 2) >= 4


def test_missing_log_fails(tmp_path):
    result = run_post(tmp_path)

    assert result.returncode != 0
    assert "p1db_in_dbm" not in result.stdout
