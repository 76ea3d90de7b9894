import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plot_gain", ROOT / "scripts" / "plot_gain.py")
plot_gain = importlib.util.module_from_spec(SPEC)
sys.modules["plot_gain"] = plot_gain
SPEC.loader.exec_module(plot_gain)

FIXTURE = ROOT / "tests" / "cases" / "gain_band_temp_values.csv"
SCHEMATIC = ROOT / "ip" / "rxfe_lna_core.spice"
EXTRACTED = """\
.subckt rxfe_lna_core vcclna vcc gnd rfin lgin base emit lna_out iref range trim3 trim2 trim1 trim0 vb vbr vblo bp
xq1a lna_out base emit gnd npn13G2 nx=4
c1 base gnd 1.2f
.ends rxfe_lna_core
"""


def fixture_lines():
    return FIXTURE.read_text().splitlines()


def test_known_grid():
    points, corner, netlist = plot_gain.read_points(FIXTURE.read_text())

    assert corner == "tt"
    assert netlist == "schematic"
    assert len(points) == 9
    assert points[(5742.0, -40.0)] == 29.5
    assert points[(5796.0, 27.0)] == 25.0
    assert points[(5850.0, 85.0)] == 21.75


def test_order_of_rows_does_not_matter():
    lines = fixture_lines()
    backward = "\n".join([lines[0]] + lines[1:][::-1]) + "\n"

    assert plot_gain.read_points(backward) == plot_gain.read_points(FIXTURE.read_text())


@pytest.mark.parametrize("text,value", [("638meg", 638e6), ("5.8g", 5.8e9), ("638m", 0.638), ("1e3", 1000.0),
                                        ("-40.0", -40.0), ("2.5MEG", 2.5e6)])
def test_spice_numbers(text, value):
    assert plot_gain.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "638mhz", "", "1.2.3"])
def test_bad_spice_numbers_fail(text):
    with pytest.raises(ValueError):
        plot_gain.spice_number(text)


def edited(old, new):
    return FIXTURE.read_text().replace(old, new)


@pytest.mark.parametrize("text", [
    edited("row,where,value,unit,netlist", "row,where,value,unit"),
    edited("29.5,dB,schematic", "29.5,dB"),
    edited("29.5,dB", "abc,dB"),
    edited("29.5,dB", "nan,dB"),
    edited("29.5,dB", "29.5,V"),
    edited("fif=638meg temp=-40.0", "fif=638meg"),
    edited("fif=638meg temp=-40.0", "temp=-40.0 fif=638meg temp=27.0"),
    edited("tt fif=650meg temp=85.0", "tt fif=650meg temp=27.0"),
    edited("tt fif=650meg temp=85.0", "ss_hot fif=650meg temp=85.0"),
    edited("band_gain,tt fif=650meg temp=85.0,21.75,dB,schematic\n", ""),
    edited("band_gain", "gain"),
    "",
], ids=["header", "short", "word", "nan", "unit", "no_temp", "twice_in_where", "duplicate", "two_corners",
        "hole", "no_rows", "empty"])
def test_garbled_values_fail(text):
    with pytest.raises(ValueError):
        plot_gain.read_points(text)


def run_folder(tmp_path, cores, extraction=True):
    """A signoff output folder with the fixture's values and one cells.spice per core body."""
    (tmp_path / "spec").mkdir(parents=True)
    if extraction:
        (tmp_path / "cells" / "rxfe_lna_core").mkdir(parents=True)
        (tmp_path / "cells" / "rxfe_lna_core" / "flat.spice").write_text(EXTRACTED)
    (tmp_path / "spec" / "values.csv").write_text(FIXTURE.read_text())
    for index, core in enumerate(cores):
        folder = tmp_path / "spec" / "band" / f"tt_run_{index}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* cells\n" + core + ".subckt other a b\nr1 a b 1k\n.ends other\n")
    return tmp_path


def test_core_netlist_kinds(tmp_path):
    schematic = SCHEMATIC.read_text()

    assert plot_gain.core_netlist(run_folder(tmp_path / "a", [EXTRACTED, EXTRACTED]), SCHEMATIC) == "extracted"
    assert plot_gain.core_netlist(run_folder(tmp_path / "b", [schematic]), SCHEMATIC) == "schematic"


@pytest.mark.parametrize("cores", [[], ["* no core\n"], [EXTRACTED, SCHEMATIC.read_text()]],
                         ids=["no_runs", "no_core", "mixed"])
def test_unclear_core_fails(tmp_path, cores):
    with pytest.raises(ValueError):
        plot_gain.core_netlist(run_folder(tmp_path, cores), SCHEMATIC)


def test_changed_core_without_extraction_fails(tmp_path):
    with pytest.raises(ValueError):
        plot_gain.core_netlist(run_folder(tmp_path, [EXTRACTED], extraction=False), SCHEMATIC)


def test_limit_from_config(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "other"\nmin = 3\n\n[[spec]]\nname = "band_gain"\nmin = 14\n')

    assert plot_gain.limit_from(config) == 14.0
    with pytest.raises(ValueError):
        plot_gain.limit_from(config, row="absent")


def run_script(values, output, *extra):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_gain.py"), str(values), str(output),
                           "--run", "make gain-plot", *extra], cwd=ROOT, capture_output=True, text=True)


def test_plot_of_the_extracted_core(tmp_path):
    from PIL import Image

    run = run_folder(tmp_path, [EXTRACTED])
    output = tmp_path / "gain.png"
    result = run_script(run / "spec" / "values.csv", output)

    assert result.returncode == 0, result.stderr
    assert "5850 MHz 85 C: 21.750 dB" in result.stdout
    assert output.stat().st_size < 60_000
    assert Image.open(output).size == (600, 400)


def test_schematic_core_is_refused(tmp_path):
    run = run_folder(tmp_path, [SCHEMATIC.read_text()])
    output = tmp_path / "gain.png"
    result = run_script(run / "spec" / "values.csv", output)

    assert result.returncode != 0
    assert not output.exists()


def test_missing_values_fail(tmp_path):
    output = tmp_path / "gain.png"
    result = run_script(tmp_path / "absent.csv", output)

    assert result.returncode != 0
    assert not output.exists()
