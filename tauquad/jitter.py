"""Noise sources of the jitter estimate"""

import bisect
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

SOURCES = "jitter_sources.txt"
SPECTRUM = "jitter_spectrum.txt"

# Instances of the deck's noise copy, by the start of their names
GROUPS = (
    ("mixers", "xnoise_mixers"),
    ("summing_load", "xnoise_load_"),
    ("converter", "xnoise_converter"),
    ("bias", "xnoise_bias"),
    ("output_load", "xnoise_buffer"),
)

# The kit's resistors (rppd, rsil, rhigh) are r3_cmc devices, whose sources carry these names
RESISTOR_SOURCE = re.compile(r"_(body|end \d) [a-z0-9/ ]+ noise$")
LINE = re.compile(r"^onoise_total(.*?) = (\S+)$")
RELATIVE_TOLERANCE = 1e-4


class NoiseError(ValueError):
    """A noise summary or spectrum that the estimate refuses."""


def say(text):
    print(f"jitter: {text}", flush=True)


def read_sources(path):
    """Output noise total and every (name, value) of an ngspice noise summary, in V^2."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    total = None
    sources = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("onoise_total"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise NoiseError(f"{path.name} line {number} is not 'name = value': {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise NoiseError(f"{path.name} line {number} holds no number: {line!r}") from None
        if match.group(1):
            sources.append((match.group(1).lstrip("_"), value))
        elif total is None:
            total = value
        else:
            raise NoiseError(f"{path.name} holds two output totals")
    if total is None:
        raise NoiseError(f"{path.name} holds no output total")
    if not sources:
        raise NoiseError(f"{path.name} holds no noise source")
    return total, sources


def components(sources):
    """Drop each device's own total and keep its components.

    A device's total is the name that other names extend with an underscore. ngspice writes wrong
    totals for some compiled models, and two components of one device can share a name, so the
    components are kept as a list.
    """
    names = sorted({name for name, _ in sources})
    parents = set()
    for name in names:
        # Look where the name's first extension would sort
        place = bisect.bisect_left(names, name + "_")
        if place < len(names) and names[place].startswith(name + "_"):
            parents.add(name)
    return [(name, value) for name, value in sources if name not in parents]


def check(total, parts):
    """Refuse a negative or missing source, and parts that do not add up to the total."""
    if not math.isfinite(total) or total <= 0:
        raise NoiseError(f"output noise total {total!r} is not a positive number")
    bad = [name for name, value in parts if not math.isfinite(value)]
    if bad:
        raise NoiseError(f"{len(bad)} sources are not numbers, first {bad[0]}")
    negative = [name for name, value in parts if value < 0]
    if negative:
        raise NoiseError(f"{len(negative)} sources are negative, first {negative[0]}")
    added = sum(value for _, value in parts)
    if abs(added - total) > RELATIVE_TOLERANCE * total:
        raise NoiseError(f"sources add up to {added:.6g} V^2 against a total of {total:.6g} V^2")


def instance(name):
    """Top instance of a source name, past ngspice's device letter."""
    elements = name.split(".")
    if len(elements) > 1 and len(elements[0]) == 1:
        elements = elements[1:]
    return elements[0]


def shares(total, parts):
    """Share of the output noise of each group, of the kit's resistors, and of the rest."""
    result = {group: 0.0 for group, _ in GROUPS}
    result["other"] = 0.0
    resistors = 0.0
    for name, value in parts:
        top = instance(name)
        group = next((group for group, prefix in GROUPS if top.startswith(prefix)), "other")
        result[group] += value / total
        if RESISTOR_SOURCE.search(name):
            resistors += value / total
    result["resistor"] = resistors
    return result


def read_spectrum(path):
    """Frequency and output noise density in V^2/Hz from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    if len(path.read_text().split("\n", 1)[-1].split()) < 4:
        raise NoiseError(f"{path.name} holds no spectrum")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path.name} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise NoiseError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns, not a spectrum")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path.name} holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path.name} has frequencies that do not increase from above zero")
    if np.any(density < 0):
        raise NoiseError(f"{path.name} has a negative density")
    return frequency, density


def band_share(frequency, density, low, high):
    """Share of the integrated density that lies between low and high."""
    grid = np.unique(np.clip(np.concatenate([frequency, [low, high]]), frequency[0], frequency[-1]))
    values = np.interp(grid, frequency, density)
    pieces = 0.5 * (values[1:] + values[:-1]) * np.diff(grid)
    whole = pieces.sum()
    if whole <= 0:
        raise NoiseError("the spectrum integrates to zero")
    inside = (grid[:-1] >= low) & (grid[1:] <= high)
    return pieces[inside].sum() / whole


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        say(f"reading the noise summary in {folder}")
        total, sources = read_sources(folder / SOURCES)
        parts = components(sources)
        check(total, parts)
        say(f"{len(parts)} sources, none negative, adding up to {total:.4g} V^2")
        share = shares(total, parts)
        for group, _ in GROUPS:
            print(f"{group}_share_pct = {100 * share[group]:.4g}")
        print(f"other_share_pct = {100 * share['other']:.4g}")
        print(f"resistor_share_pct = {100 * share['resistor']:.4g}")
        print("negative_sources = 0")
        if share["resistor"] <= 0:
            raise NoiseError("the kit's resistors add no noise")

        # Show that the band's limits hold little noise
        frequency, density = read_spectrum(folder / SPECTRUM)
        print(f"below_10mhz_pct = {100 * band_share(frequency, density, frequency[0], 10e6):.4g}")
        print(f"above_5ghz_pct = {100 * band_share(frequency, density, 5e9, frequency[-1]):.4g}")
    except NoiseError as error:
        print(f"jitter: refused: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
