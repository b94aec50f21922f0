#!/usr/bin/env python3
# Tests of the layout rule scripts

import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TOOLS = os.path.join(ROOT, "tools", "layout")

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "TM2": (134, 0)}


def draw(path, shapes):
    """Write a one-cell layout from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)
    return path


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 0.3), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 0.4), (CONT, x + 0.1, y + 0.07, x + 0.26, y + 0.23)]


def nplus(x, y):
    return [(ACTIV, x, y, x + 1, y + 0.3)]


def pair(layer, width, space, run, other=0.2):
    """A line of the given width and a thin neighbour beside it over a run."""
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + other)]


class RuleScripts(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, script, shapes=None, path=None):
        if path is None:
            path = draw(os.path.join(self.folder.name, "case.gds"), shapes)
        result = subprocess.run([sys.executable, os.path.join(TOOLS, script), path],
                                capture_output=True, text=True)
        return result.returncode, result.stdout + result.stderr

    def assert_passes(self, script, shapes):
        code, text = self.run_script(script, shapes)
        self.assertEqual(code, 0, text)

    def assert_fails(self, script, shapes, rule):
        code, text = self.run_script(script, shapes)
        self.assertEqual(code, 1, text)
        self.assertIn(rule, text)

    # Latch-up
    def test_latchup_near_tie_passes(self):
        self.assert_passes("latchup.py", tie(0, 0) + nplus(18, 0))

    def test_latchup_far_from_tie_fails(self):
        self.assert_fails("latchup.py", tie(0, 0) + nplus(22, 0), "LU.b")

    def test_latchup_no_tie_fails(self):
        self.assert_fails("latchup.py", nplus(0, 0), "LU.b")

    def test_latchup_uncontacted_tie_fails(self):
        shapes = [shape for shape in tie(0, 0) if shape[0] != CONT] + nplus(5, 0)
        self.assert_fails("latchup.py", shapes, "LU.b")

    def test_latchup_inside_nwell_passes(self):
        self.assert_passes("latchup.py", tie(0, 0) + nplus(40, 0) + [(NWELL, 39, -1, 42, 1.3)])

    # Wide-metal spacing, narrow lines and short runs are left alone
    def test_widespace_clean_passes(self):
        shapes = pair(METAL[1], 0.4, 0.22, 2.0)
        shapes += [(METAL[2], 0, 10, 2, 10.3), (METAL[2], 0, 10.51, 2, 10.71)]
        shapes += [(METAL[3], 0, 20, 1.0, 20.5), (METAL[3], 0, 20.72, 1.0, 20.92)]
        self.assert_passes("widespace.py", shapes)

    def test_widespace_metal1(self):
        self.assert_fails("widespace.py", pair(METAL[1], 0.4, 0.2, 2.0), "M1.e")

    def test_widespace_metal1_notch(self):
        shapes = [(METAL[1], 0, 0, 3, 0.4), (METAL[1], 0, 0.6, 3, 0.8), (METAL[1], 2.8, 0, 3, 0.8)]
        self.assert_fails("widespace.py", shapes, "M1.e")

    def test_widespace_metal2_to_5(self):
        for level in (2, 3, 4, 5):
            with self.subTest(metal=level):
                self.assert_fails("widespace.py", pair(METAL[level], 0.5, 0.22, 1.5), f"M{level}.e")

    def test_widespace_very_wide(self):
        for level in (1, 2, 3, 4, 5):
            with self.subTest(metal=level):
                self.assert_fails("widespace.py", pair(METAL[level], 11.0, 0.5, 12.0), f"M{level}.f")

    def test_widespace_topmetal2(self):
        self.assert_fails("widespace.py", pair(METAL["TM2"], 6.0, 4.0, 60.0, 2.0), "TM2.bR")

    def test_widespace_topmetal2_short_run_passes(self):
        self.assert_passes("widespace.py", pair(METAL["TM2"], 6.0, 4.0, 40.0, 2.0))

    # A layout that cannot be read fails
    def test_missing_layout_fails(self):
        for script in ("latchup.py", "widespace.py"):
            with self.subTest(script=script):
                code, text = self.run_script(script, path=os.path.join(self.folder.name, "absent.gds"))
                self.assertNotEqual(code, 0, text)

    def test_unreadable_layout_fails(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "w") as garbled:
            garbled.write("not a layout\n")
        for script in ("latchup.py", "widespace.py"):
            with self.subTest(script=script):
                code, text = self.run_script(script, path=path)
                self.assertNotEqual(code, 0, text)

    def test_empty_layout_fails(self):
        path = draw(os.path.join(self.folder.name, "empty.gds"), [])
        for script in ("latchup.py", "widespace.py"):
            with self.subTest(script=script):
                code, text = self.run_script(script, path=path)
                self.assertNotEqual(code, 0, text)


if __name__ == "__main__":
    unittest.main(verbosity=2)
