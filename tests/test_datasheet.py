"""Datasheet generator tests"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from tauquad import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"
VALUES = CASES / "run" / "spec" / "values.csv"
RUN = "test run"


def lines_of(values_path=VALUES, reverse=False):
    rows = datasheet.read_rows([CASES / "rows.toml"])
    values = datasheet.read_values(values_path, RUN)
    if reverse:
        values.reverse()
    lines = datasheet.table_lines(rows, values, {"rows:spec:linearity"})
    return {line.row.name: datasheet.cells(line) for line in lines}


# Table of figures

@pytest.mark.parametrize("reverse", [False, True])
def test_known_row(reverse):
    print(f"datasheet test: known rows, values {'reversed' if reverse else 'in order'}")
    table = lines_of(reverse=reverse)
    monotonic = table["monotonic"]
    assert (monotonic["min"], monotonic["typical"], monotonic["max"]) == ("0.6", "1.01", "1.09")
    assert monotonic["limit"] == "at least 0 deg"
    assert monotonic["status"] == "met"
    assert monotonic["run"] == f"{RUN}, steps bench"
    corners = table["function_corners"]
    assert (corners["min"], corners["typical"], corners["max"]) == ("2.47", "2.47", "6.03")
    expected = "unmet at ss_hot and ss_cold" if reverse else "unmet at ss_cold and ss_hot"
    assert corners["status"] == expected


def test_limits_of_both_kinds():
    table = lines_of()
    assert table["segment_order"]["limit"] == "0.7 to 2.1 deg"
    assert table["segment_order"]["status"] == "met (run at tt only)"
    assert table["cmfb_margin"]["status"] == "met (run at tt only)"
    assert table["summing_lag"]["limit"] == "none"
    assert table["summing_lag"]["status"] == "measured (stretch, gates nothing)"
    assert table["summing_lag"]["typical"] == "not run at tt"


def test_samples_give_their_mean_at_tt():
    row = lines_of()["duty_mismatch"]
    assert row["typical"] == "1.2 (mean of 3 samples)"
    assert (row["min"], row["max"]) == ("1", "1.4")
    assert row["status"] == "met"


def test_source_follows_bench_and_netlist():
    table = lines_of()
    assert table["monotonic"]["source"] == "extracted core, other blocks schematic"
    assert table["cmfb_margin"]["source"] == "schematic"
    assert "run folder not found" in table["duty_mismatch"]["source"]
    assert table["linearity"]["source"] == "model"


def test_row_without_value_shows_no_figure():
    # Show a row that has no value as no figure, and never as a number
    print("datasheet test: a row of the limits with no value")
    row = lines_of()["linearity"]
    assert row["min"] == row["typical"] == row["max"] == "no figure"
    assert row["status"] == "no figure, open in signoff/pending"
    rows = datasheet.read_rows([CASES / "rows.toml"])
    lines = datasheet.table_lines(rows, datasheet.read_values(VALUES, RUN), set())
    text = datasheet.tables_text(lines, [(VALUES, RUN)], "test")
    block = text.split("   * - linearity\n")[1].split("   * - ")[0]
    assert "no figure" in block
    assert not any(character.isdigit() for character in block.replace("at most 4 deg", ""))
    assert "6 of the 7 rows" in text


def test_missing_values_fails(tmp_path):
    print("datasheet test: missing values.csv")
    with pytest.raises(datasheet.DatasheetError, match="does not exist"):
        datasheet.read_values(tmp_path / "values.csv", RUN)


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_not_number.csv"])
def test_garbled_line_fails(name):
    print(f"datasheet test: {name}")
    with pytest.raises(datasheet.DatasheetError, match="line 3"):
        datasheet.read_values(CASES / name, RUN)


def test_unknown_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nno_such_row,tt,1,deg,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="no_such_row"):
        datasheet.table_lines(datasheet.read_rows([CASES / "rows.toml"]), datasheet.read_values(path, RUN), set())


def test_real_configurations_read():
    rows = datasheet.read_rows(datasheet.CONFIGURATIONS)
    assert rows["monotonic"].minimum == 0
    assert rows["unit_agreement"].configuration == "mixers"
    assert rows["segment_order"].maximum == 2.1
    assert rows["supply_pushing"].corners == ["tt", "ss_cold", "ss_hot", "ff_cold"]
    assert rows["duty_mismatch"].corners == ["tt"]


# Data of the plots

def test_steps_errors_from_the_log():
    print("datasheet test: stepped errors from the bench's phase figures")
    found = dict(datasheet.steps_errors(CASES / "steps_command.txt"))
    assert sorted(found) == [0, 16, 32, 48]
    for code, error in ((0, 1.0), (16, -1.0), (32, 2.0), (48, -2.0)):
        assert abs(found[code] - error) < 0.002


def test_steps_log_without_phases_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("steps: refused: the window at code 0 runs past the next code change\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.steps_errors(path)
    path.write_text("phase_code_0_deg = 1\nphase_code_16_deg = nan\n")
    with pytest.raises(datasheet.DatasheetError, match="not finite"):
        datasheet.steps_errors(path)


def test_model_phases_by_run():
    runs = datasheet.read_model_phases(CASES / "model")
    assert sorted(runs) == ["ss_hot_sample_2", "tt_sample_1"]
    assert sorted(datasheet.corner_of_run(name) for name in runs) == ["ss_hot", "tt"]
    errors = [error for _, error in runs["ss_hot_sample_2"]]
    assert abs(max(errors) - 2.5) < 1e-6


def test_short_model_table_fails(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    text = (CASES / "model" / "tt_sample_1" / "model_phases.csv").read_text().splitlines()
    (folder / "model_phases.csv").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="codes 0 to 255"):
        datasheet.read_model_phases(tmp_path)


# Generator

def waveform(path):
    time = np.arange(0.0, 12e-9, 5e-12)
    out = 0.6 + 0.6 * np.tanh(8.0 * np.sin(2 * math.pi * 1e9 * time))
    difference = 0.08 * (2 / math.pi) * np.arcsin(np.sin(2 * math.pi * 1e9 * time))
    table = np.column_stack([time, out, 0.9 + difference / 2, 0.9 - difference / 2])
    with path.open("w") as handle:
        handle.write("time v(out) v(xdut.sum_p) v(xdut.sum_n)\n")
        np.savetxt(handle, table)


def test_generator_writes_tables_and_plots(tmp_path):
    print("datasheet test: whole generator on the synthetic run")
    steps = tmp_path / "steps" / "tt"
    steps.mkdir(parents=True)
    shutil.copy(CASES / "steps_command.txt", steps / "command.log")
    refused = tmp_path / "steps" / "ss_hot"
    refused.mkdir()
    (refused / "command.log").write_text("steps: refused: phase drifts by 0.2 deg between the halves of the window\n")
    preview = tmp_path / "preview" / "tt"
    preview.mkdir(parents=True)
    waveform(preview / "preview_code_0.txt")
    doc = tmp_path / "doc"
    doc.mkdir()
    datasheet.main(["--run", RUN, "--values", str(VALUES), "--configuration", str(CASES / "rows.toml"),
                    "--pending", str(tmp_path / "pending"), "--model", str(CASES / "model"),
                    "--steps", str(tmp_path / "steps"), "--waveform", str(preview / "preview_code_0.txt"),
                    "--doc", str(doc), "--work", str(tmp_path / "work")])
    tables = (doc / "datasheet_tables.rst").read_text()
    assert tables.startswith(".. Generated by python3 -m tauquad.datasheet")
    assert "* - monotonic" in tables
    assert (tmp_path / "work" / "steps_errors_tt.csv").read_text().startswith("code,error_deg\n0,")
    assert not (tmp_path / "work" / "steps_errors_ss_hot.csv").exists()
    plots = (doc / "datasheet_plots.rst").read_text()
    assert ".. figure:: datasheet_phase_error.png" in plots
    assert ".. figure:: datasheet_waveform.png" in plots
    for name in ("datasheet_phase_error.png", "datasheet_waveform.png"):
        data = (doc / name).read_bytes()
        assert data.startswith(b"\x89PNG") and 2000 < len(data) < datasheet.PLOT_LIMIT_BYTES


def test_generator_without_model_says_so(tmp_path):
    doc = tmp_path / "doc"
    doc.mkdir()
    datasheet.main(["--run", RUN, "--values", str(VALUES), "--configuration", str(CASES / "rows.toml"),
                    "--model", str(tmp_path / "no_model"), "--steps", str(tmp_path / "no_steps"),
                    "--waveform", str(tmp_path / "no_wave.txt"), "--doc", str(doc), "--work", str(tmp_path)])
    plots = (doc / "datasheet_plots.rst").read_text()
    assert "No model run was found" in plots and "No preview waveform was found" in plots
    assert not (doc / "datasheet_phase_error.png").exists()
