import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "extblock.py")


def resistor_gds(path, with_marker=True, beside=None):
    """One stripe 1 um wide at x = 0, and another at x = beside (dbu)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    poly = layout.layer(5, 0)
    for x in [0] + ([beside] if beside is not None else []):
        top.shapes(poly).insert(db.Box(x - 500, 6000, x + 500, 6430))
        top.shapes(poly).insert(db.Box(x - 500, -6430, x + 500, -6000))
        if with_marker:
            top.shapes(layout.layer(128, 0)).insert(db.Box(x - 500, -6000, x + 500, 6000))
    top.shapes(poly).insert(db.Box(5000, 0, 5130, 2000))
    layout.write(path)


def run(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


class ExtBlockTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "cell.gds")

    def tearDown(self):
        self.folder.cleanup()

    # The region reads its shapes from the layout, and with klayout 0.30.8
    # even its merged copy does, so the layout lives as long as the test.
    def extblock(self):
        self.layout = db.Layout()
        self.layout.read(self.path)
        return db.Region(self.layout.top_cell().begin_shapes_rec(self.layout.layer(111, 0))).merged()

    def test_encloses_body_and_heads_by_0_18(self):
        resistor_gds(self.path)
        self.assertEqual(run(self.path).returncode, 0)
        region = self.extblock()
        self.assertEqual(region.count(), 1)
        self.assertEqual(region.bbox(), db.Box(-680, -6610, 680, 6610))

    def test_leaves_a_gate_alone(self):
        resistor_gds(self.path)
        self.assertEqual(run(self.path).returncode, 0)
        gate = db.Region(db.Box(5000, 0, 5130, 2000))
        self.assertTrue((self.extblock() & gate).is_empty())

    # each block reaches 680 past its stripe's centre, so stripes 1670 apart
    # leave the least space of 0.31 um between their blocks
    def test_joins_blocks_closer_than_the_least_space(self):
        resistor_gds(self.path, beside=1665)
        self.assertEqual(run(self.path).returncode, 0)
        region = self.extblock()
        self.assertEqual(region.count(), 1)
        self.assertEqual(region.bbox(), db.Box(-680, -6610, 2345, 6610))

    def test_keeps_blocks_at_the_least_space_apart(self):
        resistor_gds(self.path, beside=1670)
        self.assertEqual(run(self.path).returncode, 0)
        self.assertEqual(self.extblock().count(), 2)

    def test_no_resistor_no_marker(self):
        resistor_gds(self.path, with_marker=False)
        with open(self.path, "rb") as handle:
            before = handle.read()
        result = run(self.path)
        self.assertEqual(result.returncode, 0)
        self.assertIn("no rppd", result.stdout)
        with open(self.path, "rb") as handle:
            self.assertEqual(handle.read(), before)
        self.assertTrue(self.extblock().is_empty())

    def test_missing_file_fails(self):
        self.assertNotEqual(run(self.path).returncode, 0)

    def test_garbled_file_fails(self):
        with open(self.path, "w") as handle:
            handle.write("not a layout\n")
        self.assertNotEqual(run(self.path).returncode, 0)


if __name__ == "__main__":
    unittest.main()
