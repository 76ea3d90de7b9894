import math

import pytest

from test_meas_decks import assert_no_figures, run_case

CASE = "meas_iq_bin.sp"
FIGURES = ("gain_i", "gain_q", "iq_diff_db", "iq_phase_deg")


def measure(tmp_path, edits=()):
    run = run_case(tmp_path, CASE, edits)
    assert run.clean, run.log[-3000:]
    return run.figures


def test_known_gains_difference_and_phase(tmp_path):
    figures = measure(tmp_path)

    assert figures["gain_i"] == pytest.approx(0.8, rel=1e-3)
    assert figures["gain_q"] == pytest.approx(0.7, rel=1e-3)
    assert figures["iq_diff_db"] == pytest.approx(20 * math.log10(0.8 / 0.7), abs=0.002)
    assert figures["iq_phase_deg"] == pytest.approx(90.0, abs=0.05)


def test_larger_q_reads_the_same_difference(tmp_path):
    figures = measure(tmp_path, [("ai=80m aq=70m", "ai=70m aq=80m")])

    assert figures["gain_i"] == pytest.approx(0.7, rel=1e-3)
    assert figures["gain_q"] == pytest.approx(0.8, rel=1e-3)
    assert figures["iq_diff_db"] == pytest.approx(20 * math.log10(0.8 / 0.7), abs=0.002)


def test_double_if_halves_both_gains(tmp_path):
    figures = measure(tmp_path, [("aif=100m", "aif=200m")])

    assert figures["gain_i"] == pytest.approx(0.4, rel=1e-3)
    assert figures["gain_q"] == pytest.approx(0.35, rel=1e-3)


@pytest.mark.parametrize("lead", [-90, 60, 120, -150])
def test_phase_keeps_its_sign(tmp_path, lead):
    figures = measure(tmp_path, [("lead=90", f"lead={lead}")])

    assert figures["iq_phase_deg"] == pytest.approx(lead, abs=0.05)


def test_inverted_i_turns_the_phase(tmp_path):
    figures = measure(tmp_path, [("polarity=1", "polarity=-1")])

    assert figures["gain_i"] == pytest.approx(0.8, rel=1e-3)
    assert figures["iq_phase_deg"] == pytest.approx(-90.0, abs=0.05)


# 24.15 MHz has three whole periods in the window, so it leaves the 16.1 MHz bin empty
def test_other_baseband_frequency_reads_nothing(tmp_path):
    figures = measure(tmp_path, [("+0.6*polarity*ai*early()*cos(2*pi*fbb*time", "+0.6*polarity*ai*early()*cos(2*pi*24.15meg*time"),
                                 ("-0.4*polarity*ai*early()*cos(2*pi*fbb*time", "-0.4*polarity*ai*early()*cos(2*pi*24.15meg*time")])

    assert figures["gain_i"] < 1e-3


def test_missing_node_prints_no_figure(tmp_path):
    run = run_case(tmp_path, CASE, [("bbqn bbqn 0", "bbqn bbqm 0"), ("rbbq bbqp bbqn", "rbbq bbqp bbqm")])

    assert_no_figures(run, FIGURES)


@pytest.mark.parametrize("edits", [
    [("+phase+lead*pi/180)\nbbqn", "+phase+lead*pi/180\nbbqn")],
    [(".tran 2p {tstop} 0 5p\n", "")],
    [(".include ", ".include missing/")],
], ids=["expression", "analysis", "include"])
def test_garbled_deck_prints_no_figure(tmp_path, edits):
    assert_no_figures(run_case(tmp_path, CASE, edits), FIGURES)
