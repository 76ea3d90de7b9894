#!/usr/bin/env python3
"""RF level at which the largest HBT collector-emitter voltage reaches the limit, from benches/vce_limit.sp."""

import math
import os
import re
import sys
from pathlib import Path

from vce import DEVICES, block

POINT = re.compile(r"^vce_limit_point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SUPPLY = re.compile(r"^vce_limit_supply\s+(\S+)\s*$")
RANGES = ("lp", "hl")
LIMIT_V = 1.6
SUPPLY_V = 1.6


def parse_points(text, devices=DEVICES):
    """Peaks by range, level and device, from the deck's vce_limit_point lines."""
    peaks = {}
    for line in text.splitlines():
        if line.startswith("vce_limit_failed"):
            raise ValueError(f"transient stopped short: '{line.strip()}'")
        if not line.startswith("vce_limit_point"):
            continue
        match = POINT.match(line)
        if not match:
            raise ValueError(f"unparsed line '{line.strip()}'")
        range_name, level, device, peak = match.groups()
        level, peak = float(level), float(peak)
        if range_name not in RANGES or device not in devices:
            raise ValueError(f"unknown range or device in '{line.strip()}'")
        if not (math.isfinite(level) and math.isfinite(peak)):
            raise ValueError(f"bad point '{line.strip()}'")
        levels = peaks.setdefault(range_name, {}).setdefault(level, {})
        if device in levels:
            raise ValueError(f"{device} at {level} dBm in {range_name} appears twice")
        levels[device] = peak
    for range_name in RANGES:
        levels = peaks.get(range_name, {})
        if len(levels) < 2:
            raise ValueError(f"{len(levels)} levels in {range_name}, at least 2 needed")
        for level, by_device in levels.items():
            missing = [device for device in devices if device not in by_device]
            if missing:
                raise ValueError(f"{range_name} at {level} dBm misses {missing}")
    return peaks


def parse_supply(text):
    values = [float(match.group(1)) for match in map(SUPPLY.match, text.splitlines()) if match]
    if len(values) != 1:
        raise ValueError(f"{len(values)} supply lines, expected 1")
    return values[0]


def crossing(series, limit=LIMIT_V):
    """First level where a sorted (level, peak) series reaches limit, interpolated in dB; None if it never does."""
    if series[0][1] >= limit:
        raise ValueError(f"{series[0][1]:.4g} V already at the lowest level {series[0][0]} dBm")
    for (level0, peak0), (level1, peak1) in zip(series, series[1:]):
        if peak1 >= limit:
            return level0 + (limit - peak0) * (level1 - level0) / (peak1 - peak0)
    return None


def range_crossing(levels, limit=LIMIT_V):
    """(level, device) where the first device group reaches limit, or None."""
    found = []
    for device in sorted({device for by_device in levels.values() for device in by_device}):
        series = [(level, levels[level][device]) for level in sorted(levels)]
        level = crossing(series, limit)
        if level is not None:
            found.append((level, device))
    return min(found) if found else None


def largest(by_device):
    device = max(by_device, key=by_device.get)
    return device, by_device[device]


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    text = log.read_text()
    supply = parse_supply(text)
    if abs(supply - SUPPLY_V) > 1e-3:
        raise ValueError(f"supply {supply} V, the record needs {SUPPLY_V} V")
    peaks = parse_points(text)

    for range_name in RANGES:
        levels = peaks[range_name]
        for level in sorted(levels):
            device, peak = largest(levels[level])
            print(f"# {range_name} {level:g} dBm: {peak:.4f} V in {device} ({block(device)})")
        found = range_crossing(levels)
        top = max(levels)
        if found is None:
            device, peak = largest(levels[top])
            print(f"# {range_name}: below {LIMIT_V} V up to {top:g} dBm, {peak:.4f} V in {device} ({block(device)})")
            print(f"vce_limit_{range_name}_above_dbm = {top:.2f}")
        else:
            level, device = found
            print(f"# {range_name}: {device} ({block(device)}) reaches {LIMIT_V} V at {level:.2f} dBm")
            print(f"vce_limit_{range_name}_dbm = {level:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"vce_limit: {error}", file=sys.stderr)
        sys.exit(1)
