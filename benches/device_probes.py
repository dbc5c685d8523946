#!/usr/bin/env python3
"""Names of schematic MOS devices in a bench's netlist, as an ngspice script.

signoff renumbers the MOS devices of an extracted block, so a bench cannot
name them. This finds each wanted schematic device in the bench's
cells.spice by its model and its nets, and writes a script that sets
NAME_save to the vectors that the bench must save (a save command in a
sourced script does not hold) and NAME to their sum, from drain to source
as the schematic has them. A device drawn as several fingers is found as several devices on the
same nets, some of them with drain and source exchanged. On a schematic
netlist the device keeps its own name.

A layout fault renames the nets around it, so a bench that must still run
then asks for --missing-ok: NAME_found is 0 for a device that is not found,
and the script prints how many were not.
"""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MOS = re.compile(r"sg13_[lh]v_[np]mos")


class ProbeError(Exception):
    pass


def statements(path):
    """Lines of a SPICE file with '+' continuations joined, comments dropped."""
    joined = []
    try:
        with open(path) as handle:
            for line in handle:
                line = line.strip()
                if not line or line.startswith("*"):
                    continue
                if line.startswith("+") and joined:
                    joined[-1] += " " + line[1:].strip()
                else:
                    joined.append(line)
    except OSError as error:
        raise ProbeError(f"{path}: {error.strerror}") from None
    return joined


def subcircuits(paths):
    """{name: (ports, element lines)} of every subcircuit in the files."""
    found, inside = {}, None
    for path in paths:
        for line in statements(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                inside = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                found[inside] = (ports, [])
            elif keyword == ".ends":
                inside = None
            elif inside and not keyword.startswith("."):
                found[inside][1].append(words)
    return found


def nodes_of(words):
    """Nodes and model of an instance line, without its parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    return [node.lower() for node in plain[:-1]], plain[-1].lower()


def schematic_device(path, cells):
    """(model, drain, gate, source, body) of a device path such as
    xbias.xmiref_switch in the block, with the nets named as a flattened
    netlist names them (xbias_ref_n)."""
    *instances, device = path.lower().split(".")
    owner, mapping, prefix = cells[0], {}, ""
    for name in instances:
        ports, lines = cells[1][owner]
        found = [words for words in lines if words[0].lower() == name]
        if len(found) != 1:
            raise ProbeError(f"{name} is not one instance in {owner}")
        nodes, model = nodes_of(found[0])
        if model not in cells[1]:
            raise ProbeError(f"{name} is an instance of {model}, which the schematic lacks")
        inner = cells[1][model][0]
        mapping = {port: mapping.get(node, prefix + node) for port, node in zip(inner, nodes)}
        prefix += name + "_"
        owner = model
    found = [words for words in cells[1][owner][1] if words[0].lower() == device]
    if len(found) != 1:
        raise ProbeError(f"{device} is not one device in {owner}")
    nodes, model = nodes_of(found[0])
    if not MOS.fullmatch(model) or len(nodes) != 4:
        raise ProbeError(f"{device} is no MOS device of the kit")
    return (model, *[mapping.get(node, prefix + node) for node in nodes])


def matches(lines, wanted):
    """Devices in a flat subcircuit with the wanted model, gate and body, and
    drain and source either way round. The kit's MOS models give ids the
    same sign either way round.

    Where no device has the wanted gate, the devices on the wanted drain,
    source and body are taken if they all share one gate, so that a layout
    whose gate wiring is wrong still shows the device's current."""
    model, drain, gate, source, body = wanted
    found, gates = [], set()
    for words in lines:
        nodes, found_model = nodes_of(words)
        if found_model == model and len(nodes) == 4 and nodes[3] == body and {nodes[0], nodes[2]} == {drain, source}:
            found.append((words[0].lower(), nodes[1]))
            gates.add(nodes[1])
    if gate in gates:
        return [name for name, other in found if other == gate]
    return [name for name, _ in found] if len(gates) == 1 else []


def vectors(netlist, block, prefix, path, schematic):
    """The ids vectors of one schematic device in the bench's netlist."""
    cells = subcircuits([netlist])
    wanted = schematic_device(path, (block, schematic))
    inside = path.lower().split(".")[0]
    # A block that is not extracted is the deck's own schematic, or the
    # bench's as signoff gives it.
    if block not in cells or any(words[0].lower() == inside for words in cells[block][1]):
        names = [path.lower()]
    else:
        names = matches(cells[block][1], wanted)
    if not names:
        raise ProbeError(f"{path} is not in the {block} of {netlist}")
    # The kit wraps each MOS model in a subcircuit around one device n<model>.
    return [f"@n.{prefix}.{name}.n{wanted[0]}[ids]" for name in names]


def script(netlist, block, prefix, wanted, sources, missing_ok=False):
    schematic = subcircuits(sources)
    if block not in schematic:
        raise ProbeError(f"no subcircuit {block} in {', '.join(sources)}")
    lines, missing = ["*ng_script"], []
    for pair in wanted:
        variable, _, path = pair.partition("=")
        if not re.fullmatch(r"[a-z]\w*", variable) or not path:
            raise ProbeError(f"'{pair}' is not NAME=DEVICE")
        try:
            found = vectors(netlist, block, prefix, path, schematic)
        except ProbeError as error:
            if not missing_ok or "is not in the" not in str(error):
                raise
            missing.append(path)
            lines += [f"echo device_probes: {path} is not in the extracted block",
                      f"set {variable}_save = ( )", f"set {variable}_found = 0"]
            continue
        lines += [f"set {variable}_save = ( {' '.join(found)} )",
                  f'set {variable} = "{" + ".join(found)}"', f"set {variable}_found = 1"]
    if missing_ok:
        lines.append(f"echo probes_missing = {len(missing)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", help="the bench's cells.spice")
    parser.add_argument("output", help="ngspice script to write")
    parser.add_argument("prefix", help="the block's instance path in the bench, such as xdut.xanalog")
    parser.add_argument("devices", nargs="+", help="NAME=DEVICE, such as iref_switch=xbias.xmiref_switch")
    parser.add_argument("--block", default="strathmix_analog")
    parser.add_argument("--missing-ok", action="store_true",
                        help="set NAME_found = 0 for a device that the netlist lacks, and print their count")
    parser.add_argument("--schematic", nargs="+", default=[
        os.path.join(ROOT, "cells", name) for name in
        ("strathmix_analog.sp", "bias.sp", "level_shifter.sp", "if_clamp.sp", "core.sp")])
    args = parser.parse_args(argv)
    try:
        text = script(args.netlist, args.block, args.prefix.lower(), args.devices, args.schematic, args.missing_ok)
    except ProbeError as error:
        print(f"device_probes.py: error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
