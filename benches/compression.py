#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

POINT = re.compile(r"^compression_point\s+(\S+)\s+(\S+)\s*$")
LOAD_OHM = 1000.0


def parse_points(text):
    """(input dBm, if amplitude mV) pairs from the deck's compression_point lines, sorted by level."""
    points = {}
    for line in text.splitlines():
        if not line.startswith("compression_point"):
            continue
        match = POINT.match(line)
        if not match:
            raise ValueError(f"unparsed line '{line.strip()}'")
        level, amplitude = float(match.group(1)), float(match.group(2))
        if not (math.isfinite(level) and math.isfinite(amplitude)) or amplitude <= 0:
            raise ValueError(f"bad point '{line.strip()}'")
        if level in points:
            raise ValueError(f"level {level} dBm appears twice")
        points[level] = amplitude
    if len(points) < 3:
        raise ValueError(f"{len(points)} compression points, at least 3 needed")
    return sorted(points.items())


def gain_db(level_dbm, amplitude_mv):
    """Conversion gain from available rf power to if power into the load."""
    if_dbm = 10 * math.log10((amplitude_mv / 1000) ** 2 / 2 / LOAD_OHM * 1000)
    return if_dbm - level_dbm


def compression_point(points):
    """Input level where the gain first falls 1 dB below its value at the lowest level."""
    gains = [(level, gain_db(level, amplitude)) for level, amplitude in points]
    small_signal = gains[0][1]
    for (level0, gain0), (level1, gain1) in zip(gains, gains[1:]):
        drop0, drop1 = small_signal - gain0, small_signal - gain1
        if drop1 >= 1.0:
            return small_signal, level0 + (1.0 - drop0) * (level1 - level0) / (drop1 - drop0)
    raise ValueError(f"gain falls only {small_signal - min(g for _, g in gains):.3f} dB up to {gains[-1][0]} dBm")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    points = parse_points(log.read_text())
    small_signal, p1db = compression_point(points)
    print(f"small_signal_gain_db = {small_signal:.4f}")
    print(f"p1db_in_dbm = {p1db:.4f}")
    print(f"top_level_dbm = {points[-1][0]:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"compression: {error}", file=sys.stderr)
        sys.exit(1)
