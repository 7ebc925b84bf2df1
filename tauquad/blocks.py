"""Block simulations of the error model"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tauquad import model, phase

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "cells" / "tauquad_analog.spice"

# Front-end run
# Settle 12 ns from the whole circuit's set state at code 32, then keep one period. The set
# state carries no mismatch. A sample's triangle amplitudes and quadrature follow at once, and
# its differential offsets settle through the integrators' leak of 10 to 15 ns, whose part still
# to come acts on the phase only through the compression of the mixer pairs.
FRONTEND_CODE = 32
FRONTEND_SETTLE_NS = 12.0
FRONTEND_KEPT_NS = 1.0
TRIANGLES = ("v(xdut.triangle_i_p)", "v(xdut.triangle_i_n)", "v(xdut.triangle_q_p)", "v(xdut.triangle_q_n)")
BIAS_OUTPUTS = ("ib_divider", "ib_integrator_i", "ib_integrator_q", "ib_converter", "vbu")
FRONTEND_SAVED = [*TRIANGLES, "v(xdut.sum_p)", "v(xdut.sum_n)", "v(out)",
                  *(f"v(xdut.{name})" for name in BIAS_OUTPUTS)]

# Mixers run
# Sweep each mixer's differential input over 1.15 times the triangle's peak in 16 steps, and
# solve tighter than the transients. A reltol of 1e-6 made every sweep point fall back to gmin
# and source stepping, which took 50 s a sweep.
# Shunt every node with 1 Tohm, because with every slice on one pair the other pairs' tails
# float, and at ss_cold the operating point then fell back to a pseudo-transient (92 s against
# 9 s). The shunt draws 1 pA a volt, against 8 uA a unit.
SWEEP_MARGIN = 1.15
SWEEP_STEPS = 16
DC_SOLVER = ".option reltol=1e-5 vntol=1e-7 abstol=1e-13 rshunt=1e12"
HARMONICS = 64

# Input devices of a slice and the sign of the array net each drains into
SLICE_DRAINS = [("plus_p", -1), ("plus_n", +1), ("minus_p", +1), ("minus_n", -1)]

# Converter run
# Feed each code's summing-node wave for three periods and time the last, after two periods of
# the first wave. At ss_cold a step of eight codes moved the first period after it by up to
# 8 deg, the second by up to 0.35 deg and the third by 0.05 deg from its settled lag.
# Neighbouring codes follow each other in the order of their weights, so a slot opens on a
# similar wave.
LEAD_PERIODS = 2
CONVERTER_PERIODS = 3
CONVERTER_STATE_NODES = {"xconverter", "xbias", "ib_converter", "vbu", "vcm_int", "vcm_ref"}
CONVERTER_POINTS = 100
CONVERTER_POSITIONS = [0, 1, 2, 4, 8, 12, 16, 20, 24, 28, 32, 36, 40, 44, 48, 52, 56, 60, 62, 63]
SUPPLY_STEP = 0.02
TRANSIENT_SOLVER = ".option method=trap reltol=3e-4"

# Output load, four clock buffers on their own supply and 20 fF of wire
OUTPUT_LOAD = ["vload vdd_load 0 {vdd}",
               *(f"xload{k} load_out{k} out vdd_load 0 sg13g2_buf_16" for k in range(4)),
               "cwire_out out 0 20f",
               *(f"cload_out{k} load_out{k} 0 5f" for k in range(4))]


class BlockError(RuntimeError):
    """A block result that the model cannot use."""


def top_level_lines(names):
    """Instance lines of the top level, by name, with continuation lines joined.

    The model's block runs take the bias, mixers, summing loads and converter from the top level
    itself, so a change there reaches them.
    """
    text = TOP_LEVEL.read_text()
    body = text.split(".subckt tauquad_analog", 1)[1].split(".ends", 1)[0]
    joined = re.sub(r"\n\+", " ", body)
    found = {}
    for line in joined.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in {name.lower() for name in names}:
            found[fields[0].lower()] = line.split(";")[0].split("$")[0].rstrip()
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BlockError(f"the top level has no instance {', '.join(missing)}")
    return [found[name.lower()] for name in names]


def header_lines():
    try:
        return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    except KeyError as error:
        raise BlockError(f"{error.args[0]} is not set; run the model through signoff") from error


def rooted(text):
    return text.replace("$ROOT", str(ROOT))


# Front end

def frontend_deck(folder):
    """Whole top level at code 32 with static segments, from the set state."""
    stop = FRONTEND_SETTLE_NS + FRONTEND_KEPT_NS
    lines = ["* Tauquad model front end",
             *header_lines(),
             "vsupply vdd_pad 0 {vdd}",
             ".param code_change=1p",
             rooted((ROOT / "tb" / "blocks" / "frontend.inc").read_text()),
             (ROOT / "tb" / f"initial_state_code_{FRONTEND_CODE}.inc").read_text(),
             TRANSIENT_SOLVER,
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             f"save {' '.join(FRONTEND_SAVED)}",
             f"tran 2p {stop:g}n {FRONTEND_SETTLE_NS - 0.2:g}n 10p",
             f"wrdata model_frontend.txt {' '.join(FRONTEND_SAVED)}",
             ".endc",
             ".end"]
    deck = folder / "model_frontend.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_table(path, columns=None):
    """Read a wrdata file with a header line into named columns."""
    path = Path(path)
    if not path.exists():
        raise BlockError(f"{path.name} was not written")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BlockError(f"{path.name} holds a line that is not numbers: {error}") from error
    if not header or data.shape[0] < 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BlockError(f"{path.name} has no header, too few rows or a value that is not a number")
    table = {name: data[:, index] for index, name in enumerate(header)}
    for name in columns or []:
        if name not in table:
            raise BlockError(f"{path.name} has no column {name}")
    return table


def one_period(time, wave, stop):
    """The last period before stop, resampled onto the model's grid."""
    grid = stop - model.PERIOD + model.time_grid()
    if time[0] > grid[0] + 1e-15 or time[-1] < stop - 1e-13:
        raise BlockError("the run does not cover its last period")
    return np.interp(grid, time, wave)


