"""Extracted netlist reduction"""

import argparse
import re
import sys
from collections import OrderedDict, defaultdict
from pathlib import Path

SIZE = re.compile(r"^(\w+)=(\S+)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# Kit finger rules
END_DIFFUSION = 0.34e-6
SHARED_DIFFUSION = 0.38e-6
MINIMUM_FINGER = 0.15e-6

# Reduction defaults
# Keep VDD out of the quiet nets, because the supply bench drives it through the package and a
# coupling from a signal net to VDD carries the supply sine into that net.
QUIET_NETS = ("VSS", "VBU")
DRIVEN_NETS = ("VDD",)
GROUND = "VSS"
SMALLEST_CAPACITOR = 0.05e-15
SIGNAL_NETS = ("IN_.*", "SUM_.*", "array_.*")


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


def finger_junctions(width, fingers):
    """Outer and inner diffusion areas and perimeters of one multi-finger device, by the kit's rules.

    The kit puts the drain on the inner diffusions, so for an even finger count the inner
    side is the smaller one. An odd count gives both sides the same.
    """
    finger = max(width / fingers, MINIMUM_FINGER)
    if fingers % 2:
        area = finger * (END_DIFFUSION + (fingers - 1) / 2 * SHARED_DIFFUSION)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + END_DIFFUSION + (fingers - 1) / 2 * SHARED_DIFFUSION)
        return area, perimeter, area, perimeter
    inner_count = max(fingers - 2, 0) / 2
    outer_area = finger * (2 * END_DIFFUSION + inner_count * SHARED_DIFFUSION)
    outer_perimeter = 2 * (finger * (2 + inner_count) + 2 * END_DIFFUSION + inner_count * SHARED_DIFFUSION)
    inner_area = finger * SHARED_DIFFUSION / 2 * fingers
    inner_perimeter = (finger + SHARED_DIFFUSION) * fingers
    return outer_area, outer_perimeter, inner_area, inner_perimeter


def parse_element(line):
    """Name, two nodes and value of a two-terminal R or C line, or None."""
    words = line.split()
    if len(words) < 4 or words[0][:1].upper() not in ("R", "C"):
        return None
    for word in words[4:]:
        if not SIZE.match(word) and not word.startswith(("$", ";")):
            return None
    try:
        value = number(words[3])
    except ExtractionError:
        return None
    return words[0], words[1], words[2], value


def merge_devices(lines, names=None):
    """Lines with parallel fingers merged and shorted dummies dropped, and the device counts.

    A merged device takes its schematic path from names where one matches, so that the
    schematic's device probes reach it, and a number otherwise.
    """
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

        # Group by model, exact length, gate, bulk and the unordered drain and source
        channel = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"], device["l"], device["gate"], device["bulk"], channel, device["pre_layout"])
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
    out, index, used = [], 0, set()
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, _, gate, bulk, channel, pre_layout = item
        group = groups[item]
        path, drain = (names or {}).get((model, gate.lower(), bulk.lower(),
                                         tuple(sorted(net.lower() for net in channel))), (None, None))
        name = path if path and path[:1] in ("x", "X") and path not in used else f"XM{index}"
        used.add(name)

        # Turn the device as the schematic has it, so that probes of vds keep their sign
        if name == path and drain != group["drain"].lower():
            group = dict(group, drain=group["source"], source=group["drain"])
            group["ad"], group["as"], group["pd"], group["ps"] = group["as"], group["ad"], group["ps"], group["pd"]

        # Recompute the junctions by the kit's rules, the measured smaller side inner
        outer_area, outer_perimeter, inner_area, inner_perimeter = finger_junctions(group["w"], group["fingers"])
        drain_inner = group["ad"] <= group["as"]
        ad, pd = (inner_area, inner_perimeter) if drain_inner else (outer_area, outer_perimeter)
        source_area, source_perimeter = (outer_area, outer_perimeter) if drain_inner else (inner_area, inner_perimeter)
        out.append(f"{name} {group['drain']} {gate} {group['source']} {bulk} {model} "
                   f"w={group['w'] * 1e6:.6g}u l={group['l'] * 1e6:.6g}u ng={group['fingers']} "
                   f"ad={ad * 1e12:.6g}p as={source_area * 1e12:.6g}p "
                   f"pd={pd * 1e6:.6g}u ps={source_perimeter * 1e6:.6g}u"
                   + (f" pre_layout={pre_layout}" if pre_layout is not None else ""))
        index += 1
    return out, before, index, dropped


