"""Tests of the switching-stress lines that the step, collapse and startup benches share: the most negative inductor
current, the node maxima, and the precharges and crossings counted over the whole run."""

import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = [ROOT / "benches" / f"{name}.sp" for name in ("step", "collapse", "startup")]
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S*)\s*$")


def stress_block(deck):
    """The deck's lines from the switching-stress comment to the echo of crossings."""
    text = deck.read_text()
    match = re.search(r"^\* switching stress.*?^echo \"crossings = \$&crossings\"$", text, re.M | re.S)
    if not match:
        raise AssertionError(f"no switching-stress block in {deck.name}")
    return match[0]


def pulses(rises, width, high, edge=10e-9):
    points = [(0.0, 0.0)]
    for t in rises:
        points += [(t, 0.0), (t + edge, high), (t + width, high), (t + width + edge, 0.0)]
    return "pwl(" + " ".join(f"{a:.9g} {b:.9g}" for a, b in points) + ")"


def run(block):
    # three crossings (cmpd rising at 10, 30 and 50 us), four precharges, an inductor current down to -42 mA once
    # (-20 mA at another time), BOOT 8.2 V while SW is 4.1 V, SW 6.0 V while BOOT is 7.0 V
    deck = "\n".join([
        "stress measurement test: synthetic signals",
        ".param vdd=3.3",
        ".csparam vdd={vdd}",
        f"vcmp xdut.cmpd 0 {pulses((10e-6, 30e-6, 50e-6), 2e-6, 3.3)}",
        f"vpre xdut.pre 0 {pulses((10.1e-6, 30.1e-6, 32.1e-6, 50.1e-6), 0.15e-6, 3.3)}",
        "ilx 0 nl pwl(0 0 20u 0 20.1u -0.02 20.2u 0 40u 0 40.1u -0.042 40.2u 0)",
        "lind nl 0 1u",
        "vboot xdut.boot 0 pwl(0 5 24.9u 5 25u 8.2 25.1u 5 44.9u 5 45u 7.0 45.1u 5)",
        "vsw xdut.sw_i 0 pwl(0 1.8 24.9u 1.8 25u 4.1 25.1u 1.8 44.9u 1.8 45u 6.0 45.1u 1.8)",
        ".control",
        "set num_threads=1",
        "tran 5n 60u 0 5n",
        "let vthr = vdd/2",
        block,
        ".endc",
        ".end", ""])
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "t.sp"
        path.write_text(deck)
        out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300)
    return {m[1]: m[2] for m in map(FIGURE.match, out.stdout.splitlines()) if m}


class Stress(unittest.TestCase):
    def test_decks_share_one_block(self):
        blocks = {deck.name: stress_block(deck) for deck in DECKS}
        self.assertEqual(len(set(blocks.values())), 1, msg=list(blocks))

    def test_known_answers(self):
        figures = run(stress_block(DECKS[0]))
        self.assertAlmostEqual(float(figures["il_min_ma"]), -42.0, delta=0.5)
        self.assertAlmostEqual(float(figures["vboot_max"]), 8.2, delta=0.01)
        self.assertAlmostEqual(float(figures["vsw_max"]), 6.0, delta=0.01)
        # BOOT - SW: 4.1 V at 25 us, 1.0 V at 45 us, 3.2 V elsewhere
        self.assertAlmostEqual(float(figures["vboot_sw_max"]), 4.1, delta=0.01)
        self.assertAlmostEqual(float(figures["precharges"]), 4, delta=0.01)
        self.assertAlmostEqual(float(figures["crossings"]), 3, delta=0.01)

    def test_missing_signal_fails(self):
        figures = run(stress_block(DECKS[0]).replace("v(xdut.pre)", "v(xdut.nopre)"))
        self.assertNotIn("precharges", {name for name, value in figures.items() if value})


if __name__ == "__main__":
    unittest.main()
