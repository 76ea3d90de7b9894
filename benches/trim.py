#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import trim_search as search  # noqa: E402

COIL = ROOT / "ip" / "rxfe_coil.spice"
TOP = ROOT / "ip" / "rxfe_top.spice"
LNA = ROOT / "ip" / "rxfe_lna.spice"
SOURCES = ROOT / "benches" / "sources.inc"

# the held and check points of a second run must see the same mismatch draw as the sweep
SAME_SAMPLE_PCT = 0.05

# a gmin or source step that fails is followed by the next one, but a transient op is no dc solution
FAILURE = re.compile(r"\berror\b|abort|(?<!stepping )failed|transient op|singular|timestep too small|"
                     r"iteration limit|no convergence|no such|not found|undefined|unknown|cannot|can't", re.IGNORECASE)

CIRCUIT = """\
.param rng=0 code={reset_code}

* supplies, reference mirror, range and trim code
.include "{sources}"

* core
* The netlist holds the core alone. The mixer's base feed would draw up to about 15 uA
* from vb (hl, hot), small beside the 120 to 140 uA in the error amplifier's load, so it is left out.
xcore vcclna vcc 0 rfin lgin base emit lna_out iref range trim3 trim2 trim1 trim0 vb vb vblo bp rxfe_lna_core
rsource rfin 0 50

* coils copied from rxfe_top, because the dc loss of ls sets the current that the replica copies
{coils}

* Q1's base current is the drop across the base feed over its resistance. The feed inside the core
* is not reachable once extracted, so a copy without mismatch is held at the same terminal voltages
* and its current is read.
efeedtop feedtop 0 vb 0 1
efeedbottom feedbottom 0 base 0 1
xfeed feedtop feedmid 0 {feed}
vfeed feedmid feedbottom 0

* The first newton run of a cold op starts every hbt at its critical voltage, where self-heating
* turns into a NaN and a singular matrix can follow. Gmin stepping from the start skips that run,
* and steps of 4 in place of 10 carry the shorted row dummies of the extracted core through.
.option noopiter gminfactor=4
"""


def fail(message):
    raise RuntimeError(message)


def feed_copy():
    model, parameters = search.feed_line(LNA.read_text())
    parameters["mm_ok"] = "0"
    return " ".join([model, *(f"{key}={value}" for key, value in parameters.items())])


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"not set: {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist, COIL, TOP, LNA, SOURCES):
        if not path.is_file():
            fail(f"file not found: {path}")
    if "rxfe_lna_core" not in netlist.read_text().lower():
        fail(f"{netlist} holds no rxfe_lna_core")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        fail("SIGNOFF_TEMP or SIGNOFF_VDD is not a number")
    return folder, header, netlist, temp, vdd


def control(points):
    lines = []
    for step, range_name, code, temp, vdd in points:
        # Reset re-reads the netlist and its .temp, so the temperature is set after it. A failed op
        # would leave the last plot's vectors in place, so every plot is dropped first.
        lines += [
            f"alterparam vdd={vdd:g}",
            f"alterparam rng={search.RANGE_PIN[range_name]}",
            f"alterparam code={code}",
            "reset",
            f"option temp={temp:g}",
            "destroy all",
            "op",
            "let ivcc = -i(vlna)",
            "let ibase = i(vfeed)",
            "let droprf = v(vb) - v(base)",
            "let droprnf = v(vb) - v(bp)",
            f'echo "{search.TAG} {step} {range_name} {code} {temp:g} {vdd:g} $&ivcc $&ibase $&droprf $&droprnf"',
            "",
        ]
    return "\n".join(lines)


def simulate(folder, name, header, netlist, points):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"trim {name} of rxfe_lna_core",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{COIL}"',
        "",
        CIRCUIT.format(reset_code=search.RESET_CODE, sources=SOURCES, coils="\n".join(search.coil_lines(TOP.read_text())),
                       feed=feed_copy()),
        ".control",
        "set num_threads=1",
        control(points),
        ".endc",
        ".end",
        "",
    ]))

    try:
        result = subprocess.run([shutil.which("ngspice") or fail("ngspice not found"), "-b", deck.name],
                                cwd=folder, capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        fail(f"ngspice timed out on {deck}")
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if FAILURE.search(line):
            fail(f"ngspice reported '{line.strip()}', see {log}")

    temperatures = search.analysis_temperatures(result.stdout)
    if temperatures != [point[3] for point in points]:
        fail(f"analyses ran at {temperatures} C, not at the requested temperatures, see {log}")

    found = search.parse_points(result.stdout)
    wanted = {point[:3] for point in points}
    if set(found) != wanted:
        fail(f"points missing from {log}: {sorted(wanted - set(found))}")
    for (step, range_name, code, temp, vdd) in points:
        point = found[step, range_name, code]
        if (point.temp, point.vdd) != (temp, vdd):
            fail(f"point {step} {range_name} {code} ran at {point.temp} C and {point.vdd} V")
        search.plausible(point.current_ma, search.TARGETS_MA[range_name])
        if point.base_ua <= 0:
            fail(f"base current of Q1 is {point.base_ua} uA at {step} {range_name} {code}")
    return found


def main():
    folder, header, netlist, temp, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)

    # production sweep at the trim conditions
    sweep = [("sweep", range_name, code, search.TRIM_TEMP, search.TRIM_VDD)
             for range_name in search.TARGETS_MA for code in search.CODES]
    swept = simulate(folder, "trim_sweep", header, netlist, sweep)
    currents = {name: search.sweep_currents(swept, name) for name in search.TARGETS_MA}
    codes = {name: search.nearest_code(currents[name], target) for name, target in search.TARGETS_MA.items()}

    # codes held at the corner, with the chosen points measured again as a check on the sample
    held = [("held", name, codes[name], temp, vdd) for name in search.TARGETS_MA]
    held += [("check", name, codes[name], search.TRIM_TEMP, search.TRIM_VDD) for name in search.TARGETS_MA]
    measured = simulate(folder, "trim_held", header, netlist, held)
    for name in search.TARGETS_MA:
        before = currents[name][codes[name]]
        again = measured["check", name, codes[name]].current_ma
        if abs(again / before - 1) * 100 > SAME_SAMPLE_PCT:
            fail(f"{name} code {codes[name]} gave {before} mA in the sweep and {again} mA in the second run")

    figures = {}
    for name, target in search.TARGETS_MA.items():
        figures[f"error_{name}_pct"] = search.error_pct(measured["held", name, codes[name]].current_ma, target)
    figures["span_margin_pct"] = search.smallest_margin(
        search.span_margin_pct(currents[name], target) for name, target in search.TARGETS_MA.items())
    figures["untrimmed_pct"] = search.largest_error(
        search.untrimmed_pct(currents[name], target) for name, target in search.TARGETS_MA.items())
    for name in search.TARGETS_MA:
        point = measured["held", name, codes[name]]
        figures[f"code_{name}"] = codes[name]
        figures[f"i_{name}_ma"] = point.current_ma
        figures[f"ib_q1_{name}_ua"] = point.base_ua
        figures[f"drop_rf_{name}_mv"] = point.drop_rf_mv
        figures[f"drop_rnf_{name}_mv"] = point.drop_rnf_mv

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, RuntimeError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
