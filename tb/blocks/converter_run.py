#!/usr/bin/env python3
"""Converter block benches"""

import argparse
import os
import shutil
import subprocess
import sys

import numpy

BLOCKS = os.path.dirname(os.path.abspath(__file__))
CORNER_SUPPLY = {"tt": 1.2, "ss_cold": 1.08, "ss_hot": 1.08, "ff_cold": 1.32}
SETTLE = 10e-9
INPUT_HALF_PERIOD = 0.5e-9
TRANSIENT_END = 30e-9
OFFSET_STEP = 2e-9
OFFSET_SETTLE = 30e-9
OFFSET_END = 50e-9
STARTUP_SETTLE = 100e-9
STARTUP_END = 120e-9
SUPPLY_SETTLE = 40e-9
SUPPLY_END = 62e-9


def load(path, end):
    # read wrdata columns by name
    with open(path) as handle:
        names = handle.readline().lower().split()
    data = numpy.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100 or names[0] != "time":
        raise RuntimeError(f"{path} holds no usable waveform")
    # refuse a transient that stopped early
    if data[-1, 0] < end:
        raise RuntimeError(f"{path} ends at {data[-1, 0] * 1e9:.1f} ns, before {end * 1e9:.1f} ns")
    # drop repeated time points at breakpoints
    keep = numpy.concatenate([[True], numpy.diff(data[:, 0]) > 0])
    return {name: data[keep, i] for i, name in enumerate(names)}


def crossings(time, value, level=0.0):
    # interpolate every crossing of level
    above = value > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index] - level, value[index + 1] - level
    when = t0 - v0 * (t1 - t0) / (v1 - v0)
    rising = above[index + 1]
    return when[rising], when[~rising]


def slope_at(time, value, when):
    # take the local derivative at each crossing
    derivative = numpy.gradient(value, time)
    return numpy.interp(when, time, derivative)


def pair_delay(start, stop):
    # match each start with the next stop
    delays = []
    for t in start:
        later = stop[stop > t]
        if later.size:
            delays.append(later[0] - t)
    if not delays:
        raise RuntimeError("no edge pairs found")
    return numpy.array(delays)


def window(times, begin, end=numpy.inf):
    return times[(times >= begin) & (times <= end)]


def run_deck(runner, folder, corner, deck, seed=0):
    # run one deck at one corner in the run folder
    print(f"running {os.path.basename(deck)} at {corner}" + (f" seed {seed}" if seed else ""), flush=True)
    command = [runner, corner, deck] + ([str(seed)] if seed else [])
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner}: {result.stdout.strip()}")


