#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_pulse.py    Netlists, wiring and waveforms of pulse.py
# ------------------------------------------------------------------

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measures  # noqa: E402
import pulse  # noqa: E402
from measures import MeasureError  # noqa: E402

TECH = """
extract
 style ngspice variants (),(orig),(si)
 variants (),(orig)
 lambda 1E6
 variants *
 resist (allm2)/metal2 125
 contact mcon 9300
 contact m2c 4500
variants (hrhc)
 resist (allm2)/metal2 145
 contact m2c 15000
variants (),(orig),(si)
 defaultsidewall allm2 metal2 50 0.3
 defaultareacap allm2 metal2 17.5
 defaultperimeter allm2 metal2 37.76
variants (hrhc),(hrlc)
 defaultareacap allm2 metal2 14.0
variants *
end
"""


class Wiring(unittest.TestCase):

    def test_default_style_only(self):
        values = pulse.tech_values(TECH)
        self.assertEqual(values["sheet"], [125.0])
        self.assertEqual(values["via"], [4500.0])
        self.assertEqual(values["area"], [17.5])
        self.assertEqual(values["sidewall"], [50.0, 0.3])

    def test_row_of_line_by_hand(self):
        # 0.125 ohm/sq over 2.72 / 0.14 squares, (17.5 x 0.14 + 2 x 37.76) aF/um
        # over 2.72 um, and 50 / (0.32 + 0.3) aF/um over 2.72 um
        wire = pulse.wiring(pulse.tech_values(TECH))
        self.assertAlmostEqual(wire["resistance"], 2.4286, places=4)
        self.assertAlmostEqual(wire["via"], 13.8)
        self.assertAlmostEqual(wire["ground"], 0.21208, places=5)
        self.assertAlmostEqual(wire["coupling"], 0.21935, places=5)

    def test_missing_value_fails(self):
        with self.assertRaises(MeasureError):
            pulse.tech_values(TECH.replace(" defaultsidewall allm2 metal2 50 0.3\n", ""))
        with self.assertRaises(MeasureError):
            pulse.tech_values(TECH.replace("extract", "extrude"))


class Netlists(unittest.TestCase):

    def test_template_widths(self):
        with self.assertRaises(ValueError):
            pulse.pfet("XP", "a", "b", "c", 0.41)
        with self.assertRaises(ValueError):
            pulse.nfet("XN", "a", "b", "c", 0.35)
        with self.assertRaises(ValueError):
            pulse.nfet("XN", "a", "b", "c", 0.422)
        self.assertEqual(pulse.nfet("XN", "a", "b", "c", 0.36).model, pulse.NFET_SPECIAL)
        self.assertEqual(pulse.nfet("XN", "a", "b", "c", 0.42).model, pulse.NFET)

    def test_latch_clock_devices(self):
        devices = {device.name: device for device in pulse.latch_devices(pulse.LATCH)}
        self.assertEqual({name for name, device in devices.items() if device.gate == "P"}, {"XMN2", "XMP4"})
        self.assertEqual({name for name, device in devices.items() if device.gate == "PB"}, {"XMP2", "XMN4"})
        self.assertEqual((devices["XMP2"].drain, devices["XMN2"].drain), ("X", "X"))

    def test_latch_output_stage(self):
        devices = pulse.latch_devices(pulse.LATCH)
        gated = {net: {device.name for device in devices if device.gate == net} for net in ("X", "XB", "QB")}
        self.assertEqual(gated, {"X": {"XMP6", "XMN6"}, "XB": {"XMP3", "XMN3", "XMP7", "XMN7"}, "QB": {"XMP5", "XMN5"}})
        self.assertEqual({device.name for device in devices if device.drain == "Q"}, {"XMP5", "XMN5"})

    def test_series_stage_and_taps(self):
        generator = pulse.GENERATOR._replace(stages=((0.42, 0.42, 1, 1),) * 2 + ((0.42, 0.42, 2, 3),) * 3)
        devices = pulse.generator_devices(generator)
        stage = [device for device in devices if device.name.startswith(("XIP3", "XIN3"))]
        self.assertEqual(len(stage), 5)
        self.assertEqual(sorted(device.drain for device in stage if device.drain == "c3"), ["c3", "c3"])
        with self.assertRaises(ValueError):
            pulse.generator_devices(generator._replace(pb_close=6))

    def test_series_nodes_get_the_short_strip(self):
        lines = pulse.diffusion(pulse.latch_devices(pulse.LATCH), pulse.LATCH_PORTS)
        # n1 is a series node, 1.00 um x 0.21 / 2 um, while VPWR is a 0.29 um contacted strip
        mp1 = next(line for line in lines if line.startswith("XMP1 "))
        self.assertIn("ad=0.10500 as=0.29000", mp1)


