"""Tests of the regulate bench's measurements (benches/regulate.sp, its .control block after `tran`).

The measurement lines are taken from the deck itself and run in ngspice on synthetic signals with known answers:
five falling-trip crossings (the comparator output rising at 10, 30, 50, 70 and 90 us), so the window is 30-90 us;
VOUT a sine of 10 mV amplitude about 1.800 V with a 20 us period (three whole periods in the window); VIN 3.3 V
drawing 0.6 mA while the load takes 1 mA at VOUT (efficiency 1.8 x 1 / (3.3 x 0.6) = 90.91%); four packets in the
window (1.333 a crossing); an inductor current peaking at 100 mA and 5 mA when the OFF request falls; a gate-to-gate
dead time of 12 ns; BOOT 7.0 V and SW 4.0 V at one spike; five precharges in the window and an inductor current
that reaches -45 mA once.
"""

import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "regulate.sp"
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S*)\s*$")


def measurement_block():
    """The deck's measurement lines: from the line after `tran` to `.endc`."""
    text = DECK.read_text()
    m = re.search(r"^tran .*$", text, re.M)
    if not m:
        raise AssertionError("no tran line in the regulate deck")
    end = text.index("\n.endc", m.end())
    return text[m.end() + 1:end]


def pulses(rises, width, high, edge=10e-9):
    pts = [(0.0, 0.0)]
    for t in rises:
        pts += [(t, 0.0), (t + edge, high), (t + width, high), (t + width + edge, 0.0)]
    return "pwl(" + " ".join(f"{a:.9g} {b:.9g}" for a, b in pts) + ")"


def synthetic_deck(cmp_rises=(10e-6, 30e-6, 50e-6, 70e-6, 90e-6), vout_sign=1.0, vout_drift=0.0):
    vdd = 3.3
    lines = [
        "regulate measurement test: synthetic signals",
        ".param vdd=3.3 iload=1m",
        ".csparam vdd={vdd}",
        ".csparam iload={iload}",
        f"vcmp xdut.cmpd 0 {pulses(cmp_rises, 2e-6, vdd)}",
        f"bvout VOUT 0 v = 1.8 + {vout_sign}*0.01*sin(2*pi*(time-30u)/20u) + {vout_drift}*time/100u",
        "vsup vin_b 0 3.3",
        "vmeas vin_b VIN 0",
        "iin VIN 0 0.6m",
        f"vhs xdut.hs_on 0 {pulses((11e-6, 31e-6, 33e-6, 51e-6, 71e-6), 0.5e-6, vdd)}",
        f"vls xdut.ls_on 0 {pulses((11.2e-6, 31.6e-6, 51.6e-6), 0.4e-6, vdd)}",
        "ilx 0 nl pwl(0 0 30.9u 0 31u -0.02 31.2u 0.1 32u 0.005 32.02u 0.005 32.05u 0 51u 0 51.2u 0.08 52u 0.004 "
        "52.05u 0 80u 0 80.1u -0.045 80.2u 0)",
        f"vpre xdut.pre 0 {pulses((10.9e-6, 30.9e-6, 32.9e-6, 50.9e-6, 52.9e-6, 70.9e-6), 0.1e-6, vdd)}",
        "lind nl 0 1u",
        "vsw xdut.sw_i 0 pwl(0 0 59.9u 0 60u 4.0 60.1u 0)",
        "vboot xdut.boot 0 pwl(0 3.3 59.9u 3.3 60u 7.0 60.1u 3.3)",
        "vhg xdut.xps.hg 0 pwl(0 5 31.5u 5 31.52u 0)",
        "vlsg xdut.xps.lsg 0 pwl(0 0 31.524u 0 31.544u 5 32u 5 32.02u 0)",
        "vzen xdut.zcd_en 0 0",
        ".control",
        "set num_threads=1",
        "tran 5n 100u 0 5n",
        measurement_block(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(deck_text):
    with tempfile.TemporaryDirectory() as d:
        deck = Path(d) / "t.sp"
        deck.write_text(deck_text)
        out = subprocess.run(["ngspice", "-b", str(deck)], cwd=d, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in out.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m.group(1)] = m.group(2)
    return figures, out.stdout


def number(figures, name):
    """A figure as a float; a missing or empty figure fails, as signoff would fail it."""
    if name not in figures:
        raise KeyError(f"{name} not printed")
    return float(figures[name])


class RegulateMeasurement(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figs, cls.log = run(synthetic_deck())

    def test_mean_and_ripple(self):
        self.assertAlmostEqual(number(self.figs, "vout_mean"), 1.800, delta=0.0005)
        self.assertAlmostEqual(number(self.figs, "ripple_mv"), 20.0, delta=0.2)

    def test_efficiency_sign_and_scale(self):
        self.assertAlmostEqual(number(self.figs, "efficiency_pct"), 100 * 1.8 * 1e-3 / (3.3 * 0.6e-3), delta=0.3)

    def test_packets_per_crossing(self):
        # four hs_on edges in [30 us, 90 us): 31, 33, 51, 71 us; the one at 11 us is outside
        self.assertAlmostEqual(number(self.figs, "packets_per_crossing"), 4 / 3, delta=0.01)

    def test_peak_and_zero_crossing_current(self):
        self.assertAlmostEqual(number(self.figs, "ipk_ma"), 100.0, delta=0.5)
        self.assertAlmostEqual(number(self.figs, "i_zc_ma"), 5.0, delta=0.3)

    def test_precharges_per_crossing(self):
        # five precharges in [30 us, 90 us): 30.9, 32.9, 50.9, 52.9 and 70.9 us; the one at 10.9 us is outside
        self.assertAlmostEqual(number(self.figs, "precharges_per_crossing"), 5 / 3, delta=0.01)

    def test_reverse_current(self):
        # the most negative inductor current of the whole run, -45 mA at 80.1 us (-20 mA at 31 us), as a negative
        self.assertAlmostEqual(number(self.figs, "il_min_ma"), -45.0, delta=0.5)

    def test_dead_time_order(self):
        # HS gate falls through 1 V at 31.516 us, LS gate rises through 1 V at 31.528 us: +12 ns, not -12
        self.assertAlmostEqual(number(self.figs, "deadtime_ns"), 12.0, delta=0.5)

    def test_ratings(self):
        self.assertAlmostEqual(number(self.figs, "vboot_max"), 7.0, delta=0.01)
        self.assertAlmostEqual(number(self.figs, "vsw_max"), 4.0, delta=0.01)
        # BOOT - SW is 3.3 V while SW is low and 3.0 V at the spike: the larger is taken
        self.assertAlmostEqual(number(self.figs, "vboot_sw_max"), 3.3, delta=0.01)

    def test_min_before_max(self):
        figs, _ = run(synthetic_deck(vout_sign=-1.0))
        self.assertAlmostEqual(number(figs, "ripple_mv"), 20.0, delta=0.2)
        self.assertAlmostEqual(number(figs, "vout_mean"), 1.800, delta=0.0005)

    def test_ends_differ_no_efficiency(self):
        # VOUT drifts 6 mV over the window: the efficiency would rest on energy taken from the capacitor
        figs, log = run(synthetic_deck(vout_drift=0.01))
        self.assertNotIn("efficiency_pct", figs)
        self.assertIn("no efficiency printed", log)

    def test_too_few_crossings_fails(self):
        figs, _ = run(synthetic_deck(cmp_rises=(10e-6, 30e-6, 50e-6, 70e-6)))
        with self.assertRaises((KeyError, ValueError)):
            number(figs, "vout_mean")


if __name__ == "__main__":
    unittest.main()
