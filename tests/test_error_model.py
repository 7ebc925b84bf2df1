"""Block-fed error model tests"""

import math

import numpy as np
import pytest

from tauquad import blocks, model, phase

PEAK = 0.06
GAIN = 8e-6 / 0.1
TRANSRESISTANCE = -250.0


def ideal_triangles(peak=PEAK):
    time = model.time_grid()
    return model.Triangles(i=peak * model.triangle(time), q=peak * model.triangle(time, model.PERIOD / 4),
                           i_level=0.6, q_level=0.6)


def ideal_mixer(weights=model.SLICE_WEIGHTS, peak=PEAK):
    """Unit currents that follow the input exactly, and a summing node with no lag."""
    sweep = np.linspace(-1.15 * peak, 1.15 * peak, 17)
    plus = np.array([weight * GAIN * sweep for weight in weights])
    minus = -plus
    level = TRANSRESISTANCE * plus.sum(axis=0)
    gain = TRANSRESISTANCE * GAIN * sum(weights)
    return model.MixerTable(sweep=sweep, level=level, plus=plus, minus=minus,
                            response=np.full(blocks.HARMONICS, gain, dtype=complex))


def instant_converter():
    return model.Converter(positions=[0, 63], lags_deg=[0.0, 0.0])


def test_decoder_bits_follow_the_register_bank():
    # Compare with the decoder's reset words, 18'h3ffff and 18'h007f8 at code 0
    bits_i, bits_q = model.segment_bits(0)
    assert sum(bit << k for k, bit in enumerate(bits_i)) == 0x3ffff
    assert sum(bit << k for k, bit in enumerate(bits_q)) == 0x007f8
    for code in range(256):
        for weight, bits in zip(model.weights(code), model.segment_bits(code)):
            assert sum((2 * bit - 1) * w for bit, w in zip(bits, model.SLICE_WEIGHTS)) == weight


def test_ideal_blocks_give_the_linear_law():
    print("error model test: ideal triangles, unit currents and converter, 256 codes")
    codes, _, at_output = model.predict(ideal_triangles(), ideal_mixer(), ideal_mixer(), instant_converter())
    errors = phase.errors(codes, at_output)
    assert max(abs(e) for e in errors) < 0.05
    slope, _ = np.polyfit(codes, at_output, 1)
    assert abs(slope - phase.STEP_DEG) < 1e-3


def hand_phase(code, i_weight, q_weight):
    """Crossing of ideal triangles in its quadrant, as the share of the growing weight."""
    quadrant = code // 64
    growing, shrinking = (abs(q_weight), abs(i_weight)) if quadrant % 2 == 0 else (abs(i_weight), abs(q_weight))
    return 90.0 * quadrant + 90.0 * growing / (growing + shrinking)


@pytest.mark.parametrize("slice_index", [5, 17])
def test_short_thermometer_slice_gives_the_hand_error(slice_index):
    print(f"error model test: I slice {slice_index} at 7 units of 8")
    weights = list(model.SLICE_WEIGHTS)
    weights[slice_index] = 7

    # Form each code's weights by hand, with the short slice counted at 7
    expected = []
    for code in range(256):
        bits_i, bits_q = model.segment_bits(code)
        i_weight = sum((2 * bit - 1) * w for bit, w in zip(bits_i, weights))
        q_weight = sum((2 * bit - 1) * w for bit, w in zip(bits_q, model.SLICE_WEIGHTS))
        expected.append(hand_phase(code, i_weight, q_weight))
    expected_errors = phase.errors(range(256), expected)
    expected_worst = max(abs(e) for e in expected_errors)
    assert 0.6 < expected_worst < 0.8

    codes, _, at_output = model.predict(ideal_triangles(), ideal_mixer(weights), ideal_mixer(),
                                        instant_converter())
    errors = phase.errors(codes, at_output)
    assert max(abs(a - b) for a, b in zip(errors, expected_errors)) < 0.03
    assert abs(max(abs(e) for e in errors) - expected_worst) < 0.03


