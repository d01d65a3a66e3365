"""Writes the specification table of doc/datasheet.rst from a sign-off run's spec/values.csv.

Usage: python3 doc/datasheet_table.py VALUES_CSV RUN_DESCRIPTION [--doc FILE] [--config FILE ...]
"""

import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

from results_table import TRIM

CORNERS = ["tt", "ss_cold", "ff_hot"]
CONFIGS = ["signoff/coetherm.limits.toml", "signoff/coetherm.toml"]
DOC = "doc/datasheet.rst"
BEGIN = ".. specification table: written by doc/datasheet_table.py"
END = ".. end of the specification table"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "configured", "layout"}

# The run's netlist column reads "schematic" whenever any block is one, so each row's
# netlist is named here. "extracted core" means the OTA, the trim DAC and the capacitor
# array from their layouts and every other block from its schematic.
CORE = "extracted core"
SOURCE = {
    "function_typ": CORE,
    "function": CORE,
    "startup": CORE,
    "supply_current": CORE,
    "offset_trimmed": CORE,
    "offset_trimmed_stretch": CORE,
    "offset_untrimmed": CORE,
    "calibration_code": CORE,
    "gain": CORE,
    "settling": CORE,
    "stability": CORE,
    "noise": CORE + ", .noise estimate",
    "noise_ktc": "calculated, kT/C of 1 pF",
    "trim_span": CORE,
    "psrr": CORE,
    "bias_startup": "schematic, extracted trim DAC as load",
    "temperature_error": "model, with parameters from the extracted core",
    "model_agreement": "model against the extracted core",
    "sizing_gm": "sizing script against one device in ngspice",
    "sizing_ciss": "sizing script against one device in ngspice",
    "logic_bench": "RTL in Icarus, inside the model",
    "logic_reset": "RTL in Icarus",
    "flow_setup": "routed logic, OpenROAD",
    "flow_hold": "routed logic, OpenROAD",
    "flow_routing": "routed logic, OpenROAD",
    "offset_held": CORE + ", no logic",
    "recal": CORE,
    "decision_noise": CORE + ", seeded noise",
    "decision_noise_sum": CORE + ", calculated from .noise",
    "strobe_margin": "schematic",
    "switch_nonoverlap": "schematic",
    "reset_first": "schematic",
    "load_after_reset": "schematic",
}

WHERE = re.compile(
    r"(?P<corner>[A-Za-z]\w*)"
    r"(?P<conditions>(?: [A-Za-z]\w*=\S+)*)"
    r"(?: sample (?P<sample>\d+))?"
    r"(?:, (?P<statistic>\S+) of (?P<count>\d+) samples)?"
)


def fail(message):
    sys.exit(f"datasheet_table: {message}")


def read_rows(configs):
    rows = []
    for path in configs:
        try:
            text = Path(path).read_text()
        except OSError as error:
            fail(f"cannot read {path}: {error.strerror}")
        try:
            specs = tomllib.loads(text).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            fail(f"{path} is not TOML: {error}")
        for spec in specs:
            if spec["name"] not in SOURCE or spec["name"] not in TRIM:
                fail(f"row {spec['name']} of {path} has no source or trim state in doc/datasheet_table.py")
            rows.append(spec)
    if not rows:
        fail(f"no [[spec]] rows in {', '.join(configs)}")
    return rows


def parse_where(where, path, line):
    match = WHERE.fullmatch(where)
    if not match or match["corner"] not in CORNERS:
        fail(f"{path}:{line}: cannot read the place '{where}'")
    conditions = tuple(match["conditions"].split())
    return match["corner"], conditions, match["sample"], match["statistic"], match["count"]


def read_values(path, known):
    """Values by row, each a list of (corner, conditions, sample, statistic, count, value)."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            fail(f"{path} is empty")
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            fail(f"{path} lacks the column {', '.join(missing)}")
        values = {}
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(header):
                fail(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
            entry = dict(zip(header, fields))
            if entry["row"] not in known:
                fail(f"{path}:{number}: row {entry['row']} is not in the configuration")
            if entry["netlist"] not in NETLISTS:
                fail(f"{path}:{number}: unknown netlist '{entry['netlist']}'")
            try:
                value = float(entry["value"])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                fail(f"{path}:{number}: '{entry['value']}' is not a finite number")
            place = parse_where(entry["where"], path, number)
            values.setdefault(entry["row"], []).append((*place, value))
    if not values:
        fail(f"{path} holds no values")
    return values


def worst(values, spec):
    """Farthest outside, or nearest to, the row's limit."""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        middle = (low + high) / 2
        return max(values, key=lambda value: abs(value - middle))
    if high is not None:
        return max(values)
    if low is not None:
        return min(values)
    return max(values, key=abs)


