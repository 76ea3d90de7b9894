import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.I)


@dataclass
class Run:
    returncode: int
    log: str
    figures: dict

    @property
    def clean(self):
        return self.returncode == 0 and not any(ERROR.match(line) for line in self.log.splitlines())


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return figures


def case_text(name, edits=()):
    """A case deck with its includes made absolute and each edit applied at exactly one place."""
    text = (CASES / name).read_text().replace("../../benches/", f"{BENCHES}/")
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} is not in {name} exactly once"
        text = text.replace(old, new)
    return text


def run_deck(tmp_path, text):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found")
    folder = tmp_path / "run"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    (folder / "case.sp").write_text(text)
    done = subprocess.run([ngspice, "-b", "case.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    log = done.stdout + done.stderr
    return Run(done.returncode, log, read_figures(done.stdout))


def run_case(tmp_path, name, edits=()):
    return run_deck(tmp_path, case_text(name, edits))


def assert_no_figures(run, names):
    """The run fails or prints none of the named figures."""
    printed = [name for name in names if name in run.figures]
    assert run.returncode != 0 or not printed, run.log[-3000:]


# each bench, its measurement, its known-answer deck and the lines that both decks
# share, so that the case is driven like the bench
DECKS = [
    ("chain_lp.sp", "meas/if_bin.inc", "meas_if_bin.sp", [r"^\.tran "]),
    ("lna_noise.sp", "meas/nf.inc", "meas_nf.sp", [r"^vsrc ", r"^rsrc "]),
    ("lna_iip3.sp", "meas/iip3.inc", "meas_iip3.sp", [r"^vtone1 ", r"^vtone2 ", r"^rsrc ", r"^\.tran "]),
    ("lna_sp.sp", "meas/sparam.inc", "meas_sparam.sp", [r"^v1 ", r"^v2 "]),
    ("mixer2_alone.sp", "meas/iq_bin.inc", "meas_iq_bin.sp", [r"^\.param fbb=", r"^\.tran "]),
    ("if_load.sp", "meas/if_admittance.inc", "meas_if_admittance.sp", [r"^vifp ", r"^vifn "]),
]


def deck_lines(path, pattern):
    return [line.split() for line in path.read_text().splitlines() if re.match(pattern, line)]


@pytest.mark.parametrize("bench, include, case, shared", DECKS)
def test_bench_and_case_include_the_measurement(bench, include, case, shared):
    lines = (BENCHES / bench).read_text().splitlines()

    assert (BENCHES / include).is_file()
    assert lines[-2:] == [f".include {include}", ".end"]
    assert f".include ../../benches/{include}" in (CASES / case).read_text().splitlines()


@pytest.mark.parametrize("bench, include, case, shared", DECKS)
def test_case_is_driven_like_its_bench(bench, include, case, shared):
    for pattern in shared:
        theirs = deck_lines(BENCHES / bench, pattern)
        assert len(theirs) == 1, pattern
        assert deck_lines(CASES / case, pattern) == theirs, pattern


def test_noise_case_sweeps_like_its_bench():
    theirs = deck_lines(BENCHES / "lna_noise.sp", r"^\.noise ")
    ours = deck_lines(CASES / "meas_nf.sp", r"^\.noise ")

    assert len(theirs) == len(ours) == 1
    assert ours[0][0] == theirs[0][0] and ours[0][2:] == theirs[0][2:]


def test_figures_are_read_from_meas_and_echo_lines():
    text = ("if_amp_mv           =  1.00000e+02\n"
            "ifc                 =  1.2e-10 from=  1.5e-08 to=  2.8e-08\n"
            "s11_lp_db = $s11_0\n"
            "level 20m: pin -30 dBm, iip3 low -2.7 high -2.7\n")

    assert read_figures(text) == {"if_amp_mv": 100.0, "ifc": 1.2e-10}


def test_missing_case_edit_fails():
    with pytest.raises(AssertionError, match="exactly once"):
        case_text("meas_nf.sp", [("no such line", "")])
