"""Phase measurement tests"""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tauquad import phase

CASES = tomllib.loads((Path(__file__).parent / "cases" / "phase_cases.toml").read_text())
FREQUENCY = 1e9
REFERENCE = 0.25e-9
STEP = 1e-12


def clock(lag_deg, start=0.0, stop=24e-9, frequency=FREQUENCY):
    """Sine whose positive peak lags the reference by lag_deg."""
    time = np.arange(start, stop, STEP)
    voltage = 0.6 + 0.5 * np.cos(2 * math.pi * frequency * (time - REFERENCE) - math.radians(lag_deg))
    return time, voltage


def angle_gap(a, b):
    return (a - b + 180.0) % 360.0 - 180.0


@pytest.mark.parametrize("case", CASES["sine"], ids=lambda c: f"{c['lag_deg']}deg")
def test_sine_of_known_phase(case):
    time, voltage = clock(case["lag_deg"])
    window = phase.measure(time, voltage, 0.6, 2e-9, 16, FREQUENCY, REFERENCE)
    assert abs(angle_gap(window.phase_deg, case["lag_deg"])) < 0.01
    assert abs(window.duty_pct - 50.0) < 0.01


@pytest.mark.parametrize("case", CASES["delay"], ids=lambda c: f"{c['steps']}steps")
def test_delay_scale(case):
    # Compare a delayed clock with the undelayed one, so a factor of 2 in scale shows
    time, voltage = clock(0.0)
    delay = case["steps"] / (256 * FREQUENCY)
    delayed = np.interp(time - delay, time, voltage)
    base = phase.measure(time, voltage, 0.6, 4e-9, 8, FREQUENCY, REFERENCE).phase_deg
    moved = phase.measure(time, delayed, 0.6, 4e-9, 8, FREQUENCY, REFERENCE).phase_deg
    assert abs(angle_gap(moved, base) - case["lag_deg"]) < 0.01


def test_double_frequency_is_refused():
    time, voltage = clock(10.0, frequency=2 * FREQUENCY)
    with pytest.raises(phase.MeasurementError, match="edges"):
        phase.measure(time, voltage, 0.6, 2e-9, 8, FREQUENCY, REFERENCE)


def test_half_frequency_is_refused():
    time, voltage = clock(10.0, frequency=FREQUENCY / 2)
    with pytest.raises(phase.MeasurementError, match="edges"):
        phase.measure(time, voltage, 0.6, 2e-9, 8, FREQUENCY, REFERENCE)


def test_swapped_edge_lists_are_refused():
    time, voltage = clock(30.0)
    rising, falling = phase.crossings(time, voltage, 0.6)
    rising, falling = rising[(rising >= 2e-9) & (rising < 6e-9)], falling[(falling >= 2e-9) & (falling < 6e-9)]
    phase.check_edges(rising, falling, 4)
    rising[1], falling[1] = falling[1], rising[1]
    with pytest.raises(phase.MeasurementError, match="alternate"):
        phase.check_edges(rising, falling, 4)


def test_inverted_output_moves_half_a_period():
    time, voltage = clock(30.0)
    straight = phase.measure(time, voltage, 0.6, 2e-9, 8, FREQUENCY, REFERENCE).phase_deg
    inverted = phase.measure(time, 1.2 - voltage, 0.6, 2e-9, 8, FREQUENCY, REFERENCE).phase_deg
    assert abs(abs(angle_gap(inverted, straight)) - 180.0) < 0.01


def test_missing_pulse_is_refused():
    time, voltage = clock(30.0)
    voltage[(time > 5.0e-9) & (time < 6.0e-9)] = 0.1
    with pytest.raises(phase.MeasurementError, match="edges"):
        phase.measure(time, voltage, 0.6, 2e-9, 8, FREQUENCY, REFERENCE)


def test_glitch_is_refused():
    time, voltage = clock(30.0)
    glitch = (time > 5.40e-9) & (time < 5.42e-9)
    voltage[glitch] = 1.2 - voltage[glitch]
    with pytest.raises(phase.MeasurementError):
        phase.measure(time, voltage, 0.6, 2e-9, 8, FREQUENCY, REFERENCE)


