import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_params as mp  # noqa: E402


def test_figures_reads_plain_and_measure_lines():
    text = "if_amp              =  8.13387e-02\nivcc                =  -5.06e-03 from=  2.48e-08 to=  3.72e-08\n"
    assert mp.figures(text, ["if_amp", "ivcc"], "log") == {"if_amp": 8.13387e-02, "ivcc": -5.06e-03}


@pytest.mark.parametrize("text", ["if_amp = 1\n", "if_amp = 1\nivcc = 2\nif_amp = 3\n",
                                  "if_amp = 1\nivcc = nan\n", "if_amp = 1\nivcc = volts\n"])
def test_figures_missing_doubled_or_garbled_fail(text):
    with pytest.raises(ValueError):
        mp.figures(text, ["if_amp", "ivcc"], "log")


def test_slope_known_answer_and_sign():
    currents = {0: 2.0, 6: 3.0, 15: 4.0}
    rising = {code: 10 + 0.5 * 20 * math.log10(current / 3.0) for code, current in currents.items()}
    falling = {code: 10 - 0.25 * 20 * math.log10(current / 3.0) for code, current in currents.items()}
    assert mp.slope(currents, rising, 6) == pytest.approx(0.5, abs=1e-12)
    assert mp.slope(currents, falling, 6) == pytest.approx(-0.25, abs=1e-12)


def test_slope_needs_the_reference_and_distinct_currents():
    with pytest.raises(ValueError):
        mp.slope({0: 2.0, 15: 4.0}, {0: 1.0, 15: 2.0}, 6)
    with pytest.raises(ValueError):
        mp.slope({0: 3.0, 6: 3.0}, {0: 1.0, 6: 2.0}, 6)


def law(gain, intercept, level):
    return gain * level / math.sqrt(1 + 2 * (level / intercept) ** 2)


def test_compression_fit_recovers_gain_and_intercept():
    gain, intercept = mp.compression_fit(0.01, law(8.0, 0.2, 0.01), 0.06, law(8.0, 0.2, 0.06))
    assert gain == pytest.approx(8.0, rel=1e-9)
    assert intercept == pytest.approx(0.2, rel=1e-9)


def test_compression_fit_without_compression_and_in_wrong_order():
    gain, intercept = mp.compression_fit(0.01, 0.08, 0.06, 0.5)
    assert gain == pytest.approx(8.0)
    assert intercept == mp.NO_COMPRESSION_V
    with pytest.raises(ValueError):
        mp.compression_fit(0.06, 0.48, 0.01, 0.08)


def test_iip3_known_answer_and_order():
    assert mp.iip3_dbm(-36, 1.0, 1e-3) == pytest.approx(-6.0)
    assert mp.iip3_dbm(-36, 1e-3, 1.0) == pytest.approx(-66.0)
    with pytest.raises(ValueError):
        mp.iip3_dbm(-36, 1.0, 0.0)


def test_nf_of_noise_equal_to_the_source_is_3_db():
    source = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert mp.nf_db(source) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert mp.nf_db(2 * source) == pytest.approx(10 * math.log10(5), abs=1e-9)
    with pytest.raises(ValueError):
        mp.nf_db(0.0)


def test_current_slope_known_answer_and_sign():
    currents = {0: 2.0, 6: 3.0, 15: 4.0}
    rising = {code: 7.5 + 0.8 * (current - 3.0) for code, current in currents.items()}
    falling = {code: 7.5 - 0.3 * (current - 3.0) for code, current in currents.items()}
    assert mp.current_slope(currents, rising, 6) == pytest.approx(0.8, abs=1e-12)
    assert mp.current_slope(currents, falling, 6) == pytest.approx(-0.3, abs=1e-12)
    # a figure that doubles with the current is no unit slope in decibels
    doubled = {code: 2 * current for code, current in currents.items()}
    assert mp.current_slope(currents, doubled, 6) == pytest.approx(2.0, abs=1e-12)


def test_current_slope_needs_the_reference_and_distinct_currents():
    with pytest.raises(ValueError):
        mp.current_slope({0: 2.0, 15: 4.0}, {0: 1.0, 15: 2.0}, 6)
    with pytest.raises(ValueError):
        mp.current_slope({0: 3.0, 6: 3.0}, {0: 1.0, 6: 2.0}, 6)
    with pytest.raises(ValueError):
        mp.current_slope({0: 2.0, 6: 3.0}, {0: 1.0, 15: 2.0}, 6)


def points(lp_low, lp_high, hl_low, hl_high):
    return {("lp", 0): lp_low, ("lp", 6): 24.0, ("lp", 15): lp_high,
            ("hl", 0): hl_low, ("hl", 6): 13.0, ("hl", 15): hl_high}


def test_gain_error_picks_the_worst_point_in_both_orders():
    model = points(22.0, 26.0, 12.0, 14.0)
    assert mp.gain_error(model, points(22.3, 26.7, 12.1, 14.0)) == (pytest.approx(0.7), ("lp", 15))
    assert mp.gain_error(model, points(22.7, 26.3, 12.1, 14.0)) == (pytest.approx(0.7), ("lp", 0))
    assert mp.gain_error(model, points(22.1, 26.1, 11.4, 14.2)) == (pytest.approx(0.6), ("hl", 0))
    assert mp.gain_error(model, points(22.1, 26.1, 12.2, 13.4)) == (pytest.approx(0.6), ("hl", 15))


