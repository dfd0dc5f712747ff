"""Tests of benches/vgs_max.py on a stand-in power stage simulated in ngspice with known gate and source waves."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "vgs_max.py"
FET = "sky130_fd_pr__{}fet_g5v0d10v5 L=0.5 W=1 nf=1"

# the power stage as the script reads it: XM1 gate a, source SW; XM2 gate b, source BOOT; XM3 gate VIN, source
# GND; a resistor and a capacitor that it must pass over
CELLS = "\n".join([
    ".subckt powerstage VIN GND SW BOOT",
    f"XM1 d1 a SW SW {FET.format('n')}",
    "+ ad=0.29 as=0.29",
    f"XM2 d2 b BOOT BOOT {FET.format('p')}",
    f"XM3 d3 VIN GND GND {FET.format('n')}",
    "XR1 a b GND sky130_fd_pr__res_high_po W=0.35 L=10",
    "XC1 b SW sky130_fd_pr__cap_mim_m3_1 W=5 L=5",
    ".ends", ""])


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def dip(base, low, at):
    return pwl([(0, base), (at - 0.1e-6, base), (at, low), (at + 0.1e-6, base), (30e-6, base)])


def deck(sw_low, boot_high, b_low, saves="all"):
    # a = 4.5 V; SW dips to sw_low at 10 us (XM1: 4.5 - sw_low); BOOT rises to boot_high at 20 us while b falls
    # to b_low (XM2: b_low - boot_high); VIN 3.3 V (XM3: 3.3 V)
    return "\n".join([
        "vgs_max test: stand-in power stage",
        ".subckt powerstage VIN GND SW BOOT",
        "va a GND 4.5",
        f"vb b GND {dip(3.0, b_low, 20e-6)}",
        "rd VIN SW 1meg",
        ".ends",
        ".subckt celhys VIN GND SW BOOT",
        "rvinp VIN vin_p 0.08",
        "rswp sw_i SW 0.06",
        "xps vin_p GND sw_i BOOT powerstage",
        ".ends",
        "vvin vin 0 3.3",
        f"vsw sw 0 {dip(1.8, sw_low, 10e-6)}",
        f"vboot boot 0 {dip(6.0, boot_high, 20e-6)}",
        "xdut vin 0 sw boot celhys",
        ".control",
        f"save {saves}",
        "tran 20n 30u 0 20n",
        "write vgs.raw",
        ".endc",
        ".end", ""])


def run(deck_text, cells=CELLS, mangle=None):
    with tempfile.TemporaryDirectory() as folder:
        run_dir = Path(folder)
        (run_dir / "run.sp").write_text(deck_text)
        (run_dir / "cells.spice").write_text(cells)
        sim = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, capture_output=True, text=True, timeout=120)
        if sim.returncode != 0:
            raise AssertionError(sim.stdout[-2000:] + sim.stderr[-2000:])
        if mangle:
            mangle(run_dir / "vgs.raw")
        env = {"SIGNOFF_DIR": str(run_dir), "PATH": "/usr/bin:/bin"}
        out = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True,
                             timeout=120)
    figures = [line.split(" = ")[1] for line in out.stdout.splitlines() if line.startswith("vgs_max = ")]
    return out.returncode, figures, out.stdout


class VgsMax(unittest.TestCase):
    def test_pmos_against_boot_is_worst(self):
        # XM1 5.5 V, XM2 2.2 - 8.0 = -5.8 V, XM3 3.3 V
        code, figures, log = run(deck(sw_low=-1.0, boot_high=8.0, b_low=2.2))
        self.assertEqual(code, 0, log)
        self.assertEqual(len(figures), 1, log)
        self.assertAlmostEqual(float(figures[0]), 5.8, delta=0.01)
        self.assertIn("XM2 (gate b, source BOOT) -5.8", log)
        self.assertIn("at 20.0000 us", log)

    def test_nmos_against_sw_is_worst(self):
        # XM1 4.5 + 1.5 = 6.0 V, XM2 2.5 - 8.0 = -5.5 V
        code, figures, log = run(deck(sw_low=-1.5, boot_high=8.0, b_low=2.5))
        self.assertEqual(code, 0, log)
        self.assertAlmostEqual(float(figures[0]), 6.0, delta=0.01)
        self.assertIn("XM1 (gate a, source SW) +6.0", log)
        self.assertIn("at 10.0000 us", log)

    def test_gate_on_a_port_with_source_on_ground(self):
        # every peak below 3.3 V: XM3, gate VIN (vin_p in the top cell), source GND, holds the largest
        code, figures, log = run(deck(sw_low=1.8, boot_high=6.0, b_low=3.0))
        self.assertEqual(code, 0, log)
        self.assertAlmostEqual(float(figures[0]), 3.3, delta=0.01)
        self.assertIn("XM3 (gate VIN, source GND)", log)

    def test_unsaved_net_fails(self):
        code, figures, log = run(deck(-1.0, 8.0, 2.2, saves="xdut.sw_i xdut.vin_p xdut.xps.a xdut.boot"))
        self.assertNotEqual(code, 0, log)
        self.assertEqual(figures, [])
        self.assertIn("v(xdut.xps.b)", log)

    def test_truncated_raw_fails(self):
        def cut(path):
            data = path.read_bytes()
            path.write_bytes(data[:len(data) - 100])
        code, figures, log = run(deck(-1.0, 8.0, 2.2), mangle=cut)
        self.assertNotEqual(code, 0, log)
        self.assertEqual(figures, [])

    def test_missing_raw_fails(self):
        code, figures, log = run(deck(-1.0, 8.0, 2.2), mangle=lambda path: path.unlink())
        self.assertNotEqual(code, 0, log)
        self.assertEqual(figures, [])

    def test_no_power_stage_fails(self):
        code, figures, log = run(deck(-1.0, 8.0, 2.2), cells=CELLS.replace("powerstage", "otherstage"))
        self.assertNotEqual(code, 0, log)
        self.assertEqual(figures, [])


if __name__ == "__main__":
    unittest.main()
