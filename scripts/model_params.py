import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from trim_search import CODES, TARGETS_MA, number  # noqa: E402,F401

RANGES = tuple(TARGETS_MA)
SCALARS = ("i_other_ma", "i_other_slope", "lna_gain_db", "lna_gain_slope", "lna_iip3_dbm", "lna_iip3_slope",
           "nf_db", "nf_slope", "mixer_gain_db", "mixer_gain_slope", "mixer_vip3_v", "mixer_vip3_slope")

# a mixer that shows no compression between its two levels gets this intercept
NO_COMPRESSION_V = 1.0e3

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s+from=\s*\S+\s+to=\s*\S+)?\s*$")


def figures(text, names, where):
    """The last value printed under each name as 'name = value'; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} printed twice in {where}")
            found[match.group(1)] = number(match.group(2), where)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{', '.join(missing)} missing from {where}")
    return found


def current_db(current, reference):
    if current <= 0 or reference <= 0:
        raise ValueError(f"currents must be positive, not {current} and {reference}")
    return 20 * math.log10(current / reference)


def slope(currents, values, code_ref):
    """Least-squares slope of a figure against 20 log10 of the current, through the reference code."""
    return fit_through_reference(currents, values, code_ref, current_db)


def current_slope(currents, values, code_ref):
    """Least-squares slope of a figure against the current itself, through the reference code."""
    return fit_through_reference(currents, values, code_ref, lambda current, reference: current - reference)


def fit_through_reference(currents, values, code_ref, abscissa):
    """Least-squares slope of values against abscissa(current, reference current), through the reference code."""
    if set(currents) != set(values) or code_ref not in currents or len(currents) < 2:
        raise ValueError("a slope needs the reference code and one more, with a current for each")
    x = {code: abscissa(currents[code], currents[code_ref]) for code in currents}
    spread = sum(x[code] ** 2 for code in currents if code != code_ref)
    if spread <= 0:
        raise ValueError("the currents of the codes do not differ")
    return sum(x[code] * (values[code] - values[code_ref]) for code in currents if code != code_ref) / spread


def mixer_fit(currents, runs, code_ref):
    """Mixer gain and intercept at the reference code, and their slopes against 20 log10 of the current.

    runs holds each code's input and output amplitudes at the chain's level and at the larger level.
    Where a code's larger level lies past its fitted intercept the if clips and the law does not hold,
    so the intercept then stays flat over the codes. The gain's slope is fitted to the gains that give
    back each code's output at the chain's level under the model's intercept."""
    if code_ref not in runs or set(runs) != set(currents):
        raise ValueError("the mixer fit needs a run at the reference code and a current for each run")
    fits = {code: compression_fit(*run) for code, run in runs.items()}
    gain, intercept = fits[code_ref]
    measured = all(runs[code][2] < fits[code][1] < NO_COMPRESSION_V for code in runs)
    intercept_slope = slope(currents, {code: gain_db(fits[code][1], 1) for code in runs}, code_ref) if measured else 0.0
    needed = {}
    for code, (small_in, small_out, _, _) in runs.items():
        code_intercept = intercept * 10 ** (intercept_slope * current_db(currents[code], currents[code_ref]) / 20)
        needed[code] = gain_db(small_out / small_in * math.sqrt(1 + 2 * (small_in / code_intercept) ** 2), 1)
    return gain, slope(currents, needed, code_ref), intercept, intercept_slope


def gain_db(out_amplitude, in_amplitude):
    if out_amplitude <= 0 or in_amplitude <= 0:
        raise ValueError(f"amplitudes must be positive, not {out_amplitude} and {in_amplitude}")
    return 20 * math.log10(out_amplitude / in_amplitude)


def compression_fit(small_in, small_out, large_in, large_out):
    """Small-signal gain and intercept amplitude of out = g x / sqrt(1 + 2 (x / x_ip3)^2) through two levels."""
    if not 0 < small_in < large_in:
        raise ValueError(f"levels must rise, not {small_in} then {large_in}")
    if small_out <= 0 or large_out <= 0:
        raise ValueError("output amplitudes must be positive")
    ratio = (large_out / large_in) / (small_out / small_in)
    denominator = ratio ** 2 * large_in ** 2 - small_in ** 2
    if ratio >= 1 or denominator <= 0:
        return small_out / small_in, NO_COMPRESSION_V
    inverse_square = (1 - ratio ** 2) / (2 * denominator)
    intercept = 1 / math.sqrt(inverse_square)
    gain = (small_out / small_in) * math.sqrt(1 + 2 * (small_in / intercept) ** 2)
    return gain, intercept


def iip3_dbm(pin_dbm, fundamental, product):
    """Input intercept of one tone pair from the amplitudes of a fundamental and its third-order product."""
    if fundamental <= 0 or product <= 0:
        raise ValueError(f"amplitudes must be positive, not {fundamental} and {product}")
    return pin_dbm + (gain_db(fundamental, 1) - gain_db(product, 1)) / 2


def nf_db(inoise_v, source_ohm=50.0):
    """Noise figure from the input-referred noise density of the circuit alone, against a 290 K source."""
    if inoise_v <= 0:
        raise ValueError(f"input-referred noise must be positive, not {inoise_v}")
    source = 4 * 1.380649e-23 * 290 * source_ohm
    return 10 * math.log10(1 + inoise_v ** 2 / source)


def gain_error(model, chain):
    """The worst absolute difference over the points (range and code), with the point that gave it."""
    if set(model) != set(chain) or not model:
        raise ValueError(f"points differ: model {sorted(model)}, chain {sorted(chain)}")
    errors = {point: abs(model[point] - chain[point]) for point in model}
    worst = max(errors, key=errors.get)
    return errors[worst], worst


def write(path, values, comment):
    lines = [f"# {line}" for line in comment.splitlines()]
    lines.append(f"code_ref {values['code_ref']}")
    for name in RANGES:
        lines += [f"i_lna_{name}_{code:02d} {values['i_lna'][name][code]:.6g}" for code in CODES]
        lines += [f"{name}_{key} {values[name][key]:.6g}" for key in SCALARS]
    path.write_text("\n".join(lines) + "\n")


def read(path):
    """The parameter file as the model reads it, for records that start from it."""
    values = {"i_lna": {name: {} for name in RANGES}, **{name: {} for name in RANGES}}
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ValueError(f"{path} line {lineno} is garbled: {line!r}")
        key, value = fields[0], number(fields[1], f"{path} line {lineno}")
        match = re.fullmatch(r"i_lna_(lp|hl)_(\d\d)", key)
        if key == "code_ref":
            values["code_ref"] = int(value)
        elif match and int(match.group(2)) in CODES:
            values["i_lna"][match.group(1)][int(match.group(2))] = value
        elif key[:3] in ("lp_", "hl_") and key[3:] in SCALARS:
            values[key[:2]][key[3:]] = value
        else:
            raise ValueError(f"{path} line {lineno}: unknown key {key}")
    for name in RANGES:
        if set(values["i_lna"][name]) != set(CODES) or set(values[name]) != set(SCALARS):
            raise ValueError(f"{path} lacks figures of range {name}")
    if "code_ref" not in values:
        raise ValueError(f"{path} has no code_ref")
    return values
