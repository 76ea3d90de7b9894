#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_params as mp  # noqa: E402
import trim_search as search  # noqa: E402

MODEL = ROOT / "model" / "rxfe_model.sv"
EVAL = ROOT / "benches" / "model_eval.sv"
COIL = ROOT / "ip" / "rxfe_coil.spice"
TOP = ROOT / "ip" / "rxfe_top.spice"
SOURCES = ROOT / "benches" / "sources.inc"
FRONTEND = ROOT / "benches" / "frontend.inc"

CODE_REF = search.RESET_CODE
RANGE_PIN = search.RANGE_PIN
F_RF = 5796e6
F_LO = 5152e6
F_IF = 644e6
RF_DBM = -40.0
SOURCE_OHM = 50.0
EMF_V = math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (RF_DBM / 10))

# lna two-tone level, emf amplitude of each tone (-36 dBm available)
TONE_V = 0.010
TONES = (5.75e9, 5.85e9)

# codes of the two-tone, mixer and chain runs: both ends of the trim span and the reference
BLOCK_CODES = (0, CODE_REF, 15)

# mixer drive: the lna's open-circuit voltage at the chain's input level, and 8 dB more, near compression
MIXER_LARGE = 2.5

FAILURE = re.compile(r"\berror\b|abort|(?<!stepping )failed|singular|timestep too small|"
                     r"iteration limit|no convergence|no such|not found|undefined|unknown|cannot|can't", re.IGNORECASE)

# The dynamic gmin stepping of a transient's operating point warns of a singular matrix on its way
# through the self-heating limiter of a cold hbt, and goes on once the step succeeds. Such a warning
# stands only where the same log reports the stepping completed.
SINGULAR_WARNING = re.compile(r"^Warning: singular matrix:", re.IGNORECASE)
GMIN_COMPLETED = "Dynamic gmin stepping completed"

SUPPLIES = f"""\
.include "{SOURCES}"
"""

# the core, with its vcc pin measured apart from the mixer and lo buffer
CORE = """\
xcore vcclna vcccore 0 rfin lgin base emit lna_out iref range trim3 trim2 trim1 trim0 vb vb vblo bp rxfe_lna_core
vcore vcc vcccore 0
"""

IF_BIN = """\
bdftc dftc 0 v=(v(ifp)-v(ifn))*cos(2*pi*{fif}*time)
bdfts dfts 0 v=(v(ifp)-v(ifn))*sin(2*pi*{fif}*time)
.meas tran ifc integ v(dftc) from={start} to={stop}
.meas tran ifs integ v(dfts) from={start} to={stop}
.meas tran if_amp param='2/({stop}-{start})*sqrt(ifc*ifc+ifs*ifs)'
.meas tran ivcc avg i(vcc) from={start} to={stop}
"""

# the if tank and the switch bases settle within about 15 if periods
IF_WINDOW = (16 / F_IF, 24 / F_IF)
TRAN = ".tran 4p 37.5n 0 4p"


