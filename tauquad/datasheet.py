"""Datasheet tables and plots"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tauquad import phase

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "python3 -m tauquad.datasheet (make datasheet)"
CONFIGURATIONS = [ROOT / "signoff" / "tauquad.toml", ROOT / "signoff" / "mixers.toml"]
PENDING = ROOT / "signoff" / "pending"
TYPICAL = "tt"
CORNER_COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:purple"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_HEADER = ["code", "phase_deg", "error_deg"]
STEPS_HEADER = ["code", "error_deg"]
PLOT_LIMIT_BYTES = 100_000

# Sources of the benches that simulate no transistors
BENCH_SOURCES = {"model": "model", "decoder": "RTL in Icarus", "flow": "routed decoder"}
ESTIMATES = {"jitter": "estimate from .noise, "}

# Marker that signoff writes at the head of a drawn cell's extracted netlist
EXTRACTED_MARK = re.compile(r"^\* tauquad_mixers, extracted", re.M)
FIGURE_LINE = re.compile(r"^phase_code_(\d+)_deg = (\S+)\s*$", re.M)


class DatasheetError(RuntimeError):
    """An input that the datasheet cannot be built from."""


def say(text):
    print(f"datasheet: {text}", flush=True)


def shown(path):
    """A path relative to the project where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


@dataclass
class Row:
    name: str
    figure: str
    configuration: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    samples: int = 0
    corners: list = field(default_factory=list)

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def limit(self):
        unit = f" {self.unit}" if self.unit and self.unit != "%" else self.unit
        if self.minimum is not None and self.maximum is not None:
            if self.minimum == self.maximum:
                return f"{self.minimum:g}{unit}"
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}{unit}"
        if self.maximum is not None:
            return f"at most {self.maximum:g}{unit}"
        return "none"

    def holds(self, value):
        return ((self.minimum is None or value >= self.minimum) and
                (self.maximum is None or value <= self.maximum))


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    run: str
    spec_folder: Path

    @property
    def corner(self):
        return re.split(r"[ ,]", self.where, maxsplit=1)[0]


@dataclass
class Line:
    """One line of the table of figures."""
    row: Row
    values: list = field(default_factory=list)
    pending: bool = False

    def figures(self):
        return [value.value for value in self.values]

    def typical(self):
        """Value at the typical corner, or the mean of its samples, with a note."""
        at_typical = [value for value in self.values if value.corner == TYPICAL]
        chosen = [value.value for value in at_typical]
        if not chosen:
            return None, ""
        if len(chosen) == 1:
            return chosen[0], ""
        kind = "samples" if all("sample" in value.where for value in at_typical) else "runs"
        return sum(chosen) / len(chosen), f"mean of {len(chosen)} {kind}"

    def status(self):
        if not self.values:
            text = "no figure"
        elif self.row.minimum is None and self.row.maximum is None:
            text = "measured"
        else:
            missed = list(dict.fromkeys(value.corner for value in self.values if not self.row.holds(value.value)))
            text = f"unmet at {listed(missed)}" if missed else "met"
        ran = list(dict.fromkeys(value.corner for value in self.values))
        if self.values and any(corner not in ran for corner in self.row.corners):
            text += f" (run at {listed(ran)} only)"
        if self.row.stretch:
            text += " (stretch, gates nothing)"
        if self.pending:
            text += ", open in signoff/pending"
        return text


# Configuration and open items

