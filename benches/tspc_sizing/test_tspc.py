#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_tspc.py    Liberty reader and results file of tspc.py
# ------------------------------------------------------------------

import unittest

import tspc


def table(name, values):
    return (f'{name} ("vio_3_3_1") {{\n'
            f'    index_1("0.0100000000, 0.5000000000, 1.5000000000");\n'
            f'    index_2("0.0100000000, 0.5000000000, 1.5000000000");\n'
            f'    values("0, 0, 0", \\\n        "0, {values}, 0", \\\n        "0, 0, 0");\n'
            f'}}\n')


def timing(timing_type, rise, fall):
    return (f'timing () {{\n{table("rise_constraint", rise)}{table("fall_constraint", fall)}'
            f'timing_type : "{timing_type}";\n}}\n')


def delay_timing(rise, fall):
    return (f'timing () {{\n{table("cell_rise", rise)}{table("cell_fall", fall)}'
            f'timing_type : "rising_edge";\n}}\n')


LIBERTY = (f'cell ("sky130_fd_sc_hd__dfxtp_1") {{\n'
           f'pin ("CLK") {{\n{timing("min_pulse_width", 0.9, 0.9)}}}\n'
           f'pin ("D") {{\n{timing("setup_rising", 0.084, 0.2)}{timing("hold_rising", -0.06, -0.141)}}}\n'
           f'pin ("Q") {{\n{delay_timing(0.37, 0.345)}}}\n'
           f'}}\n')


class LibertyTest(unittest.TestCase):

    def test_timing_types_and_middle_entry(self):
        figures = tspc.kit_liberty(tspc.TT, LIBERTY)
        self.assertAlmostEqual(figures["rise"][2], 370.0)
        self.assertAlmostEqual(figures["fall"][2], 345.0)
        self.assertAlmostEqual(figures["setup_rise"][2], 84.0)
        self.assertAlmostEqual(figures["setup_fall"][2], 200.0)
        self.assertAlmostEqual(figures["hold_rise"][2], -60.0)
        self.assertAlmostEqual(figures["hold_fall"][2], -141.0)
        self.assertEqual(figures["setup_rise"][:2], (0.5, 0.5))

    def test_missing_timing_group_fails(self):
        with self.assertRaises(SystemExit):
            tspc.kit_liberty(tspc.TT, LIBERTY.replace("hold_rising", "hold_falling"))


class RetentionTest(unittest.TestCase):

    def row(self, stored, switched, held=True, **times):
        return {"phase": "low", "stored": stored, "switched": switched, "held": held,
                "times": {node: times.get(node) for node in "qxyz"}}

    def test_earliest_crossings(self):
        rows = [self.row(1, True, q=16000.0, z=15900.0),
                self.row(0, True, q=25300.0, y=25000.0),
                self.row(0, False, held=False)]
        summary = tspc.retention_summary(rows)
        self.assertEqual(summary["lost"], 1)
        self.assertEqual(summary["earliest"][:2], (15900.0, "z"))
        self.assertEqual(summary["q_with_earliest"], 16000.0)
        self.assertEqual(summary["earliest_q"][0], 16000.0)
        self.assertIsNone(summary["constant"])
        self.assertEqual(tspc.micro(summary["constant"]), "over 100")

    def test_tie_names_the_internal_node(self):
        summary = tspc.retention_summary([self.row(1, True, q=15934.0, z=15934.0)])
        self.assertEqual(summary["earliest"][1], "z")

    def test_nothing_crossed(self):
        summary = tspc.retention_summary([self.row(1, False)])
        self.assertIsNone(summary["earliest"])
        self.assertIsNone(summary["q_with_earliest"])


class ResultsTest(unittest.TestCase):

    def test_generated_header_and_tables(self):
        everyone = [tspc.CHOSEN] + tspc.ALTERNATIVES + ["kit"]
        designs = everyone[:-1]
        corners = tspc.ALL_CORNERS
        functions = {corner.name: {design: {"errors": 0, "glitch_hold": 0.01, "glitch_fall": 0.003,
                                            "glitch_light": 0.022, "z_hold": 0.318, "worst": (0.01, (0, 0))}
                                   for design in everyone} for corner in corners}
        delays = {corner.name: {design: dict.fromkeys(("rise", "fall", "slewr", "slewf", "yfall", "zrise", "zfall"),
                                                      259.7)
                                for design in everyone} for corner in corners}
        constraints = {(design, corner, case): {"capture": -0.045, "degraded": -0.039}
                       for design in everyone for corner in corners
                       for case in tspc.CONSTRAINT_CASES + tspc.RETENTION_CASES}
        energy = {design: {value: {"supply_fj": -0.001, "quiet_fj": 0.01, "pin_ff": 1.75, "pin_fj": 5.67}
                           for value in (0, 1)} for design in everyone}
        retention = {corner.name: {design: [{"phase": phase, "stored": 1, "switched": True, "held": True,
                                             "times": {"q": None, "x": 22600.0, "y": None, "z": None}}
                                            for phase in ("low", "high")] for design in designs}
                     for corner in corners}
        liberty = {corner.name: tspc.kit_liberty(corner, LIBERTY) for corner in corners}
        lines = tspc.results_lines("python3 benches/tspc_sizing/tspc.py --skip-sweep", 28.0, "ngspice-45",
                                   everyone, functions, delays, constraints, energy, retention,
                                   "matches the chosen design", liberty)
        text = "\n".join(lines)
        self.assertTrue(lines[0].startswith("Generated by `python3 benches/tspc_sizing/tspc.py --skip-sweep`"))
        self.assertIn("| chosen | tt_025C_1v80 | 0 | 1.0 | 0.01 ns, D 0 0 | 0.3 | 2.2 | 31.8 |", text)
        self.assertIn("| chosen | ff_100C_1v95 | high | 0 | 22.6 | X, Q=1, switched D | over 100 |", text)
        self.assertIn("| tt_025C_1v80 | 0.50 | 0.50 | 84 | 200 | -60 | -141 |", text)
        self.assertIn("| chosen | 1 | 0.00 | 1.75 | 5.67 | 5.67 |", text)


if __name__ == "__main__":
    unittest.main()
