"""Tests of benches/record.py: reading a run's values.csv into rows by corner."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import record  # noqa: E402

CSV = """row,where,value,unit,netlist
ripple,"ss_cold vdd=4.5",19.6,mV,schematic
ripple,"ss_cold vdd=2.5",46.0,mV,schematic
ripple,tt vdd=2.5,17.7,mV,schematic
trim_error,"ff_hot, sample 2",1.0,codes,schematic
"""


class ReadValues(unittest.TestCase):
    def test_known_answer(self):
        rows, units = record.read_values(CSV)
        self.assertEqual(rows["ripple"]["ss_cold"], [19.6, 46.0])
        self.assertEqual(rows["ripple"]["tt"], [17.7])
        self.assertEqual(rows["trim_error"], {"ff_hot": [1.0]})
        self.assertEqual(units["ripple"], "mV")

    def test_span_in_both_orders(self):
        self.assertEqual(record.span([46.0, 19.6]), "19.6 to 46")
        self.assertEqual(record.span([19.6, 46.0]), "19.6 to 46")
        self.assertEqual(record.span([1.0, 1.0]), "1")
        self.assertEqual(record.span([]), "-")

    def test_table_places_corners(self):
        text = record.table(*record.read_values(CSV))
        self.assertIn("| ripple | mV | 17.7 | 19.6 to 46 | - |", text)

    def test_garbled_fails(self):
        for text in ("", "row,where\nripple,tt\n", CSV.replace("19.6", "19.6x"), CSV.replace("tt vdd=2.5", "nokit"),
                     CSV.replace("19.6", "nan")):
            with self.assertRaises(record.RecordError, msg=text):
                record.read_values(text)


if __name__ == "__main__":
    unittest.main()
