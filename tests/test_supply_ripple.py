import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import supply_ripple  # noqa: E402
import tones  # noqa: E402

FIF = 644e6
PERIODS = 70
FIRST = 16
LNA = FIF / PERIODS
VCC = 2 * LNA
RATIOS = {"vcclna_low": 0.004, "vcclna_high": 0.002, "vcc_low": 0.001, "vcc_high": 0.006}
OFFSETS = {"vcclna_low": -LNA, "vcclna_high": LNA, "vcc_low": -VCC, "vcc_high": VCC}
PHASES = {"vcclna_low": 0.3, "vcclna_high": 2.1, "vcc_low": -0.7, "vcc_high": 1.4}


def dbc(ratio):
    return 20 * math.log10(ratio)


def amplitude(time, drift):
    return 0.3 * (1 + drift * np.exp(-time / 60e-9))


def columns(ratios=RATIOS, drift=0.03, sign=1.0, periods=PERIODS, frequency=FIF):
    """An uneven time grid as ngspice writes it, with the carrier settling, the sidebands riding on
    it, lo feedthrough and a dc offset."""
    steps = np.tile([1.5e-12, 2.5e-12], round((FIRST + periods + 1) / frequency / 4e-12) + 1)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= (FIRST + periods + 1) / frequency]
    wave = np.cos(2 * math.pi * frequency * time + 1)
    for name, ratio in ratios.items():
        wave += ratio * np.cos(2 * math.pi * (frequency + OFFSETS[name]) * time + PHASES[name])
    vif = 0.05 + 0.02 * np.sin(2 * math.pi * 8 * frequency * time) + sign * amplitude(time, drift) * wave
    count = len(time)
    return {"time": list(time), "vif": list(vif), "fif": [frequency] * count, "periods": [periods] * count,
            "first": [FIRST] * count}


def test_known_sidebands_on_a_settling_carrier():
    figures = supply_ripple.measure(columns(drift=0.03))

    centre = (FIRST + PERIODS / 2) / FIF
    assert figures["carrier_mv"] == pytest.approx(1000 * amplitude(centre, 0.03), rel=2e-3)
    for name, ratio in RATIOS.items():
        # the weaker sidebands lie 20 dB under the stronger, where the settling's leftover shows
        assert figures[f"{name}_dbc"] == pytest.approx(dbc(ratio), abs=0.3 if ratio >= 0.004 else 1.5), name
    assert figures["vcclna_dbc"] == pytest.approx(dbc(0.004), abs=0.3)
    assert figures["vcc_dbc"] == pytest.approx(dbc(0.006), abs=0.3)
    assert figures["drift_pct"] == pytest.approx(100 * (amplitude(FIRST / FIF, 0.03) - amplitude((FIRST + PERIODS) / FIF, 0.03))
                                                 / amplitude(centre, 0.03), rel=0.05)


def test_settling_alone_reads_no_sideband():
    flat = {name: 1e-7 for name in RATIOS}
    figures = supply_ripple.measure(columns(flat, drift=0.1))

    assert figures["vcclna_dbc"] < -65
    assert figures["vcc_dbc"] < -65


def test_a_plain_dft_of_the_same_window_reads_the_settling():
    # the reason for the fit: one bin of the window next to a settling carrier
    data = columns({name: 1e-7 for name in RATIOS}, drift=0.1)
    start, stop = FIRST / FIF, (FIRST + PERIODS) / FIF
    carrier = tones.phasor(data["time"], data["vif"], FIF, start, stop)
    side = tones.phasor(data["time"], data["vif"], FIF - LNA, start, stop)

    assert dbc(abs(side) / abs(carrier)) > -45


@pytest.mark.parametrize("swap", [False, True])
def test_worse_sideband_is_taken_either_way(swap):
    ratios = dict(RATIOS)
    if swap:
        ratios["vcclna_low"], ratios["vcclna_high"] = ratios["vcclna_high"], ratios["vcclna_low"]
        ratios["vcc_low"], ratios["vcc_high"] = ratios["vcc_high"], ratios["vcc_low"]
    figures = supply_ripple.measure(columns(ratios))

    assert figures["vcclna_dbc"] == pytest.approx(dbc(0.004), abs=0.3)
    assert figures["vcc_dbc"] == pytest.approx(dbc(0.006), abs=0.3)
    assert figures["vcclna_low_dbc"] == pytest.approx(dbc(ratios["vcclna_low"]), abs=1.5)


def test_sign_of_the_if_does_not_matter():
    figures = supply_ripple.measure(columns(sign=-1.0))

    assert figures["vcclna_dbc"] == pytest.approx(dbc(0.004), abs=0.3)


def test_doubled_sideband_reads_six_db_more():
    ratios = dict(RATIOS, vcclna_low=0.008)
    figures = supply_ripple.measure(columns(ratios))

    assert figures["vcclna_low_dbc"] == pytest.approx(dbc(0.004) + 6.02, abs=0.3)


def test_slower_ripple_window_is_read_from_the_run():
    # the 1 MHz record: 644 periods in the window
    lna = FIF / 644
    data = columns({}, drift=0.0, periods=644)
    time = np.array(data["time"])
    data["vif"] = list(np.array(data["vif"]) + 0.3 * 0.01 * np.cos(2 * math.pi * (FIF + lna) * time))
    figures = supply_ripple.measure(data)

    assert figures["vcclna_high_dbc"] == pytest.approx(dbc(0.01), abs=0.1)


def test_envelope_matches_the_shared_phasor():
    data = columns()
    start = FIRST / FIF
    samples = supply_ripple.envelope(data["time"], data["vif"], FIF, start, 3)
    reference = tones.phasor(data["time"], data["vif"], FIF, start + 1 / FIF, start + 2 / FIF)

    assert abs(samples[1] - reference) < 1e-4 * abs(reference)


@pytest.mark.parametrize("edit", ["fif", "periods", "window", "short"])
def test_garbled_run_fails(edit):
    data = columns()
    if edit == "fif":
        data["fif"][100] = 2 * FIF
    elif edit == "periods":
        data["periods"] = [70.5] * len(data["time"])
    elif edit == "window":
        data["first"] = [40] * len(data["time"])
    else:
        data["periods"] = [5] * len(data["time"])
    with pytest.raises(ValueError):
        supply_ripple.measure(data)


def test_missing_waveform_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "supply_ripple.py")], cwd=tmp_path,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)

    assert done.returncode != 0
    assert " = " not in done.stdout
