#!/usr/bin/env python3
"""First-IF swing at the second mixer's switches and their largest on-resistance, from benches/if_swing.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tones  # noqa: E402
from vce import parse_wrdata  # noqa: E402

FILE_NAME = "if_swing"
COLUMNS = ("sidep", "siden")
RON_FILE = "if_swing_ron"

# two periods of the 100 mhz beat after 20 ns of settling
WINDOW = (20e-9, 40e-9)


def read_resistance(folder):
    """On-resistance of the replica switch against its channel voltage."""
    columns = parse_wrdata((Path(folder) / RON_FILE).read_text(), scale="v-sweep")
    if "ron" not in columns:
        raise ValueError(f"{RON_FILE} holds no ron column")
    return columns["v-sweep"], columns["ron"]


def largest_resistance(resistance, low, high):
    """Largest on-resistance from channel voltage low to high."""
    volts, ohms = resistance
    return max(value for _, value in tones.window(volts, ohms, low, high))


def measure(columns, resistance, start=WINDOW[0], stop=WINDOW[1]):
    time = columns["time"]
    figures = {}
    for side in ("p", "n"):
        figures[f"swing_{side}_v"] = tones.swing(time, columns[f"side{side}"], start, stop)
        points = tones.window(time, columns[f"side{side}"], start, stop)
        figures[f"low_{side}_v"] = min(value for _, value in points)
        figures[f"high_{side}_v"] = max(value for _, value in points)
        figures[f"ron_{side}_ohm"] = largest_resistance(resistance, figures[f"low_{side}_v"], figures[f"high_{side}_v"])
    figures["swing_v"] = max(figures["swing_p_v"], figures["swing_n_v"])
    figures["ron_max_ohm"] = max(figures["ron_p_ohm"], figures["ron_n_ohm"])
    return figures


def main():
    resistance = read_resistance(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in measure(tones.read_waveform(FILE_NAME, COLUMNS), resistance).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"if_swing: {error}", file=sys.stderr)
        sys.exit(1)
