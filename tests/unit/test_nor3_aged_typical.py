import contextlib
import io
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "..", "cases")
sys.path.insert(0, os.path.join(HERE, "..", "hand"))
import nor3_aged_typical as hand
from nor2_late_slews import judge

NOR2 = "NOR2xp33_ASAP7_75t_L"


def case(*parts):
    return os.path.join(CASES, *parts)


def text(*parts):
    with open(case(*parts)) as handle:
        return handle.read()


def example_constants():
    return hand.read_constants(text("aging", "nbti.toml"), "nbti.toml")


def without_line(source, key):
    return "\n".join(line for line in source.splitlines() if not line.startswith(key + " "))


def edge_readings(fall_after=0.0, rise_after=0.70):
    return {"m_fall_delay": 12e-12, "m_fall_before": 0.70, "m_fall_after": fall_after,
            "m_rise_delay": 16e-12, "m_rise_before": 0.0, "m_rise_after": rise_after}


class Shift(unittest.TestCase):
    # exp(2.0 * 0.70) = 4.05520, kT = 8.617333262e-5 * 298.15 = 0.0256926 eV, exp(-0.1 / kT) = 0.0204009,
    # t = 10 * 3.156e7 = 3.156e8 s, t^(1/6) = 26.0929, dVt_DC = 0.0278 * 4.05520 * 0.0204009 * 26.0929
    def test_dc_shift_by_hand(self):
        self.assertAlmostEqual(hand.dc_shift(example_constants(), 0.70, 25, 10), 0.0600109, delta=2e-7)

    # DF 0.5, xi = 1, r = 1 / (1 + 0.5 * 1) = 2/3, aged shift 40.007 mV
    def test_recovery_at_half_duty_by_hand(self):
        constants = example_constants()
        ratio = hand.recovery(constants, 0.5)
        self.assertAlmostEqual(ratio, 2 / 3, places=9)
        self.assertAlmostEqual(hand.dc_shift(constants, 0.70, 25, 10) * ratio, 0.0400073, delta=2e-7)

    # DF 0.25, xi = 3, r = 1 / (1 + 0.5 * sqrt(3)) = 0.535898; DF 1 has no recovery
    def test_recovery_at_other_duties(self):
        constants = example_constants()
        self.assertAlmostEqual(hand.recovery(constants, 0.25), 0.535898, delta=1e-6)
        self.assertEqual(hand.recovery(constants, 1.0), 1.0)

    def test_duty_outside_the_range_fails(self):
        for duty in (0.0, 1.01):
            with self.assertRaises(hand.CheckError):
                hand.recovery(example_constants(), duty)


class Constants(unittest.TestCase):
    def test_example_file(self):
        constants = example_constants()
        self.assertEqual(constants["dVt0"], 0.0278)
        self.assertEqual(constants["beta"], 0.5)

    def test_missing_key_fails(self):
        for key in ("dVt0", "beta"):
            with self.assertRaises(hand.CheckError):
                hand.read_constants(without_line(text("aging", "nbti.toml"), key), "nbti.toml")

    def test_exponent_left_out_is_one_sixth(self):
        constants = hand.read_constants(without_line(text("aging", "nbti.toml"), "n"), "nbti.toml")
        self.assertEqual(constants["n"], 1.0 / 6)

    def test_value_that_is_not_a_number_fails(self):
        source = text("aging", "nbti.toml").replace("A = 2.0", 'A = "2.0"')
        with self.assertRaises(hand.CheckError):
            hand.read_constants(source, "nbti.toml")

    def test_garbled_toml_fails(self):
        with self.assertRaises(hand.CheckError):
            hand.read_constants(text("aging", "nbti.toml").replace("Ea = 0.1", "Ea = = 0.1"), "nbti.toml")


class Bound(unittest.TestCase):
    def test_just_past_two_percent_in_both_directions(self):
        self.assertFalse(judge(200e-12, 204.01e-12, hand.TYPICAL_BOUND)[3])
        self.assertTrue(judge(200e-12, 203.99e-12, hand.TYPICAL_BOUND)[3])
        self.assertFalse(judge(200e-12, 195.99e-12, hand.TYPICAL_BOUND)[3])
        self.assertTrue(judge(200e-12, 196.01e-12, hand.TYPICAL_BOUND)[3])

    def test_just_past_the_half_picosecond_floor_in_both_directions(self):
        self.assertFalse(judge(10e-12, 10.51e-12, hand.TYPICAL_BOUND)[3])
        self.assertTrue(judge(10e-12, 10.49e-12, hand.TYPICAL_BOUND)[3])
        self.assertFalse(judge(10e-12, 9.49e-12, hand.TYPICAL_BOUND)[3])
        self.assertTrue(judge(10e-12, 9.51e-12, hand.TYPICAL_BOUND)[3])

    def test_share_of_the_bound(self):
        self.assertAlmostEqual(judge(200e-12, 202e-12, hand.TYPICAL_BOUND)[2], 0.5)
        self.assertAlmostEqual(judge(10e-12, 9.75e-12, hand.TYPICAL_BOUND)[2], 0.5)


