#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_race.py    Tests of the race study's judging and parsing
# ------------------------------------------------------------------

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import race  # noqa: E402
import tspc  # noqa: E402

HOLD_STORED_1 = race.Case("hold", 1, "own", race.FAST_CLOCK)
HOLD_STORED_0 = race.Case("hold", 0, "own", race.FAST_CLOCK)
SETUP_RISING = race.Case("setup", 0, 0.5, 0.5)
VDD = 1.8


def found(high, low, qmax, qmin, delay=None):
    values = {"high": high, "low": low, "qmax": qmax, "qmin": qmin}
    if delay is not None:
        values["delay"] = delay
    return values


class Boundary(unittest.TestCase):

    def test_smallest_offset_from_which_all_pass_in_either_order(self):
        points = [(0.1, True), (-0.1, False), (0.0, True), (0.2, True)]
        self.assertEqual(race.boundary(points), 0.0)
        self.assertEqual(race.boundary(list(reversed(points))), 0.0)

    def test_a_failure_above_a_pass_moves_the_boundary_up(self):
        self.assertEqual(race.boundary([(0.0, True), (0.1, False), (0.2, True)]), 0.2)
        self.assertIsNone(race.boundary([(0.0, False), (0.1, False)]))


class Passes(unittest.TestCase):

    def test_delay_limit_is_ten_percent_over_the_settled_value(self):
        settled = 100e-12
        self.assertTrue(race.passes(HOLD_STORED_1, found(0.0, 0.0, 1.8, 0.0, 110e-12), settled, VDD, "t"))
        self.assertFalse(race.passes(HOLD_STORED_1, found(0.0, 0.0, 1.8, 0.0, 110.5e-12), settled, VDD, "t"))
        self.assertFalse(race.passes(HOLD_STORED_1, found(0.0, 0.0, 1.8, 0.0), settled, VDD, "t"))

    def test_a_kept_zero_must_stay_below_mid_supply(self):
        self.assertTrue(race.passes(HOLD_STORED_0, found(0.0, 0.0, 0.89, 0.0), 0.0, VDD, "t"))
        self.assertFalse(race.passes(HOLD_STORED_0, found(0.0, 0.0, 0.91, 0.0), 0.0, VDD, "t"))

    def test_end_levels_just_past_the_rail_share_fail(self):
        self.assertTrue(race.passes(HOLD_STORED_0, found(0.18, 0.17, 0.2, 0.0), 0.0, VDD, "t"))
        self.assertFalse(race.passes(HOLD_STORED_0, found(0.19, 0.0, 0.2, 0.0), 0.0, VDD, "t"))
        self.assertFalse(race.passes(HOLD_STORED_0, found(0.0, 0.19, 0.2, 0.0), 0.0, VDD, "t"))

    def test_a_setup_captures_the_opposite_of_the_stored_value(self):
        settled = 200e-12
        self.assertTrue(race.passes(SETUP_RISING, found(1.8, 1.8, 1.8, 0.0, 200e-12), settled, VDD, "t"))
        self.assertFalse(race.passes(SETUP_RISING, found(0.0, 0.0, 0.0, 0.0, 200e-12), settled, VDD, "t"))

    def test_a_missing_level_stops_the_run(self):
        with self.assertRaises(SystemExit):
            race.passes(HOLD_STORED_0, {"high": 0.0, "low": 0.0, "qmax": 0.0}, 0.0, VDD, "t")


