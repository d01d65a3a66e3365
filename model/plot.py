"""PTAT output and temperature error plots of the model at tt, with the channel's transistor points."""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
LN8 = 2.0794415416798357


def model_rows(path, corner="tt"):
    """Rows of make model's table for one corner: T, out - vcm, code, calibrated, frozen."""
    rows = []
    inside = False
    with open(path) as handle:
        for line in handle:
            if line.startswith("Model at "):
                inside = line.split()[2].rstrip(",") == corner
                continue
            words = line.split()
            if inside and len(words) == 5 and re.fullmatch(r"-?\d+", words[0]):
                rows.append([float(word) for word in words])
    if len(rows) != 12:
        sys.exit(f"{path}: expected 12 model rows at {corner}, found {len(rows)}")
    return rows


def channel_points(spec_dir):
    """Transistor PTAT level from each channel run at its own temperature."""
    points = []
    for log in glob.glob(os.path.join(spec_dir, "channel", "tt_temp_*", "run.log")):
        celsius = float(re.search(r"tt_temp_(-?[\d.]+)", log).group(1))
        with open(log) as handle:
            found = re.findall(r"^ptat_mv = (\S+)", handle.read(), re.MULTILINE)
        if not found:
            sys.exit(f"{log}: no ptat_mv")
        points.append((celsius, float(found[-1])))
    if len(points) < 3:
        sys.exit(f"{spec_dir}: expected channel runs at three temperatures, found {len(points)}")
    return sorted(points)


def main():
    table, channel_csv, ptat_png, error_png = sys.argv[1:5]
    rows = model_rows(table)
    points = channel_points(os.path.dirname(channel_csv))
    celsius = [row[0] for row in rows]

    def ideal(t):
        return 5e3 * BOLTZMANN * (t + 273.15) / CHARGE * LN8

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(celsius, [row[1] - ideal(row[0]) for row in rows], color="C0",
              label="model, calibrated at each temperature")
    axes.plot([p[0] for p in points], [p[1] - ideal(p[0]) for p in points], "o", color="C3",
              label="whole channel on transistors")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("out - vcm - 5 kT/q ln 8 (mV)")
    axes.set_title("PTAT output above 5 kT/q ln 8 at tt, model and whole channel (extracted core)",
                   fontsize=9)
    axes.grid(True, color="0.9")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ptat_png)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(celsius, [row[3] for row in rows], "o-", color="C0", label="calibrated at each temperature")
    axes.plot(celsius, [row[4] for row in rows], "s--", color="C1", label="code found at 27 C, held")
    for limit in (-1.5, 1.5):
        axes.axhline(limit, color="C3", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("reading less temperature (C)")
    axes.set_title("Error after a one-point trim at 27 C, tt, model of the extracted core (noiseless)",
                   fontsize=9)
    axes.grid(True, color="0.9")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(error_png)


if __name__ == "__main__":
    main()