def measure_transient(path, corner, settle=SETTLE, end=TRANSIENT_END):
    wave = load(path, end)
    time = wave["time"]
    supply = CORNER_SUPPLY[corner]
    differential = wave["v(sum_p)"] - wave["v(sum_n)"]
    coupled = wave["v(xconverter.coupled_p)"] - wave["v(xconverter.coupled_n)"]
    second = wave["v(xconverter.second_p)"] - wave["v(xconverter.second_n)"]
    in_rise, in_fall = (window(t, settle) for t in crossings(time, differential))
    cmos_rise, cmos_fall = (window(t, settle) for t in crossings(time, coupled))
    out_rise, out_fall = (window(t, settle) for t in crossings(time, wave["v(out)"] - supply / 2))
    if min(len(out_rise), len(out_fall)) < 5:
        raise RuntimeError("output does not toggle")

    # delays from the summing node and from the first CMOS input
    delay_rise = pair_delay(in_rise, out_rise).mean()
    delay_fall = pair_delay(in_fall, out_fall).mean()
    cmos_rise_delay = pair_delay(cmos_rise, out_rise).mean()
    cmos_fall_delay = pair_delay(cmos_fall, out_fall).mean()

    # duty from whole periods
    first = out_rise[0]
    rises = out_rise[out_rise >= first]
    falls = out_fall[out_fall > first]
    count = min(len(rises) - 1, len(falls))
    high = falls[:count] - rises[:count]
    period = numpy.diff(rises)[:count]
    duty = 100 * numpy.mean(high / period)

    # ramp lag behind the bench current crossings, which fall on whole half periods
    first_stage = wave["v(xconverter.first_p)"] - wave["v(xconverter.first_n)"]
    lags = {}
    for name, signal in (("summing", differential), ("first", first_stage)):
        edges = numpy.concatenate([window(t, settle) for t in crossings(time, signal)])
        lags[name] = numpy.mean(edges - numpy.round(edges / INPUT_HALF_PERIOD) * INPUT_HALF_PERIOD)

    # duty of the limited amplifier output, before the coupling capacitors
    second_rise, second_fall = (window(t, settle) for t in crossings(time, second))
    second_falls = second_fall[second_fall > second_rise[0]]
    second_count = min(len(second_rise) - 1, len(second_falls))
    second_duty = 100 * numpy.mean(
        (second_falls[:second_count] - second_rise[:second_count]) / numpy.diff(second_rise)[:second_count]
    )

    # slope at the first CMOS input
    slope = numpy.abs(slope_at(time, coupled, numpy.concatenate([cmos_rise, cmos_fall]))).min() * 1e-9
    second_edges = numpy.concatenate([window(t, settle) for t in crossings(time, second)])
    slope_second = numpy.abs(slope_at(time, second, second_edges)).min() * 1e-9
    slope_input = numpy.abs(slope_at(time, differential, numpy.concatenate([in_rise, in_fall]))).mean() * 1e-9

    # supply current over whole periods
    span = (time >= rises[0]) & (time <= rises[count])
    current = numpy.trapezoid(wave["i(vcell)"][span], time[span]) / (time[span][-1] - time[span][0])
    return {
        "delay_rise_ps": delay_rise * 1e12,
        "delay_fall_ps": delay_fall * 1e12,
        "cmos_delay_rise_ps": cmos_rise_delay * 1e12,
        "cmos_delay_fall_ps": cmos_fall_delay * 1e12,
        "duty_percent": duty,
        "amplifier_duty_percent": second_duty,
        "summing_lag_ps": lags["summing"] * 1e12,
        "first_stage_lag_ps": lags["first"] * 1e12,
        "slope_cmos_input_mv_per_ps": slope,
        "slope_second_stage_mv_per_ps": slope_second,
        "slope_summing_node_mv_per_ps": slope_input,
        "cell_current_ma": current * 1e3,
        "with_bias_ma": current * 1e3 + 0.05,
    }


def measure_settling(path, end=OFFSET_END, window_length=2.5e-9, band=0.25):
    # track the amplifier duty in short windows after the offset step
    wave = load(path, end)
    time = wave["time"]
    second = wave["v(xconverter.second_p)"] - wave["v(xconverter.second_n)"]
    rises, falls = crossings(time, second)
    starts = numpy.arange(OFFSET_STEP, end - window_length + 1e-12, window_length)
    duties = []
    for start in starts:
        rise = window(rises, start, start + window_length)
        if rise.size < 2:
            raise RuntimeError("too few amplifier edges in a settling window")
        fall = falls[(falls > rise[0]) & (falls <= start + window_length)]
        count = min(rise.size - 1, fall.size)
        duties.append(100 * numpy.mean((fall[:count] - rise[:count]) / numpy.diff(rise)[: count]))
    duties = numpy.array(duties)
    final = duties[-1]
    outside = numpy.nonzero(numpy.abs(duties - final) > band)[0]
    settled = starts[outside[-1] + 1] + window_length - OFFSET_STEP if outside.size else 0.0
    # overshoot past the final value, against the direction of the step
    first = duties[0]
    overshoot = max(0.0, (final - duties.min()) if first > final else (duties.max() - final))
    return {
        "amplifier_duty_after_step_percent": first,
        "amplifier_duty_final_percent": final,
        "settling_ns": settled * 1e9,
        "overshoot_points": overshoot,
    }


