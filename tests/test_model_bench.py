import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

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
