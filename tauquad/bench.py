"""Bench drivers and figure extraction"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from tauquad import blocks, decoder_power, model, phase, stimulus

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 1e9
PERIOD_NS = 1.0
CORNER_VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
INTEGRATE = getattr(np, "trapezoid", None) or np.trapz


class BenchError(RuntimeError):
    """A bench that cannot give its figures."""


def say(text):
    print(f"{sys.argv[1] if len(sys.argv) > 1 else 'bench'}: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def read_columns(path, names):
    """Read an ngspice wrdata file written with one time column and named vectors."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} was not written")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path} holds a line that is not numbers: {error}") from error
    if header[0] != "time" or data.shape[0] < 10 or data.shape[1] != len(header):
        raise BenchError(f"{path} has no time column or too few rows")
    columns = {"time": data[:, 0]}
    for name in names:
        if name not in header:
            raise BenchError(f"{path} has no column {name}")
        columns[name] = data[:, header.index(name)]
    return columns


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set; run the bench through signoff")
    return Path(folder)


def code_phases(slots, columns, periods):
    """Phase, duty and shortest pulse of each code slot of one transient."""
    results = []
    for slot in slots:
        reference = stimulus.REFERENCE_NS * 1e-9
        window = phase.measure(columns["time"], columns["v(out)"], CORNER_VDD / 2, slot.window_ns * 1e-9,
                               periods, FREQUENCY, reference)
        if slot.window_ns + (periods + 1.5) * PERIOD_NS > slot.end_ns + 1e-9:
            raise BenchError(f"the window at code {slot.code} runs past the next code change")
        results.append((slot.code, window))
        say(f"code {slot.code:3d}: phase {window.phase_deg:8.3f} deg, duty {window.duty_pct:6.2f} %, "
            f"drift {window.drift_deg:+.3f} deg")
    return results


# Power bench, ten output cycles after 8 ns from the code-32 set state
POWER_WINDOW_NS = (8.0, 18.0)

# Start-up bench
# Relax reltol to 1e-3 with steps of up to 20 ps in both of its runs, because the row judges edges
# to 1 deg (2.8 ps). At ss_hot a 253 ns run took 628 s against 895 s at 3e-4 and 10 ps, with the
# same figure to 0.001 ns.
STARTUP_SOLVER = ".option method=trap reltol=1e-3"
STARTUP_STEP = "20p"
STARTUP_RAMP_NS = 20.0
STARTUP_TOLERANCE_DEG = 1.0
STARTUP_CONFIRM_NS = 10.0
STARTUP_CONFIRM_DEG = 0.5

# Stepped bench
STEPS_MONOTONIC = [0, 16, 32, 48, 62, 63, 64, 65, 80]
SUMMING = ("v(xdut.sum_p)", "v(xdut.sum_n)")
INVERTER_IN = ("v(xdut.xconverter.coupled_p)", "v(xdut.xconverter.coupled_n)")
INVERTER_OUT = ("v(xdut.xconverter.sense_p)", "v(xdut.xconverter.sense_n)")
STEPS_SAVED = ["v(out)", *SUMMING, *INVERTER_IN, *INVERTER_OUT]


# Solver of the whole-circuit transients
# Integrate by the trapezoidal rule at reltol 3e-4 with steps of up to 10 ps, which runs about 1.7
# to 2 times faster than gear at 1e-4 and 5 ps and puts the output edges as close to a run with 2 ps
# steps (0.3 ps late, against 0.34 ps for gear at 5 ps). Gear at 10 ps put them 0.85 ps late.
SOLVER = ".option method=trap reltol=3e-4"
MAXIMUM_STEP = "10p"


def state_file(code):
    """Set state settled at a code, which a transient that opens on that code starts from."""
    path = ROOT / "tb" / ("initial_state.inc" if code == 0 else f"initial_state_code_{code}.inc")
    if not path.exists():
        raise BenchError(f"{path.relative_to(ROOT)} is missing; python3 -m tauquad.state writes it")
    return path


