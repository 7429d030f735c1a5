#!/usr/bin/env python3
"""Merge the fingers of each drawn transistor in a flat extracted netlist into one multi-finger device.

Magic writes every finger as its own transistor. Fingers of one device share gate, bulk, length and
width, and the same pair of drain and source nets (alternate fingers swap the two). We write each
such group as one device with the summed width, the finger count as ng, and the summed junction
areas and perimeters of the nets that it takes as drain and source. The kit's model then holds the
same gate area, so the same mismatch, and the same junctions. Every other line passes unchanged.
"""

import argparse
import collections
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION = ("ad", "as", "pd", "ps")


def si(text):
    """A SPICE number with an SI suffix (u, p, n, f, m, k, meg, g)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
    lowered = text.lower()
    if lowered.endswith("meg"):
        return float(lowered[:-3]) * 1e6
    if lowered[-1:] in scale:
        return float(lowered[:-1]) * scale[lowered[-1]]
    return float(lowered)


def parse_device(words, number):
    """Terminals, model and parameters of one X line of a MOS model, or None for any other line."""
    model = next((word for word in words[1:] if word.lower() in MOS_MODELS), None)
    if model is None:
        return None
    position = words.index(model)
    if position != 5:
        sys.exit(f"error: line {number}: a MOS device needs four terminals before {model}")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            sys.exit(f"error: line {number}: unparsed parameter '{word}'")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            sys.exit(f"error: line {number}: {words[0]} has no {key}")
    if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
        sys.exit(f"error: line {number}: {words[0]} is already a multi-finger or multiplied device")
    drain, gate, source, bulk = words[1:5]
    return {"name": words[0], "d": drain, "g": gate, "s": source, "b": bulk,
            "model": model, "params": params}


def group_key(device):
    """Fingers with this key are one device: same model, gate, bulk, drain and source pair, size."""
    others = tuple(sorted((key, value) for key, value in device["params"].items()
                          if key not in JUNCTION))
    pair = tuple(sorted((device["d"], device["s"])))
    return (device["model"], device["g"], device["b"], pair, others)


def merged_line(fingers):
    """One X line for a group of fingers, oriented as its first finger."""
    first = fingers[0]
    drain, source = first["d"], first["s"]
    total = dict.fromkeys(JUNCTION, 0.0)
    for finger in fingers:
        p = finger["params"]
        # a finger drawn the other way round gives its drain junction to our source net
        flipped = finger["d"] != drain
        total["ad"] += si(p["as"] if flipped else p["ad"])
        total["pd"] += si(p["ps"] if flipped else p["pd"])
        total["as"] += si(p["ad"] if flipped else p["as"])
        total["ps"] += si(p["pd"] if flipped else p["ps"])
    width = si(first["params"]["w"]) * len(fingers)
    words = [first["name"], drain, first["g"], source, first["b"], first["model"]]
    for key, value in first["params"].items():
        if key == "w":
            words.append(f"w={width:.6g}")
        elif key in JUNCTION:
            words.append(f"{key}={total[key]:.6g}")
        elif key in ("ng", "m"):
            continue
        else:
            words.append(f"{key}={value}")
    words.append(f"ng={len(fingers)}")
    return " ".join(words)


def merge(lines):
    """The netlist's lines with each group of fingers written once, where its first finger stood."""
    devices, order = collections.OrderedDict(), []
    for number, line in enumerate(lines, 1):
        words = line.split()
        device = parse_device(words, number) if words and words[0][:1] in "Xx" else None
        if device is None:
            order.append(line)
            continue
        key = group_key(device)
        if key not in devices:
            devices[key] = []
            order.append(key)
        devices[key].append(device)
    out = []
    for item in order:
        out.append(merged_line(devices[item]) if isinstance(item, tuple) else item)
    return out, sum(len(group) for group in devices.values()), len(devices)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="a flat netlist extracted by Magic")
    parser.add_argument("merged", help="the netlist to write")
    args = parser.parse_args()
    text = open(args.extracted).read()
    if "\n+" in text:
        sys.exit(f"error: {args.extracted} has continuation lines, which this script does not read")
    lines = text.rstrip("\n").split("\n")
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"error: no subcircuit in {args.extracted}")
    out, fingers, devices = merge(lines)
    if fingers == 0:
        sys.exit(f"error: no MOS device in {args.extracted}")
    header = (f"* written by layout/merge_fingers.py from {args.extracted}: "
              f"{fingers} fingers as {devices} devices")
    with open(args.merged, "w") as handle:
        handle.write(header + "\n" + "\n".join(out) + "\n")
    print(f"{args.merged}: {fingers} fingers as {devices} devices")


if __name__ == "__main__":
    main()
