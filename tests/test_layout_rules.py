#!/usr/bin/env python3
# Layout rule check tests

import os
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "scripts", "layout_rules.py")

# Layer numbers from the kit's sg13g2.lyp, written here on their own so that
# the script's look-up is checked against them
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "unchecked": (200, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
RULES = (["LU.b"] + [f"M{n}.e" for n in range(1, 6)] + [f"M{n}.f" for n in range(1, 6)]
         + ["TM2.bR"])
TOLERANCE = 0.002


def short(metal):
    return "TM2" if metal == "TopMetal2" else "M" + metal[-1]


class LayoutCase(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="rutsine_rules_")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def write(self, name, shapes, cells=("TOP",)):
        # Write boxes in um as {layer: [(left, bottom, right, top), ...]} into the first cell
        layout = db.Layout()
        layout.dbu = 0.001
        created = [layout.create_cell(cell_name) for cell_name in cells]
        for key, boxes in shapes.items():
            index = layout.layer(*LAYERS[key])
            for box in boxes:
                created[0].shapes(index).insert(db.DBox(*box))
        path = self.path(name)
        layout.write(path)
        return path

    def run_script(self, path, *options, environment=None):
        result = subprocess.run([sys.executable, SCRIPT, path, *options], capture_output=True,
                                text=True, env=environment)
        counts = {}
        for line in result.stdout.splitlines():
            match = re.match(r"^(\S+) violations = (\d+) worst_um = (\S+)$", line)
            if match:
                counts[match.group(1)] = (int(match.group(2)), float(match.group(3))
                                          if match.group(3) != "none" else None)
        return result, counts

    def check(self, path, expected, worst=None, *options):
        # Expect the given counts on their rules, no other violation, and the matching exit code
        result, counts = self.run_script(path, *options)
        message = result.stdout + result.stderr
        self.assertEqual(list(counts), RULES, message)
        for rule in RULES:
            self.assertEqual(counts[rule][0], expected.get(rule, 0), f"{rule}\n{message}")
        self.assertEqual(result.returncode, 1 if any(expected.values()) else 0, message)
        for rule, value in (worst or {}).items():
            if value is None or value == float("inf"):
                self.assertEqual(counts[rule][1], value, f"{rule}\n{message}")
            else:
                self.assertAlmostEqual(counts[rule][1], value, delta=TOLERANCE, msg=f"{rule}\n{message}")
        locations = [line for line in result.stdout.splitlines() if line.startswith("  ")]
        self.assertEqual(len(locations), sum(expected.values()), message)
        return result

    def fails(self, path, pattern, *options, environment=None):
        result, counts = self.run_script(path, *options, environment=environment)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, pattern)


