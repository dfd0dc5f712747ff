"""Tests of the start-up bench's measurement (benches/startup.py): reading the decks' logs, the settle error, and
how the decks are made from the bench decks."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import startup  # noqa: E402

STARTUP_LOG = """
Note: a line that is no figure
vout_max            =  1.862000e+00 at=  3.100000e-04
vout_win = 1.7820000000
vout_max = 1.862
t_win0_us = 380.5
t_win1_us = 471.25
t_ready_us = 66.1
t_vref_us = 56.0
t_por_us = 240.0
t_armed_us = 251.5
ivin_pk_ma = 140.0
ipk_ma = 92.5
il_min_ma = -31.5
vboot_max = 6.52
vboot_sw_max = 3.21
vsw_max = 3.96
precharges = 14
crossings = 3
"""
REGULATE_LOG = """
vout_mean           =  1.800000e+00
vout_mean = 1.8
ripple_mv = 16.4
"""


class ParseValue(unittest.TestCase):
    def test_measure_and_echo_agree(self):
        self.assertEqual(startup.parse_value(REGULATE_LOG, "vout_mean"), 1.8)

    def test_name_is_whole(self):
        # "vout_max" must not be read from a line of another name that starts the same way
        self.assertEqual(startup.parse_value("vout_max_x = 9\nvout_max = 1.85\n", "vout_max"), 1.85)

    def test_missing_fails(self):
        with self.assertRaises(startup.StartupError):
            startup.parse_value("ripple_mv = 16.4\n", "vout_mean")

    def test_garbled_fails(self):
        with self.assertRaises(startup.StartupError):
            startup.parse_value("vout_mean = 1.8x\n", "vout_mean")
        with self.assertRaises(startup.StartupError):
            startup.parse_value("vout_mean = nan\n", "vout_mean")

    def test_disagreeing_lines_fail(self):
        # a failed measure keeps an old value: a second line that differs must not pass unnoticed
        with self.assertRaises(startup.StartupError):
            startup.parse_value("vout_mean = 1.8\nvout_mean = 1.7\n", "vout_mean")


class SettleError(unittest.TestCase):
    def test_known_answer(self):
        # 1.773 V against 1.800 V is 1.5% (a factor of 2 or a swapped pair would give 3% or 1.523%)
        self.assertAlmostEqual(startup.settle_err_pct(1.773, 1.800), 1.5, places=9)

    def test_both_sides_positive(self):
        low = startup.settle_err_pct(1.782, 1.800)
        high = startup.settle_err_pct(1.818, 1.800)
        self.assertAlmostEqual(low, 1.0, places=9)
        self.assertAlmostEqual(high, 1.0, places=9)

    def test_order_of_arguments(self):
        # the set point is the divisor: swapping the two gives another answer
        self.assertAlmostEqual(startup.settle_err_pct(1.9, 1.8), 100 * 0.1 / 1.8, places=9)
        self.assertAlmostEqual(startup.settle_err_pct(1.8, 1.9), 100 * 0.1 / 1.9, places=9)

    def test_bad_setpoint_fails(self):
        for setpoint in (0.0, -1.8, float("nan")):
            with self.assertRaises(startup.StartupError):
                startup.settle_err_pct(1.8, setpoint)


class Figures(unittest.TestCase):
    def test_known_answer(self):
        result = startup.figures(STARTUP_LOG, REGULATE_LOG)
        self.assertAlmostEqual(result["settle_err_pct"], 1.0, places=9)
        self.assertEqual(result["setpoint_v"], 1.8)
        self.assertEqual(result["vout_settle_v"], 1.782)
        self.assertEqual(result["vout_max"], 1.862)
        self.assertEqual(result["t_armed_us"], 251.5)
        self.assertEqual(list(result)[:2], ["settle_err_pct", "vout_max"])

    def test_setpoint_comes_from_the_regulate_log(self):
        # the start-up run's own window is never its set point
        with self.assertRaises(startup.StartupError):
            startup.figures(STARTUP_LOG, STARTUP_LOG)

    def test_missing_startup_figure_fails(self):
        log = "\n".join(line for line in STARTUP_LOG.split("\n") if not line.startswith("t_armed_us"))
        with self.assertRaises(startup.StartupError):
            startup.figures(log, REGULATE_LOG)

    def test_empty_logs_fail(self):
        with self.assertRaises(startup.StartupError):
            startup.figures("", "")


class Prepare(unittest.TestCase):
    DECK = ("Title line\n.include build/models_tt.spice\n.include build/cells/bias.spice\n"
            ".include build/cells/sequencer.spice\n.include spice/celhys.spice\n.param vdd=3.3\n.param code=16\n"
            "vsrc src 0 {vdd}\n.end\n")

    def test_includes_and_parameters(self):
        text = startup.prepare(self.DECK, "/h/header.spice", "/h/cells.spice", 2.5, 31, "deck")
        lines = text.split("\n")
        self.assertEqual(lines[0], "Title line")
        self.assertIn(".include /h/header.spice", lines)
        self.assertIn(".include /h/cells.spice", lines)
        self.assertIn(f".include {startup.TOP}", lines)
        self.assertIn(".param vdd=2.5", lines)
        self.assertIn(".param code=31", lines)
        self.assertNotIn("build/cells", text)
        self.assertNotIn("build/models", text)
        self.assertNotIn(".param vdd=3.3", text)

    def test_missing_code_parameter_fails(self):
        with self.assertRaises(startup.StartupError):
            startup.prepare(self.DECK.replace(".param code=16\n", ""), "h", "c", 3.3, 16, "deck")

    def test_bench_decks_prepare(self):
        # both bench decks as they stand carry each line that the command bench replaces, once
        for deck in (startup.STARTUP_DECK, startup.REGULATE_DECK):
            text = startup.prepare(deck.read_text(), "/h/header.spice", "/h/cells.spice", 3.3, 16, str(deck))
            self.assertEqual(text.count(".include /h/header.spice"), 1)


class LogCheck(unittest.TestCase):
    def test_error_line_fails(self):
        with self.assertRaises(startup.StartupError):
            startup.check_log("x.sp", 0, "Error: ... out of range for ^\n", Path("/tmp"))

    def test_nonzero_exit_fails(self):
        with self.assertRaises(startup.StartupError):
            startup.check_log("x.sp", 1, "vout_mean = 1.8\n", Path("/tmp"))

    def test_clean_log_passes(self):
        startup.check_log("x.sp", 0, "vout_mean = 1.8\nNote: fine\n", Path("/tmp"))


if __name__ == "__main__":
    unittest.main()