def test_converter_lag_moves_only_its_codes():
    # A lag that grows through the quadrant bends the law by its spread
    converter = model.Converter(positions=[0, 32, 63], lags_deg=[0.0, 2.0, 0.0])
    codes, _, at_output = model.predict(ideal_triangles(), ideal_mixer(), ideal_mixer(), converter)
    errors = phase.errors(codes, at_output)
    assert abs((max(errors) - min(errors)) - 2.0) < 0.1
    assert errors[32] > errors[0]


def test_amplitude_mismatch_bends_the_law():
    # A 10% smaller Q triangle gives about 22.5 deg per unit of mismatch at mid-quadrant
    triangles = ideal_triangles()
    triangles.q = 0.9 * triangles.q
    codes, _, at_output = model.predict(triangles, ideal_mixer(), ideal_mixer(), instant_converter())
    worst = max(abs(e) for e in phase.errors(codes, at_output))
    assert 1.5 < worst < 3.5


@pytest.mark.parametrize("change", ["nan_triangle", "short_triangle", "flat_triangle", "nan_current",
                                    "missing_slice", "falling_sweep", "no_response", "outside_sweep"])
def test_garbled_block_result_is_refused(change):
    triangles, mixer = ideal_triangles(), ideal_mixer()
    if change == "nan_triangle":
        triangles.i[100] = math.nan
    elif change == "short_triangle":
        triangles.i = triangles.i[:-1]
    elif change == "flat_triangle":
        triangles.q = np.zeros(model.SAMPLES)
    elif change == "nan_current":
        mixer.plus[3, 4] = math.nan
    elif change == "missing_slice":
        mixer.minus = mixer.minus[:-1]
    elif change == "falling_sweep":
        mixer.sweep = mixer.sweep[::-1].copy()
    elif change == "no_response":
        mixer.response = np.array([], dtype=complex)
    elif change == "outside_sweep":
        triangles.i = 2 * triangles.i
    with pytest.raises(model.ModelError):
        model.predict(triangles, mixer, ideal_mixer(), instant_converter())


@pytest.mark.parametrize("converter", [model.Converter([0, 63], [0.0]), model.Converter([0, 32], [0.0, 1.0]),
                                       model.Converter([0, 63], [0.0, math.nan])])
def test_garbled_converter_is_refused(converter):
    with pytest.raises(model.ModelError):
        model.predict(ideal_triangles(), ideal_mixer(), ideal_mixer(), converter)


