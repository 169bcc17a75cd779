#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_q_load.py    Liberty reading, figures and searches of q_load.py
# ------------------------------------------------------------------

import math
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import q_load  # noqa: E402
from q_load import MeasureError  # noqa: E402

CASES = q_load.REPO / "tests" / "cases"
TINY = (CASES / "q_load" / "tiny.lib").read_text()


class Liberty(unittest.TestCase):
    def test_reads_max_capacitance_and_width(self):
        library = q_load.parse_liberty(TINY)
        self.assertEqual(q_load.max_capacitance(library, "latch_1", "Q"), 0.162058)
        self.assertEqual(q_load.min_pulse_width(library, "latch_1", "P"), {0.01: 0.15, 0.5: 0.5, 1.5: 0.9})

    def test_committed_library_reads(self):
        library = q_load.parse_liberty((q_load.REPO / "lib" / "adslice__tt_025C_1v80.lib").read_text())
        self.assertGreater(q_load.max_capacitance(library, q_load.LATCH, "Q"), 0)
        self.assertEqual(sorted(q_load.min_pulse_width(library, q_load.FLOP, "CLK")), list(q_load.TRANSITIONS))

    def test_missing_parts_fail(self):
        library = q_load.parse_liberty(TINY)
        for call in (lambda: q_load.max_capacitance(library, "nokit_1", "Q"),
                     lambda: q_load.max_capacitance(library, "bare_1", "Q"),
                     lambda: q_load.min_pulse_width(library, "bare_1", "P"),
                     lambda: q_load.min_pulse_width(library, "latch_1", "Q")):
            with self.assertRaises(MeasureError):
                call()

    def test_garbled_text_fails(self):
        for text in (TINY.rstrip()[:-1], TINY + "cell (x) { }\n", "cell (x) { }\n", TINY.replace("(1, pf)", "(1 pf"),
                     TINY.replace('max_capacitance : 0.162058;', 'max_capacitance : 0.162058'),
                     TINY.replace('"0.1500000, 0.5000000",', '"0.1500000, 0.5000000, 0.7",')):
            with self.assertRaises(MeasureError):
                library = q_load.parse_liberty(text)
                q_load.min_pulse_width(library, "latch_1", "P")
                q_load.max_capacitance(library, "latch_1", "Q")

    def test_transition_must_be_in_the_table(self):
        self.assertEqual(q_load.at_transition({0.01: 0.15, 0.5: 0.5}, 0.5, "t"), 0.5)
        with self.assertRaises(MeasureError):
            q_load.at_transition({0.01: 0.15, 0.5: 0.5}, 0.02, "t")


class Figures(unittest.TestCase):
    TABLE = {0.01: 0.151, 0.5: 0.5, 1.5: 0.9}

    def test_ratio_of_equal_widths_is_one_and_just_past_is_over(self):
        _, ratio, _ = q_load.worst_ratio({0.01: 151e-12}, self.TABLE, "t")
        self.assertAlmostEqual(ratio, 1.0, places=9)
        _, ratio, _ = q_load.worst_ratio({0.01: 151.2e-12}, self.TABLE, "t")
        self.assertGreater(ratio, 1.0)
        self.assertLess(ratio, 1.002)

    def test_worst_ratio_in_either_order(self):
        worst, ratio, _ = q_load.worst_ratio({0.01: 100e-12, 0.5: 600e-12}, self.TABLE, "t")
        self.assertEqual((worst, round(ratio, 6)), (0.5, 1.2))
        worst, ratio, _ = q_load.worst_ratio({0.01: 200e-12, 0.5: 400e-12}, self.TABLE, "t")
        self.assertEqual(worst, 0.01)
        self.assertAlmostEqual(ratio, 200 / 151, places=9)

    def test_bad_widths_fail(self):
        for shortest, table in (({}, self.TABLE), ({0.02: 1e-10}, self.TABLE), ({0.01: 0.0}, self.TABLE),
                                ({0.01: 1e-10}, {0.01: 0.0})):
            with self.assertRaises(MeasureError):
                q_load.worst_ratio(shortest, table, "t")

    def test_misses_count_failed_writes(self):
        self.assertEqual(q_load.misses({"first 0": True, "1": False, "0": False}), 2)
        self.assertEqual(q_load.misses({"first 0": True, "1": True, "0": True}), 0)
        with self.assertRaises(MeasureError):
            q_load.misses({})

    def test_settle_grows_with_the_load(self):
        self.assertAlmostEqual(q_load.settle(0.162058), 3.0 + 60.0 * 0.162058)


class Waveforms(unittest.TestCase):
    def test_test_pulse_follows_the_settled_setting_pulse(self):
        timeline = q_load.Timeline(0.162058)
        self.assertGreater(timeline.data, timeline.set_end)
        self.assertGreaterEqual(timeline.test - q_load.pulse.ramp(1.5), timeline.set_end + timeline.settle)
        widths = {(0.01, 1): 1e-10, (1.5, 0): 2e-9}
        self.assertGreater(timeline.stop(widths), timeline.check(2e-9, 1.5))

    def test_enable_bar_is_the_enable_inverted(self):
        timeline = q_load.Timeline(0.0013)
        for transition in q_load.TRANSITIONS:
            for width in (1e-12, 3e-10, 4e-9):
                high = q_load.enable_points(1.8, timeline, transition, width, True)
                low = q_load.enable_points(1.8, timeline, transition, width, False)
                self.assertEqual([moment for moment, _ in high], [moment for moment, _ in low])
                for (_, up), (_, down) in zip(high, low):
                    self.assertAlmostEqual(up + down, 1.8)
                self.assertEqual(max(value for _, value in high), 1.8)

    def test_load_goes_before_the_end(self):
        text = q_load.with_load("* t\nxl a b c\n.end\n", "q8", 0.162058)
        self.assertIn("cqload q8 0 1.620580e-13\n.end\n", text)
        for bad in ("* t\nxl a b c\n", "* t\n.end\nxl a b c\n.end\n"):
            with self.assertRaises(MeasureError):
                q_load.with_load(bad, "q8", 0.1)