def measure_supply(path, corner):
    wave = load(path, SUPPLY_END)
    time = wave["time"]
    supply = CORNER_SUPPLY[corner]
    out_rise, out_fall = (window(t, SUPPLY_SETTLE) for t in crossings(time, wave["v(out)"] - supply / 2))
    ripple = wave["v(vdd_die)"][time >= SUPPLY_SETTLE]
    figures = {"die_ripple_mv": (ripple.max() - ripple.min()) * 1e3}
    for name, edges in (("rise", out_rise), ("fall", out_fall)):
        # need at least two ripple periods of edges
        if edges.size < 2 or edges[-1] - edges[0] < 19.9e-9:
            raise RuntimeError(f"too few {name} edges for two ripple periods")
        index = numpy.arange(edges.size)
        fit = numpy.polyfit(index, edges, 1)
        residual = edges - numpy.polyval(fit, index)
        figures[f"{name}_pp_ps"] = (residual.max() - residual.min()) * 1e12
        figures[f"{name}_period_ps"] = fit[0] * 1e12
    return figures


def measure_frontend(log_path):
    # read the measurements that the deck printed
    wanted = ("tau_summing", "tau_first", "gain_first_low", "gain_first_1g", "summing_ohm")
    found = {}
    with open(log_path) as handle:
        for line in handle:
            parts = line.split()
            if len(parts) >= 3 and parts[0] in wanted and parts[1] == "=":
                found[parts[0]] = float(parts[2])
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RuntimeError("measurement failed: " + ", ".join(missing))
    return {
        "tau_summing_ps": found["tau_summing"] * 1e12,
        "tau_with_first_stage_ps": found["tau_first"] * 1e12,
        "first_stage_gain": found["gain_first_low"],
        "first_stage_gain_1ghz": found["gain_first_1g"],
        "summing_load_ohm": found["summing_ohm"] * 1e3,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["transient", "offset", "supply", "frontend", "startup"])
    parser.add_argument("--runner", required=True, help="corner runner (ngcorner)")
    parser.add_argument("--folder", required=True, help="run folder outside the repository")
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_cold")
    parser.add_argument("--seeds", default="0", help="mismatch seeds, 0 for none")
    arguments = parser.parse_args()

    deck = os.path.join(BLOCKS, f"converter_{arguments.bench}.sp")
    failed = False
    for corner in arguments.corners.split(","):
        for seed in (int(text) for text in arguments.seeds.split(",")):
            label = corner + (f" seed {seed}" if seed else "")
            try:
                run_deck(arguments.runner, arguments.folder, corner, deck, seed)
                if arguments.bench == "frontend":
                    suffix = f"_s{seed}" if seed else ""
                    figures = measure_frontend(os.path.join(arguments.folder, f"run_{corner}{suffix}.log"))
                else:
                    # keep each run's waveform under its own name
                    source = os.path.join(arguments.folder, f"converter_{arguments.bench}.dat")
                    target = os.path.join(arguments.folder, f"converter_{arguments.bench}_{corner}_s{seed}.dat")
                    shutil.move(source, target)
                    if arguments.bench == "supply":
                        figures = measure_supply(target, corner)
                    elif arguments.bench == "startup":
                        figures = measure_transient(target, corner, STARTUP_SETTLE, STARTUP_END)
                    elif arguments.bench == "offset":
                        figures = measure_transient(target, corner, OFFSET_SETTLE, OFFSET_END)
                        figures.update(measure_settling(target))
                    else:
                        figures = measure_transient(target, corner)
            except (RuntimeError, OSError) as error:
                print(f"{label}: FAILED {error}", flush=True)
                failed = True
                continue
            print(f"{label}: " + " ".join(f"{key}={value:.3f}" for key, value in figures.items()), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
