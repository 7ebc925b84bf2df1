"""Bench measurement tests"""

import math

import numpy as np
import pytest

from tauquad import bench, phase
from tauquad.stimulus import Slot

FREQUENCY = 1e9
OMEGA = 2 * math.pi * FREQUENCY
STEP = 1e-12
THRESHOLD = 0.6


def clock(time, delay):
    """Output clock with smooth 40 ps edges, rising where the delayed cosine phase crosses -90 deg."""
    return THRESHOLD + 0.6 * np.tanh(8.0 * np.sin(OMEGA * (time - delay)))


def startup_reference():
    time = np.arange(0.0, 16e-9, STEP)
    return time, clock(time, 0.0)


def startup_settle(time, out):
    reference_time, reference_out = startup_reference()
    return bench.startup_settle(reference_time, reference_out, (8e-9, 15e-9), time, out, 20e-9, 200e-9,
                                THRESHOLD)


# Start-up

def test_startup_known_settle_time():
    # Decay a 20 deg phase error with 20 ns, so it falls under 1 deg 20 ln 20 = 59.9 ns after the ramp
    print("bench: start-up with a decaying phase error")
    time = np.arange(0.0, 200e-9, STEP)
    error_deg = 20.0 * np.exp(-np.clip(time - 20e-9, 0.0, None) / 20e-9)
    settle_ns, other = startup_settle(time, clock(time, np.radians(error_deg) / OMEGA))
    assert 58.9 < settle_ns <= 59.95
    assert not other


def test_startup_counts_a_silent_lead_in():
    # Hold the output low until 150 ns, then toggle at the settled phase
    print("bench: start-up silent until 150 ns")
    time = np.arange(0.0, 200e-9, STEP)
    out = np.where(time < 150e-9, 0.0, clock(time, 0.0))
    settle_ns, _ = startup_settle(time, out)
    assert 129.9 < settle_ns < 131.1


def test_startup_counts_a_silent_stretch():
    # Drop five periods at 90 ns from an output that is settled everywhere else
    time = np.arange(0.0, 200e-9, STEP)
    out = np.where((time > 90e-9) & (time < 95e-9), 0.0, clock(time, 0.0))
    settle_ns, _ = startup_settle(time, out)
    assert 74.9 < settle_ns < 76.1


def test_startup_in_the_other_divider_state():
    time = np.arange(0.0, 200e-9, STEP)
    settle_ns, other = startup_settle(time, clock(time, 0.5e-9))
    assert settle_ns < 1.1
    assert other


def test_startup_silent_at_the_end_is_refused():
    time = np.arange(0.0, 200e-9, STEP)
    out = np.where(time > 185e-9, 0.0, clock(time, 0.0))
    with pytest.raises(bench.BenchError, match="no rising edge|no falling edge"):
        startup_settle(time, out)


def test_startup_short_run_is_refused():
    time = np.arange(0.0, 150e-9, STEP)
    with pytest.raises(bench.BenchError, match="ends at"):
        startup_settle(time, clock(time, 0.0))


def test_startup_unsettled_end_is_refused():
    time = np.arange(0.0, 200e-9, STEP)
    with pytest.raises(bench.BenchError, match="off the settled phase"):
        startup_settle(time, clock(time, np.radians(3.0) / OMEGA))


def test_startup_without_reference_edges_is_refused():
    time = np.arange(0.0, 200e-9, STEP)
    reference_time, _ = startup_reference()
    with pytest.raises(bench.BenchError, match="reference window"):
        bench.startup_settle(reference_time, np.zeros_like(reference_time), (8e-9, 15e-9), time,
                             clock(time, 0.0), 20e-9, 200e-9, THRESHOLD)


# Supply pushing

def supply_run(rising_pp_ps, falling_pp_ps, stop=112e-9):
    """Output whose rising and falling edges move with a 100 MHz sine of the given peak to peak."""
    time = np.arange(0.0, stop, 0.5 * STEP)
    carrier = OMEGA * time
    rising = 0.5 * rising_pp_ps * 1e-12 * np.cos(2 * math.pi * 1e8 * time)
    falling = 0.5 * falling_pp_ps * 1e-12 * np.cos(2 * math.pi * 1e8 * time)

    # Blend the two delays by the half period each edge falls in
    half = np.where(np.cos(carrier) > 0, rising, falling)
    return time, clock(time, half)


