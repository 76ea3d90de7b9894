import importlib.util
import math
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("density", ROOT / "scripts" / "density.py")
density = importlib.util.module_from_spec(SPEC)
sys.modules["density"] = density
SPEC.loader.exec_module(density)

# columns: VBE IC K MSG fT NFmin Re(Zopt) Im(Zopt) Rn
# NFmin is least at 100 uA and fT peaks at 2 mA. K, MSG, Re(Zopt) and Rn
# have their extrema elsewhere, so a wrong column moves a pick.
SWEEP = """\
row 0.72 1e-05 0.30 3.0 1.0e10 0.60 1300 5800 1700
row 0.75 3e-05 0.10 9.0 3.0e10 0.40 2500 5500 600
row 0.78 1e-04 0.06 40 9.0e10 0.30 3600 4500 330
row 0.82 3e-04 0.05 100 2.0e11 0.45 3900 2300 220
row 0.86 1e-03 0.04 200 3.0e11 0.80 2000 500 160
row 0.92 2e-03 0.045 280 3.3e11 1.20 1300 220 150
row 0.98 4e-03 0.09 300 2.8e11 1.60 700 70 130
"""

# NFmin least at 300 uA, fT peak at 1 mA
SHIFTED = """\
row 0.72 1e-05 0.30 3.0 1.0e10 0.90 1300 5800 1700
row 0.75 3e-05 0.10 9.0 3.0e10 0.70 2500 5500 600
row 0.78 1e-04 0.06 40 9.0e10 0.50 3600 4500 330
row 0.82 3e-04 0.05 100 2.0e11 0.35 3900 2300 220
row 0.86 1e-03 0.04 200 3.4e11 0.80 2000 500 160
row 0.92 2e-03 0.045 280 3.3e11 1.20 1300 220 150
row 0.98 4e-03 0.09 300 2.8e11 1.60 700 70 130
"""


def printing(text):
    return f"printf '%s' '{text}'\n"


def write_fake_ngspice(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + body)
    program.chmod(0o755)


def fake_pdk(root):
    models = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (models / "models").mkdir(parents=True)
    (models / "models" / "cornerHBT.lib").write_text("* stub\n")
    (models / "osdi").mkdir()
    for name in density.OSDI_MODELS:
        (models / "osdi" / name).write_text("")
    return root


def run_main(tmp_path, monkeypatch, ngspice_body=None, deck=None):
    monkeypatch.setenv("PDK_ROOT", str(fake_pdk(tmp_path / "pdk")))
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    if ngspice_body is not None:
        write_fake_ngspice(bin_folder, ngspice_body)
    monkeypatch.setenv("PATH", str(bin_folder))
    return density.main(["--deck", str(deck or ROOT / "benches" / "density.sp"),
                         "--build", str(tmp_path / "build"),
                         "--plot", str(tmp_path / "density.png")])


def test_picks_known_answer():
    picks = density.pick(density.parse_rows(SWEEP))

    assert picks.lp.ic == 1e-4
    assert picks.peak.ic == 2e-3
    assert picks.lp.density == pytest.approx(1.5873016, rel=1e-6)
    assert picks.peak.density == pytest.approx(31.746032, rel=1e-6)
    assert picks.hl_max_density == pytest.approx(25.396825, rel=1e-6)


def test_picks_follow_their_own_columns():
    picks = density.pick(density.parse_rows(SHIFTED))

    assert picks.lp.ic == 3e-4
    assert picks.peak.ic == 1e-3
    assert picks.hl_max_density == pytest.approx(12.698413, rel=1e-6)


@pytest.mark.parametrize("text", [SWEEP, SHIFTED])
def test_picks_do_not_depend_on_row_order(text):
    rows = density.parse_rows(text)
    shuffled = rows[:]
    random.Random(5).shuffle(shuffled)

    assert density.pick(rows[::-1]) == density.pick(rows)
    assert density.pick(shuffled) == density.pick(rows)


def test_lp_at_area():
    picks = density.pick(density.parse_rows(SWEEP))

    current, resistance = density.lp_at_area(picks, 40)

    assert current == pytest.approx(4.0e-3)
    assert resistance == pytest.approx(90.0)


def test_max_gain_names_mag_and_msg():
    stable = density.Row(0.8, 1e-4, 1.25, 10.0, 1e11, 0.3, 50, 0, 20)
    unstable = stable._replace(k=0.5)

    assert density.max_gain(stable) == (pytest.approx(10 * math.log10(5.0)), "MAG")
    assert density.max_gain(unstable) == (pytest.approx(10.0), "MSG")


