"""Finger merge tests"""

import pytest

from tauquad.extraction import ExtractionError, merge

HEADER = ".subckt core A B G VSS\n"
FOOTER = ".ends core\n"


def test_parallel_fingers_add_up():
    # Two fingers, the second with drain and source swapped
    text = HEADER + (
        "X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=6u l=2u pre_layout=0\n"
        "X1 B G A VSS sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=6u l=2u pre_layout=0\n"
        "C0 A VSS 1f\n") + FOOTER
    merged, before, after, dropped = merge(text)
    print(merged)
    assert (before, after, dropped) == (2, 1, 0)
    device = [line for line in merged.splitlines() if line.startswith("XM")][0]
    assert "w=12u" in device and "ng=2" in device
    assert "ad=8p" in device and "as=8p" in device
    assert "pd=10u" in device and "ps=10u" in device
    assert "pre_layout=0" in device
    assert "C0 A VSS 1f" in merged


def test_different_lengths_stay_apart():
    text = HEADER + (
        "X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.13u\n"
        "X1 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.5u\n") + FOOTER
    _, before, after, _ = merge(text)
    assert (before, after) == (2, 2)


def test_shorted_dummy_is_dropped():
    text = HEADER + (
        "X0 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n"
        "X1 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n") + FOOTER
    _, before, after, dropped = merge(text)
    assert (before, after, dropped) == (2, 1, 1)


def test_garbled_size_fails():
    text = HEADER + "X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p w=1u l=2u\n" + FOOTER
    with pytest.raises(ExtractionError):
        merge(text)


def test_missing_subcircuit_fails():
    with pytest.raises(ExtractionError):
        merge("X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n")
