#!/usr/bin/env python3
"""Baseband gain, I/Q balance, first-IF swing and second-IF current from benches/rx_bb.sp."""

import cmath
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tones  # noqa: E402

FILE_NAME = "rx_bb"
COLUMNS = ("bbi", "bbq", "ifd", "sidep", "siden", "iif2", "ifront")

# rf 5812.1 mhz against lo 5152 mhz and lo2 644 mhz
BASEBAND_HZ = 16.1e6
IF_HZ = 660.1e6
STOP = 160e-9
START = STOP - 2 / BASEBAND_HZ

# half the open-circuit amplitude of the -40 dbm source
AVAILABLE_V = 6.3246e-3 / 2


def measure(columns, start=START, stop=STOP):
    time = columns["time"]
    i_tone = tones.phasor(time, columns["bbi"], BASEBAND_HZ, start, stop)
    q_tone = tones.phasor(time, columns["bbq"], BASEBAND_HZ, start, stop)
    if_tone = tones.phasor(time, columns["ifd"], IF_HZ, start, stop)
    gain_i = tones.db(abs(i_tone) / AVAILABLE_V)
    gain_q = tones.db(abs(q_tone) / AVAILABLE_V)
    phase = math.degrees(cmath.phase(q_tone / i_tone)) if abs(i_tone) > 0 else math.nan
    return {
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "conv_gain_db": min(gain_i, gain_q),
        "iq_gain_error_db": abs(gain_i - gain_q),
        "iq_phase_deg": phase,
        "iq_phase_error_deg": abs(abs(phase) - 90),
        "if_gain_db": tones.db(abs(if_tone) / AVAILABLE_V),
        "second_gain_db": tones.db(max(abs(i_tone), abs(q_tone)) / abs(if_tone)),
        "if_swing_v": max(tones.swing(time, columns[side], start, stop) for side in ("sidep", "siden")),
        "if2_current_ma": 1000 * tones.mean(time, columns["iif2"], start, stop),
        "front_current_ma": 1000 * tones.mean(time, columns["ifront"], start, stop),
    }


def power_mw(figures, supply):
    return supply * (figures["if2_current_ma"] + figures["front_current_ma"])


def main():
    figures = measure(tones.read_waveform(FILE_NAME, COLUMNS))
    figures["power_mw"] = power_mw(figures, float(os.environ.get("SIGNOFF_VDD", "nan")))
    if not math.isfinite(figures["iq_phase_deg"]):
        raise ValueError("no I tone to take the phase from")
    if not math.isfinite(figures["power_mw"]):
        raise ValueError("SIGNOFF_VDD does not give the supply")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"rx_bb: {error}", file=sys.stderr)
        sys.exit(1)
