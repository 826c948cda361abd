import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "..", "cases", "hand")
sys.path.insert(0, os.path.join(HERE, "..", "hand"))
import nor2_late_slews as hand

CELL = "NOR2xp33_ASAP7_75t_L"


def case(name):
    return os.path.join(CASES, name)


def library(name):
    with open(case(name)) as handle:
        return handle.read()


def edge_readings(fall_after=0.0, rise_after=0.285):
    return {"m_fall_delay": 376e-12, "m_fall_slew": 202e-12, "m_fall_before": 0.285, "m_fall_after": fall_after,
            "m_rise_delay": 358e-12, "m_rise_slew": 233e-12, "m_rise_before": 0.0, "m_rise_after": rise_after}


class ComputedEntries(unittest.TestCase):
    def test_typical_plus_late_addition_at_the_point(self):
        entries = hand.read_entries(case("points.csv"), 640, 0.72)
        self.assertAlmostEqual(entries["rise_transition"], 233.689 + 173.597)
        self.assertAlmostEqual(entries["fall_transition"], 201.868 + 850.862)

    def test_missing_row_fails(self):
        with self.assertRaises(hand.CheckError):
            hand.read_entries(case("points_missing.csv"), 640, 0.72)


class TableLookup(unittest.TestCase):
    def test_entry_at_the_grid_point(self):
        text = library("late_small.lib")
        self.assertEqual(hand.table_entry(text, CELL, "Y", "A", "rise_transition", 640, 0.72), 105)
        self.assertEqual(hand.table_entry(text, CELL, "Y", "A", "fall_transition", 640, 0.72), 205)

    def test_slew_is_the_row_and_load_the_column(self):
        text = library("late_small.lib")
        self.assertEqual(hand.table_entry(text, CELL, "Y", "A", "rise_transition", 1280, 0.36), 107)
        self.assertEqual(hand.table_entry(text, CELL, "Y", "A", "rise_transition", 320, 1.44), 103)

    def test_other_related_pin_is_not_read(self):
        text = library("late_small.lib")
        self.assertEqual(hand.table_entry(text, CELL, "Y", "B", "rise_transition", 640, 0.72), 905)
        self.assertIsNone(hand.table_entry(text, CELL, "Y", "B", "fall_transition", 640, 0.72))

    def test_left_out_group_reads_as_none(self):
        text = library("late_left_out.lib")
        for table in hand.TABLES:
            self.assertIsNone(hand.table_entry(text, CELL, "Y", "A", table, 640, 0.72))

    def test_second_group_from_the_same_pin_fails(self):
        text = library("late_small.lib").replace('related_pin : "B";', 'related_pin : "A";')
        with self.assertRaises(hand.CheckError):
            hand.table_entry(text, CELL, "Y", "A", "rise_transition", 640, 0.72)

    def test_missing_cell_fails(self):
        with self.assertRaises(hand.CheckError):
            hand.table_entry(library("late_small.lib"), "NOR3xp33_ASAP7_75t_L", "Y", "A", "rise_transition", 640, 0.72)

    def test_point_off_the_grid_fails(self):
        with self.assertRaises(hand.CheckError):
            hand.table_entry(library("late_small.lib"), CELL, "Y", "A", "rise_transition", 700, 0.72)

    def test_short_values_row_fails(self):
        text = library("late_small.lib").replace('"104, 105, 106"', '"104, 105"')
        with self.assertRaises(hand.CheckError):
            hand.table_entry(text, CELL, "Y", "A", "rise_transition", 640, 0.72)

    def test_garbled_values_fail(self):
        text = library("late_small.lib").replace('"104, 105, 106"', '"104, 1o5, 106"')
        with self.assertRaises(hand.CheckError):
            hand.table_entry(text, CELL, "Y", "A", "rise_transition", 640, 0.72)

    def test_header_units(self):
        header = hand.library_header(library("late_small.lib"))
        self.assertAlmostEqual(header["time_unit"], 1e-12)
        self.assertAlmostEqual(header["load_unit"], 1e-15)
        self.assertEqual(header["slew_derate_from_library"], 1)

    def test_missing_header_attribute_fails(self):
        with self.assertRaises(hand.CheckError):
            hand.library_header(library("late_small.lib").replace("  nom_voltage : 0.285;\n", ""))


