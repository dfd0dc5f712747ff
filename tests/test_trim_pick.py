"""Tests of the trim benches' measurement code (benches/trim.py, benches/trimmed.py): log parsing, trip extraction
and scaling, the ideal-code pick, the divider's starting guess, the regulate deck's rewrite.

Run from the project's root: python3 -m unittest discover -s tests
"""

import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
import trimmed  # noqa: E402

CASES = ROOT / "tests" / "cases"
COLUMNS = ["v(vout)", "v(cmp)", "v(xdut.fb)"]


def fb_set(ratios, vforced=1.8):
    return {f"fb_c{k:02d}": r * vforced for k, r in enumerate(ratios)}


# a divider like the design: FB/VOUT = 2/3 at code 16, each code raises the set point by 0.25%
RATIOS = [(2 / 3) / (1 + 0.0025 * (k - 16)) for k in range(32)]


class FallingTrip(unittest.TestCase):
    def test_known_answer(self):
        # CMP (supplied from VOUT) crosses VOUT/2 between 1.81 V (low) and 1.80 V (1.2 V): linear interpolation
        vout = [1.83, 1.82, 1.81, 1.80, 1.79]
        cmp = [0.0, 0.0, 0.0, 1.2, 1.79]
        expected = 1.81 - 0.01 * 0.905 / (0.905 + 0.3)
        self.assertAlmostEqual(trim.falling_trip(vout, cmp, "t"), expected, places=9)

    def test_first_crossing_only(self):
        # a later fall of CMP and a second rise must not move the trip
        vout = [1.83, 1.82, 1.81, 1.80, 1.79, 1.78]
        cmp = [0.0, 0.0, 1.82, 0.0, 1.79, 1.78]
        self.assertAlmostEqual(trim.falling_trip(vout, cmp, "t"), 1.82 - 0.01 * 0.91 / (0.91 + 0.915), places=9)

    def test_cmp_high_at_top_fails(self):
        # the swapped edge: CMP starts high and falls (a rising trip) is not a falling trip
        with self.assertRaises(trim.TrimError):
            trim.falling_trip([1.83, 1.82, 1.81], [1.83, 1.82, 0.0], "t")

    def test_rising_vout_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.falling_trip([1.79, 1.80, 1.81], [0.0, 0.0, 1.81], "t")

    def test_no_trip_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.falling_trip([1.83, 1.82, 1.81], [0.0, 0.0, 0.0], "t")

    def test_too_few_points_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.falling_trip([1.83, 1.82], [0.0, 1.82], "t")


