"""Bench stimulus tests"""

from pathlib import Path

import pytest

from tauquad import state, stimulus

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("bench", sorted(stimulus.DECK_BENCHES))
def test_committed_sources_match_the_generator(bench, tmp_path):
    written = stimulus.write(bench, tmp_path).read_text().splitlines()
    committed = (ROOT / "tb" / f"{bench}_codes.inc").read_text().splitlines()
    # The second line names the folder that was written, so compare the rest
    assert written[2:] == committed[2:]


@pytest.mark.parametrize("bench", sorted(stimulus.BENCHES))
def test_windows_close_before_the_next_code(bench):
    for slots in stimulus.parts_of(bench):
        for slot, following in zip(slots, slots[1:]):
            assert slot.registered_ns < slot.window_ns < slot.end_ns <= following.registered_ns


def test_steps_step_the_monotonic_codes_in_one_transient():
    parts = [[slot.code for slot in slots] for slots in stimulus.parts_of("steps")]
    assert [0, 16, 32, 48, 62, 63, 64, 65, 80] in parts


def test_steps_reach_codes_three_and_four_and_repeat_code_zero():
    parts = [[slot.code for slot in slots] for slots in stimulus.parts_of("steps")]
    assert parts[-1][0] == parts[-1][-1] == 0
    assert any(4 in codes and codes.index(4) == codes.index(3) + 1 for codes in parts if 3 in codes)
    for code in (0, 16, 32, 48, 62, 63, 64, 65, 80, 96, 128, 160, 192, 224):
        assert any(code in codes for codes in parts)


@pytest.mark.parametrize("bench", ["steps", "sweep", "supply"])
def test_every_part_opens_on_a_settled_code(bench):
    for slots in stimulus.parts_of(bench):
        assert slots[0].code in state.CODES


def test_sweep_takes_every_eighth_code():
    codes = [slot.code for slots in stimulus.parts_of("sweep") for slot in slots]
    assert sorted(codes) == list(range(0, 256, 8))


def test_deck_bench_runs_one_transient():
    with pytest.raises(ValueError):
        stimulus.slots_of("steps")


def test_code_sources_follow_the_bits():
    slots = stimulus.schedule([0, 5], slot_ns=8, settle_ns=20)
    lines = stimulus.code_sources(slots)
    assert "25n {0*vdd} 25.05n {1*vdd}" in lines[0]
    assert "25n" not in lines[2]
    assert "25n {0*vdd} 25.05n {1*vdd}" in lines[4]


def test_misaligned_slot_is_refused():
    with pytest.raises(ValueError):
        stimulus.schedule([0, 1], slot_ns=6, settle_ns=20)
