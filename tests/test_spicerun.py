import os
import pathlib
import tempfile
import unittest
from unittest import mock

from benches import spicerun


class Includes(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.header = self.folder / "header.spice"
        self.header.write_text("* corner\n")
        self.netlist = self.folder / "cells.spice"
        env = {"SIGNOFF_HEADER": str(self.header), "SIGNOFF_NETLIST": str(self.netlist),
               "SIGNOFF_DIR": str(self.folder), "SIGNOFF_VDD": "1.8"}
        with mock.patch.dict(os.environ, env):
            self.corner = spicerun.Corner()

    def tearDown(self):
        for path in self.folder.iterdir():
            path.unlink()
        self.folder.rmdir()

    def test_schematic_levels_when_no_cell_supplies_them(self):
        self.netlist.write_text(".subckt sd_latch a b\n.ends\n")
        lines = spicerun.includes(self.corner)
        self.assertTrue(any(line.endswith('prescaler.spice"') for line in lines))
        self.assertTrue(any(line.endswith('pscount.spice"') for line in lines))

    def test_extracted_prescaler_replaces_its_schematic_level(self):
        self.netlist.write_text(".SUBCKT prescaler VDD VSS ck ckb mc load_sel nbias pclk\n.ends\n")
        lines = spicerun.includes(self.corner)
        self.assertFalse(any(line.endswith('prescaler.spice"') for line in lines))
        self.assertTrue(any(line.endswith('pscount.spice"') for line in lines))
        self.assertEqual(lines[:2], [f'.include "{self.header}"', f'.include "{self.netlist}"'])


if __name__ == "__main__":
    unittest.main()