def read_configuration(path):
    """Rows of one signoff configuration and of the limits file that it includes."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} does not exist")
    try:
        text = tomllib.loads(path.read_text())
        entries = list(text.get("spec", []))
        corners = [corner["name"] for corner in text.get("corner", [])]
        if "include" in text:
            included = tomllib.loads((ROOT / text["include"]).read_text())
            entries = list(included.get("spec", [])) + entries
            corners = [corner["name"] for corner in included.get("corner", [])] + corners
    except (tomllib.TOMLDecodeError, OSError, KeyError) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from error
    rows = []
    for entry in entries:
        if "name" not in entry or "figure" not in entry:
            raise DatasheetError(f"{path} holds a row without a name or a figure: {entry}")
        rows.append(Row(name=entry["name"], figure=entry["figure"], configuration=path.stem,
                        minimum=entry.get("min"), maximum=entry.get("max"), unit=entry.get("unit", ""),
                        about=entry.get("about", ""), stretch=bool(entry.get("stretch", False)),
                        samples=int(entry.get("samples", 0)), corners=list(entry.get("corners", corners))))
    return rows


def read_rows(configurations):
    rows = {}
    for path in configurations:
        for row in read_configuration(path):
            if row.name in rows:
                raise DatasheetError(f"row {row.name} stands in two configurations, so its values are ambiguous")
            rows[row.name] = row
    return rows


def pending_rows(path=PENDING):
    """Rows listed as open, as configuration:spec:ROW keys."""
    path = Path(path)
    if not path.exists():
        return set()
    keys = [line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {key for key in keys if ":spec:" in key}


# Values of a sign-off run

def read_values(path, run):
    """Every line of a values.csv that signoff wrote, refusing any line that is not whole."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} does not exist; run the sign-off first, or name the values file of a run")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            raise DatasheetError(f"{path} line {number} is garbled: {','.join(fields)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{path} line {number} holds no number: {','.join(fields)}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number} holds a value that is not finite: {fields[2]}")
        values.append(Value(fields[0], fields[1], value, fields[3], fields[4], run, path.parent))
    return values


def run_folder(value, bench):
    """Folder of the run that gave a value, where signoff keeps its netlist."""
    folder = value.spec_folder / bench
    exact = folder / re.sub(r"[^\w.+-]", "_", value.where)
    if exact.is_dir():
        return exact
    near = sorted(path for path in folder.glob(f"{value.corner}*") if path.is_dir())
    return near[0] if near else None


def source(row, value):
    """Model, schematic or extracted core, from the row's bench and the netlist that its run simulated."""
    if row.bench in BENCH_SOURCES:
        return BENCH_SOURCES[row.bench]
    prefix = ESTIMATES.get(row.bench, "")
    folder = run_folder(value, row.bench)
    netlist = folder / "cells.spice" if folder else None
    if netlist is None or not netlist.exists():
        if value.netlist == "layout":
            return prefix + "extracted core"
        return prefix + f"transistors, signoff says {value.netlist}, run folder not found"
    if not EXTRACTED_MARK.search(netlist.read_text(errors="replace")):
        return prefix + "schematic"
    if value.netlist == "schematic":
        return prefix + "extracted core, other blocks schematic"
    return prefix + "extracted core"


def table_lines(rows, values, pending):
    """One line for each row of the configurations, with its values in the order they were read."""
    lines = {name: Line(row, pending=f"{row.configuration}:spec:{name}" in pending) for name, row in rows.items()}
    for value in values:
        if value.row not in lines:
            raise DatasheetError(f"{value.spec_folder / 'values.csv'} names row {value.row}, which no configuration holds")
        lines[value.row].values.append(value)
    return list(lines.values())


def number(value):
    return "" if value is None else f"{value:.4g}"


def cells(line):
    """Text of each column of a line of the table of figures."""
    figures = line.figures()
    typical, note = line.typical()
    sources = list(dict.fromkeys(source(line.row, value) for value in line.values))
    if not sources and line.row.bench in BENCH_SOURCES:
        sources = [BENCH_SOURCES[line.row.bench]]
    runs = list(dict.fromkeys(value.run for value in line.values))
    return {
        "row": line.row.name,
        "limit": line.row.limit(),
        "min": number(min(figures)) if figures else "no figure",
        "typical": (number(typical) + (f" ({note})" if note else "")) if typical is not None else
                   ("no figure" if not figures else "not run at tt"),
        "max": number(max(figures)) if figures else "no figure",
        "unit": line.row.unit,
        "status": line.status(),
        "source": "; ".join(sources),
        "run": "; ".join(f"{run}, {line.row.bench} bench" for run in runs),
        "corners": ", ".join(dict.fromkeys(value.corner for value in line.values)),
    }


