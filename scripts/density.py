#!/usr/bin/env python3
import argparse
import csv
import io
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]

# npn13G2 emitter unit, 0.07 um x 0.9 um
UNIT_AREA_UM2 = 0.07 * 0.9

HL_FRACTION = 0.8

# the product's lna currents, over the emitter units of q1
RANGE_CURRENTS_A = {"LP": 3.0e-3, "HL": 8.0e-3}

CORNERS = {
    "tt": ("hbt_typ", 27),
    "ss_cold": ("hbt_wcs", -40),
    "ss_hot": ("hbt_wcs", 85),
    "ff_cold": ("hbt_bcs", -40),
}

OSDI_MODELS = ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")

# required sweep coverage per unit
SPAN_LOW = 20e-6
SPAN_HIGH = 3e-3

FAILURE = re.compile(r"error|abort|timestep too small|no such vector", re.IGNORECASE)


class Row(NamedTuple):
    vbe: float
    ic: float
    k: float
    msg: float
    ft: float
    nfmin: float
    zopt_re: float
    zopt_im: float
    rn: float

    @property
    def density(self):
        return self.ic * 1e3 / UNIT_AREA_UM2


class Picks(NamedTuple):
    lp: Row
    peak: Row
    hl_max_density: float


def parse_rows(text):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "row":
            continue
        if len(fields) != len(Row._fields) + 1:
            raise ValueError(f"row has {len(fields) - 1} values: {line!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ValueError(f"row does not parse: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"row is not finite: {line!r}")
        row = Row(*values)
        if row.ic <= 0 or row.ft <= 0 or row.msg <= 0:
            raise ValueError(f"row has a non-positive current, fT or gain: {line!r}")
        rows.append(row)

    if not rows:
        raise ValueError("no sweep rows")
    return rows


def max_gain(row):
    if row.k > 1:
        return 10 * math.log10(row.msg * (row.k - math.sqrt(row.k ** 2 - 1))), "MAG"
    return 10 * math.log10(row.msg), "MSG"


def pick(rows):
    ordered = sorted(rows, key=lambda row: row.ic)
    if len(ordered) < 3:
        raise ValueError(f"{len(ordered)} rows are too few to find an extremum")

    lp = min(range(len(ordered)), key=lambda index: ordered[index].nfmin)
    peak = max(range(len(ordered)), key=lambda index: ordered[index].ft)

    # an extremum on the first or last point is only a bound
    for name, index in (("NFmin minimum", lp), ("fT peak", peak)):
        if index in (0, len(ordered) - 1):
            raise ValueError(f"{name} lies on the sweep edge at "
                             f"{ordered[index].ic * 1e6:.4g} uA per unit")

    return Picks(ordered[lp], ordered[peak], HL_FRACTION * ordered[peak].density)


def chosen_biases(units):
    """Collector current per unit and density of each range for an input device of this many units."""
    biases = {}
    for name, current in RANGE_CURRENTS_A.items():
        per_unit = current / units
        biases[name] = (per_unit, per_unit * 1e3 / UNIT_AREA_UM2)
    return biases


def at_density(rows, density, field):
    """A column of the sweep at a density inside it, interpolated over log density."""
    ordered = sorted(rows, key=lambda row: row.ic)
    if not ordered[0].density <= density <= ordered[-1].density:
        raise ValueError(f"{density:.4g} mA/um2 lies outside the sweep")
    for low, high in zip(ordered, ordered[1:]):
        if low.density <= density <= high.density:
            share = math.log(density / low.density) / math.log(high.density / low.density)
            return getattr(low, field) + share * (getattr(high, field) - getattr(low, field))
    raise ValueError(f"{density:.4g} mA/um2 lies outside the sweep")


def lp_at_area(picks, units):
    return picks.lp.ic * units, picks.lp.zopt_re / units


def check_span(rows):
    low = min(row.ic for row in rows)
    high = max(row.ic for row in rows)
    if low > SPAN_LOW or high < SPAN_HIGH:
        raise ValueError(f"sweep covers {low * 1e6:.3g} to {high * 1e6:.4g} uA per unit, "
                         f"short of {SPAN_LOW * 1e6:.3g} to {SPAN_HIGH * 1e6:.4g} uA")


