import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "trim.py"
PDK_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# Stands in for ngspice. Each echo line of the deck gets currents from a trim array with a
# spread of -18.4% in LP and +15% in HL, 3% higher away from 27 C, at the range pin, code and
# temperature that the deck set last. FAKE_MODE spoils one thing.
FAKE = """\
import os, re, sys

mode = os.environ.get("FAKE_MODE", "good")
targets = [3e-3, 8e-3]
spread = [-0.184, 0.15]
deck = open(sys.argv[-1]).read()
state = {}
checks = 0
for line in deck.splitlines():
    setting = re.match(r"(?:alterparam|option) (\\w+)=(\\S+)", line)
    if setting:
        state[setting[1]] = float(setting[2])
    echo = re.match(r'echo "(.*)"', line)
    if not echo:
        continue
    tag, step, name, code, temp_text, vdd_text = echo[1].split()[:6]
    rng, temp = int(state["rng"]), state["temp"]
    current = targets[rng] * (24 + state["code"]) / 30 * (1 + spread[rng])
    if temp != 27:
        current *= 1.03
    if step == "check":
        checks += 1
        if mode == "resample" and checks == 2:
            current *= 1.01
    if mode == "zero" and step == "sweep" and name == "hl" and code == "4":
        current = 0.0
    base = current / 800
    fields = [tag, step, name, code, temp_text, vdd_text, f"{current:g}", f"{base:g}",
              f"{base * 4000:g}", f"{base * 3900:g}"]
    if mode == "garbled" and step == "sweep" and code == "11":
        fields = fields[:-1]
    if mode == "missing" and step == "sweep" and code == "15":
        continue
    shown = 27 if mode == "temp" else temp
    print(f"Doing analysis at TEMP = {shown:f} and TNOM = 27.000000")
    print(" ".join(fields))
    if mode == "transient":
        print("Note: Transient op started")
print("Note: Simulation executed from .control section")
sys.exit(3 if mode == "exit" else 0)
"""


def fake_environment(tmp_path, mode):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!{sys.executable}\n" + FAKE)
    program.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text("* stub\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rxfe_lna_core\n.ends\n")
    return dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}", FAKE_MODE=mode,
                SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                SIGNOFF_TEMP="85", SIGNOFF_VDD="1.4")


def run_bench(environment):
    return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_figures_from_a_known_array(tmp_path):
    result = run_bench(fake_environment(tmp_path, "good"))

    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["code_lp"] == 13
    assert found["code_hl"] == 2
    assert found["error_lp_pct"] == pytest.approx(3.6592, abs=2e-3)
    assert found["error_hl_pct"] == pytest.approx(2.6567, abs=2e-3)
    assert found["i_lp_ma"] == pytest.approx(3.1098, abs=1e-3)
    assert found["i_hl_ma"] == pytest.approx(8.2125, abs=1e-3)
    assert found["span_margin_pct"] == pytest.approx(6.08, abs=1e-3)
    assert found["untrimmed_pct"] == pytest.approx(18.4, abs=1e-3)
    assert found["ib_q1_lp_ua"] == pytest.approx(3.8873, abs=1e-3)
    assert found["drop_rf_lp_mv"] == pytest.approx(15.549, abs=1e-2)
    assert found["drop_rnf_hl_mv"] == pytest.approx(40.036, abs=1e-2)

    held = (tmp_path / "run" / "trim_held.sp").read_text()
    assert "alterparam code=13" in held and "alterparam code=2" in held
    assert "option temp=85" in held and "alterparam vdd=1.4" in held


def feed_of_the_lna():
    cards = [line.split("$")[0].split() for line in (ROOT / "ip" / "rxfe_lna.spice").read_text().splitlines()]
    feeds = [card for card in cards if card and card[0].lower() == "xrf"]
    assert len(feeds) == 1
    return feeds[0]