def merge_resistors(resistors, capacitors, fixed):
    """Series resistor pieces joined through inner nodes that no port, device or third piece touches.

    A joined node's capacitors move half to each end, so each end keeps its share.
    """
    resistors = [list(item) for item in resistors]
    while True:
        touching = defaultdict(list)
        for index, (_, first, second, _) in enumerate(resistors):
            touching[first].append(index)
            touching[second].append(index)
        joined = False
        for node, indices in touching.items():
            if node in fixed or len(indices) != 2 or indices[0] == indices[1]:
                continue
            one, other = (resistors[index] for index in indices)
            ends = [one[1] if one[2] == node else one[2], other[1] if other[2] == node else other[2]]
            if node in ends or ends[0] == ends[1]:
                continue

            # Join the two pieces and share out the node's capacitors
            one[1], one[2], one[3] = ends[0], ends[1], one[3] + other[3]
            resistors.remove(other)
            moved = []
            for capacitor in capacitors:
                if node in capacitor[1:3]:
                    far = capacitor[2] if capacitor[1] == node else capacitor[1]
                    moved.extend([(capacitor[0] + "a", ends[0], far, capacitor[3] / 2),
                                  (capacitor[0] + "b", ends[1], far, capacitor[3] / 2)])
            capacitors[:] = [item for item in capacitors if node not in item[1:3]] + moved
            joined = True
            break
        if not joined:
            return [tuple(item) for item in resistors]


def reduce_capacitors(capacitors, quiet, ground, smallest, neighbours=None, signal=lambda net: True, driven=()):
    """Capacitors lumped per pair of nets, quiet couplings grounded, far couplings split, the smallest dropped.

    A coupling to a driven net stays a coupling to that net, whatever the other end.

    A coupling between two nets that no device or resistor joins adds entries to the circuit
    matrix, and 2366 of them made the factor time of a whole-circuit run 4.5 times the
    schematic's. Such a coupling goes to ground at each end, unless both nets carry the signal.
    Returns the capacitors as a dictionary from the pair to the value, the dropped total and the
    split total.
    """
    lumped = defaultdict(float)
    split = 0.0
    for _, first, second, value in capacitors:
        if first == second:
            continue

        # Keep a coupling to a driven net, then ground a coupling to a quiet net at its other end
        if first in driven or second in driven:
            pass
        elif first in quiet and second not in quiet:
            first = ground
        elif second in quiet and first not in quiet:
            second = ground
        elif (first not in quiet and neighbours is not None and second not in neighbours.get(first, ())
              and not (signal(first) and signal(second))):
            # Split a far coupling into one capacitor to ground at each end
            lumped[tuple(sorted((first, ground)))] += value
            lumped[tuple(sorted((second, ground)))] += value
            split += value
            continue
        lumped[tuple(sorted((first, second)))] += value

    # Drop what is too small to move any figure
    dropped = sum(value for value in lumped.values() if value < smallest)
    kept = {pair: value for pair, value in lumped.items() if value >= smallest}
    return kept, dropped, split


def neighbours_of(lines, resistors):
    """Each net's set of nets that share a device or a resistor with it."""
    neighbours = defaultdict(set)
    groups = [set(words[1:5]) for words in (line.split() for line in lines) if len(words) > 5 and words[5] in MOS_MODELS]
    groups += [{first, second} for _, first, second, _ in resistors]
    for group in groups:
        for net in group:
            neighbours[net] |= group
    return neighbours