def run_corner(corner, deck, build, pdk_root):
    library, temperature = CORNERS[corner]
    models = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    corner_lib = models / "models" / "cornerHBT.lib"
    osdi = [models / "osdi" / name for name in OSDI_MODELS]
    for path in [corner_lib, *osdi]:
        if not path.is_file():
            raise RuntimeError(f"PDK file missing: {path}")

    lines = deck.read_text().splitlines()
    if len(lines) < 2:
        raise RuntimeError(f"deck is empty: {deck}")

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice not found on PATH")

    # run folder
    folder = build / corner
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    wrapper = [f"{lines[0]}, {corner}",
               f".lib {corner_lib} {library}",
               f".temp {temperature}",
               *lines[1:]]
    (folder / "density.sp").write_text("\n".join(wrapper) + "\n")

    result = subprocess.run([ngspice, "-b", "density.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} at {corner}, "
                           f"see {folder / 'ngspice.log'}")
    for line in (result.stdout + result.stderr).splitlines():
        if FAILURE.search(line):
            raise RuntimeError(f"ngspice reported at {corner}: {line.strip()}")

    rows = parse_rows(result.stdout)
    check_span(rows)
    return rows


def write_csv(path, results):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vbe_v", "ic_unit_ua", "density_ma_um2", "k",
                         "msg_db", "gmax_db", "gmax_kind", "ft_ghz", "nfmin_db",
                         "zopt_re_unit_ohm", "zopt_im_unit_ohm", "rn_unit_ohm", "mark"])
        for corner, (rows, picks) in results.items():
            for row in sorted(rows, key=lambda row: row.ic):
                gain, kind = max_gain(row)
                marks = [name for name, chosen in (("LP", picks.lp), ("fT_peak", picks.peak))
                         if row == chosen]
                writer.writerow([corner, f"{row.vbe:.4f}", f"{row.ic * 1e6:.5g}",
                                 f"{row.density:.5g}", f"{row.k:.5g}",
                                 f"{10 * math.log10(row.msg):.4f}", f"{gain:.4f}", kind,
                                 f"{row.ft * 1e-9:.5g}", f"{row.nfmin:.5g}",
                                 f"{row.zopt_re:.5g}", f"{row.zopt_im:.5g}",
                                 f"{row.rn:.5g}", " ".join(marks)])


