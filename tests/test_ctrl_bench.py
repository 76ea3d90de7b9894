import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "ctrl_bench.sh"
BENCH = ROOT / "benches" / "ctrl_bench.sv"
RTL = ROOT / "rtl" / "rxfe_ctrl.sv"
KNOWN = ROOT / "tests" / "cases" / "ctrl_params_known.txt"
FAULT = ROOT / "tests" / "cases" / "fault_ctrl_frame_length.patch"
NAMES = ["failures", "checks", "code_lp", "i_lp_ma", "code_hl", "i_hl_ma"]


def run_bench(tmp_path, *arguments, script=SCRIPT):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")}
    return subprocess.run(["bash", str(script), *map(str, arguments)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in pairs] == NAMES, result.stdout
    return {name: float(value) for name, value in pairs}


def test_bench_passes_at_typical(tmp_path):
    values = figures(run_bench(tmp_path))
    assert values["failures"] == 0
    assert values["checks"] >= 16


def test_keeps_nearest_codes(tmp_path):
    # the lp code lies below its target and the hl code above
    values = figures(run_bench(tmp_path, RTL, KNOWN))
    assert values["failures"] == 0
    assert values["checks"] >= 16
    assert (values["code_lp"], values["i_lp_ma"]) == (9, 2.98)
    assert (values["code_hl"], values["i_hl_ma"]) == (4, 8.01)


def test_frame_length_fault_is_counted(tmp_path):
    project = tmp_path / "project"
    (project / "rtl").mkdir(parents=True)
    shutil.copy(RTL, project / "rtl")
    subprocess.run(["patch", "-p1", "--batch", "--quiet", "-i", str(FAULT)], cwd=project,
                   check=True, timeout=30)

    values = figures(run_bench(tmp_path, project / "rtl" / "rxfe_ctrl.sv", KNOWN))

    assert values["failures"] > 0


def test_swapped_address_is_counted(tmp_path):
    text = RTL.read_text()
    lp, hl = "load && !shift[4]", "load && shift[4]"
    assert text.count(lp) == 1 and text.count(hl) == 1
    rtl = tmp_path / "rxfe_ctrl.sv"
    rtl.write_text(text.replace(lp, "LP").replace(hl, lp).replace("LP", hl))

    values = figures(run_bench(tmp_path, rtl, KNOWN))

    # trim and current of every code in both ranges
    assert values["failures"] >= 64


def test_unknown_trim_is_counted(tmp_path):
    text = RTL.read_text()
    assert text.count("code_lp <= ResetCode;") == 1
    rtl = tmp_path / "rxfe_ctrl.sv"
    rtl.write_text(text.replace("code_lp <= ResetCode;", "code_lp <= 'x;"))

    values = figures(run_bench(tmp_path, rtl, KNOWN))

    # trim and current in the lp range after reset, after the empty sload and the next frame
    assert values["failures"] == 6


def test_missing_parameter_file_fails(tmp_path):
    result = run_bench(tmp_path, RTL, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_garbled_parameter_file_fails(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(KNOWN.read_text().replace("i_lna_lp_09 2.98", "i_lna_lp_09 n/a"))

    result = run_bench(tmp_path, RTL, params)

    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_missing_rtl_fails(tmp_path):
    result = run_bench(tmp_path, tmp_path / "absent.sv", KNOWN)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_doubled_result_line_fails(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    shutil.copy(SCRIPT, benches)
    text = BENCH.read_text()
    line = '        $display("checks = %0d", checks);\n'
    assert text.count(line) == 1
    (benches / "ctrl_bench.sv").write_text(text.replace(line, line * 2))

    result = run_bench(tmp_path, RTL, KNOWN, script=benches / "ctrl_bench.sh")

    assert result.returncode != 0
    assert "expected one checks line" in result.stderr