def fail(message):
    raise RuntimeError(message)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"not set: {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist, MODEL, EVAL, COIL, TOP, SOURCES, FRONTEND):
        if not path.is_file():
            fail(f"file not found: {path}")
    text = netlist.read_text().lower()
    for cell in ("rxfe_lna_core", "rxfe_mixer_core"):
        if f".subckt {cell}" not in text:
            fail(f"{netlist} holds no {cell}")
    vdd = mp.number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    temp = mp.number(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    return folder, header, netlist, vdd, temp


def failures(output):
    """Lines of an ngspice log that void its run."""
    stepped = GMIN_COMPLETED in output
    return [line.strip() for line in output.splitlines()
            if FAILURE.search(line) and not (stepped and SINGULAR_WARNING.match(line.strip()))]


MIXER_COILS = ("xlrf", "xlifp", "xlifn")


def coils():
    """The lna's coils as rxfe_top places them, and the parameters of its load coil."""
    cards = search.coil_lines(TOP.read_text())
    load = next(card for card in cards if card.split()[0].lower() == "xlload")
    return cards, " ".join(load.split()[4:])


def mixer_coils():
    """The mixer's shunt coil and if coils as rxfe_top places them, with gnd written 0."""
    cards = [line.split("$")[0].split() for line in TOP.read_text().splitlines()]
    found = [card for card in cards if card and card[0].lower() in MIXER_COILS]
    if sorted(card[0].lower() for card in found) != sorted(MIXER_COILS):
        fail(f"{TOP} does not place the coils {', '.join(MIXER_COILS)} once each")
    return [" ".join("0" if word == "gnd" else word for word in card) for card in found]


def select(name, code):
    """Control lines that set up one range and code afresh."""
    return [f"alterparam rng={RANGE_PIN[name]}", f"alterparam code={code}", "reset", "destroy all"]


def deck(name, header, netlist, vdd, body, control=""):
    lines = [f"model {name}", f'.include "{header}"', f'.include "{netlist}"', f'.include "{COIL}"',
             f'.include "{TOP}"', f".param vdd={vdd:g} rng=0 code={CODE_REF}", "", body]
    if control:
        lines += [".control", "set num_threads=1", control, ".endc"]
    else:
        lines += [".options num_threads=1"]
    return "\n".join(lines + [".end", ""])


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    ngspice = shutil.which("ngspice") or fail("ngspice not found")
    try:
        result = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        fail(f"ngspice timed out on {path}")
    output = result.stdout + result.stderr
    log = folder / f"{name}.log"
    log.write_text(output)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {log}")
    problems = failures(output)
    if problems:
        fail(f"ngspice reported '{problems[0]}', see {log}")
    return output, log


# lna: operating point, gain into the mixer and noise at every code of both ranges
def lna_sweep(folder, header, netlist, vdd):
    body = "\n".join([
        SUPPLIES, CORE, f'.include "{FRONTEND}"',
        "* 1 v emf from a noiseless 50 ohm source, lo quiescent",
        "vsrc rfsrc 0 dc 0 ac 1",
        "rsrc rfsrc rfin 50 noisy=0",
        "rlo loin 0 50",
        ".option noopiter gminfactor=4",
    ])
    control = []
    for name in mp.RANGES:
        for code in mp.CODES:
            control += select(name, code) + [
                "op",
                "let ilna = -i(vlna)",
                "let icore = i(vcore)",
                f'echo "lna_op {name} {code} $&ilna $&icore $&v(vb) $&v(vblo)"',
                f"noise v(lna_out) vsrc lin 1 {F_RF:g} {F_RF:g}",
                "setplot noise1",
                "let inoise = inoise_spectrum",
                f'echo "lna_noise {name} {code} $&inoise"',
                "",
            ]
    # the production trim's currents at its own temperature and supply, after the corner's points
    for name in mp.RANGES:
        for code in mp.CODES:
            control += [
                f"alterparam vdd={search.TRIM_VDD:g}",
                f"alterparam rng={RANGE_PIN[name]}",
                f"alterparam code={code}",
                "reset",
                f"option temp={search.TRIM_TEMP:g}",
                "destroy all",
                "op",
                "let ilna = -i(vlna)",
                f'echo "trim_op {name} {code} $&ilna"',
            ]
    output, log = simulate(folder, "lna_sweep", deck("lna_sweep", header, netlist, vdd, body, "\n".join(control)))

    columns = {"lna_op": ("i_lna", "i_core", "vb", "vblo"), "lna_noise": ("inoise",), "trim_op": ("i_trim",)}
    points = {}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] not in columns:
            continue
        names = columns[fields[0]]
        if len(fields) != 3 + len(names) or fields[1] not in mp.RANGES or not fields[2].isdigit():
            fail(f"garbled line '{line}' in {log}")
        point = points.setdefault((fields[1], int(fields[2])), {})
        for column, text in zip(names, fields[3:]):
            if column in point:
                fail(f"{column} printed twice for {fields[1]} {fields[2]} in {log}")
            point[column] = mp.number(text, log)
    wanted = {(name, code) for name in mp.RANGES for code in mp.CODES}
    complete = {key for key, point in points.items() if len(point) == 6}
    if complete != wanted or set(points) != wanted:
        fail(f"points missing from {log}: {sorted(wanted - complete)}")
    for key, point in points.items():
        if not (0.3e-3 < point["i_lna"] < 30e-3 and 0.3e-3 < point["i_trim"] < 30e-3 and 0 < point["i_core"] < 10e-3
                and point["inoise"] > 0):
            fail(f"implausible lna point {key}: {point}, see {log}")
    return points


