"""Extracted netlist, fingers merged"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

SIZE = re.compile(r"^(\w+)=(\S+)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class ExtractionError(ValueError):
    """An extracted netlist that cannot be merged."""


def number(text):
    """A SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ExtractionError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def join_continuations(lines):
    """Fold '+' lines into the line above."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def parse_device(line):
    """Terminals, model and sizes of one extracted MOS line."""
    words = line.split()
    model_at = next((index for index, word in enumerate(words) if word in MOS_MODELS), None)
    if model_at != 5:
        raise ExtractionError(f"not a four-terminal MOS line: {line}")
    sizes = {}
    for word in words[6:]:
        match = SIZE.match(word)
        if not match:
            raise ExtractionError(f"unreadable size {word!r} in: {line}")
        sizes[match.group(1)] = match.group(2)
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in sizes:
            raise ExtractionError(f"no {key} in: {line}")
    if "m" in sizes and number(sizes["m"]) != 1:
        raise ExtractionError(f"a multiplier other than 1 in: {line}")
    drain, gate, source, bulk = words[1:5]
    return {"model": words[5], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "w": number(sizes["w"]), "l": number(sizes["l"]), "ad": number(sizes["ad"]),
            "as": number(sizes["as"]), "pd": number(sizes["pd"]), "ps": number(sizes["ps"]),
            "fingers": int(number(sizes.get("ng", "1"))), "pre_layout": sizes.get("pre_layout")}


def merge(text):
    """Netlist text with parallel fingers merged into one device each and shorted dummies dropped.

    Returns the new text and the device counts before and after.
    """
    lines = join_continuations(text.splitlines())
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ExtractionError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise ExtractionError("no .ends line")

    # Group fingers by model, length, gate, bulk and the unordered drain and source
    groups = OrderedDict()
    kept, before, dropped = [], 0, 0
    for line in lines:
        if not line[:1] in ("X", "x", "M", "m") or not any(model in line.split() for model in MOS_MODELS):
            kept.append(line)
            continue
        before += 1
        device = parse_device(line)
        if len({device["drain"], device["gate"], device["source"], device["bulk"]}) == 1:
            dropped += 1
            continue
        channel = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"], round(device["l"] * 1e9), device["gate"], device["bulk"], channel, device["pre_layout"])
        if key not in groups:
            groups[key] = {"drain": channel[0], "source": channel[1], "w": 0.0, "ad": 0.0, "as": 0.0,
                           "pd": 0.0, "ps": 0.0, "fingers": 0, "l": device["l"]}
            kept.append(key)
        group = groups[key]

        # Add the finger, with drain and source taken in the group's order
        flipped = device["drain"] != group["drain"]
        group["w"] += device["w"]
        group["fingers"] += device["fingers"]
        group["ad"] += device["as"] if flipped else device["ad"]
        group["as"] += device["ad"] if flipped else device["as"]
        group["pd"] += device["ps"] if flipped else device["pd"]
        group["ps"] += device["pd"] if flipped else device["ps"]
    if before == 0:
        raise ExtractionError("no MOS device in the netlist")

    # Write the merged devices where each group first appeared
    out, index = [], 0
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, _, gate, bulk, _, pre_layout = item
        group = groups[item]
        out.append(f"XM{index} {group['drain']} {gate} {group['source']} {bulk} {model} "
                   f"w={group['w'] * 1e6:.4g}u l={group['l'] * 1e6:.4g}u ng={group['fingers']} "
                   f"ad={group['ad'] * 1e12:.5g}p as={group['as'] * 1e12:.5g}p "
                   f"pd={group['pd'] * 1e6:.5g}u ps={group['ps'] * 1e6:.5g}u"
                   + (f" pre_layout={pre_layout}" if pre_layout is not None else ""))
        index += 1
    return "\n".join(out) + "\n", before, index, dropped


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist.")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    arguments = parser.parse_args()
    try:
        text, before, after, dropped = merge(Path(arguments.extracted).read_text())
    except (OSError, ExtractionError) as error:
        print(f"extraction: refused: {error}", file=sys.stderr)
        sys.exit(1)
    Path(arguments.merged).write_text(f"* Merged from {Path(arguments.extracted).name} by tauquad.extraction\n" + text)
    print(f"extraction: {before} fingers read, {dropped} shorted dummies dropped, {after} devices written "
          f"to {arguments.merged}")


if __name__ == "__main__":
    main()
