import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_params as mp  # noqa: E402

MODEL = ROOT / "model" / "rxfe_model.sv"
EVAL = ROOT / "benches" / "model_eval.sv"

# round figures: lp 20 dB lna and 10 dB mixer, hl 8 dB and 12 dB
FIGURES = {
    "lp": {"i_other_ma": 4.0, "i_other_slope": 0.5, "lna_gain_db": 20.0, "lna_gain_slope": 0.5,
           "lna_iip3_dbm": -10.0, "lna_iip3_slope": -1.0, "nf_db": 1.5, "nf_slope": -0.1, "mixer_gain_db": 10.0,
           "mixer_gain_slope": 0.8, "mixer_vip3_v": 1000.0, "mixer_vip3_slope": 0.0},
    "hl": {"i_other_ma": 6.0, "i_other_slope": -0.25, "lna_gain_db": 8.0, "lna_gain_slope": 0.4,
           "lna_iip3_dbm": 5.0, "lna_iip3_slope": 0.0, "nf_db": 3.5, "nf_slope": 0.0, "mixer_gain_db": 12.0,
           "mixer_gain_slope": -0.3, "mixer_vip3_v": 0.3, "mixer_vip3_slope": 1.0},
}


def write_parameters(path):
    values = {"code_ref": 6, "i_lna": {"lp": {code: 2.0 * 1.05 ** code for code in mp.CODES},
                                       "hl": {code: 6.0 + 0.25 * code for code in mp.CODES}}, **FIGURES}
    mp.write(path, values, "test parameters")
    return values


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    path = tmp_path_factory.mktemp("model") / "model_eval.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(MODEL), str(EVAL)], check=True)
    return path


def evaluate(binary, parameters, code_lp, code_hl, rf_dbm):
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters}", f"+code_lp={code_lp}",
                             f"+code_hl={code_hl}", f"+rf_dbm={rf_dbm}"], capture_output=True, text=True)
    return result


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    names = [f"model_{name}_{figure}" for name in mp.RANGES
             for figure in ("gain_db", "small_gain_db", "i_lna_ma", "i_total_ma", "iip3_dbm", "nf_db")]
    return mp.figures(result.stdout, names, "model_eval")


def test_reference_code_figures(binary, tmp_path):
    path = tmp_path / "params.txt"
    values = write_parameters(path)
    found = figures(evaluate(binary, path, 6, 6, -80))
    assert found["model_lp_small_gain_db"] == pytest.approx(20 + 10 - 10 * math.log10(20), abs=1e-3)
    assert found["model_hl_small_gain_db"] == pytest.approx(8 + 12 - 10 * math.log10(20), abs=1e-3)
    assert found["model_lp_i_lna_ma"] == pytest.approx(values["i_lna"]["lp"][6], abs=1e-3)
    assert found["model_hl_i_total_ma"] == pytest.approx(6.0 + 1.5 + 6.0, abs=1e-3)
    assert found["model_lp_gain_db"] == pytest.approx(found["model_lp_small_gain_db"], abs=1e-3)
    assert found["model_lp_iip3_dbm"] == pytest.approx(-10.0, abs=1e-3)


def test_figures_follow_the_current_of_the_code(binary, tmp_path):
    path = tmp_path / "params.txt"
    write_parameters(path)
    found = figures(evaluate(binary, path, 15, 2, -80))
    lp_db = 20 * math.log10(1.05 ** 9)
    hl_db = 20 * math.log10(6.5 / 7.5)
    assert found["model_lp_small_gain_db"] == pytest.approx(30 - 13.0103 + (0.5 + 0.8) * lp_db, abs=1e-3)
    assert found["model_lp_iip3_dbm"] == pytest.approx(-10 - lp_db, abs=1e-3)
    assert found["model_lp_nf_db"] == pytest.approx(1.5 - 0.1 * lp_db, abs=1e-3)
    assert found["model_hl_small_gain_db"] == pytest.approx(20 - 13.0103 + (0.4 - 0.3) * hl_db, abs=1e-3)
    assert found["model_hl_i_lna_ma"] == pytest.approx(6.5, abs=1e-3)


def test_supply_current_follows_the_code(binary, tmp_path):
    path = tmp_path / "params.txt"
    values = write_parameters(path)
    found = figures(evaluate(binary, path, 15, 2, -80))
    lp_current, lp_reference = values["i_lna"]["lp"][15], values["i_lna"]["lp"][6]
    assert found["model_lp_i_total_ma"] == pytest.approx(
        lp_current + 4.0 + 0.5 * (lp_current - lp_reference), abs=1e-3)
    # hl falls 1 mA below the reference code, and its negative slope adds 0.25 mA to the rest
    assert found["model_hl_i_total_ma"] == pytest.approx(6.5 + 6.0 + 0.25, abs=1e-3)


