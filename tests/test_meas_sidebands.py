import math

import pytest

from test_meas_decks import assert_no_figures, run_case

CASE = "meas_sidebands.sp"
FIGURES = ("carrier_mv", "vcclna_dbc", "vcc_dbc")


def dbc(ratio):
    return 20 * math.log10(ratio)


def measure(tmp_path, edits=()):
    run = run_case(tmp_path, CASE, edits)
    assert run.clean, run.log[-3000:]
    return run.figures


def test_known_sidebands(tmp_path):
    figures = measure(tmp_path)

    assert figures["carrier_mv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["vcclna_low_dbc"] == pytest.approx(dbc(0.01), abs=0.05)
    assert figures["vcclna_high_dbc"] == pytest.approx(dbc(0.003), abs=0.05)
    assert figures["vcc_low_dbc"] == pytest.approx(dbc(0.002), abs=0.05)
    assert figures["vcc_high_dbc"] == pytest.approx(dbc(0.02), abs=0.05)


@pytest.mark.parametrize("edits, lna, vcc", [
    ([], dbc(0.01), dbc(0.02)),
    ([("lnalow=0.01 lnahigh=0.003", "lnalow=0.003 lnahigh=0.01"),
      ("vcclow=0.002 vcchigh=0.02", "vcclow=0.02 vcchigh=0.002")], dbc(0.01), dbc(0.02)),
], ids=["high_worse_on_vcc", "low_worse_on_vcc"])
def test_worse_sideband_is_taken_either_way(tmp_path, edits, lna, vcc):
    figures = measure(tmp_path, edits)

    assert figures["vcclna_dbc"] == pytest.approx(lna, abs=0.05)
    assert figures["vcc_dbc"] == pytest.approx(vcc, abs=0.05)


def test_sign_of_the_if_does_not_matter(tmp_path):
    figures = measure(tmp_path, [("polarity=1", "polarity=-1")])

    assert figures["vcclna_dbc"] == pytest.approx(dbc(0.01), abs=0.05)


def test_supplies_are_not_swapped(tmp_path):
    # ripple on vcc alone puts nothing in the vcclna bins
    figures = measure(tmp_path, [("lnalow=0.01 lnahigh=0.003", "lnalow=0 lnahigh=0")])

    assert figures["vcclna_dbc"] < -80
    assert figures["vcc_dbc"] == pytest.approx(dbc(0.02), abs=0.05)


def test_doubled_sidebands_read_six_db_more(tmp_path):
    figures = measure(tmp_path, [("lnalow=0.01 lnahigh=0.003", "lnalow=0.02 lnahigh=0.006")])

    assert figures["vcclna_dbc"] == pytest.approx(dbc(0.02), abs=0.05)


def test_missing_node_prints_no_figure(tmp_path):
    run = run_case(tmp_path, CASE, [("bifn ifn 0", "bifn ifm 0"), ("rload ifp ifn", "rload ifp ifm")])

    assert_no_figures(run, FIGURES)


@pytest.mark.parametrize("edits", [
    [(".tran 2p 133.6n 0 2p\n", "")],
    [(".include ", ".include missing/")],
], ids=["analysis", "include"])
def test_garbled_deck_prints_no_figure(tmp_path, edits):
    assert_no_figures(run_case(tmp_path, CASE, edits), FIGURES)
