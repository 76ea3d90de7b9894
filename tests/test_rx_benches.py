import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import div_load  # noqa: E402
import if2en_step  # noqa: E402
import if_swing  # noqa: E402
import rx_bb  # noqa: E402

TWO_PI = 2 * math.pi


def columns(stop, step, **waves):
    count = int(round(stop / step))
    time = [index * step for index in range(count + 1)]
    data = {"time": time}
    for name, wave in waves.items():
        data[name] = [wave(t) for t in time]
    return data


def receiver(i_amp=0.1, q_amp=0.1, q_shift=-90, swing_p=0.1, swing_n=0.15):
    f = rx_bb.BASEBAND_HZ
    return columns(
        rx_bb.STOP, 20e-12,
        bbi=lambda t: i_amp * math.cos(TWO_PI * f * t),
        bbq=lambda t: q_amp * math.cos(TWO_PI * f * t + math.radians(q_shift)),
        ifd=lambda t: 0.05 * math.cos(TWO_PI * rx_bb.IF_HZ * t) + 0.01 * math.cos(TWO_PI * 644e6 * t),
        sidep=lambda t: 1.2 + swing_p * math.sin(TWO_PI * rx_bb.IF_HZ * t),
        siden=lambda t: 1.2 - swing_n * math.sin(TWO_PI * rx_bb.IF_HZ * t),
        iif2=lambda t: 1.8e-3,
        ifront=lambda t: 7.2e-3,
    )


def test_receiver_gain_of_known_tones():
    figures = rx_bb.measure(receiver(i_amp=0.1, q_amp=0.05))

    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(0.1 / 3.1623e-3), abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(figures["gain_i_db"] - 6.0206, abs=0.01)
    assert figures["conv_gain_db"] == pytest.approx(figures["gain_q_db"], abs=1e-9)
    assert figures["iq_gain_error_db"] == pytest.approx(6.0206, abs=0.01)
    assert figures["if_gain_db"] == pytest.approx(20 * math.log10(0.05 / 3.1623e-3), abs=0.01)
    assert figures["second_gain_db"] == pytest.approx(20 * math.log10(0.1 / 0.05), abs=0.01)
    assert figures["if2_current_ma"] == pytest.approx(1.8, rel=1e-6)
    assert figures["front_current_ma"] == pytest.approx(7.2, rel=1e-6)
    assert rx_bb.power_mw(figures, 1.5) == pytest.approx(13.5, rel=1e-6)


@pytest.mark.parametrize("i_amp,q_amp", [(0.1, 0.08), (0.08, 0.1)])
def test_worse_of_i_and_q_in_either_order(i_amp, q_amp):
    figures = rx_bb.measure(receiver(i_amp=i_amp, q_amp=q_amp))

    assert figures["conv_gain_db"] == pytest.approx(20 * math.log10(0.08 / 3.1623e-3), abs=0.01)
    assert figures["iq_gain_error_db"] == pytest.approx(20 * math.log10(0.1 / 0.08), abs=0.01)


@pytest.mark.parametrize("shift,error", [(-90, 0), (90, 0), (-80, 10), (-100, 10)])
def test_quadrature_error(shift, error):
    figures = rx_bb.measure(receiver(q_shift=shift))

    assert figures["iq_phase_deg"] == pytest.approx(shift, abs=0.05)
    assert figures["iq_phase_error_deg"] == pytest.approx(error, abs=0.05)


@pytest.mark.parametrize("swing_p,swing_n", [(0.1, 0.15), (0.15, 0.1)])
def test_if_swing_takes_the_larger_side(swing_p, swing_n):
    assert rx_bb.measure(receiver(swing_p=swing_p, swing_n=swing_n))["if_swing_v"] == pytest.approx(0.15, rel=1e-3)


def mode_change(tau=3e-9, before=0.2, after=0.17, final=0.15):
    step = if2en_step.STEP
    f = if2en_step.BASEBAND_HZ

    def level(t):
        return 0.0 if t < step else final * (1 - math.exp(-(t - step) / tau))

    return columns(
        if2en_step.STOP, 10e-12,
        bbi=lambda t: level(t) * math.cos(TWO_PI * f * t),
        bbq=lambda t: level(t) * math.sin(TWO_PI * f * t),
        ifd=lambda t: (before if t < step else after) * math.cos(TWO_PI * if2en_step.IF_HZ * t),
    )


def test_mode_change_of_known_levels_and_settling():
    figures = if2en_step.measure(mode_change())

    assert figures["if_before_mv"] == pytest.approx(200, rel=2e-3)
    assert figures["if_after_mv"] == pytest.approx(170, rel=2e-3)
    assert figures["if_change_db"] == pytest.approx(20 * math.log10(0.17 / 0.2), abs=0.01)
    assert figures["bb_amp_mv"] == pytest.approx(150, rel=2e-3)
    # 3 % of the final level is reached after 3.5 time constants, rounded up to an lo2 period
    assert 10.5 <= figures["bb_settle_ns"] <= 10.5 + 1e9 / 644e6


