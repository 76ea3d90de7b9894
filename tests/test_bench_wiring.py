import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORE = re.compile(r"(?m)^xcore\s.*\brxfe_lna_core\s*$")


def elements(text):
    """Instance lines of a netlist with ground written 0 and blanks squeezed."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.lower().startswith("x"):
            lines.append(" ".join("0" if word == "gnd" else word for word in line.split()))
    return sorted(lines)


def top_body():
    text = (ROOT / "ip" / "rxfe_top.spice").read_text()
    return text[text.index("\n", text.index(".subckt rxfe_top")):text.index(".ends rxfe_top")]


def deck_front_end(deck, loop_break=False):
    text = (ROOT / "benches" / deck).read_text()
    cores = CORE.findall(text)
    assert len(cores) == 1, f"{deck} places the core {len(cores)} times"
    core = cores[0].replace(" vb vbr ", " vb vb ") if loop_break else cores[0]
    return elements(core + "\n" + (ROOT / "benches" / "frontend.inc").read_text())


@pytest.mark.parametrize("deck,loop_break", [("vce.sp", False), ("lna_iip3.sp", False), ("bias_loop.sp", True),
                                               ("lo_drive.sp", False)])
def test_deck_wires_the_front_end_as_rxfe_top(deck, loop_break):
    assert deck_front_end(deck, loop_break) == elements(top_body())


def test_a_changed_coil_is_seen():
    changed = top_body().replace("l=0.22n", "l=0.44n")

    assert elements(changed) != deck_front_end("vce.sp")

