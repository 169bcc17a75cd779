#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_measures.py    Waveform measurements on hand-made waveforms
# ------------------------------------------------------------------

import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measures  # noqa: E402
from measures import MeasureError  # noqa: E402

VDD = 1.8
PS = 1e-12


def ramps(points):
    # points are (time in ps, volts)
    return [moment * PS for moment, _ in points], [value for _, value in points]


def high_pulse(rise, fall, edge=40.0, top=VDD):
    # 50% points at rise and fall, straight edges edge ps long
    half = edge / 2
    return ramps([(0, 0), (rise - half, 0), (rise + half, top), (fall - half, top), (fall + half, 0), (2000, 0)])


def low_pulse(fall, rise, edge=40.0, bottom=0.0):
    half = edge / 2
    return ramps([(0, VDD), (fall - half, VDD), (fall + half, bottom), (rise - half, bottom),
                  (rise + half, VDD), (2000, VDD)])


class Crossing(unittest.TestCase):

    def test_straight_ramp_crosses_at_its_middle(self):
        wave = ramps([(0, 0), (1000, VDD)])
        self.assertAlmostEqual(measures.crossing(wave, 0.9, True) / PS, 500.0)
        self.assertAlmostEqual(measures.crossing(wave, 0.45, True) / PS, 250.0)

    def test_falling_crossing_after_start(self):
        wave = ramps([(0, VDD), (100, 0), (200, VDD), (300, 0)])
        self.assertAlmostEqual(measures.crossing(wave, 0.9, False) / PS, 50.0)
        self.assertAlmostEqual(measures.crossing(wave, 0.9, False, 60 * PS) / PS, 250.0)

    def test_no_crossing_fails(self):
        with self.assertRaises(MeasureError):
            measures.crossing(ramps([(0, 0), (100, 0.89)]), 0.9, True)

    def test_garbled_waves_fail(self):
        for wave in (None, ([0.0, 1.0], [0.0]), ([0.0], [0.0]), ([0.0, 1.0], [0.0, math.nan]),
                     ([1.0, 0.0], [0.0, 1.0]), ([0.0, 1.0], [0.0, "1.8"])):
            with self.assertRaises(MeasureError):
                measures.crossing(wave, 0.9, True)

    def test_value_outside_the_wave_fails(self):
        with self.assertRaises(MeasureError):
            measures.value_at(ramps([(0, 0), (100, VDD)]), 101 * PS)


class Pulse(unittest.TestCase):

    def test_widths_and_skews_by_hand(self):
        # P from 1000 to 1200 ps, PB from 1030 to 1250 ps
        edges = measures.pulse(high_pulse(1000, 1200), low_pulse(1030, 1250), VDD, 500 * PS)
        self.assertAlmostEqual(edges["p_width"] / PS, 200.0)
        self.assertAlmostEqual(edges["pb_width"] / PS, 220.0)
        self.assertAlmostEqual(edges["start_skew"] / PS, 30.0)
        self.assertAlmostEqual(edges["end_skew"] / PS, 50.0)
        self.assertAlmostEqual(edges["open"] / PS, 1000.0)
        self.assertAlmostEqual(edges["close"] / PS, 1250.0)

    def test_early_pb_gives_negative_skew(self):
        edges = measures.pulse(high_pulse(1030, 1250), low_pulse(1000, 1200), VDD, 500 * PS)
        self.assertAlmostEqual(edges["start_skew"] / PS, -30.0)
        self.assertAlmostEqual(edges["end_skew"] / PS, -50.0)
        self.assertAlmostEqual(edges["open"] / PS, 1000.0)
        self.assertAlmostEqual(edges["close"] / PS, 1250.0)

    def test_narrower_wider_and_skew_in_both_orders(self):
        one = measures.pulse(high_pulse(1000, 1200), low_pulse(1030, 1250), VDD, 500 * PS)
        two = measures.pulse(high_pulse(1030, 1250), low_pulse(1000, 1200), VDD, 500 * PS)
        for edges in (one, two):
            self.assertAlmostEqual(measures.narrower(edges) / PS, 200.0)
            self.assertAlmostEqual(measures.wider(edges) / PS, 220.0)
            self.assertAlmostEqual(measures.worst_skew(edges) / PS, 50.0)

    def test_peak_and_lowest(self):
        edges = measures.pulse(high_pulse(1000, 1200, top=1.7), low_pulse(1000, 1200, bottom=0.2), VDD, 0.0)
        self.assertAlmostEqual(edges["p_peak"], 1.7)
        self.assertAlmostEqual(edges["pb_lowest"], 0.2)

    def test_missing_pb_pulse_fails(self):
        with self.assertRaises(MeasureError):
            measures.pulse(high_pulse(1000, 1200), ramps([(0, VDD), (2000, VDD)]), VDD, 0.0)


