"""Tests of layout/merge_fingers.py: the drawn diffusion per net of a known case, and bad input."""

import re
import subprocess
import sys
import tempfile
import unittest
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases" / "merge"
SCRIPT = ROOT / "layout" / "merge_fingers.py"

DEVICE = re.compile(r"^[xX]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_\S+\s+(.*)$")


def merge(extracted, schematic=CASES / "schematic.spice"):
    """Runs the merge and returns its result and output text (None when it wrote none)."""
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "merged.spice"
        result = subprocess.run([sys.executable, str(SCRIPT), str(schematic), str(extracted), str(output)],
                                cwd=ROOT, capture_output=True, text=True)
        return result, output.read_text() if output.exists() else None


def devices(text):
    """Every transistor of a netlist as (drain, source, diffusion, parameters)."""
    found = []
    for line in text.splitlines():
        if line[:1] not in ("x", "X"):
            continue
        match = DEVICE.match(line)
        if not match:
            if "fet_" in line:
                raise ValueError(f"unparsed transistor: {line}")
            continue
        drain, gate, source, bulk, diffusion, rest = match.groups()
        values = {name.lower(): float(value) for name, value in re.findall(r"(\w+)=(\S+)", rest)}
        for name in ("w", "l", "ad", "as", "pd", "ps"):
            if name not in values:
                raise ValueError(f"transistor without {name}: {line}")
        found.append((drain, source, diffusion, values))
    return found


def junctions(text):
    """Junction area and perimeter per (net, n or p), summed over every drain and source."""
    sums = defaultdict(lambda: [0.0, 0.0])
    for drain, source, diffusion, values in devices(text):
        copies = values.get("m", 1.0)
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            sums[(net, diffusion)][0] += copies * values[area]
            sums[(net, diffusion)][1] += copies * values[perimeter]
    return dict(sums)


def drawn():
    table = {}
    for line in (CASES / "drawn.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            net, diffusion, area, perimeter = line.split()
            table[(net, diffusion)] = (float(area), float(perimeter))
    return table


class KnownCase(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.result, cls.text = merge(CASES / "extracted.spice")

    def test_runs(self):
        self.assertEqual(self.result.returncode, 0, self.result.stderr)
        self.assertIn("14 transistors into 8", self.result.stdout)

    def test_junctions_per_net_are_the_drawn_ones(self):
        expected = drawn()
        merged = junctions(self.text)
        self.assertEqual(set(merged), set(expected))
        for key, (area, perimeter) in expected.items():
            with self.subTest(net=key):
                self.assertAlmostEqual(merged[key][0], area, delta=1e-4 * area)
                self.assertAlmostEqual(merged[key][1], perimeter, delta=1e-4 * perimeter)

    def test_every_width_is_kept_once(self):
        def widths(text):
            total = defaultdict(float)
            for drain, source, diffusion, values in devices(text):
                total[(diffusion, values["l"])] += values["w"] * values.get("m", 1.0)
            return total

        extracted = widths((CASES / "extracted.spice").read_text())
        merged = widths(self.text)
        self.assertEqual(set(merged), set(extracted))
        for key in extracted:
            self.assertAlmostEqual(merged[key], extracted[key], places=6)

    def test_fingers_and_copies(self):
        lines = self.text.splitlines()
        self.assertIn("XM1 d1 g1 s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.6 as=0.6 pd=4.6 ps=4.6", lines)
        self.assertIn("XM5 out g3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=3 ad=0.6 as=0.6 pd=5.2 ps=5.2", lines)
        self.assertIn("XM6 n g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 nf=1 ad=0.15 as=0.3 pd=1.6 ps=2.2 "
                      "mult=3 m=3", lines)
        self.assertIn("XM8 sense g5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.3 as=0.6 pd=2.6 ps=3.2", lines)

    def test_other_lines_are_kept(self):
        lines = self.text.splitlines()
        for line in ("C0 out vss 1.5f", "C1 s vss 0.4f", ".ends"):
            self.assertIn(line, lines)


class BadInput(unittest.TestCase):
    def assertRefused(self, result, text, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertIsNone(text)

    def test_missing_extracted_netlist(self):
        self.assertRefused(*merge(CASES / "missing.spice"), "No such file")

    def test_missing_schematic(self):
        self.assertRefused(*merge(CASES / "extracted.spice", schematic=CASES / "missing.spice"), "No such file")

    def test_device_without_width(self):
        self.assertRefused(*merge(CASES / "no_width.spice"), "device without w")

    def test_decimal_comma(self):
        self.assertRefused(*merge(CASES / "bad_number.spice"), "ad=0,3 is not a number")

    def test_shorted_dummy_without_the_whole_node(self):
        self.assertRefused(*merge(CASES / "no_whole.spice"), "carries the node's n+ diffusion")

    def test_no_transistors(self):
        self.assertRefused(*merge(CASES / "drawn.txt"), "no transistors")


if __name__ == "__main__":
    unittest.main()
