import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import mixer_noise  # noqa: E402

SOURCE = 4 * 1.380649e-23 * 290 * 50
TAIL = "q.xmixer.xq3a.qnpn13g2"
IF_DEVICES = ["r.xmixer.xcifp.r1", "r.xmixer.xcifn.r1", "n.xmixer.xrifc.nr1", "n.xmixer.xrifch.nr1",
              "n.xmixer.xmifch.nsg13_lv_pmos", "r.xmixer.xcifc.r1", "r.xlifp.rloss", "r.xlifn.rloss"]
SWITCH_DEVICES = ["q.xmixer.xq4.qnpn13g2", "q.xmixer.xq5.qnpn13g2", "n.xmixer.xrb4.nr1", "n.xmixer.xrb5.nr1",
                  "r.xmixer.xclo4.r1", "r.xmixer.xclo5.r1", "q.xlobuf.xq7.qnpn13g2", "n.xcore.x27.nr1"]
FREQUENCIES = {"rf": 5.796e9, "image": 4.508e9, "rf3": 16.1e9, "image3": 14.812e9, "if": 644e6}
ORDERS = {"rf": 1, "image": 1, "rf3": 3, "image3": 3}
ZDD = math.pi * 1000
ZCM = 2.0


def raw(frequency, devices):
    """One-point ascii raw file of device noise densities in V/sqrt(Hz), each with one part."""
    names = ["frequency", "inoise_spectrum"]
    values = [frequency, 1.0]
    for name, density in devices.items():
        names += [f"onoise_{name}", f"onoise_{name}_thermal"]
        values += [density, density]
    names.append("onoise_spectrum")
    values.append(math.sqrt(sum(density ** 2 for density in devices.values())))
    lines = ["Title: case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{values[0]:.15e}")
    lines += [f"\t{value:.15e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def band_devices(gm, tail_ratio=1.0, if_side=1e-9):
    """Noise at the common-mode probe: tail noise of tail_ratio times the source, and if-side noise."""
    devices = {TAIL: ZCM * gm * math.sqrt(tail_ratio * SOURCE)}
    devices.update({name: if_side for name in IF_DEVICES})
    return devices


def if_devices(direct=0.0, switching=0.0):
    """If noise powers in V^2/Hz, spread over the if side and the switching group."""
    devices = {name: math.sqrt(direct / len(IF_DEVICES)) or 1e-30 for name in IF_DEVICES}
    devices.update({name: math.sqrt(switching / len(SWITCH_DEVICES)) or 1e-30 for name in SWITCH_DEVICES})
    return devices


def log_text(gms, amplitude=1.0, currents=(0.9, 0.9), order=None):
    lines = ["mixer_temp_c 27", "mixer_rsource_ohm 50", f"mixer_lo_amplitude_v {amplitude}",
             f"mixer_switch_ma {currents[0]} {currents[1]}"]
    for band in order or gms:
        lines.append(f"mixer_band {band} {FREQUENCIES[band]:.6E} {ORDERS[band]} {gms[band] * ZCM} {ZCM}")
    lines.append(f"mixer_if {ZDD}")
    return "\n".join(lines) + "\n"


def figures(gms, tail_ratio=1.0, direct=0.0, switching=0.0, amplitude=1.0, order=None):
    log = mixer_noise.parse_log(log_text(gms, amplitude, order=order))
    spectra = {band: mixer_noise.contributions(mixer_noise.parse_raw(raw(FREQUENCIES[band], band_devices(gm, tail_ratio))))
               for band, gm in gms.items()}
    spectra["if"] = mixer_noise.contributions(mixer_noise.parse_raw(raw(644e6, if_devices(direct, switching))))
    return mixer_noise.estimate(log, spectra)


def source_out(gm):
    return (ZDD / math.pi) ** 2 * gm ** 2 * SOURCE


def test_tail_as_noisy_as_the_source():
    result = figures({"rf": 0.05, "image": 0.05})

    assert result["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=1e-3)
    assert result["nf_ssb_db"] == pytest.approx(10 * math.log10(4), abs=1e-3)
    assert result["conv_gain_est_db"] == pytest.approx(10 * math.log10(50 ** 2 * 4 * 50 / 1000), abs=1e-6)


def test_if_noise_counts_in_full():
    result = figures({"rf": 0.05, "image": 0.05}, direct=2 * source_out(0.05))

    assert result["nf_dsb_db"] == pytest.approx(10 * math.log10(3), abs=1e-3)
    assert result["nf_ssb_db"] == pytest.approx(10 * math.log10(6), abs=1e-3)
    assert result["share_if_pct"] == pytest.approx(100 / 3, abs=1e-3)


def test_switching_noise_is_weighted():
    weight = mixer_noise.switching_weight(1.0, 27)
    result = figures({"rf": 0.05, "image": 0.05}, switching=2 * source_out(0.05) / weight)

    assert result["switching_weight"] == pytest.approx(weight)
    assert result["nf_dsb_db"] == pytest.approx(10 * math.log10(3), abs=1e-3)
    assert result["share_switching_pct"] == pytest.approx(100 / 3, abs=1e-3)


def test_third_harmonic_bands_count_a_ninth():
    gms = {"rf": 0.05, "image": 0.05, "rf3": 0.05, "image3": 0.05}

    assert figures(gms)["nf_dsb_db"] == pytest.approx(10 * math.log10((4 + 4 / 9) / 2), abs=1e-3)


def test_single_sideband_uses_the_rf_band():
    stronger_image = figures({"rf": 0.05, "image": 0.1}, tail_ratio=0.0)
    stronger_rf = figures({"rf": 0.1, "image": 0.05}, tail_ratio=0.0)

    assert stronger_image["nf_dsb_db"] == pytest.approx(0.0, abs=1e-3)
    assert stronger_image["nf_ssb_db"] == pytest.approx(10 * math.log10(5), abs=1e-3)
    assert stronger_rf["nf_ssb_db"] == pytest.approx(10 * math.log10(1.25), abs=1e-3)


def test_order_of_bands_does_not_matter():
    gms = {"rf": 0.05, "image": 0.08, "rf3": 0.03, "image3": 0.02}
    forward = figures(gms, direct=1e-15)
    backward = figures(gms, direct=1e-15, order=list(gms)[::-1])

    assert backward == pytest.approx(forward, rel=1e-9)


def test_weight_against_its_limits():
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    drive = 1.0 / (2 * thermal)

    assert mixer_noise.switching_weight(1.0, 27) == pytest.approx(2 / (math.pi * drive), rel=0.01)
    assert mixer_noise.switching_weight(0.5, 27) == pytest.approx(2 * mixer_noise.switching_weight(1.0, 27), rel=0.01)
    assert mixer_noise.switching_weight(1.0, 85) == pytest.approx(
        mixer_noise.switching_weight(1.0, 27) * 358.15 / 300.15, rel=0.01)


def test_small_lo_swing_fails():
    with pytest.raises(ValueError):
        mixer_noise.switching_weight(0.08, 27)


@pytest.mark.parametrize("text", [
    log_text({"rf": 0.05}),
    log_text({"rf": 0.05, "image": 0.05}, currents=(0.9, 0.8)),
    log_text({"rf": 0.05, "image": 0.05}).replace("mixer_if", "mixer_iff"),
    log_text({"rf": 0.05, "image": 0.05}).replace("mixer_if ", "mixer_if nan "),
    log_text({"rf": 0.05, "image": 0.05}).replace("mixer_rsource_ohm 50", "mixer_rsource_ohm"),
    log_text({"rf": 0.05, "image": 0.05}).replace("image 4.508000E+09 1", "image 4.508000E+09 3"),
    log_text({"rf": 0.05, "image": 0.05}) + "mixer_band rf 5.796E+09 1 0.1 2\n",
], ids=["no_image", "unbalanced", "unknown_line", "two_values", "no_value", "image_order", "twice"])
def test_garbled_log_fails(text):
    with pytest.raises(ValueError):
        mixer_noise.parse_log(text)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: text.replace("No. Points: 1", "No. Points: 2"),
    lambda text: text.replace("Values:", "Value:"),
    lambda text: text.rsplit("\t", 1)[0] + "\tabc\n",
    lambda text: text.rsplit("\n", 2)[0] + "\n",
], ids=["complex", "points", "header", "word", "short"])
def test_garbled_raw_fails(edit):
    with pytest.raises(ValueError):
        mixer_noise.contributions(mixer_noise.parse_raw(edit(raw(5.796e9, band_devices(0.05)))))