# Tables

HEADINGS = [("row", "Row", 14), ("limit", "Limit", 11), ("min", "Min", 7), ("typical", "Typical (tt)", 8),
            ("max", "Max", 7), ("unit", "Unit", 5), ("status", "Status", 14), ("source", "Source", 14),
            ("run", "Run", 20)]


def list_table(title, headings, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1",
             f"   :widths: {' '.join(str(width) for _, _, width in headings)}", ""]
    for index, (_, heading, _) in enumerate(headings):
        lines.append(f"   {'* -' if index == 0 else '  -'} {heading}")
    for entry in body:
        for index, (key, _, _) in enumerate(headings):
            text = entry[key].replace("*", "\\*") or " "

            # Escape a cell of punctuation alone, which reStructuredText may take for a section line
            if not any(character.isalnum() for character in text):
                text = "\\" + text if text.strip() else text
            lines.append(f"   {'* -' if index == 0 else '  -'} {text}")
    return lines


def tables_text(lines, sources, command):
    """The generated table of every figure, and the definitions of its rows."""
    measured = sum(bool(line.values) for line in lines)
    body = [cells(line) for line in lines]
    text = [".. Generated by " + GENERATOR + ". Do not edit; run the generator again instead.",
            f".. Command: {command}", ""]
    text += [f"The table holds {measured} of the {len(lines)} rows of the sign-off configurations with a figure. "
             "Min and Max run over every corner and sample that the runs gave. "
             "A row marked no figure had no value in the runs read, and shows no number.", ""]
    text += ["The figures were read from these runs.", ""]
    text += [f"* {label}" + (f" (``{shown(path)}``)" if shown(path) != str(Path(path).resolve()) else "")
             for path, label in sources] + [""]
    text += list_table("Figures", HEADINGS, body) + [""]
    definitions = [{"row": line.row.name, "figure": f"``{line.row.figure}``", "about": line.row.about,
                    "corners": cells(line)["corners"] or "none"} for line in lines]
    text += list_table("What each row measures", [("row", "Row", 14), ("figure", "Figure", 22),
                                                  ("about", "Measures", 50), ("corners", "Run at", 14)], definitions)
    return "\n".join(text) + "\n"


# Data of the plots

def read_model_phases(folder):
    """Every model_phases.csv under a folder, keyed by its run folder's name (corner or corner and sample)."""
    found = {}
    for path in sorted(Path(folder).rglob("model_phases.csv")):
        with path.open(newline="") as handle:
            lines = list(csv.reader(handle))
        if not lines or lines[0] != MODEL_HEADER:
            raise DatasheetError(f"{path} does not begin with the header {','.join(MODEL_HEADER)}")
        try:
            table = [(int(code), float(phase_deg), float(error)) for code, phase_deg, error in lines[1:]]
        except ValueError as error:
            raise DatasheetError(f"{path} holds a garbled line: {error}") from None
        if [code for code, _, _ in table] != list(range(256)):
            raise DatasheetError(f"{path} does not hold codes 0 to 255 in order")
        if not all(math.isfinite(error) for _, _, error in table):
            raise DatasheetError(f"{path} holds an error that is not finite")
        found[path.parent.name] = [(code, error) for code, _, error in table]
    return found


def corner_of_run(name):
    """Corner of a run folder such as tt or ss_hot_sample_3."""
    return re.sub(r"_sample_\d+$", "", name)


def corner_rank(name):
    """Order of a run folder by corner, in the order of the sign-off's corners, then by name."""
    corner = corner_of_run(name)
    order = list(CORNER_COLOURS)
    return (order.index(corner) if corner in order else len(order), name)