class Ramp(unittest.TestCase):
    def rows(self):
        blocks = trim.read_blocks((CASES / "trim_ramp_kick.txt").read_text(), COLUMNS, "case")
        self.assertEqual(len(blocks), 1)
        return blocks[0]

    def test_case_file(self):
        # an excerpt of a ramp at tt that starts 0.7 us before the trip: CMP rises between rows 7 and 8, and the
        # comparator's flip kicks FB by 2 mV after it. Read up to the crossing it gives the trip and the ratio, but
        # it is too short for the bench's own check
        rows = self.rows()
        (v7, c7), (v8, c8) = ((rows[i][1], rows[i][2]) for i in (7, 8))
        expected = v7 + (v8 - v7) * (v7 / 2 - c7) / ((c8 - v8 / 2) + (v7 / 2 - c7))
        trip, ratio = trim.ramp_trip(rows, 0, 1, flip=0)
        self.assertAlmostEqual(trip, expected, places=9)
        self.assertAlmostEqual(trip, 1.81491, places=4)
        self.assertAlmostEqual(ratio, 0.66445, places=4)
        with self.assertRaises(trim.TrimError):
            trim.ramp_trip(rows, 0, 1)

    def test_kick_before_the_crossing(self):
        # rows of a ramp at ff_hot, sample 3, with 0.1 us steps at most (time, VOUT, CMP, FB): five more than 1 us
        # before the trip, then the comparator's first stage kicks FB up by 2.7 mV from 19 ns before CMP crosses
        # VOUT/2 between the last two but one
        rows = [[472.57404133e-6, 1.8012129793, 9.37e-09, 1.1960095930],
                [473.07404133e-6, 1.8009629793, 9.37e-09, 1.1958436179],
                [473.57404133e-6, 1.8007129793, 9.37e-09, 1.1956776565],
                [474.07404133e-6, 1.8004629793, 9.37e-09, 1.1955117254],
                [474.37404133e-6, 1.8003129793, 9.37e-09, 1.1954121940],
                [474.97404133e-6, 1.8000129793, 9.37e-09, 1.1952133875],
                [475.57215007e-6, 1.7997139250, 9.37e-09, 1.1953967852],
                [475.58959889e-6, 1.7997052006, 5.84e-08, 1.1968509593],
                [475.59489303e-6, 1.7997025535, -8.11e-04, 1.1974807843],
                [475.59554449e-6, 1.7997022278, 0.20759101324, 1.1975481250],
                [475.59649048e-6, 1.7997017548, 0.84491955996, 1.1976704477],
                [475.59656381e-6, 1.7997017181, 0.89165346466, 1.1976786972],
                [475.59663991e-6, 1.7997016800, 0.93952794234, 1.1976872021],
                [475.59681995e-6, 1.7997015900, 1.04968282530, 1.1977070687]]
        (v0, c0), (v1, c1) = ((rows[i][1], rows[i][2]) for i in (11, 12))
        trip, ratio = trim.ramp_trip(rows, 0, 1)
        self.assertAlmostEqual(trip, v0 + (v1 - v0) * (v0 / 2 - c0) / ((c1 - v1 / 2) + (v0 / 2 - c0)), places=12)
        self.assertAlmostEqual(trip, 1.7997017, places=7)
        self.assertAlmostEqual(ratio, sum(row[3] / row[1] for row in rows[:5]) / 5, places=12)
        self.assertAlmostEqual(ratio, 0.6640024, places=7)
        # read up to the crossing, the kick takes FB/VOUT from 0.66400 to 0.66549, off the divider's line
        with self.assertRaises(trim.TrimError):
            trim.ramp_trip(rows, 0, 1, flip=0)

    def test_window_before_the_trip(self):
        # FB/VOUT = 2/3 on a 0.5 mV/us ramp, CMP crossing VOUT/2 at 10.05 us; FB 4 mV high from 9.8 us is the kick,
        # left out, but 1.5 us before the trip it is a false operating point
        rows = [[1e-7 * k, 1.85 - 5e-5 * k, 0.0 if k <= 100 else 1.85 - 5e-5 * k, (2 / 3) * (1.85 - 5e-5 * k)]
                for k in range(120)]
        kicked = [row[:3] + [row[3] + (4e-3 if row[0] >= 9.8e-6 else 0.0)] for row in rows]
        trip, ratio = trim.ramp_trip(kicked, 0, 1)
        self.assertAlmostEqual(trip, 1.85 - 5e-5 * 100.5, places=9)
        self.assertAlmostEqual(ratio, 2 / 3, places=12)
        early = [row[:3] + [row[3] + (4e-3 if 8.5e-6 <= row[0] < 8.6e-6 else 0.0)] for row in rows]
        with self.assertRaises(trim.TrimError):
            trim.ramp_trip(early, 0, 1)

    def test_false_operating_point_fails(self):
        rows = [[1e-6 * k, 1.85 - 0.01 * k, 0.0 if k < 6 else 1.8, (2 / 3) * (1.85 - 0.01 * k)] for k in range(8)]
        rows[2][3] = 5.2
        with self.assertRaises(trim.TrimError):
            trim.ramp_trip(rows, 0, 1)
        rows[2][3] = (2 / 3) * 1.01 * rows[2][1]     # 1% off the line, above the trip
        with self.assertRaises(trim.TrimError):
            trim.ramp_trip(rows, 0, 1)

    def test_wrong_columns_fail(self):
        text = (CASES / "trim_ramp_kick.txt").read_text().replace("v(CMP)", "v(cmpd)")
        with self.assertRaises(trim.TrimError):
            trim.read_blocks(text, COLUMNS, "case")

    def test_garbled_row_fails(self):
        lines = (CASES / "trim_ramp_kick.txt").read_text().split("\n")
        for bad in (lines[3].replace("e+00", "x+00", 1), " ".join(lines[3].split()[:3])):
            text = "\n".join(lines[:3] + [bad] + lines[4:])
            with self.assertRaises(trim.TrimError):
                trim.read_blocks(text, COLUMNS, "case")

    def test_empty_and_headless_fail(self):
        with self.assertRaises(trim.TrimError):
            trim.read_blocks("\n", COLUMNS, "case")
        with self.assertRaises(trim.TrimError):
            trim.read_blocks("1 2 3 4\n", COLUMNS, "case")
        with self.assertRaises(trim.TrimError):       # a header and no rows
            trim.read_blocks(" time v(vout) v(cmp) v(xdut.fb)\n", COLUMNS, "case")


