"""Converter stage figures"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from tauquad import phase, stimulus  # noqa: E402
from tauquad.bench import BenchError, edge_deviation, read_columns  # noqa: E402

VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
PREFIX = "v(xdut.xconverter."
CHAIN_START, CHAIN_STOP = 4e-9, 12e-9
CHAIN_CODES = [32, 16, 48]
PERIOD = 1e-9
SUPPLY_START, SUPPLY_STOP = 6e-9, 26e-9


def stages(prefix, summing):
    """Differential node pairs of the chain, from the summing node to the inverter outputs."""
    names = [("summing", summing + "sum_p)", summing + "sum_n)")]
    for name in ("first", "second", "coupled", "sense"):
        names.append((name, f"{prefix}{name}_p)", f"{prefix}{name}_n)"))
    return names


def say(text):
    print(f"converter: {text}", flush=True)


def slope_at(time, wave, at):
    """Slope of a waveform at given times, from its samples 5 ps either side, in mV/ps."""
    after = np.interp(at + 5e-12, time, wave)
    before = np.interp(at - 5e-12, time, wave)
    return np.abs(after - before) / 10e-12 * 1e-12 * 1e3


def delays(reference, edges):
    """Mean time from each reference crossing to its edge, in ps.

    Take the first edge after a quarter period before the crossing, because the inverter coupling
    advances the second stage's crossing.
    """
    early = reference - PERIOD / 4
    gaps = [edges[edges >= t][0] - r for t, r in zip(early, reference) if np.any(edges >= t)]
    if not gaps:
        raise BenchError("no edge follows the reference crossings")
    return 1e12 * float(np.mean(gaps))


def stage_figures(columns, names, start, stop, suffix, movement=True):
    """Delay, slope, common-mode ripple and edge movement of each stage between start and stop."""
    time = columns["time"]
    inside = (time >= start) & (time < stop)
    reference, _ = phase.crossings(time, columns[names[0][1]] - columns[names[0][2]], 0.0)
    reference = reference[(reference >= start) & (reference < stop)]
    crossing = {}
    for name, plus, minus in names:
        difference = columns[plus] - columns[minus]
        rising, _ = phase.crossings(time, difference, 0.0)
        rising = rising[(rising >= start) & (rising < stop)]
        crossing[name] = rising
        common = 0.5 * (columns[plus] + columns[minus])
        if movement:
            print(f"{name}_edge_pp{suffix}_ps = {edge_deviation(rising, start, stop):.4g}")
        print(f"{name}_delay{suffix}_ps = {delays(reference, rising):.4g}")
        print(f"{name}_slope{suffix}_mv_per_ps = {np.mean(slope_at(time, difference, rising)):.4g}")
        print(f"{name}_common_pp{suffix}_mv = {1e3 * (common[inside].max() - common[inside].min()):.4g}")

    # Take the inverter decision and OUT
    print(f"inverter_delay{suffix}_ps = {delays(crossing['coupled'], crossing['sense']):.4g}")
    rising, _ = phase.crossings(time, columns["v(out)"], VDD / 2)
    rising = rising[(rising >= start) & (rising < stop)]
    if movement:
        print(f"out_edge_pp{suffix}_ps = {edge_deviation(rising, start, stop):.4g}")
    print(f"out_delay{suffix}_ps = {delays(reference, rising):.4g}")
    print(f"driver_delay{suffix}_ps = {delays(crossing['sense'], rising):.4g}")


def probe():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = stages(PREFIX, "v(xdut.")
    columns = read_columns(folder / "probe.txt", ["v(out)"] + [n for _, p, q in names for n in (p, q)])
    for slot in stimulus.slots_of("converter_probe"):
        start, stop = (slot.window_ns + 1.0) * 1e-9, slot.end_ns * 1e-9
        say(f"code {slot.code}, {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
        stage_figures(columns, names, start, stop, f"_code_{slot.code}")


def lag(columns, names, start, stop):
    """Mean of the rising and falling lags from the summing node to OUT, in ps."""
    time = columns["time"]
    summing = columns[names[0][1]] - columns[names[0][2]]
    node_rising, node_falling = phase.crossings(time, summing, 0.0)
    out_rising, out_falling = phase.crossings(time, columns["v(out)"], VDD / 2)
    values = []
    for node, out in ((node_rising, out_rising), (node_falling, out_falling)):
        node = node[(node >= start) & (node < stop)]
        values.append(delays(node, out))
    return 0.5 * sum(values)


def chain():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = stages("v(xconverter.", "v(")
    lags = {}
    for code in CHAIN_CODES:
        columns = read_columns(folder / f"converter_chain_{code}.txt",
                               ["v(out)"] + [n for _, p, q in names for n in (p, q)])
        if code == CHAIN_CODES[0]:
            say(f"code {code}, {CHAIN_START * 1e9:.0f} to {CHAIN_STOP * 1e9:.0f} ns")
            stage_figures(columns, names, CHAIN_START, CHAIN_STOP, "", movement=False)
        lags[code] = lag(columns, names, CHAIN_START, CHAIN_STOP)
        print(f"lag_code_{code}_ps = {lags[code]:.4g}")

    # Turn the spread of the lag over codes into phase
    spread = max(lags.values()) - min(lags.values())
    print(f"lag_spread_ps = {spread:.4g}")
    print(f"lag_spread_deg = {spread * 1e-12 * 360 / PERIOD:.4g}")


def edge_ripple(edges, start, stop):
    """Peak-to-peak edge movement after a quadratic fit, in ps.

    The quadratic takes out the quiet rail's slow settling after the operating point, which a
    straight line leaves in, and keeps the two periods of the 100 MHz ripple.
    """
    chosen = np.array([t for t in edges if start <= t < stop])
    if chosen.size < 16:
        raise BenchError(f"only {chosen.size} edges in the supply window")
    index = np.arange(chosen.size)
    residual = chosen - np.polyval(np.polyfit(index, chosen, 2), index)
    return 1e12 * (residual.max() - residual.min())


def supply():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = stages("v(xconverter.", "v(")
    columns = read_columns(folder / "converter_supply.txt", ["v(out)"] + [n for _, p, q in names for n in (p, q)])
    say(f"code 32 under supply ripple, {SUPPLY_START * 1e9:.0f} to {SUPPLY_STOP * 1e9:.0f} ns")
    stage_figures(columns, names, SUPPLY_START, SUPPLY_STOP, "")

    # Take both edges of OUT
    rising, falling = phase.crossings(columns["time"], columns["v(out)"], VDD / 2)
    worst = 0.0
    for name, edges in (("rising", rising), ("falling", falling)):
        value = edge_ripple(edges, SUPPLY_START, SUPPLY_STOP)
        print(f"out_edge_pp_{name}_ps = {value:.4g}")
        worst = max(worst, value)
    print(f"edge_pp_ps = {worst:.4g}")


if __name__ == "__main__":
    try:
        {"probe": probe, "chain": chain, "supply": supply}[sys.argv[1]]()
    except (BenchError, phase.MeasurementError, IndexError, KeyError) as error:
        print(f"converter: refused: {error}", file=sys.stderr)
        sys.exit(1)