def test_parts_that_do_not_add_up_fail():
    text = raw(5.796e9, band_devices(0.05))
    total = [line for line in text.splitlines() if line.startswith("\t")][-1]

    with pytest.raises(ValueError):
        mixer_noise.contributions(mixer_noise.parse_raw(text.replace(total, "\t1.0e-9")))


def test_missing_switching_group_fails():
    devices = {name: density for name, density in if_devices(switching=1e-15).items() if "xlobuf" not in name}
    log = mixer_noise.parse_log(log_text({"rf": 0.05, "image": 0.05}))
    spectra = {band: mixer_noise.contributions(mixer_noise.parse_raw(raw(FREQUENCIES[band], band_devices(0.05))))
               for band in ("rf", "image")}
    spectra["if"] = mixer_noise.contributions(mixer_noise.parse_raw(raw(644e6, devices)))

    with pytest.raises(ValueError):
        mixer_noise.estimate(log, spectra)


def test_noise_at_the_wrong_frequency_fails():
    log = mixer_noise.parse_log(log_text({"rf": 0.05, "image": 0.05}))
    spectra = {band: mixer_noise.contributions(mixer_noise.parse_raw(raw(5.796e9, band_devices(0.05))))
               for band in ("rf", "image")}
    spectra["if"] = mixer_noise.contributions(mixer_noise.parse_raw(raw(644e6, if_devices())))

    with pytest.raises(ValueError):
        mixer_noise.estimate(log, spectra)


def write_run(folder, gms):
    (folder / "run.log").write_text("Circuit: case\n" + log_text(gms))
    for band, gm in gms.items():
        (folder / f"mixer_noise_{band}").write_text(raw(FREQUENCIES[band], band_devices(gm)))
    (folder / "mixer_noise_if").write_text(raw(644e6, if_devices()))


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "mixer_noise.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def test_script_prints_both_figures(tmp_path):
    write_run(tmp_path, {"rf": 0.05, "image": 0.05})
    result = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    assert "nf_dsb_db = 3.0103" in result.stdout
    assert "nf_ssb_db = 6.0206" in result.stdout


@pytest.mark.parametrize("missing", ["run.log", "mixer_noise_image", "mixer_noise_if"])
def test_missing_file_fails(tmp_path, missing):
    write_run(tmp_path, {"rf": 0.05, "image": 0.05})
    (tmp_path / missing).unlink()
    result = run_post(tmp_path)

    assert result.returncode != 0
    assert "nf_dsb_db" not in result.stdout
