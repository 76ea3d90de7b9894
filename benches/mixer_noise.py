#!/usr/bin/env python3
"""Mixer noise figure estimate, DSB and SSB, from the frozen-pair spectra that benches/mixer_noise.sp writes."""

import math
import os
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
REFERENCE_K = 290.0
LOAD_OHM = 1000.0
BANDS = ("rf", "image")
WEIGHT_STEPS = 4096
MIN_SWING_VT = 4.0
BALANCE_TOLERANCE = 0.01
SUM_TOLERANCE = 0.01

# noise that enters through the switch bases
SWITCHING = (("xmixer", "xq4"), ("xmixer", "xq5"), ("xmixer", "xrb4"), ("xmixer", "xrb5"),
             ("xmixer", "xclo4"), ("xmixer", "xclo5"), ("xlobuf",), ("xcore",))

# the if tank and its common-mode feed, which carry no tail current
IF_SIDE = (("xmixer", "xcifp"), ("xmixer", "xcifn"), ("xmixer", "xrifc"), ("xmixer", "xrifch"),
           ("xmixer", "xmifch"), ("xmixer", "xcifc"), ("xlifp",), ("xlifn",))


def number(field, what):
    try:
        value = float(field)
    except ValueError:
        raise ValueError(f"{what}: '{field}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is {field}")
    return value


def parse_log(text):
    """Operating point, LO swing and the ac results of each band from the deck's mixer_ lines."""
    fields = {"mixer_temp_c": 1, "mixer_rsource_ohm": 1, "mixer_lo_amplitude_v": 1,
              "mixer_switch_ma": 2, "mixer_if": 1}
    found = {}
    bands = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("mixer_"):
            continue
        key = words[0]
        if key == "mixer_band":
            if len(words) != 6:
                raise ValueError(f"unparsed line '{line.strip()}'")
            name = words[1]
            if name in bands:
                raise ValueError(f"band {name} appears twice")
            frequency, order, signal, zcm = (number(word, f"band {name}") for word in words[2:])
            if frequency <= 0 or order < 1 or order % 2 != 1 or signal <= 0 or zcm <= 0:
                raise ValueError(f"band {name} has a bad value in '{line.strip()}'")
            bands[name] = {"frequency": frequency, "order": int(order), "signal": signal, "zcm": zcm}
        elif key in fields:
            if len(words) != fields[key] + 1:
                raise ValueError(f"unparsed line '{line.strip()}'")
            if key in found:
                raise ValueError(f"{key} appears twice")
            found[key] = [number(word, key) for word in words[1:]]
        else:
            raise ValueError(f"unparsed line '{line.strip()}'")

    missing = [key for key in fields if key not in found] + [band for band in BANDS if band not in bands]
    if missing:
        raise ValueError(f"missing from the log: {missing}")
    for band in BANDS:
        if bands[band]["order"] != 1:
            raise ValueError(f"band {band} must be about the first lo harmonic")
    ic4, ic5 = found["mixer_switch_ma"]
    if ic4 <= 0 or ic5 <= 0 or abs(ic4 - ic5) > BALANCE_TOLERANCE * (ic4 + ic5):
        raise ValueError(f"switch currents {ic4} and {ic5} mA are not balanced")
    values = {"celsius": found["mixer_temp_c"][0], "rsource": found["mixer_rsource_ohm"][0],
              "lo_amplitude": found["mixer_lo_amplitude_v"][0], "zdd": found["mixer_if"][0], "bands": bands}
    if values["rsource"] <= 0 or values["zdd"] <= 0 or values["celsius"] <= -273.15:
        raise ValueError("source resistance, if impedance or temperature out of range")
    return values


def parse_raw(text):
    """Vectors of a one-point ascii raw file, by name."""
    lines = text.splitlines()
    try:
        start, end = lines.index("Variables:"), lines.index("Values:")
    except ValueError:
        raise ValueError("not an ascii raw file") from None
    header = dict(line.split(": ", 1) for line in lines[:start] if ": " in line)
    if header.get("Flags") != "real" or header.get("No. Points") != "1":
        raise ValueError(f"expected one real point, got flags {header.get('Flags')} and {header.get('No. Points')} points")
    names = []
    for line in lines[start + 1:end]:
        parts = line.strip("\n").split("\t")
        if len(parts) < 4 or not parts[2]:
            raise ValueError(f"unparsed variable line '{line}'")
        names.append(parts[2])
    if len(names) != int(header.get("No. Variables", -1)):
        raise ValueError(f"{len(names)} variables listed, header says {header.get('No. Variables')}")
    words = " ".join(lines[end + 1:]).split()
    if not words or words[0] != "0":
        raise ValueError("values do not start at point 0")
    values = [number(word, "noise value") for word in words[1:]]
    if len(values) != len(names):
        raise ValueError(f"{len(values)} values for {len(names)} variables")
    return dict(zip(names, values))