def test_deck_reads_ports_and_a_copy_of_the_base_feed(tmp_path):
    result = run_bench(fake_environment(tmp_path, "good"))

    assert result.returncode == 0, result.stderr
    for name in ("trim_sweep.sp", "trim_held.sp"):
        deck = (tmp_path / "run" / name).read_text()
        lines = deck.splitlines()
        copy = [line.split() for line in lines if line.startswith("xfeed ")]
        assert copy == [["xfeed", "feedtop", "feedmid", "0", *feed_of_the_lna()[4:], "mm_ok=0"]]
        assert "efeedtop feedtop 0 vb 0 1" in lines and "efeedbottom feedbottom 0 base 0 1" in lines
        assert "vfeed feedmid feedbottom 0" in lines
        assert "let ibase = i(vfeed)" in lines
        assert "let droprf = v(vb) - v(base)" in lines and "let droprnf = v(vb) - v(bp)" in lines

        # nothing inside the core, which extraction flattens and renames
        control = deck.split(".control")[1]
        assert "@" not in control and "xcore." not in deck

        # every operating point starts with gmin stepping
        assert ".option noopiter gminfactor=4" in lines


@pytest.mark.parametrize("mode, message", [
    ("exit", "exited with 3"),
    ("garbled", "garbled"),
    ("missing", "missing"),
    ("zero", "implausible"),
    ("transient", "Transient op"),
    ("temp", "requested temperatures"),
    ("resample", "second run"),
])
def test_spoiled_run_fails(tmp_path, mode, message):
    result = run_bench(fake_environment(tmp_path, mode))

    assert result.returncode != 0
    assert message in result.stderr
    assert "error_lp_pct" not in result.stdout


def test_missing_environment_fails(tmp_path):
    environment = fake_environment(tmp_path, "good")
    del environment["SIGNOFF_HEADER"]

    result = run_bench(environment)

    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_missing_ngspice_fails(tmp_path):
    environment = fake_environment(tmp_path, "good")
    (tmp_path / "bin" / "ngspice").unlink()
    environment["PATH"] = str(tmp_path / "bin")

    result = run_bench(environment)

    assert result.returncode != 0
    assert "ngspice not found" in result.stderr


# the real core at the typical corner, about 10 s
@pytest.mark.slow
def test_bench_on_the_typical_corner(tmp_path):
    library = PDK_MODELS / "models"
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        f".lib {library / 'cornerMOSlv.lib'} mos_tt",
        f".lib {library / 'cornerMOShv.lib'} mos_tt",
        f".lib {library / 'cornerRES.lib'} res_typ",
        f".lib {library / 'cornerCAP.lib'} cap_typ",
        f".lib {library / 'cornerHBT.lib'} hbt_typ",
        f".lib {library / 'cornerDIO.lib'} dio_tt",
        ".temp 27",
        ".param vdd=1.5",
        "",
    ]))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "ip" / name).read_text()
                               for name in ("rxfe_lna.spice", "rxfe_bias.spice", "rxfe_lna_core.spice")))
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {path}" for path in sorted((PDK_MODELS / "osdi").glob("*.osdi"))]
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_TEMP="27", SIGNOFF_VDD="1.5")

    parameters = dict(field.split("=") for field in feed_of_the_lna()[5:])
    feed_kohm = 0.26 * float(parameters["l"].rstrip("u")) / float(parameters["w"].rstrip("u"))

    result = run_bench(environment)

    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert set(found) == {"error_lp_pct", "error_hl_pct", "span_margin_pct", "untrimmed_pct",
                          *(f"{figure}_{name}{unit}" for name in ("lp", "hl")
                            for figure, unit in (("code", ""), ("i", "_ma"), ("ib_q1", "_ua"),
                                                 ("drop_rf", "_mv"), ("drop_rnf", "_mv")))}
    for name, target in (("lp", 3.0), ("hl", 8.0)):
        assert 0 <= found[f"code_{name}"] <= 15
        assert found[f"i_{name}_ma"] == pytest.approx(target, rel=0.05)

        # held at the trim conditions, so the error is the quantisation alone
        assert found[f"error_{name}_pct"] == pytest.approx(abs(found[f"i_{name}_ma"] / target - 1) * 100, abs=2e-3)
        assert found[f"error_{name}_pct"] < 2.5

        # the drop over the base current is the feed's rppd at 260 ohm per square, and the replica feed drops as much
        assert found[f"drop_rf_{name}_mv"] / found[f"ib_q1_{name}_ua"] == pytest.approx(feed_kohm, rel=0.1)
        assert found[f"drop_rnf_{name}_mv"] == pytest.approx(found[f"drop_rf_{name}_mv"], rel=0.2)
    assert 0 < found["span_margin_pct"] < 50
    assert 0 <= found["untrimmed_pct"] < 30