class Direction(unittest.TestCase):
    # sigma 20 mV and 10 mV; B_0 = (206 - 194) / 0.04 = 300, B_1 = (208 - 192) / 0.02 = 800,
    # B sigma = 6 and 8, S = 10, u = (0.6, 0.8), shifts at +3 sigma 36 mV and 24 mV
    def test_unequal_sensitivities_by_hand(self):
        sensitivities, unit, spread = hand.direction([206, 208], [194, 192], [0.02, 0.01])
        self.assertAlmostEqual(sensitivities[0], 300)
        self.assertAlmostEqual(sensitivities[1], 800)
        self.assertAlmostEqual(spread, 10)
        self.assertAlmostEqual(unit[0], 0.6)
        self.assertAlmostEqual(unit[1], 0.8)
        shifts = [hand.SHIFT * u * sigma for u, sigma in zip(unit, [0.02, 0.01])]
        self.assertAlmostEqual(shifts[0], 0.036)
        self.assertAlmostEqual(shifts[1], 0.024)

    def test_devices_in_the_other_order(self):
        _, unit, spread = hand.direction([208, 206], [192, 194], [0.01, 0.02])
        self.assertAlmostEqual(spread, 10)
        self.assertAlmostEqual(unit[0], 0.8)
        self.assertAlmostEqual(unit[1], 0.6)

    def test_speeding_device_takes_a_negative_shift(self):
        _, unit, _ = hand.direction([206, 192], [194, 208], [0.02, 0.01])
        self.assertAlmostEqual(unit[0], 0.6)
        self.assertAlmostEqual(unit[1], -0.8)
        self.assertAlmostEqual(math.hypot(*unit), 1)

    def test_no_spread_has_no_direction(self):
        _, unit, spread = hand.direction([200, 200], [200, 200], [0.02, 0.01])
        self.assertEqual(spread, 0)
        self.assertEqual(unit, [0.0, 0.0])


class Bounds(unittest.TestCase):
    def test_just_past_five_percent_in_both_directions(self):
        self.assertFalse(hand.judge(100e-12, 105.01e-12, hand.LATE_BOUND)[3])
        self.assertTrue(hand.judge(100e-12, 104.99e-12, hand.LATE_BOUND)[3])
        self.assertFalse(hand.judge(100e-12, 94.99e-12, hand.LATE_BOUND)[3])
        self.assertTrue(hand.judge(100e-12, 95.01e-12, hand.LATE_BOUND)[3])

    def test_just_past_the_two_picosecond_floor(self):
        self.assertFalse(hand.judge(20e-12, 22.01e-12, hand.LATE_BOUND)[3])
        self.assertTrue(hand.judge(20e-12, 21.99e-12, hand.LATE_BOUND)[3])

    def test_typical_bound(self):
        self.assertFalse(hand.judge(200e-12, 204.01e-12, hand.TYPICAL_BOUND)[3])
        self.assertTrue(hand.judge(200e-12, 203.99e-12, hand.TYPICAL_BOUND)[3])
        self.assertFalse(hand.judge(10e-12, 10.51e-12, hand.TYPICAL_BOUND)[3])
        self.assertAlmostEqual(hand.judge(200e-12, 202e-12, hand.TYPICAL_BOUND)[2], 0.5)


