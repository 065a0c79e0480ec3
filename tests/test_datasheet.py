#!/usr/bin/env python3
# Datasheet script tests

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

from PIL import Image

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "scripts", "datasheet.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet  # noqa: E402

NAME = "a test run"
CORNERS = ["tt", "ss_cold", "ff_hot", "ff_cold", "ss_hot"]
MARKED = """# Test datasheet

<!-- characteristics begin: written by scripts/datasheet.py, do not edit by hand -->
<!-- characteristics end -->

<!-- misses begin: written by scripts/datasheet.py, do not edit by hand -->
<!-- misses end -->
"""

# Known answer of tests/cases/datasheet_sine.dat
SINE_FREQUENCY = 10e3
SINE_AMPLITUDE = 40e-9
SINE_H2_DBC = -40.0
SINE_H3_DBC = -30.0
SINE_OFFSET = 1e-9


def run_script(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def table_row(text, label):
    """Cells of the first table line that starts with label."""
    for line in text.splitlines():
        if line.startswith(f"| {label} |"):
            return [field.strip() for field in line.strip("|").split("|")]
    raise AssertionError(f"no table line for {label}")


class RunFolder:
    """A sign-off run folder made from the test cases."""

    def __init__(self, base, values="datasheet_values.csv", report="datasheet_report.json"):
        self.folder = os.path.join(base, "signoff")
        spec = os.path.join(self.folder, "rutsine", "spec")
        os.makedirs(spec)
        if values:
            shutil.copy(os.path.join(CASES, values), os.path.join(spec, "values.csv"))
        if report:
            shutil.copy(os.path.join(CASES, report), os.path.join(self.folder, "rutsine", "report.json"))
        self.spec = spec

    def bench(self, bench, where, cells="* rutsine_core, extracted by Magic\n", post=None, sine=None,
              record="sine.dat"):
        folder = os.path.join(self.spec, bench, where.replace(" ", "_"))
        os.makedirs(folder, exist_ok=True)
        if cells is not None:
            with open(os.path.join(folder, "cells.spice"), "w") as handle:
                handle.write(cells)
        if post is not None:
            with open(os.path.join(folder, "post.log"), "w") as handle:
                handle.write("sine_figures: test input\n")
                for name, value in post.items():
                    handle.write(f"{name} = {value}\n")
        if sine is not None:
            shutil.copy(os.path.join(CASES, sine), os.path.join(folder, record))
        return folder


class Labels(unittest.TestCase):

    def test_benches(self):
        for bench in ("sine", "startup", "powerdown", "currents", "loop", "shaper", "core"):
            self.assertEqual(datasheet.netlist_of(bench), "extracted core", bench)
        for bench in ("bias", "bias_loop", "osc", "cmp", "out", "gain"):
            self.assertEqual(datasheet.netlist_of(bench), "schematic", bench)
        self.assertEqual(datasheet.netlist_of("model"), "model")
        self.assertEqual(datasheet.netlist_of("ctrl_rtl"), "RTL")
        self.assertEqual(datasheet.netlist_of("ctrl_flow"), "routed logic")

    def test_unknown_bench(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.netlist_of("sine_ctrl")

    def test_cells_disagree(self):
        with tempfile.TemporaryDirectory() as base:
            folder = RunFolder(base)
            folder.bench("sine", "tt", cells="* rutsine_core\n.subckt rutsine_core vdd vss\n")
            folder.bench("cmp", "tt", cells="* rutsine_core, extracted by Magic\n")
            folder.bench("shaper", "tt")
            run = datasheet.Run(folder.folder, os.path.join(ROOT, datasheet.CONFIG))
            with self.assertRaisesRegex(datasheet.DatasheetError, "no extracted core"):
                datasheet.check_netlist(run, "sine", "tt")
            with self.assertRaisesRegex(datasheet.DatasheetError, "holds the extracted core"):
                datasheet.check_netlist(run, "cmp", "tt")
            self.assertEqual(datasheet.check_netlist(run, "shaper", "tt"), "extracted core")
            with self.assertRaisesRegex(datasheet.DatasheetError, "cells.spice: no such file"):
                datasheet.check_netlist(run, "loop", "tt")


class Sine(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.sine = datasheet.analyse_sine(os.path.join(CASES, "datasheet_sine.dat"), 1.2)

    def expected_peaks(self):
        b2 = SINE_AMPLITUDE * 10 ** (SINE_H2_DBC / 20)
        b3 = SINE_AMPLITUDE * 10 ** (SINE_H3_DBC / 20)
        wave = [SINE_AMPLITUDE * math.sin(phase) + b2 * math.cos(2 * phase) + b3 * math.sin(3 * phase)
                for phase in (2 * math.pi * k / 20000 for k in range(20000))]
        return max(wave), -min(wave)

    def test_edges(self):
        self.assertAlmostEqual(self.sine["enable"] * 1e6, 20.0, delta=0.5)
        self.assertAlmostEqual(self.sine["disable"] * 1e6, 1050.0, delta=0.5)

    def test_frequency(self):
        self.assertAlmostEqual(self.sine["frequency"] / SINE_FREQUENCY, 1.0, delta=0.002)
        self.assertGreaterEqual(self.sine["periods"], datasheet.MIN_PERIODS)

    def test_harmonics(self):
        self.assertAlmostEqual(self.sine["harmonics"][2], SINE_H2_DBC, delta=0.5)
        self.assertAlmostEqual(self.sine["harmonics"][3], SINE_H3_DBC, delta=0.5)
        self.assertLess(self.sine["harmonics"][4], -80)
        total = 10 * math.log10(10 ** (SINE_H2_DBC / 10) + 10 ** (SINE_H3_DBC / 10))
        self.assertAlmostEqual(self.sine["thd"], total, delta=0.5)

    def test_peaks_by_sign(self):
        positive, negative = self.expected_peaks()
        self.assertNotAlmostEqual(positive, negative, delta=0.02 * positive)
        self.assertAlmostEqual(self.sine["peak_positive"] / positive, 1.0, delta=0.01)
        self.assertAlmostEqual(self.sine["peak_negative"] / negative, 1.0, delta=0.01)
        self.assertAlmostEqual(self.sine["offset"] / SINE_OFFSET, 1.0, delta=0.1)

    def test_ramp(self):
        ramp = datasheet.analyse_sine(os.path.join(CASES, "datasheet_ramp.dat"), 1.2, datasheet.RAMP_LEVEL,
                                      datasheet.RAMP_FINAL_SHARE, datasheet.RAMP_PERIODS)
        self.assertAlmostEqual(ramp["enable"] * 1e6, 9.0, delta=0.5)
        self.assertIsNone(ramp["disable"])
        self.assertGreater(ramp["first"], 400e-6)
        self.assertAlmostEqual(ramp["frequency"] / SINE_FREQUENCY, 1.0, delta=0.002)
        self.assertAlmostEqual(ramp["peak_positive"] / SINE_AMPLITUDE, 1.0, delta=0.01)
        self.assertAlmostEqual(ramp["peak_negative"] / SINE_AMPLITUDE, 1.0, delta=0.01)

    def test_bad_records(self):
        for case, message in (("absent.dat", "no such file"), ("garbled.dat", "not a number"),
                              ("seven_columns.dat", "7 columns"), ("short.dat", "samples, at least"),
                              ("flat.dat", "whole periods"), ("empty.dat", "0 samples")):
            with self.subTest(case=case):
                with self.assertRaisesRegex(datasheet.DatasheetError, message):
                    datasheet.analyse_sine(os.path.join(CASES, case), 1.2)


class Plots(unittest.TestCase):

    def check_png(self, path):
        self.assertTrue(os.path.isfile(path), path)
        self.assertLess(os.path.getsize(path), datasheet.MAX_PNG_BYTES)
        with Image.open(path) as image:
            self.assertEqual(image.size, (800, 500))
            self.assertEqual(image.text.get("Description"), f"Generated by scripts/datasheet.py from {NAME}")

    def test_figures(self):
        with tempfile.TemporaryDirectory() as base:
            folder = RunFolder(base)
            folder.bench("sine", "tt", sine="datasheet_sine.dat")
            folder.bench("startup", "tt", sine="datasheet_ramp.dat", record="startup_ramp.dat",
                         post={"start_ramp_us": 240.0})
            out = os.path.join(base, "plots")
            code, text = run_script("figures", "--run", folder.folder, "--name", NAME, "--out", out)
            self.assertEqual(code, 0, text)
            self.assertIn("datasheet: reading", text)
            for name in ("sine_tt.png", "spectrum_tt.png", "wake_tt.png", "startup_tt.png"):
                self.check_png(os.path.join(out, name))

    def test_figures_without_record(self):
        with tempfile.TemporaryDirectory() as base:
            folder = RunFolder(base)
            folder.bench("sine", "tt")
            code, text = run_script("figures", "--run", folder.folder, "--name", NAME, "--out", base)
            self.assertNotEqual(code, 0)
            self.assertIn("sine.dat: no such file", text)

    def test_figures_without_ramp(self):
        with tempfile.TemporaryDirectory() as base:
            folder = RunFolder(base)
            folder.bench("sine", "tt", sine="datasheet_sine.dat")
            folder.bench("startup", "tt")
            code, text = run_script("figures", "--run", folder.folder, "--name", NAME, "--out", base)
            self.assertNotEqual(code, 0)
            self.assertIn("startup_ramp.dat: no such file", text)

    def test_model(self):
        with tempfile.TemporaryDirectory() as out:
            code, text = run_script("model", "--sweep", os.path.join(CASES, "datasheet_sweep.csv"),
                                    "--name", NAME, "--out", out)
            self.assertEqual(code, 0, text)
            self.assertIn("5 supply points", text)
            self.assertIn("4 temperature points", text)
            for name in ("model_supply.png", "model_temperature.png"):
                self.check_png(os.path.join(out, name))

    def test_bad_sweeps(self):
        for case, message in (("datasheet_absent.csv", "no such file"),
                              ("datasheet_sweep_short.csv", "2 points in the supply sweep"),
                              ("datasheet_sweep_columns.csv", "no column thd_dbc"),
                              ("datasheet_sweep_garbled.csv", "line 4: \"n/a\" is not a number"),
                              ("datasheet_sweep_repeated.csv", "the supply sweep repeats a point")):
            with self.subTest(case=case), tempfile.TemporaryDirectory() as out:
                code, text = run_script("model", "--sweep", os.path.join(CASES, case), "--name", NAME,
                                        "--out", out)
                self.assertNotEqual(code, 0)
                self.assertIn(message, text)
                self.assertEqual(os.listdir(out), [])


class Table(unittest.TestCase):

    def make(self, base, **options):
        folder = RunFolder(base, **options)
        # H2 and H3 at the corners, the lowest first in one and last in the other
        for corner, h2, h3 in zip(CORNERS, (-44.8, -47.4, -39.9, -42.0, -45.0), (-34.0, -36.4, -35.0, -38.0, -39.6)):
            folder.bench("sine", corner, post={"h2_dbc": h2, "h3_dbc": h3})
        folder.bench("sine", "tt sample 1")
        folder.bench("powerdown", "tt")
        doc = os.path.join(base, "datasheet.md")
        with open(doc, "w") as handle:
            handle.write(MARKED)
        return folder, doc

    def table(self, base, **options):
        folder, doc = self.make(base, **options)
        code, text = run_script("table", "--run", folder.folder, "--name", NAME, "--doc", doc)
        self.assertEqual(code, 0, text)
        with open(doc) as handle:
            return handle.read()

    def test_corners(self):
        with tempfile.TemporaryDirectory() as base:
            text = self.table(base)
        self.assertIn(f"sign-off run {NAME}", text)
        frequency = table_row(text, "Output frequency")
        self.assertEqual(frequency[1:5], ["8.1", "9.5", "10.8", "kHz"])
        self.assertEqual(frequency[6:], ["sine bench, extracted core", "met"])
        peak = table_row(text, "Peak output current")
        self.assertEqual(peak[1:4], ["34.4", "38.5", "40.2"])
        h2 = table_row(text, "H2 of the output current")
        self.assertEqual(h2[1:4], ["-47.4", "-44.8", "-39.9"])
        h3 = table_row(text, "H3 of the output current")
        self.assertEqual(h3[1:4], ["-39.6", "-34", "-34"])
        thd = table_row(text, "THD of the output current")
        self.assertEqual(thd[1:4], ["-36.3", "-35.5", "-32.7"])
        self.assertEqual(thd[-1], "met, stretch missed")
        self.assertEqual(table_row(text, "Supply voltage")[1:5], ["1.08", "1.2", "1.32", "V"])
        self.assertEqual(table_row(text, "Temperature")[1:5], ["0", "27", "70", "C"])

    def test_not_measured(self):
        with tempfile.TemporaryDirectory() as base:
            text = self.table(base)
        model = table_row(text, "Model amplitude against the transistors")
        self.assertEqual(model[1:4], ["not measured"] * 3)
        self.assertEqual(model[6:], ["model bench, model", "not measured"])
        startup = table_row(text, "Start-up, supply ramp with en high to within 5%")
        self.assertEqual(startup[1:4], ["not measured"] * 3)
        self.assertEqual(startup[6], "startup bench, extracted core")
        loop = table_row(text, "Reference loop phase margin, 0 pF and 3 pF on iref")
        self.assertEqual(loop[6:], ["bias_loop bench, schematic", "not measured"])
        for line in text.splitlines():
            cells = [field.strip() for field in line.strip("|").split("|")]
            if line.startswith("| ") and len(cells) >= 8 and cells[0] != "Parameter":
                self.assertTrue(all(cells[1:4]), line)

    def test_samples(self):
        with tempfile.TemporaryDirectory() as base:
            text = self.table(base)
        samples = text.split("mismatch samples at tt")[1]
        thd = table_row(samples, "THD of the output current")
        self.assertEqual(thd[1], "-35.5")
        self.assertEqual(thd[3], "-23.4")
        self.assertEqual(thd[-1], "missed")
        peak = table_row(samples, "Peak output current")
        self.assertEqual(peak[1], "36")
        self.assertEqual(peak[3], "43.5")
        self.assertEqual(peak[4], f"{statistics_stdev([44.0 - 0.5 * n for n in range(1, 17)]):.4g}")
        frequency = table_row(samples, "Output frequency")
        self.assertEqual(frequency[1:5], ["not measured"] * 4)

    def test_misses(self):
        with tempfile.TemporaryDirectory() as base:
            text = self.table(base)
        misses = text.split("misses begin")[1]
        self.assertEqual(table_row(misses, "THD of the output current")[1:],
                         ["corners", "met, stretch missed", "-32.7 dBc (at most -34) at ss_cold"])
        samples = misses.split("| THD of the output current | corners")[1]
        self.assertEqual(table_row(samples, "THD of the output current")[1:],
                         ["samples", "missed", "-23.4 dBc (at most -28) at tt sample 8"])
        self.assertEqual(table_row(misses, "Model amplitude against the transistors")[1:3],
                         ["corners", "not measured"])
        self.assertEqual(table_row(misses, "Unknown outputs after reset")[1:3], ["corners", "not measured"])
        self.assertNotIn("| Peak output current |", misses)

    def test_bad_inputs(self):
        for options, message in (({"values": None}, "values.csv: no such file"),
                                 ({"report": None}, "report.json: no such file"),
                                 ({"values": "datasheet_values_garbled.csv"}, "line 4: \"fast\" is not a number")):
            with self.subTest(options=options), tempfile.TemporaryDirectory() as base:
                folder, doc = self.make(base, **options)
                code, text = run_script("table", "--run", folder.folder, "--name", NAME, "--doc", doc)
                self.assertNotEqual(code, 0)
                self.assertIn(message, text)
                with open(doc) as handle:
                    self.assertEqual(handle.read(), MARKED)

    def test_markers(self):
        with tempfile.TemporaryDirectory() as base:
            folder, doc = self.make(base)
            with open(doc, "w") as handle:
                handle.write(MARKED.replace("<!-- misses end -->\n", ""))
            code, text = run_script("table", "--run", folder.folder, "--name", NAME, "--doc", doc)
            self.assertNotEqual(code, 0)
            self.assertIn("needs exactly one pair of misses markers", text)


def statistics_stdev(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


if __name__ == "__main__":
    unittest.main(verbosity=2)
