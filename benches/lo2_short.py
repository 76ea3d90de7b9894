#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tones  # noqa: E402
from vce import parse_wrdata  # noqa: E402

# levels of benches/lo2_short.sp, nominal first
LEVELS = [-5, -8, -11, -14, -17, -20]
PHASES = ["p0", "p90", "p180", "p270"]
WINDOW_PERIODS = 4
# The window spans WINDOW_PERIODS second-lo periods, and it is read as a whole number of lo
# periods. Edges of the lo2 driver still move by some ps while its ac-coupled inputs settle,
# so a span within a quarter lo period of a whole number counts as that number, and any other
# span is printed as it is.
SPAN_TOLERANCE = 0.25


def crossings(time, values, threshold, rising):
    """Interpolated times at which the waveform crosses the threshold in one direction."""
    found = []
    for index in range(1, len(time)):
        before = values[index - 1] - threshold
        after = values[index] - threshold
        if (rising and before < 0 <= after) or (not rising and before >= 0 > after):
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def column(columns, name, file_name):
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise ValueError(f"{file_name} holds no {name} column")


def half_supply(columns, file_name):
    supply = column(columns, "vccif2", file_name)
    level = sum(supply) / len(supply)
    if level <= 0:
        raise ValueError(f"{file_name}: vccif2 is {level:.4g} V")
    return level / 2


def window(time, gate, threshold):
    """First and last p0 rising crossing of the last WINDOW_PERIODS periods, or None if p0 stalls."""
    rises = crossings(time, gate, threshold, True)
    if len(rises) < WINDOW_PERIODS + 1:
        return None
    return rises[-WINDOW_PERIODS - 1], rises[-1]


def division(time, lo, gate, threshold):
    """Lo periods over second-lo periods across the window, or None if p0 does not toggle."""
    span = window(time, gate, threshold)
    if span is None:
        return None
    lo_rises = crossings(time, lo, 0.0, True)
    if len(lo_rises) < 2:
        raise ValueError("the lo source does not toggle")
    lo_period = (lo_rises[-1] - lo_rises[0]) / (len(lo_rises) - 1)
    span_periods = (span[1] - span[0]) / lo_period
    whole = round(span_periods)
    if abs(span_periods - whole) <= SPAN_TOLERANCE:
        return whole / WINDOW_PERIODS
    return span_periods / WINDOW_PERIODS


def pulses(time, values, threshold, start, period):
    """Rise and centre of each pulse that rises inside one window period after start."""
    rises = crossings(time, values, threshold, True)
    falls = crossings(time, values, threshold, False)
    found = []
    for rise in rises:
        if start - 1e-15 <= rise < start + WINDOW_PERIODS * period - 1e-15:
            later = [fall for fall in falls if fall > rise]
            if not later:
                raise ValueError(f"a pulse rising at {rise:.4g} s does not fall")
            found.append((rise, later[0]))
    if len(found) != WINDOW_PERIODS:
        raise ValueError(f"{len(found)} pulses in the window, expected {WINDOW_PERIODS}")
    return found


def phase_figures(time, gates, threshold):
    """Duty of each phase in percent, and the phase error of each adjacent pair in degrees.

    The error of a pair is the spacing of the two pulse centres (halfway between the vcc/2
    crossings of the rise and the fall) less a quarter period, averaged over the window."""
    span = window(time, gates["p0"], threshold)
    if span is None:
        raise ValueError("p0 does not toggle")
    period = (span[1] - span[0]) / WINDOW_PERIODS
    start = span[0] - period / 8
    found = {name: pulses(time, gates[name], threshold, start, period) for name in PHASES}
    duty = {}
    centre = {}
    for name in PHASES:
        duty[name] = 100 * sum(fall - rise for rise, fall in found[name]) / (WINDOW_PERIODS * period)
        centre[name] = [(rise + fall) / 2 for rise, fall in found[name]]
    errors = {}
    for index, name in enumerate(PHASES):
        following = PHASES[(index + 1) % len(PHASES)]
        spacings = []
        for moment in centre[name]:
            later = [other for other in centre[following] + [c + WINDOW_PERIODS * period for c in centre[following]] if other > moment]
            spacings.append(min(later) - moment)
        spacing = sum(spacings) / len(spacings)
        errors[f"{name}_{following}"] = 360 * spacing / period - 90
    return duty, errors, span


def iq_error(errors):
    """Quadrature error of p0 - p180 against p90 - p270, each placed at the mean of its two centres."""
    return (errors["p0_p90"] + errors["p180_p270"]) / 2


def worst(values):
    """Key and value of the largest magnitude."""
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def lowest_level(divisions):
    """Lowest level of the run of levels from the nominal one down that all divide by 8."""
    lowest = None
    for level in LEVELS:
        if divisions.get(level) != 8:
            break
        lowest = level
    return lowest


def read(folder, level):
    file_name = f"lo2_short_level{level}"
    path = folder / file_name
    if not path.exists():
        raise ValueError(f"{file_name} is missing")
    return file_name, parse_wrdata(path.read_text())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    divisions = {}
    runs = {}
    for level in LEVELS:
        file_name, columns = read(folder, level)
        runs[level] = file_name, columns
        threshold = half_supply(columns, file_name)
        ratio = division(columns["time"], column(columns, "losrc", file_name), column(columns, "p0", file_name), threshold)
        divisions[level] = ratio
        shown = "none" if ratio is None else f"{ratio:.4g}"
        print(f"division at {level} dBm: {shown}")

    file_name, columns = runs[LEVELS[0]]
    time = columns["time"]
    threshold = half_supply(columns, file_name)
    ratio = divisions[LEVELS[0]]
    if ratio is None:
        raise ValueError(f"p0 does not toggle at {LEVELS[0]} dBm")
    print(f"division = {ratio:.4g}")

    gates = {name: column(columns, name, file_name) for name in PHASES}
    duty, errors, (start, end) = phase_figures(time, gates, threshold)
    for name in PHASES:
        print(f"duty_{name}_pct = {duty[name]:.4g}")
    for pair, error in errors.items():
        print(f"phase_{pair}_deg = {error:.4g}")
    name, deviation = worst({name: duty[name] - 25 for name in PHASES})
    print(f"duty_error_pct = {abs(deviation):.4g}")
    print(f"duty worst at {name}")
    pair, error = worst(errors)
    print(f"phase_error_deg = {abs(error):.4g}")
    print(f"phase worst at {pair}")
    print(f"iq_phase_error_deg = {abs(iq_error(errors)):.4g}")

    total = -tones.mean(time, column(columns, "i(vif2)", file_name), start, end)
    divider = tones.mean(time, column(columns, "i(vmdiv)", file_name), start, end)
    print(f"if2_current_ma = {total * 1e3:.4g}")
    print(f"div8_current_ma = {divider * 1e3:.4g}")
    print(f"lo2_current_ma = {(total - divider) * 1e3:.4g}")

    lowest = lowest_level(divisions)
    if lowest is None:
        raise ValueError(f"no level divides by 8, not even {LEVELS[0]} dBm")
    print(f"lowest_loin_dbm = {lowest}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"lo2_short: {error}", file=sys.stderr)
        sys.exit(1)
