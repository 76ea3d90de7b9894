import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "strap_netlist.py"
CASE = ROOT / "tests" / "cases" / "strap_extracted.spice"
SPEC = importlib.util.spec_from_file_location("strap_netlist", SCRIPT)
strap = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(strap)

FIGURES = {"emit": {"effective_ohm": 0.061, "to_farthest_ohm": 0.33},
           "base": {"effective_ohm": 0.1, "to_farthest_ohm": 0.54}}


def elements(text):
    return {line.split()[0].lower(): line.lower().split()[1:] for line in text.splitlines()
            if line and line[0] not in "*.+"}


def run(tmp_path, *extra, figures=FIGURES, case=CASE):
    straps = tmp_path / "straps.json"
    straps.write_text(json.dumps(figures))
    out = tmp_path / "out" / "core.spice"
    strap.main([str(case), str(straps), str(out), *extra])
    return out.read_text()


# known netlist

def test_q1_units_move_behind_the_straps(tmp_path):
    found = elements(run(tmp_path))

    assert found["x95"][:4] == ["xlna_c1", "base_q1", "emit_q1", "gnd"]
    assert found["x96"][:4] == ["xlna_c1", "base_q1", "emit_q1", "gnd"]
    assert found["rstrap_emit"] == ["emit", "emit_q1", "0.061"]
    assert found["rstrap_base"] == ["base", "base_q1", "0.1"]


def test_other_devices_stay_on_the_ports(tmp_path):
    found = elements(run(tmp_path))

    assert found["x1"][:3] == ["xlna_bhl", "range", "emit"]
    assert found["x23"][:2] == ["base", "xlna_bhl"]
    assert found["x110"][:4] == ["lna_out", "xlna_b2", "xlna_c1", "gnd"]
    assert found["x94"][:4] == ["xbias_crep", "bp", "xbias_erep", "gnd"]
    assert found["cw1"] == ["base", "emit", "9.31822e-15"]


def test_resistors_sit_inside_the_subcircuit(tmp_path):
    lines = run(tmp_path).splitlines()

    ends = next(k for k, line in enumerate(lines) if line.startswith(".ends"))
    assert lines[ends - 2].startswith("rstrap_emit") and lines[ends - 1].startswith("rstrap_base")


def test_farthest_figure_and_overrides(tmp_path):
    found = elements(run(tmp_path, "--figure", "to_farthest_ohm"))
    assert found["rstrap_emit"][2] == "0.33" and found["rstrap_base"][2] == "0.54"

    found = elements(run(tmp_path, "--emit", "6.4", "--base", "36"))
    assert found["rstrap_emit"][2] == "6.4" and found["rstrap_base"][2] == "36"


def test_configuration_names_the_copy(tmp_path):
    toml = tmp_path / "cfg" / "rxfe.toml"

    run(tmp_path, "--config", str(toml), "signoff/rxfe.toml")

    text = toml.read_text()
    assert 'include = "signoff/rxfe.toml"' in text
    assert 'name = "rxfe_lna_core"' in text
    assert f'extracted = "{tmp_path / "out" / "core.spice"}"' in text


# broken input

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        run(tmp_path, case=tmp_path / "none.spice")


@pytest.mark.parametrize("figures", [{"emit": FIGURES["emit"]}, {"emit": {}, "base": {}}, "garbled"])
def test_missing_or_garbled_figures_fail(tmp_path, figures):
    with pytest.raises(SystemExit):
        run(tmp_path, figures=figures)


@pytest.mark.parametrize("value", ["0", "-1"])
def test_resistance_must_be_positive(tmp_path, value):
    with pytest.raises(SystemExit):
        run(tmp_path, "--emit", value)


@pytest.mark.parametrize("old, new", [
    ("X95 xlna_c1 base emit gnd", "X95 xlna_c1 emit base gnd"),
    ("X95 xlna_c1 base emit gnd", "X95 xlna_c1 base xlna_e gnd"),
    (".ends rxfe_lna_core", ""),
    ("vblo bp\n", "vblo bp emit_q1\nR9 emit_q1 gnd 1\n"),
    (" base emit lna_out", " base lna_out"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    case = tmp_path / "case.spice"
    text = CASE.read_text()
    assert old in text
    case.write_text(text.replace(old, new))

    with pytest.raises(SystemExit):
        run(tmp_path, case=case)


def test_no_q1_fails(tmp_path):
    case = tmp_path / "case.spice"
    case.write_text("\n".join(line for line in CASE.read_text().splitlines() if not line.startswith(("X95", "X96", "+"))))

    with pytest.raises(SystemExit):
        run(tmp_path, case=case)


def test_command_line(tmp_path):
    straps = tmp_path / "straps.json"
    straps.write_text(json.dumps(FIGURES))

    result = subprocess.run([sys.executable, str(SCRIPT), str(CASE), str(straps), str(tmp_path / "core.spice")],
                            capture_output=True, text=True, check=True)

    assert "2 Q1 units" in result.stdout
