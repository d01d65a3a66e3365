"""Merges an extracted netlist's finger instances into the schematic's multi-finger devices.

Usage: python3 layout/merge_fingers.py SCHEMATIC EXTRACTED OUTPUT

Magic extracts every finger as its own transistor, which makes the whole-channel benches
several times slower than the schematic. Fingers in parallel (same nets, with drain and source
either way round) of the same model, length and finger width are merged into one instance with
nf, summed width and summed junction areas, but only where the schematic itself draws that
model, length and finger width as one device of several fingers. Single-finger devices in
parallel whose model, length and width the schematic draws with a multiplier m (the trim DAC's
unit sources) become one instance with m and the kit's mult set to their count, each copy
keeping its own width, since the kit shifts a device's corner threshold by its total width and
divides its mismatch by sqrt(l w mult); their junction areas are the group's mean. Every
capacitor is kept.
"""

import re
import sys
from collections import OrderedDict

DEVICE = re.compile(r"^[xX]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$")


SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(name, value):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg]?)", value.lower())
    if not match:
        sys.exit(f"merge_fingers: parameter {name}={value} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    return {name.lower(): number(name, value) for name, value in re.findall(r"(\w+)=(\S+)", text)}


def joined_lines(path):
    lines = []
    for line in open(path).read().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def multi_finger_kinds(schematic):
    """(model, length, finger width) of every schematic device with more than one finger."""
    kinds = set()
    for line in joined_lines(schematic):
        match = DEVICE.match(line.strip())
        if not match:
            continue
        values = parameters(match.group(6))
        fingers = int(round(values.get("nf", 1)))
        if fingers > 1:
            kinds.add((match.group(5), round(values["l"], 4), round(values["w"] / fingers, 4)))
    return kinds


def multiplied_kinds(schematic):
    """(model, length, width) of every single-finger schematic device with a multiplier m over 1."""
    kinds = set()
    for line in joined_lines(schematic):
        match = DEVICE.match(line.strip())
        if not match:
            continue
        values = parameters(match.group(6))
        if int(round(values.get("m", 1))) > 1:
            if int(round(values.get("nf", 1))) != 1:
                sys.exit(f"merge_fingers: a multiplied device with fingers is not handled: {line}")
            kinds.add((match.group(5), round(values["l"], 4), round(values["w"], 4)))
    return kinds


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    schematic, extracted, output = sys.argv[1:]
    kinds = multi_finger_kinds(schematic)
    copies = multiplied_kinds(schematic)

    groups = OrderedDict()
    kept = []
    devices = 0
    for line in joined_lines(extracted):
        match = DEVICE.match(line.strip())
        if not match:
            kept.append(("line", line))
            continue
        devices += 1
        drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        for name in ("w", "l"):
            if name not in values:
                sys.exit(f"merge_fingers: device without {name}: {line}")
        kind = (model, round(values["l"], 4), round(values["w"], 4))
        if kind in copies and int(round(values.get("nf", 1))) == 1:
            key = ("copies", tuple(sorted((drain, source))), gate, bulk) + kind
            if key not in groups:
                start = {name: 0.0 for name in ("ad", "as", "pd", "ps") if name in values}
                groups[key] = [drain, gate, source, bulk, model, dict(values, m=0.0, **start)]
                kept.append(("copies", key))
            total = groups[key][5]
            total["m"] += 1
            for name in ("ad", "as", "pd", "ps"):
                if name in total:
                    total[name] += values.get(name, 0.0)
            continue
        if kind not in kinds:
            kept.append(("device", (drain, gate, source, bulk, model, values)))
            continue
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk) + kind
        if key not in groups:
            groups[key] = [drain, gate, source, bulk, model, dict(values, nf=0.0)]
            kept.append(("group", key))
        total = groups[key][5]
        total["nf"] += 1
        for name in ("ad", "as", "pd", "ps"):
            total[name] = total.get(name, 0.0) + values.get(name, 0.0)

    if devices == 0:
        sys.exit(f"merge_fingers: no transistors in {extracted}")

    out = [f"* Generated by layout/merge_fingers.py from {extracted}: fingers merged as the schematic draws them"]
    count = 0
    for what, item in kept:
        if what == "line":
            out.append(item)
            continue
        if what == "copies":
            drain, gate, source, bulk, model, values = groups[item]
            number_of = int(values["m"])
            count += 1
            sizes = " ".join(f"{name}={values[name] / number_of:.6g}" for name in ("ad", "as", "pd", "ps")
                             if name in values)
            out.append(f"XM{count} {drain} {gate} {source} {bulk} {model} w={values['w']:.6g} l={values['l']:.6g} "
                       f"nf=1 {sizes} mult={number_of} m={number_of}")
            continue
        if what == "group":
            drain, gate, source, bulk, model, values = groups[item]
            fingers = int(values["nf"])
            width = values["w"] * fingers
        else:
            drain, gate, source, bulk, model, values = item
            fingers = int(round(values.get("nf", 1)))
            width = values["w"]
        count += 1
        sizes = " ".join(f"{name}={values[name]:.6g}" for name in ("ad", "as", "pd", "ps") if name in values)
        out.append(f"XM{count} {drain} {gate} {source} {bulk} {model} w={width:.6g} l={values['l']:.6g} nf={fingers} {sizes}")
    with open(output, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"merge_fingers: {extracted}: {devices} transistors into {count}")


if __name__ == "__main__":
    main()