def test_truncated_waveform_is_refused():
    time, voltage = clock(30.0, stop=7e-9)
    with pytest.raises(phase.MeasurementError, match="covers"):
        phase.measure(time, voltage, 0.6, 2e-9, 8, FREQUENCY, REFERENCE)


def test_late_start_is_refused():
    time, voltage = clock(30.0, start=3e-9)
    with pytest.raises(phase.MeasurementError, match="covers"):
        phase.measure(time, voltage, 0.6, 2e-9, 8, FREQUENCY, REFERENCE)


@pytest.mark.parametrize("case", CASES["drift"], ids=lambda c: f"{c['relative_frequency']}")
def test_drift(case):
    time, voltage = clock(30.0, stop=40e-9, frequency=FREQUENCY * (1 + case["relative_frequency"]))
    if case["refused"]:
        with pytest.raises(phase.MeasurementError, match="drifts"):
            phase.measure(time, voltage, 0.6, 2e-9, 16, FREQUENCY, REFERENCE)
    else:
        phase.measure(time, voltage, 0.6, 2e-9, 16, FREQUENCY, REFERENCE)


def test_garbled_input_is_refused():
    time, voltage = clock(30.0)
    voltage[100] = np.nan
    with pytest.raises(phase.MeasurementError, match="not a number"):
        phase.measure(time, voltage, 0.6, 2e-9, 8, FREQUENCY, REFERENCE)
    with pytest.raises(phase.MeasurementError, match="equal"):
        phase.crossings(time, voltage[:-1], 0.6)
    time, voltage = clock(30.0)
    with pytest.raises(phase.MeasurementError, match="increase"):
        phase.crossings(time[::-1], voltage, 0.6)


@pytest.mark.parametrize("duty", [40.0, 60.0])
def test_duty_and_shortest_pulse(duty):
    # Shift the threshold so the high time is the given share of the period, the shorter pulse once high and once low
    time, voltage = clock(0.0)
    threshold = 0.6 + 0.5 * math.cos(math.pi * duty / 100.0)
    window = phase.measure(time, voltage, threshold, 2e-9, 8, FREQUENCY, REFERENCE)
    assert abs(window.duty_pct - duty) < 0.01
    assert abs(window.shortest_pulse_ps - 400.0) < 0.1
    assert abs(angle_gap(window.phase_deg, 0.0)) < 0.01


def test_unwrap_across_codes():
    codes = [0, 16, 32, 48, 62, 63, 64, 65, 80, 96, 128, 160, 192, 224, 0]
    true = [phase.STEP_DEG * (code + 0.5) + 100.0 for code in codes]
    wrapped = [p % 360.0 for p in true]
    unwrapped = phase.unwrap(codes, wrapped)
    assert all(abs(a - b) < 1e-9 for a, b in zip(unwrapped[:-1], true[:-1]))
    assert abs(unwrapped[-1] - unwrapped[0]) < 1e-9
    assert max(abs(e) for e in phase.errors(codes[:-1], unwrapped[:-1])) < 1e-9


def test_errors_remove_the_mean_offset():
    codes = [0, 64, 128]
    phases = [phase.STEP_DEG * (code + 0.5) + 10.0 for code in codes]
    phases[1] += 3.0
    assert phase.errors(codes, phases) == pytest.approx([-1.0, 2.0, -1.0])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_in_both_orders(order):
    steps = [0.0, 1.2, 1.5][::order]
    expected_step = -1.2 if order < 0 else 0.3
    assert phase.smallest_step(steps) == pytest.approx(expected_step)
    low, high = phase.duty_extremes([49.1, 51.7, 50.2][::order])
    assert (low, high) == (49.1, 51.7)


@pytest.mark.parametrize("errors", [[0.4, -0.9, 0.2], [0.2, -0.9, 0.4], [-0.4, 0.9, -0.2], [-0.2, 0.9, -0.4]])
def test_largest_error_takes_the_worst_of_either_sign(errors):
    assert phase.largest_error(errors) == pytest.approx(0.9)
