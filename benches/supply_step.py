#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vce import parse_wrdata  # noqa: E402

RANGES = {"lp": "supply_step_range0", "hl": "supply_step_range1"}

# edges of benches/supply_step.sp, each with the end of its hold
EDGES = {"up": (50e-9, 3050e-9), "down": (3050e-9, 6050e-9)}
SETTLED_WINDOW = 20e-9
BAND = 0.02


def edge_response(time, current, start, end):
    """Peak deviation in percent of the settled current, and the time after the edge to stay within 2%."""
    if time[-1] < end - 1e-12:
        raise ValueError(f"the run ends at {time[-1]:.4g} s, before {end:.4g} s")
    tail = [value for moment, value in zip(time, current) if end - SETTLED_WINDOW <= moment <= end]
    if len(tail) < 5:
        raise ValueError(f"only {len(tail)} points in the settled window before {end:.4g} s")
    settled = sum(tail) / len(tail)
    if settled <= 0:
        raise ValueError(f"settled current {settled:.4g} A is not positive")
    peak = 0.0
    last_outside = start
    for moment, value in zip(time, current):
        if start <= moment <= end:
            deviation = abs(value - settled) / settled
            peak = max(peak, deviation)
            if deviation > BAND:
                last_outside = moment
    return settled, 100 * peak, (last_outside - start) * 1e9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst_peak = -math.inf
    worst_settle = -math.inf
    for range_name, file_name in RANGES.items():
        columns = parse_wrdata((folder / file_name).read_text())
        if "ilna" not in columns:
            raise ValueError(f"{file_name} holds no ilna column")
        for edge, (start, end) in EDGES.items():
            settled, peak, settle = edge_response(columns["time"], columns["ilna"], start, end)
            print(f"i_{range_name}_{edge}_ma = {settled * 1e3:.5g}")
            print(f"peak_{range_name}_{edge}_pct = {peak:.4g}")
            print(f"settle_{range_name}_{edge}_ns = {settle:.4g}")
            worst_peak = max(worst_peak, peak)
            worst_settle = max(worst_settle, settle)
    print(f"peak_pct = {worst_peak:.4g}")
    print(f"settle_ns = {worst_settle:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"supply_step: {error}", file=sys.stderr)
        sys.exit(1)
