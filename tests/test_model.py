"""Phase law model tests"""

import math

import numpy as np
import pytest

from tauquad import model, phase

AMPLITUDE = 0.15


def test_weights_follow_the_quadrants():
    # Check the sum of magnitudes and the signs in each quadrant
    assert model.weights(0) == (127, 1)
    assert model.weights(63) == (1, 127)
    assert model.weights(64) == (-1, 127)
    assert model.weights(128) == (-127, -1)
    assert model.weights(255) == (127, -1)
    for code in model.CODES:
        i_weight, q_weight = model.weights(code)
        assert abs(i_weight) + abs(q_weight) == 128


def test_instant_chain_gives_the_linear_law():
    print("model test: ideal triangles, instant chain, 256 codes")
    codes, phases = model.law([], AMPLITUDE)
    slope, _ = np.polyfit(codes, phases, 1)
    assert abs(slope - phase.STEP_DEG) < 1e-4
    _, errors = model.law_error([], AMPLITUDE)
    assert max(abs(e) for e in errors) < 0.05


def test_single_pole_matches_the_design_review():
    # Ideal triangles through one 100 ps pole bend the law by 2.53 deg (2.5 in design review R1)
    print("model test: 100 ps single pole")
    _, errors = model.law_error([model.Stage(poles=[100e-12])], AMPLITUDE)
    assert abs(max(abs(e) for e in errors) - 2.53) < 0.05


def test_pole_error_grows_with_the_time_constant():
    # Rank a short and a long pole in both orders, so a swapped worst is caught
    short = max(abs(e) for e in model.law_error([model.Stage(poles=[40e-12])], AMPLITUDE)[1])
    long = max(abs(e) for e in model.law_error([model.Stage(poles=[100e-12])], AMPLITUDE)[1])
    assert 0.3 < short < 0.7
    assert long > 3 * short


def test_offset_keeps_the_phase():
    print("model test: 5 mV offset")
    _, clean = model.law([], AMPLITUDE)
    _, shifted = model.law([], AMPLITUDE, offset=5e-3)
    assert max(abs(a - b) for a, b in zip(clean, shifted)) < 0.05


def test_limiting_alone_keeps_the_law():
    stage = model.Stage(gain=20.0, limit=0.3)
    _, errors = model.law_error([stage], AMPLITUDE)
    assert max(abs(e) for e in errors) < 0.05


def test_chain_share_removes_the_summing_node():
    # A chain that adds nothing has no share, whatever the summing node does
    front = [model.Stage(poles=[60e-12])]
    _, share, node = model.chain_share([model.Stage(gain=2.0)], front, AMPLITUDE)
    assert max(abs(e) for e in share) < 0.01
    assert max(abs(e) for e in node) > 1.0


@pytest.mark.parametrize("code", [-1, 256, 3.5, "7"])
def test_code_out_of_range_is_refused(code):
    with pytest.raises(model.ModelError, match="code"):
        model.weights(code)


@pytest.mark.parametrize("stage", [model.Stage(gain=0.0), model.Stage(poles=[-1e-12]),
                                   model.Stage(poles=[math.nan]), model.Stage(limit=math.inf)])
def test_garbled_stage_is_refused(stage):
    with pytest.raises(model.ModelError, match="stage"):
        model.law([stage], AMPLITUDE, codes=[0])


def test_offset_beyond_the_signal_is_refused():
    # An offset larger than the sum leaves no crossing to take
    with pytest.raises(model.ModelError, match="crossing"):
        model.law([], AMPLITUDE, offset=0.2, codes=[0])


def test_garbled_amplitude_is_refused():
    with pytest.raises(model.ModelError, match="amplitude"):
        model.law([], math.nan, codes=[0])


def test_stage_table_gives_a_bounded_share():
    # Run the ss_hot table on every fourth code, so the test stays short
    table = model.TABLES["ss_hot"]
    _, share, node = model.chain_share(table["chain"], table["front"], table["amplitude"], codes=range(0, 256, 4))
    assert 0.5 < max(abs(e) for e in share) < 4.0
    assert max(abs(e) for e in node) < 2.0