class CodeTrips(unittest.TestCase):
    def test_known_answer(self):
        # FB trip 1.2 V: trip(k) = 1.2 / ratio(k); code 16 at 1.8 V, code 20 1% higher, code 0 4% lower
        trips = trim.code_trips(fb_set(RATIOS), 1.8)
        self.assertAlmostEqual(trips[16], 1.8, places=9)
        self.assertAlmostEqual(trips[20], 1.8 * 1.01, places=9)
        self.assertAlmostEqual(trips[0], 1.8 * 0.96, places=9)

    def test_scaling_follows_the_measured_trip(self):
        trips = trim.code_trips(fb_set(RATIOS), 1.81)
        self.assertAlmostEqual(trips[24], 1.81 * 1.02, places=9)

    def test_false_operating_point_fails(self):
        ratios = list(RATIOS)
        ratios[24] = 5.24 / 1.8
        with self.assertRaises(trim.TrimError):
            trim.code_trips(fb_set(ratios), 1.8)
        ratios[24] = 0.5
        with self.assertRaises(trim.TrimError):
            trim.code_trips(fb_set(ratios), 1.8)

    def test_offset_sign(self):
        # TEST low keeps the offset segment in: FB higher (ratio 0.4% up), trip lower, so the offset is positive
        self.assertAlmostEqual(trim.offset_mv(1.8, 2 / 3, 2 / 3 * 1.004), 1800 * (1 - 1 / 1.004), places=9)
        self.assertAlmostEqual(trim.offset_mv(1.8, 2 / 3 * 1.004, 2 / 3), -1800 * 0.004, places=9)
        with self.assertRaises(trim.TrimError):
            trim.offset_mv(1.8, 2 / 3, 1.3)


class Settled(unittest.TestCase):
    def test_settled_and_moving(self):
        values = {name: 1.2 for name in trim.FB_NAMES}
        early = {f"{name}_early": 1.2001 for name in trim.FB_NAMES}
        trim.check_settled(values, early)
        early["fb_c08_early"] = 1.2329          # a receiver still swinging: FB 33 mV off at the early read
        with self.assertRaises(trim.TrimError):
            trim.check_settled(values, early)
        early["fb_c08_early"] = 1.2 - 0.0004    # either sign
        with self.assertRaises(trim.TrimError):
            trim.check_settled(values, early)


class Armed(unittest.TestCase):
    def test_threshold(self):
        # half of VIN: 2.3 V passes at 4.5 V and 2.2 V does not; at 2.5 V the same 2.2 V passes
        trim.check_armed({"armed_min": 3.83}, 4.5, "t")
        trim.check_armed({"armed_min": 2.3}, 4.5, "t")
        trim.check_armed({"armed_min": 2.2}, 2.5, "t")
        for value in (2.2, 0.02, -0.1, float("nan")):
            with self.assertRaises(trim.TrimError, msg=value):
                trim.check_armed({"armed_min": value}, 4.5, "t")

    def test_measure_missing_or_garbled_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.parse_measures("fb_c00 = 1.2405\n", ["armed_min"])
        with self.assertRaises(trim.TrimError):
            trim.parse_measures("armed_min = 4.3x at= 2.8e-05\n", ["armed_min"])
        line = "armed_min           =  4.319673e+00 at=  2.800441e-05\n"
        self.assertAlmostEqual(trim.parse_measures(line, ["armed_min"])["armed_min"], 4.319673, places=9)

    def test_reads_start_armed(self):
        # every FB read, and the window of both checks, lie after T_ARMED
        reads = [float(at) for at in re.findall(r"at=(\S+)", trim.fb_meas())]
        self.assertEqual(len(reads), 2 * len(trim.FB_NAMES))
        self.assertGreater(min(reads), trim.T_ARMED)
        for text, end in ((trim.armed_meas(trim.T_RAMP), trim.T_RAMP), (trim.tran_meas(), trim.T_MEAS)):
            window = re.search(r"armed_min min v\(xdut\.xseq\.armed\) from=(\S+) to=(\S+)", text)
            self.assertAlmostEqual(float(window[1]), trim.T_ARMED, delta=1e-12)
            self.assertAlmostEqual(float(window[2]), end, delta=1e-12)