def schematic_names(text, top):
    """Each schematic device's path and drain, keyed by model, gate, bulk and the unordered channel.

    Nets inside an instance take the extraction's form, the instance and the net joined by an
    underscore, and every name is compared in lower case.
    """
    subcircuits, current = {}, None
    for line in join_continuations(line.split(";")[0] for line in text.splitlines()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = subcircuits[words[1].lower()] = {
                "ports": [word.lower() for word in words[2:] if "=" not in word], "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][:1].lower() in ("x", "m"):
            current["lines"].append(words)
    if top.lower() not in subcircuits:
        raise ExtractionError(f"the schematic has no subcircuit {top}")

    names = {}

    def expand(name, path, nets):
        subcircuit = subcircuits[name]
        for words in subcircuit["lines"]:
            terminals = [word.lower() for word in words[1:] if "=" not in word]
            target, terminals = terminals[-1], terminals[:-1]

            # Map each terminal to its net one level up
            here = [nets.get(net, (path.replace(".", "_") + "_" if path else "") + net) for net in terminals]
            instance = (path + "." if path else "") + words[0].lower()
            if target in subcircuits:
                expand(target, instance, dict(zip(subcircuits[target]["ports"], here)))
            elif target in MOS_MODELS and len(here) == 4:
                drain, gate, source, bulk = here
                names.setdefault((target, gate, bulk, tuple(sorted((drain, source)))), (instance, drain))

    top_ports = subcircuits[top.lower()]["ports"]
    expand(top.lower(), "", dict(zip(top_ports, top_ports)))
    return names


def merge(text, quiet=QUIET_NETS, ground=GROUND, smallest=SMALLEST_CAPACITOR, signal=None, schematic=None,
          driven=DRIVEN_NETS):
    """Netlist text with parallel devices and series resistors merged and capacitors reduced.

    Returns the new text and a dictionary of counts.
    """
    lines = join_continuations(text.splitlines())
    subcircuit = next((line for line in lines if line.lower().startswith(".subckt")), None)
    if subcircuit is None:
        raise ExtractionError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise ExtractionError("no .ends line")
    ports = set(subcircuit.split()[2:])
    if ground not in ports:
        raise ExtractionError(f"the ground net {ground} is no port")
    if set(quiet) & set(driven):
        raise ExtractionError(f"{', '.join(sorted(set(quiet) & set(driven)))} cannot be both quiet and driven")

    # Merge the devices, named as in the schematic where one is given
    names = schematic_names(schematic, subcircuit.split()[1]) if schematic is not None else None
    lines, before, after, dummies = merge_devices(lines, names)
    paths = {path for path, _ in (names or {}).values()}
    named = sum(1 for line in lines if line.split()[:1] and line.split()[0] in paths)

    # Take the resistors and capacitors apart
    resistors, capacitors, kept = [], [], []
    for line in lines:
        element = parse_element(line) if line[:1].upper() in ("R", "C") else None
        if element is None:
            kept.append(line)
        elif line[:1].upper() == "R":
            resistors.append(element)
        else:
            capacitors.append(element)
    capacitance_before = sum(item[3] for item in capacitors)
    nodes_before = nodes_of(kept, resistors, capacitors)

    # Merge the resistors, then reduce the capacitors
    resistors_before = len(resistors)
    resistors = merge_resistors(resistors, capacitors, ports | nodes_of(kept, [], []))
    if signal is None:
        lumped, dropped_capacitance, split_capacitance = reduce_capacitors(
            capacitors, set(quiet) & ports, ground, smallest, driven=set(driven) & ports)
    else:
        pattern = re.compile("|".join(f"(?:{item})" for item in signal))
        lumped, dropped_capacitance, split_capacitance = reduce_capacitors(
            capacitors, set(quiet) & ports, ground, smallest, neighbours_of(kept, resistors),
            lambda net: bool(pattern.fullmatch(net)), driven=set(driven) & ports)

    # Write the elements ahead of .ends
    end = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    elements = [f"R{index} {first} {second} {value:.6g}" for index, (_, first, second, value) in enumerate(resistors)]
    elements += [f"C{index} {first} {second} {value:.6g}" for index, ((first, second), value) in enumerate(lumped.items())]
    out = kept[:end] + elements + kept[end:]
    counts = {"fingers": before, "dummies": dummies, "devices": after, "named": named,
              "resistors_before": resistors_before, "resistors": len(resistors),
              "capacitors_before": len(capacitors), "capacitors": len(lumped),
              "capacitance_before": capacitance_before, "capacitance": sum(lumped.values()),
              "capacitance_dropped": dropped_capacitance, "capacitance_split": split_capacitance,
              "couplings": sum(1 for pair in lumped if ground not in pair),
              "driven_couplings": sum(value for pair, value in lumped.items()
                                      if set(pair) & set(driven) and ground not in pair),
              "nodes_before": len(nodes_before),
              "nodes": len(nodes_of(kept, resistors, [(None, *pair, 0) for pair in lumped]))}
    return "\n".join(out) + "\n", counts


def nodes_of(lines, resistors, capacitors):
    """Nets that devices, resistors and capacitors touch."""
    nodes = set()
    for line in lines:
        words = line.split()
        if words and words[0][:1] in ("X", "x", "M", "m") and any(model in words for model in MOS_MODELS):
            nodes.update(words[1:5])
    for _, first, second, _ in list(resistors) + list(capacitors):
        nodes.update((first, second))
    return nodes


# Coupling report
RAILS = ("VDD", "VSS", "VBU")


def couplings(text, nets, rails=RAILS, signal=SIGNAL_NETS):
    """Each named net's total capacitance and its capacitance to every rail and signal net, in F.

    Returns a dictionary from the net to a dictionary that holds the total, one entry per rail
    and per other signal net of the netlist, and the rest under "other".
    """
    lines = join_continuations(text.splitlines())
    subcircuit = next((line for line in lines if line.lower().startswith(".subckt")), None)
    capacitors = [element for element in (parse_element(line) for line in lines if line[:1].upper() == "C")
                  if element is not None]
    held = nodes_of(lines, [], capacitors) | set(subcircuit.split()[2:] if subcircuit else ())
    missing = [net for net in nets if net not in held]
    if missing:
        raise ExtractionError(f"the netlist holds no net {', '.join(missing)}")

    # Sum the capacitors between each named net and its neighbours
    between = {net: defaultdict(float) for net in nets}
    for _, first, second, value in capacitors:
        if first == second:
            continue
        for here, there in ((first, second), (second, first)):
            if here in between:
                between[here][there] += value

    # Keep the rails and signal nets apart and lump the rest
    pattern = re.compile("|".join(f"(?:{item})" for item in signal))
    named = list(rails) + sorted(net for net in held if pattern.fullmatch(net) and net not in rails)
    table = {}
    for net in nets:
        row = {"total": sum(between[net].values())}
        row.update((other, between[net].get(other, 0.0)) for other in named if other != net)
        row["other"] = row["total"] - sum(value for key, value in row.items() if key != "total")
        table[net] = row
    return table


def report_couplings(path, nets):
    """Print the coupling table of the named nets in fF, or refuse with a message and status 1."""
    try:
        table = couplings(Path(path).read_text(), nets)
    except (OSError, ExtractionError) as error:
        print(f"extraction: refused: {error}", file=sys.stderr)
        return 1
    names = {key for row in table.values() for key in row} - {"total", "other"}
    columns = ["total"] + [rail for rail in RAILS if rail in names] + sorted(names - set(RAILS)) + ["other"]
    width = max(len(column) for column in columns + nets) + 2
    print(f"extraction: couplings in fF from {path}")
    print("net".ljust(width) + "".join(column.rjust(width) for column in columns))
    for net, row in table.items():
        print(net.ljust(width) + "".join(
            (f"{row[column] * 1e15:.2f}" if column in row else "-").rjust(width) for column in columns))
    return 0


def main():
    parser = argparse.ArgumentParser(description="Reduce an extracted netlist for whole-circuit runs.")
    parser.add_argument("extracted")
    parser.add_argument("merged", nargs="?")
    parser.add_argument("--quiet", default=",".join(QUIET_NETS), help="nets whose couplings go to ground")
    parser.add_argument("--driven", default=",".join(DRIVEN_NETS), help="nets whose couplings always stay")
    parser.add_argument("--signal", default=",".join(SIGNAL_NETS),
                        help="patterns of the nets whose couplings among themselves stay; empty keeps all")
    parser.add_argument("--schematic", help="schematic whose device paths the merged devices take")
    parser.add_argument("--smallest", type=float, default=SMALLEST_CAPACITOR, help="smallest capacitor kept, in F")
    parser.add_argument("--report-couplings", metavar="NETS",
                        help="print the couplings of these comma-separated nets in fF instead of reducing")
    arguments = parser.parse_args()

    # Report couplings instead of reducing
    if arguments.report_couplings:
        sys.exit(report_couplings(arguments.extracted, arguments.report_couplings.split(",")))
    if arguments.merged is None:
        parser.error("the merged netlist is required unless --report-couplings is given")
    try:
        text, counts = merge(Path(arguments.extracted).read_text(), quiet=arguments.quiet.split(","),
                             smallest=arguments.smallest,
                             driven=[net for net in arguments.driven.split(",") if net],
                             signal=arguments.signal.split(",") if arguments.signal else None,
                             schematic=Path(arguments.schematic).read_text() if arguments.schematic else None)
    except (OSError, ExtractionError) as error:
        print(f"extraction: refused: {error}", file=sys.stderr)
        sys.exit(1)
    Path(arguments.merged).write_text(f"* Reduced from {Path(arguments.extracted).name} by tauquad.extraction\n" + text)
    print(f"extraction: {counts['fingers']} fingers read, {counts['dummies']} shorted dummies dropped, "
          f"{counts['devices']} devices written, {counts['named']} of them named as in the schematic")
    print(f"extraction: {counts['nodes_before']} nodes before, {counts['nodes']} after")
    print(f"extraction: {counts['resistors_before']} resistors before, {counts['resistors']} after")
    print(f"extraction: {counts['capacitors_before']} capacitors before ({counts['capacitance_before'] * 1e15:.1f} fF), "
          f"{counts['capacitors']} after ({counts['capacitance'] * 1e15:.1f} fF), {counts['couplings']} of them "
          f"couplings, {counts['capacitance_dropped'] * 1e15:.2f} fF dropped")
    print(f"extraction: {counts['capacitance_split'] * 1e15:.1f} fF of couplings between nets that share no device "
          f"split to ground at both ends")
    print(f"extraction: {counts['driven_couplings'] * 1e15:.1f} fF of couplings to {arguments.driven} kept")
    print(f"extraction: wrote {arguments.merged}")


if __name__ == "__main__":
    main()
