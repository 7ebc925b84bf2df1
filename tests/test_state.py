"""Set state tests"""

import shutil
import subprocess
from pathlib import Path

import pytest

from tauquad import bench, state

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def settled(tmp_path):
    """ASCII raw file of a small RC run, written by ngspice into a temporary folder."""
    shutil.copy(CASES / "settled.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "settled.sp"], cwd=tmp_path, capture_output=True, text=True)
    raw = tmp_path / "settled.raw"
    assert done.returncode == 0 and raw.exists(), done.stdout[-400:]
    return raw


def test_last_point_holds_every_node_voltage(settled):
    levels = bench.read_last_point(settled)
    assert set(levels) == {"xdut.a", "xdut.b"}
    assert levels["xdut.a"] == pytest.approx(1.0)
    # An RC of 1 ns charged from 0 to 1 V over 2 ns of ramp and 1 ns flat
    assert 0.85 < levels["xdut.b"] < 1.0


def test_garbled_raw_file_is_refused(settled, tmp_path):
    garbled = tmp_path / "garbled.raw"
    text = settled.read_text().splitlines()
    garbled.write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(bench.BenchError):
        bench.read_last_point(garbled)


def test_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_last_point(tmp_path / "absent.raw")


def test_set_state_picks_each_corner_and_keeps_common_nodes(tmp_path):
    levels = {corner: {"xdut.a": index + 0.1, "xdut.b": 0.5} for index, corner in enumerate(state.CORNERS)}
    levels["tt"]["xdut.only_tt"] = 0.3
    target = tmp_path / "initial_state.inc"
    state.write(levels, 0, target)
    lines = [line for line in target.read_text().splitlines() if line.startswith(".ic")]
    assert len(lines) == 2
    assert lines[0] == (".ic v(xdut.a)={(vdd < 1.14 ? (set_state_hot ? 2.10000 : 1.10000) : "
                        "(vdd > 1.26 ? 3.10000 : 0.10000))}")


def test_set_state_of_one_corner_stands_for_the_others(tmp_path):
    target = tmp_path / "initial_state_code_128.inc"
    state.write({"tt": {"xdut.a": 0.25}}, 128, target)
    text = target.read_text()
    assert "tt only" in text
    assert ".ic v(xdut.a)={(vdd < 1.14 ? (set_state_hot ? 0.25000 : 0.25000) : (vdd > 1.26 ? 0.25000 : 0.25000))}" in text