SUPPLY_SLOT = Slot(code=5, applied_ns=0.0, registered_ns=0.0, window_ns=9.0, end_ns=109.0)


@pytest.mark.parametrize("rising_pp, falling_pp", [(2.0, 0.5), (0.5, 2.0)])
def test_supply_known_edge_movement_in_both_directions(rising_pp, falling_pp):
    print(f"bench: supply with {rising_pp} and {falling_pp} ps pp")
    time, out = supply_run(rising_pp, falling_pp)
    figures = bench.supply_figures(time, out, THRESHOLD, [SUPPLY_SLOT])
    assert figures["edge_pp_rising_code_5_ps"] == pytest.approx(rising_pp, rel=0.05)
    assert figures["edge_pp_falling_code_5_ps"] == pytest.approx(falling_pp, rel=0.05)


def test_supply_silent_end_is_refused():
    time, out = supply_run(1.0, 1.0)
    out[time > 100e-9] = 0.0
    with pytest.raises(bench.BenchError, match="cover only"):
        bench.supply_figures(time, out, THRESHOLD, [SUPPLY_SLOT])


def test_supply_missing_edge_is_refused():
    time, out = supply_run(1.0, 1.0)
    out[(time > 50.2e-9) & (time < 51.4e-9)] = 0.0
    with pytest.raises(bench.BenchError, match="missing or doubled"):
        bench.supply_figures(time, out, THRESHOLD, [SUPPLY_SLOT])


def test_supply_short_window_is_refused():
    time, out = supply_run(1.0, 1.0)
    short = Slot(code=5, applied_ns=0.0, registered_ns=0.0, window_ns=9.0, end_ns=25.0)
    with pytest.raises(bench.BenchError, match="shorter than two ripple periods"):
        bench.supply_figures(time, out, THRESHOLD, [short])


# Duty

@pytest.mark.parametrize("duties", [[50.4, 47.1, 51.0], [51.0, 47.1, 50.4], [49.6, 52.9, 49.0], [49.0, 52.9, 49.6]])
def test_duty_deviation_picks_the_worst_either_side(duties):
    assert bench.largest_deviation(duties, 50.0) == pytest.approx(2.9)


def test_duty_deviation_of_nothing_is_refused():
    with pytest.raises(bench.BenchError):
        bench.largest_deviation([], 50.0)


# Stepped bench

STEPS_CODES = [[0, 16, 32, 48, 62, 63, 64, 65, 80], [0, 3, 4, 96, 128, 160, 192, 224, 0]]


def window(phase_deg, duty=50.0, pulse=480.0, drift=0.0):
    return phase.Window(phase_deg=phase_deg % 360.0, duty_pct=duty, shortest_pulse_ps=pulse, drift_deg=drift,
                        periods=2)


def steps_results(out_error, node_error, repeat_deg=0.0):
    """Windows of both parts at the linear law plus an offset and each code's error."""
    results, node_phases = [], []
    for part in STEPS_CODES:
        for index, code in enumerate(part):
            extra = repeat_deg if part is STEPS_CODES[-1] and index == len(part) - 1 else 0.0
            results.append((code, window(200.0 + phase.STEP_DEG * (code + 0.5) + out_error.get(code, 0.0) + extra)))
            node_phases.append((150.0 + phase.STEP_DEG * (code + 0.5) + node_error.get(code, 0.0)) % 360.0)
    return results, node_phases


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_steps_figures_known_answer(sign):
    print(f"bench: stepped figures with the worst error of sign {sign:+.0f}")
    out_error = {96: 3.0 * sign, 128: -1.0 * sign}
    node_error = {96: 1.0 * sign}
    results, node_phases = steps_results(out_error, node_error, repeat_deg=0.25)
    figures, listed, node_errors, chain_errors = bench.steps_figures(results, node_phases, len(STEPS_CODES[-1]))
    count = len(listed)
    assert count == 16
    assert figures["error_max_deg"] == pytest.approx(3.0 - 2.0 / count)
    assert figures["repeat_gap_deg"] == pytest.approx(0.25)
    assert figures["step_3_4_deg"] == pytest.approx(phase.STEP_DEG)
    assert figures["min_step_deg"] == pytest.approx(phase.STEP_DEG)
    assert figures["sum_error_max_deg"] == pytest.approx(1.0 - 1.0 / count)
    assert figures["chain_error_max_deg"] == pytest.approx(2.0 - 1.0 / count)
    assert chain_errors[listed.index(96)] == pytest.approx(sign * (2.0 - 1.0 / count))