def test_missing_and_garbled_tables_are_refused(tmp_path):
    print("error model test: block result files")
    with pytest.raises(blocks.BlockError, match="not written"):
        blocks.read_table(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text(" v-sweep sum\n0.1 0.2\n0.2 ringing\n")
    with pytest.raises(blocks.BlockError, match="not numbers"):
        blocks.read_table(tmp_path / "garbled.txt")
    (tmp_path / "nan.txt").write_text(" v-sweep sum\n0.1 0.2\n0.2 nan\n")
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.read_table(tmp_path / "nan.txt")
    (tmp_path / "short.txt").write_text(" v-sweep sum\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_table(tmp_path / "short.txt")
    (tmp_path / "columns.txt").write_text(" v-sweep other\n0.1 0.2\n0.2 0.3\n")
    with pytest.raises(blocks.BlockError, match="no column sum"):
        blocks.read_table(tmp_path / "columns.txt", ["sum"])


def test_frontend_run_that_stops_short_is_refused(tmp_path):
    # Write a front-end table that ends 0.5 ns early
    stop = (blocks.FRONTEND_SETTLE_NS + blocks.FRONTEND_KEPT_NS - 0.5) * 1e-9
    time = np.linspace(stop - 2e-9, stop, 400)
    columns = ["time", *blocks.FRONTEND_SAVED]
    rows = [time] + [0.6 + 0.05 * np.sin(2e9 * math.pi * time) for _ in blocks.FRONTEND_SAVED]
    np.savetxt(tmp_path / "model_frontend.txt", np.array(rows).T, header=" ".join(columns), comments="")
    with pytest.raises(blocks.BlockError, match="last period"):
        blocks.frontend_result(tmp_path)


def test_mixers_run_without_its_level_is_refused(tmp_path):
    with pytest.raises(blocks.BlockError, match="not written"):
        blocks.mixers_result(tmp_path, "summing_level = 0.9\n")


def test_top_level_instances_are_found():
    lines = blocks.top_level_lines(["Xbias", "Xload_p", "Xconverter"])
    assert lines[0].lower().startswith("xbias ") and lines[2].lower().endswith("tauquad_converter")
    with pytest.raises(blocks.BlockError, match="no instance"):
        blocks.top_level_lines(["Xnokit"])


def test_converter_phase_follows_a_known_shift(tmp_path, monkeypatch):
    # Two slots of squares after two lead-in periods, the second 50 ps later and with a 40% duty
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    second_from = (blocks.LEAD_PERIODS + blocks.CONVERTER_PERIODS) * model.PERIOD
    stop = (blocks.LEAD_PERIODS + 2 * blocks.CONVERTER_PERIODS) * model.PERIOD
    time = np.arange(0, stop + 1e-12, 1e-12)
    within = (time / model.PERIOD) % 1.0
    first = (within > 0.30) & (within < 0.80)
    second = (within > 0.40) & (within < 0.80)
    out = np.where(np.where(time < second_from, first, second), 1.2, 0.0)
    np.savetxt(tmp_path / "model_converter.txt", np.array([time, out, out]).T,
               header="time v(out) v(wave)", comments="")
    phases, duties, drift = blocks.converter_result(tmp_path, 2)
    assert abs((phases[1] - phases[0] + 180.0) % 360.0 - 180.0 - 18.0) < 0.3
    assert abs(duties[0] - 50.0) < 0.3 and abs(duties[1] - 40.0) < 0.3
    assert drift < 0.3


def test_converter_drift_within_a_slot(tmp_path, monkeypatch):
    # The last period of the first slot comes 20 ps later than the one before it
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    last = blocks.LEAD_PERIODS + blocks.CONVERTER_PERIODS - 1
    time = np.arange(0, (last + 1) * model.PERIOD + 1e-12, 1e-12)
    within = (time / model.PERIOD) % 1.0
    shift = np.where(time >= last * model.PERIOD, 0.02, 0.0)
    out = np.where((within > 0.30 + shift) & (within < 0.80 + shift), 1.2, 0.0)
    np.savetxt(tmp_path / "model_converter.txt", np.array([time, out, out]).T,
               header="time v(out) v(wave)", comments="")
    _, _, drift = blocks.converter_result(tmp_path, 1)
    assert abs(drift - 7.2) < 0.3


def test_converter_run_cut_short_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    time = np.arange(0, (blocks.LEAD_PERIODS + 1.5) * model.PERIOD, 1e-12)
    out = np.where((time % model.PERIOD) < 0.5e-9, 1.2, 0.0)
    np.savetxt(tmp_path / "model_converter.txt", np.array([time, out, out]).T,
               header="time v(out) v(wave)", comments="")
    with pytest.raises(blocks.BlockError, match="ends before"):
        blocks.converter_result(tmp_path, 2)


def test_converter_state_holds_only_its_blocks():
    lines = [line for line in blocks.converter_state() if line.startswith(".ic")]
    assert lines and all(line.split("xdut.")[1].split(".")[0].split(")")[0] in blocks.CONVERTER_STATE_NODES
                         for line in lines)
    assert any("xdut.xconverter." in line for line in lines)


def test_summed_offset_keeps_the_phase():
    # Add 2 uA of pair offset to every slice, as a DC shift of the summed current
    print("error model test: summed pair offset")
    codes, _, clean = model.predict(ideal_triangles(), ideal_mixer(), ideal_mixer(), instant_converter())
    offset = ideal_mixer()
    offset.plus = offset.plus + 2e-6
    offset.minus = offset.minus + 2e-6
    _, _, shifted = model.predict(ideal_triangles(), offset, ideal_mixer(), instant_converter())
    assert max(abs(a - b) for a, b in zip(clean, shifted)) < 0.05


def test_converter_edge_at_the_period_boundary(tmp_path, monkeypatch):
    # OUT falls 1 ps after each period opens and rises half way, drifting 1 ps earlier a period
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    periods = blocks.LEAD_PERIODS + blocks.CONVERTER_PERIODS
    time = np.arange(0, periods * model.PERIOD + 1e-12, 0.25e-12)
    out = np.full(time.size, 1.08)
    for k in range(periods + 1):
        fall = k * model.PERIOD + 1e-12 - k * 1e-12
        rise = (k + 0.5) * model.PERIOD - k * 1e-12
        out[(time > fall) & (time < rise)] = 0.0
    np.savetxt(tmp_path / "model_converter.txt", np.array([time, out, out]).T,
               header="time v(out) v(wave)", comments="")
    phases, duties, drift = blocks.converter_result(tmp_path, 1)
    assert abs(duties[0] - 50.0) < 0.3
    assert abs(drift - 0.36) < 0.06


def test_converter_glitch_is_refused(tmp_path, monkeypatch):
    # A second, short pulse in the last period
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    last = blocks.LEAD_PERIODS + blocks.CONVERTER_PERIODS - 1
    time = np.arange(0, (last + 1) * model.PERIOD + 1e-12, 1e-12)
    within = (time / model.PERIOD) % 1.0
    high = (within > 0.30) & (within < 0.80)
    glitch = (time > (last + 0.85) * model.PERIOD) & (time < (last + 0.9) * model.PERIOD)
    out = np.where(high | glitch, 1.2, 0.0)
    np.savetxt(tmp_path / "model_converter.txt", np.array([time, out, out]).T,
               header="time v(out) v(wave)", comments="")
    with pytest.raises(blocks.BlockError, match="rises 2 times"):
        blocks.converter_result(tmp_path, 1)


def test_frontend_offsets_are_removed_and_printed(tmp_path):
    # I carries 20 mV of differential offset and Q lags by a quarter period and 10 ps
    stop = (blocks.FRONTEND_SETTLE_NS + blocks.FRONTEND_KEPT_NS) * 1e-9
    time = np.linspace(stop - 2e-9, stop, 4001)
    i_wave = 0.06 * model.triangle(time) + 0.02
    q_wave = 0.06 * model.triangle(time, model.PERIOD / 4 + 10e-12)
    columns = {"time": time, "v(xdut.triangle_i_p)": 0.6 + i_wave / 2, "v(xdut.triangle_i_n)": 0.6 - i_wave / 2,
               "v(xdut.triangle_q_p)": 0.6 + q_wave / 2, "v(xdut.triangle_q_n)": 0.6 - q_wave / 2}
    names = ["time", *blocks.FRONTEND_SAVED]
    data = [columns.get(name, np.full(time.size, 0.5)) for name in names]
    np.savetxt(tmp_path / "model_frontend.txt", np.array(data).T, header=" ".join(names), comments="")
    triangles, levels, offsets = blocks.frontend_result(tmp_path)
    assert abs(offsets["triangle_offset_i_mv"] - 20.0) < 0.1
    assert abs(offsets["triangle_offset_q_mv"]) < 0.1
    assert abs(np.mean(triangles.i)) < 1e-6
    figures = triangles.figures()
    assert abs(figures["quadrature_error_deg"] - 3.6) < 0.05
    assert abs(figures["triangle_peak_i_mv"] - 60.0) < 0.1
    assert levels["ib_converter"] == 0.5