class Limits(unittest.TestCase):

    def far(self, width, peak, lowest):
        edges = measures.pulse(high_pulse(1000, 1000 + width, top=peak),
                               low_pulse(1000, 1000 + width, bottom=lowest), VDD, 0.0)
        return measures.far_passes(edges, (True, True), 100 * PS, VDD, 1.3, 0.9)

    def test_margin_just_either_side(self):
        self.assertTrue(self.far(130.5, VDD, 0.0))
        self.assertFalse(self.far(129.5, VDD, 0.0))

    def test_margin_takes_the_narrower_line_in_either_order(self):
        for p_width, pb_width in ((200, 129.5), (129.5, 200)):
            edges = measures.pulse(high_pulse(1000, 1000 + p_width), low_pulse(1000, 1000 + pb_width), VDD, 0.0)
            self.assertFalse(measures.far_passes(edges, (True, True), 100 * PS, VDD, 1.3, 0.9))
        for p_width, pb_width in ((200, 130.5), (130.5, 200)):
            edges = measures.pulse(high_pulse(1000, 1000 + p_width), low_pulse(1000, 1000 + pb_width), VDD, 0.0)
            self.assertTrue(measures.far_passes(edges, (True, True), 100 * PS, VDD, 1.3, 0.9))

    def test_swing_just_either_side(self):
        self.assertTrue(self.far(200, 0.9 * VDD + 0.002, 0.0))
        self.assertFalse(self.far(200, 0.9 * VDD - 0.002, 0.0))
        self.assertTrue(self.far(200, VDD, 0.1 * VDD - 0.002))
        self.assertFalse(self.far(200, VDD, 0.1 * VDD + 0.002))

    def test_a_missed_write_fails(self):
        edges = measures.pulse(high_pulse(1000, 1300), low_pulse(1000, 1300), VDD, 0.0)
        self.assertFalse(measures.far_passes(edges, (True, False), 100 * PS, VDD, 1.3, 0.9))
        self.assertFalse(measures.far_passes(edges, (False, True), 100 * PS, VDD, 1.3, 0.9))


class Edges(unittest.TestCase):

    def test_ten_to_ninety_is_four_fifths_of_a_straight_edge(self):
        wave = ramps([(0, 0), (1000, 0), (1100, VDD), (1300, VDD), (1360, 0), (2000, 0)])
        lead, trail = measures.edge_times(wave, VDD, 500 * PS, True)
        self.assertAlmostEqual(lead / PS, 80.0)
        self.assertAlmostEqual(trail / PS, 48.0)

    def test_low_pulse_edges(self):
        wave = ramps([(0, VDD), (1000, VDD), (1060, 0), (1300, 0), (1400, VDD), (2000, VDD)])
        lead, trail = measures.edge_times(wave, VDD, 500 * PS, False)
        self.assertAlmostEqual(lead / PS, 48.0)
        self.assertAlmostEqual(trail / PS, 80.0)

    def test_pulse_short_of_the_rail_uses_its_own_swing(self):
        wave = ramps([(0, 0), (1000, 0), (1100, 1.2), (1200, 0), (2000, 0)])
        lead, trail = measures.edge_times(wave, VDD, 500 * PS, True)
        self.assertAlmostEqual(lead / PS, 80.0)
        self.assertAlmostEqual(trail / PS, 80.0)