def whole_circuit_deck(folder, name, slots, saved=None, stored_from_ns=0.0, supply="{vdd}", sources=None,
                       from_zero=False, solver=SOLVER, maximum_step=MAXIMUM_STEP):
    """Write a whole-circuit deck around the netlist and header that signoff gives.

    With saved nodes the deck writes their waveforms to NAME.txt. Without, it keeps every
    vector from stored_from_ns on and writes them to NAME.raw in ASCII. A deck from zero starts
    with every node at 0 V and no set state.
    """
    fixture = (ROOT / "tb" / "whole_circuit.inc").read_text()
    decoder = ROOT / "build" / "decoder" / "decoder_cosim.vvp"
    if not decoder.exists():
        raise BenchError(f"{decoder} is missing; run make rtl first")

    # Link the decoder here, because ngspice lowers the case of a path in sim_args
    link = folder / "decoder_cosim.vvp"
    if not link.is_symlink():
        link.symlink_to(decoder)
    fixture = fixture.replace("$ROOT/build/decoder/decoder_cosim.vvp", "./decoder_cosim.vvp")
    stop = slots[-1].end_ns + 1.0
    start = "zero" if from_zero else "the set state"
    say(f"{name}: codes {' '.join(str(slot.code) for slot in slots)}, {stop:g} ns from {start}")
    initial = " uic" if from_zero else ""
    if saved:
        output = [f"save {' '.join(saved)}",
                  f"tran 2p {stop:g}n 0 {maximum_step}{initial}",
                  f"wrdata {name}.txt {' '.join(saved)}"]
    else:
        output = ["set filetype=ascii",
                  f"tran 2p {stop:g}n {stored_from_ns:g}n {maximum_step}{initial}",
                  f"write {name}.raw"]
    lines = [f"* Tauquad {name}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'cells' / 'tauquad_analog.spice'}",
             fixture,
             "" if from_zero else state_file(slots[0].code).read_text(),
             *(sources or stimulus.code_sources(slots)),
             f"vsupply vdd_pad 0 {supply}",
             solver,
             ".control",
             "set num_threads=1",
             "set xtrtol=7",
             "set wr_singlescale",
             "set wr_vecnames",
             *output,
             ".endc",
             ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_last_point(path):
    """Node voltages at the last time point of an ngspice ASCII raw file."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise BenchError(f"{path} is not an ngspice ASCII raw file") from error
    names = [lines[start + index].split()[1] for index in range(count)]
    types = [lines[start + index].split()[2] for index in range(count)]
    values = [field for line in lines[values_at:] for field in line.split()]
    if len(values) < 2 * count or len(values) % (count + 1):
        raise BenchError(f"{path} holds {len(values)} fields, not whole points of {count} vectors")
    last = values[-count:]
    levels = {}
    for name, kind, value in zip(names, types, last):
        if kind == "voltage":
            levels[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = float(value)
    return levels


FAILURES = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                      r"interrupted due to error|Unable to open input file", re.M)


# Co-simulation time reversals
# The trapezoidal rule sometimes rejects the analog step just after the decoder's outputs change,
# and the Icarus shim then reports that it cannot step back to the earlier time. Accept such a
# report only where the step back is under 5 ps and no decoder input changes within 5 ps of it,
# so the decoder's state is the same at both times. Inputs reach Icarus 100 ps after their
# analog edges: UPD_CLK at 3 and 5 ns and the codes at 1.025 ns, each modulo the update period.
REVERSAL = re.compile(r"^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!\s*$", re.M)
DECODER_INPUT_NS = (1.125, 3.1, 5.1)
REVERSAL_LIMIT = 5e-12


def harmless_reversal(before, after):
    """A step back of the analog time over which no decoder input changes."""
    if not 0.0 < before - after < REVERSAL_LIMIT:
        return False
    period = stimulus.UPDATE_PERIOD_NS * 1e-9
    for offset in DECODER_INPUT_NS:
        nearest = offset * 1e-9 + period * round((after - offset * 1e-9) / period)
        if after - REVERSAL_LIMIT <= nearest <= before + REVERSAL_LIMIT:
            return False
    return True


def reversals(text):
    """Split the shim's time-reversal reports into harmless ones and others, and drop them from the log text."""
    accepted, refused = [], []
    for match in REVERSAL.finditer(text):
        before, after = float(match.group(1)), float(match.group(2))
        (accepted if harmless_reversal(before, after) else refused).append((before, after))
    return accepted, refused, REVERSAL.sub("", text)


def run_ngspice(decks, folder):
    """Run ngspice on each deck side by side in the run folder, and fail on any error reported."""
    started = time.time()
    running = []
    for deck in decks:
        say(f"running ngspice on {deck.name}")
        handle = open(folder / f"{deck.stem}.log", "w")
        running.append((deck, handle, subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                                       stderr=subprocess.STDOUT)))
    problems = []
    for deck, handle, process in running:
        code = process.wait()
        handle.close()
        text = (folder / f"{deck.stem}.log").read_text(errors="replace")
        accepted, refused, text = reversals(text)
        for before, after in accepted:
            say(f"{deck.name}: co-simulation stepped back from {before * 1e9:.5f} to {after * 1e9:.5f} ns, "
                f"where no decoder input changes; accepted")
        bad = FAILURES.findall(text) + [f"time reversal from {before * 1e9:.5f} to {after * 1e9:.5f} ns"
                                        for before, after in refused]
        if code or bad:
            problems.append(f"{deck.name} (exit {code}): {' | '.join(bad[:3])}")
        say(f"ngspice finished {deck.name} after {time.time() - started:.0f} s")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"{len(decks)} ngspice runs used {used.ru_utime + used.ru_stime:.0f} s of CPU in "
        f"{time.time() - started:.0f} s")
    if problems:
        raise BenchError(f"ngspice failed on {'; '.join(problems)}; see the logs in {folder}")


def simulate(bench, saved, supply="{vdd}"):
    """Simulate each part of a bench and return its slots with their waveforms."""
    folder = run_folder()
    parts = stimulus.parts_of(bench)
    names = [f"{bench}_{index + 1}" for index in range(len(parts))]
    decks = [whole_circuit_deck(folder, name, slots, saved, supply=supply) for name, slots in zip(names, parts)]
    run_ngspice(decks, folder)
    return [(slots, read_columns(folder / f"{name}.txt", saved)) for name, slots in zip(names, parts)]


def differential(columns, pair):
    return columns[pair[0]] - columns[pair[1]]


