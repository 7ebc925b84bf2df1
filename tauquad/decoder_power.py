"""Gate-level decoder for the power bench"""

import argparse
import json
import re
from pathlib import Path

SUBCIRCUIT = "tauquad_decoder"
SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}

# Segment load
# The mixers' segment driver is one inverter of 0.3 um NMOS and 0.6 um PMOS at 0.13 um. Its gate is
# taken as 1.4 fF, the 2.87 fF of sg13g2_inv_1 (0.74 um and 1.12 um) in the kit's typical Liberty
# scaled by width, since the power deck has no mixers.
SEGMENT_RESISTANCE = "200"
SEGMENT_GATE = "1.4f"

# Solver steps
# Cap the steps at 50 ps, since only the clock moves at a held code. At tt this gave 0.1751 mW in 28 s
# against 0.1748 mW in 74 s at 10 ps, and 200 ps gave 0.1744 mW.
STEP = "10p"
MAXIMUM_STEP = "50p"

# Fixture lines of the update clock and reset, taken from the whole-circuit fixture
CLOCK_AND_RESET = ("vupdate", "rupdate", "vreset", "rreset")


def cell_ports(text):
    """Port list of every subcircuit in a SPICE text, by lower-case name."""
    ports = {}
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            ports[fields[1].lower()] = [field for field in fields[2:] if "=" not in field]
    return ports


def port_nets(module):
    """Subcircuit port names and the net name of each port bit of a Yosys JSON module."""
    names, nets = [], {}
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index}"
            if bit in nets:
                raise ValueError(f"port bits {nets[bit]} and {name} are one net")
            names.append(name)
            nets[bit] = name
    return names, nets


def gate_netlist(module, ports_of, name=SUBCIRCUIT):
    """SPICE subcircuit of a Yosys JSON module mapped onto the kit's standard cells."""
    names, nets = port_nets(module)
    nets.update({"0": "vss", "1": "vdd"})
    lines = [f"* {name}, synthesised from rtl/decoder.sv onto the kit's standard cells",
             f".subckt {name} {' '.join(names)} vdd vss"]
    for index, cell in enumerate(sorted(module["cells"].values(), key=lambda cell: cell["type"])):
        kind = cell["type"].lower()
        if kind not in ports_of:
            raise ValueError(f"cell {cell['type']} has no SPICE subcircuit")

        # Order the pins as the cell's SPICE subcircuit
        pins = []
        for pin in ports_of[kind]:
            if pin in SUPPLY_PINS:
                pins.append(SUPPLY_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                raise ValueError(f"pin {pin} of {cell['type']} is not connected to one net")
            pins.append(nets.setdefault(bits[0], f"n{bits[0]}"))
        lines.append(f"x{index} {' '.join(pins)} {kind}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def used_cells(netlist):
    """Standard cells that a gate netlist instantiates."""
    return sorted({line.split()[-1] for line in netlist.splitlines() if line.startswith("x")})


def deck_lines(netlist, ports, fixture, code_sources, stop_ns, saved, data):
    """Body of the decoder's power deck, after the header and the cells.

    The decoder runs from its own supply at {vdd}, and its clock, reset and codes enter as in
    the whole circuit. Each segment output drives 200 ohm into the stand-in for a mixer's
    segment driver gate.
    """
    chosen = [line for line in fixture.splitlines() if line.split()[:1] and line.split()[0] in CLOCK_AND_RESET]
    if len(chosen) != len(CLOCK_AND_RESET):
        raise ValueError("the whole-circuit fixture lacks the update clock or the reset")

    # Load each segment output
    segments = [port for port in ports if port.startswith("seg_")]
    loads = []
    for port in segments:
        loads.append(f"rload_{port} {port} gate_{port} {SEGMENT_RESISTANCE}")
        loads.append(f"cload_{port} gate_{port} 0 {SEGMENT_GATE}")
    return [f".include {netlist}",
            "* Update clock and reset as in the whole circuit", *chosen,
            "* Code sources as in the whole circuit", *code_sources,
            "* Decoder on its own supply",
            f"xdecoder {' '.join(ports)} vdd_decoder 0 {SUBCIRCUIT}",
            "vdecoder vdd_decoder 0 {vdd}",
            f"* Segment loads, {SEGMENT_RESISTANCE} ohm into {SEGMENT_GATE}F each, a stand-in for a mixer's segment "
            "driver gate (sg13g2_inv_1 of the typical Liberty scaled by width)",
            *loads,
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"save {' '.join(saved)}",
            f"tran {STEP} {stop_ns:g}n 0 {MAXIMUM_STEP}",
            f"wrdata {data} {' '.join(saved)}",
            ".endc",
            ".end"]


def main():
    parser = argparse.ArgumentParser(description="Write the decoder's gate netlist for ngspice from Yosys JSON.")
    parser.add_argument("design", help="Yosys JSON of the synthesised decoder")
    parser.add_argument("cells", help="SPICE netlists of the kit's standard cells")
    parser.add_argument("netlist", help="SPICE netlist to write")
    arguments = parser.parse_args()

    # Map the one module onto the cells' SPICE port order
    modules = json.loads(Path(arguments.design).read_text())["modules"]
    module = modules["decoder"]
    netlist = gate_netlist(module, cell_ports(Path(arguments.cells).read_text()))
    Path(arguments.netlist).write_text(netlist)
    cells = used_cells(netlist)
    print(f"decoder netlist: {len(module['cells'])} cells of {len(cells)} kinds written to {arguments.netlist}")
    print(f"decoder netlist: {' '.join(cells)}")


if __name__ == "__main__":
    main()