def test_compression_at_the_lna_intercept(binary, tmp_path):
    path = tmp_path / "params.txt"
    write_parameters(path)
    # the limiter's 1 dB point lies 8.88 dB under the intercept; the lp mixer barely compresses
    found = figures(evaluate(binary, path, 6, 6, -10 - 8.88))
    assert found["model_lp_small_gain_db"] - found["model_lp_gain_db"] == pytest.approx(1.0, abs=0.02)


def test_compression_at_the_mixer_intercept(binary, tmp_path):
    path = tmp_path / "params.txt"
    write_parameters(path)
    # hl: 0.3 v at the mixer over 8 dB of lna gain, with the lna far below its intercept
    amplitude = 0.3 / 10 ** (8 / 20) * 10 ** (-8.88 / 20)
    rf_dbm = 10 * math.log10(amplitude ** 2 / 2 / 50 / 1e-3)
    found = figures(evaluate(binary, path, 6, 6, rf_dbm))
    lna_part = 10 * math.log10(1 + 2 * 10 ** ((rf_dbm - 5) / 10))
    assert found["model_hl_small_gain_db"] - found["model_hl_gain_db"] == pytest.approx(1.0 + lna_part, abs=0.02)


def test_mixer_intercept_follows_the_code(binary, tmp_path):
    path = tmp_path / "params.txt"
    write_parameters(path)
    # hl code 2 runs 1.25 dB below the reference current, and the mixer's intercept falls as much
    hl_db = 20 * math.log10(6.5 / 7.5)
    lna_db = 8 + 0.4 * hl_db
    intercept = 0.3 * 10 ** (hl_db / 20)
    amplitude = intercept / 10 ** (lna_db / 20) * 10 ** (-8.88 / 20)
    rf_dbm = 10 * math.log10(amplitude ** 2 / 2 / 50 / 1e-3)
    found = figures(evaluate(binary, path, 6, 2, rf_dbm))
    lna_part = 10 * math.log10(1 + 2 * 10 ** ((rf_dbm - 5) / 10))
    assert found["model_hl_small_gain_db"] - found["model_hl_gain_db"] == pytest.approx(1.0 + lna_part, abs=0.02)


def test_missing_parameter_file_stops_the_model(binary, tmp_path):
    result = evaluate(binary, tmp_path / "absent.txt", 6, 6, -40)
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


@pytest.mark.parametrize("change", [("lp_nf_db 1.5", "lp_nf_db 1.5x"), ("hl_mixer_vip3_v 0.3\n", ""),
                                    ("i_lna_lp_03", "i_lna_lp_3x"), ("code_ref 6", "code_ref 16"),
                                    ("lp_nf_db 1.5", "lp_nf_db nan"), ("lp_nf_db 1.5", "lp_nf_db 1.5 2"),
                                    ("lp_mixer_gain_slope 0.8\n", ""), ("hl_i_other_slope -0.25\n", ""),
                                    ("hl_mixer_vip3_slope 1", "hl_mixer_vip3_slope one"),
                                    ("lp_i_other_slope", "lp_i_other_slop")])
def test_garbled_or_short_parameter_file_stops_the_model(binary, tmp_path, change):
    path = tmp_path / "params.txt"
    write_parameters(path)
    text = path.read_text()
    assert change[0] in text
    path.write_text(text.replace(change[0], change[1]))
    result = evaluate(binary, path, 6, 6, -40)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


@pytest.mark.parametrize("key", ["lp_mixer_gain_slope", "hl_i_other_slope", "hl_mixer_vip3_slope"])
def test_missing_slope_is_named(binary, tmp_path, key):
    path = tmp_path / "params.txt"
    write_parameters(path)
    lines = [line for line in path.read_text().splitlines() if line.split()[0] != key]
    path.write_text("\n".join(lines) + "\n")
    result = evaluate(binary, path, 6, 6, -40)
    assert result.returncode != 0
    assert f"has no {key}" in result.stdout + result.stderr


def test_compression_record_finds_the_lna_limit(tmp_path):
    path = tmp_path / "params.txt"
    write_parameters(path)
    binary = tmp_path / "model_compression.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(ROOT / "benches" / "model_compression.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={path}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    found = mp.figures(result.stdout, ["p1db_lp_code6_dbm", "p1db_hl_code6_dbm"], "model_compression")
    # lp: the lna alone limits, 8.88 dB under its intercept, on a 0.05 dB grid
    assert found["p1db_lp_code6_dbm"] == pytest.approx(-10 - 8.88, abs=0.06)
    # hl: the mixer limits at 0.3 v behind 8 dB of lna gain, the lna adding a little
    assert -17.8 < found["p1db_hl_code6_dbm"] < -17.25
