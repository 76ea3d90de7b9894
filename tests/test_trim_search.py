import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("trim_search", ROOT / "scripts" / "trim_search.py")
search = importlib.util.module_from_spec(SPEC)
sys.modules["trim_search"] = search
SPEC.loader.exec_module(search)

LP = search.TARGETS_MA["lp"]
HL = search.TARGETS_MA["hl"]


def array(target, error):
    return {code: target * (24 + code) / 30 * (1 + error) for code in search.CODES}


def ramp(first, step):
    return {code: first + step * code for code in search.CODES}


# nearest code

@pytest.mark.parametrize("target", [LP, HL])
@pytest.mark.parametrize("error, code, residual", [
    (-0.184, 13, 0.64),
    (0.184, 1, 1.3333),
    (0.0, 6, 0.0),
])
def test_design_review_spread_is_trimmed(target, error, code, residual):
    currents = array(target, error)

    chosen = search.nearest_code(currents, target)

    assert chosen == code
    assert search.error_pct(currents[chosen], target) == pytest.approx(residual, abs=1e-3)
    assert search.error_pct(currents[chosen], target) < 6


def test_tie_takes_the_lower_code():
    # 0.25 mA steps and a target halfway are exact in binary, so the tie is exact
    rising = ramp(1.0, 0.25)
    falling = ramp(4.75, -0.25)

    assert search.nearest_code(rising, 2.375) == 5
    assert search.nearest_code(falling, 2.375) == 9


@pytest.mark.parametrize("currents, target, code", [
    (ramp(1.0, 0.25), 2.30, 5),
    (ramp(1.0, 0.25), 2.45, 6),
    (ramp(4.75, -0.25), 2.30, 10),
    (ramp(4.75, -0.25), 2.45, 9),
])
def test_nearer_side_wins_in_both_orders(currents, target, code):
    assert search.nearest_code(currents, target) == code


def test_search_does_not_assume_a_monotonic_array():
    currents = ramp(2.0, 0.05)
    currents[11] = 3.01

    assert search.nearest_code(currents, 3.0) == 11


@pytest.mark.parametrize("change", [
    lambda currents: currents.pop(9),
    lambda currents: currents.pop(0),
    lambda currents: currents.__setitem__(16, 3.0),
    lambda currents: currents.__setitem__(4, math.nan),
    lambda currents: currents.__setitem__(15, math.inf),
    lambda currents: currents.__setitem__(7, 0.0),
    lambda currents: currents.__setitem__(3, -2.9),
    lambda currents: currents.__setitem__(12, 31.0),
])
def test_bad_array_fails(change):
    currents = array(LP, 0.0)
    change(currents)

    with pytest.raises(ValueError):
        search.nearest_code(currents, LP)


# figures

@pytest.mark.parametrize("current, error", [(3.3, 10.0), (2.7, 10.0), (3.06, 2.0), (1.5, 50.0)])
def test_error_is_absolute(current, error):
    assert search.error_pct(current, LP) == pytest.approx(error)


@pytest.mark.parametrize("current", [0.0, -3.0, math.nan, 0.2, 40.0])
def test_implausible_current_fails(current):
    with pytest.raises(ValueError, match="implausible"):
        search.error_pct(current, LP)


@pytest.mark.parametrize("first, last, margin", [
    (2.4, 3.9, 20.0),
    (2.1, 3.3, 10.0),
    (3.2, 4.2, -6.6667),
    (1.8, 2.85, -5.0),
])
def test_span_margin(first, last, margin):
    currents = ramp(first, (last - first) / 15)

    assert search.span_margin_pct(currents, LP) == pytest.approx(margin, abs=1e-4)


def test_span_margin_uses_the_end_codes():
    currents = ramp(2.4, 0.1)
    currents[1] = 2.9
    currents[14] = 3.1

    assert search.span_margin_pct(currents, LP) == pytest.approx(20.0)


def test_untrimmed_reads_the_reset_code():
    currents = ramp(2.0, 0.1)
    currents[6] = 2.85

    assert search.untrimmed_pct(currents, LP) == pytest.approx(5.0)


