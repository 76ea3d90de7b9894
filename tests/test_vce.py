import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import vce  # noqa: E402


def waveform(peaks, points=200):
    """A wrdata text where device NAME rises linearly to peaks[NAME] at the middle point."""
    names = ["time"] + list(peaks)
    lines = [" ".join(names)]
    for index in range(points):
        shape = 1 - abs(index - points // 2) / (points // 2)
        row = [f"{index * 1e-12:.6e}"] + [f"{peak * shape:.6e}" for peak in peaks.values()]
        lines.append(" ".join(row))
    return "\n".join(lines) + "\n"


def base_peaks(value=1.0):
    return {name: value for name in vce.DEVICES}


def test_known_peak_is_found():
    peaks = base_peaks()
    peaks["q5"] = 1.734
    name, peak = vce.worst_device(vce.parse_wrdata(waveform(peaks)))
    assert name == "q5"
    assert peak == pytest.approx(1.734, abs=1e-6)


@pytest.mark.parametrize("first,second", [("q1", "qlo"), ("qlo", "q1")])
def test_larger_of_two_is_taken_in_either_order(first, second):
    peaks = base_peaks()
    peaks[first] = 1.2
    peaks[second] = 1.5
    name, peak = vce.worst_device(vce.parse_wrdata(waveform(peaks)))
    assert (name, peak) == (second, pytest.approx(1.5))


def test_negative_excursion_is_not_taken_as_the_peak():
    peaks = base_peaks(0.8)
    peaks["q6"] = -1.9
    name, peak = vce.worst_device(vce.parse_wrdata(waveform(peaks)))
    assert peak == pytest.approx(0.8)
    assert name != "q6"


def test_missing_device_fails():
    peaks = base_peaks()
    del peaks["q2"]
    with pytest.raises(ValueError, match="q2"):
        vce.worst_device(vce.parse_wrdata(waveform(peaks)))


@pytest.mark.parametrize("spoil", [
    lambda text: "",
    lambda text: text.replace("time", "t", 1),
    lambda text: text.replace("\n", "\n1e-9 0.5\n", 2),
    lambda text: text.replace("1.000000e+00", "nan", 1),
    lambda text: text.replace("1.000000e+00", "1.0x", 1),
    lambda text: "\n".join(text.splitlines()[:20]),
])
def test_garbled_waveform_fails(spoil):
    text = spoil(waveform(base_peaks()))
    with pytest.raises(ValueError):
        vce.worst_device(vce.parse_wrdata(text))


def run_main(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "vce.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def write_cases(folder, peaks_of_case):
    """One waveform file for each case, with the named devices raised above a 1 V floor."""
    for case in vce.CASES:
        peaks = base_peaks()
        peaks.update(peaks_of_case.get(case, {}))
        (folder / f"vce_{case}").write_text(waveform(peaks))


def figures_of(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def worst_line(result):
    return next(line for line in result.stdout.splitlines() if line.startswith("# worst:"))


def test_command_known_answer(tmp_path):
    write_cases(tmp_path, {"lp_pair": {"q4": 1.3}, "hl_pair": {"q6": 1.45}, "hl_tone": {"q2": 1.52}})
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["vce_max_lp_pair_v"] == pytest.approx(1.3, rel=1e-5)
    assert figures["vce_max_hl_pair_v"] == pytest.approx(1.45, rel=1e-5)
    assert figures["vce_max_hl_tone_v"] == pytest.approx(1.52, rel=1e-5)
    assert figures["vce_max_lp_v"] == pytest.approx(1.3, rel=1e-5)
    assert figures["vce_max_hl_v"] == pytest.approx(1.52, rel=1e-5)
    assert figures["vce_q2_hl_v"] == pytest.approx(1.52, rel=1e-5)
    assert figures["vce_max_v"] == pytest.approx(1.52, rel=1e-5)
    assert worst_line(result) == "# worst: hl, one tone at -9 dBm, 5796 MHz, q2 (lna)"


@pytest.mark.parametrize("high,low", [("lp_pair", "hl_tone"), ("hl_tone", "lp_pair"),
                                      ("hl_pair", "hl_tone"), ("hl_tone", "hl_pair")])
def test_command_takes_the_worst_case_in_either_order(tmp_path, high, low):
    write_cases(tmp_path, {high: {"q7": 1.58}, low: {"qlo": 1.41}})
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["vce_max_v"] == pytest.approx(1.58, rel=1e-5)
    assert figures[f"vce_max_{high}_v"] == pytest.approx(1.58, rel=1e-5)
    assert figures[f"vce_max_{low}_v"] == pytest.approx(1.41, rel=1e-5)
    range_name, signal = vce.CASES[high]
    assert worst_line(result) == f"# worst: {range_name}, {signal}, q7 (lo buffer)"


@pytest.mark.parametrize("first,second", [("hl_pair", "hl_tone"), ("hl_tone", "hl_pair")])
def test_worst_case_in_either_order(first, second):
    name, device, peak = vce.worst_case({first: ("q1", 1.2), second: ("qal", 1.5)})
    assert (name, device, peak) == (second, "qal", 1.5)


def test_worst_case_of_nothing_fails():
    with pytest.raises(ValueError):
        vce.worst_case({})


@pytest.mark.parametrize("case", list(vce.CASES))
def test_command_fails_on_missing_case(tmp_path, case):
    write_cases(tmp_path, {})
    (tmp_path / f"vce_{case}").unlink()
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "vce_max_v" not in result.stdout


def test_command_fails_on_garbled_case(tmp_path):
    write_cases(tmp_path, {})
    path = tmp_path / "vce_hl_tone"
    path.write_text(path.read_text().replace("1.000000e+00", "1.0e+0x", 1))
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "vce_max_v" not in result.stdout


def test_command_fails_on_old_file_names(tmp_path):
    (tmp_path / "vce_range0").write_text(waveform(base_peaks()))
    (tmp_path / "vce_range1").write_text(waveform(base_peaks()))
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "vce_max_v" not in result.stdout


@pytest.mark.parametrize("first,second", [("q4", "qr1"), ("qr1", "q4")])
def test_least_of_two_is_taken_in_either_order(first, second):
    peaks = base_peaks()
    columns = vce.parse_wrdata(waveform(peaks))
    columns[first] = [value + 0.3 for value in columns[first]]
    columns[second] = [value + 0.1 for value in columns[second]]
    for name in vce.DEVICES:
        if name not in (first, second):
            columns[name] = [value + 0.5 for value in columns[name]]
    name, floor = vce.least_device(columns)
    assert (name, floor) == (second, pytest.approx(0.1))
