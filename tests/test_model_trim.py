import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_params as mp  # noqa: E402
import model_trim  # noqa: E402

NOMINAL = {code: 2.4 + 0.1 * code for code in range(16)}


def test_fit_known_gain_and_offset():
    sample = {code: 1.02 * current + 0.05 for code, current in NOMINAL.items()}
    gain, offset, residual = model_trim.fit(NOMINAL, sample)
    assert gain == pytest.approx(1.02)
    assert offset == pytest.approx(0.05)
    assert residual == pytest.approx(0.0, abs=1e-9)
    gain, offset, _ = model_trim.fit(sample, NOMINAL)
    assert gain == pytest.approx(1 / 1.02)


def test_fit_needs_matching_codes():
    with pytest.raises(ValueError):
        model_trim.fit(NOMINAL, {code: NOMINAL[code] for code in range(15)})


def test_statistics_known_spread():
    fits = [(1.0 + 0.01 * sign, 0.02 * sign, 0.001) for sign in (1, -1) * 6]
    figures = model_trim.statistics(fits)
    assert figures["gain"] == pytest.approx(1.0)
    assert figures["sigma_gain"] == pytest.approx(0.01 * (12 / 11) ** 0.5)
    assert figures["correlation"] == pytest.approx(1.0)
    assert figures["residual"] == pytest.approx(0.001)
    figures = model_trim.statistics([(1.0 + 0.01 * sign, -0.02 * sign, 0.001) for sign in (1, -1) * 6])
    assert figures["correlation"] == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        model_trim.statistics(fits[:5])


def write_sweep(folder, scale):
    folder.mkdir(parents=True)
    lines = [f"trim_point sweep {name} {code} 27 1.5 {scale * current * 1e-3:.6g} 3e-06 0.02 0.02"
             for name, base in (("lp", 0), ("hl", 4)) for code, current in NOMINAL.items() for current in [current + base]]
    (folder / "trim_sweep.log").write_text("\n".join(lines) + "\n")


def test_main_reads_run_folders(tmp_path, capsys):
    write_sweep(tmp_path / "tt", 1.0)
    for sample in range(12):
        write_sweep(tmp_path / f"tt_sample_{sample + 1}", 1.0 + (0.01 if sample % 2 else -0.01))
    assert model_trim.main([str(tmp_path)]) == 0
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert "+lp_gain=1 " in last and "+hl_sigma_gain=0.01" in last


def test_main_fails_on_a_garbled_sweep(tmp_path):
    write_sweep(tmp_path / "tt", 1.0)
    for sample in range(12):
        write_sweep(tmp_path / f"tt_sample_{sample + 1}", 1.0)
    log = tmp_path / "tt_sample_3" / "trim_sweep.log"
    log.write_text(log.read_text().replace("trim_point sweep hl 4", "trim_point sweep hl four"))
    with pytest.raises(ValueError):
        model_trim.main([str(tmp_path)])


def test_record_without_spread_keeps_the_nominal_errors(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    values = {"code_ref": 6, "i_lna": {"lp": {code: 2.5 + 0.07 * code for code in mp.CODES},
                                       "hl": {code: 6.6 + 0.2 * code for code in mp.CODES}}}
    for name in mp.RANGES:
        values[name] = {key: 1.0 for key in mp.SCALARS}
    parameters = tmp_path / "params.txt"
    mp.write(parameters, values, "test parameters")
    binary = tmp_path / "model_trim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "rxfe_model.sv"),
                    str(ROOT / "benches" / "model_trim.sv")], check=True)
    spread = [f"+{name}_{key}={value}" for name in mp.RANGES for key, value in
              (("gain", 1), ("sigma_gain", 0), ("offset", 0), ("sigma_offset", 0), ("correlation", 0),
               ("residual", 0))]
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters}", "+samples=100", "+seed=1",
                             *spread], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    found = mp.figures(result.stdout, ["trim_lp_worst_pct", "untrimmed_lp_worst_pct", "trim_hl_worst_pct",
                                       "untrimmed_hl_worst_pct", "trim_lp_outside_6pct"], "model_trim")
    # lp code 7 gives 2.99 mA, hl code 7 gives 8.0 mA; code 6 gives 2.92 and 7.8 mA
    assert found["trim_lp_worst_pct"] == pytest.approx(100 * 0.01 / 3, abs=1e-3)
    assert found["trim_hl_worst_pct"] == pytest.approx(0.0, abs=1e-3)
    assert found["untrimmed_lp_worst_pct"] == pytest.approx(100 * 0.08 / 3, abs=1e-3)
    assert found["untrimmed_hl_worst_pct"] == pytest.approx(100 * 0.2 / 8, abs=1e-3)
    assert found["trim_lp_outside_6pct"] == 0


def test_record_stops_without_its_spread(tmp_path):
    binary = tmp_path / "model_trim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "rxfe_model.sv"),
                    str(ROOT / "benches" / "model_trim.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={ROOT / 'model' / 'params_tt.txt'}",
                             "+samples=100", "+seed=1"], capture_output=True, text=True)
    assert result.returncode != 0
