#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit cells as a SPICE subcircuit."""

import argparse
import json
import os
import re
import sys

POWER = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def read_kit_pins(path):
    """Return the pin order of every .subckt in the kit's SPICE library."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read kit library {path}: {error.strerror}")

    # Continuation lines belong to the line above.
    text = re.sub(r"\n\+", " ", text)

    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            names = [field for field in fields[2:] if "=" not in field]
            pins[fields[1]] = names
    if not pins:
        raise NetlistError(f"no .subckt found in kit library {path}")
    return pins


def natural_order(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def spice_name(name):
    name = name.lstrip("\\$")
    name = re.sub(r"[^A-Za-z0-9_]+", "_", name).strip("_")
    return re.sub(r"__+", "_", name) or "n"


class Names:
    """Unique SPICE names, compared without case as SPICE does."""

    def __init__(self, reserved):
        self.taken = {name.lower() for name in reserved}

    def claim(self, wanted):
        name = wanted
        index = 1
        while name.lower() in self.taken or name == "0":
            name = f"{wanted}_{index}"
            index += 1
        self.taken.add(name.lower())
        return name


def pick_top(netlist, top):
    modules = netlist.get("modules", {})
    if top:
        if top not in modules:
            raise NetlistError(f"module {top} is not in the netlist")
        return top, modules[top]
    tops = [name for name, module in modules.items()
            if str(module.get("attributes", {}).get("top", "0")).strip("0")]
    if len(tops) != 1:
        raise NetlistError("cannot tell the top module, give --top")
    return tops[0], modules[tops[0]]


def convert(netlist, kit_pins, top):
    top, module = pick_top(netlist, top)

    # PORTS
    ports = list(module["ports"].items())
    port_of_bit = {}
    for name, port in ports:
        if len(port["bits"]) != 1:
            raise NetlistError(f"port {name} is {len(port['bits'])} bits wide, "
                               "only scalar ports are supported")
        if name.upper() in POWER:
            raise NetlistError(f"port {name} clashes with a supply name")
        bit = port["bits"][0]
        if not isinstance(bit, int):
            raise NetlistError(f"port {name} is tied to constant {bit!r}, "
                               "map constants to tie cells")
        if bit in port_of_bit:
            raise NetlistError(f"ports {port_of_bit[bit]} and {name} share one net, "
                               "insert a buffer between them")
        port_of_bit[bit] = name

    names = Names([name for name, _ in ports] + list(POWER))
    if len(names.taken) != len(ports) + len(POWER):
        raise NetlistError("two ports differ only in case")
    net_of_bit = dict(port_of_bit)

    # NETS
    candidates = {}
    for name, net in module.get("netnames", {}).items():
        hidden = net.get("hide_name", 0)
        width = len(net["bits"])
        for position, bit in enumerate(net["bits"]):
            if not isinstance(bit, int) or bit in port_of_bit:
                continue
            index = width - 1 - position if net.get("upto") else position
            index += net.get("offset", 0)
            label = name if width == 1 else f"{name}_{index}"
            candidates.setdefault(bit, []).append((hidden, len(label), label))
    for bit in sorted(candidates):
        label = min(candidates[bit])[2]
        net_of_bit[bit] = names.claim(spice_name(label))

    def net(bit):
        if bit not in net_of_bit:
            net_of_bit[bit] = names.claim(f"n{bit}")
        return net_of_bit[bit]

    # CELLS
    outputs = {port["bits"][0] for _, port in ports if port["direction"] == "output"}
    lines = []
    driven = set()
    cells = module.get("cells", {})
    for cell_name in sorted(cells, key=natural_order):
        cell = cells[cell_name]
        kind = cell["type"]
        if kind not in kit_pins:
            raise NetlistError(f"cell {cell_name} is of type {kind}, "
                               "which is not in the kit library")
        directions = cell.get("port_directions", {})
        connections = cell.get("connections", {})
        for pin in connections:
            if pin not in kit_pins[kind]:
                raise NetlistError(f"cell {cell_name} ({kind}) has pin {pin}, "
                                   "which the kit subcircuit does not have")
            if pin in POWER:
                raise NetlistError(f"cell {cell_name} ({kind}) has its supply pin {pin} "
                                   "connected in the netlist")

        nodes = []
        for pin in kit_pins[kind]:
            if pin in POWER:
                nodes.append(pin)
                continue
            bits = connections.get(pin, [])
            if len(bits) > 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} is {len(bits)} bits wide")
            if not bits:
                if directions.get(pin) != "output":
                    raise NetlistError(f"input pin {pin} of cell {cell_name} ({kind}) "
                                       "is not connected")
                nodes.append(names.claim(f"{spice_name(cell_name)}_{pin}_open"))
                continue
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is tied to "
                                   f"constant {bit!r}, map constants to tie cells")
            if directions.get(pin) == "output":
                if bit in driven or bit in port_of_bit and bit not in outputs:
                    raise NetlistError(f"net {net(bit)} has more than one driver")
                driven.add(bit)
            nodes.append(net(bit))

        instance = names.claim("X" + spice_name(cell_name))
        lines.append(" ".join([instance] + nodes + [kind]))

    for name, port in ports:
        if port["direction"] == "output" and port["bits"][0] not in driven:
            raise NetlistError(f"output {name} is driven by no cell")

    header = " ".join([".subckt", top] + [name for name, _ in ports] + list(POWER))
    return "\n".join([header] + lines + [f".ends {top}", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit", help="kit standard-cell SPICE library")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", help="module to write (default: the top attribute)")
    arguments = parser.parse_args()

    try:
        try:
            with open(arguments.netlist) as handle:
                netlist = json.load(handle)
        except (OSError, ValueError) as error:
            raise NetlistError(f"cannot read netlist {arguments.netlist}: {error}")
        text = convert(netlist, read_kit_pins(arguments.kit), arguments.top)
    except NetlistError as error:
        sys.exit(f"yosys2spice: error: {error}")

    # Write beside the target and rename, so a failed run leaves no partial file.
    temporary = arguments.output + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, arguments.output)


if __name__ == "__main__":
    main()
