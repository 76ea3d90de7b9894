#!/usr/bin/env python3
"""Change of the first mixer's conversion gain when the divider runs on lop and lon, from benches/div_load.sp."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tones  # noqa: E402

IF_HZ = 644e6

# the if tank and the switch bases settle within about 15 periods, as in benches/chain_lp.sp
WINDOW = (16 / IF_HZ, 24 / IF_HZ)

# if power into 1 kohm over the -40 dbm available at the rf input
AVAILABLE_W = 1e-7
LOAD_OHM = 1000


def conversion_gain_db(columns):
    amplitude = abs(tones.phasor(columns["time"], columns["ifd"], IF_HZ, *WINDOW))
    return tones.db(amplitude / (2 * LOAD_OHM * AVAILABLE_W) ** 0.5)


def measure(alone, loaded):
    gain_alone = conversion_gain_db(alone)
    gain_loaded = conversion_gain_db(loaded)
    return {
        "conv_gain_db": gain_alone,
        "conv_gain_divider_db": gain_loaded,
        "gain_shift_db": abs(gain_loaded - gain_alone),
    }


def main():
    alone = tones.read_waveform("div_load_0", ("ifd",))
    loaded = tones.read_waveform("div_load_1", ("ifd",))
    for name, value in measure(alone, loaded).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"div_load: {error}", file=sys.stderr)
        sys.exit(1)