# lna without the mixer: open-circuit gain and output impedance at lna_out, every code of both ranges
def lna_thevenin(folder, header, netlist, vdd):
    cards, load = coils()
    body = "\n".join([
        SUPPLIES, CORE, *cards,
        "vsrc rfsrc 0 dc 0 ac 1",
        "rsrc rfsrc rfin 50",
        "iinj 0 lna_out dc 0 ac 0",
        "* a copy of the load coil alone, for the rest of the output admittance",
        "vcoil coilport 0 dc 0 ac 1",
        f"xlcopy coilport 0 rxfe_coil {load}",
        ".option noopiter gminfactor=4",
    ])
    control = []
    for name in mp.RANGES:
        for code in mp.CODES:
            control += select(name, code) + [
                f"ac lin 1 {F_RF:g} {F_RF:g}",
                "let gain = mag(v(lna_out))/0.5",
                "let ycr = -real(i(vcoil))",
                "let yci = -imag(i(vcoil))",
                "alter vsrc acmag=0",
                "alter iinj acmag=1",
                f"ac lin 1 {F_RF:g} {F_RF:g}",
                "let zr = real(v(lna_out))",
                "let zi = imag(v(lna_out))",
                f'echo "lna_th {name} {code} $&ac1.gain $&zr $&zi $&ac1.ycr $&ac1.yci"',
                "",
            ]
    output, log = simulate(folder, "lna_thevenin", deck("lna_thevenin", header, netlist, vdd, body, "\n".join(control)))

    points = {}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != "lna_th":
            continue
        if len(fields) != 8 or fields[1] not in mp.RANGES or not fields[2].isdigit():
            fail(f"garbled line '{line}' in {log}")
        key = (fields[1], int(fields[2]))
        if key in points:
            fail(f"{key} printed twice in {log}")
        gain, real, imaginary, coil_real, coil_imaginary = (mp.number(text, log) for text in fields[3:])
        if gain <= 0 or real <= 0 or coil_real <= 0:
            fail(f"implausible thevenin point {key}: gain {gain}, impedance {real} {imaginary:+} j, see {log}")
        points[key] = {"gain": gain, "z_out": complex(real, imaginary), "y_coil": complex(coil_real, coil_imaginary)}
    wanted = {(name, code) for name in mp.RANGES for code in mp.CODES}
    if set(points) != wanted:
        fail(f"points missing from {log}: {sorted(wanted - set(points))}")
    return points


def norton_source(z_out, y_coil, level):
    """The lna's output as a current source into the load coil and the rest of its admittance at the rf.

    The cascode's collector is a current source into a tank, so the mixer sees the tank's impedance at
    the harmonics too. The rest of the admittance goes to vcc, an ac ground, to keep the dc off it."""
    omega = 2 * math.pi * F_RF
    rest = 1 / z_out - y_coil
    if rest.real <= 0:
        fail(f"the lna's output conductance {(1 / z_out).real:.4g} S is less than the load coil's {y_coil.real:.4g} S")
    lines = [f"xlload vcc lna_out rxfe_coil {coils()[1]}", f"rrest lna_out vcc {1 / rest.real:.6g}"]
    if rest.imag >= 0:
        lines.append(f"crest lna_out vcc {max(rest.imag, 1e-9) / omega:.6g}")
    else:
        lines.append(f"lrest lna_out vcc {-1 / (omega * rest.imag):.6g}")
    lines.append(f"inorton vcc lna_out dc 0 sin(0 {level / abs(z_out):.6g} {F_RF:g})")
    return lines