def contributions(vectors):
    """Noise power density of each device at the output, in V^2/Hz, checked against the total."""
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise ValueError("no onoise_spectrum or frequency")
    names = {name[len("onoise_"):] for name in vectors
             if name.startswith("onoise_") and name != "onoise_spectrum"}

    # a device's parts carry its name and a suffix
    devices = {name: vectors["onoise_" + name] ** 2 for name in names
               if not any(name.startswith(other + "_") for other in names if other != name)}
    if any(vectors["onoise_" + name] < 0 for name in names) or not devices:
        raise ValueError("negative or missing device noise")
    total = vectors["onoise_spectrum"] ** 2
    if total <= 0 or abs(sum(devices.values()) - total) > SUM_TOLERANCE * total:
        raise ValueError(f"device noise sums to {sum(devices.values()):.4g}, total is {total:.4g} V^2/Hz")
    return vectors["frequency"], devices


def device_path(name):
    """Instance path of an ngspice device name such as q.xmixer.xq4.qnpn13g2 or rload."""
    parts = name.split(".")
    return tuple(parts[1:]) if len(parts) > 1 else (name,)


def group_sum(devices, group):
    """Summed noise of the devices under any path of group, which must each match one."""
    total = 0.0
    matched = set()
    for name, power in devices.items():
        path = device_path(name)
        for prefix in group:
            if path[:len(prefix)] == prefix:
                total += power
                matched.add(prefix)
                break
    unmatched = [".".join(prefix) for prefix in group if prefix not in matched]
    if unmatched:
        raise ValueError(f"no noise from {unmatched}")
    return total


def switching_weight(amplitude, celsius):
    """Mean of sech^2 of the LO drive over one period, the pair's shot-noise gain against its balanced point."""
    thermal = BOLTZMANN * (celsius + 273.15) / CHARGE
    if amplitude < MIN_SWING_VT * thermal:
        raise ValueError(f"lo swing {amplitude} V is under {MIN_SWING_VT} vt, so the pair does not switch hard")
    drive = amplitude / (2 * thermal)
    steps = (math.sin(2 * math.pi * (k + 0.5) / WEIGHT_STEPS) for k in range(WEIGHT_STEPS))
    return sum(1 / math.cosh(drive * sine) ** 2 for sine in steps) / WEIGHT_STEPS


def estimate(log, spectra):
    """Figures from the parsed log and the device noise of each band and of the if."""
    source = 4 * BOLTZMANN * REFERENCE_K * log["rsource"]
    transimpedance = (log["zdd"] / math.pi) ** 2

    # tail current density in each band, at the if
    source_out = {}
    tail_out = 0.0
    for name, band in log["bands"].items():
        frequency, devices = spectra[name]
        if abs(frequency - band["frequency"]) > 1e-6 * band["frequency"]:
            raise ValueError(f"band {name} noise is at {frequency} Hz, not {band['frequency']} Hz")
        gm = band["signal"] / band["zcm"]
        tail = (sum(devices.values()) - group_sum(devices, IF_SIDE)) / band["zcm"] ** 2
        scale = transimpedance / band["order"] ** 2
        source_out[name] = scale * gm ** 2 * source
        tail_out += scale * tail

    # if noise with the pair frozen, the switching share weighted
    _, devices = spectra["if"]
    weight = switching_weight(log["lo_amplitude"], log["celsius"])
    switching = group_sum(devices, SWITCHING)
    direct = sum(devices.values()) - switching
    switching_out = weight * switching

    total = sum(source_out.values()) + tail_out + direct + switching_out
    gain = math.sqrt(transimpedance) * log["bands"]["rf"]["signal"] / log["bands"]["rf"]["zcm"]
    return {
        "nf_dsb_db": 10 * math.log10(total / (source_out["rf"] + source_out["image"])),
        "nf_ssb_db": 10 * math.log10(total / source_out["rf"]),
        "conv_gain_est_db": 10 * math.log10(gain ** 2 * 4 * log["rsource"] / LOAD_OHM),
        "switching_weight": weight,
        "share_source_pct": 100 * sum(source_out.values()) / total,
        "share_tail_pct": 100 * tail_out / total,
        "share_switching_pct": 100 * switching_out / total,
        "share_if_pct": 100 * direct / total,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = parse_log((folder / "run.log").read_text())
    spectra = {name: contributions(parse_raw((folder / f"mixer_noise_{name}").read_text()))
               for name in [*log["bands"], "if"]}
    for name, value in estimate(log, spectra).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"mixer_noise: {error}", file=sys.stderr)
        sys.exit(1)
