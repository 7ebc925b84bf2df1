"""CMFB bench load tests"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "tauquad_analog.spice"
DECK = ROOT / "tb" / "cmfb.sp"

# Top-level parts that the CMFB bench leaves out, with the reason
LEFT_OUT = {
    "xdivider": "the switch gates are held at the mid level",
    "xconverter": "it sits behind the summing loads, and only its bias diode is kept",
    "xdecoupling": "the bench supply is ideal",
    "xdamping_capacitor": "the bench supply is ideal",
    "xdamping_resistor": "the bench supply is ideal",
}

# The integrator under test, with its CMFB loop open between two extra ports
OPENED = {"xintegrator_i": ("vdd 0 tauquad_integrator", "vdd 0 cmfb_out load_gate tauquad_integrator_core")}


def elements(text, inside=None):
    """Element lines, joined and lowered, with comments cut and VDD and VSS named as in a deck."""
    text = re.sub(r"\n\+", " ", text)
    found, current = [], None
    for line in text.splitlines():
        line = re.split(r"\s+[$;]", line)[0].strip().lower()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
        elif words[0] == ".ends":
            current = None
        elif not words[0].startswith(".") and current == inside:
            words = ["0" if word == "vss" else word for word in words]
            found.append(" ".join(words))
    return found


def test_every_load_of_the_top_level_stands_in_the_deck():
    deck = set(elements(DECK.read_text()))
    top = elements(TOP.read_text(), "tauquad_analog")
    print(f"cmfb load: {len(top)} top-level elements, {len(LEFT_OUT)} left out")
    checked = 0
    for line in top:
        name = line.split()[0]
        if name in LEFT_OUT:
            continue
        if name in OPENED:
            line = line.replace(*OPENED[name])
        assert line in deck, f"tb/cmfb.sp lacks the top level's {line!r}"
        checked += 1
    assert checked >= 15
