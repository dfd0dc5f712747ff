"""Tests of the loop-gain bench (benches/loop_gain.py and the measurement lines of benches/oneshot_loop.sp)."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop_gain  # noqa: E402

COMMAND = [sys.executable, str(ROOT / "benches" / "loop_gain.py"), "oneshot", "XM7", "g", "benches/oneshot_loop.sp"]

# a stand-in cell whose replica loop is known: gb -> gain A -> nm -> 1 kOhm -> g, with 1 MOhm at the gate, so
# T = -A x 1M/(1M + 1k): a positive loop of |T| = 0.0999 (-20.01 dB) for A = 0.1
CELL = """.subckt oneshot VIN VOUT GND VREF en go ton
XM7 nm g x x probe
r1 nm g 1k
vrt rt 0 1.9
vx x 0 1.85
rton ton 0 1k
.ends
"""
# the stand-in for M7, given in the header as a kit device would be
PROBE = """.subckt probe d gate s b
rl gate 0 1meg
e1 d 0 gate 0 {gain}
.ends
"""


def run_bench(gain):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        netlist = folder / "cells.spice"
        netlist.write_text(CELL)
        header = folder / "header.spice"
        header.write_text(f".include {ROOT / 'build' / 'models_tt.spice'}\n" + PROBE.replace("{gain}", repr(gain)))
        env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                   SIGNOFF_DIR=str(folder / "run"), SIGNOFF_VDD="3.3")
        out = subprocess.run(COMMAND, env=env, capture_output=True, text=True, timeout=300)
    figures = dict(line.split(" = ") for line in out.stdout.splitlines() if " = " in line)
    return out.returncode, {name: float(value) for name, value in figures.items()}


class OpenCell(unittest.TestCase):
    def test_cut_at_m7(self):
        text = loop_gain.open_cell(CELL)
        self.assertIn(".subckt oneshot_open VIN VOUT GND VREF en go ton g gb", text)
        self.assertIn("XM7 nm gb x x probe", text)
        self.assertNotIn("rl gate", text)

    def test_net_already_a_port(self):
        text = loop_gain.open_cell(CELL.replace("XM7 nm g x x probe", "XM7 nm ton x x probe"), device="XM7", net="ton")
        self.assertIn(".subckt oneshot_open VIN VOUT GND VREF en go ton tonb", text)

    def test_missing_or_moved_m7_fails(self):
        with self.assertRaises(SystemExit):
            loop_gain.open_cell(CELL.replace("XM7 nm g x x probe", "XM8 nm g x x probe"))
        with self.assertRaises(SystemExit):
            loop_gain.open_cell(CELL.replace("XM7 nm g x x probe", "XM7 nm h x x probe"))

    def test_units_by_drain_and_source(self):
        # an extracted cell: M7 as two units, one with drain and source swapped, and a device on g elsewhere
        units = CELL.replace("XM7 nm g x x probe", "X3 nm g x x probe\nX9 x g nm x probe\nX4 nm g y x probe")
        text = loop_gain.open_cell(units, device="nm:x")
        self.assertIn("X3 nm gb x x probe", text)
        self.assertIn("X9 x gb nm x probe", text)
        self.assertIn("X4 nm g y x probe", text)
        with self.assertRaises(SystemExit):
            loop_gain.open_cell(units, device="nm:z")
        named = loop_gain.open_cell(units, device="X3")
        self.assertIn("X3 nm gb x x probe", named)
        self.assertIn("X9 x g nm x probe", named)


class Margin(unittest.TestCase):
    def test_known_loops(self):
        # 0.1 and 0.05 give 20.0 and 26.0 dB: a factor of 2 in the gain moves the margin by 6 dB
        for gain, margin in ((0.1, 20.0), (0.05, 26.0)):
            code, figures = run_bench(gain)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["loop_margin_db"], margin, delta=0.1)
            self.assertAlmostEqual(figures["loop_t0_db"], -margin, delta=0.1)
            # positive feedback: the loop gain's phase is 180 degrees at low frequency
            self.assertAlmostEqual(abs(figures["loop_t0_phase_deg"]), 180.0, delta=1.0)
            self.assertAlmostEqual(figures["vx_minus_vout_mv"], 50.0, delta=0.1)

    def test_no_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text("* no oneshot here\n")
            env = dict(os.environ, SIGNOFF_HEADER=str(ROOT / "build" / "models_tt.spice"),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(Path(folder) / "run"), SIGNOFF_VDD="3.3")
            out = subprocess.run(COMMAND, env=env, capture_output=True, text=True, timeout=300)
        self.assertNotEqual(out.returncode, 0)


if __name__ == "__main__":
    unittest.main()
