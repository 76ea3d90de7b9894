import math

import pytest

from test_meas_decks import assert_no_figures, run_case

CASE = "meas_if_admittance.sp"
FIGURES = ("r_ohm", "c_pf")


def series_rc(resistance, capacitance):
    """Parallel equivalent of a series rc at 644 MHz."""
    quality = 2 * math.pi * 644e6 * resistance * capacitance
    return resistance * (1 + 1 / quality ** 2), capacitance / (1 + quality ** 2)


def expected(parallel_ohm, parallel_farad):
    resistance, capacitance = series_rc(1000, 2.5e-12)
    return 1 / (1 / parallel_ohm + 1 / resistance), (parallel_farad + capacitance) * 1e12


def measure(tmp_path, edits=()):
    run = run_case(tmp_path, CASE, edits)
    assert run.clean, run.log[-3000:]
    return run.figures


def test_known_load(tmp_path):
    figures = measure(tmp_path)
    r_ohm, c_pf = expected(1000, 0.3e-12)

    assert figures["r_ohm"] == pytest.approx(r_ohm, rel=1e-4)
    assert figures["c_pf"] == pytest.approx(c_pf, rel=1e-4)
    assert r_ohm == pytest.approx(502.4, abs=0.1)


def test_double_values_are_read(tmp_path):
    figures = measure(tmp_path, [("rdiff=1k cdiff=0.3p", "rdiff=2k cdiff=0.6p")])
    r_ohm, c_pf = expected(2000, 0.6e-12)

    assert figures["r_ohm"] == pytest.approx(r_ohm, rel=1e-4)
    assert figures["c_pf"] == pytest.approx(c_pf, rel=1e-4)


# in phase the two sources leave no differential voltage to divide by
@pytest.mark.parametrize("edits", [
    [("vifn ifn ifc dc 0 ac 0.5 180", "vifn ifn ifc dc 0 ac 0.5")],
    [("vifp ifp ifc", "vifq ifp ifc")],
    [(".include ", ".include missing/")],
], ids=["common mode", "source name", "include"])
def test_broken_drive_prints_no_figure(tmp_path, edits):
    assert_no_figures(run_case(tmp_path, CASE, edits), FIGURES)
