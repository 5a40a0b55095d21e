#!/usr/bin/env python3
"""Write a Yosys JSON netlist as one SPICE subcircuit of kit standard cells."""
import argparse
import json
import re
import sys


def kit_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def fail(message):
    sys.exit(f"netlist_spice: {message}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("--kit", required=True, help="kit standard-cell SPICE")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="subcircuit port order, spaces between")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    with open(args.json) as handle:
        design = json.load(handle)
    if args.top not in design["modules"]:
        fail(f"no module {args.top} in {args.json}")
    module = design["modules"][args.top]
    cells = kit_ports(args.kit)

    # net names, ports first
    names = {}
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            fail(f"port {name} is a bus")
        if port["bits"][0] in names:
            fail(f"ports {names[port['bits'][0]]} and {name} are one net")
        names[port["bits"][0]] = name
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if bit in names or isinstance(bit, str):
                continue
            label = name if len(net["bits"]) == 1 else f"{name}_{index}"
            names[bit] = re.sub(r"\W+", "_", label).strip("_")

    order = args.ports.split()
    if set(order) - {"vdd", "vss"} != set(module["ports"]):
        fail(f"port list {order} does not match the module ports {sorted(module['ports'])}")

    lines = [f".subckt {args.top} {' '.join(order)}"]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cells:
            fail(f"cell {instance} is of unmapped type {kind}")
        if kind.startswith(("sg13g2_fill", "sg13g2_decap", "sg13g2_antenna")):
            fail(f"cell {instance} is a {kind}, which has no place in this netlist")
        pins = cell["connections"]
        for pin in pins:
            if pin not in cells[kind]:
                fail(f"cell {instance} ({kind}) has unknown port {pin}")
        nodes = []
        for pin in cells[kind]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin not in pins:
                fail(f"cell {instance} ({kind}) leaves port {pin} open")
            else:
                bits = pins[pin]
                if len(bits) != 1:
                    fail(f"cell {instance} port {pin} is {len(bits)} bits wide")
                bit = bits[0]
                if isinstance(bit, str):
                    fail(f"cell {instance} port {pin} is tied to constant {bit}; run hilomap")
                nodes.append(names.get(bit, f"n{bit}"))
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    lines.append(".ends")

    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