# worst of both ranges

@pytest.mark.parametrize("values", [[7.5, 1.0, 2.0], [1.0, 2.0, 7.5]])
def test_largest_error_in_both_orders(values):
    assert search.largest_error(values) == 7.5


@pytest.mark.parametrize("values", [[-3.0, 12.0, 20.0], [20.0, 12.0, -3.0]])
def test_smallest_margin_in_both_orders(values):
    assert search.smallest_margin(values) == -3.0


@pytest.mark.parametrize("pick", [search.largest_error, search.smallest_margin])
@pytest.mark.parametrize("values", [[math.nan, 1.0], [1.0, math.nan], []])
def test_worst_of_bad_values_fails(pick, values):
    with pytest.raises(ValueError):
        pick(values)


# ngspice output

def test_recorded_output_parses():
    text = (CASES / "trim_held_tt.log").read_text()

    points = search.parse_points(text)

    assert sorted(points) == [("check", "hl", 7), ("check", "lp", 7), ("held", "hl", 7), ("held", "lp", 7)]
    point = points["held", "lp", 7]
    assert (point.temp, point.vdd) == (27.0, 1.5)
    assert point.current_ma == pytest.approx(2.9915)
    assert point.base_ua == pytest.approx(3.75037)
    assert point.drop_rf_mv == pytest.approx(14.6183)
    assert point.drop_rnf_mv == pytest.approx(14.4453)
    assert points["held", "hl", 7].current_ma == pytest.approx(8.0386)
    assert search.analysis_temperatures(text) == [27.0] * 4


def test_garbled_recorded_output_fails():
    with pytest.raises(ValueError, match="garbled"):
        search.parse_points((CASES / "trim_held_garbled.log").read_text())


GOOD = "trim_point sweep lp 6 27 1.5 0.00289406 3.62948E-06 0.0141 0.0140"


@pytest.mark.parametrize("line", [
    "trim_point sweep lp 6 27 1.5 0.00289406 3.62948E-06 0.0141",
    "trim_point sweep lp 6 27 1.5 0.00289406 3.62948E-06 0.0141 0.0140 0.1",
    "trim_point sweep lp 6 27 1.5 nan 3.62948E-06 0.0141 0.0140",
    "trim_point sweep lp 6 27 1.5 0.0028940G 3.62948E-06 0.0141 0.0140",
    "trim_point sweep lp 16 27 1.5 0.00289406 3.62948E-06 0.0141 0.0140",
    "trim_point sweep lp 6.0 27 1.5 0.00289406 3.62948E-06 0.0141 0.0140",
    "trim_point sweep mid 6 27 1.5 0.00289406 3.62948E-06 0.0141 0.0140",
    "trim_point trim lp 6 27 1.5 0.00289406 3.62948E-06 0.0141 0.0140",
    "trim_pointsweep lp 6 27 1.5 0.00289406 3.62948E-06 0.0141 0.0140",
    GOOD,
])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError):
        search.parse_points(GOOD + "\n" + line + "\n")


def test_output_without_points_fails():
    with pytest.raises(ValueError, match="no point"):
        search.parse_points("Note: Simulation executed from .control section\n")


def test_sweep_with_a_missing_code_fails():
    lines = [f"trim_point sweep lp {code} 27 1.5 {2.3e-3 + 1e-4 * code} 3e-06 0.012 0.012"
             for code in search.CODES if code != 9]
    points = search.parse_points("\n".join(lines))

    with pytest.raises(ValueError, match=r"lacks codes \[9\]"):
        search.sweep_currents(points, "lp")
    with pytest.raises(ValueError, match="lacks codes"):
        search.sweep_currents(points, "hl")


# coils of the front end

TOP = """\
.subckt rxfe_top vcclna vcc gnd rfin loin ifp ifn iref range trim3 trim2 trim1 trim0
xcore vcclna vcc gnd rfin lgin base emit lna_out iref range trim3 trim2 trim1 trim0 vb vb vblo bp rxfe_lna_core
xlload vcclna lna_out rxfe_coil l=0.7n f0=5.8g
xlg lgin base rxfe_coil l=1.6n f0=5.8g $ held near 1.5 nH by cex
xls emit gnd rxfe_coil l=0.16n f0=5.8g
xlifp ifp vcc rxfe_coil l=15n f0=644meg
.ends rxfe_top
"""


