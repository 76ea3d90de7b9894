import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lo2_short  # noqa: E402

FLO = 5089e6
STEP = 2e-12
EDGE = 20e-12
VDD = 1.5
COLUMNS = ["v(losrc)", "v(vccif2)", "v(p0)", "v(p90)", "v(p180)", "v(p270)", "i(vif2)", "i(vmdiv)"]


def pulse_train(time, first_rise, width, period):
    """Pulses from 0 to VDD with linear edges of EDGE, so the VDD/2 crossings lie EDGE/2 after each corner."""
    values = []
    for moment in time:
        phase = (moment - first_rise) % period
        if phase < EDGE:
            level = phase / EDGE
        elif phase < width:
            level = 1.0
        elif phase < width + EDGE:
            level = 1 - (phase - width) / EDGE
        else:
            level = 0.0
        values.append(VDD * level)
    return values


def waves(end=20e-9, division=8, duty=None, shift=None, stalled=False, total=1.75e-3, divider=1.3e-3):
    """Lo source and four gate waveforms; duty in % and shift in degrees of the second lo, per phase."""
    duty = duty or {}
    shift = shift or {}
    period = division / FLO
    time = [index * STEP for index in range(round(end / STEP) + 1)]
    columns = {"time": time}
    columns["v(losrc)"] = [0.35566 * math.sin(2 * math.pi * FLO * moment) for moment in time]
    columns["v(vccif2)"] = [VDD] * len(time)
    for index, name in enumerate(lo2_short.PHASES):
        if stalled:
            columns[f"v({name})"] = [0.0] * len(time)
            continue
        rise = 0.3e-9 + (index / 4 + shift.get(name, 0.0) / 360) * period
        width = duty.get(name, 25.0) / 100 * period
        columns[f"v({name})"] = pulse_train(time, rise, width, period)
    columns["i(vif2)"] = [-total] * len(time)
    columns["i(vmdiv)"] = [divider] * len(time)
    return columns


