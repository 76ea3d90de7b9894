#!/usr/bin/env python3
"""Plot of the LP conversion gain against RF frequency and temperature from a band run's spec/values.csv."""

import argparse
import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path

ROW = "band_gain"
CELL = "rxfe_lna_core"
RF_PER_IF = 9
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def parse_where(where):
    """Corner and swept parameters of a values.csv 'where' field such as 'tt fif=638meg temp=-40.0'."""
    words = where.split()
    if not words or "=" in words[0]:
        raise ValueError(f"no corner in '{where}'")
    parameters = {}
    for word in words[1:]:
        name, sep, value = word.partition("=")
        if not sep or not name or name in parameters:
            raise ValueError(f"unparsed '{word}' in '{where}'")
        parameters[name] = value
    return words[0], parameters


def read_points(text, row=ROW):
    """Gain in dB by (rf MHz, temperature C), with the corner and netlist kind of the run."""
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != COLUMNS:
        raise ValueError(f"unexpected header {header}")
    points = {}
    corners, netlists = set(), set()
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise ValueError(f"line {number} has {len(fields)} fields")
        name, where, value, unit, netlist = fields
        if name != row:
            continue
        corner, parameters = parse_where(where)
        if "fif" not in parameters or "temp" not in parameters:
            raise ValueError(f"line {number}: '{where}' lacks fif or temp")
        if unit != "dB":
            raise ValueError(f"line {number}: unit '{unit}'")
        gain = float(value)
        if not math.isfinite(gain):
            raise ValueError(f"line {number}: gain {value}")
        key = (round(RF_PER_IF * spice_number(parameters["fif"]) / 1e6, 3), float(parameters["temp"]))
        if key in points:
            raise ValueError(f"line {number}: {key[0]} MHz at {key[1]} C appears twice")
        points[key] = gain
        corners.add(corner)
        netlists.add(netlist)

    if not points:
        raise ValueError(f"no {row} rows")
    if len(corners) != 1 or len(netlists) != 1:
        raise ValueError(f"mixed corners {sorted(corners)} or netlists {sorted(netlists)}")
    frequencies = sorted({frequency for frequency, _ in points})
    temperatures = sorted({temperature for _, temperature in points})
    if len(frequencies) < 2 or len(temperatures) < 2:
        raise ValueError(f"{len(frequencies)} frequencies and {len(temperatures)} temperatures, at least 2 of each needed")
    holes = [(f, t) for f in frequencies for t in temperatures if (f, t) not in points]
    if holes:
        raise ValueError(f"no gain at {holes}")
    return points, corners.pop(), netlists.pop()


def subcircuit_lines(text, name):
    """Element lines of one subcircuit, lower case and with blanks squeezed, or None where it is absent."""
    lines = None
    for line in text.splitlines():
        words = line.split("$")[0].lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[:2] == [".subckt", name]:
            lines = []
        elif lines is not None and words[0] == ".ends":
            return lines
        elif lines is not None:
            lines.append(" ".join(words))
    return None


def core_netlist(run, schematic, cell=CELL):
    """'extracted' or 'schematic': which core every bench run of a signoff output folder simulated.

    signoff marks a figure schematic when any of its cells is, so the column of values.csv
    cannot tell the extracted core from its schematic, and each run's cells.spice is read."""
    reference = subcircuit_lines(Path(schematic).read_text(), cell)
    if not reference:
        raise ValueError(f"no {cell} in {schematic}")
    kinds = set()
    for netlist in sorted(Path(run).glob("spec/*/*/cells.spice")):
        body = subcircuit_lines(netlist.read_text(), cell)
        if body is None:
            raise ValueError(f"no {cell} in {netlist}")
        kinds.add("schematic" if body == reference else "extracted")
    if len(kinds) != 1:
        raise ValueError(f"core netlists in {run}: {sorted(kinds) or 'none'}")
    kind = kinds.pop()
    if kind == "extracted" and not (Path(run) / "cells" / cell / "flat.spice").is_file():
        raise ValueError(f"{cell} differs from its schematic in {run}, which holds no extraction of it")
    return kind


def limit_from(config, row=ROW):
    """The row's least value from a signoff configuration."""
    specs = tomllib.loads(Path(config).read_text()).get("spec", [])
    for spec in specs:
        if spec.get("name") == row and "min" in spec:
            return float(spec["min"])
    raise ValueError(f"no row {row} with a min in {config}")


def plot(path, points, corner, label, limit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    frequencies = sorted({frequency for frequency, _ in points})
    temperatures = sorted({temperature for _, temperature in points})
    colors = plt.get_cmap("coolwarm")
    figure, axis = plt.subplots(figsize=(6, 4))
    for index, temperature in enumerate(temperatures):
        color = colors(0.5 + (index / (len(temperatures) - 1) - 0.5) * 0.95)
        if len(temperatures) % 2 and index == len(temperatures) // 2:
            color = "black"
        gains = [points[(frequency, temperature)] for frequency in frequencies]
        axis.plot(frequencies, gains, "o-", color=color, label=f"{temperature:g} °C")
    axis.axhline(limit, color="black", linestyle="--", linewidth=1, label=f"limit {limit:g} dB")

    axis.set_xticks(frequencies)
    axis.set_xlabel("RF frequency (MHz), IF = RF / 9, LO = 8 IF")
    axis.set_ylabel("conversion gain (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="best")
    axis.set_title(f"LP conversion gain, corner {corner} with the temperature swept, from {label}\n"
                   "band bench on the extracted LNA core, mixer and LO buffer as schematics", fontsize=9)

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)

    # 64-colour palette keeps the file small
    buffer.seek(0)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the band run")
    parser.add_argument("output", help="png to write")
    parser.add_argument("--run", required=True, help="what made the run, for the title")
    parser.add_argument("--config", default="signoff/rxfe.toml", help="configuration that holds the row's limit")
    parser.add_argument("--schematic", default="ip/rxfe_lna_core.spice", help="schematic of the core")
    args = parser.parse_args(argv)

    values = Path(args.values)
    points, corner, _ = read_points(values.read_text())
    core = core_netlist(values.parent.parent, args.schematic)
    if core != "extracted":
        raise ValueError(f"the gains come from the {core} core, not the extracted one")
    plot(args.output, points, corner, args.run, limit_from(args.config))
    for (frequency, temperature), gain in sorted(points.items()):
        print(f"{frequency:g} MHz {temperature:g} C: {gain:.3f} dB")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"plot_gain: {error}", file=sys.stderr)
        sys.exit(1)