def test_coils_are_copied_from_the_front_end():
    assert search.coil_lines(TOP) == [
        "xlg lgin base rxfe_coil l=1.6n f0=5.8g",
        "xls emit gnd rxfe_coil l=0.16n f0=5.8g",
        "xlload vcclna lna_out rxfe_coil l=0.7n f0=5.8g",
    ]


@pytest.mark.parametrize("old, new", [
    ("xls emit gnd rxfe_coil l=0.16n f0=5.8g\n", ""),
    ("xls emit gnd", "xls gnd emit"),
    ("xlg lgin base rxfe_coil", "xlg lgin base rxfe_coil_hq"),
    ("xlload vcclna lna_out rxfe_coil l=0.7n f0=5.8g\n", "xlload vcclna lna_out rxfe_coil l=0.7n f0=5.8g\n" * 2),
])
def test_bad_coils_fail(old, new):
    with pytest.raises(ValueError):
        search.coil_lines(TOP.replace(old, new))


# base feed of the lna

LNA = """\
.subckt rxfe_bias vcc gnd vb bp
xrf vb bp gnd rppd w=0.5u l=70u
.ends rxfe_bias
.subckt rxfe_lna vcclna vcc gnd rfin lgin base emit lna_out vb range
xcb rfin lgin cap_cmim w=80u l=80u
XRF vb base gnd rppd w=0.5u l=14.8u b=1 $ 8 kohm
.ends rxfe_lna
"""


def test_base_feed_is_read_from_the_lna():
    assert search.feed_line(LNA) == ("rppd", {"w": "0.5u", "l": "14.8u", "b": "1"})


def test_base_feed_of_the_project_is_read():
    model, parameters = search.feed_line((ROOT / "ip" / "rxfe_lna.spice").read_text())

    assert model == "rppd"
    assert set(parameters) >= {"w", "l"}


@pytest.mark.parametrize("old, new", [
    ("XRF vb base gnd rppd w=0.5u l=14.8u b=1 $ 8 kohm\n", ""),
    ("XRF vb base gnd rppd w=0.5u l=14.8u b=1 $ 8 kohm\n", "XRF vb base gnd rppd w=0.5u l=14.8u b=1\n" * 2),
    ("XRF vb base gnd", "XRF base vb gnd"),
    ("XRF vb base gnd", "XRF vb base vcc"),
    ("w=0.5u l=14.8u", "l=14.8u"),
    ("w=0.5u l=14.8u", "w=0.5u l14.8u"),
    ("rppd w=0.5u l=14.8u b=1", ""),
])
def test_bad_base_feed_fails(old, new):
    with pytest.raises(ValueError):
        search.feed_line(LNA.replace(old, new))


# worst sample of a run

LIMITS = """\
[[spec]]
name = "itrim_lp_mc"
figure = "trim.error_lp_pct"
max = 6
samples = 30

[[spec]]
name = "span_mc"
figure = "trim.span_margin_pct"
min = 0
samples = 30

[[spec]]
name = "power_lp"
figure = "power.power_lp_mw"
max = 12
"""


def table(lines):
    return "\n".join(["row,where,value,unit,netlist", *lines]) + "\n"


ERRORS = ["itrim_lp_mc,tt sample 1,2.5,%,schematic", "itrim_lp_mc,tt sample 2,4.75,%,schematic",
          "itrim_lp_mc,tt sample 3,0.5,%,schematic"]