# lna: two-tone intercept with the mixer as its load
def lna_intercept(folder, header, netlist, vdd, name, code):
    f1, f2 = TONES
    bins = []
    for label, frequency in (("c1", f1), ("c2", f2), ("cl", 2 * f1 - f2), ("ch", 2 * f2 - f1)):
        bins += [f"b{label}c {label}c 0 v=v(lna_out)*cos(2*pi*{frequency:g}*time)",
                 f"b{label}s {label}s 0 v=v(lna_out)*sin(2*pi*{frequency:g}*time)",
                 f".meas tran {label}c integ v({label}c) from=5n to=25n",
                 f".meas tran {label}s integ v({label}s) from=5n to=25n"]
    body = "\n".join([
        SUPPLIES, CORE, f'.include "{FRONTEND}"',
        f"vtone1 rfsrc mid dc 0 sin(0 {TONE_V:g} {f1:g})",
        f"vtone2 mid 0 dc 0 sin(0 {TONE_V:g} {f2:g})",
        "rsrc rfsrc rfin 50",
        "rlo loin 0 50",
        *bins,
        ".tran 2p 25n 0 2p",
    ])
    text = deck(f"lna_iip3_{name}_{code}", header, netlist, vdd, body)
    text = text.replace(f"rng=0 code={CODE_REF}", f"rng={RANGE_PIN[name]} code={code}")
    output, log = simulate(folder, f"lna_iip3_{name}_{code}", text)
    found = mp.figures(output, [f"{label}{part}" for label in ("c1", "c2", "cl", "ch") for part in "cs"], log)
    amplitude = {label: math.hypot(found[f"{label}c"], found[f"{label}s"]) for label in ("c1", "c2", "cl", "ch")}
    pin = 10 * math.log10(TONE_V ** 2 / (8 * SOURCE_OHM) / 1e-3)
    return min(mp.iip3_dbm(pin, amplitude["c1"], amplitude["cl"]), mp.iip3_dbm(pin, amplitude["c2"], amplitude["ch"]))


# mixer with lo buffer, driven from the lna's norton equivalent, bias voltages from the core's operating point
def mixer(folder, header, netlist, vdd, name, code, level, point, thevenin):
    start, stop = IF_WINDOW
    body = "\n".join([
        "vcc vcc 0 {vdd}",
        f"vrange range 0 {RANGE_PIN[name] * vdd:g}",
        f"vbias vb 0 {point['vb']:.6g}",
        f"vbiaslo vblo 0 {point['vblo']:.6g}",
        "xmixcore vcc 0 lna_out rfsh loin lop lon ifp ifn ifc vb vblo range rxfe_mixer_core",
        *mixer_coils(),
        "rload ifp ifn 1k",
        "cload ifp ifn 0.3p",
        *norton_source(thevenin["z_out"], thevenin["y_coil"], level),
        f"vlo losrc 0 dc 0 sin(0 0.35566 {F_LO:g})",
        "rlo losrc loin 50",
        IF_BIN.format(fif=f"{F_IF:g}", start=f"{start:.6g}", stop=f"{stop:.6g}"),
        TRAN,
    ])
    tag = f"mixer_{name}_{code}_{level * 1e3:.1f}mv"
    output, log = simulate(folder, tag, deck(tag, header, netlist, vdd, body))
    found = mp.figures(output, ["if_amp", "ivcc"], log)
    return found["if_amp"], -found["ivcc"] * 1e3