class Inputs(unittest.TestCase):
    def test_device_rows(self):
        sigmas = hand.read_sigmas(case("device_rows.csv"), ["N0", "N1", "N2", "N3"])
        self.assertEqual(sigmas, [0.025, 0.025, 0.0166, 0.0166])

    def test_missing_device_row_fails(self):
        with self.assertRaises(hand.CheckError):
            hand.read_sigmas(case("missing_device.csv"), ["N0", "N1", "N2", "N3"])

    def test_garbled_device_row_fails(self):
        with self.assertRaises(hand.CheckError):
            hand.read_sigmas(case("garbled_device.csv"), ["N0", "N1", "N2", "N3"])

    def test_row_for_a_device_the_netlist_lacks_fails(self):
        with self.assertRaises(hand.CheckError):
            hand.read_sigmas(case("extra_device.csv"), ["N0", "N1", "N2", "N3"])

    def test_missing_model_file_fails(self):
        with self.assertRaises(hand.CheckError):
            hand.read_sigmas(case("no_such_model.csv"), ["N0"])

    def test_gate_source_signs(self):
        netlist = hand.read_netlist(case("cell.sp"), CELL)
        self.assertEqual([device["name"] for device in netlist["devices"]], ["N0", "N1", "N2", "N3"])
        self.assertEqual([device["sign"] for device in netlist["devices"]], [1, -1, 1, -1])
        self.assertEqual(netlist["ports"], ["VSS", "VDD", "A", "B", "Y"])

    def test_device_without_gate_source_fails(self):
        with self.assertRaises(hand.CheckError):
            hand.read_netlist(case("no_gate_source.sp"), CELL)

    def test_deck_writes_signed_shifts_and_the_ramp(self):
        inputs = {"netlist": hand.read_netlist(case("cell.sp"), CELL), "model_card": "model.pm",
                  "header": hand.library_header(library("late_small.lib"))}
        text = hand.deck(inputs, "test", [0.01, 0.02, 0.03, 0.04], 8e-9)
        self.assertIn("\nVTN0 N_M0_g N_M0_g_N0 0.01\n", text)
        self.assertIn("\nVTN1 N_M1_g_N1 N_M1_g -0.02\n", text)
        self.assertIn("\nVTN2 N_M2_g_N2 N_M2_g 0.03\n", text)
        self.assertIn("\nVTN3 N_M3_g N_M3_g_N3 -0.04\n", text)
        # 640 ps between 10 % and 90 % is an 800 ps ramp from rail to rail
        self.assertIn("PWL(0 0 2.000000e-10 0 1.000000e-09 0.285 8.200000e-09 0.285 9.000000e-09 0)", text)


class Readings(unittest.TestCase):
    def test_settled_edges(self):
        values = hand.edge_values(edge_readings(), 0.285, 1.0, "test")
        self.assertAlmostEqual(values["fall_transition"], 202e-12)
        self.assertAlmostEqual(values["rise_transition"], 233e-12)

    def test_just_past_ten_percent_of_the_rail_fails(self):
        hand.edge_values(edge_readings(fall_after=0.0284), 0.285, 1.0, "test")
        with self.assertRaises(hand.CheckError):
            hand.edge_values(edge_readings(fall_after=0.0286), 0.285, 1.0, "test")
        hand.edge_values(edge_readings(rise_after=0.2566), 0.285, 1.0, "test")
        with self.assertRaises(hand.CheckError):
            hand.edge_values(edge_readings(rise_after=0.2564), 0.285, 1.0, "test")

    def test_missing_measurement_fails(self):
        readings = edge_readings()
        del readings["m_rise_slew"]
        with self.assertRaises(hand.CheckError):
            hand.edge_values(readings, 0.285, 1.0, "test")

    def test_log_lines(self):
        text = ("m_fall_slew         =  2.017685e-10 targ=  1.051558e-09 trig=  8.497896e-10\n"
                "m_fall_after        =  8.456920e-06\n"
                "Error: measure  m_rise_slew  :\n")
        found = hand.measurements(text)
        self.assertEqual(found, {"m_fall_slew": 2.017685e-10, "m_fall_after": 8.45692e-06})


if __name__ == "__main__":
    unittest.main()