MARGINS = ["span_mc,tt sample 1,20.5,%,schematic", "span_mc,tt sample 2,12.25,%,schematic",
           "span_mc,tt sample 3,31,%,schematic"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_samples_in_both_orders(order):
    found = search.worst_samples(table(ERRORS[::order] + MARGINS[::order]), LIMITS)

    assert found == [("itrim_lp_mc", "max", 4.75, "%", "tt sample 2", 3),
                     ("span_mc", "min", 12.25, "%", "tt sample 2", 3)]


def test_worst_ignores_the_nominal_run_beside_the_samples():
    lines = ["itrim_lp_mc,tt,5.5,%,schematic", *ERRORS, "span_mc,tt,1,%,schematic", *MARGINS]

    found = search.worst_samples(table(lines), LIMITS)

    assert [item[2] for item in found] == [4.75, 12.25]


@pytest.mark.parametrize("values, limits", [
    (table(ERRORS), LIMITS),
    (table(ERRORS + MARGINS).replace("12.25", "12.2.5"), LIMITS),
    (table(ERRORS + MARGINS).replace("12.25", "nan"), LIMITS),
    (table(ERRORS + MARGINS).replace("tt sample 2,4.75", "tt sample 2"), LIMITS),
    (table(ERRORS + MARGINS).replace("row,where", "where,row"), LIMITS),
    ("", LIMITS),
    (table(ERRORS + MARGINS), LIMITS.replace("min = 0", "")),
    (table(ERRORS + MARGINS), LIMITS.replace('figure = "trim.', 'figure = "other.')),
    (table(ERRORS + MARGINS), LIMITS.replace("[[spec]]", "[spec", 1)),
])
def test_bad_values_or_limits_fail(values, limits):
    with pytest.raises((ValueError, search.tomllib.TOMLDecodeError)):
        search.worst_samples(values, limits)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "trim_search.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_worst_from_the_command_line(tmp_path):
    (tmp_path / "values.csv").write_text(table(MARGINS + ERRORS))
    (tmp_path / "limits.toml").write_text(LIMITS)

    result = run_script("worst", tmp_path / "values.csv", tmp_path / "limits.toml")

    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["itrim_lp_mc: largest 4.75 % at tt sample 2, 3 samples",
                                          "span_mc: least 12.25 % at tt sample 2, 3 samples"]


def test_worst_of_a_missing_run_fails(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)

    result = run_script("worst", tmp_path / "values.csv", tmp_path / "limits.toml")

    assert result.returncode == 1
    assert "values.csv" in result.stderr
    assert result.stdout == ""


# currents held over temperature

HELD = """\
trim tt temp=-40: error_lp_pct=1.5, error_hl_pct=2.25, span_margin_pct=21, untrimmed_pct=2.7, code_lp=7, i_lp_ma=2.955, ib_q1_lp_ua=3.6, drop_rf_lp_mv=29, drop_rnf_lp_mv=29, code_hl=6, i_hl_ma=8.18, ib_q1_hl_ua=10, drop_rf_hl_mv=80, drop_rnf_hl_mv=80
trim tt temp=85: error_lp_pct=0.5, error_hl_pct=3.5, span_margin_pct=21, untrimmed_pct=2.7, code_lp=7, i_lp_ma=3.015, ib_q1_lp_ua=3.6, drop_rf_lp_mv=29, drop_rnf_lp_mv=29, code_hl=6, i_hl_ma=7.72, ib_q1_hl_ua=10, drop_rf_hl_mv=80, drop_rnf_hl_mv=80
"""


def test_held_currents_over_temperature():
    runs = search.held_currents("row itrim_lp, met\n" + HELD)

    assert list(runs) == [-40.0, 85.0]
    assert runs[-40.0]["i_lp_ma"] == 2.955
    assert runs[85.0]["i_hl_ma"] == 7.72
    assert runs[85.0]["code_hl"] == 6


@pytest.mark.parametrize("old, new", [
    ("code_lp=7, i_lp_ma=3.015", "code_lp=8, i_lp_ma=3.015"),
    ("i_hl_ma=7.72, ", ""),
    ("i_hl_ma=7.72", "i_hl_ma=7.7.2"),
    ("i_hl_ma=7.72", "i_hl_ma 7.72"),
    ("temp=85", "temp=-40"),
    (HELD, "trim tt: error_lp_pct=1.5\n"),
])
def test_bad_held_currents_fail(old, new):
    with pytest.raises(ValueError):
        search.held_currents(HELD.replace(old, new))