def test_steps_figures_catch_a_reversed_step():
    results, node_phases = steps_results({4: -2.0}, {})
    figures, _, _, _ = bench.steps_figures(results, node_phases, len(STEPS_CODES[-1]))
    assert figures["step_3_4_deg"] == pytest.approx(phase.STEP_DEG - 2.0)


def test_steps_without_the_repeated_code_are_refused():
    results, node_phases = steps_results({}, {})
    with pytest.raises(bench.BenchError, match="does not end on"):
        bench.steps_figures(results[:-1], node_phases[:-1], len(STEPS_CODES[-1]) - 1)


def test_steps_with_a_missing_code_are_refused():
    results, node_phases = steps_results({}, {})
    dropped = [index for index, (code, _) in enumerate(results) if code == 63][0]
    del results[dropped], node_phases[dropped]
    with pytest.raises(bench.BenchError, match="no window at codes"):
        bench.steps_figures(results, node_phases, len(STEPS_CODES[-1]))


def test_steps_with_unequal_lists_are_refused():
    results, node_phases = steps_results({}, {})
    with pytest.raises(bench.BenchError, match="do not agree"):
        bench.steps_figures(results, node_phases[:-1], len(STEPS_CODES[-1]))


# Converter figures of the stepped bench

DECISION_SLOT = Slot(code=32, applied_ns=0.0, registered_ns=1.0, window_ns=4.3, end_ns=9.0)


def converter_columns(harmonic, offset, common=lambda time: 0.0 * time, difference_offset=lambda time: 0.0 * time):
    """Inverter inputs with unequal rising and falling slopes, and outputs lagging by unequal delays."""
    time = np.arange(0.0, 10e-9, STEP)
    inputs = 0.1 * (np.sin(OMEGA * time) + harmonic * np.sin(2 * OMEGA * time))
    outputs = 0.5 * np.sin(OMEGA * (time - 50e-12)) + offset
    level = 0.5 + common(time)
    shift = difference_offset(time)
    return {"time": time,
            bench.INVERTER_IN[0]: level + 0.5 * inputs + 0.5 * shift, bench.INVERTER_IN[1]: level - 0.5 * inputs - 0.5 * shift,
            bench.INVERTER_OUT[0]: 0.6 + 0.5 * outputs, bench.INVERTER_OUT[1]: 0.6 - 0.5 * outputs}


@pytest.mark.parametrize("harmonic, offset", [(0.1, 0.05), (-0.1, -0.05)])
def test_decision_known_slope_and_delay(harmonic, offset):
    # Rising and falling slopes of 1.2 and 0.8 times 0.1 V times omega, delays of 50 ps -+ asin(0.1)/omega
    print(f"bench: inverter decision with harmonic {harmonic} and offset {offset}")
    slope, delay = bench.decision(converter_columns(harmonic, offset), DECISION_SLOT, periods=2)
    assert slope == pytest.approx(0.8 * 0.1 * OMEGA * 1e-9, rel=1e-3)
    assert delay == pytest.approx(50.0 + 1e12 * math.asin(0.1) / OMEGA, abs=0.05)


def test_decision_without_output_crossings_is_refused():
    columns = converter_columns(0.0, 0.0)
    columns[bench.INVERTER_OUT[0]] = np.full_like(columns["time"], 1.0)
    with pytest.raises(bench.BenchError, match="miss a crossing"):
        bench.decision(columns, DECISION_SLOT, periods=2)


def test_decision_without_input_crossings_is_refused():
    columns = converter_columns(0.0, 0.0)
    columns[bench.INVERTER_IN[0]] = np.full_like(columns["time"], 1.0)
    with pytest.raises(bench.BenchError, match="cross 0 times"):
        bench.decision(columns, DECISION_SLOT, periods=2)