@pytest.mark.parametrize("column", ["nfmin", "ft"])
@pytest.mark.parametrize("reverse", [False, True])
def test_extremum_on_sweep_edge_fails(column, reverse):
    rows = density.parse_rows(SWEEP)
    values = [getattr(row, column) for row in rows]
    ramp = sorted(values, reverse=(column == "nfmin") != reverse)
    rows = [row._replace(**{column: value}) for row, value in zip(rows, ramp)]

    with pytest.raises(ValueError, match="sweep edge"):
        density.pick(rows)


@pytest.mark.parametrize("line", [
    "row 0.78 1e-04 0.06 40 9.0e10 abc 3600 4500 330",
    "row 0.78 1e-04 0.06 40 9.0e10 0.30 3600 4500",
    "row 0.78 1e-04 0.06 40 9.0e10 nan 3600 4500 330",
    "row 0.78 -1e-04 0.06 40 9.0e10 0.30 3600 4500 330",
])
def test_garbled_row_fails(line):
    with pytest.raises(ValueError):
        density.parse_rows(SWEEP + line + "\n")


def test_no_rows_fails():
    with pytest.raises(ValueError, match="no sweep rows"):
        density.parse_rows("Note: Simulation executed from .control section\n")


def test_too_few_rows_fail():
    with pytest.raises(ValueError):
        density.pick(density.parse_rows(SWEEP)[:2])


def test_missing_deck_fails(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, "exit 0\n", deck=tmp_path / "absent.sp") == 1
    assert "deck not found" in capsys.readouterr().err


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch) == 1
    assert "ngspice not found" in capsys.readouterr().err
    assert not (tmp_path / "build" / "density.csv").exists()


def test_failing_ngspice_fails(tmp_path, monkeypatch):
    body = printing(SWEEP) + "exit 1\n"
    assert run_main(tmp_path, monkeypatch, body) == 1
    assert not (tmp_path / "density.png").exists()


def test_ngspice_error_line_fails(tmp_path, monkeypatch, capsys):
    body = printing(SWEEP + "Error: no such vector icv\n")
    assert run_main(tmp_path, monkeypatch, body) == 1
    assert "no such vector" in capsys.readouterr().err


def test_garbled_ngspice_output_fails(tmp_path, monkeypatch):
    body = printing("row 0.78 1e-04 0.06 40 9.0e10 0.3O 3600 4500 330\n")
    assert run_main(tmp_path, monkeypatch, body) == 1


def test_short_sweep_fails(tmp_path, monkeypatch, capsys):
    short = "".join(SWEEP.splitlines(keepends=True)[1:6])
    body = printing(short)
    assert run_main(tmp_path, monkeypatch, body) == 1
    assert "short of" in capsys.readouterr().err


def test_sweep_is_written(tmp_path, monkeypatch, capsys):
    body = printing(SWEEP)

    assert run_main(tmp_path, monkeypatch, body) == 0

    wrapper = (tmp_path / "build" / "tt" / "density.sp").read_text().splitlines()
    assert wrapper[1].endswith("cornerHBT.lib hbt_typ")
    assert wrapper[2] == ".temp 27"
    marks = [line.split(",")[2] + " " + line.split(",")[-1]
             for line in (tmp_path / "build" / "density.csv").read_text().splitlines()
             if line.endswith(("LP", "fT_peak"))]
    assert marks == ["100 LP", "2000 fT_peak"]
    assert (tmp_path / "density.png").stat().st_size > 0
    table = capsys.readouterr().out.splitlines()
    assert table[2].split()[:3] == ["tt", "1.587", "100.0"]


def test_chosen_biases_of_forty_units():
    biases = density.chosen_biases(40)

    assert biases["LP"] == (pytest.approx(75e-6), pytest.approx(1.1905, abs=1e-4))
    assert biases["HL"] == (pytest.approx(200e-6), pytest.approx(3.1746, abs=1e-4))


def test_chosen_biases_follow_the_units():
    assert density.chosen_biases(20)["LP"][0] == pytest.approx(150e-6)


def test_at_density_interpolates_over_log_density():
    rows = density.parse_rows(SWEEP)
    middle = math.sqrt(rows[2].density * rows[3].density)

    assert density.at_density(rows, rows[3].density, "nfmin") == pytest.approx(0.45)
    assert density.at_density(rows, middle, "nfmin") == pytest.approx(0.375)
    assert density.at_density(rows[::-1], middle, "ft") == pytest.approx(1.45e11)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_at_density_outside_the_sweep_fails(factor):
    rows = density.parse_rows(SWEEP)
    edge = rows[0].density if factor < 1 else rows[-1].density

    with pytest.raises(ValueError, match="outside the sweep"):
        density.at_density(rows, edge * factor, "nfmin")