def summing_phases(slots, columns, periods):
    """Phase of the squared summing-node difference in each code slot, on the same windows as OUT."""
    difference = differential(columns, SUMMING)
    phases = []
    for slot in slots:
        window = phase.measure(columns["time"], difference, 0.0, slot.window_ns * 1e-9, periods, FREQUENCY,
                               stimulus.REFERENCE_NS * 1e-9)
        phases.append(window.phase_deg)
    return phases


def crossing_slope(time, wave, at, half_width=5e-12):
    """Magnitude of the slope of a waveform at given times, in mV/ps."""
    rise = np.interp(np.asarray(at) + half_width, time, wave) - np.interp(np.asarray(at) - half_width, time, wave)
    return np.abs(rise) / (2 * half_width) * 1e-9


def decision(columns, slot, periods):
    """Slope at the inverter inputs and the delay to the inverter outputs over one slot's window."""
    time = columns["time"]
    start, stop = slot.window_ns * 1e-9, (slot.window_ns + periods + 1) * 1e-9
    inputs = differential(columns, INVERTER_IN)
    outputs = differential(columns, INVERTER_OUT)
    slopes, delays = [], []
    for direction in (0, 1):
        at_input = phase.crossings(time, inputs, 0.0)[direction]
        at_output = phase.crossings(time, outputs, 0.0)[direction]
        at_input = at_input[(at_input >= start) & (at_input < stop)]
        if at_input.size < periods:
            raise BenchError(f"the inverter inputs cross {at_input.size} times in the window at code {slot.code}")
        slopes.extend(crossing_slope(time, inputs, at_input))
        for t in at_input:
            later = at_output[at_output >= t]
            if not later.size or later[0] - t > 0.5 * PERIOD_NS * 1e-9:
                raise BenchError(f"the inverter outputs miss a crossing at code {slot.code}")
            delays.append(later[0] - t)
    return min(slopes), 1e12 * max(delays)


