import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

TARGETS_MA = {"lp": 3.0, "hl": 8.0}
RANGE_PIN = {"lp": 0, "hl": 1}
CODES = tuple(range(16))
RESET_CODE = 6
TRIM_TEMP = 27.0
TRIM_VDD = 1.5

# a current outside target / 10 to 10 x target is a broken run, not a trim result
PLAUSIBLE_FACTOR = 10

TAG = "trim_point"
STEPS = ("sweep", "held", "check")
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")
COILS = {"xlg": ("lgin", "base"), "xls": ("emit", "gnd"), "xlload": ("vcclna", "lna_out")}
FEED = ("xrf", ("vb", "base", "gnd"))
BENCH = "trim"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"\bsample (\d+)$")
TEMPERATURE_RUN = re.compile(r"^trim (\S+) temp=(\S+): (.*)$")
HELD_FIGURES = [f"{figure}_{name}{unit}" for name in TARGETS_MA
                for figure, unit in (("code", ""), ("i", "_ma"), ("error", "_pct"))]


class Point(NamedTuple):
    step: str
    range: str
    code: int
    temp: float
    vdd: float
    current_ma: float
    base_ua: float
    drop_rf_mv: float
    drop_rnf_mv: float


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"not a number {text!r} in {line!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"value is not finite in {line!r}")
    return value


def parse_points(text):
    points = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith(TAG):
            continue
        if fields[0] != TAG or len(fields) != len(Point._fields) + 1:
            raise ValueError(f"garbled point line {line!r}")
        step, range_name, code_text = fields[1:4]
        if step not in STEPS:
            raise ValueError(f"unknown step {step!r} in {line!r}")
        if range_name not in TARGETS_MA:
            raise ValueError(f"unknown range {range_name!r} in {line!r}")
        if not code_text.isdigit() or int(code_text) not in CODES:
            raise ValueError(f"bad trim code {code_text!r} in {line!r}")
        temp, vdd, current, base, drop_rf, drop_rnf = (number(field, line) for field in fields[4:])

        # ngspice prints amperes and volts
        point = Point(step, range_name, int(code_text), temp, vdd,
                      current * 1e3, base * 1e6, drop_rf * 1e3, drop_rnf * 1e3)
        key = (step, range_name, point.code)
        if key in points:
            raise ValueError(f"point {key} printed twice")
        points[key] = point
    if not points:
        raise ValueError("no point lines in the output")
    return points


def analysis_temperatures(text):
    return [number(match[1], match[0]) for match in TEMPERATURE_LINE.finditer(text)]


def coil_lines(text):
    found = {}
    for line in text.splitlines():
        card = line.split("$")[0].strip()
        fields = card.split()
        if not fields or fields[0].lower() not in COILS:
            continue
        name = fields[0].lower()
        if name in found:
            raise ValueError(f"coil {name} placed twice")
        if len(fields) < 4 or tuple(fields[1:3]) != COILS[name] or fields[3] != "rxfe_coil":
            raise ValueError(f"coil {name} is not an rxfe_coil between {' and '.join(COILS[name])}: {line!r}")
        found[name] = card
    missing = [name for name in COILS if name not in found]
    if missing:
        raise ValueError(f"no coils {missing} in the front end")
    return [found[name] for name in COILS]


def feed_line(text):
    name, nodes = FEED
    found = []
    inside = False
    for line in text.splitlines():
        card = line.split("$")[0].strip()
        fields = card.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "rxfe_lna"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == name:
            found.append(fields)
    if len(found) != 1:
        raise ValueError(f"rxfe_lna holds {len(found)} base feeds named {name}, not one")
    fields = found[0]
    if len(fields) < 5 or tuple(field.lower() for field in fields[1:4]) != nodes:
        raise ValueError(f"base feed {name} does not run from vb to base with gnd as its body: {' '.join(fields)!r}")
    model = fields[4]
    parameters = {}
    for field in fields[5:]:
        key, equals, value = field.partition("=")
        if not equals or not key or not value:
            raise ValueError(f"unreadable parameter {field!r} of the base feed")
        parameters[key.lower()] = value
    if "w" not in parameters or "l" not in parameters:
        raise ValueError(f"base feed {name} has no w or l: {' '.join(fields)!r}")
    return model, parameters


def sweep_currents(points, range_name):
    found = {code: point.current_ma for (step, name, code), point in points.items()
             if step == "sweep" and name == range_name}
    missing = [code for code in CODES if code not in found]
    if missing:
        raise ValueError(f"sweep of {range_name} lacks codes {missing}")
    return found


def plausible(current, target):
    if not (math.isfinite(current) and target / PLAUSIBLE_FACTOR < current < target * PLAUSIBLE_FACTOR):
        raise ValueError(f"implausible current {current} mA against a target of {target} mA")
    return current