def test_bias_settle_known_answer():
    # Decay the common level by 20 mV with 1 ns, whose period means stay over 2 mV off for two periods
    columns = converter_columns(0.0, 0.0, common=lambda time: 0.02 * np.exp(-np.clip(time - 1e-9, 0.0, None) / 1e-9))
    assert bench.bias_settle(columns, DECISION_SLOT) == pytest.approx(2.0)


def test_offset_wander_known_answer():
    # Step the input difference by 3 mV after four periods
    columns = converter_columns(0.0, 0.0, difference_offset=lambda time: np.where(time > 5e-9, 3e-3, 0.0))
    assert bench.offset_wander(columns, DECISION_SLOT) == pytest.approx(3.0, rel=1e-3)


def test_inverter_bias_of_a_short_slot_is_refused():
    columns = converter_columns(0.0, 0.0)
    short = Slot(code=32, applied_ns=0.0, registered_ns=1.0, window_ns=2.0, end_ns=3.5)
    with pytest.raises(bench.BenchError, match="too short"):
        bench.bias_settle(columns, short)


# Waveform files

def test_waveform_file_is_read(tmp_path):
    path = tmp_path / "run.txt"
    rows = "\n".join(f"{index * 1e-12:.6e} {index * 0.01:.6e} {1.0:.6e}" for index in range(20))
    path.write_text("time v(out) v(vdd)\n" + rows + "\n")
    columns = bench.read_columns(path, ["v(out)"])
    assert columns["v(out)"][19] == pytest.approx(0.19)


def test_missing_waveform_file_is_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="was not written"):
        bench.read_columns(tmp_path / "absent.txt", ["v(out)"])


def test_garbled_waveform_file_is_refused(tmp_path):
    path = tmp_path / "run.txt"
    rows = [f"{index * 1e-12:.6e} {index * 0.01:.6e}" for index in range(20)]
    rows[7] = "1.0e-12 nonsense"
    path.write_text("time v(out)\n" + "\n".join(rows) + "\n")
    with pytest.raises(bench.BenchError, match="not numbers"):
        bench.read_columns(path, ["v(out)"])


def test_waveform_file_without_the_column_is_refused(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(sum)\n" + "\n".join(f"{index}e-12 0.5" for index in range(20)) + "\n")
    with pytest.raises(bench.BenchError, match="no column v\\(out\\)"):
        bench.read_columns(path, ["v(out)"])


def test_cut_waveform_file_is_refused(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(out)\n0 0.1\n1e-12 0.2\n")
    with pytest.raises(bench.BenchError, match="too few rows"):
        bench.read_columns(path, ["v(out)"])


# Agreement of model and transistors

MONOTONIC = bench.STEPS_MONOTONIC


def test_model_gap_known_answer():
    # A common offset of 30 deg goes, and one code 1.2 deg away gives the gap less the mean
    predicted = {code: 1.406 * code for code in MONOTONIC}
    measured = {code: value + 30.0 for code, value in predicted.items()}
    assert bench.model_gap(measured, predicted) < 1e-9
    measured[48] += 1.2
    assert abs(bench.model_gap(measured, predicted) - 1.2 * (1 - 1 / len(MONOTONIC))) < 1e-9


@pytest.mark.parametrize("first, second", [(0.9, -0.4), (-0.4, 0.9), (-0.9, 0.4), (0.4, -0.9)])
def test_model_gap_picks_the_worst_either_sign(first, second):
    predicted = {code: 1.406 * code for code in MONOTONIC}
    measured = dict(predicted)
    measured[16] += first
    measured[64] += second
    mean = (first + second) / len(MONOTONIC)
    expected = max(abs(first - mean), abs(second - mean))
    assert abs(bench.model_gap(measured, predicted) - expected) < 1e-9


def test_model_gap_across_a_turn():
    # A model phase a whole turn away is the same phase
    predicted = {code: 1.406 * code for code in MONOTONIC}
    measured = {code: value + (360.0 if code > 60 else 0.0) for code, value in predicted.items()}
    assert bench.model_gap(measured, predicted) < 1e-9


def test_model_gap_missing_or_garbled_is_refused():
    predicted = {code: 1.406 * code for code in MONOTONIC}
    measured = dict(predicted)
    del measured[62]
    with pytest.raises(bench.BenchError, match="62"):
        bench.model_gap(measured, predicted)
    measured = dict(predicted)
    measured[80] = math.nan
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.model_gap(measured, predicted)
