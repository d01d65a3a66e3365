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

A finger's drain area and perimeter always go on its drain's net, also where it is drawn the
other way round from its group. ext2spice gives a transistor whose drain and source are one net
(a dummy or a MOS capacitor) the share of one side only as ad, and as the node's whole diffusion
or nothing. Such transistors instead share what the node's other transistors leave of that
whole, in proportion to the side that each was given.
"""

import re
import sys
from collections import OrderedDict

DEVICE = re.compile(r"^[xX]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__([np])fet_\S+)\s+(.*)$")

JUNCTIONS = ("ad", "as", "pd", "ps")

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(name, value):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg]?)", value.lower())
    if not match:
        sys.exit(f"merge_fingers: parameter {name}={value} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    return {name.lower(): number(name, value) for name, value in re.findall(r"(\w+)=(\S+)", text)}


def joined_lines(path):
    try:
        text = open(path).read()
    except OSError as error:
        sys.exit(f"merge_fingers: {error}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def schematic_kinds(schematic):
    """Two sets from the schematic's devices: (model, length, finger width) of each device
    with more than one finger, and (model, length, width) of each single-finger device with a
    multiplier m over 1."""
    fingered, multiplied = set(), set()
    for line in joined_lines(schematic):
        match = DEVICE.match(line.strip())
        if not match:
            continue
        values = parameters(match.group(7))
        for name in ("w", "l"):
            if name not in values:
                sys.exit(f"merge_fingers: schematic device without {name}: {line}")
        fingers = int(round(values.get("nf", 1)))
        if int(round(values.get("m", 1))) > 1:
            if fingers != 1:
                sys.exit(f"merge_fingers: a multiplied device with fingers is not handled: {line}")
            multiplied.add((match.group(5), round(values["l"], 4), round(values["w"], 4)))
        elif fingers > 1:
            fingered.add((match.group(5), round(values["l"], 4), round(values["w"] / fingers, 4)))
    return fingered, multiplied


def extracted_devices(extracted):
    """The extracted netlist as ("line", text) and ("device", (drain, gate, source, bulk, model,
    diffusion, values)) in its own order."""
    items = []
    for line in joined_lines(extracted):
        match = DEVICE.match(line.strip())
        if not match:
            items.append(("line", line))
            continue
        drain, gate, source, bulk, model, diffusion, rest = match.groups()
        values = parameters(rest)
        for name in ("w", "l") + JUNCTIONS:
            if name not in values:
                sys.exit(f"merge_fingers: device without {name}: {line}")
        if int(round(values.get("nf", 1))) != 1 or int(round(values.get("m", 1))) != 1:
            sys.exit(f"merge_fingers: an extracted device with nf or m is not handled: {line}")
        items.append(("device", (drain, gate, source, bulk, model, diffusion, values)))
    return items


def share_shorted(devices):
    """Sets ad, as, pd and ps of every transistor whose drain and source are one net to its part
    of what the other transistors leave of the node's whole diffusion, n+ and p+ apart."""
    ordinary = {}
    shorted = OrderedDict()
    for drain, gate, source, bulk, model, diffusion, values in devices:
        if drain == source:
            shorted.setdefault((drain, diffusion), []).append(values)
            continue
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            total = ordinary.setdefault((net, diffusion), [0.0, 0.0])
            total[0] += values[area]
            total[1] += values[perimeter]

    for (net, diffusion), group in shorted.items():
        # ext2spice puts the whole node on the first of them it visits and 0 on the others
        whole = (max(values["as"] for values in group), max(values["ps"] for values in group))
        if whole[0] <= 0 or whole[1] <= 0:
            sys.exit(f"merge_fingers: no transistor with drain and source on {net} carries "
                     f"the node's {diffusion}+ diffusion")
        taken = ordinary.get((net, diffusion), [0.0, 0.0])
        left = []
        for node, used, name in zip(whole, taken, ("area", "perimeter")):
            if node - used <= 1e-4 * node:
                sys.exit(f"merge_fingers: {net}'s transistors take {used:.6g} of its {node:.6g} "
                         f"{diffusion}+ diffusion {name}, which leaves none to its shorted ones")
            left.append(node - used)
        sides = (sum(values["ad"] for values in group), sum(values["pd"] for values in group))
        if min(sides) <= 0:
            sys.exit(f"merge_fingers: the transistors with drain and source on {net} have no ad or pd")
        for values in group:
            area, perimeter = (left[0] * values["ad"] / sides[0] / 2.0, left[1] * values["pd"] / sides[1] / 2.0)
            values["ad"] = values["as"] = area
            values["pd"] = values["ps"] = perimeter


def add_junctions(total, group_drain, drain, values):
    """Adds one finger's junctions to its group's, swapped for a finger whose drain is the
    group's source."""
    if drain == group_drain:
        pairs = (("ad", "ad"), ("as", "as"), ("pd", "pd"), ("ps", "ps"))
    else:
        pairs = (("ad", "as"), ("as", "ad"), ("pd", "ps"), ("ps", "pd"))
    for into, name in pairs:
        total[into] += values[name]


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    schematic, extracted, output = sys.argv[1:]
    kinds, copies = schematic_kinds(schematic)
    items = extracted_devices(extracted)
    devices = [item for what, item in items if what == "device"]
    if not devices:
        sys.exit(f"merge_fingers: no transistors in {extracted}")
    share_shorted(devices)

    groups = OrderedDict()
    kept = []
    for what, item in items:
        if what == "line":
            kept.append(("line", item))
            continue
        drain, gate, source, bulk, model, diffusion, values = item
        kind = (model, round(values["l"], 4), round(values["w"], 4))
        ends = tuple(sorted((drain, source)))
        if kind in copies:
            key = ("copies", ends, gate, bulk) + kind
            count_name = "m"
        elif kind in kinds:
            key = ("group", ends, gate, bulk) + kind
            count_name = "nf"
        else:
            kept.append(("device", item))
            continue
        if key not in groups:
            start = dict(values, **{name: 0.0 for name in JUNCTIONS + (count_name,)})
            groups[key] = [drain, gate, source, bulk, model, start]
            kept.append((key[0], key))
        total = groups[key][5]
        total[count_name] += 1
        add_junctions(total, groups[key][0], drain, values)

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
            sizes = " ".join(f"{name}={values[name] / number_of:.6g}" for name in JUNCTIONS)
            out.append(f"XM{count} {drain} {gate} {source} {bulk} {model} w={values['w']:.6g} l={values['l']:.6g} "
                       f"nf=1 {sizes} mult={number_of} m={number_of}")
            continue
        if what == "group":
            drain, gate, source, bulk, model, values = groups[item]
            fingers = int(values["nf"])
            width = values["w"] * fingers
        else:
            drain, gate, source, bulk, model, diffusion, values = item
            fingers = 1
            width = values["w"]
        count += 1
        sizes = " ".join(f"{name}={values[name]:.6g}" for name in JUNCTIONS)
        out.append(f"XM{count} {drain} {gate} {source} {bulk} {model} w={width:.6g} l={values['l']:.6g} nf={fingers} {sizes}")
    with open(output, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"merge_fingers: {extracted}: {len(devices)} transistors into {count}")


if __name__ == "__main__":
    main()