def check_currents(currents, target):
    missing = [code for code in CODES if code not in currents]
    extra = sorted(set(currents) - set(CODES))
    if missing or extra:
        raise ValueError(f"currents lack codes {missing} or hold unknown codes {extra}")
    for code in CODES:
        plausible(currents[code], target)


def nearest_code(currents, target):
    check_currents(currents, target)

    # on a tie the lower code wins, as for a tester that steps upwards and keeps strict improvements
    return min(CODES, key=lambda code: (abs(currents[code] - target), code))


def error_pct(current, target):
    return abs(plausible(current, target) / target - 1) * 100


def span_margin_pct(currents, target):
    check_currents(currents, target)
    low = (target - currents[CODES[0]]) / target * 100
    high = (currents[CODES[-1]] - target) / target * 100
    return min(low, high)


def untrimmed_pct(currents, target):
    check_currents(currents, target)
    return error_pct(currents[RESET_CODE], target)


def finite_values(values):
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"value is not finite: {value}")
    return values


def largest_error(values):
    return max(finite_values(values))


def smallest_margin(values):
    return min(finite_values(values))


# records made from signoff's run folders

def trim_rows(text):
    rows = {}
    for row in tomllib.loads(text).get("spec", []):
        if not str(row.get("figure", "")).startswith(f"{BENCH}."):
            continue
        if ("min" in row) == ("max" in row):
            raise ValueError(f"row {row.get('name')} has no single limit")
        rows[row["name"]] = "min" if "min" in row else "max"
    if not rows:
        raise ValueError(f"no rows of bench {BENCH} in the limits")
    return rows


def read_values(text):
    reader = csv.reader(io.StringIO(text))
    if next(reader, None) != VALUE_COLUMNS:
        raise ValueError(f"values table does not start with {','.join(VALUE_COLUMNS)}")
    values = {}
    for fields in reader:
        if len(fields) != len(VALUE_COLUMNS):
            raise ValueError(f"garbled values line {','.join(fields)!r}")
        row, where, value, unit, _ = fields
        values.setdefault(row, []).append((number(value, ",".join(fields)), where, unit))
    return values


def worst(values, direction):
    finite_values(value for value, *_ in values)

    # on a tie the first one listed is kept
    pick = max if direction == "max" else min
    return pick(values, key=lambda item: item[0])


def worst_samples(values_text, limits_text):
    values = read_values(values_text)
    found = []
    for row, direction in trim_rows(limits_text).items():
        if row not in values:
            raise ValueError(f"row {row} has no values")
        samples = [item for item in values[row] if SAMPLE.search(item[1])]
        value, where, unit = worst(samples or values[row], direction)
        found.append((row, direction, value, unit, where, len(samples)))
    return found


def held_currents(text):
    runs = {}
    for line in text.splitlines():
        match = TEMPERATURE_RUN.match(line.strip())
        if not match:
            continue
        temp = number(match[2], line)
        figures = {}
        for item in match[3].split(", "):
            name, equals, value = item.partition("=")
            if not equals:
                raise ValueError(f"garbled figure {item!r} in {line!r}")
            figures[name] = number(value, line)
        missing = [name for name in HELD_FIGURES if name not in figures]
        if missing:
            raise ValueError(f"figures {missing} missing at {temp:g} C")
        if temp in runs:
            raise ValueError(f"{temp:g} C reported twice")
        runs[temp] = figures
    if not runs:
        raise ValueError("no trim runs at a set temperature")
    for range_name in TARGETS_MA:
        codes = {runs[temp][f"code_{range_name}"] for temp in runs}
        if len(codes) != 1:
            raise ValueError(f"{range_name} code changes over temperature: {sorted(codes)}")
    return dict(sorted(runs.items()))


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "worst":
        for row, direction, value, unit, where, count in worst_samples(Path(arguments[1]).read_text(),
                                                                       Path(arguments[2]).read_text()):
            print(f"{row}: {'largest' if direction == 'max' else 'least'} {value:.5g} {unit} at {where}, {count} samples")
        return 0
    if len(arguments) == 2 and arguments[0] == "held":
        runs = held_currents(Path(arguments[1]).read_text())
        print("| Temperature (C) | LP code | LP current (mA) | LP error (%) | HL code | HL current (mA) | HL error (%) |")
        print("|---|---|---|---|---|---|---|")
        for temp, figures in runs.items():
            cells = [f"{temp:g}"] + [f"{figures[name]:.5g}" for name in HELD_FIGURES]
            print("| " + " | ".join(cells) + " |")
        return 0
    print("usage: trim_search.py worst VALUES_CSV LIMITS_TOML | held SIM_OUTPUT", file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        sys.exit(1)