def steps_errors(log):
    """Error of each stepped code against the linear law, from the phase figures in the steps bench's log.

    The bench prints each code's unwrapped phase as phase_code_N_deg, and the error is the one of
    its error_max_deg figure, with the mean offset removed over the stepped codes.
    """
    log = Path(log)
    if not log.exists():
        raise DatasheetError(f"{log} does not exist")
    found = FIGURE_LINE.findall(log.read_text(errors="replace"))
    try:
        measured = {int(code): float(value) for code, value in found}
    except ValueError:
        raise DatasheetError(f"{log} holds a phase that is not a number") from None
    if len(measured) < 2 or len(measured) != len(found):
        raise DatasheetError(f"{log} holds {len(found)} phase figures for {len(measured)} codes")
    if not all(math.isfinite(value) for value in measured.values()):
        raise DatasheetError(f"{log} holds a phase that is not finite")
    codes = sorted(measured)
    return list(zip(codes, phase.errors(codes, [measured[code] for code in codes])))


def write_steps_errors(steps_folder, out_folder):
    """Write code,error_deg for each corner of the steps bench's runs, and return the files by corner."""
    written = {}
    for log in sorted(Path(steps_folder).glob("*/command.log")):
        corner = log.parent.name

        # Skip a corner whose run printed no phase, since the bench refused it
        if not FIGURE_LINE.search(log.read_text(errors="replace")):
            say(f"{log} holds no phase figure, so the plot has no stepped codes at {corner}")
            continue
        path = Path(out_folder) / f"steps_errors_{corner}.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("code,error_deg\n" + "".join(f"{code},{error:.6f}\n" for code, error in steps_errors(log)))
        written[corner] = path
        say(f"wrote {path} from {log}")
    return written


def read_steps_errors(path):
    path = Path(path)
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != STEPS_HEADER:
        raise DatasheetError(f"{path} does not begin with the header {','.join(STEPS_HEADER)}")
    try:
        return [(int(code), float(error)) for code, error in lines[1:]]
    except ValueError as error:
        raise DatasheetError(f"{path} holds a garbled line: {error}") from None


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path, what):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)

    # Store the plot with a palette of 64 colours, because antialiased curves of 32 runs took
    # over 100 kB in full colour
    from PIL import Image, PngImagePlugin
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", GENERATOR)
    text.add_text("Description", f"Generated by {GENERATOR}: {what}")
    with Image.open(path) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=text)
    size = path.stat().st_size
    say(f"wrote {path}, {size // 1000} kB")
    if size > PLOT_LIMIT_BYTES:
        raise DatasheetError(f"{path} takes {size} bytes, over {PLOT_LIMIT_BYTES}")
    return path


def align(stepped, runs):
    """Stepped errors moved by one common offset onto the mean of the model runs at those codes.

    Each side removes its own mean offset over other codes, so without this step the two sets
    of points would stand apart by the difference of the offsets, not of the errors.
    """
    if not runs:
        return stepped
    offsets = [float(np.mean([run[code] for run in runs])) - error for code, error in stepped]
    shift = float(np.mean(offsets))
    return [(code, error + shift) for code, error in stepped]