def test_gain_error_needs_the_same_points():
    model = points(22.0, 26.0, 12.0, 14.0)
    chain = points(22.0, 26.0, 12.0, 14.0)
    del chain["hl", 15]
    with pytest.raises(ValueError):
        mp.gain_error(model, chain)
    with pytest.raises(ValueError):
        mp.gain_error({}, {})


def parameters():
    values = {"code_ref": 6, "i_lna": {name: {code: base + 0.1 * code for code in mp.CODES}
                                       for name, base in (("lp", 2.4), ("hl", 6.5))}}
    for index, name in enumerate(mp.RANGES):
        values[name] = {key: 1.0 + position + 10 * index for position, key in enumerate(mp.SCALARS)}
    return values


def test_write_and_read_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    mp.write(path, parameters(), "made for a test")
    again = mp.read(path)
    assert again["code_ref"] == 6
    assert again["i_lna"]["hl"][15] == pytest.approx(8.0)
    assert again["hl"]["mixer_vip3_v"] == pytest.approx(21.0)
    assert again["lp"]["mixer_gain_slope"] == pytest.approx(10.0)
    assert again["hl"]["i_other_slope"] == pytest.approx(12.0)


@pytest.mark.parametrize("change", [("lp_nf_db 7", "lp_nf_db six"), ("code_ref 6\n", ""),
                                    ("i_lna_hl_15 8\n", ""), ("lp_nf_db 7", "lp_nf_db 7 8"),
                                    ("hl_mixer_gain_slope 20\n", ""), ("lp_i_other_slope 2", "lp_i_other_slop 2")])
def test_read_garbled_or_short_fails(tmp_path, change):
    path = tmp_path / "params.txt"
    mp.write(path, parameters(), "made for a test")
    text = path.read_text()
    assert change[0] in text
    path.write_text(text.replace(change[0], change[1]))
    with pytest.raises(ValueError):
        mp.read(path)


def law_runs(currents, gain_slope, intercept_slope, small=0.01, large=0.025):
    """Mixer runs that follow the model's own limiter, 10 (20 dB) and 0.2 V at 3 mA."""
    runs = {}
    for code, current in currents.items():
        ratio = current / 3.0
        gain, intercept = 10.0 * ratio ** gain_slope, 0.2 * ratio ** intercept_slope
        runs[code] = (small, law(gain, intercept, small), large, law(gain, intercept, large))
    return runs


def test_mixer_fit_recovers_both_slopes_and_signs():
    currents = {0: 2.0, 6: 3.0, 15: 4.0}
    gain, gain_slope, intercept, intercept_slope = mp.mixer_fit(currents, law_runs(currents, 0.9, -1.4), 6)
    assert (gain, gain_slope, intercept, intercept_slope) == (pytest.approx(10.0), pytest.approx(0.9),
                                                             pytest.approx(0.2), pytest.approx(-1.4))
    gain, gain_slope, intercept, intercept_slope = mp.mixer_fit(currents, law_runs(currents, -0.4, 0.7), 6)
    assert (gain_slope, intercept_slope) == (pytest.approx(-0.4), pytest.approx(0.7))


def test_mixer_fit_keeps_the_intercept_flat_past_the_law():
    currents = {0: 2.0, 6: 3.0, 15: 4.0}
    # at code 15 the larger level lies past its intercept, so the law gives no cubic term there
    runs = law_runs(currents, 0.9, -1.4)
    runs[15] = law_runs({15: 4.0}, 0.9, -1.4, small=0.1, large=0.25)[15]
    gain, gain_slope, intercept, intercept_slope = mp.mixer_fit(currents, runs, 6)
    assert intercept_slope == 0.0
    assert (gain, intercept) == (pytest.approx(10.0), pytest.approx(0.2))
    # each code's gain is the one that gives back its output at the chain's level under the flat 0.2 V
    needed = {}
    for code, current in currents.items():
        small_in, small_out = runs[code][:2]
        needed[code] = 20 * math.log10(small_out / small_in * math.sqrt(1 + 2 * (small_in / 0.2) ** 2))
    assert needed[15] < 20 + 0.9 * 20 * math.log10(4 / 3) - 1.4
    assert gain_slope == pytest.approx(mp.slope(currents, needed, 6), abs=1e-12)


def test_mixer_fit_of_a_linear_mixer():
    currents = {0: 2.0, 6: 3.0, 15: 4.0}
    runs = {code: (0.01, 0.1 * (current / 3.0) ** 0.5, 0.025, 0.25 * (current / 3.0) ** 0.5)
            for code, current in currents.items()}
    gain, gain_slope, intercept, intercept_slope = mp.mixer_fit(currents, runs, 6)
    assert (gain, gain_slope) == (pytest.approx(10.0), pytest.approx(0.5, abs=1e-6))
    assert (intercept, intercept_slope) == (mp.NO_COMPRESSION_V, 0.0)


def test_mixer_fit_needs_the_reference_code():
    currents = {0: 2.0, 6: 3.0, 15: 4.0}
    runs = law_runs(currents, 0.9, -1.4)
    del runs[6]
    with pytest.raises(ValueError):
        mp.mixer_fit(currents, runs, 6)
    with pytest.raises(ValueError):
        mp.mixer_fit({0: 2.0, 6: 3.0}, law_runs(currents, 0.9, -1.4), 6)
