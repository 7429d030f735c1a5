#!/usr/bin/env python3
"""Compare the wiring capacitors of a parent's schematic with its extraction less its children's."""

import argparse
import collections
import re
import sys

# a capacitor that agrees within this is up to date
TOLERANCE_FF = 1.0


def wiring(path):
    """Subcircuit name, ports and the wire capacitance on each net (fF) of an extracted netlist."""
    total = collections.Counter()
    name, ports = None, []
    text = open(path).read().replace("\n+", " ")
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name, ports = words[1].lower(), [port.lower() for port in words[2:]]
        elif words[0].startswith("Cw"):
            value = float(words[3]) * 1e15
            total[words[1].lower()] += value
            total[words[2].lower()] += value
    if name is None:
        sys.exit(f"error: no subcircuit in {path}")
    return name, ports, total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", help="the parent's hand-written schematic")
    parser.add_argument("parent", help="the parent's flat extraction")
    parser.add_argument("children", nargs="+", help="each child's extraction")
    args = parser.parse_args()

    _, _, parent = wiring(args.parent)
    children = {}
    for path in args.children:
        name, ports, total = wiring(path)
        children[name] = (ports, total)

    # each child's share of a parent net, through the instances of the schematic
    text = open(args.schematic).read().replace("\n+", " ")
    shares = collections.Counter()
    stated = {}
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first.startswith("x") and words[-1].lower() in children:
            ports, total = children[words[-1].lower()]
            for net, port in zip(words[1:-1], ports):
                shares[net.lower()] += total[port]
        elif first.startswith("cw_"):
            stated[words[1].lower()] = float(re.sub(r"f$", "", words[3].lower()))

    if not stated:
        sys.exit(f"error: no wiring capacitors (cw_) in {args.schematic}")
    stale = 0
    for net, value in stated.items():
        if net not in parent:
            sys.exit(f"error: the extraction has no net {net}")
        extracted = parent[net] - shares[net]
        verdict = "ok" if abs(extracted - value) <= TOLERANCE_FF else "STALE"
        stale += verdict != "ok"
        print(f"{net}: schematic {value:.1f} fF, extraction {extracted:.1f} fF  {verdict}")
    print(f"parent wiring: {len(stated)} nets, {stale} stale")
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
