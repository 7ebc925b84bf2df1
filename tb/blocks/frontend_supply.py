"""Front-end supply pushing figures"""

import sys
from pathlib import Path

import numpy as np

# Reach the project's package from the bench folder
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tauquad import phase
from tauquad.bench import BenchError, edge_deviation, read_columns, run_folder

STAGES = [("divider", ["divider_i", "divider_q"]),
          ("ramp", ["ramp_i", "ramp_q"]),
          ("mixer_input", ["mixer_i", "mixer_q"]),
          ("sum", ["sum"])]
LEVELS = ["supply", "level_int", "level_ref", "pmos_gate", "unit_gate", "load_gate"]

# Code windows, after the 20 ns settle and 7.3 ns after the code change
# Open the code-32 window as late after its code as the whole circuit's supply bench does, because
# on the extracted core a code change kicks the triangles' level through the core's couplings, and
# 1 ns after the change that transient, not the supply sine, made the figure.
WINDOWS = [(0, 21e-9, 44e-9), (32, 51.3e-9, 74.3e-9)]


def say(text):
    print(f"frontend_supply: {text}", flush=True)


def main():
    names = [name for _, signals in STAGES for name in signals] + LEVELS
    columns = read_columns(run_folder() / "frontend_supply.txt", names)
    time = columns["time"]

    # Fit each stage's differential crossings per code
    for stage, signals in STAGES:
        worst = 0.0
        for code, start, stop in WINDOWS:
            for name in signals:
                rising, falling = phase.crossings(time, columns[name], 0.0)
                for direction, edges in (("rising", rising), ("falling", falling)):
                    value = edge_deviation(edges, start, stop)
                    say(f"code {code:2d} {name:9s} {direction:7s} {value:6.3f} ps pp")
                    worst = max(worst, value)
                    if stage == "sum":
                        print(f"sum_edge_pp_{direction}_code_{code}_ps = {value:.4g}", flush=True)
        print(f"{stage}_edge_pp_ps = {worst:.4g}", flush=True)

    # Print the ripple on the supply and the bias lines
    chosen = (time >= WINDOWS[0][1]) & (time < WINDOWS[0][2])
    for name in LEVELS:
        level = columns[name][chosen]
        relative = level - columns["supply"][chosen] if name != "supply" else level
        print(f"{name}_ripple_mvpp = {1e3 * np.ptp(level):.4g}", flush=True)
        if name != "supply":
            say(f"{name} against VDD {1e3 * np.ptp(relative):.3f} mV pp")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, phase.MeasurementError) as error:
        print(f"frontend_supply: refused: {error}", file=sys.stderr)
        sys.exit(1)
