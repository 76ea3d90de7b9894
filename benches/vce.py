#!/usr/bin/env python3
"""Largest collector-emitter voltage from the waveforms that benches/vce.sp writes."""

import math
import os
import sys

RANGES = {"lp": "vce_range0", "hl": "vce_range1"}
DEVICES = ("q1 q2 q3 q4 q5 q6 q7 qr1 qr2 qf1 qf2 qf3 qf4 qf5 qf6 qt0 qt1 qt2 "
           "qt3a qt3b qp qrc qal qbl qah qbh qc1 qc2 qlo").split()
MIN_POINTS = 100


def parse_wrdata(text):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError("empty waveform file")
    names = lines[0]
    if names[0] != "time" or len(names) < 2:
        raise ValueError(f"unexpected header {names[:3]}")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"line {number} has {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            value = float(field)
            if not math.isfinite(value):
                raise ValueError(f"line {number}: {name} is {field}")
            columns[name].append(value)
    if len(columns["time"]) < MIN_POINTS:
        raise ValueError(f"only {len(columns['time'])} time points")
    return columns


def extreme_device(columns, pick, devices=DEVICES):
    """The device whose collector-emitter voltage reaches the extreme that pick (max or min) takes."""
    missing = [name for name in devices if name not in columns]
    if missing:
        raise ValueError(f"missing devices {missing}")
    extremes = {name: pick(columns[name]) for name in devices}
    name = pick(extremes, key=extremes.get)
    return name, extremes[name]


def worst_device(columns, devices=DEVICES):
    return extreme_device(columns, max, devices)


def least_device(columns, devices=DEVICES):
    return extreme_device(columns, min, devices)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    overall = -math.inf
    for range_name, file_name in RANGES.items():
        with open(os.path.join(folder, file_name)) as handle:
            columns = parse_wrdata(handle.read())
        device, peak = worst_device(columns)
        print(f"vce_max_{range_name}_v = {peak:.6g}")
        print(f"vce_q2_{range_name}_v = {max(columns['q2']):.6g}")
        print(f"# worst device in {range_name}: {device}")
        device, floor = least_device(columns)
        print(f"vce_min_{range_name}_v = {floor:.6g}")
        print(f"# least device in {range_name}: {device}")
        overall = max(overall, peak)
    print(f"vce_max_v = {overall:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"vce: {error}", file=sys.stderr)
        sys.exit(1)
