import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402
import model_params as mp  # noqa: E402

GMIN = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes q.xdut.xcore.x122.qnpn13g2#baseBP and q.xdut.xcore.x122.qnpn13g2#collCI

Note: Dynamic gmin stepping completed
if_amp              =  1.39530e-01
"""


def test_singular_warning_inside_completed_gmin_stepping_stands():
    assert model.failures(GMIN) == []


def test_singular_warning_without_completed_stepping_voids_the_run():
    text = GMIN.replace("Note: Dynamic gmin stepping completed\n", "")
    assert model.failures(text) == [text.splitlines()[1].strip()]


def test_errors_void_the_run_even_after_stepping():
    for line in ("Error: singular matrix", "doAnalyses: TRAN:  Timestep too small", "Error: no such vector ilna",
                 "iteration limit reached"):
        assert model.failures(GMIN + line + "\n") == [line]


def test_a_clean_log_has_no_failure():
    assert model.failures("Note: Simulation executed from .control section\nif_amp = 0.1\n") == []


def block_runs(name, mixer_gain_db, mixer_slope, other_slope, vip3_slope):
    """Block results of one range with round figures: lna current 3 mA at the reference code."""
    currents = {code: 3e-3 * 1.05 ** (code - model.CODE_REF) for code in mp.CODES}
    points, thevenin, intercepts, mixers, levels = {}, {}, {}, {}, {}
    for code, current in currents.items():
        points[name, code] = {"i_lna": current, "i_core": 1e-3 + 0.1 * current, "inoise": 1e-10}
        thevenin[name, code] = {"gain": 4.0 * (current / 3e-3) ** 0.5}
    for code in model.BLOCK_CODES:
        ratio = currents[code] / 3e-3
        small = 0.01
        levels[name, code] = (small, model.MIXER_LARGE * small)
        gain = 10 ** (mixer_gain_db / 20) * ratio ** mixer_slope
        intercept = 0.2 * ratio ** vip3_slope
        intercepts[name, code] = -10.0
        for level in levels[name, code]:
            # the model's own limiter, and a supply current rising other_slope times as fast as the lna's
            amplitude = gain * level / math.sqrt(1 + 2 * (level / intercept) ** 2)
            mixers[name, code, level] = (amplitude, 3.0 + other_slope * (currents[code] - 3e-3) * 1e3)
    return points, thevenin, intercepts, mixers, levels


def test_range_parameters_carry_the_mixers_code_dependence():
    values = model.range_parameters("hl", *block_runs("hl", 18.0, 0.4, 0.6, 1.0))
    assert values["mixer_gain_db"] == pytest.approx(18.0, abs=1e-9)
    assert values["mixer_gain_slope"] == pytest.approx(0.4, abs=1e-9)
    assert values["lna_gain_slope"] == pytest.approx(0.5, abs=1e-9)
    # the bias cell's 0.1 mA per mA comes on top of the mixer's
    assert values["i_other_slope"] == pytest.approx(0.7, abs=1e-9)
    assert values["i_other_ma"] == pytest.approx(1.0 + 0.3 + 3.0, abs=1e-9)
    assert values["mixer_vip3_v"] == pytest.approx(0.2, rel=1e-6)
    assert values["mixer_vip3_slope"] == pytest.approx(1.0, abs=1e-6)
    falling = model.range_parameters("lp", *block_runs("lp", 21.0, -0.9, -0.2, -1.5))
    assert falling["mixer_gain_slope"] == pytest.approx(-0.9, abs=1e-9)
    assert falling["mixer_vip3_slope"] == pytest.approx(-1.5, abs=1e-6)
    assert falling["i_other_slope"] == pytest.approx(-0.1, abs=1e-9)


def test_range_parameters_keep_the_intercept_flat_when_a_code_shows_no_compression():
    runs = block_runs("hl", 18.0, 0.4, 0.6, 1.0)
    mixers, levels = runs[3], runs[4]
    small, large = levels["hl", 15]
    amplitude, current = mixers["hl", 15, small]
    mixers["hl", 15, large] = (1.001 * model.MIXER_LARGE * amplitude, current)
    values = model.range_parameters("hl", *runs)
    assert values["mixer_vip3_slope"] == 0.0
    assert values["mixer_vip3_v"] == pytest.approx(0.2, rel=1e-6)
    assert values["mixer_gain_slope"] == pytest.approx(0.4, abs=0.01)


def comparison(model_low, model_high):
    chain = {("lp", 0): 22.3, ("lp", 6): 24.9, ("lp", 15): 27.8, ("hl", 0): 11.7, ("hl", 6): 13.2, ("hl", 15): 14.9}
    estimate = dict(chain)
    estimate["lp", 0] += model_low
    estimate["hl", 15] += model_high
    return model.compare(estimate, chain)


def test_compare_names_the_worst_point_in_both_orders():
    lines = comparison(-0.4, 0.25)
    assert "gain_error_db = 0.4000" in lines
    assert lines[-1] == "# worst: lp code 0"
    assert "difference_lp_code0_db = -0.4000" in lines
    lines = comparison(-0.25, 0.4)
    assert "gain_error_db = 0.4000" in lines
    assert lines[-1] == "# worst: hl code 15"
    assert "difference_hl_code15_db = 0.4000" in lines


def test_compare_prints_every_range_and_code_once():
    found = mp.figures("\n".join(comparison(0.1, 0.2)), [f"{kind}_{name}_code{code}_{unit}" for name in mp.RANGES
                       for code in model.BLOCK_CODES
                       for kind, unit in (("chain", "gain_db"), ("model", "gain_db"), ("difference", "db"))],
                       "compare")
    assert found["model_lp_code0_gain_db"] == pytest.approx(22.4)
    assert found["chain_hl_code15_gain_db"] == pytest.approx(14.9)
    assert math.isclose(found["difference_hl_code6_db"], 0.0, abs_tol=1e-9)


def test_compare_needs_every_point():
    with pytest.raises(ValueError):
        model.compare({("lp", 0): 22.3}, {("lp", 0): 22.3, ("hl", 0): 11.7})


def test_mixer_coils_come_from_the_top_level(tmp_path, monkeypatch):
    top = tmp_path / "top.spice"
    top.write_text("xlrf rfsh gnd rxfe_coil l=10n f0=5.8g $ shunt\nxlifp ifp ifc rxfe_coil l=15n f0=644meg\n"
                   "xlifn ifn ifc rxfe_coil l=15n f0=644meg\nxlload vcclna lna_out rxfe_coil l=0.7n f0=5.8g\n")
    monkeypatch.setattr(model, "TOP", top)

    assert model.mixer_coils() == ["xlrf rfsh 0 rxfe_coil l=10n f0=5.8g", "xlifp ifp ifc rxfe_coil l=15n f0=644meg",
                                   "xlifn ifn ifc rxfe_coil l=15n f0=644meg"]


def test_a_missing_mixer_coil_fails(tmp_path, monkeypatch):
    top = tmp_path / "top.spice"
    top.write_text("xlifp ifp ifc rxfe_coil l=15n f0=644meg\nxlifn ifn ifc rxfe_coil l=15n f0=644meg\n")
    monkeypatch.setattr(model, "TOP", top)

    with pytest.raises(RuntimeError, match="xlrf"):
        model.mixer_coils()
