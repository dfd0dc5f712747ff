import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402

COMPARATOR_LOG = """
td_f                =  1.001336e-04
trip_rise_mv = 2.534
hyst_mv = 5.068
delay_fall_ns = 131.1
iq_ua = 0.782928
comparator bench: PASS
ngspice-45 done
"""

DECK = """* a bench
.param vdd=3.3
.param tramp=1e-5
.include build/models_tt.spice
.include build/cells/bias.spice
.temp 27
.control
tran 1n 1u
.endc
.end
"""


class Figures(unittest.TestCase):
    def test_echoed_figures_only(self):
        values = crossings.figures(COMPARATOR_LOG)
        self.assertEqual(values["hyst_mv"], 5.068)
        self.assertEqual(values["iq_ua"], 0.782928)
        self.assertNotIn("td_f", values)

    def test_garbled_value_is_no_number(self):
        self.assertEqual(crossings.figures("hyst_mv = 5.0x")["hyst_mv"], "5.0x")


class Judge(unittest.TestCase):
    def test_pass_line(self):
        self.assertEqual(crossings.judge(COMPARATOR_LOG), ("PASS", []))

    def test_fail_line(self):
        log = COMPARATOR_LOG.replace("bench: PASS", "bench: FAIL")
        self.assertEqual(crossings.judge(log)[0], "FAIL")

    def test_missing_verdict_is_an_error(self):
        log = COMPARATOR_LOG.replace("comparator bench: PASS\n", "")
        self.assertEqual(crossings.judge(log), ("ERROR", ["no verdict line"]))

    def test_garbled_verdict_is_an_error(self):
        for line in ("comparator bench: PAS", "comparator bench: pass", "comparator bench PASS"):
            log = COMPARATOR_LOG.replace("comparator bench: PASS", line)
            self.assertEqual(crossings.judge(log)[0], "ERROR", line)

    def test_two_verdicts_are_an_error(self):
        log = COMPARATOR_LOG + "comparator bench: FAIL\n"
        self.assertEqual(crossings.judge(log)[0], "ERROR")

    def test_failed_measure_voids_a_pass(self):
        log = "meas tran tr_rise when v(cmp)=1.65 fall=1 td=60u failed!\n" + COMPARATOR_LOG
        self.assertEqual(crossings.judge(log), ("FAIL", ["measure tr_rise failed"]))

    def test_aborted_analysis_voids_a_pass(self):
        log = "doAnalyses: TRAN:  Timestep too small; time = 1e-05\n" + COMPARATOR_LOG
        self.assertEqual(crossings.judge(log)[0], "FAIL")

    def test_limits_both_sides(self):
        limits = {"first_err_pct": (None, 10)}
        self.assertEqual(crossings.judge("first_err_pct = 9.5\n", limits), ("PASS", []))
        self.assertEqual(crossings.judge("first_err_pct = 10.5\n", limits)[0], "FAIL")
        limits = {"iref_na": (20, None)}
        self.assertEqual(crossings.judge("iref_na = 19\n", limits)[0], "FAIL")
        self.assertEqual(crossings.judge("iref_na = 21\n", limits)[0], "PASS")

    def test_missing_or_garbled_limited_figure_fails(self):
        limits = {"iref_na": (20, None), "iref_at_ready_na": (20, None)}
        log = "iref_na = 100\nready did not rise within the run\n"
        self.assertEqual(crossings.judge(log, limits), ("FAIL", ["iref_at_ready_na missing"]))
        for value in ("nan", "1e2x", "-"):
            log = f"iref_na = {value}\niref_at_ready_na = 100\n"
            self.assertEqual(crossings.judge(log, limits)[0], "FAIL", value)


class CornerDeck(unittest.TestCase):
    def test_models_temperature_and_parameters(self):
        deck = crossings.corner_deck(DECK, "build/crossings/x/models.spice", -20, {"vdd": 2.5, "tramp": "1e-3"})
        lines = deck.splitlines()
        self.assertIn(".param vdd=2.5", lines)
        self.assertIn(".param tramp=1e-3", lines)
        self.assertNotIn(".include build/models_tt.spice", lines)
        self.assertEqual([line for line in lines if line.startswith(".temp")], [".temp -20"])
        self.assertEqual(lines.index(".include build/crossings/x/models.spice") + 1, lines.index(".temp -20"))
        self.assertEqual(lines[lines.index(".control") + 1], "set num_threads=1")

    def test_parameter_not_in_deck(self):
        with self.assertRaises(ValueError):
            crossings.corner_deck(DECK, "m.spice", 85, {"vin": 2.5})

    def test_deck_without_models(self):
        with self.assertRaises(ValueError):
            crossings.corner_deck(DECK.replace("build/models_tt.spice", "x.spice"), "m.spice", 85, {})


class Header(unittest.TestCase):
    def test_pieces(self):
        text = crossings.header("ss", "low")
        self.assertIn("continuous/parameters_fet_ss.spice", text)
        self.assertIn("continuous/parameters_res_low.spice", text)
        self.assertIn("continuous/parameters_cap_low.spice", text)
        self.assertIn("corners/ss/specialized_cells.spice", text)
        self.assertIn("rescap/res_low__cap_low__lin.spice", text)
        self.assertNotIn("_tt", text)
        typical = crossings.header("ff", "typical")
        self.assertIn("parameters_res_nom.spice", typical)
        self.assertIn("rescap/res_typical__cap_typical.spice", typical)


if __name__ == "__main__":
    unittest.main()