class Inputs(LayoutCase):

    def test_missing_file(self):
        """a missing file fails"""
        self.fails(self.path("absent.gds"), r"no such file .*absent\.gds")

    def test_garbled_file(self):
        """a file that is not GDS fails"""
        path = self.path("garbled.gds")
        with open(path, "w") as handle:
            handle.write("this is a netlist, not a layout\n" * 20)
        self.fails(path, r"cannot read .*garbled\.gds")

    def test_truncated_file(self):
        """a GDS cut short fails"""
        whole = self.write("whole.gds", {"Metal1": [(0, 0, 1, 1)] * 50})
        with open(whole, "rb") as handle:
            data = handle.read()
        path = self.path("truncated.gds")
        with open(path, "wb") as handle:
            handle.write(data[:len(data) // 2])
        self.fails(path, r"cannot read .*truncated\.gds")

    def test_empty_layout(self):
        """a top cell without shapes fails"""
        self.fails(self.write("empty.gds", {}), r"cell TOP .* is empty")

    def test_no_cell(self):
        """a layout without cells fails"""
        self.fails(self.write("no_cell.gds", {}, cells=()), r"holds no cell")

    def test_unchecked_layers(self):
        """shapes only on layers that no rule reads fail"""
        path = self.write("unchecked.gds", {"unchecked": [(0, 0, 1, 1)]})
        self.fails(path, r"no shapes on the checked layers")

    def test_missing_top_cell(self):
        """a top cell that is not in the file fails"""
        path = self.write("top.gds", {"Metal1": [(0, 0, 1, 1)]})
        self.fails(path, r"has no cell CORE", "--top", "CORE")

    def test_several_top_cells(self):
        """several top cells need --top, and --top picks one"""
        path = self.write("tops.gds", {"Metal1": [(0, 0, 1, 1)]}, cells=("TOP", "SPARE"))
        self.fails(path, r"several top cells \(SPARE, TOP\)")
        self.check(path, {}, None, "--top", "TOP")

    def test_wrong_kit(self):
        """a kit without the layer properties file fails"""
        path = self.write("kit.gds", {"Metal1": [(0, 0, 1, 1)]})
        environment = dict(os.environ, PDK_ROOT=self.path("nokit"))
        self.fails(path, r"no layer properties file .*nokit", environment=environment)

    def test_kit_unset(self):
        """an unset PDK_ROOT fails"""
        path = self.write("unset.gds", {"Metal1": [(0, 0, 1, 1)]})
        environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        self.fails(path, r"PDK_ROOT is not set", environment=environment)

    def test_rule_lines(self):
        """one line a rule, in table order"""
        result = self.check(self.write("lines.gds", {"Metal1": [(0, 0, 1, 1)]}), {})
        names = [line.split()[0] for line in result.stdout.splitlines()]
        self.assertEqual(names, RULES)


class Latchup(LayoutCase):

    TIE = (0.0, 0.0, 1.0, 1.0)

    def tied(self, name, nplus, extra=None):
        # Write a 1 um tie at the origin and N+ boxes beside it
        shapes = {"Activ": [self.TIE] + nplus, "pSD": [(-0.2, -0.2, 1.2, 1.2)]}
        for key, boxes in (extra or {}).items():
            shapes.setdefault(key, []).extend(boxes)
        return self.write(name, shapes)

    def test_within(self):
        """N+ whose far edge is 19.5 um from the tie passes"""
        path = self.tied("lu_within.gds", [(18.5, 0.0, 20.5, 1.0)])
        self.check(path, {}, {"LU.b": 19.5})

    def test_beyond(self):
        """N+ whose far edge is 20.5 um from the tie fails once"""
        path = self.tied("lu_beyond.gds", [(19.5, 0.0, 21.5, 1.0)])
        self.check(path, {"LU.b": 1}, {"LU.b": 20.5})

    def test_diagonal(self):
        """distance is Euclidean, 19.5 um on a diagonal passes and 20.5 um fails"""
        within = 1.0 + 19.5 / 2 ** 0.5
        beyond = 1.0 + 20.5 / 2 ** 0.5
        self.check(self.tied("lu_diagonal_within.gds", [(within - 1, within - 1, within, within)]),
                   {}, {"LU.b": 19.5})
        self.check(self.tied("lu_diagonal_beyond.gds", [(beyond - 1, beyond - 1, beyond, beyond)]),
                   {"LU.b": 1}, {"LU.b": 20.5})

    def test_long_strip(self):
        """a strip that starts near the tie and ends 20.5 um away fails"""
        path = self.tied("lu_strip.gds", [(3.0, 0.0, 21.5, 1.0)])
        self.check(path, {"LU.b": 1}, {"LU.b": 20.5})

    def test_nwell(self):
        """N+ inside NWell does not count"""
        path = self.tied("lu_nwell.gds", [(40.0, 0.0, 42.0, 1.0)], {"NWell": [(39.0, -1.0, 43.0, 2.0)]})
        self.check(path, {}, {"LU.b": None})

    def test_pwell_block(self):
        """N+ under PWell:block does not count"""
        path = self.tied("lu_block.gds", [(40.0, 0.0, 42.0, 1.0)],
                         {"PWell.block": [(39.0, -1.0, 43.0, 2.0)]})
        self.check(path, {}, {"LU.b": None})

    def test_nsd_block(self):
        """Activ under nSD:block is not N+"""
        path = self.tied("lu_nsd_block.gds", [(40.0, 0.0, 42.0, 1.0)],
                         {"nSD.block": [(39.0, -1.0, 43.0, 2.0)]})
        self.check(path, {}, {"LU.b": None})

    def test_pplus_in_nwell(self):
        """P+ inside NWell is no tie"""
        extra = {"Activ": [(35.0, 0.0, 36.0, 1.0)], "pSD": [(34.8, -0.2, 36.2, 1.2)],
                 "NWell": [(34.0, -1.0, 37.0, 2.0)]}
        path = self.tied("lu_pplus.gds", [(28.0, 0.0, 30.0, 1.0)], extra)
        self.check(path, {"LU.b": 1}, {"LU.b": 29.0})

    def test_no_tie(self):
        """N+ without any tie fails"""
        path = self.write("lu_no_tie.gds", {"Activ": [(0.0, 0.0, 2.0, 1.0)]})
        self.check(path, {"LU.b": 1}, {"LU.b": float("inf")})


class Spacing(LayoutCase):

    def pair(self, name, metal, width, space, neighbour, run, length=None, extra=None):
        # Write a line of the given width and a neighbour beside it over the run
        length = length or run + 2.0
        shapes = {metal: [(0.0, 0.0, width, length),
                          (width + space, 1.0, width + space + neighbour, 1.0 + run)]}
        shapes.update(extra or {})
        return self.write(name, shapes)

    def test_metal1_wide(self):
        """Metal1 beside a 0.4 um line fails at 0.21 um and passes at 0.23 um"""
        self.check(self.pair("m1_close.gds", "Metal1", 0.4, 0.21, 0.2, 2.0), {"M1.e": 1}, {"M1.e": 0.21})
        self.check(self.pair("m1_clear.gds", "Metal1", 0.4, 0.23, 0.2, 2.0), {}, {"M1.e": 0.23})

    def test_metal1_narrow(self):
        """a 0.3 um Metal1 line is not wide"""
        self.check(self.pair("m1_narrow.gds", "Metal1", 0.3, 0.21, 0.2, 2.0), {}, {"M1.e": None})

    def test_metal1_short_run(self):
        """a 1 um run on Metal1 is not counted"""
        self.check(self.pair("m1_short.gds", "Metal1", 0.4, 0.21, 0.2, 1.0), {}, {"M1.e": None})

    def test_metal1_both_wide(self):
        """two wide Metal1 lines too close count once"""
        self.check(self.pair("m1_both.gds", "Metal1", 0.4, 0.21, 0.4, 2.0), {"M1.e": 1}, {"M1.e": 0.21})

    def metal_n_wide(self, metal):
        """{metal} beside a 0.45 um line fails at 0.23 um and passes at 0.25 um"""
        rule = short(metal) + ".e"
        self.check(self.pair("close.gds", metal, 0.45, 0.23, 0.25, 2.0), {rule: 1}, {rule: 0.23})
        self.check(self.pair("clear.gds", metal, 0.45, 0.25, 0.25, 2.0), {}, {rule: 0.25})

    def metal_n_narrow(self, metal):
        """a 0.39 um line on {metal} is not wide"""
        self.check(self.pair("narrow.gds", metal, 0.39, 0.23, 0.25, 2.0), {}, {short(metal) + ".e": None})

    def very_wide(self, metal):
        """{metal} beside a 10.5 um line over 12 um fails at 0.59 um and passes at 0.61 um"""
        rule = short(metal) + ".f"
        self.check(self.pair("f_close.gds", metal, 10.5, 0.59, 0.5, 12.0), {rule: 1}, {rule: 0.59})
        self.check(self.pair("f_clear.gds", metal, 10.5, 0.61, 0.5, 12.0), {}, {rule: 0.61})

    def very_wide_short_run(self, metal):
        """a 10 um run beside a 10.5 um line on {metal} is not counted"""
        self.check(self.pair("f_short.gds", metal, 10.5, 0.59, 0.5, 10.0), {}, {short(metal) + ".f": None})

    def very_wide_narrow(self, metal):
        """a 10 um line on {metal} is not very wide"""
        self.check(self.pair("f_narrow.gds", metal, 10.0, 0.59, 0.5, 12.0), {}, {short(metal) + ".f": None})

    def test_topmetal2(self):
        """TopMetal2 beside a 5.5 um line over 60 um fails at 4.9 um and passes at 5.1 um"""
        self.check(self.pair("tm2_close.gds", "TopMetal2", 5.5, 4.9, 2.0, 60.0), {"TM2.bR": 1},
                   {"TM2.bR": 4.9})
        self.check(self.pair("tm2_clear.gds", "TopMetal2", 5.5, 5.1, 2.0, 60.0), {}, {"TM2.bR": 5.1})

    def test_topmetal2_short_run(self):
        """a 50 um run on TopMetal2 is not counted"""
        self.check(self.pair("tm2_short.gds", "TopMetal2", 5.5, 4.9, 2.0, 50.0), {}, {"TM2.bR": None})

    def test_topmetal2_narrow(self):
        """a 5 um TopMetal2 line is not wide"""
        self.check(self.pair("tm2_narrow.gds", "TopMetal2", 5.0, 4.9, 2.0, 60.0), {}, {"TM2.bR": None})

    def test_topmetal2_inductor(self):
        """a wide TopMetal2 line under IND is not counted"""
        path = self.pair("tm2_ind.gds", "TopMetal2", 5.5, 4.9, 2.0, 60.0,
                         extra={"IND": [(-1.0, -1.0, 6.0, 63.0)]})
        self.check(path, {}, {"TM2.bR": None})

    def test_all_at_once(self):
        """violations on several layers are all counted in one run"""
        shapes = {"Metal1": [(0.0, 0.0, 0.4, 4.0), (0.61, 1.0, 0.81, 3.0)],
                  "Metal3": [(0.0, 0.0, 0.45, 4.0), (0.68, 1.0, 0.93, 3.0),
                             (0.0, 10.0, 0.45, 14.0), (0.68, 11.0, 0.93, 13.0)],
                  "Activ": [(0.0, 20.0, 1.0, 21.0), (30.0, 20.0, 31.0, 21.0)],
                  "pSD": [(-0.2, 19.8, 1.2, 21.2)]}
        self.check(self.write("several.gds", shapes), {"LU.b": 1, "M1.e": 1, "M3.e": 2},
                   {"LU.b": 30.0, "M1.e": 0.21, "M3.e": 0.23})


def add_layer_tests(case, metals):
    # Add one test a layer, so that every layer counts on its own
    for metal in metals:
        def test(self, metal=metal):
            case(self, metal)
        test.__doc__ = case.__doc__.format(metal=metal)
        setattr(Spacing, f"test_{case.__name__}_{metal.lower()}", test)


add_layer_tests(Spacing.metal_n_wide, METALS[1:])
add_layer_tests(Spacing.metal_n_narrow, METALS[1:])
add_layer_tests(Spacing.very_wide, METALS)
add_layer_tests(Spacing.very_wide_short_run, METALS)
add_layer_tests(Spacing.very_wide_narrow, METALS)


if __name__ == "__main__":
    unittest.main(verbosity=2)
