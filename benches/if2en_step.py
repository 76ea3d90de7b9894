#!/usr/bin/env python3
"""First-IF level before and after if2en rises, and the settling of the baseband, from benches/if2en_step.sp."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tones  # noqa: E402

FILE_NAME = "if2en_step"
COLUMNS = ("bbi", "bbq", "ifd")

IF_HZ = 660.1e6
LO2_HZ = 644e6
BASEBAND_HZ = 16.1e6
STEP = 40e-9
STOP = 170e-9

# before: ten if periods ending at the step; after: one baseband period ending at the stop
BEFORE = (STEP - 10 / IF_HZ, STEP)
AFTER = (STOP - 1 / BASEBAND_HZ, STOP)

# the envelope of an I/Q pair of one tone is flat, and a gain error of 0.25 dB ripples it by 1.5 %
SETTLE_BAND = 0.03


def envelope(columns):
    return [math.hypot(i, q) for i, q in zip(columns["bbi"], columns["bbq"])]


def settle_time(time, values, start, stop, period, band):
    """Time from start until every period's mean stays within band of the final level.

    The final level is the mean over the last half baseband period, which holds a whole period
    of the envelope's ripple at twice the baseband.
    """
    final = tones.mean(time, values, stop - 0.5 / BASEBAND_HZ, stop)
    if not final > 0:
        raise ValueError("no baseband after the step")
    count = int((stop - start) / period)
    if count < 2:
        raise ValueError("the run ends too soon after the step")
    last_out = None
    for index in range(count):
        level = tones.mean(time, values, start + index * period, start + (index + 1) * period)
        if abs(level / final - 1) > band:
            last_out = index
    if last_out == count - 1:
        raise ValueError("the baseband has not settled by the end of the run")
    return 0.0 if last_out is None else (last_out + 1) * period


def measure(columns):
    time = columns["time"]
    before = abs(tones.phasor(time, columns["ifd"], IF_HZ, *BEFORE))
    after = abs(tones.phasor(time, columns["ifd"], IF_HZ, *AFTER))
    bb = envelope(columns)
    return {
        "if_before_mv": 1000 * before,
        "if_after_mv": 1000 * after,
        "if_change_db": tones.db(after / before),
        "bb_amp_mv": 1000 * tones.mean(time, bb, *AFTER),
        "bb_settle_ns": 1e9 * settle_time(time, bb, STEP, STOP, 1 / LO2_HZ, SETTLE_BAND),
    }


def main():
    for name, value in measure(tones.read_waveform(FILE_NAME, COLUMNS)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"if2en_step: {error}", file=sys.stderr)
        sys.exit(1)
