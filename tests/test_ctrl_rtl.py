import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "rxfe_ctrl.sv"
SERIAL_TB = ROOT / "tests" / "cases" / "ctrl_serial_tb.sv"
FRAME_TB = ROOT / "tests" / "cases" / "ctrl_frame_tb.sv"
NO_LATCH = "select -assert-none t:$*latch* t:$_DLATCH*"


def run_tb(tmp_path, bench, rtl=RTL):
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(bench)],
                   cwd=ROOT, check=True, timeout=60)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return [line for line in result.stdout.splitlines() if line.startswith("failures")]


def mutant(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    rtl = tmp_path / "rxfe_ctrl.sv"
    rtl.write_text(text.replace(old, new))
    return rtl


def synthesize(rtl):
    return subprocess.run(["yosys", "-q", "-p",
                           f"read_slang {rtl}; synth -top rxfe_ctrl; {NO_LATCH}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_serial_writes_select_trim(tmp_path):
    assert run_tb(tmp_path, SERIAL_TB) == ["failures = 0"]


def test_only_five_bit_frames_load(tmp_path):
    assert run_tb(tmp_path, FRAME_TB) == ["failures = 0"]


@pytest.mark.parametrize("old, new", [
    # count wraps at eight, so thirteen bits pass
    ("else if (bit_count != 3'd7)\n", "else\n"),
    # toggle on every sload, so an empty sload hides the next frame's start
    ("else if (frame_ack == frame_toggle)\n            frame_toggle", "else\n            frame_toggle"),
    # no frame check
    ("assign load = (frame_ack == frame_toggle) && (bit_count == FrameBits);",
     "assign load = 1'b1;"),
])
def test_frame_slips_are_counted(tmp_path, old, new):
    lines = run_tb(tmp_path, FRAME_TB, mutant(tmp_path, old, new))
    assert len(lines) == 1 and lines[0] != "failures = 0", lines


def test_synthesizes_without_latches():
    result = synthesize(RTL)
    assert result.returncode == 0, result.stdout + result.stderr


def test_latch_fails_synthesis_check(tmp_path):
    rtl = mutant(tmp_path, "assign load = (frame_ack",
                 "always_latch if (!sclk) load = (frame_ack")
    result = synthesize(rtl)
    assert result.returncode != 0
    assert "Assertion failed" in result.stdout + result.stderr