def frontend_result(folder):
    """Triangles at the mixer inputs, their offsets, and the bias outputs' levels.

    Each triangle reaches its mixer through a 1 pF coupling with 16 kohm to VCM_REF, 19 ns, so
    the differential level at the mixer inputs averages to zero once settled. A sample's
    integrator offset builds up over the run and still passes the coupling at its end, by up to
    27 mV at ss_cold, so the model removes each triangle's mean and prints what it removed.
    """
    table = read_table(folder / "model_frontend.txt", ["time", *FRONTEND_SAVED])
    stop = (FRONTEND_SETTLE_NS + FRONTEND_KEPT_NS) * 1e-9
    time = table["time"]
    i_p, i_n, q_p, q_n = (one_period(time, table[name], stop) for name in TRIANGLES)
    levels = {name: float(table[f"v(xdut.{name})"][-1]) for name in BIAS_OUTPUTS}
    i_wave, q_wave = i_p - i_n, q_p - q_n
    offsets = {"triangle_offset_i_mv": 1e3 * float(np.mean(i_wave)),
               "triangle_offset_q_mv": 1e3 * float(np.mean(q_wave))}
    triangles = model.Triangles(i=i_wave - np.mean(i_wave), q=q_wave - np.mean(q_wave),
                                i_level=float(np.mean(i_p + i_n) / 2), q_level=float(np.mean(q_p + q_n) / 2))
    return triangles, levels, offsets


# Mixers

def supply_value():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BlockError("SIGNOFF_VDD is not set to a number; run the model through signoff") from error


def slice_vectors(side):
    """Drain current of each input device of each slice, with the sign of its array net."""
    return [(k, role, sign, f"@n.xmixers.x{side}{k}.xinput_{role}.nsg13_lv_nmos[ids]")
            for k in range(18) for role, sign in SLICE_DRAINS]