def plot_phase_error(model_runs, steps_files, path):
    """Model error against code for every corner and sample, with the stepped codes of the transistors."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(7.0, 3.6))
    labelled = set()
    for name, table in sorted(model_runs.items(), key=lambda item: corner_rank(item[0])):
        corner = corner_of_run(name)
        colour = CORNER_COLOURS.get(corner, "tab:gray")
        axes.plot([code for code, _ in table], [error for _, error in table], color=colour, linewidth=0.6,
                  label=None if corner in labelled else f"model, {corner}")
        labelled.add(corner)
    for corner, steps_path in sorted(steps_files.items(), key=lambda item: corner_rank(item[0])):
        table = align(read_steps_errors(steps_path),
                      [dict(run) for name, run in model_runs.items() if corner_of_run(name) == corner])
        axes.plot([code for code, _ in table], [error for _, error in table], linestyle="none", marker="o",
                  markersize=4, markerfacecolor="none", color=CORNER_COLOURS.get(corner, "tab:gray"),
                  label=f"transistors, {corner}")
    axes.set_xlim(0, 255)
    axes.set_xlabel("Code")
    axes.set_ylabel("Phase error (deg)")
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    saved = save(figure, path, "phase error against code, model and stepped transistor codes")
    plt.close(figure)
    return saved


def plot_waveform(wave_path, path, periods=3):
    """OUT and the summing node's difference over the last periods of a preview run."""
    from tauquad import bench
    columns = bench.read_columns(wave_path, ["v(out)", "v(xdut.sum_p)", "v(xdut.sum_n)"])
    time = columns["time"]
    chosen = time >= time[-1] - periods * 1e-9
    if chosen.sum() < 50:
        raise DatasheetError(f"{wave_path} holds too few points in its last {periods} ns")
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7.0, 3.6))
    top.plot(time[chosen] * 1e9, columns["v(out)"][chosen], color="tab:blue", linewidth=1.0)
    top.set_ylabel("OUT (V)")
    difference = columns["v(xdut.sum_p)"][chosen] - columns["v(xdut.sum_n)"][chosen]
    bottom.plot(time[chosen] * 1e9, difference * 1e3, color="tab:red", linewidth=1.0)
    bottom.set_ylabel("SUM_P - SUM_N (mV)")
    bottom.set_xlabel("Time (ns)")
    for axes in (top, bottom):
        axes.grid(linewidth=0.3)
    figure.tight_layout()
    saved = save(figure, path, f"output and summing node from {shown(wave_path)}")
    plt.close(figure)
    return saved


def waveform_source(wave_path):
    """Corner, code and core netlist of a preview run's waveform file."""
    wave_path = Path(wave_path)
    found = re.search(r"code_(\d+)", wave_path.stem)
    netlist = wave_path.parent / "cells.spice"
    core = "extracted core" if netlist.exists() and EXTRACTED_MARK.search(netlist.read_text(errors="replace")) \
        else "schematic core"
    code = found.group(1) if found else "unknown"
    return f"from the preview bench (make sim) at {wave_path.parent.name}, code {code}, {core}, other blocks schematic"