def period_means(columns, name_or_pair, slot):
    """Mean of a node, or of a pair's common mode, over each whole period after a code registers."""
    time = columns["time"]
    if isinstance(name_or_pair, tuple):
        wave = 0.5 * (columns[name_or_pair[0]] + columns[name_or_pair[1]])
    else:
        wave = columns[name_or_pair]
    start = slot.registered_ns * 1e-9
    edges = start + PERIOD_NS * 1e-9 * np.arange(int((slot.end_ns - slot.registered_ns) / PERIOD_NS) + 1)
    means = []
    for a, b in zip(edges[:-1], edges[1:]):
        inside = (time >= a) & (time < b)
        means.append(INTEGRATE(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    if len(means) < 4:
        raise BenchError(f"the slot at code {slot.code} is too short to judge the inverter bias")
    return np.array(means)


def bias_settle(columns, slot, tolerance=2e-3):
    """Time from a code's registration until the inverters' common input level stays within tolerance.

    The self-biased inverters set the common level of their inputs. The difference of the two
    period means is the duty content that the 10 ns stage couplings pass on, which moves rising
    and falling edges in opposite directions, so it is reported apart.
    """
    means = period_means(columns, INVERTER_IN, slot)
    final = np.mean(means[-2:])
    late = np.nonzero(np.abs(means - final) > tolerance)[0]
    return float((late[-1] + 1) * PERIOD_NS) if late.size else 0.0


def offset_wander(columns, slot):
    """Spread of the period means of the inverter input difference after the first period, in mV."""
    difference = period_means(columns, INVERTER_IN[0], slot) - period_means(columns, INVERTER_IN[1], slot)
    return 1e3 * float(difference[1:].max() - difference[1:].min())


def first_of_each(codes, values):
    """Each code's first value, in the order the codes first appear."""
    measured = {}
    for code, value in zip(codes, values):
        measured.setdefault(code, value)
    return measured


def steps_figures(results, node_phases, last_part_length):
    """Figures of the stepped bench from the windows of every code, in the order they ran.

    The last part must end on the code it opens with, and the repeat gap compares the two. Every
    other figure takes each code's first window. The error at OUT splits into the summing node's
    own error and the chain's share, the difference of the two with its mean removed.
    Returns the figures, the codes in order, and the node and chain errors of each code.
    """
    codes = [code for code, _ in results]
    if len(node_phases) != len(codes) or not 0 < last_part_length <= len(codes):
        raise BenchError("the stepped bench's windows and parts do not agree")
    phases = phase.unwrap(codes, [window.phase_deg for _, window in results])

    # Compare the last code with the opening code of its own transient
    opening = len(codes) - last_part_length
    if codes[opening] != codes[-1] or opening == len(codes) - 1:
        raise BenchError("the last part of the steps bench does not end on the code it opens with")
    repeat_gap = (phases[-1] - phases[opening] + 180.0) % 360.0 - 180.0
    measured = first_of_each(codes[:-1], phases[:-1])
    listed = list(measured)
    missing = [code for code in STEPS_MONOTONIC + [3, 4] if code not in measured]
    if missing:
        raise BenchError(f"the stepped bench has no window at codes {missing}")

    # Collect the phases and the figures
    figures = {f"phase_code_{code}_deg": measured[code] for code in listed}
    error_values = phase.errors(listed, [measured[code] for code in listed])
    low, high = phase.duty_extremes([window.duty_pct for _, window in results])
    figures["min_step_deg"] = phase.smallest_step([measured[code] for code in STEPS_MONOTONIC])
    figures["error_max_deg"] = phase.largest_error(error_values)
    figures["duty_min_pct"] = low
    figures["duty_max_pct"] = high
    figures["shortest_pulse_ps"] = min(window.shortest_pulse_ps for _, window in results)
    figures["repeat_gap_deg"] = abs(repeat_gap)
    figures["step_3_4_deg"] = measured[4] - measured[3]
    figures["drift_max_deg"] = max(abs(window.drift_deg) for _, window in results)

    # Split the error between the summing node and the chain after it
    node_measured = first_of_each(codes[:-1], phase.unwrap(codes, node_phases)[:-1])
    node_errors = phase.errors(listed, [node_measured[code] for code in listed])
    chain_errors = [a - b for a, b in zip(error_values, node_errors)]
    chain_errors = [error - float(np.mean(chain_errors)) for error in chain_errors]
    figures["sum_error_max_deg"] = phase.largest_error(node_errors)
    figures["chain_error_max_deg"] = phase.largest_error(chain_errors)
    return figures, listed, node_errors, chain_errors


def model_gap(measured, predicted, codes=STEPS_MONOTONIC):
    """Largest gap between measured and predicted phase over the codes, after one common offset."""
    missing = [code for code in codes if code not in measured or code not in predicted]
    if missing:
        raise BenchError(f"no measured or predicted phase at codes {missing}")
    gaps = [measured[code] - predicted[code] for code in codes]
    if not all(math.isfinite(gap) for gap in gaps):
        raise BenchError("a measured or predicted phase is not a number")
    gaps = around(gaps, gaps[0])
    return phase.largest_error([gap - float(np.mean(gaps)) for gap in gaps])


def steps():
    parts = simulate("steps", STEPS_SAVED)
    results, node_phases = [], []
    for slots, columns in parts:
        results.extend(code_phases(slots, columns, periods=2))
        node_phases.extend(summing_phases(slots, columns, periods=2))
    figures, listed, node_errors, chain_errors = steps_figures(results, node_phases, len(parts[-1][0]))
    for code, node_error, chain_error in zip(listed, node_errors, chain_errors):
        say(f"code {code:3d}: summing node error {node_error:+7.3f} deg, chain error {chain_error:+7.3f} deg")
    for name, value in figures.items():
        figure(name, value)

    # Take the decision at the inverters
    decisions = [decision(columns, slot, periods=2) for slots, columns in parts for slot in slots]
    slopes, delays = zip(*decisions)
    figure("inverter_slope_mv_per_ps", min(slopes))
    figure("inverter_delay_ps", max(delays))
    figure("inverter_bias_settle_ns", max(bias_settle(columns, slot) for slots, columns in parts
                                          for slot in slots[1:]))
    figure("inverter_offset_wander_mv", max(offset_wander(columns, slot) for slots, columns in parts
                                            for slot in slots[1:]))

    # Run the error model at this corner, without mismatch, and compare
    model_parts, _ = error_model(run_folder())
    codes, _, predicted = model.predict(*model_parts)
    predicted = dict(zip(codes, predicted))
    measured = {code: figures[f"phase_code_{code}_deg"] for code in STEPS_MONOTONIC}
    for code in STEPS_MONOTONIC:
        say(f"code {code:3d}: transistors {measured[code]:8.3f} deg, model {predicted[code]:8.3f} deg")
    figure("model_error_max_deg", phase.largest_error(phase.errors(codes, list(predicted.values()))))
    figure("model_gap_deg", model_gap(measured, predicted))


def sweep():
    results = []
    for slots, columns in simulate("sweep", ["v(out)"]):
        results.extend(code_phases(slots, columns, periods=2))
    codes = [code for code, _ in results]
    phases = phase.unwrap(codes, [window.phase_deg for _, window in results])
    for code, value in zip(codes, phases):
        figure(f"phase_code_{code}_deg", value)
    figure("error_max_deg", phase.largest_error(phase.errors(codes, phases)))


def settle_code():
    """Code to settle at, from the header's settle_code parameter (signoff sim --at settle_code=N)."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    found = re.findall(r"^\.param settle_code=(\S+)$", header, re.M)
    code = int(float(found[-1])) if found else 0
    if not 0 <= code < 256:
        raise BenchError(f"settle_code {code} is not a code")
    return code


def settle():
    """Run the whole circuit at one code and keep every node of the macro at the last time point.

    The run starts from the code-0 set state and holds its code for 80 ns, a whole number of
    clock, divider and update periods. The set-state generator (python3 -m tauquad.state) reads
    these levels at each corner.
    """
    folder = run_folder()
    code = settle_code()
    slots = stimulus.schedule([0], **{key: value for key, value in stimulus.BENCHES["settle"].items()
                                      if key != "codes"})
    stop = slots[-1].end_ns + 1.0
    say(f"settling at code {code}")
    sources = [f"vcode{bit} code{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(8)]
    deck = whole_circuit_deck(folder, "settle", slots, stored_from_ns=stop - 0.05, sources=sources)
    run_ngspice([deck], folder)
    levels = read_last_point(folder / "settle.raw")
    inside = {name: value for name, value in levels.items() if name.startswith("xdut.") and "#" not in name}
    if not inside:
        raise BenchError("the settled run holds no node of the macro")
    figure("code", code)
    figure("nodes", len(inside))
    figure("settled_ns", stop)


def largest_deviation(values, centre):
    """Largest distance of any value from the centre."""
    if not len(values):
        raise BenchError("no value to rank")
    return max(abs(value - centre) for value in values)


def duty():
    """Duty cycle at codes 0 and 32, with the mismatch of the sample that signoff gives."""
    results = []
    for slots, columns in simulate("duty", ["v(out)"]):
        results.extend(code_phases(slots, columns, periods=4))
    for code, window in results:
        figure(f"duty_code_{code}_pct", window.duty_pct)
    figure("deviation_max_pct", largest_deviation([window.duty_pct for _, window in results], 50.0))


# Power bench supplies
POWER_SAVED = ["v(vdd_pad)", "i(vsupply)"]

# Gate-level decoder of the power bench, ten update cycles after the reset at 1 ns and the first code
DECODER_WINDOW_NS = (8.0, 48.0)
DECODER_STOP_NS = 49.0
DECODER_SAVED = ["v(vdd_decoder)", "i(vdecoder)", "v(update_source)", "i(vupdate)"]


def mean_power(columns, voltage, current, start_ns, stop_ns):
    """Mean power that a source delivers over a window, in mW, from its voltage and current."""
    time_points = columns["time"]
    start, stop = start_ns * 1e-9, stop_ns * 1e-9
    inside = (time_points > start) & (time_points < stop)
    if time_points[0] > start or time_points[-1] < stop or inside.sum() < 100:
        raise BenchError(f"the run does not cover the window from {start_ns:g} to {stop_ns:g} ns")
    drawn = -columns[voltage] * columns[current]

    # Close the window at its ends by interpolation
    times = np.concatenate(([start], time_points[inside], [stop]))
    values = np.concatenate(([np.interp(start, time_points, drawn)], drawn[inside],
                             [np.interp(stop, time_points, drawn)]))
    return 1e3 * INTEGRATE(values, times) / (stop - start)


def decoder_deck(folder, name, slots):
    """Write the deck of the gate-level decoder at the code of the power bench, on its own supply."""
    netlist = ROOT / "build" / "decoder" / "decoder_gates.spice"
    if not netlist.exists():
        raise BenchError(f"{netlist} is missing; run make rtl first")
    text = netlist.read_text()

    # Check that signoff gives every cell the netlist uses
    given = decoder_power.cell_ports(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    missing = [cell for cell in decoder_power.used_cells(text) if cell not in given]
    if missing:
        raise BenchError(f"the power bench's cell list in signoff/tauquad.toml lacks {' '.join(missing)}")
    ports = decoder_power.cell_ports(text)[decoder_power.SUBCIRCUIT][:-2]
    say(f"{name}: gate-level decoder at code {slots[0].code}, {DECODER_STOP_NS:g} ns")
    lines = [f"* Tauquad {name}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             *decoder_power.deck_lines(netlist, ports, (ROOT / "tb" / "whole_circuit.inc").read_text(),
                                       stimulus.code_sources(slots), DECODER_STOP_NS, DECODER_SAVED,
                                       f"{name}.txt")]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def power():
    """Supply power at code 32 of the analog blocks and of the decoder, load buffers excluded.

    The analog blocks run as transistors with the decoder co-simulated in Icarus, which draws
    nothing. Beside them the decoder runs alone as the kit's standard cells from its own supply.
    """
    folder = run_folder()
    (slots,) = stimulus.parts_of("power")
    decks = [whole_circuit_deck(folder, "power_1", slots, POWER_SAVED), decoder_deck(folder, "power_decoder", slots)]
    run_ngspice(decks, folder)

    # Average each supply over its window
    analog = mean_power(read_columns(folder / "power_1.txt", POWER_SAVED), *POWER_SAVED, *POWER_WINDOW_NS)
    decoder_columns = read_columns(folder / "power_decoder.txt", DECODER_SAVED)
    decoder = mean_power(decoder_columns, *DECODER_SAVED[:2], *DECODER_WINDOW_NS)
    clock = mean_power(decoder_columns, *DECODER_SAVED[2:], *DECODER_WINDOW_NS)
    total = analog + decoder
    say(f"analog blocks {analog:.3f} mW ({100 * analog / total:.1f} %), decoder {decoder:.3f} mW "
        f"({100 * decoder / total:.1f} %), total {total:.3f} mW")
    say(f"the update clock source delivers {clock:.4f} mW to charge the decoder's clock pins, not counted, "
        f"as the 2 GHz clock's sources are not")
    figure("analog_power_mw", analog)
    figure("decoder_power_mw", decoder)
    figure("power_mw", total)


def edge_deviation(edges, start, stop):
    """Peak-to-peak deviation of edge times from a straight-line fit, in ps.

    The edges must follow each other a period apart from start to stop, so a missing, doubled
    or late edge, or a silent stretch at either end of the window, is refused.
    """
    chosen = np.array([t for t in edges if start <= t < stop])
    if chosen.size < 20:
        raise BenchError(f"only {chosen.size} edges between {start * 1e9:g} and {stop * 1e9:g} ns")
    index = np.arange(chosen.size)
    if np.any(np.abs(np.diff(chosen) - PERIOD_NS * 1e-9) > 0.2e-9):
        raise BenchError("an edge is missing or doubled in the supply window")
    if chosen[0] - start > 1.2 * PERIOD_NS * 1e-9 or stop - chosen[-1] > 1.2 * PERIOD_NS * 1e-9:
        raise BenchError(f"the edges cover only {chosen[0] * 1e9:.3f} to {chosen[-1] * 1e9:.3f} ns of the window "
                         f"{start * 1e9:g} to {stop * 1e9:g} ns")
    slope, offset = np.polyfit(index, chosen, 1)
    residual = chosen - (slope * index + offset)
    return 1e12 * (residual.max() - residual.min())


def supply_figures(time, out, threshold, slots):
    """Edge movement of each code slot and edge direction under the supply sine, in ps peak to peak.

    Each fit runs from 1 ns after the slot's window opens to the slot's end, over two ripple
    periods at 100 MHz or more.
    """
    rising, falling = phase.crossings(time, out, threshold)
    figures = {}
    for slot in slots:
        start, stop = (slot.window_ns + 1.0) * 1e-9, slot.end_ns * 1e-9
        if stop - start < 20e-9:
            raise BenchError("the supply window is shorter than two ripple periods")
        for name, edges in (("rising", rising), ("falling", falling)):
            figures[f"edge_pp_{name}_code_{slot.code}_ps"] = edge_deviation(edges, start, stop)
    return figures


def supply():
    # Ripple the supply by 20 mV pp at 100 MHz from the start of the run
    figures = {}
    for slots, columns in simulate("supply", ["v(out)"], supply="sin({vdd} 10m 100meg)"):
        figures.update(supply_figures(columns["time"], columns["v(out)"], CORNER_VDD / 2, slots))
    for name, value in figures.items():
        figure(name, value)
    figure("edge_pp_ps", max(figures.values()))


def startup_settle(reference_time, reference_out, reference_window, time, out, ramp_end, stop,
                   threshold, frequency=FREQUENCY):
    """Time from the end of the supply ramp until every edge lies within 1 deg of the settled phase.

    The settled phase of each edge direction comes from the reference waveform's edges inside
    reference_window. Each edge of the start-up waveform after ramp_end is wrapped into half a
    period, since the divider may lock in either of its two states. A stretch without edges longer
    than 1.5 periods after the ramp, the wait for the first edge included, counts as unsettled up
    to the edge that ends it. The last STARTUP_CONFIRM_NS before stop must hold every edge within 0.5 deg, else the
    run is refused. Returns the settle time in ns and whether the divider came up in the other state.
    """
    period = 1.0 / frequency
    settled_edges = phase.crossings(reference_time, reference_out, threshold)
    edges = phase.crossings(time, out, threshold)
    if np.asarray(time)[-1] < stop - 0.5 * period:
        raise BenchError(f"the start-up run ends at {np.asarray(time)[-1] * 1e9:.3f} ns, before {stop * 1e9:g} ns")
    last_bad, halves = ramp_end, set()
    for name, settled_times, times in zip(("rising", "falling"), settled_edges, edges):
        chosen = [t for t in settled_times if reference_window[0] <= t < reference_window[1]]
        if len(chosen) < 4:
            raise BenchError(f"too few {name} edges in the reference window")
        target = np.angle(np.mean(np.exp(2j * math.pi * frequency * np.array(chosen))))
        times = np.array([t for t in times if ramp_end <= t < stop])
        if times.size < 20:
            raise BenchError(f"only {times.size} {name} edges after the supply ramp")

        # Refuse a run that falls silent before its end
        if stop - times[-1] > 1.5 * period:
            raise BenchError(f"no {name} edge in the last {(stop - times[-1]) * 1e9:.2f} ns of the run")

        # Wrap each edge's error into half a period, since the divider may lock in its other state
        error = np.degrees((2 * math.pi * frequency * times - target + math.pi) % (2 * math.pi) - math.pi)
        late = times >= stop - STARTUP_CONFIRM_NS * 1e-9
        halves.add(bool(abs(np.mean(error[late])) > 90.0))
        error = (error + 90.0) % 180.0 - 90.0
        if np.any(np.abs(error[late]) > STARTUP_CONFIRM_DEG):
            raise BenchError(f"{name} edges stand {np.abs(error[late]).max():.2f} deg off the settled phase in "
                             f"the last {STARTUP_CONFIRM_NS:g} ns of the run")
        bad = times[np.abs(error) > STARTUP_TOLERANCE_DEG]
        if bad.size:
            last_bad = max(last_bad, bad[-1])

        # Count a stretch with no edge as unsettled, the wait for the first edge included
        gaps = np.nonzero(np.diff(np.concatenate(([ramp_end], times))) > 1.5 * period)[0]
        if gaps.size:
            last_bad = max(last_bad, times[gaps[-1]])
    return (last_bad - ramp_end) * 1e9, True in halves


def startup():
    """Start-up from zero beside a short run from the set state, whose phase it must reach.

    The settled phase comes from a short transient from the set state at code 0, run beside the
    start-up transient, so the start-up run needs to last only until it has reached that phase.
    """
    folder = run_folder()
    rise = stimulus.slots_of("startup")[0]
    settled = stimulus.slots_of("startup_reference")
    solver = dict(solver=STARTUP_SOLVER, maximum_step=STARTUP_STEP)
    decks = [whole_circuit_deck(folder, "startup", [rise], ["v(out)"], supply=f"pwl(0 0 {STARTUP_RAMP_NS:g}n {{vdd}})",
                                from_zero=True, **solver),
             whole_circuit_deck(folder, "startup_reference", settled, ["v(out)"], **solver)]
    run_ngspice(decks, folder)
    columns = read_columns(folder / "startup.txt", ["v(out)"])
    reference = read_columns(folder / "startup_reference.txt", ["v(out)"])

    # Take the settled phase from the reference window
    window = phase.measure(reference["time"], reference["v(out)"], CORNER_VDD / 2, settled[0].window_ns * 1e-9,
                           4, FREQUENCY, stimulus.REFERENCE_NS * 1e-9)
    say(f"settled phase {window.phase_deg:.3f} deg, duty {window.duty_pct:.2f} %")
    settle_ns, other = startup_settle(reference["time"], reference["v(out)"],
                                      (settled[0].window_ns * 1e-9, settled[0].end_ns * 1e-9),
                                      columns["time"], columns["v(out)"], STARTUP_RAMP_NS * 1e-9,
                                      (rise.end_ns + 1.0) * 1e-9, CORNER_VDD / 2)
    say(f"divider in the {'other' if other else 'same'} state as the set state")
    figure("settle_ns", settle_ns)


# Error model
MODEL_TABLE = "model_phases.csv"


def around(values, centre):
    """Each angle moved by whole turns to within half a turn of the centre."""
    return [value + 360.0 * round((centre - value) / 360.0) for value in values]


def error_model(folder):
    """Simulate the model's blocks at this corner and sample, and return its parts.

    The front end runs first, since the mixers are swept about the triangles' levels, and the
    converter last, since it is fed the summing-node waves that the model forms from both.
    """
    say(f"front end, {blocks.FRONTEND_SETTLE_NS + blocks.FRONTEND_KEPT_NS:g} ns of the top level at code 32 from the set state")
    run_ngspice([blocks.frontend_deck(folder)], folder)
    triangles, levels, offsets = blocks.frontend_result(folder)

    say("mixers, DC sweeps of each slice and .ac of the summing node")
    run_ngspice([blocks.mixers_deck(folder, triangles, levels)], folder)
    mixer_i, mixer_q, level = blocks.mixers_result(folder, (folder / "model_mixers.log").read_text())

    # Time the converter behind the model's own waves
    positions = blocks.CONVERTER_POSITIONS
    waves = model.summing_waves(triangles, mixer_i, mixer_q, positions)
    ordered = [waves[position] for position in positions]
    say(f"converter behind {len(positions)} summing-node waves, and at code 32 at two supplies")
    decks = [blocks.converter_deck(folder, ordered, level),
             blocks.converter_deck(folder, [waves[32]], level, name="model_converter_low"),
             blocks.converter_deck(folder, [waves[32]], level, supply=f"{{vdd+{blocks.SUPPLY_STEP}}}",
                                   name="model_converter_high")]
    run_ngspice(decks, folder)
    at_output, duties, drift = blocks.converter_result(folder, len(positions))
    lags = [output - model.summing_phase(wave) for output, wave in zip(at_output, ordered)]
    lags = around(lags, lags[0])
    low, _, _ = blocks.converter_result(folder, 1, "model_converter_low")
    high, _, _ = blocks.converter_result(folder, 1, "model_converter_high")
    supply_ps_per_v = around(high, low[0])[0] - low[0]
    supply_ps_per_v *= PERIOD_NS * 1e3 / 360.0 / blocks.SUPPLY_STEP
    converter = model.Converter(positions, lags)
    figures = {**triangles.figures(), **offsets, "converter_duty_min_pct": min(duties),
               "converter_duty_max_pct": max(duties), "converter_lag_spread_deg": max(lags) - min(lags),
               "converter_delay_ps_per_v": supply_ps_per_v, "converter_drift_deg": drift,
               "summing_level_v": level}
    return (triangles, mixer_i, mixer_q, converter), figures


def model_bench():
    """Phase of all 256 codes from the model, with the sample's mismatch where signoff gives one."""
    folder = run_folder()
    sample = os.environ.get("SIGNOFF_SEED")
    say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
        f"{'seed ' + sample if sample else 'no mismatch'}")
    parts, figures = error_model(folder)
    codes, at_node, at_output = model.predict(*parts)
    errors = phase.errors(codes, at_output)
    node_errors = phase.errors(codes, at_node)
    chain = [output - node for output, node in zip(errors, node_errors)]
    with open(folder / MODEL_TABLE, "w") as table:
        table.write("code,phase_deg,error_deg\n")
        for code, value, error in zip(codes, at_output, errors):
            table.write(f"{code},{value:.5f},{error:.5f}\n")
    for code, value in zip(codes, at_output):
        figure(f"phase_code_{code}_deg", value)
    for name, value in figures.items():
        figure(name, value)
    worst = int(np.argmax(np.abs(errors)))
    say(f"worst code {codes[worst]}, {errors[worst]:+.3f} deg")
    figure("sum_error_max_deg", phase.largest_error(node_errors))
    figure("chain_error_max_deg", phase.largest_error(chain))
    figure("error_max_deg", phase.largest_error(errors))


BENCHES = {"steps": steps, "sweep": sweep, "settle": settle, "duty": duty, "power": power, "supply": supply,
           "startup": startup, "model": model_bench}


# Preview bench, the first run of make sim
# Run each code alone from its own set state, one after another, so that the bench reports after
# each code and takes one core. The decoder selects code 0 until its first update edge at 3 ns, and
# the window opens 4.3 ns after that edge, as after each code change of the stepped bench. A code
# whose set state was settled at tt only starts from the code-0 set state at other corners, because
# from the tt levels its window still drifted by 0.18 deg at ss_hot.
PREVIEW_CODES = [0, 64, 128, 192]
PREVIEW_SCHEDULE = dict(slot_ns=8, settle_ns=4, window_delay_ns=4.3)
PREVIEW_SAVED = ["v(out)", *SUMMING]
PREVIEW_CPU_S = 70
PREVIEW_FULL_RUNS = [
    ("signoff sim signoff/tauquad.toml steps --corner CORNER",
     "14 stepped codes at one corner, every figure of the stepped bench"),
    ("signoff sim signoff/tauquad.toml sweep --corner tt", "every eighth code at tt"),
    ("signoff sim signoff/tauquad.toml model --corner CORNER --samples 0",
     "all 256 codes from the error model at one corner, about a CPU-minute"),
    ("make test, or signoff run signoff/tauquad.toml", "every row at every corner, the whole sign-off"),
]


def preview_ngspice(deck, folder):
    """Run ngspice on one deck and return its CPU time, failing on any error that the log reports."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{deck.stem}.log", "w") as handle:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    accepted, refused, text = reversals((folder / f"{deck.stem}.log").read_text(errors="replace"))
    for before_time, after_time in accepted:
        say(f"{deck.name}: co-simulation stepped back from {before_time * 1e9:.5f} to {after_time * 1e9:.5f} ns, "
            f"where no decoder input changes; accepted")
    bad = FAILURES.findall(text) + [f"time reversal at {after_time * 1e9:.5f} ns" for _, after_time in refused]
    if code or bad:
        raise BenchError(f"ngspice failed on {deck.name} (exit {code}): {' | '.join(bad[:3])}; see {folder}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def preview():
    """Phase of a few codes of the whole circuit, each from its own set state, against the linear law."""
    from tauquad import state

    folder = run_folder()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    parts = [stimulus.schedule([code], **PREVIEW_SCHEDULE) for code in PREVIEW_CODES]
    length_ns = sum(slots[-1].end_ns + 1.0 for slots in parts)
    stepped = [code for code in PREVIEW_CODES if corner not in state.CODES.get(code, [])]

    # Say what runs before it runs
    extracted = "tauquad_mixers, extracted" in Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    say(f"whole circuit at {corner}, every block as transistors, "
        f"the mixers core {'extracted' if extracted else 'as its schematic'} and the decoder in Icarus")
    say(f"codes {', '.join(map(str, PREVIEW_CODES))}, each run for {parts[0][-1].end_ns + 1.0:g} ns from a set state, "
        f"{length_ns:g} ns of transient in all, one after another on one core")
    if stepped:
        say(f"codes {', '.join(map(str, stepped))} have no set state of their own at {corner}, so they start from the "
            f"code-0 set state and step at the first update edge")
    say(f"expect about {PREVIEW_CPU_S} s of CPU, and three times that on a machine three times slower")

    # Simulate and measure each code in turn
    started, used, results = time.time(), 0.0, []
    for index, slots in enumerate(parts):
        name = f"preview_code_{slots[0].code}"
        start = [stimulus.Slot(**{**vars(slot), "code": 0}) for slot in slots] if slots[0].code in stepped else slots
        deck = whole_circuit_deck(folder, name, start, PREVIEW_SAVED, sources=stimulus.code_sources(slots))
        used += preview_ngspice(deck, folder)
        results.extend(code_phases(slots, read_columns(folder / f"{name}.txt", PREVIEW_SAVED), periods=2))
        say(f"{index + 1} of {len(parts)} codes done, {used:.0f} s of CPU in {time.time() - started:.0f} s")

    # Compare with the linear law
    codes = [code for code, _ in results]
    phases = phase.unwrap(codes, [window.phase_deg for _, window in results])
    error_values = phase.errors(codes, phases)
    say("code   phase (deg)   error against the linear law (deg)")
    for code, value, error in zip(codes, phases, error_values):
        say(f"{code:4d}   {value:11.3f}   {error:+8.3f}")
    for code, value in zip(codes, phases):
        figure(f"phase_code_{code}_deg", value)
    figure("error_max_deg", phase.largest_error(error_values))

    # Name the runs that give every figure
    say("this preview gates nothing, and four codes, one a quadrant, give no row's error figure")
    say("the full runs give every figure:")
    for command, what in PREVIEW_FULL_RUNS:
        say(f"  {command}   ({what})")


BENCHES["preview"] = preview


def main():
    parser = argparse.ArgumentParser(description="Run a Tauquad bench or read its waveforms.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args()
    try:
        BENCHES[arguments.bench]()
    except (BenchError, blocks.BlockError, model.ModelError, phase.MeasurementError) as error:
        print(f"{arguments.bench}: refused: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