LATCH_NETLIST = """* adslice_plat_1, extracted by Magic
.subckt adslice_plat_1 Q D P PB VGND VNB VPB VPWR
X0 VPWR D n1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.1 ps=1 w=1 l=0.15
X1 n1 PB x VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 x P n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 n2 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 VPWR xb n3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 n3 P x VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X6 x PB n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 n4 xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 xb x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
X11 xb x VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X12 qb xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X13 qb xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 Q qb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 m=2
X9 Q qb VGND VNB sky130_fd_pr__nfet_01v8
+ w=0.65 l=0.15
Cw0 P PB 9.334e-17
Cw1 qb Q 2.3417e-16
.ends adslice_plat_1
"""


class Extracted(unittest.TestCase):

    def read(self, text, latch=pulse.LATCH):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "adslice_plat_1.spice"
            path.write_text(text)
            return pulse.extracted_subckt(path, "adslice_plat_1", pulse.LATCH_PORTS,
                                          pulse.latch_devices(latch), "plat0")

    def test_wrapped_in_the_bench_port_order(self):
        lines = self.read(LATCH_NETLIST)
        self.assertIn(".subckt extracted_plat0 Q D P PB VGND VNB VPB VPWR", lines)
        self.assertIn(".subckt plat0 D P PB VGND VNB VPB VPWR Q", lines)
        self.assertIn("xcell Q D P PB VGND VNB VPB VPWR extracted_plat0", lines)
        self.assertIn("X9 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", lines)
        self.assertIn("Cw1 qb Q 2.3417e-16", lines)

    def test_design_takes_both_cells_from_the_folder(self):
        design = pulse.CHOSEN._replace(extracted=True)
        with tempfile.TemporaryDirectory() as folder:
            saved = pulse.EXTRACTED
            pulse.EXTRACTED = Path(folder)
            try:
                (Path(folder) / "adslice_plat_1.spice").write_text(LATCH_NETLIST)
                self.assertEqual(pulse.latch_cell(design)[-3], "xcell Q D P PB VGND VNB VPB VPWR extracted_adslice_plat_1")
                with self.assertRaises(MeasureError):
                    pulse.generator_cell(design)
            finally:
                pulse.EXTRACTED = saved
        self.assertEqual(pulse.latch_cell(pulse.CHOSEN)[0], ".subckt adslice_plat_1 D P PB VGND VNB VPB VPWR Q")

    def test_missing_netlist_fails(self):
        with self.assertRaises(MeasureError):
            pulse.extracted_subckt(Path("no_such_folder") / "adslice_plat_1.spice", "adslice_plat_1",
                                   pulse.LATCH_PORTS, pulse.latch_devices(pulse.LATCH))

    def test_garbled_netlist_fails(self):
        garbled = [
            LATCH_NETLIST.replace("adslice_plat_1 Q D", "adslice_plsgen_1 Q D"),
            LATCH_NETLIST.replace(".ends adslice_plat_1", ""),
            LATCH_NETLIST.replace(" VPWR\nX0", " VDD\nX0"),
            LATCH_NETLIST.replace("Cw0 P PB 9.334e-17", "Cw0 P PB 9.334x-17"),
            LATCH_NETLIST.replace("Cw0 P PB 9.334e-17", "Cw0 P PB"),
            LATCH_NETLIST.replace("w=0.65 l=0.15", "l=0.15"),
            LATCH_NETLIST.replace("sky130_fd_pr__nfet_01v8\n", "nokit_nfet\n"),
            LATCH_NETLIST.replace("Cw1 qb Q", "Lw1 qb Q"),
            LATCH_NETLIST.replace("X9 Q qb VGND VNB sky130_fd_pr__nfet_01v8\n", "+ X9\n"),
        ]
        for text in garbled:
            self.assertNotEqual(text, LATCH_NETLIST)
            with self.assertRaises(MeasureError, msg=text):
                self.read(text)

    def test_widths_must_equal_the_bench(self):
        # 5.08 um of pfet against 5.28 um for MP1 at 1.20 um, and the other way round
        with self.assertRaises(MeasureError):
            self.read(LATCH_NETLIST, pulse.LATCH._replace(mp1=1.20))
        with self.assertRaises(MeasureError):
            self.read(LATCH_NETLIST.replace("w=0.6 l=0.15", "w=0.80 l=0.15", 1))
        self.read(LATCH_NETLIST.replace("w=0.5 l=0.15 m=2", "w=1.005 l=0.15"))
        with self.assertRaises(MeasureError):
            self.read(LATCH_NETLIST.replace("w=0.65 l=0.15", "w=0.70 l=0.15"))


