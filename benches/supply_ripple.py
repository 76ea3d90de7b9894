#!/usr/bin/env python3
"""IF sidebands of the supply ripple from benches/supply_ripple.sp, apart from the settling of the carrier."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tones  # noqa: E402

FILE_NAME = "supply_ripple"
COLUMNS = ("vif", "fif", "periods", "first")

# envelope harmonics over the window: vcclna ripples once in it, vcc twice
SIDEBANDS = {"vcclna_low": -1, "vcclna_high": 1, "vcc_low": -2, "vcc_high": 2}
DRIFT_ORDER = 3
POINTS = 128


def constant(columns, name):
    values = columns[name]
    if max(values) - min(values) > 1e-9 * max(1.0, abs(values[0])):
        raise ValueError(f"{name} is not constant over the run")
    return values[0]


def envelope(time, values, frequency, start, periods, points=POINTS):
    """The complex amplitude of the IF over each of its periods in the window.

    The waveform is taken at the midpoints of an even grid of points a period, whose sums put the
    lo (eight times the IF) and the rf (nine times) at zero exactly."""
    time, values = np.asarray(time), np.asarray(values)
    stop = start + periods / frequency
    # the run may end on the window's last instant, within rounding
    if start < time[0] or stop > time[-1] + 1e-6 / frequency:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    grid = start + (np.arange(periods * points) + 0.5) / (frequency * points)
    products = np.interp(grid, time, values) * np.exp(-2j * math.pi * frequency * grid)
    return 2 * products.reshape(periods, points).mean(axis=1)


def fit(samples):
    """Carrier at the window's centre, its drift over the window, and the sideband ratios of SIDEBANDS.

    A carrier that still settles leaks into the bins next to it in a plain DFT of the window. The
    envelope is therefore taken as the carrier's settling times the ripple's modulation, and its
    logarithm is fitted by a polynomial over the window beside the ripple's harmonics. To first
    order in the modulation, the coefficient of each harmonic is that sideband over the carrier."""
    count = len(samples)
    harmonics = sorted(set(SIDEBANDS.values()))
    if count < 4 * (DRIFT_ORDER + 1 + len(harmonics)):
        raise ValueError(f"{count} periods are too few for the fit")
    if not np.all(np.abs(samples) > 0):
        raise ValueError("no carrier at the IF")
    logarithm = np.log(np.abs(samples)) + 1j * np.unwrap(np.angle(samples))
    index = np.arange(count)
    centred = (index - (count - 1) / 2) / count
    columns = [centred ** order for order in range(DRIFT_ORDER + 1)]
    columns += [np.exp(2j * math.pi * harmonic * index / count) for harmonic in harmonics]
    solution, *_ = np.linalg.lstsq(np.array(columns).T, logarithm, rcond=None)
    drift = np.polynomial.polynomial.Polynomial(solution[:DRIFT_ORDER + 1].real)
    carrier = math.exp(drift(0.0))
    change = abs(math.exp(drift(0.5)) - math.exp(drift(-0.5)))
    return carrier, dict(zip(harmonics, solution[DRIFT_ORDER + 1:])), change


def measure(columns):
    time = columns["time"]
    frequency = constant(columns, "fif")
    periods = constant(columns, "periods")
    first = constant(columns, "first")
    if not (frequency > 0 and periods >= 1 and first >= 0 and periods == round(periods) and first == round(first)):
        raise ValueError(f"garbled window: fif {frequency:g}, {periods:g} periods from period {first:g}")
    samples = envelope(time, columns["vif"], frequency, first / frequency, int(periods))
    carrier, ratios, drift = fit(samples)
    figures = {"carrier_mv": 1000 * carrier, "drift_pct": 100 * drift / carrier}
    for name, harmonic in SIDEBANDS.items():
        figures[f"{name}_dbc"] = tones.db(abs(ratios[harmonic]))
    figures["vcclna_dbc"] = max(figures["vcclna_low_dbc"], figures["vcclna_high_dbc"])
    figures["vcc_dbc"] = max(figures["vcc_low_dbc"], figures["vcc_high_dbc"])
    return figures


def main():
    figures = measure(tones.read_waveform(FILE_NAME, COLUMNS))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"supply_ripple: {error}", file=sys.stderr)
        sys.exit(1)
