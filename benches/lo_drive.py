#!/usr/bin/env python3
"""LO amplitude at the two switch bases, its balance and its phase, from benches/lo_drive.sp."""

import cmath
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tones  # noqa: E402

LO_HZ = 5152e6
IF_HZ = 644e6

# one if period holds exactly 8 lo and 9 rf periods, so the rf leaves the lo bin
WINDOW = (8 / IF_HZ, 12 / IF_HZ)


def measure(columns):
    bases = {name: tones.phasor(columns["time"], columns[name], LO_HZ, *WINDOW) for name in ("b4", "b5")}
    amplitudes = {name: abs(value) * 1e3 for name, value in bases.items()}
    smaller = min(amplitudes.values())
    larger = max(amplitudes.values())
    if not larger > 1e-3 or not smaller > 0:
        raise ValueError("no lo at the switch bases")
    phase = math.degrees(cmath.phase(bases["b4"] / bases["b5"]))
    return {
        "lo_b4_mv": amplitudes["b4"],
        "lo_b5_mv": amplitudes["b5"],
        "lo_min_mv": smaller,
        "lo_balance_db": tones.db(larger / smaller),
        "lo_phase_deg": phase,
        "lo_phase_error_deg": 180 - abs(phase),
    }


def main():
    columns = tones.read_waveform("lo_drive", ("b4", "b5"))
    for name, value in measure(columns).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"lo_drive: {error}", file=sys.stderr)
        sys.exit(1)