class Waveforms(unittest.TestCase):

    def test_trapezoid_width_at_half_supply(self):
        for width, lead, trail in ((0.2, 0.05, 0.08), (0.03, 0.05, 0.08)):
            points = pulse.trapezoid(1.6, 1.0, width, lead, trail, True)
            wave = ([0.0] + [moment for moment, _ in points] + [5.0], [0.0] + [value for _, value in points] + [0.0])
            start = measures.crossing(wave, 0.8, True)
            end = measures.crossing(wave, 0.8, False, start)
            self.assertAlmostEqual(start, 1.0)
            self.assertAlmostEqual(end - start, width)

    def test_low_trapezoid_mirrors(self):
        points = pulse.trapezoid(1.6, 1.0, 0.2, 0.05, 0.08, False)
        self.assertEqual([value for _, value in points], [1.6, 0.0, 0.0, 1.6])

    def test_waves_file_with_other_columns_or_text_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "waves.txt"
            path.write_text(" time v(p) v(q)\n 0 0 0\n 1e-9 1.8 0\n")
            waves = pulse.read_waves(path, ["v(p)", "v(q)"])
            self.assertEqual(waves["v(p)"], ([0.0, 1e-9], [0.0, 1.8]))
            with self.assertRaises(MeasureError):
                pulse.read_waves(path, ["v(q)", "v(p)"])
            path.write_text(" time v(p)\n 0 0\n 1e-9 nan?\n")
            with self.assertRaises(MeasureError):
                pulse.read_waves(path, ["v(p)"])
            path.write_text(" time v(p)\n 0 0 0\n")
            with self.assertRaises(MeasureError):
                pulse.read_waves(path, ["v(p)"])


PS = 1e-12


def pulse_entry(open_at, width, skew=0.0, peak=1.6, lowest=0.0):
    p_rise, pb_fall = open_at, open_at + skew
    return {"p_rise": p_rise, "p_fall": p_rise + width, "pb_fall": pb_fall, "pb_rise": pb_fall + width,
            "p_width": width, "pb_width": width, "open": min(p_rise, pb_fall), "close": max(p_rise, pb_fall) + width,
            "start_skew": skew, "end_skew": skew, "p_peak": peak, "pb_lowest": lowest}


def latch_entry(width, skew, p_to_q):
    return {"pulses": [pulse_entry(3e-9, width, skew), pulse_entry(5.5e-9, width, skew)], "wrote": [True, True],
            "p_to_q": [p_to_q, p_to_q + 10 * PS], "q_cross": [0.0, 0.0],
            "shape": {"p": [60 * PS, 50 * PS], "pb": [55 * PS, 45 * PS]}}