def number(value):
    return f"{value:.5g}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif high is not None:
        text = f"at most {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    else:
        text = "reported"
    return text + " (stretch)" * bool(spec.get("stretch") and text != "reported")


def condition_text(conditions):
    words = []
    for condition in conditions:
        name, value = condition.split("=", 1)
        words.append({"temp": f"{value} C", "vdd": f"{value} V"}.get(name, condition))
    return " at " + ", ".join(words) if words else ""


def corner_cell(entries, spec):
    """One corner's figure: the worst of each group of samples, at each set of conditions."""
    groups = {}
    for _, conditions, sample, statistic, count, value in entries:
        groups.setdefault(conditions, []).append((sample, statistic, count, value))
    parts = []
    for conditions, group in groups.items():
        chosen = worst([value for *_, value in group], spec)
        samples = [sample for sample, *_ in group if sample]
        statistics = {(statistic, count) for _, statistic, count, _ in group if statistic}
        note = ""
        if statistics:
            statistic, count = sorted(statistics)[0]
            if statistic == "3sigma":
                sign = "+" if chosen == max(value for *_, value in group) else "-"
                note = f" (mean {sign} 3 sigma of {count} samples)"
            else:
                note = f" ({statistic} of {count} samples)"
        elif samples:
            note = f" (worst of {len(samples)} samples)"
        parts.append(number(chosen) + condition_text(conditions) + note)
    return ", ".join(parts)


def margin(value, spec):
    low, high = spec.get("min"), spec.get("max")
    return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)


def verdict(spec, entries, corners):
    if not entries:
        return "not measured"
    if "min" not in spec and "max" not in spec:
        return "reported"
    missed = any(margin(value, spec) < 0 for *_, value in entries)
    measured = {entry[0] for entry in entries}
    text = "missed" if missed else "met" if measured >= set(corners) else "met where measured"
    return text + " (stretch)" * bool(spec.get("stretch"))


def table_rows(rows, values):
    lines = []
    for spec in rows:
        name = spec["name"]
        entries = values.get(name, [])
        corners = spec.get("corners", CORNERS)
        cells = []
        for corner in CORNERS:
            here = [entry for entry in entries if entry[0] == corner]
            if here:
                cells.append(corner_cell(here, spec))
            elif corner in corners:
                cells.append("not measured")
            else:
                cells.append("not run")
        bench = spec["figure"].split(".", 1)[0]
        lines.append([f"``{name}``", spec.get("about", ""), limit_text(spec), *cells,
                      spec.get("unit", ""), bench, SOURCE[name], TRIM[name],
                      verdict(spec, entries, corners)])
    return lines


def list_table(lines):
    header = ["Row", "Figure", "Limit", *CORNERS, "Unit", "Bench", "Netlist", "Trim", "Verdict"]
    out = [".. list-table::", "   :header-rows: 1", "   :widths: 11 20 8 10 10 10 5 8 12 11 9", ""]
    for line in [header, *lines]:
        first, *rest = line
        out.append(f"   * - {first}".rstrip())
        out.extend(f"     - {cell}".rstrip() for cell in rest)
    return out


def table_text(values_path, run, configs):
    rows = read_rows(configs)
    values = read_values(values_path, {spec["name"] for spec in rows})
    return "\n".join([BEGIN, "", textwrap.fill(run, 96), "", *list_table(table_rows(rows, values)), "", END])


def write(doc, text):
    try:
        current = Path(doc).read_text()
    except OSError as error:
        fail(f"cannot read {doc}: {error.strerror}")
    if current.count(BEGIN) != 1 or current.count(END) != 1 or current.index(BEGIN) > current.index(END):
        fail(f"{doc}: the table's marker comments are missing or out of order")
    head, rest = current.split(BEGIN)
    _, tail = rest.split(END)
    Path(doc).write_text(head + text + tail)


def main():
    parser = argparse.ArgumentParser(description="Specification table of the datasheet from spec/values.csv")
    parser.add_argument("values")
    parser.add_argument("run", help="the run, in a sentence or two, printed above the table")
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--config", action="append", help="a configuration with [[spec]] rows, repeated")
    arguments = parser.parse_args()
    if not arguments.run.strip():
        fail("the run's description is empty")
    write(arguments.doc, table_text(arguments.values, arguments.run.strip(), arguments.config or CONFIGS))


if __name__ == "__main__":
    main()
