"""Front-end supply pushing tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tauquad import phase
from tauquad.bench import BenchError, edge_deviation

SCRIPT = Path(__file__).resolve().parent.parent / "tb" / "blocks" / "frontend_supply.py"
STEP = 1e-12


def edges(pp_ps, count=200, start=21.5e-9):
    """Edges every nanosecond, moved by a 100 MHz cosine of pp_ps peak to peak."""
    index = np.arange(count)
    return start + index * 1e-9 + 0.5 * pp_ps * 1e-12 * np.cos(2 * math.pi * 0.1 * index)


@pytest.mark.parametrize("pp_ps", [0.5, 2.0])
def test_known_edge_movement(pp_ps):
    # Sample the cosine at ten points a period, so its peaks are reached exactly
    value = edge_deviation(edges(pp_ps), 21e-9, 221e-9)
    assert value == pytest.approx(pp_ps, rel=0.05)


def test_straight_line_is_removed():
    drifting = 21.5e-9 + np.arange(40) * 1.0005e-9
    assert edge_deviation(drifting, 21e-9, 61e-9) < 1e-6


def test_missing_edge_fails():
    broken = np.delete(edges(1.0), 12)
    with pytest.raises(BenchError):
        edge_deviation(broken, 21e-9, 221e-9)


def test_short_window_fails():
    with pytest.raises(BenchError):
        edge_deviation(edges(1.0, count=10), 21e-9, 61e-9)


def test_differential_crossings_of_a_triangle():
    # Find the zero crossings of a 1 GHz triangle with a known 2 ps pp movement
    time = np.arange(20e-9, 45e-9, STEP)
    shift = 1e-12 * np.sin(2 * math.pi * 1e8 * time)
    triangle = 2 * np.abs(((time - shift) * 1e9) % 1.0 - 0.5) - 0.5
    rising, falling = phase.crossings(time, triangle, 0.0)
    for found in (rising, falling):
        assert edge_deviation(found, 21e-9, 44e-9) == pytest.approx(2.0, abs=0.1)


def test_missing_waveform_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "refused" in done.stderr
