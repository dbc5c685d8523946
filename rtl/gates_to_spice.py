#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as one SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys


def read_cell_pins(spice_path):
    pins = {}
    with open(spice_path) as spice:
        for line in spice:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.strip("\\")).strip("_")


def net_names(module, ports):
    names = {}

    # Ports first, then named wires, so a port keeps its own name
    for port in ports:
        if port not in module["ports"]:
            sys.exit(f"port {port} is not in the netlist")
        bits = module["ports"][port]["bits"]
        if len(bits) != 1:
            sys.exit(f"port {port} is a bus, which is not supported")
        names.setdefault(bits[0], port)

    for name, net in sorted(module["netnames"].items()):
        if net["hide_name"]:
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                continue
            suffix = f"_{index + net.get('offset', 0)}" if len(bits) > 1 else ""
            names.setdefault(bit, spice_name(name) + suffix)
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("cells", help="kit SPICE file with the cell subcircuits")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--name", required=True, help="subcircuit name")
    parser.add_argument("--ports", required=True, help="signal ports in order")
    parser.add_argument("--power", default="dvdd")
    parser.add_argument("--ground", default="gnd")
    args = parser.parse_args()

    with open(args.netlist) as netlist:
        design = json.load(netlist)
    if args.top not in design["modules"]:
        sys.exit(f"module {args.top} is not in {args.netlist}")
    module = design["modules"][args.top]
    cell_pins = read_cell_pins(args.cells)
    ports = args.ports.split()
    if set(ports) != set(module["ports"]):
        sys.exit(f"--ports must name exactly the ports of {args.top}: {sorted(module['ports'])}")
    names = net_names(module, ports)
    supplies = {"VDD": args.power, "VSS": args.ground}

    lines = [
        f"* {args.name}: {args.top} mapped onto sg13g2_stdcell, written by gates_to_spice.py",
        "",
        f".subckt {args.name} {' '.join(ports)} {args.power} {args.ground}",
    ]
    labels = set()

    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in cell_pins:
            sys.exit(f"cell {kind} of {instance} has no subcircuit in {args.cells}")

        # Yosys-generated names ($abc$...) get a plain number instead. A flop
        # is named after its output, so that benches can reach its latches.
        label = spice_name(instance) if not instance.startswith("$") else ""
        output = cell["connections"].get("Q")
        if kind.startswith("sg13g2_df") and output and not isinstance(output[0], str):
            label = "reg_" + names.setdefault(output[0], f"net{output[0]}")
        if not label or label in labels:
            label = f"cell{len(labels)}"
        labels.add(label)

        unknown = set(cell["connections"]) - set(cell_pins[kind])
        if unknown:
            sys.exit(f"pins {sorted(unknown)} of {kind} are not in its subcircuit")

        nodes = []
        for pin in cell_pins[kind]:
            if pin in supplies:
                nodes.append(supplies[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                if cell["port_directions"].get(pin) != "output":
                    sys.exit(f"input {pin} of {instance} is unconnected")
                nodes.append(f"open_{label}_{pin.lower()}")
                continue
            if len(bits) != 1 or isinstance(bits[0], str):
                sys.exit(f"pin {pin} of {instance} is tied to {bits}, map constants to tie cells")
            bit = bits[0]
            nodes.append(names.setdefault(bit, f"net{bit}"))
        lines.append(f"x{label} {' '.join(nodes)} {kind}")

    lines += [".ends", ""]
    with open(args.output, "w") as output:
        output.write("\n".join(lines))


if __name__ == "__main__":
    main()