def corner_figures():
    latches = {str(row): latch_entry(140 * PS, 10 * PS, 95 * PS) for row in range(1, 9)}
    latches["1"] = latch_entry(140 * PS, 10 * PS, 90 * PS)
    latches["8"] = latch_entry(150 * PS, 20 * PS, 100 * PS)
    hold = {f"{row}/{edge}": -40 * PS for row in range(1, 9) for edge in ("fall", "rise")}
    hold["1/rise"] = -20 * PS
    meas = {"p_rise": 3e-9, "p_fall": 3.15e-9, "pb_fall": 3.02e-9, "pb_rise": 3.17e-9, "q_rise": 3.1e-9,
            "p_peak": 1.6, "pb_lowest": 0.0}
    arc = {"pin": "CIN", "others": [0, 0], "input_rising": True, "output": "SUM", "delay": 80 * PS,
           "transition": 30 * PS, "meas": 80.2 * PS}
    return {"wire": {"resistance": 2.43, "via": 13.8, "ground": 0.212, "coupling": 0.219},
            "adder": {"fastest": arc, "sum_transition": 30 * PS},
            "nominal": {"latches": latches, "rises": [], "falls": [], "fall_p_highest": 0.003,
                        "fall_pb_lowest": 0.99, "meas": meas},
            "hold": hold, "pins": {"P": 0.70e-15, "PB": 1.15e-15}, "narrowest": 100 * PS,
            "loads": {"10.0": {"latches": {"8": latch_entry(150 * PS, 20 * PS, 100 * PS)}},
                      "20.0": {"latches": {"8": {"error": "row 8 did not write"}}}},
            "load_narrowest": {"10.0": 110 * PS, "20.0": None},
            "narrowest_check": {"below": False, "above": True},
            "hold_check": {"late_pass": 16, "early_fail": 15, "count": 16}}


class Results(unittest.TestCase):

    def saved(self):
        corners = {corner.name: corner_figures() for corner in (pulse.SS, pulse.FF)}
        return {"command": "python3 benches/pulse_sizing/pulse.py", "minutes": 7.5, "version": "ngspice-45",
                "design": pulse.design_dict(pulse.CHOSEN), "corners": corners}

    def test_room_binds_at_the_least_row(self):
        # Row 1: 90 + 80 - (140 + 10 - 20) = 40 ps, row 8: 100 + 80 - (150 + 20 - 40) = 50 ps
        info = pulse.derive(corner_figures(), pulse.SS)
        self.assertEqual(info["room_row"], "1")
        self.assertAlmostEqual(info["room"] / PS, 40.0)
        self.assertAlmostEqual(info["margin"], 1.5)
        # The window of row 1 runs 150 ps, so 90 + 80 - (150 - 20) = 40 ps
        self.assertAlmostEqual(info["window_room"] / PS, 40.0)
        self.assertTrue(info["passes"])

    def test_capacity_stops_at_the_first_failure(self):
        # P: 8 x 0.70 + 8 x (0.212 + 2 x 0.219) + 10 = 20.8 fF, 1.35 fF a row
        # PB: 8 x 1.15 + 5.2 + 10 = 24.4 fF, 1.80 fF a row, so 13 rows
        found = pulse.capacity(corner_figures(), pulse.SS)
        self.assertEqual(found["added"], 10.0)
        self.assertAlmostEqual(found["P"], 20.8)
        self.assertAlmostEqual(found["PB"], 24.4)
        self.assertEqual(found["longest"], 13)

    def test_generated_header_and_rows(self):
        lines = pulse.results_lines(self.saved())
        text = "\n".join(lines)
        self.assertTrue(lines[0].startswith("Generated by `python3 benches/pulse_sizing/pulse.py`"))
        self.assertIn("| Room (ps) | 40.0 | 40.0 |", text)
        self.assertIn("| max_capacitance on PB (fF) | 24.4 |", text)
        self.assertIn("| Fastest fa_1 path (ps) | ss_100C_1v60 | 80.0 | 80.2 |", text)
        self.assertIn("| ff_n40C_1v95 | fails and writes | 16 of 16 | 15 of 16 |", text)

    def test_missing_hold_entry_fails(self):
        figures = corner_figures()
        del figures["hold"]["8/rise"]
        with self.assertRaises(KeyError):
            pulse.derive(figures, pulse.SS)


if __name__ == "__main__":
    unittest.main()
