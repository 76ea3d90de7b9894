#!/usr/bin/env python3
"""Largest collector-emitter voltage from the waveforms that benches/vce.sp writes."""

import math
import os
import sys

CASES = {
    "lp_pair": ("lp", "two tones at -25 dBm each"),
    "hl_pair": ("hl", "two tones at -25 dBm each"),
    "hl_tone": ("hl", "one tone at -9 dBm, 5796 MHz"),
}
DEVICES = ("q1 q2 q3 q4 q5 q6 q7 qr1 qr2 qf1 qf2 qf3 qf4 qf5 qf6 qt0 qt1 qt2 "
           "qt3a qt3b qp qrc qal qbl qah qbh qc1 qc2 qlo").split()
BLOCKS = {"q1": "lna", "q2": "lna", "q3": "mixer", "q4": "mixer", "q5": "mixer",
          "q6": "lo buffer", "q7": "lo buffer"}
MIN_POINTS = 100


def block(device):
    return BLOCKS.get(device, "bias cell")


def parse_wrdata(text, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError("empty waveform file")
    names = lines[0]
    if names[0] != scale or len(names) < 2:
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
    if len(columns[scale]) < MIN_POINTS:
        raise ValueError(f"only {len(columns[scale])} points")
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


def worst_case(peaks):
    """The case of the largest peak, from a mapping of case to (device, peak)."""
    if not peaks:
        raise ValueError("no cases")
    case = max(peaks, key=lambda name: peaks[name][1])
    return case, *peaks[case]


def read_cases(folder, cases=CASES):
    """Columns of every case's waveform file, vce_CASE in folder."""
    columns = {}
    for case in cases:
        with open(os.path.join(folder, f"vce_{case}")) as handle:
            columns[case] = parse_wrdata(handle.read())
    return columns


def main():
    columns = read_cases(os.environ.get("SIGNOFF_DIR", "."))
    peaks = {}
    for case, (range_name, signal) in CASES.items():
        device, peak = worst_device(columns[case])
        peaks[case] = (device, peak)
        print(f"vce_max_{case}_v = {peak:.6g}")
        print(f"# {range_name}, {signal}: largest {device} ({block(device)}) at {peak:.4g} V")

    for range_name in ("lp", "hl"):
        cases = [case for case in CASES if CASES[case][0] == range_name]
        case, device, peak = worst_case({case: peaks[case] for case in cases})
        floor_device, floor = min((least_device(columns[case]) for case in cases), key=lambda item: item[1])
        print(f"vce_max_{range_name}_v = {peak:.6g}")
        print(f"vce_q2_{range_name}_v = {max(max(columns[case]['q2']) for case in cases):.6g}")
        print(f"vce_min_{range_name}_v = {floor:.6g}")
        print(f"# least in {range_name}: {floor_device} ({block(floor_device)})")

    case, device, peak = worst_case(peaks)
    range_name, signal = CASES[case]
    print(f"# worst: {range_name}, {signal}, {device} ({block(device)})")
    print(f"vce_max_v = {peak:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"vce: {error}", file=sys.stderr)
        sys.exit(1)