class Libraries(unittest.TestCase):
    def test_missing_library_fails(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            self.assertEqual(hand.main(["--build", case("hand", "no_such_build")]), 1)
        self.assertIn("FAIL: missing", output.getvalue())
        self.assertIn("aged_typical", output.getvalue())

    def test_entry_at_the_grid_point(self):
        library = text("hand", "late_small.lib")
        self.assertEqual(hand.required_entry(library, NOR2, "Y", "A", "rise_transition", 640, 0.72), 105)
        self.assertEqual(hand.required_entry(library, NOR2, "Y", "A", "rise_transition", 1280, 0.36), 107)

    def test_missing_cell_table_or_point_fails(self):
        library = text("hand", "late_small.lib")
        for cell, table, slew in ((hand.CELL, "rise_transition", 640), (NOR2, "cell_rise", 640),
                                  (NOR2, "rise_transition", 700)):
            with self.assertRaises(hand.CheckError):
                hand.required_entry(library, cell, "Y", "A", table, slew, 0.72)

    def test_header_with_temperature(self):
        library = text("hand", "late_small.lib").replace("  nom_voltage : 0.285;\n",
                                                         "  nom_voltage : 0.285;\n  nom_temperature : 25;\n")
        self.assertEqual(hand.library_header(library, ["nom_temperature"])["nom_temperature"], 25.0)

    def test_header_without_temperature_fails(self):
        with self.assertRaises(hand.CheckError):
            hand.library_header(text("hand", "late_small.lib"), ["nom_temperature"])

    def test_headers_must_agree_and_name_the_corner(self):
        header = {"nom_voltage": 0.70, "nom_temperature": 25.0, "slew_derate_from_library": 1.0}
        hand.check_headers(header, dict(header))
        with self.assertRaises(hand.CheckError):
            hand.check_headers(header, dict(header, slew_derate_from_library=0.5))
        with self.assertRaises(hand.CheckError):
            hand.check_headers(dict(header, nom_voltage=0.285), dict(header, nom_voltage=0.285))
        with self.assertRaises(hand.CheckError):
            hand.check_headers(dict(header, nom_temperature=75.0), dict(header, nom_temperature=75.0))


class Netlist(unittest.TestCase):
    def test_sources_on_every_gate_and_the_pmos_shift(self):
        netlist = hand.read_netlist(text("netlist", "continued.sp"), "TINY")
        self.assertEqual(netlist["ports"], ["VSS", "VDD", "A", "Y"])
        cell = hand.cell_text(netlist, "TINY", 0.04).splitlines()
        self.assertIn("VTN0 A_N0 A 0", cell)
        self.assertIn("VTN1 A_N1 A 0.04", cell)
        self.assertIn("N0 Y A_N0 VSS VSS nmos_lvt L=2e-08 nfin=1", cell)
        self.assertIn("N1 Y A_N1 VDD VDD pmos_lvt L=2e-08 nfin=2", cell)

    def test_width_is_dropped(self):
        cell = hand.cell_text(hand.read_netlist(text("netlist", "no_fins.sp"), "TINY"), "TINY", 0.0)
        self.assertNotIn("W=", cell)

    def test_missing_cell_short_device_and_unclosed_subcircuit_fail(self):
        for name, cell in (("continued.sp", hand.CELL), ("short_device.sp", "TINY"), ("unclosed.sp", "TINY")):
            with self.assertRaises(hand.CheckError):
                hand.read_netlist(text("netlist", name), cell)


class Readings(unittest.TestCase):
    def test_settled_edges(self):
        delays = hand.edge_delays(edge_readings(), "test")
        self.assertAlmostEqual(delays["cell_fall"], 12e-12)
        self.assertAlmostEqual(delays["cell_rise"], 16e-12)

    def test_just_past_ten_percent_of_the_rail_fails(self):
        hand.edge_delays(edge_readings(fall_after=0.0699), "test")
        with self.assertRaises(hand.CheckError):
            hand.edge_delays(edge_readings(fall_after=0.0701), "test")
        hand.edge_delays(edge_readings(rise_after=0.6301), "test")
        with self.assertRaises(hand.CheckError):
            hand.edge_delays(edge_readings(rise_after=0.6299), "test")

    def test_missing_measurement_fails(self):
        readings = edge_readings()
        del readings["m_rise_delay"]
        with self.assertRaises(hand.CheckError):
            hand.edge_delays(readings, "test")


if __name__ == "__main__":
    unittest.main()
