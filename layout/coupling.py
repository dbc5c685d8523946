"""Capacitance from e_rf and c_lo to the mixing pairs' bases, from an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

SOURCES = ["e_rf", "c_lo"]
PAIRS = [("rf_p", "rf_n"), ("lo_p", "lo_n")]
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


def value(word):
    """A SPICE number, with its scale suffix."""
    match = NUMBER.match(word.lower())
    if not match:
        raise NetlistError(f"'{word}' is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def cards(path, seen=None):
    """The netlist's lines, continuations joined, .include files read in place."""
    seen = seen or set()
    path = Path(path).resolve()
    if path in seen:
        raise NetlistError(f"{path} includes itself")
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found = []
    for line in lines:
        words = line.split()
        if words[0].lower() in (".include", ".inc"):
            if len(words) < 2:
                raise NetlistError(f"'{line}' names no file")
            found += cards(path.parent / words[1].strip("'\""), seen)
        else:
            found.append(line)
    return found


def capacitors(path, cell):
    """{(net, net): farads} of the subcircuit cell, both orders summed."""
    inside, ports, nets, total = False, None, set(), {}
    for line in cards(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, ports = True, [word.lower() for word in words[2:]]
            nets.update(ports)
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and not keyword.startswith("."):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if keyword.startswith("c"):
                if len(nodes) < 3:
                    raise NetlistError(f"'{line}' is a capacitor without two nodes and a value")
                farads = value(nodes[2])
                pair = tuple(sorted(nodes[:2]))
                total[pair] = total.get(pair, 0.0) + farads
                nets.update(nodes[:2])
            else:
                nets.update(nodes[:-1] if keyword.startswith("x") else nodes[:4])
    if ports is None:
        raise NetlistError(f"no subcircuit {cell} in {path}")
    missing = [net for net in SOURCES + [net for pair in PAIRS for net in pair] if net not in nets]
    if missing:
        raise NetlistError(f"the subcircuit {cell} has no net {', '.join(missing)}")
    return total


def figures(total):
    """Each coupling and each p-n difference in fF, and the largest difference."""
    found, worst = {}, 0.0
    for source in SOURCES:
        for p, n in PAIRS:
            sides = [total.get(tuple(sorted((source, net))), 0.0) * 1e15 for net in (p, n)]
            found[f"{source}_to_{p}_ff"] = sides[0]
            found[f"{source}_to_{n}_ff"] = sides[1]
            found[f"{source}_{p[:2]}_difference_ff"] = sides[0] - sides[1]
            worst = max(worst, abs(sides[0] - sides[1]))
    found["base_difference_ff"] = worst
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="core")
    arguments = parser.parse_args(argv)
    try:
        found = figures(capacitors(arguments.netlist, arguments.cell.lower()))
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for name, number in found.items():
        print(f"{name} = {number:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
