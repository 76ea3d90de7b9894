"""Single-bin DFTs and swings over windows of a transient on ngspice's uneven time grid."""

import cmath
import math
import os
from pathlib import Path

from vce import parse_wrdata


def read_waveform(name, columns):
    """Columns of the wrdata file NAME in $SIGNOFF_DIR, which must hold every column named."""
    data = parse_wrdata((Path(os.environ.get("SIGNOFF_DIR", ".")) / name).read_text())
    missing = [column for column in columns if column not in data]
    if missing:
        raise ValueError(f"{name} holds no {' '.join(missing)}")
    return data


def window(time, values, start, stop):
    """Points of the window from start to stop, with the ends interpolated."""
    if not start < stop:
        raise ValueError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")

    def at(moment):
        for index in range(1, len(time)):
            if time[index] >= moment:
                share = (moment - time[index - 1]) / (time[index] - time[index - 1])
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    inside = [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    return [(start, at(start))] + inside + [(stop, at(stop))]


def phasor(time, values, frequency, start, stop):
    """Complex amplitude of the tone at frequency: its peak and its cosine phase."""
    points = window(time, values, start, stop)
    total = 0j
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        total += 0.5 * (t1 - t0) * (v0 * cmath.exp(-2j * math.pi * frequency * t0)
                                    + v1 * cmath.exp(-2j * math.pi * frequency * t1))
    return 2 * total / (stop - start)


def mean(time, values, start, stop):
    points = window(time, values, start, stop)
    area = sum(0.5 * (t1 - t0) * (v0 + v1) for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def swing(time, values, start, stop):
    """Largest excursion from the window's mean, either way."""
    centre = mean(time, values, start, stop)
    points = [value for _, value in window(time, values, start, stop)]
    return max(max(points) - centre, centre - min(points))


def db(ratio):
    if not ratio > 0:
        raise ValueError(f"no tone to take the level of ({ratio:g})")
    return 20 * math.log10(ratio)