def plot(path, results, units):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    from PIL import Image

    figure, (noise_axis, ft_axis) = plt.subplots(2, 1, sharex=True, figsize=(7, 6.4))
    gain_axis = noise_axis.twinx()
    colors = dict(zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:green")))
    kinds = set()

    for corner, (rows, picks) in results.items():
        ordered = sorted(rows, key=lambda row: row.ic)
        density = np.array([row.density for row in ordered])
        gains = [max_gain(row) for row in ordered]
        kinds.update(kind for _, kind in gains)
        ft = np.array([row.ft * 1e-9 for row in ordered])
        color = colors[corner]

        noise_axis.plot(density, [row.nfmin for row in ordered], color=color, label=corner)
        gain_axis.plot(density, [gain for gain, _ in gains], color=color, linestyle="--")
        ft_axis.plot(density, ft, color=color, label=corner)

        noise_axis.plot(picks.lp.density, picks.lp.nfmin, "o", color=color)
        ft_axis.plot(picks.peak.density, picks.peak.ft * 1e-9, "x", color=color)
        hl_ft = np.interp(np.log(picks.hl_max_density), np.log(density), ft)
        ft_axis.plot(picks.hl_max_density, hl_ft, "v", color=color)

    # legend entries for line styles and markers
    noise_axis.plot([], [], color="gray", label="NFmin")
    noise_axis.plot([], [], color="gray", linestyle="--", label=" / ".join(sorted(kinds)))
    noise_axis.plot([], [], "o", color="gray", label="least NFmin")
    ft_axis.plot([], [], "x", color="gray", label="peak fT")
    ft_axis.plot([], [], "v", color="gray", label=f"HL bound ({HL_FRACTION:g} x density of peak fT)")

    # chosen biases of the two ranges
    for name, (per_unit, density) in chosen_biases(units).items():
        for axis in (noise_axis, ft_axis):
            axis.axvline(density, color="dimgray", linestyle=":", linewidth=1.2)
        ft_axis.annotate(f"{name}\n{per_unit * 1e6:.0f} uA/unit\n{density:.2f} mA/um2", (density, 0.97),
                         xycoords=("data", "axes fraction"), xytext=(3, 0), textcoords="offset points",
                         ha="left", va="top", fontsize=7)

    noise_axis.set_xscale("log")
    noise_axis.set_ylabel("NFmin (dB)")
    gain_axis.set_ylabel(f"{' / '.join(sorted(kinds))} (dB)")
    noise_axis.grid(True, alpha=0.3)
    noise_axis.legend(fontsize=7, ncol=2, loc="upper left")
    noise_axis.set_title("npn13G2 unit, VCE = 0.8 V, 5.8 GHz", fontsize=10)
    per_unit = noise_axis.secondary_xaxis(
        "top", functions=(lambda j: j * UNIT_AREA_UM2 * 1e3, lambda i: i / (UNIT_AREA_UM2 * 1e3)))
    per_unit.set_xlabel("collector current per emitter unit (uA)")

    ft_axis.set_ylabel("fT = |h21| f at 5.8 GHz (GHz)")
    ft_axis.set_xlabel("collector current density (mA/um2)")
    ft_axis.grid(True, alpha=0.3)
    ft_axis.legend(fontsize=7, ncol=2, loc="lower right")

    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    plt.close(figure)

    # 64-colour palette
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def print_table(results, units):
    header = (f"{'corner':8} {'J_LP':>9} {'J_LP':>8} {'NFmin':>6} {'Gmax':>10} "
              f"{'J_peak':>9} {'J_peak':>8} {'fT':>6} {'J_HL_max':>9} {'J_HL_max':>8} "
              f"{'units':>5} {'I_LP':>6} {'Re(Zopt)':>8}")
    unit_line = (f"{'':8} {'mA/um2':>9} {'uA/unit':>8} {'dB':>6} {'dB':>10} "
                 f"{'mA/um2':>9} {'uA/unit':>8} {'GHz':>6} {'mA/um2':>9} {'uA/unit':>8} "
                 f"{'':>5} {'mA':>6} {'ohm':>8}")
    print(header)
    print(unit_line)
    for corner, (_, picks) in results.items():
        gain, kind = max_gain(picks.lp)
        hl_unit = picks.hl_max_density * UNIT_AREA_UM2 * 1e3
        current, resistance = lp_at_area(picks, units)
        print(f"{corner:8} {picks.lp.density:9.3f} {picks.lp.ic * 1e6:8.1f} "
              f"{picks.lp.nfmin:6.3f} {gain:6.2f} {kind:3} "
              f"{picks.peak.density:9.2f} {picks.peak.ic * 1e6:8.0f} {picks.peak.ft * 1e-9:6.0f} "
              f"{picks.hl_max_density:9.2f} {hl_unit:8.0f} "
              f"{units:5d} {current * 1e3:6.2f} {resistance:8.1f}")

    # figures at the chosen biases
    biases = chosen_biases(units)
    print()
    print(f"{'corner':8} {'range':5} {'I':>8} {'J':>8} {'NFmin':>6} {'fT':>6}")
    print(f"{'':8} {'':5} {'uA/unit':>8} {'mA/um2':>8} {'dB':>6} {'GHz':>6}")
    for corner, (rows, _) in results.items():
        for name, (per_unit, density) in biases.items():
            print(f"{corner:8} {name:5} {per_unit * 1e6:8.1f} {density:8.3f} "
                  f"{at_density(rows, density, 'nfmin'):6.3f} {at_density(rows, density, 'ft') * 1e-9:6.0f}")


def positive_int(text):
    value = int(text)
    if value <= 0:
        raise argparse.ArgumentTypeError("must be a positive integer")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Current-density sweep of a unit npn13G2 for the LNA input device.")
    parser.add_argument("--corner", nargs="+", choices=CORNERS, default=["tt"])
    parser.add_argument("--units", type=positive_int, default=40,
                        help="emitter units of the input device (40 is 10 x Nx=4)")
    parser.add_argument("--deck", type=Path, default=ROOT / "benches" / "density.sp")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "density")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "density.png")
    args = parser.parse_args(argv)

    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    results = {}
    try:
        if not args.deck.is_file():
            raise RuntimeError(f"deck not found: {args.deck}")
        for corner in dict.fromkeys(args.corner):
            rows = run_corner(corner, args.deck, args.build, pdk_root)
            results[corner] = (rows, pick(rows))
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"density: {error}", file=sys.stderr)
        return 1

    write_csv(args.build / "density.csv", results)
    plot(args.plot, results, args.units)
    print_table(results, args.units)
    return 0


if __name__ == "__main__":
    sys.exit(main())