class PickIdeal(unittest.TestCase):
    def test_nearest_below(self):
        trips = [1.79 + 0.003 * k for k in range(8)]       # 1.799 (code 3) is nearer than 1.802
        self.assertEqual(trim.pick_ideal(trips), 3)

    def test_nearest_above(self):
        trips = [1.789 + 0.003 * k for k in range(8)]      # 1.801 (code 4) is nearer than 1.798
        self.assertEqual(trim.pick_ideal(trips), 4)

    def test_both_orders(self):
        self.assertEqual(trim.pick_ideal([1.9, 1.7, 1.8012, 1.7985]), 2)
        self.assertEqual(trim.pick_ideal([1.9, 1.7, 1.7985, 1.8012]), 3)

    def test_tie_takes_lower(self):
        # exact binary values, so that the two distances are equal
        self.assertEqual(trim.pick_ideal([0.25, 0.5, 1.5, 2.0], target=1.0), 1)
        self.assertEqual(trim.pick_ideal([0.25, 1.5, 0.5, 2.0], target=1.0), 1)

    def test_empty_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.pick_ideal([])

    def test_error_sign(self):
        self.assertAlmostEqual(trim.err_pct(1.818), 1.0, places=9)
        self.assertAlmostEqual(trim.err_pct(1.782), -1.0, places=9)


class Parse(unittest.TestCase):
    def test_case_file(self):
        values = trim.parse_measures((CASES / "trim_tran_ok.log").read_text(), trim.FSM_NAMES)
        # pins 1, 2 and 4 high: code 22 (LSB on TRIM0; reversed it would read 13)
        self.assertEqual(trim.decode_fsm(values), (22, 1, 5))

    def test_garbled_and_missing_fail(self):
        text = (CASES / "trim_tran_garbled.log").read_text()
        with self.assertRaises(trim.TrimError):       # fsm_pin1 is not a number
            trim.parse_measures(text, ["fsm_pin1"])
        with self.assertRaises(trim.TrimError):       # fsm_done is missing
            trim.parse_measures(text, ["fsm_done"])

    def test_twice_fails(self):
        text = (CASES / "trim_tran_ok.log").read_text()
        with self.assertRaises(trim.TrimError):
            trim.parse_measures(text + "fsm_pin0 = 0\n", ["fsm_pin0"])

    def test_mid_level_pin_fails(self):
        self.assertEqual(trim.logic_level(0.5, "p"), 0)
        self.assertEqual(trim.logic_level(1.3, "p"), 1)
        with self.assertRaises(trim.TrimError):
            trim.logic_level(0.9, "p")


class Figures(unittest.TestCase):
    def test_known_answer(self):
        values = trim.parse_measures((CASES / "trim_tran_ok.log").read_text(), trim.FSM_NAMES)
        trips = [1.8 * 0.99 * RATIOS[16] / r for r in RATIOS]   # code 16 trips 1% low
        result = trim.figures(values, trips, 6.6)
        self.assertEqual(trim.pick_ideal(trips), 20)    # +4 codes of 0.25% make up the 1%
        self.assertEqual(result["code"], 22)
        self.assertEqual(result["code_error"], 2)
        self.assertEqual(result["decisions"], 5)
        self.assertAlmostEqual(result["untrimmed_err_pct"], -1.0, places=9)
        self.assertAlmostEqual(result["trim_offset_mv"], 6.6, places=9)
        self.assertAlmostEqual(result["residual_err_pct"], 100 * (0.99 * 1.015 - 1), places=9)

    def test_error_is_absolute(self):
        values = trim.parse_measures((CASES / "trim_tran_ok.log").read_text(), trim.FSM_NAMES)
        trips = [1.8 * 1.02 * RATIOS[16] / r for r in RATIOS]   # code 16 trips 2% high: ideal 8, below 22
        self.assertEqual(trim.figures(values, trips, 6.6)["code_error"], 14)

    def test_not_done_fails(self):
        values = trim.parse_measures((CASES / "trim_tran_ok.log").read_text(), trim.FSM_NAMES)
        values["fsm_done"] = 0.0
        with self.assertRaises(trim.TrimError):
            trim.figures(values, [1.8] * 32, 6.6)


DIVIDER = """.subckt divider VOUT FB tap GND t0 t1 t2 t3 t4 tst
XRTB tap VOUT GND sky130_fd_pr__res_xhigh_po w=1 l=1 mult=1 m=1
XRTA FB tap GND sky130_fd_pr__res_xhigh_po w=1 l=1 mult=1 m=1
XRF n1 FB GND sky130_fd_pr__res_xhigh_po w=1 l=1 mult=1 m=1
XR0 GND n1 GND sky130_fd_pr__res_xhigh_po w=1 l=1 mult=1 m=1
XMS0 n1 t0 GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5.0 nf=1
.ends
"""