class Reading(unittest.TestCase):

    def test_values_by_copy_and_failed_measures_left_out(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "deck.log"
            log.write_text("dmid_3              =   6.10845e-09\n"
                           "s0c12_5 = 1.799e+00 targ= 1 trig= 0\n"
                           "delay_3 = failed\n")
            values = race.read(log)
        self.assertEqual(values[3], {"dmid": 6.10845e-09})
        self.assertAlmostEqual(values[5]["s0c12"], 1.799)

    def test_a_netlist_without_the_cell_or_with_other_port_order_stops(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cell.spice"
            path.write_text(".subckt other CLK D VGND VNB VPB VPWR Q\n.ends\n")
            with self.assertRaises(SystemExit):
                race.from_file("x", path, "adslice_tspcq_1")
            path.write_text(".subckt adslice_tspcq_1 D CLK VGND VNB VPB VPWR Q\n.ends\n")
            with self.assertRaises(SystemExit):
                race.from_file("x", path, "adslice_tspcq_1")
            path.write_text(".subckt adslice_tspcq_1 CLK D VGND VNB VPB VPWR Q\nX0 a b c d m\n.ends\n")
            candidate = race.from_file("x y", path, "adslice_tspcq_1")
        self.assertTrue(candidate.text.startswith(".subckt c_x_y CLK D VGND VNB VPB VPWR Q\n"))


    def test_wiring_takes_capacitors_on_shared_nets_only(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cell.spice"
            path.write_text("X0 a b c d m\nCw0 CLK x 1e-16\nCw1 y z 2e-16\nCw2 zb Q 3e-16\n")
            self.assertEqual(race.wiring_of(path), ["Cw0 CLK x 1e-16", "Cw1 y z 2e-16", "Cw2 zb Q 3e-16"])
            candidate = race.from_sizes("w", race.wiring_of(path))
            self.assertIn("Cw2 zb Q 3e-16\n.ends", candidate.text)
            path.write_text("Cw0 CLK a_11_22 1e-16\n")
            with self.assertRaises(SystemExit):
                race.wiring_of(path)
            path.write_text("X0 a b c d m\n")
            with self.assertRaises(SystemExit):
                race.wiring_of(path)


def card(device):
    return (device.name.upper(), device.drain.lower(), device.gate.lower(), device.source.lower(),
            device.bulk.lower(), device.model, round(device.width, 3), round(device.length, 3))


class Candidates(unittest.TestCase):

    def test_present_sizes_match_the_drawn_netlist(self):
        modelled = sorted(card(device) for device in race.candidate_devices(race.BASE))
        self.assertEqual(modelled, tspc.cdl_devices())

    def test_every_candidate_keeps_stage_3_the_output_and_the_z_keepers(self):
        kept = ("XP4", "XN4", "XN5", "XP5", "XN6", "XP9", "XN9", "XP8", "XN7", "XP6", "XN8")
        present = {device.name: device for device in race.candidate_devices(race.BASE)}
        for name, changes in race.STUDY:
            devices = {device.name: device for device in race.candidate_devices(dict(race.BASE, **changes))}
            for device in kept:
                self.assertEqual(devices[device], present[device], f"{name} {device}")

    def test_p6_and_n8_take_their_gate_from_zb(self):
        text = race.from_sizes("today").text
        self.assertIn("\nXP6 z zb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.150 ", text)
        self.assertIn("\nXN8 z zb n3 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150 ", text)
        self.assertIn("\nXP8 zb z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.840 l=0.150 ", text)

    def test_the_output_inverter_takes_qb_from_zb(self):
        text = race.from_sizes("today").text
        self.assertIn("\nXP9 qb zb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.640 l=0.150 ", text)
        self.assertIn("\nXN9 qb zb VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150 ", text)
        self.assertIn("\nXP5 Q qb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.840 l=0.150 ", text)
        self.assertIn("\nXN6 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.650 l=0.150 ", text)


class Report(unittest.TestCase):

    def test_race_only_report_names_the_command_and_the_run(self):
        candidate = race.from_sizes("today")
        holds = {(race.TT.name, "today", case): {"value_ps": value, "resolution_ps": 3.0}
                 for case, value in ((HOLD_STORED_0, 11.0), (HOLD_STORED_1, 81.0))}
        timing = {(race.TT.name, name, point): {"rise": 205.0, "fall": 146.0, "slew": 43.0}
                  for name in ("today", "dfxtp_1 netlist") for point in ("light", "middle", "pin")}
        results = (holds, {}, timing, None, None, [HOLD_STORED_0, HOLD_STORED_1])
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "race.md"
            verdicts = race.write_report(path, "python3 benches/tspc_sizing/race.py --race-only --out race.md",
                                         31.4, "ngspice-45", [candidate], [race.TT], results, True)
            lines = path.read_text().splitlines()
        self.assertEqual(lines[0], "Generated by `python3 benches/tspc_sizing/race.py --race-only --out race.md`.")
        self.assertIn("The run took 31 minutes on 3 ngspice-45 processes of one thread each.", lines)
        self.assertIn("| today | 81 / 205 / 124 | meets |", lines)
        self.assertEqual(verdicts, {"today": True})


class Chain(unittest.TestCase):

    def test_each_stage_is_checked_against_the_pattern_shifted_by_its_place(self):
        bits = [0, 1, 1, 0]
        levels = [{0: 0.0, 1: 1.8, 2: 1.8, 3: 0.0}, {1: 0.0, 2: 1.8, 3: 1.8}]
        self.assertEqual(race.chain_errors(bits, levels, VDD), (0, None))
        levels[1][2] = 0.0
        levels[0][3] = 1.8
        self.assertEqual(race.chain_errors(bits, levels, VDD), (2, (0, 3, 0)))

    def test_pattern_is_fixed_and_holds_every_pair(self):
        bits = race.pattern()
        self.assertEqual(len(bits), race.CHAIN_BITS)
        self.assertEqual(bits, race.pattern())
        pairs = {tuple(bits[index:index + 2]) for index in range(len(bits) - 1)}
        self.assertEqual(pairs, {(0, 0), (0, 1), (1, 0), (1, 1)})


class Waveforms(unittest.TestCase):

    def test_ramp_spans_the_table_transition_from_20_to_80_percent(self):
        self.assertAlmostEqual(race.ramp(0.06), 0.1)

    def test_a_data_edge_is_centred_on_its_time(self):
        points = race.data(VDD, 0.06, 0, [(5.0, 1)])
        self.assertEqual(points, [(0.0, 0.0), (4.95, 0.0), (5.05, 1.8)])

    def test_figures_beyond_the_span_print_as_such(self):
        self.assertEqual(race.ps(math.inf), "above span")
        self.assertEqual(race.ps(-math.inf), "below span")
        self.assertEqual(race.ps(84.6), "85")


if __name__ == "__main__":
    unittest.main()