# the transistor chain that the model is compared with
def chain(folder, header, netlist, vdd, name, code):
    start, stop = IF_WINDOW
    body = "\n".join([
        SUPPLIES,
        "xdut vcclna vcc 0 rfin loin ifp ifn iref range trim3 trim2 trim1 trim0 lop lon rxfe_top",
        "rload ifp ifn 1k",
        "cload ifp ifn 0.3p",
        f"vrf rfsrc 0 dc 0 sin(0 {EMF_V:.6g} {F_RF:g})",
        "rrf rfsrc rfin 50",
        f"vlo losrc 0 dc 0 sin(0 0.35566 {F_LO:g})",
        "rlo losrc loin 50",
        IF_BIN.format(fif=f"{F_IF:g}", start=f"{start:.6g}", stop=f"{stop:.6g}"),
        TRAN,
    ])
    tag = f"chain_{name}_{code}"
    text = deck(tag, header, netlist, vdd, body).replace(
        f"rng=0 code={CODE_REF}", f"rng={RANGE_PIN[name]} code={code}")
    output, log = simulate(folder, tag, text)
    found = mp.figures(output, ["if_amp"], log)
    return 10 * math.log10(found["if_amp"] ** 2 / 2 / 1000 / 1e-3) - RF_DBM


def compile_model(folder):
    for tool in ("iverilog", "vvp"):
        shutil.which(tool) or fail(f"{tool} not found")
    binary = folder / "model_eval.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(EVAL)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"model did not compile: {result.stdout}{result.stderr}")
    return binary


def run_model(binary, folder, parameters, codes, tag):
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters}", f"+code_lp={codes['lp']}",
                             f"+code_hl={codes['hl']}", f"+rf_dbm={RF_DBM:g}"], capture_output=True, text=True)
    log = folder / f"model_eval_{tag}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        fail(f"model stopped: {result.stdout}{result.stderr}")
    names = [f"model_{name}_{figure}" for name in mp.RANGES
             for figure in ("gain_db", "small_gain_db", "i_lna_ma", "i_total_ma", "iip3_dbm", "nf_db")]
    return mp.figures(result.stdout, names, log)


def range_parameters(name, points, thevenin, intercepts, mixers, levels):
    """One range's model parameters from the block runs, figures at the reference code and slopes over the codes."""
    currents = {code: points[name, code]["i_lna"] for code in mp.CODES}
    gains = {code: mp.gain_db(thevenin[name, code]["gain"], 1) for code in mp.CODES}
    noise = {code: mp.nf_db(points[name, code]["inoise"], SOURCE_OHM) for code in mp.CODES}
    block_currents = {code: currents[code] * 1e3 for code in BLOCK_CODES}
    runs = {code: (levels[name, code][0], mixers[name, code, levels[name, code][0]][0],
                   levels[name, code][1], mixers[name, code, levels[name, code][1]][0]) for code in BLOCK_CODES}
    mixer_gain, mixer_gain_slope, mixer_vip3, mixer_vip3_slope = mp.mixer_fit(block_currents, runs, CODE_REF)
    other = {code: points[name, code]["i_core"] * 1e3 + mixers[name, code, levels[name, code][0]][1]
             for code in BLOCK_CODES}
    return {
        "i_other_ma": other[CODE_REF],
        "i_other_slope": mp.current_slope(block_currents, other, CODE_REF),
        "lna_gain_db": gains[CODE_REF],
        "lna_gain_slope": mp.slope(currents, gains, CODE_REF),
        "lna_iip3_dbm": intercepts[name, CODE_REF],
        "lna_iip3_slope": mp.slope(block_currents, {code: intercepts[name, code] for code in BLOCK_CODES}, CODE_REF),
        "nf_db": noise[CODE_REF],
        "nf_slope": mp.slope(currents, noise, CODE_REF),
        "mixer_gain_db": mp.gain_db(mixer_gain, 1),
        "mixer_gain_slope": mixer_gain_slope,
        "mixer_vip3_v": mixer_vip3,
        "mixer_vip3_slope": mixer_vip3_slope,
    }


