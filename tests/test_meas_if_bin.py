import math

import pytest

from test_meas_decks import assert_no_figures, run_case

CASE = "meas_if_bin.sp"
FIGURES = ("if_amp_mv", "conv_gain_db")


def gain_db(amplitude):
    return 10 * math.log10(amplitude ** 2 / 2 / 1000 / 1e-7)


def measure(tmp_path, edits=()):
    run = run_case(tmp_path, CASE, edits)
    assert run.clean, run.log[-3000:]
    return run.figures


def test_known_amplitude_and_gain(tmp_path):
    figures = measure(tmp_path)

    assert figures["if_amp_mv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["conv_gain_db"] == pytest.approx(gain_db(0.1), abs=0.01)
    assert gain_db(0.1) == pytest.approx(16.99, abs=0.01)


@pytest.mark.parametrize("edits", [
    [("polarity=1", "polarity=-1")],
    [("bifp ifp 0", "bifp ifn 0"), ("bifn ifn 0", "bifn ifp 0")],
], ids=["sign", "order"])
def test_swapped_if_reads_the_same(tmp_path, edits):
    figures = measure(tmp_path, edits)

    assert figures["if_amp_mv"] == pytest.approx(100.0, rel=1e-3)


def test_double_amplitude_adds_six_db(tmp_path):
    single = measure(tmp_path / "single")
    double = measure(tmp_path / "double", [("amp=100m", "amp=200m")])

    assert double["if_amp_mv"] == pytest.approx(200.0, rel=1e-3)
    assert double["conv_gain_db"] - single["conv_gain_db"] == pytest.approx(6.0206, abs=0.005)


# 724.5 MHz has nine whole periods in the window and 5152 MHz sits on the
# eighth harmonic, so neither reaches the bin
@pytest.mark.parametrize("frequency", ["724.5meg", "5152meg"])
def test_other_frequency_reads_nothing(tmp_path, frequency):
    figures = measure(tmp_path, [("freq=644meg", f"freq={frequency}")])

    assert figures["if_amp_mv"] < 0.01


def test_missing_node_prints_no_figure(tmp_path):
    run = run_case(tmp_path, CASE, [("bifn ifn 0", "bifn ifm 0"), ("rload ifp ifn", "rload ifp ifm")])

    assert_no_figures(run, FIGURES)


@pytest.mark.parametrize("edits", [
    [("*sin(2*pi*freq*time+phase)\nbifn", "*sin(2*pi*freq*time+phase\nbifn")],
    [(".tran 4p 62.5n 0 4p\n", "")],
    [(".include ", ".include missing/")],
], ids=["expression", "analysis", "include"])
def test_garbled_deck_prints_no_figure(tmp_path, edits):
    assert_no_figures(run_case(tmp_path, CASE, edits), FIGURES)


# the band edge moves the lo to 5200 MHz, eight times the 650 MHz if
def test_band_edge_if_reads_its_own_bin(tmp_path):
    figures = measure(tmp_path, [("freq=644meg", "freq=650meg"), ("fif=644meg", "fif=650meg"), ("5152meg", "5200meg")])

    assert figures["if_amp_mv"] == pytest.approx(100.0, rel=1e-3)