def test_slower_settling_reads_longer():
    assert if2en_step.measure(mode_change(tau=6e-9))["bb_settle_ns"] == pytest.approx(
        2 * if2en_step.measure(mode_change(tau=3e-9))["bb_settle_ns"], rel=0.15)


def test_baseband_still_moving_at_the_end_fails():
    with pytest.raises(ValueError):
        if2en_step.measure(mode_change(tau=200e-9))


def test_no_baseband_fails():
    with pytest.raises(ValueError):
        if2en_step.measure(mode_change(final=0.0))


def divider_case(amplitude):
    return columns(37.5e-9, 5e-12, ifd=lambda t: amplitude * math.cos(TWO_PI * div_load.IF_HZ * t))


@pytest.mark.parametrize("alone,loaded", [(0.2, 0.19), (0.19, 0.2)])
def test_gain_shift_in_either_direction(alone, loaded):
    figures = div_load.measure(divider_case(alone), divider_case(loaded))

    assert figures["conv_gain_db"] == pytest.approx(10 * math.log10(alone ** 2 / 2 / 1000 / 1e-7), abs=0.01)
    assert figures["gain_shift_db"] == pytest.approx(20 * math.log10(0.2 / 0.19), abs=0.005)


def swing_case(swing_p, swing_n):
    beat = 100e6
    return columns(
        40e-9, 5e-12,
        sidep=lambda t: 0.25 + swing_p * math.sin(TWO_PI * beat * t),
        siden=lambda t: 0.25 - swing_n * math.sin(TWO_PI * beat * t),
    )


# on-resistance that rises from 100 ohm at 0 V by 1 kohm a volt
RESISTANCE = ([-0.3 + 0.005 * index for index in range(241)],
              [100 + 1000 * max(0.0, -0.3 + 0.005 * index) for index in range(241)])


@pytest.mark.parametrize("swing_p,swing_n", [(0.2, 0.3), (0.3, 0.2)])
def test_swing_and_resistance_take_the_worse_side(swing_p, swing_n):
    figures = if_swing.measure(swing_case(swing_p, swing_n), RESISTANCE)

    assert figures["swing_v"] == pytest.approx(0.3, rel=1e-3)
    assert figures["ron_max_ohm"] == pytest.approx(100 + 1000 * 0.55, rel=1e-3)
    assert figures["high_p_v"] == pytest.approx(0.25 + swing_p, rel=1e-3)
    assert figures["low_n_v"] == pytest.approx(0.25 - swing_n, rel=1e-3)
    assert figures["ron_p_ohm"] == pytest.approx(100 + 1000 * (0.25 + swing_p), rel=1e-3)


def test_resistance_is_read_from_the_sweep(tmp_path):
    lines = ["v-sweep ron"] + [f"{volts:.6e} {ohms:.6e}" for volts, ohms in zip(*RESISTANCE)]
    (tmp_path / "if_swing_ron").write_text("\n".join(lines) + "\n")

    volts, ohms = if_swing.read_resistance(tmp_path)
    assert if_swing.largest_resistance((volts, ohms), 0.0, 0.4) == pytest.approx(500, rel=1e-6)

    (tmp_path / "if_swing_ron").write_text("time ron\n" + "\n".join(lines[1:]) + "\n")
    with pytest.raises(ValueError):
        if_swing.read_resistance(tmp_path)


def test_swing_beyond_the_sweep_fails():
    with pytest.raises(ValueError):
        if_swing.measure(swing_case(0.2, 0.7), RESISTANCE)


@pytest.mark.parametrize("script", ["rx_bb.py", "if2en_step.py", "div_load.py", "if_swing.py"])
def test_missing_waveform_fails(tmp_path, script):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=tmp_path,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                         capture_output=True, text=True)

    assert run.returncode != 0
    assert " = " not in run.stdout


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "rx_bb").write_text("time bbi bbq ifd sidep siden iif2 ifront\n0 1 2 3\n")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "rx_bb.py")], cwd=tmp_path,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                         capture_output=True, text=True)

    assert run.returncode != 0


def switch_sizes(text, name):
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0] == name:
            return sorted(word for word in words if "=" in word)
    raise AssertionError(f"no {name}")


def test_on_resistance_replica_is_the_mixer_switch():
    mixer = (ROOT / "ip" / "rxfe_mixer2.spice").read_text()
    deck = (ROOT / "benches" / "if_swing.sp").read_text()
    switches = {tuple(switch_sizes(mixer, name)) for name in
                ("xmi0p", "xmi0n", "xmi180p", "xmi180n", "xmq90p", "xmq90n", "xmq270p", "xmq270n")}

    assert len(switches) == 1
    assert switch_sizes(deck, "xron") == list(switches.pop())


def test_lo2_bench_loads_the_lo_buffer_with_the_first_mixer_switches():
    mixer = (ROOT / "ip" / "rxfe_mixer.spice").read_text()
    deck = (ROOT / "benches" / "lo2_short.sp").read_text()

    for name in ("xclo4", "xclo5", "xrb4", "xrb5", "xq4", "xq5"):
        assert switch_sizes(deck, name) == switch_sizes(mixer, name), name
