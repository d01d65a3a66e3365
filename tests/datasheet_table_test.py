"""Tests of doc/datasheet_table.py: a known table, the worst of unequal samples, and bad input."""

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
SCRIPT = ROOT / "doc" / "datasheet_table.py"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_table  # noqa: E402


def run(values, *options, doc=None, config=CASES / "rows.toml"):
    """Runs the script on a copy of doc (doc.rst by default) and returns the result and the copy's text."""
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / "datasheet.rst"
        shutil.copy(doc or CASES / "doc.rst", copy)
        result = subprocess.run(
            [sys.executable, str(SCRIPT), str(values), "Test run of the known table.",
             "--doc", str(copy), "--config", str(config), *options],
            cwd=ROOT, capture_output=True, text=True)
        return result, copy.read_text()


class KnownTable(unittest.TestCase):
    def test_table_between_markers(self):
        result, text = run(CASES / "values.csv")
        self.assertEqual(result.returncode, 0, result.stderr)
        expected = (CASES / "expected_table.rst").read_text().rstrip("\n")
        self.assertIn(expected, text)
        self.assertTrue(text.startswith("Datasheet\n"))
        self.assertTrue(text.endswith("\n\nText after the table.\n"))

    def test_second_run_replaces_the_first(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder) / "datasheet.rst"
            shutil.copy(CASES / "doc.rst", copy)
            for run_name in ("First run.", "Second run."):
                subprocess.run(
                    [sys.executable, str(SCRIPT), str(CASES / "values.csv"), run_name,
                     "--doc", str(copy), "--config", str(CASES / "rows.toml")],
                    cwd=ROOT, check=True, capture_output=True)
            text = copy.read_text()
        self.assertNotIn("First run.", text)
        self.assertEqual(text.count(".. list-table::"), 1)


    def test_every_configured_row_is_mapped(self):
        rows = datasheet_table.read_rows([ROOT / path for path in datasheet_table.CONFIGS])
        self.assertIn("offset_held", [row["name"] for row in rows])


class WorstSample(unittest.TestCase):
    """Each file holds the same values, in the other order."""

    expected = {
        "gain": "4.94",
        "offset_trimmed": "40 (worst of 2 samples)",
        "offset_untrimmed": "-300 (worst of 2 samples)",
        "trim_span": "9.9",
        "decision_noise": "260 (mean + 3 sigma of 20 samples)",
    }

    def tt_cells(self, name):
        rows = datasheet_table.read_rows([CASES / "rows.toml"])
        values = datasheet_table.read_values(CASES / name, {row["name"] for row in rows})
        lines = datasheet_table.table_rows(rows, values)
        return {line[0].strip("`"): line[3] for line in lines}

    def test_rising(self):
        cells = self.tt_cells("order_rising.csv")
        for row, cell in self.expected.items():
            self.assertEqual(cells[row], cell, row)

    def test_falling(self):
        cells = self.tt_cells("order_falling.csv")
        for row, cell in self.expected.items():
            self.assertEqual(cells[row], cell, row)

    def test_rules(self):
        worst = datasheet_table.worst
        for values in ([3.0, 7.0], [7.0, 3.0]):
            self.assertEqual(worst(values, {"max": 10}), 7.0)
            self.assertEqual(worst(values, {"min": 1}), 3.0)
            self.assertEqual(worst(values, {"min": 4, "max": 5}), 7.0)
            self.assertEqual(worst(values, {"min": 6, "max": 8}), 3.0)
        for values in ([-7.0, 3.0], [3.0, -7.0]):
            self.assertEqual(worst(values, {}), -7.0)


class BadInput(unittest.TestCase):
    def assert_fails(self, values, words, **keywords):
        result, text = run(values, **keywords)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("datasheet_table:", result.stderr)
        self.assertIn(words, result.stderr)
        self.assertNotIn("list-table", text)

    def test_missing_file(self):
        self.assert_fails(CASES / "absent.csv", "cannot read")

    def test_missing_column(self):
        self.assert_fails(CASES / "missing_column.csv", "lacks the column netlist")

    def test_unknown_row(self):
        self.assert_fails(CASES / "unknown_row.csv", "row offset_sideways is not in the configuration")

    def test_row_without_source(self):
        self.assert_fails(CASES / "values.csv", "no source", config=CASES / "unknown_rows.toml")

    def test_garbled_value(self):
        self.assert_fails(CASES / "garbled_value.csv", "'n/a' is not a finite number")

    def test_garbled_place(self):
        self.assert_fails(CASES / "garbled_where.csv", "cannot read the place")

    def test_header_only(self):
        self.assert_fails(CASES / "header_only.csv", "holds no values")

    def test_short_line(self):
        self.assert_fails(CASES / "short_line.csv", "4 fields")

    def test_no_markers(self):
        result, text = run(CASES / "values.csv", doc=CASES / "no_markers.rst")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("marker comments", result.stderr)
        self.assertEqual(text, (CASES / "no_markers.rst").read_text())


if __name__ == "__main__":
    unittest.main()
