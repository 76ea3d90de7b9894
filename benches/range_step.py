#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from supply_step import edge_response  # noqa: E402
from vce import parse_wrdata  # noqa: E402

FILE_NAME = "range_step"

# edges of benches/range_step.sp, each with the end of its hold
EDGES = {"up": (50e-9, 3050e-9), "down": (3050e-9, 6050e-9)}


def overshoot(time, current, start, end, settled, rising):
    """Largest excursion past the settled current in the direction of the change, in percent of it."""
    window = [value for moment, value in zip(time, current) if start <= moment <= end]
    excess = max(window) - settled if rising else settled - min(window)
    return max(0.0, 100 * excess / settled)


def main():
    columns = parse_wrdata((Path(os.environ.get("SIGNOFF_DIR", ".")) / FILE_NAME).read_text())
    if "ilna" not in columns:
        raise ValueError(f"{FILE_NAME} holds no ilna column")
    time, current = columns["time"], columns["ilna"]

    settle_times = []
    for edge, (start, end) in EDGES.items():
        settled, _, settle = edge_response(time, current, start, end)
        range_name = "hl" if edge == "up" else "lp"
        print(f"i_{range_name}_ma = {settled * 1e3:.5g}")
        print(f"settle_{edge}_ns = {settle:.4g}")
        print(f"overshoot_{edge}_pct = {overshoot(time, current, start, end, settled, edge == 'up'):.3f}")
        settle_times.append(settle)
    print(f"settle_ns = {max(settle_times):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"range_step: {error}", file=sys.stderr)
        sys.exit(1)