def mixers_deck(folder, triangles, levels):
    """Mixers, summing loads and converter of the top level, with DC inputs.

    Each mixer's input is swept with every slice on its plus pair, then with every slice on its
    minus pair, and each input device's drain current is kept, so each slice's share in either
    state comes from two sweeps. The summing node's transfer from each input is taken by .ac.
    VBU and the converter's bias node are held at their levels at the end of the front-end run,
    in place of the bias block, whose start-up circuit made the operating point fall back to a
    pseudo-transient in some mismatch samples at ss_cold (107 s against 5 s).
    """
    vdd = supply_value()
    peak = SWEEP_MARGIN * max(np.max(np.abs(triangles.i)), np.max(np.abs(triangles.q)))
    step = 2 * peak / SWEEP_STEPS
    lines = ["* Tauquad model mixers",
             *header_lines(),
             "vground vss 0 0",
             "vsupply vdd 0 {vdd}",
             "* Bias of the mixers and converter, held at its levels in the front-end run",
             *(f"vhold_{name} {name} 0 {levels[name]:.6g}" for name in ("vbu", "ib_converter")),
             "* Differential inputs about the triangles' levels",
             f"vlevel_i level_i 0 {triangles.i_level:.6g}",
             f"vlevel_q level_q 0 {triangles.q_level:.6g}",
             "vdiff_i diff_i 0 dc 0 ac 0",
             "vdiff_q diff_q 0 dc 0 ac 0",
             "einput_i_p triangle_i_p level_i diff_i 0 0.5",
             "einput_i_n triangle_i_n level_i diff_i 0 -0.5",
             "einput_q_p triangle_q_p level_q diff_q 0 0.5",
             "einput_q_n triangle_q_n level_q diff_q 0 -0.5",
             "* Segments, every slice on its plus pair",
             *(f"vseg_{side}{k} seg_{side}{k} 0 {vdd:g}" for side in "iq" for k in range(18)),
             *top_level_lines(["Xmixers", "Xload_p", "Xload_n", "Cwire_sum_p", "Cwire_sum_n", "Xconverter"]),
             DC_SOLVER,
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames"]
    for side in "iq":
        vectors = " ".join(vector for *_, vector in slice_vectors(side))
        sweep = f"dc vdiff_{side} {-peak:.6g} {peak + step / 2:.6g} {step:.6g}"
        for state, level in (("plus", vdd), ("minus", 0.0)):
            lines += [*(f"alter vseg_{side}{k} dc={level:g}" for k in range(18)),
                      f"save v(sum_p) v(sum_n) {vectors}", sweep, "let sum = v(sum_p) - v(sum_n)",
                      f"wrdata model_mixers_{side}_{state}.txt sum {vectors}"]
        lines += [f"alter vseg_{side}{k} dc={vdd:g}" for k in range(18)]
    lines += ["save v(sum_p) v(sum_n)"]
    for side in "iq":
        other = "q" if side == "i" else "i"
        lines += [f"alter vdiff_{side} ac=1", f"alter vdiff_{other} ac=0",
                  f"ac lin {HARMONICS} 1g {HARMONICS}g",
                  "let sum_real = real(v(sum_p) - v(sum_n))",
                  "let sum_imaginary = imag(v(sum_p) - v(sum_n))",
                  f"wrdata model_mixers_{side}_ac.txt sum_real sum_imaginary"]
    lines += ["op", "let level = (v(sum_p) + v(sum_n)) / 2",
              "echo \"summing_level = $&level\"", ".endc", ".end"]
    deck = folder / "model_mixers.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def slice_currents(table, side):
    """Each slice's current into ARRAY_P less ARRAY_N along a sweep."""
    currents = np.zeros((18, table["sum"].size))
    for k, _, sign, vector in slice_vectors(side):
        if vector not in table:
            raise BlockError(f"the {side} mixer's sweep has no column {vector}")
        currents[k] += sign * table[vector]
    return currents


def mixers_result(folder, log_text):
    """Slice tables of both mixers and the summing node's response."""
    tables = {}
    for side in "iq":
        plus = read_table(folder / f"model_mixers_{side}_plus.txt", ["sum"])
        minus = read_table(folder / f"model_mixers_{side}_minus.txt", ["sum"])
        sweep = plus[next(iter(plus))]
        if minus["sum"].size != sweep.size or not np.allclose(minus[next(iter(minus))], sweep):
            raise BlockError(f"the {side} mixer's two sweeps differ")
        response = read_table(folder / f"model_mixers_{side}_ac.txt", ["sum_real", "sum_imaginary"])
        if response["sum_real"].size != HARMONICS:
            raise BlockError(f"the {side} mixer's .ac has {response['sum_real'].size} points, not {HARMONICS}")
        tables[side] = model.MixerTable(sweep=sweep, level=plus["sum"], plus=slice_currents(plus, side),
                                        minus=slice_currents(minus, side),
                                        response=response["sum_real"] + 1j * response["sum_imaginary"])
    match = re.search(r"^summing_level = (\S+)$", log_text, re.M)
    if not match:
        raise BlockError("the mixers run printed no summing_level")
    return tables["i"], tables["q"], float(match.group(1))


# Converter

def behavioural_pwl(name, node, times, values):
    """A B-source that follows the points in time.

    A B-source is used in place of a PWL voltage source, because ngspice sets a breakpoint at
    every corner of a PWL source and cuts its step after each, which made the converter run four
    times slower for the same lags within 0.1 deg.
    """
    pairs = [f"{t:.6e}, {v:.6g}" for t, v in zip(times, values)]
    rows = [", ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    return f"{name} {node} 0 v = pwl(time, " + ",\n+ ".join(rows) + ")"


def converter_state():
    """Set state of the bias and converter at code 32, from the whole circuit's.

    The converter's rails and couplings settle over tens of nanoseconds from an operating point,
    which at ss_cold moved the lag by 3 deg over one run, so the run starts from the levels that
    the whole circuit settled to.
    """
    kept = []
    for line in (ROOT / "tb" / f"initial_state_code_{FRONTEND_CODE}.inc").read_text().splitlines():
        match = re.match(r"\.ic v\(xdut\.([^)]+)\)", line)
        if match is None or match.group(1).split(".")[0] in CONVERTER_STATE_NODES:
            kept.append(line)
    return kept


def converter_deck(folder, waves, level, supply="{vdd}", name="model_converter"):
    """Bias and converter of the top level behind each code's summing-node wave.

    Ideal sources stand in for the summing node, which the model forms from the mixers run. They
    drive the converter's inputs directly, so the converter's kick-back into the node is left out,
    and the bias block's other outputs are held at fixed levels. The first wave runs two periods
    ahead of the slots, and the last one period after them, so its last falling edge is seen.
    """
    period_points = CONVERTER_POINTS
    times, values = [], []
    periods = [waves[0]] * LEAD_PERIODS + [wave for wave in waves for _ in range(CONVERTER_PERIODS)] + [waves[-1]]
    for index, wave in enumerate(periods):
        coarse = np.interp(np.arange(period_points) / period_points * model.PERIOD, model.time_grid(), wave)
        times.extend(index * model.PERIOD + np.arange(period_points) * model.PERIOD / period_points)
        values.extend(coarse)

    # Close the last period on the first point of its wave
    times.append(len(periods) * model.PERIOD)
    values.append(coarse[0])
    stop = times[-1]
    lines = [f"* Tauquad {name}",
             *header_lines(),
             f"vsupply vdd 0 {supply}",
             "iref 0 iref 100u",
             "rref iref 0 1meg",
             f"vlevel sum_level 0 {level:.6g}",
             behavioural_pwl("bwave", "wave", times, values),
             "esum_p sum_p sum_level wave 0 0.5",
             "esum_n sum_n sum_level wave 0 -0.5",
             "* Bias and converter under the top level's instance names",
             ".subckt model_converter_block IREF sum_p sum_n OUT VDD VSS",
             "vhold_ib_divider ib_divider VSS 0.6",
             "vhold_ib_integrator_i ib_integrator_i VSS 0.8",
             "vhold_ib_integrator_q ib_integrator_q VSS 0.8",
             *top_level_lines(["Xbias", "Xconverter"]),
             ".ends model_converter_block",
             "xdut iref sum_p sum_n out vdd 0 model_converter_block",
             *OUTPUT_LOAD,
             *converter_state(),
             TRANSIENT_SOLVER,
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "save v(out) v(wave)",
             f"tran 2p {stop * 1e9:.4f}n 0 10p",
             f"wrdata {name}.txt v(out) v(wave)",
             ".endc",
             ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def converter_result(folder, count, name="model_converter"):
    """Phase and duty of OUT in the last period of each slot, and the largest change of phase
    from the period before.

    Each period is timed from its rising edge and the falling edge after it, not from a resampled
    period, because an edge that drifts across the period's boundary then counts twice.
    """
    table = read_table(folder / f"{name}.txt", ["time", "v(out)"])
    time, out = table["time"], table["v(out)"]
    rising, falling = phase.crossings(time, out, supply_value() / 2)
    phases, duties, drift = [], [], 0.0
    for slot in range(count):
        last = LEAD_PERIODS + (slot + 1) * CONVERTER_PERIODS - 1
        if time[-1] < (last + 1) * model.PERIOD - 1e-13:
            raise BlockError(f"the converter run ends before the last period of slot {slot + 1}")

        # Time the first rising edge of each period and the falling edge after it
        readings = []
        for period in (last - 1, last):
            start = period * model.PERIOD
            edges = rising[(rising >= start) & (rising < start + model.PERIOD)]
            if edges.size != 1:
                raise BlockError(f"OUT rises {edges.size} times in period {period + 1} of the converter run")
            after = falling[falling > edges[0]]
            if not after.size or after[0] - edges[0] >= model.PERIOD:
                raise BlockError(f"OUT does not fall within a period of its rise in period {period + 1}")
            readings.append((model.edge_phase(edges[0] - start, after[0] - start),
                             100.0 * (after[0] - edges[0]) / model.PERIOD))
        (before, _), (value, duty) = readings
        phases.append(value)
        duties.append(duty)
        drift = max(drift, abs((value - before + 180.0) % 360.0 - 180.0))
    return phases, duties, drift