class DividerGuess(unittest.TestCase):
    def test_known_answer(self):
        # 4k over 2k over 2k: FB at VOUT/2, n1 at VOUT/4 with the switch off
        guess = trim.divider_guess(DIVIDER, 0, 1, 1.8)
        self.assertAlmostEqual(guess["fb"], 0.9, places=6)
        self.assertAlmostEqual(guess["xdiv.n1"], 0.45, places=6)
        self.assertAlmostEqual(guess["tap"], 1.35, places=6)
        self.assertAlmostEqual(guess["xdiv.xrtb.t2"], 1.8, places=6)
        self.assertAlmostEqual(guess["xdiv.xr0.t1"], 0.0, places=6)

    def test_high_po_sheet_and_inner_node(self):
        # the same string in res_high_po: the same ratios (one sheet throughout), its inner node rb by r0
        guess = trim.divider_guess(DIVIDER.replace("res_xhigh_po", "res_high_po"), 0, 1, 1.8)
        self.assertAlmostEqual(guess["fb"], 0.9, places=6)
        self.assertAlmostEqual(guess["xdiv.xrtb.rb"], 1.35, places=6)
        self.assertNotIn("xdiv.xrtb.t1", guess)

    def test_extracted_fixed_width_cells(self):
        # as Magic writes them: the width in the model's name, no w; the kit's cell holds the generic one as x0
        extracted = (DIVIDER.replace("sky130_fd_pr__res_xhigh_po w=1", "sky130_fd_pr__res_high_po_0p69")
                     .replace("l=1 mult=1 m=1", "l=0.69"))
        guess = trim.divider_guess(extracted, 0, 1, 1.8)
        self.assertAlmostEqual(guess["fb"], 0.9, places=6)
        self.assertAlmostEqual(guess["xdiv.xrtb.x0.rb"], 1.35, places=6)
        self.assertAlmostEqual(guess["xdiv.xr0.x0.rb"], 0.0, places=6)
        xhigh = trim.divider_guess(extracted.replace("res_high_po_0p69", "res_xhigh_po_0p69"), 0, 1, 1.8)
        self.assertAlmostEqual(xhigh["xdiv.xrtb.x0.t1"], 1.35, places=6)
        self.assertAlmostEqual(xhigh["xdiv.xrtb.x0.t2"], 1.8, places=6)
        self.assertNotIn("xdiv.xrtb.rb", xhigh)

    def test_code_bit_shorts_its_segment(self):
        # code 1: the 2 kOhm switch parallels XR0 (1 kOhm left): FB = VOUT x 3/7; code 2 leaves it open
        self.assertAlmostEqual(trim.divider_guess(DIVIDER, 1, 0, 1.8)["fb"], 1.8 * 3 / 7, places=6)
        self.assertAlmostEqual(trim.divider_guess(DIVIDER, 2, 0, 1.8)["fb"], 0.9, places=6)

    def test_final_fb_follows_the_ratio(self):
        # code 1 with TEST high: FB = 1.800 x 3/7 = 0.77143 V; within 1% passes, a false point at a fifth fails, and
        # so does the code-2 value read against code 1
        trim.check_final_fb(0.77143, 1, DIVIDER)
        trim.check_final_fb(0.77143 * 1.009, 1, DIVIDER)
        for fb in (0.77143 * 0.2, 0.77143 * 1.02, 0.9, float("nan")):
            with self.assertRaises(trim.TrimError, msg=fb):
                trim.check_final_fb(fb, 1, DIVIDER)

    def test_missing_or_other_ports_fail(self):
        with self.assertRaises(trim.TrimError):
            trim.divider_guess(DIVIDER.replace("divider", "other"), 0, 1, 1.8)
        with self.assertRaises(trim.TrimError):
            trim.divider_guess(DIVIDER.replace("t4 tst", "tst t4"), 0, 1, 1.8)


REGULATE = """Celhys regulate: a title
.include build/models_tt.spice
.include build/cells/bias.spice
.include spice/celhys.spice
.param vdd=3.3
.param code=16
vsrc src 0 {vdd}
"""


