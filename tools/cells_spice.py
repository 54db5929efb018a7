#!/usr/bin/env python3
"""Write a Yosys JSON netlist on the kit's cells as a SPICE subcircuit, pins in the kit's order."""
import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VDD": "vddd", "VSS": "gnd"}


def subckt_pins(spice_text):
    pins = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", spice_text, re.MULTILINE | re.IGNORECASE):
        pins[match.group(1)] = match.group(2).split()
    return pins


def net_names(module):
    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            label = name if len(port["bits"]) == 1 else f"{name}_{index}"
            if bit in names:
                raise ValueError(f"ports {names[bit]} and {label} share one net")
            names[bit] = label
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                label = name if len(net["bits"]) == 1 else f"{name}_{index}"
                names[bit] = re.sub(r"\W+", "_", label).strip("_")
    return names


def to_spice(netlist, top, kit_pins):
    module = netlist["modules"][top]
    names = net_names(module)
    ports = [names[bit] for port in module["ports"].values() for bit in port["bits"]]
    lines = [f".subckt {top} {' '.join(ports)} vddd gnd"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit_pins:
            raise ValueError(f"cell {name} is {kind}, which the kit's netlist does not define")
        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                raise ValueError(f"cell {name} ({kind}) has no single net on pin {pin}")
            bit = bits[0]
            if not isinstance(bit, int):
                raise ValueError(f"cell {name} ({kind}) pin {pin} is tied to constant {bit}; map constants to tie cells")
            nodes.append(names.get(bit, f"net{bit}"))
        # flops are named by their output so that a deck can set their state
        label = f"ff_{nodes[kit_pins[kind].index('Q')]}" if "Q" in kit_pins[kind] else str(index)
        lines.append(f"x{label} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path)
    parser.add_argument("kit_spice", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    netlist = json.loads(args.netlist.read_text())
    if args.top not in netlist.get("modules", {}):
        raise ValueError(f"no module {args.top} in {args.netlist}")
    text = to_spice(netlist, args.top, subckt_pins(args.kit_spice.read_text()))
    args.out.write_text(f"* {args.top} on the kit's cells, written by tools/cells_spice.py\n" + text)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"cells_spice: {error}", file=sys.stderr)
        sys.exit(1)
