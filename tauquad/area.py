"""Area of the passives and the drawn core"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from tauquad.extraction import ExtractionError, number

ROOT = Path(__file__).resolve().parent.parent
TOP = "tauquad_analog"
PASSIVES = {"cap_cmim": "capacitor", "rppd": "resistor", "rsil": "resistor", "rhigh": "resistor"}


class AreaError(ValueError):
    """A cell or layout whose area cannot be read."""


def length(text):
    """A length in metres from a SPICE number with an optional scale letter."""
    try:
        value = number(text)
    except ExtractionError as error:
        raise AreaError(f"{text!r} is not a plain length") from error
    if value <= 0:
        raise AreaError(f"{text!r} is not a plain length")
    return value


def subcircuits(texts):
    """Each subcircuit's instance lines, folded and without comments, from the cells' text."""
    found, current = {}, None
    for text in texts:
        lines = []
        for line in text.splitlines():
            line = re.split(r"[;$]", line)[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = found[words[1].lower()] = []
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][:1].lower() == "x":
                current.append(words)
    return found


def passives(cells, top=TOP):
    """Area in m2 and count of every capacitor and resistor body, by block and kind.

    A block is an instance of the top level, named by its subcircuit, and the top level's own
    passives count under its name. Instances inside a block add up into that block.
    """
    if top not in cells:
        raise AreaError(f"the cells hold no subcircuit {top}")
    areas = defaultdict(lambda: {"capacitor": [0.0, 0], "resistor": [0.0, 0]})

    def expand(name, block, multiplier, depth=0):
        if depth > 10:
            raise AreaError(f"the hierarchy below {name} is deeper than ten levels")
        for words in cells[name]:
            target = next((word.lower() for word in reversed(words[1:]) if "=" not in word), "")
            sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            count = multiplier * int(float(sizes.get("m", "1")))
            if target in PASSIVES:
                if "w" not in sizes or "l" not in sizes:
                    raise AreaError(f"{words[0]} in {name} has no w and l")
                entry = areas[block][PASSIVES[target]]
                entry[0] += count * length(sizes["w"]) * length(sizes["l"])
                entry[1] += count
            elif target in cells:
                expand(target, target if name == top else block, count, depth + 1)
    expand(top, top, 1)
    return {block: {kind: tuple(value) for kind, value in kinds.items()} for block, kinds in areas.items()}


def bounding_box(gds, cell):
    """Width and height in m of a cell's bounding box in a GDS file."""
    import klayout.db as db

    if not Path(gds).exists():
        raise AreaError(f"{gds} is missing; make layout draws it")
    layout = db.Layout()
    layout.read(str(gds))
    found = layout.cell(cell)
    if found is None:
        raise AreaError(f"{gds} holds no cell {cell}")
    box = found.dbbox()
    if box.empty():
        raise AreaError(f"the cell {cell} in {gds} is empty")
    return box.width() * 1e-6, box.height() * 1e-6


def report(cells, gds=None, core="tauquad_mixers"):
    """Lines of the area table in mm2, by block."""
    areas = passives(cells)
    lines = ["| Block | Capacitors | Capacitor area (mm2) | Resistors | Resistor area (mm2) |",
             "|---|---|---|---|---|"]
    totals = [0.0, 0, 0.0, 0]
    for block in sorted(areas):
        (capacitor_area, capacitors), (resistor_area, resistors) = areas[block]["capacitor"], areas[block]["resistor"]
        lines.append(f"| {block} | {capacitors} | {capacitor_area * 1e6:.4f} | {resistors} | {resistor_area * 1e6:.5f} |")
        totals = [a + b for a, b in zip(totals, (capacitor_area, capacitors, resistor_area, resistors))]
    lines.append(f"| total | {totals[1]} | {totals[0] * 1e6:.4f} | {totals[3]} | {totals[2] * 1e6:.5f} |")
    if gds is not None:
        width, height = bounding_box(gds, core)
        lines.append(f"Drawn {core}: {width * 1e6:.2f} um by {height * 1e6:.2f} um, {width * height * 1e6:.4f} mm2")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Print the area of the passives by block and of the drawn core.")
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "tauquad_mixers.gds"))
    arguments = parser.parse_args()
    try:
        files = sorted(Path(arguments.cells).glob("*.spice"))
        if not files:
            raise AreaError(f"no cell in {arguments.cells}")
        print(f"area: reading {len(files)} cells and {arguments.gds}", flush=True)
        for line in report(subcircuits(path.read_text() for path in files), arguments.gds):
            print(line)
    except (OSError, AreaError) as error:
        print(f"area: refused: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