class Trimmed(unittest.TestCase):
    def test_deck(self):
        deck = trimmed.regulate_deck(REGULATE, "/w/header.spice", "/w/cells.spice", 22, Path("/p"))
        lines = deck.split("\n")
        self.assertEqual(lines[:3], ["Celhys regulate: a title", ".include /w/header.spice", ".include /w/cells.spice"])
        self.assertIn(".include /p/spice/celhys.spice", lines)
        self.assertIn(".param code=22", lines)
        self.assertNotIn(".param vdd=3.3", deck)
        self.assertNotIn("build/", deck)
        self.assertIn("vsrc src 0 {vdd}", lines)

    def test_deck_without_code_or_with_other_include_fails(self):
        with self.assertRaises(trim.TrimError):
            trimmed.regulate_deck(REGULATE.replace(".param code=16\n", ""), "h", "n", 22)
        with self.assertRaises(trim.TrimError):
            trimmed.regulate_deck(REGULATE + ".include other.spice\n", "h", "n", 22)

    def test_vout_mean(self):
        self.assertAlmostEqual(trimmed.vout_mean("x\nvout_mean = 1.80372\nripple_mv = 17\n"), 1.80372, places=9)
        # the measure's own line and the figure, as the regulate bench prints them
        text = "vout_mean           =  1.798821e+00 from=  1.628810e-04 to=  3.895932e-04\nvout_mean = 1.79882\n"
        self.assertAlmostEqual(trimmed.vout_mean(text), 1.79882, places=9)

    def test_vout_mean_fails(self):
        for text in ("ripple_mv = 17\n", "vout_mean = 1.8x\n", "vout_mean = 0.2\n", "vout_mean = 1.79\nvout_mean = 1.81\n",
                     "Error: measure  t2  (WHEN) : out of interval\nvout_mean = 1.80\n",
                     "meas tran t1 when ... failed!\nvout_mean = 1.80\n"):
            with self.assertRaises(trim.TrimError, msg=text):
                trimmed.vout_mean(text)

    def test_stress_figure(self):
        # a negative current stays negative; the measure's line and the echo agree
        text = "il_min              = -6.903300e-02 at=  2.700000e-05\nil_min_ma = -69.033\nvboot_max = 10.0125\n"
        self.assertAlmostEqual(trimmed.figure(text, "il_min_ma"), -69.033, places=9)
        self.assertAlmostEqual(trimmed.figure(text, "vboot_max"), 10.0125, places=9)

    def test_stress_figure_fails(self):
        for text in ("vboot_max = 10.0\n", "il_min_ma = -6x\n", "il_min_ma = -60\nil_min_ma = -30\n"):
            with self.assertRaises(trim.TrimError, msg=text):
                trimmed.figure(text, "il_min_ma")


class Command(unittest.TestCase):
    def test_unknown_corner_fails(self):
        with self.assertRaises(trim.TrimError) as caught:
            trim.main(["--corner", "nokit"])
        self.assertIn("tt, ss, ff", str(caught.exception))

    def test_template_markers(self):
        text = (ROOT / "benches" / "trim_macro.sp").read_text()
        tran, sweep = trim.split_template(text, "tran"), trim.split_template(text, "sweep")
        self.assertIn("d_cosim", tran)
        self.assertNotIn("d_cosim", "\n".join(line for line in sweep.split("\n") if not line.startswith("*")))
        # both decks keep the kit devices in the same order (the same mismatch sample)
        kit = [[line for line in deck.split("\n") if "sky130_fd_pr__" in line or line.lower().startswith("x")]
               for deck in (tran, sweep)]
        self.assertEqual(kit[0], kit[1])
        self.assertEqual(len(kit[0]), 1)
        # both decks take the same step control
        for deck in (tran, sweep):
            self.assertEqual(re.findall(r"(?m)^\.option trtol=\S+ chgtol=\S+$", deck), [".option trtol=1 chgtol=1e-16"])

    def test_schedule(self):
        pins, test, vout = trim.schedule()
        # TRIM4 is high exactly through codes 16..31 and the code-16 steps after them
        self.assertEqual(pins[4][1:3], [(trim.T_CODES + 16 * trim.T_STEP, 0.0),
                                        (trim.T_CODES + 16 * trim.T_STEP + trim.T_EDGE, 1.8)])
        self.assertEqual(len(pins[4]), 3)
        self.assertEqual(vout[-1], (trim.T_RAMP_END, trim.V_BOTTOM))
        self.assertLess(trim.T_RAMP_END, trim.T_SWEEP_STOP)


if __name__ == "__main__":
    unittest.main()