def compare(model, chain):
    """Printed lines of the model against the chain at each range and code, and the worst difference."""
    error, worst = mp.gain_error(model, chain)
    lines = []
    for name, code in sorted(chain, key=lambda point: (mp.RANGES.index(point[0]), point[1])):
        lines += [f"chain_{name}_code{code}_gain_db = {chain[name, code]:.4f}",
                  f"model_{name}_code{code}_gain_db = {model[name, code]:.4f}",
                  f"difference_{name}_code{code}_db = {model[name, code] - chain[name, code]:.4f}"]
    return lines + [f"gain_error_db = {error:.4f}", f"# worst: {worst[0]} code {worst[1]}"]


def main():
    folder, header, netlist, vdd, temp = environment()
    folder.mkdir(parents=True, exist_ok=True)
    # Four simulations at a time: the planted IF-coil fault reruns this bench at every corner after
    # the rows, when the cores are free, and it sets CI's time.
    jobs = int(os.environ.get("MODEL_JOBS", "4"))
    if jobs < 1:
        fail(f"MODEL_JOBS must be at least 1, not {jobs}")

    # block runs: the lna first, because the mixer takes its bias voltages and source impedance
    points = lna_sweep(folder, header, netlist, vdd)
    thevenin = lna_thevenin(folder, header, netlist, vdd)
    compared = [(name, code) for name in mp.RANGES for code in BLOCK_CODES]
    levels = {key: (thevenin[key]["gain"] * EMF_V / 2, MIXER_LARGE * thevenin[key]["gain"] * EMF_V / 2)
              for key in compared}

    # longest runs first, so the pool does not end on a chain
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        chains = {key: pool.submit(chain, folder, header, netlist, vdd, *key) for key in compared}
        intercepts = {key: pool.submit(lna_intercept, folder, header, netlist, vdd, *key) for key in compared}
        mixers = {(*key, level): pool.submit(mixer, folder, header, netlist, vdd, *key, level, points[key],
                                             thevenin[key])
                  for key in compared for level in levels[key]}
        chains = {key: future.result() for key, future in chains.items()}
        intercepts = {key: future.result() for key, future in intercepts.items()}
        mixers = {key: future.result() for key, future in mixers.items()}

    # parameters
    values = {"code_ref": CODE_REF, "i_lna": {}}
    for name in mp.RANGES:
        values[name] = range_parameters(name, points, thevenin, intercepts, mixers, levels)
        values["i_lna"][name] = {code: points[name, code]["i_lna"] * 1e3 for code in mp.CODES}
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    parameters = folder / "model_params.txt"
    mp.write(parameters, values, f"model parameters at corner {corner}, {temp:g} C, {vdd:g} V\n"
             "generated by benches/model.py from the block runs of the model bench;\n"
             "make model-params copies the file of the typical corner to model/params_tt.txt")

    # the model against the chain at each compared code
    binary = compile_model(folder)
    model = {code: run_model(binary, folder, parameters, {name: code for name in mp.RANGES}, f"code{code}")
             for code in BLOCK_CODES}
    model_gains = {(name, code): model[code][f"model_{name}_gain_db"] for name, code in compared}

    # the model at the codes that the production trim holds
    held = {name: search.nearest_code({code: points[name, code]["i_trim"] * 1e3 for code in mp.CODES}, target)
            for name, target in search.TARGETS_MA.items()}
    trimmed = run_model(binary, folder, parameters, held, "trimmed")

    for name in mp.RANGES:
        print(f"chain_{name}_gain_db = {chains[name, CODE_REF]:.4f}")
        for figure in ("gain_db", "i_lna_ma", "i_total_ma", "iip3_dbm", "nf_db"):
            print(f"model_{name}_{figure} = {model[CODE_REF][f'model_{name}_{figure}']:.4f}")
    print("\n".join(compare(model_gains, chains)))
    for name in mp.RANGES:
        print(f"trimmed_{name}_code = {held[name]}")
        for figure in ("gain_db", "i_lna_ma", "i_total_ma", "iip3_dbm", "nf_db"):
            print(f"trimmed_{name}_{figure} = {trimmed[f'model_{name}_{figure}']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