class Latch(unittest.TestCase):

    def test_written_within_a_tenth_of_the_rail(self):
        low = ramps([(0, 0.17), (100, 0.17)])
        self.assertTrue(measures.written(low, VDD, 0, 50 * PS))
        self.assertFalse(measures.written(ramps([(0, 0.19), (100, 0.19)]), VDD, 0, 50 * PS))
        self.assertTrue(measures.written(ramps([(0, 1.63), (100, 1.63)]), VDD, 1, 50 * PS))
        self.assertFalse(measures.written(ramps([(0, 1.61), (100, 1.61)]), VDD, 1, 50 * PS))

    def test_kept_fails_on_a_dip_through_mid_supply(self):
        dip = ramps([(0, VDD), (100, VDD), (150, 0.85), (200, VDD), (400, VDD)])
        self.assertFalse(measures.kept(dip, VDD, 1, 0.0, 400 * PS))
        shallow = ramps([(0, VDD), (100, VDD), (150, 0.95), (200, VDD), (400, VDD)])
        self.assertTrue(measures.kept(shallow, VDD, 1, 0.0, 400 * PS))

    def test_p_to_q_from_the_earlier_opening_edge(self):
        for p, pb in ((high_pulse(1000, 1200), low_pulse(1030, 1250)),
                      (high_pulse(1030, 1250), low_pulse(1000, 1200))):
            edges = measures.pulse(p, pb, VDD, 500 * PS)
            q = ramps([(0, 0), (1080, 0), (1120, VDD), (2000, VDD)])
            self.assertAlmostEqual(measures.p_to_q(q, VDD, edges, True) / PS, 100.0)


class Room(unittest.TestCase):

    def test_room_by_hand(self):
        # 90 + 73 - (120 + 15 + 10) = 18 ps
        room = measures.loop_room(90 * PS, 73 * PS, 120 * PS, 15 * PS, 10 * PS)
        self.assertAlmostEqual(room / PS, 18.0)

    def test_least_room_in_either_order(self):
        self.assertEqual(measures.worst_room({1: 20 * PS, 8: -5 * PS}), (8, -5 * PS))
        self.assertEqual(measures.worst_room({8: -5 * PS, 1: 20 * PS}), (8, -5 * PS))

    def test_missing_figures_fail(self):
        with self.assertRaises(MeasureError):
            measures.loop_room(None, 73 * PS, 120 * PS, 15 * PS, 10 * PS)
        with self.assertRaises(MeasureError):
            measures.loop_room(90 * PS, 73 * PS, math.nan, 15 * PS, 10 * PS)
        with self.assertRaises(MeasureError):
            measures.worst_room({})


class Energy(unittest.TestCase):

    def test_constant_current_by_hand(self):
        # 1 mA drawn for 10 ns at 1.8 V over five cycles is 3.6 pJ a cycle
        wave = ([0.0, 20e-9], [-1e-3, -1e-3])
        self.assertAlmostEqual(measures.energy({"v": wave}, VDD, 5e-9, 15e-9, 5) / 1e-12, 3.6)

    def test_window_outside_the_wave_fails(self):
        with self.assertRaises(MeasureError):
            measures.energy({"v": ([0.0, 1e-9], [0.0, 0.0])}, VDD, 0.0, 2e-9, 1)


def bisect(trial, passing, failing, resolution, steps):
    found = measures.bisect_together(lambda values: {"one": trial(values["one"])},
                                     {"one": passing}, {"one": failing}, resolution, steps)
    return found["one"]


class Searches(unittest.TestCase):

    def test_bisection_stays_on_the_passing_side(self):
        found = bisect(lambda width: width >= 0.37, 1.0, 0.0, 0.001, 30)
        self.assertGreaterEqual(found, 0.37)
        self.assertLess(found, 0.371)

    def test_bisection_in_step_keeps_each_key(self):
        thresholds = {"a": 0.2, "b": 0.7}
        found = measures.bisect_together(lambda values: {key: values[key] >= thresholds[key] for key in values},
                                         {"a": 1.0, "b": 1.0}, {"a": 0.0, "b": 0.0}, 0.001, 30)
        self.assertAlmostEqual(found["a"], 0.2, delta=0.001)
        self.assertAlmostEqual(found["b"], 0.7, delta=0.001)

    def test_bounds_on_the_wrong_side_fail(self):
        with self.assertRaises(MeasureError):
            bisect(lambda width: width >= 0.37, 0.3, 0.0, 0.001, 30)
        with self.assertRaises(MeasureError):
            bisect(lambda width: width >= 0.37, 1.0, 0.5, 0.001, 30)

    def test_step_limit_fails(self):
        with self.assertRaises(MeasureError):
            bisect(lambda width: width >= 0.37, 1.0, 0.0, 0.001, 3)

    def test_largest_passing_in_either_order(self):
        points = [(10, True), (40, False), (20, True), (30, True), (50, True)]
        self.assertEqual(measures.largest_passing(points), 30)
        self.assertEqual(measures.largest_passing(list(reversed(points))), 30)
        with self.assertRaises(MeasureError):
            measures.largest_passing([(10, False), (20, True)])


if __name__ == "__main__":
    unittest.main()
