import math

import numpy as np
import pytest

from spice_case import figures, run_case


def margins(transfer, low=1.0, high=1e10):
    frequency = np.logspace(math.log10(low), math.log10(high), 2_000_001)
    gain = transfer(2j * math.pi * frequency)
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for k in np.nonzero(np.diff(level >= 0))[0]:
        frac = level[k] / (level[k] - level[k + 1])
        crossing = frequency[k] * (frequency[k + 1] / frequency[k]) ** frac
        found.append((crossing / 1e6, 180 + phase[k] + frac * (phase[k + 1] - phase[k])))
    return found


def two_pole(a0=1000, f1=10e3, f2=10e6):
    return lambda s: a0 / ((1 + s / (2 * math.pi * f1)) * (1 + s / (2 * math.pi * f2)))


# return ratio of g1, the one controlled source, which the bridge does not change
def bilateral(s):
    z1 = 10e3 / (1 + s * 10e3 * 1.6e-9)
    z3 = 10e3 / (1 + s * 10e3 * 2e-12)
    return 0.3 * z1 * z3 / (z1 + 5e3 + 5e3 + z3)


def peaked(s):
    w0 = 2 * math.pi * 30e6
    return two_pole(f2=100e6)(s) / (1 + s / (5 * w0) + (s / w0) ** 2)


def notched(s):
    wn = 2 * math.pi * 2e6
    return two_pole()(s) * (1 + s / (10 * wn) + (s / wn) ** 2) / (1 + s / wn + (s / wn) ** 2)


def check_single(values, tag, transfer):
    [(ugf, margin)] = margins(transfer)
    assert values[f"pm_{tag}_deg"] == pytest.approx(margin, abs=1.0)
    assert values[f"ugf_{tag}_mhz"] == pytest.approx(ugf, rel=0.01)


def test_ideal_two_pole_loop(tmp_path):
    result = run_case(tmp_path, "loopgain_two_pole")
    values = figures(result.stdout)
    check_single(values, "ideal", two_pole())
    assert values["pm_deg"] == pytest.approx(values["pm_ideal_deg"])


def test_loaded_bilateral_break(tmp_path):
    # voltage injection alone reads about 80 deg here, current injection alone 113 deg
    result = run_case(tmp_path, "loopgain_bilateral")
    values = figures(result.stdout)
    check_single(values, "bilateral", bilateral)


# the worst margin is at the last crossing of one and the first of the other
@pytest.mark.parametrize("case, tag, transfer, worst_index", [
    ("loopgain_crossings", "peaked", peaked, 2),
    ("loopgain_notch", "notch", notched, 0),
])
def test_three_crossings_take_the_worst(tmp_path, case, tag, transfer, worst_index):
    known = margins(transfer)
    assert len(known) == 3
    ugf, worst = min(known, key=lambda crossing: crossing[1])
    assert known.index((ugf, worst)) == worst_index

    result = run_case(tmp_path, case)
    values = figures(result.stdout)

    assert "crosses 1 3 times" in result.stdout
    assert result.stdout.count(f"loop {tag}: crossing") == 3
    assert values[f"pm_{tag}_deg"] == pytest.approx(worst, abs=1.0)
    assert values[f"ugf_{tag}_mhz"] == pytest.approx(ugf, rel=0.01)
    assert values["pm_deg"] == pytest.approx(worst, abs=1.0)


@pytest.mark.parametrize("case", ["loopgain_worst_low_first", "loopgain_worst_high_first"])
def test_worst_of_two_loops_in_either_order(tmp_path, case):
    [(_, low)] = margins(two_pole(f2=3e6))
    [(_, high)] = margins(two_pole(f2=30e6))
    assert high - low > 20

    values = figures(run_case(tmp_path, case).stdout)

    assert values["pm_f2_3meg_deg"] == pytest.approx(low, abs=1.0)
    assert values["pm_f2_30meg_deg"] == pytest.approx(high, abs=1.0)
    assert values["pm_deg"] == pytest.approx(low, abs=1.0)


@pytest.mark.parametrize("case", ["loopgain_worst_fail_last", "loopgain_worst_fail_first"])
def test_one_failed_loop_withholds_the_worst(tmp_path, case):
    result = run_case(tmp_path, case)
    values = figures(result.stdout)
    check_single(values, "a0_1000", two_pole())
    assert "pm_deg" not in values
    assert "failed at a0_0.5" in result.stdout


@pytest.mark.parametrize("case, tag, reason", [
    ("loopgain_no_crossing", "low", "never crosses 1"),
    ("loopgain_short_sweep", "short", "at the end of the sweep"),
    ("loopgain_positive", "positive", "not negative feedback"),
    ("loopgain_missing_node", "ideal", "missing"),
    ("loopgain_missing_probe", "ideal", "missing"),
])
def test_no_margin_without_a_proper_crossing(tmp_path, case, tag, reason):
    result = run_case(tmp_path, case)
    values = figures(result.stdout)
    assert f"pm_{tag}_deg" not in values
    assert "pm_deg" not in values
    assert f"loop {tag}: " in result.stdout and reason in result.stdout

