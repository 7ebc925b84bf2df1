"""Power measurement tests"""

import numpy as np
import pytest

from tauquad import bench

SAVED = ["v(vdd)", "i(vdd)"]


def columns_of(time, voltage, current):
    return {"time": time, SAVED[0]: voltage, SAVED[1]: current}


def write_data(path, time, voltage, current):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = [f"time {' '.join(SAVED)}"]
    lines += [f"{t:.9e} {v:.9e} {i:.9e}" for t, v, i in zip(time, voltage, current)]
    path.write_text("\n".join(lines) + "\n")


def test_constant_supply_gives_its_power():
    print("power test: 2 mA from 1.2 V over 40 ns")
    time = np.linspace(0.0, 50e-9, 5001)
    columns = columns_of(time, np.full_like(time, 1.2), np.full_like(time, -2e-3))
    assert bench.mean_power(columns, *SAVED, 8.0, 48.0) == pytest.approx(2.4, rel=1e-9)


def test_square_current_gives_its_mean():
    print("power test: 1 mA and 3 mA in turn every 2 ns, mean 2 mA")
    time = np.arange(0.0, 50e-9, 1e-12)
    current = np.where((time // 2e-9) % 2 == 0, -1e-3, -3e-3)
    columns = columns_of(time, np.full_like(time, 1.2), current)
    assert bench.mean_power(columns, *SAVED, 8.0, 48.0) == pytest.approx(2.4, rel=1e-3)

    # Stop half a period early, which leaves one more low half than high
    assert bench.mean_power(columns, *SAVED, 8.0, 46.0) == pytest.approx(1.2 * (10 * 1 + 9 * 3) / 19, rel=1e-3)


@pytest.mark.parametrize("window", [(0.0, 20.0), (8.0, 60.0)])
def test_window_outside_the_run_is_refused(window):
    print(f"power test: window {window} on a run from 1 to 50 ns")
    time = np.linspace(1e-9, 50e-9, 5001)
    columns = columns_of(time, np.full_like(time, 1.2), np.full_like(time, -2e-3))
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.mean_power(columns, *SAVED, *window)


def test_sparse_window_is_refused():
    print("power test: 50 points over 50 ns")
    time = np.linspace(0.0, 50e-9, 50)
    columns = columns_of(time, np.full_like(time, 1.2), np.full_like(time, -2e-3))
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.mean_power(columns, *SAVED, 8.0, 48.0)


def test_data_file_gives_the_same_power(tmp_path):
    print("power test: the same constant supply through a data file")
    time = np.linspace(0.0, 50e-9, 5001)
    write_data(tmp_path / "power.txt", time, np.full_like(time, 1.2), np.full_like(time, -2e-3))
    columns = bench.read_columns(tmp_path / "power.txt", SAVED)
    assert bench.mean_power(columns, *SAVED, 8.0, 48.0) == pytest.approx(2.4, rel=1e-6)


def test_missing_data_file_is_refused(tmp_path):
    print("power test: no data file")
    with pytest.raises(bench.BenchError, match="was not written"):
        bench.read_columns(tmp_path / "power.txt", SAVED)


def test_garbled_data_file_is_refused(tmp_path):
    print("power test: a data file with a broken line")
    time = np.linspace(0.0, 50e-9, 200)
    path = tmp_path / "power.txt"
    write_data(path, time, np.full_like(time, 1.2), np.full_like(time, -2e-3))
    text = path.read_text().splitlines()
    text[50] = "3.1e-9 1.2 nan-ish"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(bench.BenchError, match="not numbers"):
        bench.read_columns(path, SAVED)


def test_data_file_without_a_supply_column_is_refused(tmp_path):
    print("power test: a data file without the supply current")
    time = np.linspace(0.0, 50e-9, 200)
    path = tmp_path / "power.txt"
    write_data(path, time, np.full_like(time, 1.2), np.full_like(time, -2e-3))
    with pytest.raises(bench.BenchError, match="no column"):
        bench.read_columns(path, ["v(vdd)", "i(vdecoder)"])