class Inputs(unittest.TestCase):
    def test_unset_environment_fails(self):
        saved = {name: os.environ.pop(name) for name in list(os.environ) if name.startswith("SIGNOFF_")}
        try:
            with self.assertRaises(MeasureError) as caught:
                q_load.setting()
            self.assertIn("SIGNOFF_NETLIST", str(caught.exception))
        finally:
            os.environ.update(saved)

    def test_extracted_block_needs_the_cell_and_its_ports(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cells.spice"
            path.write_text(".subckt adslice_tspcq_1 CLK D VGND VNB VPB VPWR Q\nX0 Q D VGND VNB n w=1 l=0.15\n.ends\n")
            self.assertEqual(q_load.extracted_block(path, q_load.FLOP, q_load.FLOP_PORTS)[-2], ".ends")
            with self.assertRaises(MeasureError):
                q_load.extracted_block(path, "adslice_nokit_1", q_load.FLOP_PORTS)
            with self.assertRaises(MeasureError):
                q_load.extracted_block(path, q_load.FLOP, ("D", "CLK", "VGND", "VNB", "VPB", "VPWR", "Q"))


class FakeSession:
    # Answers a trial with Q waves that write when the width reaches a boundary
    def __init__(self, vdd, timeline, boundary, setting_writes=True):
        self.vdd, self.timeline, self.boundary, self.setting_writes = vdd, timeline, boundary, setting_writes
        self.widths = {}

    def send(self, command):
        return []

    def transient(self, stop, step=None):
        self.stop = stop

    def waves(self, vectors):
        found = {}
        for index, (transition, value) in enumerate(q_load.copies()):
            old = (1 - value) * self.vdd if self.setting_writes else value * self.vdd
            new = value * self.vdd if self.widths[(transition, value)] >= self.boundary else old
            times = [0.0, self.timeline.test * 1e-9, (self.timeline.test + 0.1) * 1e-9, self.stop * 1e-9]
            found[f"v(q{index})"] = (times, [old, old, new, new])
        return found


class Trials(unittest.TestCase):
    def trial(self, session, widths):
        session.widths = widths
        return q_load.alone_trial(session, q_load.pulse.Corner("tt", "tt", 1.8, 25), session.timeline, widths, True)

    def test_verdict_follows_q_at_the_check(self):
        timeline = q_load.Timeline(0.0013)
        session = FakeSession(1.8, timeline, 1e-10)
        widths = {key: (2e-10 if key[1] else 5e-11) for key in q_load.copies()}
        verdicts = self.trial(session, widths)
        self.assertEqual({key: verdict for key, verdict in verdicts.items()}, {key: bool(key[1]) for key in q_load.copies()})

    def test_setting_pulse_that_does_not_write_fails(self):
        timeline = q_load.Timeline(0.0013)
        session = FakeSession(1.8, timeline, 1e-10, setting_writes=False)
        with self.assertRaises(MeasureError):
            self.trial(session, dict.fromkeys(q_load.copies(), 2e-10))


@unittest.skipUnless(shutil.which("ngspice"), "ngspice is not on PATH")
class IdealCells(unittest.TestCase):
    # Switch cells of known write time. The Q load bears on neither.
    def shortest(self, cell, enable_bar):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            header = folder / "header.spice"
            header.write_text(".temp 25\n.param vdd=1.8\n")
            corner = q_load.pulse.Corner("tt_025C_1v80", "tt", 1.8, 25, str(header))
            lines = [f'.include "{CASES / "ideal_latches.spice"}"', f'.include "{CASES / "q_load" / "ideal_flop.spice"}"']
            deck = q_load.alone_deck(corner, lines, cell, 0.162058, enable_bar)
            session = q_load.pulse.Session(folder / "run", "ideal", deck, ["set ngbehavior=hsa"])
            try:
                return q_load.shortest_writes(session, corner, 0.162058, enable_bar)[0]
            finally:
                session.close()

    def test_latch_writes_after_its_time_constant(self):
        # 50.2 ps ln 2 at every transition, for a 1 and a 0
        for transition, width in self.shortest("ideal_plat", True).items():
            self.assertLess(abs(width - 50.2e-12 * math.log(2)), 1.5e-12, transition)

    def test_flop_captures_after_its_time_constant(self):
        for transition, width in self.shortest("ideal_flop_rc", False).items():
            self.assertLess(abs(width - 100.1e-12 * math.log(2)), 1.5e-12, transition)

    def test_swapped_enables_never_write(self):
        with self.assertRaises(MeasureError):
            self.shortest("ideal_plat_swapped", True)


if __name__ == "__main__":
    unittest.main()
