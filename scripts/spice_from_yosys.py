#!/usr/bin/env python3
# ==============================================================================
#  spice_from_yosys.py
#  Yosys JSON netlist to a kit-cell SPICE subcircuit
# ==============================================================================
"""Write a Yosys JSON netlist as one SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys
from pathlib import Path

POWER_PINS  = {"VPWR", "VPB"}
GROUND_PINS = {"VGND", "VNB"}
EXCLUDED    = re.compile(r"__(fill|tap|decap|diode)", re.IGNORECASE)
LINE_WIDTH  = 78


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Kit subcircuits
# ------------------------------------------------------------------------------
def read_kit_pins(path):
    pins = {}
    logical = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and logical:
            logical[-1] += " " + raw[1:]
        else:
            logical.append(raw)

    for line in logical:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"unparsed .subckt line in {path}: {line!r}")
            pins[fields[1]] = fields[2:]

    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


# ------------------------------------------------------------------------------
#  Net naming
# ------------------------------------------------------------------------------
def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_") or "n"


# Vector bits take the upper-case port name and index (b[5] becomes B5)
def port_bit_names(module):
    names = {}
    directions = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        offset = info.get("offset", 0)
        upto = info.get("upto", 0)
        for position, bit in enumerate(bits):
            if len(bits) == 1:
                name = port.upper()
            else:
                index = offset + (len(bits) - 1 - position if upto else position)
                name = f"{port.upper()}{index}"
            if isinstance(bit, str):
                raise NetlistError(f"port bit {name} is tied to constant '{bit}'")
            if bit in names:
                raise NetlistError(
                    f"ports {names[bit]} and {name} share one net; "
                    "a buffer is needed between them")
            names[bit] = name
            directions[name] = info["direction"]
    return names, directions


def net_names(module, ports):
    names = dict(ports)
    used = {name.upper() for name in names.values()}

    # Public wires name internal nets. SPICE is case-blind, so clashes are
    # checked in upper case.
    for wire, info in sorted(module["netnames"].items()):
        if info.get("hide_name", 0):
            continue
        bits = info["bits"]
        for position, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            base = clean(wire) if len(bits) == 1 else f"{clean(wire)}_{position}"
            name = base
            suffix = 1
            while name.upper() in used:
                name = f"{base}_{suffix}"
                suffix += 1
            names[bit] = name
            used.add(name.upper())
    return names


# ------------------------------------------------------------------------------
#  Instances
# ------------------------------------------------------------------------------
def instance_lines(module, library, kit_pins, names, power, ground):
    lines = []
    spare = 0
    drivers = {}
    sinks = {}

    for number, (cell_name, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        label = f"X{number}" if cell.get("hide_name", 0) else f"X{clean(cell_name)}"
        if kind.startswith("$"):
            raise NetlistError(f"unmapped Yosys cell {cell_name} of type {kind}")
        if EXCLUDED.search(kind):
            raise NetlistError(f"fill, tap, decap or diode cell {kind} in the netlist")
        if kind not in kit_pins:
            raise NetlistError(f"cell {kind} has no .subckt in the kit netlist")

        connections = cell["connections"]
        if kind not in library:
            raise NetlistError(f"{kind} has no pin directions; read the Liberty "
                               "file with read_liberty -lib before write_json")
        directions = {pin: info["direction"]
                      for pin, info in library[kind]["ports"].items()}
        for pin in connections:
            if pin not in kit_pins[kind]:
                raise NetlistError(f"{cell_name}: pin {pin} is not on {kind}")

        nodes = []
        for pin in kit_pins[kind]:
            if pin in POWER_PINS:
                nodes.append(power)
                continue
            if pin in GROUND_PINS:
                nodes.append(ground)
                continue

            bits = connections.get(pin, [])
            if len(bits) > 1:
                raise NetlistError(f"{cell_name}: pin {pin} has {len(bits)} bits")
            if not bits:
                if directions.get(pin) != "output":
                    raise NetlistError(f"{cell_name}: input pin {pin} is unconnected")
                spare += 1
                nodes.append(f"unconnected_{spare}")
                continue

            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"{cell_name}: pin {pin} is tied to constant "
                                   f"'{bit}'; map constants to tie cells")
            if directions.get(pin) == "output":
                if bit in drivers:
                    raise NetlistError(f"net {names.get(bit, bit)} has two drivers: "
                                       f"{drivers[bit]} and {cell_name}")
                drivers[bit] = cell_name
            else:
                sinks.setdefault(bit, cell_name)
            nodes.append(names.get(bit, f"n{bit}"))

        lines.append(wrap(f"{label} " + " ".join(nodes) + f" {kind}"))
    return lines, drivers, sinks


def wrap(text):
    words = text.split()
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > LINE_WIDTH:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------
def convert(json_path, kit_path, top, pins, power, ground):
    design = json.loads(Path(json_path).read_text())
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} is not in {json_path}")
    module = modules[top]

    kit_pins = read_kit_pins(kit_path)
    ports, directions = port_bit_names(module)

    expected = set(ports.values()) | {power, ground}
    if set(pins) != expected or len(pins) != len(set(pins)):
        missing = sorted(expected - set(pins))
        extra = sorted(set(pins) - expected)
        raise NetlistError(f"pin list does not match the design "
                           f"(missing {missing}, unknown {extra})")

    names = net_names(module, ports)
    lines, drivers, sinks = instance_lines(module, modules, kit_pins, names, power, ground)

    inputs = {bit for bit, name in ports.items() if directions[name] == "input"}
    for bit, cell_name in sorted(sinks.items()):
        if bit not in drivers and bit not in inputs:
            raise NetlistError(f"net {names.get(bit, f'n{bit}')} into {cell_name} has no driver")

    for bit, name in ports.items():
        if directions[name] == "output" and bit not in drivers:
            raise NetlistError(f"output {name} is not driven by a cell")

    text = [f"* {top}: sky130_fd_sc_hd netlist written from {Path(json_path).name}",
            "",
            wrap(f".subckt {top} " + " ".join(pins)),
            *lines,
            f".ends {top}",
            ""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("--kit", required=True, help="kit sky130_fd_sc_hd.spice")
    parser.add_argument("--top", required=True)
    parser.add_argument("--pins", required=True,
                        help="subcircuit pins in order, blank-separated")
    parser.add_argument("--power", default="VDDD")
    parser.add_argument("--ground", default="VSSD")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    try:
        text = convert(args.json, args.kit, args.top, args.pins.split(),
                       args.power, args.ground)
    except (NetlistError, OSError, KeyError, ValueError) as error:
        sys.exit(f"spice_from_yosys: {error}")

    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
