"""Writes the results table into README.md from a run's spec/table.md, with the trim state of each row.

Usage: python3 doc/results_table.py TABLE_MD RUN_DESCRIPTION
"""

import sys
import tomllib
from pathlib import Path

TRIM = {
    "function_typ": "after trim",
    "function": "after trim",
    "startup": "after trim",
    "supply_current": "after trim",
    "offset_trimmed": "after trim",
    "offset_trimmed_stretch": "after trim",
    "offset_untrimmed": "before trim, code 128",
    "calibration_code": "after trim",
    "gain": "before trim, code 128",
    "settling": "before trim, code 128",
    "stability": "before trim, code 128",
    "noise": "before trim, code 128",
    "noise_ktc": "before trim, code 128",
    "trim_span": "codes 0, 128 and 255",
    "psrr": "before trim, code 128",
    "bias_startup": "no trim",
    "temperature_error": "after trim, calibrated at each temperature",
    "model_agreement": "after trim",
    "sizing_gm": "no trim",
    "sizing_ciss": "no trim",
    "logic_bench": "no trim",
    "logic_reset": "no trim",
    "flow_setup": "no trim",
    "flow_hold": "no trim",
    "flow_routing": "no trim",
    "offset_held": "after trim, code held from 27 C and 1.8 V",
    "recal": "after a second trim at 1.98 V",
    "decision_noise": "after trim, with decision noise",
    "decision_noise_sum": "calculated from .noise",
    "strobe_margin": "no trim",
    "switch_nonoverlap": "no trim",
    "reset_first": "no trim",
    "load_after_reset": "no trim",
}

BEGIN = "<!-- results: written by doc/results_table.py -->"
END = "<!-- end of results -->"


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: results_table.py TABLE_MD RUN_DESCRIPTION")
    table_path, run = sys.argv[1:]
    names = {}
    for path in ("signoff/coetherm.limits.toml", "signoff/coetherm.toml"):
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            names[spec["about"]] = spec["name"]

    lines = Path(table_path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise SystemExit(f"{table_path}: not a signoff results table")
    out = [lines[0].rstrip() + " Trim |", lines[1].rstrip() + "---|"]
    for line in lines[2:]:
        if not line.startswith("|"):
            continue
        about = line.split("|")[1].strip()
        if about not in names:
            raise SystemExit(f"{table_path}: row '{about}' is not in the configuration")
        out.append(line.rstrip() + f" {TRIM[names[about]]} |")

    readme = Path("README.md").read_text()
    if BEGIN not in readme or END not in readme:
        raise SystemExit("README.md: results markers missing")
    head, rest = readme.split(BEGIN)
    _, tail = rest.split(END)
    body = "\n".join([BEGIN, "", run, "", *out, "", END])
    Path("README.md").write_text(head + body + tail)


if __name__ == "__main__":
    main()
