#!/usr/bin/env python3
"""Spread of the trim dac from a run of the trim bench with mismatch, as plusargs of the model's trim record.

Each sample's swept vcclna currents are fitted as a * nominal + b over every code, against the run's
nominal sweep. The record draws a and b with the same means, deviations and correlation, plus an
independent residual for each code.
"""
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trim_search as search  # noqa: E402

SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
LEAST_SAMPLES = 10


def fit(nominal, sample):
    """Gain and offset of sample = a * nominal + b by least squares, and the rms residual."""
    codes = sorted(nominal)
    if codes != sorted(sample) or len(codes) < 3:
        raise ValueError("nominal and sample must hold the same three or more codes")
    x = [nominal[code] for code in codes]
    y = [sample[code] for code in codes]
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread <= 0:
        raise ValueError("the nominal currents do not differ")
    gain = sum((xi - mean_x) * (yi - mean_y) for xi, yi in zip(x, y)) / spread
    offset = mean_y - gain * mean_x
    residual = math.sqrt(sum((yi - gain * xi - offset) ** 2 for xi, yi in zip(x, y)) / (len(x) - 2))
    return gain, offset, residual


def statistics(fits):
    """Means and deviations of gain and offset, their correlation, and the rms residual."""
    if len(fits) < LEAST_SAMPLES:
        raise ValueError(f"{len(fits)} samples, at least {LEAST_SAMPLES} are needed")
    gains = [item[0] for item in fits]
    offsets = [item[1] for item in fits]
    count = len(fits)
    mean_gain, mean_offset = sum(gains) / count, sum(offsets) / count
    sigma_gain = math.sqrt(sum((g - mean_gain) ** 2 for g in gains) / (count - 1))
    sigma_offset = math.sqrt(sum((o - mean_offset) ** 2 for o in offsets) / (count - 1))
    covariance = sum((g - mean_gain) * (o - mean_offset) for g, o in zip(gains, offsets)) / (count - 1)
    correlation = covariance / (sigma_gain * sigma_offset) if sigma_gain > 0 and sigma_offset > 0 else 0.0
    residual = math.sqrt(sum(item[2] ** 2 for item in fits) / count)
    return {"gain": mean_gain, "sigma_gain": sigma_gain, "offset": mean_offset, "sigma_offset": sigma_offset,
            "correlation": correlation, "residual": residual}


def sweep(path):
    points = search.parse_points(path.read_text())
    return {name: search.sweep_currents(points, name) for name in search.TARGETS_MA}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="the trim bench's run folder of one corner, e.g. spec/trim")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    nominal = sweep(args.folder / args.corner / "trim_sweep.log")
    folders = sorted((int(match.group(1)), path) for path in args.folder.glob(f"{args.corner}_sample_*")
                     if (match := SAMPLE_FOLDER.search(path.name)))
    samples = [sweep(path / "trim_sweep.log") for _, path in folders]
    plusargs = []
    for name in search.TARGETS_MA:
        fits = [fit(nominal[name], sample[name]) for sample in samples]
        figures = statistics(fits)
        print(f"# {name}: {len(fits)} samples, " + ", ".join(f"{key} {value:.5g}" for key, value in figures.items()))
        plusargs += [f"+{name}_{key}={value:.6g}" for key, value in figures.items()]
    print(" ".join(plusargs))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, KeyError, OSError) as error:
        print(f"model_trim: {error}", file=sys.stderr)
        sys.exit(1)
