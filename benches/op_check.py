#!/usr/bin/env python3
"""Fail a run whose operating point ngspice found only by its transient
fallback, or whose .nodeset names a node that the netlist lacks."""

import argparse
import os
import sys

# ngspice prints this once gmin and source stepping have failed and a
# transient from zero stands in for the operating point
FALLBACK = "Transient op started"
# printed at the start of every transient, so a log without it never ran one
STARTED = "Initial Transient Solution"
# ngspice only warns of this and goes on without the node's starting value
NO_NODE = "Nodeset on non-existent node"


def check(text):
    if STARTED not in text:
        return "no transient operating point was reported"
    if FALLBACK in text:
        return "the operating point came from ngspice's transient fallback"
    for line in text.splitlines():
        if NO_NODE in line:
            return f"a .nodeset names a node that the netlist lacks ({line.split('-')[-1].split(',')[0].strip()})"
    return ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", default="run.log",
                        help="ngspice log, taken from $SIGNOFF_DIR when relative")
    args = parser.parse_args(argv)
    path = args.log
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        print(f"op_check.py: error: {error}", file=sys.stderr)
        return 1
    problem = check(text)
    if problem:
        print(f"op_check.py: error: {path}: {problem}", file=sys.stderr)
        return 1
    print("op_fallback = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