def plots_text(phase_plot, model_note, waveform_plot, waveform_note, layout):
    text = [".. Generated by " + GENERATOR + ". Do not edit; run the generator again instead.", ""]
    text += ["Phase error", "~~~~~~~~~~~", ""]
    if phase_plot:
        text += [f".. figure:: {phase_plot.name}", "   :width: 100%", "", f"   {model_note}", ""]
    else:
        text += [model_note, ""]
    text += ["Output waveform", "~~~~~~~~~~~~~~~", ""]
    if waveform_plot:
        text += [f".. figure:: {waveform_plot.name}", "   :width: 100%", "", f"   {waveform_note}", ""]
    else:
        text += [waveform_note, ""]
    text += ["Layout of the mixers core", "~~~~~~~~~~~~~~~~~~~~~~~~~", ""]
    if layout.exists():
        text += [f".. figure:: {layout.name}", "   :width: 100%", "",
                 "   The drawn mixers core, as make layout-picture pictures the GDS that make layout draws.", ""]
    else:
        text += ["The layout picture is missing; make layout-picture draws it.", ""]
    return "\n".join(text)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate the datasheet's table of figures and its plots.")
    parser.add_argument("--run", action="append", required=True,
                        help="label of the run behind each values file, given once for all or once for each")
    parser.add_argument("--values", action="append",
                        help="values.csv of a sign-off run (default: the last signoff run of both configurations)")
    parser.add_argument("--model", default=str(ROOT / "build" / "signoff" / "tauquad" / "spec" / "model"),
                        help="folder holding the model bench's model_phases.csv files")
    parser.add_argument("--steps", default=str(ROOT / "build" / "signoff" / "tauquad" / "spec" / "steps"),
                        help="folder holding the steps bench's run folders, one for each corner")
    parser.add_argument("--waveform", default=str(ROOT / "build" / "work" / "preview_tt" / "spec" / "preview" / "tt" /
                                                  "preview_code_0.txt"), help="waveform file of a preview run")
    parser.add_argument("--configuration", action="append", help="signoff configuration whose rows the table holds "
                        "(default: signoff/tauquad.toml and signoff/mixers.toml)")
    parser.add_argument("--pending", default=str(PENDING), help="open items, whose rows the table marks")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder of the datasheet")
    parser.add_argument("--work", default=str(ROOT / "build" / "datasheet"), help="folder of the derived CSVs")
    arguments = parser.parse_args(argv)
    files = arguments.values or [str(ROOT / "build" / "signoff" / name / "spec" / "values.csv")
                                 for name in ("tauquad", "mixers")]
    labels = arguments.run if len(arguments.run) == len(files) else arguments.run * len(files)
    if len(arguments.run) not in (1, len(files)) or not all(label.strip() for label in labels):
        raise DatasheetError("give one run label for all values files, or one for each, and none empty")
    doc, work = Path(arguments.doc), Path(arguments.work)
    command = "python3 -m tauquad.datasheet " + " ".join(
        [f'--run "{label}"' for label in arguments.run] + [f"--values {shown(path)}" for path in arguments.values or []])

    # Read the rows and the values
    rows = read_rows(arguments.configuration or CONFIGURATIONS)
    values = []
    for path, label in zip(files, labels):
        found = read_values(path, label)
        say(f"read {len(found)} values from {path} ({label})")
        values += found
    lines = table_lines(rows, values, pending_rows(arguments.pending))
    tables = doc / "datasheet_tables.rst"
    tables.write_text(tables_text(lines, list(zip(files, labels)), command))
    say(f"wrote {tables}, {sum(bool(line.values) for line in lines)} of {len(lines)} rows with a figure")

    # Draw the phase error of the model, with the stepped codes of the transistors
    model_runs = read_model_phases(arguments.model) if Path(arguments.model).is_dir() else {}
    steps_files = write_steps_errors(arguments.steps, work) if Path(arguments.steps).is_dir() else {}
    phase_plot = None
    if model_runs:
        corners = dict.fromkeys(corner_of_run(name) for name in sorted(model_runs, key=corner_rank))
        stepped = sorted(steps_files, key=corner_rank)
        phase_plot = plot_phase_error(model_runs, steps_files, doc / "datasheet_phase_error.png")
        model_note = (f"Phase error against code from the model, {len(model_runs)} runs at {listed(corners)}, "
                      f"with the stepped codes of the steps bench (transistors) at "
                      f"{listed(stepped) if stepped else 'no corner'}, from {labels[0]}. "
                      "Each model curve has its mean offset over the 256 codes removed, and each corner's "
                      "stepped codes are moved by one common offset onto the mean of that corner's model "
                      "curves at the same codes, as the agreement row compares them.")
    else:
        model_note = (f"No model run was found under ``{shown(arguments.model)}``, so the phase error against code "
                      "is not drawn.")
        say(model_note.replace("``", ""))

    # Draw the output waveform of the preview run
    waveform_plot = None
    if Path(arguments.waveform).exists():
        waveform_plot = plot_waveform(arguments.waveform, doc / "datasheet_waveform.png")
        waveform_note = f"OUT and the summing node over the last three periods, {waveform_source(arguments.waveform)}."
    else:
        waveform_note = f"No preview waveform was found at ``{shown(arguments.waveform)}``. Run make sim to write it."
        say(waveform_note.replace("``", ""))
    plots = doc / "datasheet_plots.rst"
    plots.write_text(plots_text(phase_plot, model_note, waveform_plot, waveform_note, doc / "mixers_layout.png"))
    say(f"wrote {plots}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"datasheet: refused: {error}", file=sys.stderr)
        sys.exit(1)