def write(folder, level, columns):
    names = ["time"] + COLUMNS
    lines = [" ".join(names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    (folder / f"lo2_short_level{level}").write_text("\n".join(lines) + "\n")


def write_levels(folder, nominal, stalled_levels=(), short=None):
    for level in lo2_short.LEVELS:
        if level == lo2_short.LEVELS[0]:
            write(folder, level, nominal)
        elif level in stalled_levels:
            write(folder, level, waves(end=12e-9, stalled=True))
        else:
            write(folder, level, short or waves(end=12e-9))


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "lo2_short.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines()) if value}


def threshold_of(columns):
    return lo2_short.half_supply(columns, "case")


def gates_of(columns):
    return {name: columns[f"v({name})"] for name in lo2_short.PHASES}


def test_ideal_phases_read_exactly():
    columns = waves()
    threshold = threshold_of(columns)
    ratio = lo2_short.division(columns["time"], columns["v(losrc)"], columns["v(p0)"], threshold)
    duty, errors, _ = lo2_short.phase_figures(columns["time"], gates_of(columns), threshold)

    assert ratio == 8
    for name in lo2_short.PHASES:
        assert duty[name] == pytest.approx(25.0, abs=0.01)
    for error in errors.values():
        assert error == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("division", [4, 16])
def test_other_divisions_are_not_eight(division):
    columns = waves(division=division)
    ratio = lo2_short.division(columns["time"], columns["v(losrc)"], columns["v(p0)"], threshold_of(columns))

    assert ratio == division


def test_a_drifting_period_is_printed_as_it_is():
    columns = waves(division=8.1)
    ratio = lo2_short.division(columns["time"], columns["v(losrc)"], columns["v(p0)"], threshold_of(columns))

    # four periods of 8.1 span 32.4 lo periods, farther than a quarter from 32
    assert ratio == pytest.approx(8.1, abs=0.01)
    assert ratio != 8


def test_stalled_gate_gives_no_division():
    columns = waves(stalled=True)

    assert lo2_short.division(columns["time"], columns["v(losrc)"], columns["v(p0)"], threshold_of(columns)) is None


def test_late_phase_shows_in_both_of_its_pairs():
    columns = waves(shift={"p90": 2.0})
    _, errors, _ = lo2_short.phase_figures(columns["time"], gates_of(columns), threshold_of(columns))

    assert errors["p0_p90"] == pytest.approx(2.0, abs=0.02)
    assert errors["p90_p180"] == pytest.approx(-2.0, abs=0.02)
    assert errors["p180_p270"] == pytest.approx(0.0, abs=0.02)
    assert lo2_short.iq_error(errors) == pytest.approx(1.0, abs=0.02)


def test_inverted_phase_reads_three_quarters():
    columns = waves(duty={"p0": 75.0}, shift={"p0": -180.0})
    duty, _, _ = lo2_short.phase_figures(columns["time"], gates_of(columns), threshold_of(columns))

    assert duty["p0"] == pytest.approx(75.0, abs=0.01)


def test_narrow_pulse_keeps_its_centre():
    columns = waves(duty={"p180": 20.0}, shift={"p180": 9.0})
    duty, errors, _ = lo2_short.phase_figures(columns["time"], gates_of(columns), threshold_of(columns))

    # a pulse 18 degrees narrower shifted by 9 degrees keeps its centre
    assert duty["p180"] == pytest.approx(20.0, abs=0.01)
    assert errors["p90_p180"] == pytest.approx(0.0, abs=0.02)
    assert errors["p180_p270"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("order", ["p0_first", "p180_first"])
def test_worst_duty_and_phase_in_either_order(tmp_path, order):
    if order == "p0_first":
        duty, shift = {"p0": 22.0, "p180": 27.0}, {"p90": 1.5, "p270": -3.0}
    else:
        duty, shift = {"p0": 27.0, "p180": 22.0}, {"p90": -3.0, "p270": 1.5}
    write_levels(tmp_path, waves(duty=duty, shift=shift))
    result = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["duty_error_pct"] == pytest.approx(3.0, abs=0.02)
    # a pulse 3 % short has its centre 5.4 degrees early and one 2 % long 3.6 degrees late, so
    # the pairs read 6.9, 2.1, -6.6 and -2.4 degrees in the first order
    assert values["phase_error_deg"] == pytest.approx(6.9, abs=0.05)
    assert values["division"] == 8


def test_currents_and_lowest_level(tmp_path):
    write_levels(tmp_path, waves(total=1.8e-3, divider=1.2e-3), stalled_levels=(-17, -20))
    result = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["if2_current_ma"] == pytest.approx(1.8, abs=1e-3)
    assert values["div8_current_ma"] == pytest.approx(1.2, abs=1e-3)
    assert values["lo2_current_ma"] == pytest.approx(0.6, abs=1e-3)
    assert values["lowest_loin_dbm"] == -14


def test_lowest_level_stops_at_the_first_failure():
    divisions = {-5: 8.0, -8: 8.0, -11: None, -14: 8.0, -17: 8.0, -20: 4.0}

    assert lo2_short.lowest_level(divisions) == -8
    assert lo2_short.lowest_level({-5: 7.75, -8: 8.0}) is None


def test_wrong_division_below_the_nominal_level_leaves_the_nominal_level(tmp_path):
    write_levels(tmp_path, waves(), short=waves(end=12e-9, division=4))
    result = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["division"] == 8
    assert values["lowest_loin_dbm"] == -5


def test_stalled_nominal_level_fails(tmp_path):
    write_levels(tmp_path, waves(stalled=True))
    result = run_post(tmp_path)

    assert result.returncode != 0
    assert "division =" not in result.stdout


def test_missing_level_fails(tmp_path):
    write_levels(tmp_path, waves())
    (tmp_path / "lo2_short_level-14").unlink()
    result = run_post(tmp_path)

    assert result.returncode != 0
    assert "lowest_loin_dbm" not in result.stdout


def test_garbled_file_fails(tmp_path):
    write_levels(tmp_path, waves())
    (tmp_path / "lo2_short_level-5").write_text((ROOT / "tests" / "cases" / "lo2_short_garbled").read_text())
    result = run_post(tmp_path)

    assert result.returncode != 0


def test_missing_column_fails(tmp_path):
    columns = waves()
    write_levels(tmp_path, columns)
    text = (tmp_path / "lo2_short_level-5").read_text().replace("v(p90)", "v(p91)", 1)
    (tmp_path / "lo2_short_level-5").write_text(text)
    result = run_post(tmp_path)

    assert result.returncode != 0
