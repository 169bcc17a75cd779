#!/usr/bin/env python3
# ------------------------------------------------------------------
# pulse.py    Sizing bench of adslice_plsgen_1 and adslice_plat_1
# ------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
import threading
import time
from collections import namedtuple
from pathlib import Path

import measures
from measures import MeasureError

# Paths

BENCH = Path(__file__).resolve().parent
REPO = BENCH.parent.parent
RUNS = REPO / "build" / "runs" / "pulse_sizing"
RESULTS = BENCH / "results.md"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
KIT_NETLIST = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
TECH = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
EXTRACTED = REPO / "build" / "extracted"
ADDER = "sky130_fd_sc_hd__fa_1"
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_4"

# Corners

# A corner with a header takes its models and temperature from that file, as sign-off writes it
Corner = namedtuple("Corner", "name process vdd temp header", defaults=(None,))
TT = Corner("tt_025C_1v80", "tt", 1.80, 25)
SS = Corner("ss_100C_1v60", "ss", 1.60, 100)
FF = Corner("ff_n40C_1v95", "ff", 1.95, -40)
CORNERS = [TT, SS, FF]

# Devices

GATE_LENGTH = 0.15
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"
NFET_SPECIAL = "sky130_fd_pr__special_nfet_01v8"
NFET_SPECIAL_BELOW = 0.42
PFET_LEAST = 0.42
NFET_LEAST = 0.36
WIDTH_GRID = 0.005

# The models have no diffusion geometry of their own. A contacted strip is
# taken as 0.29 um long, and a node between two series gates as the 0.21 um
# poly spacing of the stack generator, shared by both devices.
CONTACTED_LENGTH = 0.29
SERIES_LENGTH = 0.21

# Column

ROWS = 8
ROW_PITCH = 2.72
LINE_WIDTH = 0.14
LINE_SPACING = 0.32

# Stimulus in ns

CLOCK_TRANSITION = 0.1224745
RAMP_PER_TRANSITION = 1 / 0.6
PERIOD = 2.5
FIRST_EDGE = 0.5
HIGH_PHASE = 1.25
DATA_AFTER = 1.2
SETTLE_CHECK = 1.1
STEP = 0.005
ENERGY_STEP = 0.010
FINE_STEP = 0.001
HOLD_CHECK_STEP = 0.002
HOLD_STOP = 1.6
ENERGY_WARMUP = 2
ENERGY_CYCLES = 8
COARSE_LOADS = (6.0, 8.0)
FINE_LOADS = (2.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0)

# Limits

WRITE_MARGIN = 1.3
SWING = 0.9
GLITCH = 0.1
SEARCH_RESOLUTION = 0.5e-12
HOLD_RESOLUTION = 1e-12
SEARCH_STEPS = 24
CHECK_OFFSET = 5e-12
CHECK_SHARE = 0.03

# Processes

PROCESSES = 3
SLOTS = threading.Semaphore(PROCESSES)


# ------------------------------------------------------------------
# Designs
# ------------------------------------------------------------------

# Latch widths in um. The input inverter has MP1 and MN1 on D and MP2 (PB)
# and MN2 (P) at X, MP6 and MN6 drive XB from X, the keeper has MP3 and MN3
# on XB and MP4 (P) and MN4 (PB) at X, MP7 and MN7 drive QB from XB, and
# MP5 and MN5 drive Q from QB.
Latch = namedtuple("Latch", "mp1 mp2 mn2 mn1 mp3 mp4 mn4 mn3 mp5 mn5 mp6 mn6 mp7 mn7")

# Generator. stages holds (pfet width, nfet width, pfets in series, nfets
# in series) for each chain inverter. P = NOR2(tap p_open, tap p_close) and PB =
# NAND2(tap pb_open, tap pb_close), where the open tap starts the pulse
# and its device sits next to the output.
Generator = namedtuple("Generator", "stages p_open p_close pb_open pb_close nor_p nor_n nor_n_open "
                                     "nand_n nand_p nand_p_open")

# With extracted set, both cells come from the netlist that signoff extract wrote, from
# build/extracted unless netlist names another file that holds them.
Design = namedtuple("Design", "name latch generator extracted netlist", defaults=(False, None))

LATCH = Latch(mp1=1.00, mp2=1.00, mn2=0.42, mn1=0.42, mp3=0.42, mp4=0.42, mn4=0.42, mn3=0.42, mp5=1.00, mn5=0.65,
              mp6=0.60, mn6=0.55, mp7=0.64, mn7=0.42)
GENERATOR = Generator(stages=((0.42, 0.84, 1, 1), (2.00, 0.42, 1, 1), (0.42, 0.42, 1, 4),
                              (1.26, 0.42, 1, 1), (0.42, 1.00, 1, 1)),
                      p_open=1, p_close=4, pb_open=2, pb_close=5,
                      nor_p=3.50, nor_n=0.55, nor_n_open=0.42, nand_n=1.50, nand_p=3.00, nand_p_open=0.42)
CHOSEN = Design("chosen", LATCH, GENERATOR)
ALTERNATIVES = {
    # First design checked on the column, one delay nfet less and a 3.00 um NOR
    "four_stack": Design("four_stack", LATCH, GENERATOR._replace(
        stages=GENERATOR.stages[:2] + ((0.42, 0.42, 1, 4),) + GENERATOR.stages[3:], nor_p=3.00, nor_n=0.65)),
    # Minimum closing nfet on P
    "minimum_close": Design("minimum_close", LATCH, GENERATOR._replace(nor_n=0.42)),
}


def design_dict(design):
    return {"name": design.name, "latch": design.latch._asdict(), "generator": design.generator._asdict(),
            "extracted": design.extracted}


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

Device = namedtuple("Device", "name drain gate source bulk model width length")


def snap(width):
    return round(round(width / WIDTH_GRID) * WIDTH_GRID, 3)


def nfet_model(width):
    # Plain nfet_01v8 has no model bin below 0.42 um
    if width < NFET_SPECIAL_BELOW - 1e-9:
        return NFET_SPECIAL
    return NFET


def pfet(name, drain, gate, source, width):
    if width < PFET_LEAST - 1e-9 or abs(snap(width) - width) > 1e-9:
        raise ValueError(f"{name}: pfet width {width} is off the template")
    return Device(name, drain, gate, source, "VPB", PFET, width, GATE_LENGTH)


def nfet(name, drain, gate, source, width):
    if width < NFET_LEAST - 1e-9 or abs(snap(width) - width) > 1e-9:
        raise ValueError(f"{name}: nfet width {width} is off the template")
    return Device(name, drain, gate, source, "VNB", nfet_model(width), width, GATE_LENGTH)


def diffusion(devices, ports):
    # Nets between two series gates carry no contact
    gates = {device.gate for device in devices}
    terminals = {}
    for device in devices:
        for net in (device.drain, device.source):
            terminals[net] = terminals.get(net, 0) + 1
    series = {net for net, count in terminals.items()
              if count == 2 and net not in gates and net not in ports}

    def strip(net, width):
        if net in series:
            length = SERIES_LENGTH / 2
            return width * length, width + 2 * length
        return width * CONTACTED_LENGTH, 2 * (width + CONTACTED_LENGTH)

    lines = []
    for device in devices:
        ad, pd = strip(device.drain, device.width)
        as_, ps = strip(device.source, device.width)
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{device.model} w={device.width:.3f} l={device.length:.3f} "
                     f"ad={ad:.5f} as={as_:.5f} pd={pd:.5f} ps={ps:.5f}")
    return lines


LATCH_PORTS = ("D", "P", "PB", "VGND", "VNB", "VPB", "VPWR", "Q")
GENERATOR_PORTS = ("CLK", "VGND", "VNB", "VPB", "VPWR", "P", "PB")


def latch_devices(latch):
    return [
        # Input clocked inverter
        pfet("XMP1", "n1", "D", "VPWR", latch.mp1),
        pfet("XMP2", "X", "PB", "n1", latch.mp2),
        nfet("XMN2", "X", "P", "n2", latch.mn2),
        nfet("XMN1", "n2", "D", "VGND", latch.mn1),

        # Keeper inverter, X to XB
        pfet("XMP6", "XB", "X", "VPWR", latch.mp6),
        nfet("XMN6", "XB", "X", "VGND", latch.mn6),

        # Clocked keeper, on while closed
        pfet("XMP3", "n3", "XB", "VPWR", latch.mp3),
        pfet("XMP4", "X", "P", "n3", latch.mp4),
        nfet("XMN4", "X", "PB", "n4", latch.mn4),
        nfet("XMN3", "n4", "XB", "VGND", latch.mn3),

        # Output stage, XB to QB to Q
        pfet("XMP7", "QB", "XB", "VPWR", latch.mp7),
        nfet("XMN7", "QB", "XB", "VGND", latch.mn7),
        pfet("XMP5", "Q", "QB", "VPWR", latch.mp5),
        nfet("XMN5", "Q", "QB", "VGND", latch.mn5),
    ]


def inverter(index, source, output, pwidth, nwidth, pseries, nseries):
    # Series devices for delay share the gate, the last one at the output
    devices = []
    above = "VPWR"
    for place in range(pseries):
        drain = output if place == pseries - 1 else f"sp{index}_{place}"
        devices.append(pfet(f"XIP{index}_{place}", drain, source, above, pwidth))
        above = drain
    below = "VGND"
    for place in range(nseries):
        drain = output if place == nseries - 1 else f"sn{index}_{place}"
        devices.append(nfet(f"XIN{index}_{place}", drain, source, below, nwidth))
        below = drain
    return devices


def generator_devices(generator):
    taps = len(generator.stages)
    for tap in (generator.p_open, generator.p_close, generator.pb_open, generator.pb_close):
        if not 1 <= tap <= taps:
            raise ValueError(f"tap c{tap} is not in a chain of {taps}")
    devices = []
    for index, (pwidth, nwidth, pseries, nseries) in enumerate(generator.stages, start=1):
        source = "CLK" if index == 1 else f"c{index - 1}"
        devices += inverter(index, source, f"c{index}", pwidth, nwidth, pseries, nseries)

    p_open, p_close = f"c{generator.p_open}", f"c{generator.p_close}"
    pb_open, pb_close = f"c{generator.pb_open}", f"c{generator.pb_close}"
    return devices + [
        # P driver, the opening input next to P
        pfet("XNORP1", "nor", p_close, "VPWR", generator.nor_p),
        pfet("XNORP2", "P", p_open, "nor", generator.nor_p),
        nfet("XNORN1", "P", p_open, "VGND", generator.nor_n_open),
        nfet("XNORN2", "P", p_close, "VGND", generator.nor_n),

        # PB driver, the opening input next to PB
        nfet("XNANDN1", "nand", pb_close, "VGND", generator.nand_n),
        nfet("XNANDN2", "PB", pb_open, "nand", generator.nand_n),
        pfet("XNANDP1", "PB", pb_open, "VPWR", generator.nand_p_open),
        pfet("XNANDP2", "PB", pb_close, "VPWR", generator.nand_p),
    ]


def subckt(name, ports, devices):
    return [f".subckt {name} {' '.join(ports)}"] + diffusion(devices, ports) + [".ends", ""]


def kit_subckt(cell):
    if not KIT_NETLIST.exists():
        sys.exit(f"{KIT_NETLIST} is missing")
    text = KIT_NETLIST.read_text()
    match = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        sys.exit(f"{cell} is not in {KIT_NETLIST}")
    ports = tuple(match.group(1).split())
    devices = []
    for line in match.group(2).strip().splitlines():
        fields = line.split()
        size = dict(field.split("=") for field in fields[6:])
        width = float(size["w"].rstrip("u")) * 1e-6
        length = float(size["l"].rstrip("u")) * 1e-6
        devices.append(Device(fields[0], *fields[1:6], round(width, 3), round(length, 3)))
    return subckt(cell, ports, devices)


# ------------------------------------------------------------------
# Extracted cells
# ------------------------------------------------------------------

EXTRACTED_MODELS = {PFET: "pfet", NFET: "nfet", NFET_SPECIAL: "nfet"}
WIDTH_TOLERANCE = 0.01


def netlist_lines(text):
    # Joins continuation lines and drops comments
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation before any line: {stripped}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(text)
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def extracted_subckt(path, cell, ports, devices, name=None):
    # The extracted cell is wrapped in the bench's port order under the bench's name, and its
    # widths by polarity must equal the bench's devices, so that a stale extraction fails.
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing, run signoff extract for {cell}")
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", path.read_text(), re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    own = match.group(1).split()
    if sorted(own) != sorted(ports):
        raise MeasureError(f"{path}: {cell} has ports {' '.join(own)}, not {' '.join(ports)}")

    widths = {"pfet": 0.0, "nfet": 0.0}
    count = 0
    body = netlist_lines(match.group(2))
    for line in body:
        fields = line.split()
        kind = fields[0][0].upper()
        try:
            if kind in "XM":
                model = fields[5]
                if model not in EXTRACTED_MODELS:
                    raise ValueError(model)
                size = dict(field.split("=", 1) for field in fields[6:])
                width = spice_number(size["w"]) * spice_number(size.get("m", "1"))
                spice_number(size["l"])
                widths[EXTRACTED_MODELS[model]] += width * 1e-6
                count += 1
            elif kind in "CR" and len(fields) == 4:
                spice_number(fields[3])
            else:
                raise ValueError(line)
        except (ValueError, KeyError, IndexError):
            raise MeasureError(f"{path}: unreadable line '{line}'")
    if not count:
        raise MeasureError(f"{path}: {cell} holds no device")

    for polarity in ("pfet", "nfet"):
        expected = sum(device.width for device in devices
                       if EXTRACTED_MODELS.get(device.model) == polarity) * 1e-6
        if abs(widths[polarity] - expected) > WIDTH_TOLERANCE * expected:
            raise MeasureError(f"{path}: {cell} has {widths[polarity] * 1e6:.3f} um of {polarity}, "
                               f"the bench {expected * 1e6:.3f} um")

    # Each wrapper has its own inner name, since ngspice keeps the first of two equal names
    inner = f"extracted_{name or cell}"
    return ([f".subckt {inner} {' '.join(own)}"] + body + [".ends", "",
            f".subckt {name or cell} {' '.join(ports)}",
            f"xcell {' '.join(own)} {inner}",
            ".ends", ""])


def extracted_path(design, cell):
    return Path(design.netlist) if design.netlist else EXTRACTED / f"{cell}.spice"


def latch_cell(design, name="adslice_plat_1"):
    devices = latch_devices(design.latch)
    if design.extracted:
        return extracted_subckt(extracted_path(design, "adslice_plat_1"), "adslice_plat_1", LATCH_PORTS, devices, name)
    return subckt(name, LATCH_PORTS, devices)


def generator_cell(design):
    devices = generator_devices(design.generator)
    if design.extracted:
        return extracted_subckt(extracted_path(design, "adslice_plsgen_1"), "adslice_plsgen_1", GENERATOR_PORTS, devices)
    return subckt("adslice_plsgen_1", GENERATOR_PORTS, devices)


# ------------------------------------------------------------------
# Wiring from the Magic technology file
# ------------------------------------------------------------------

def tech_values(text=None):
    # Default extract style only, which is the style sign-off extracts with
    if text is None:
        if not TECH.exists():
            sys.exit(f"{TECH} is missing")
        text = TECH.read_text()
    start = re.search(r"^extract\s*$", text, re.M)
    if not start:
        raise MeasureError("technology file: no extract section")
    section = text[start.end():]
    section = section[:re.search(r"^end\s*$", section, re.M).start()]

    wanted = {
        "sheet": (r"resist\s+\(allm2\)/metal2\s+(\S+)", 1e-3),
        "via": (r"contact\s+m2c\s+(\S+)", 1e-3),
        "mcon": (r"contact\s+mcon\s+(\S+)", 1e-3),
        "area": (r"defaultareacap\s+allm2\s+metal2\s+(\S+)\s*$", 1e-3),
        "fringe": (r"defaultperimeter\s+allm2\s+metal2\s+(\S+)\s*$", 1e-3),
        "sidewall": (r"defaultsidewall\s+allm2\s+metal2\s+(\S+)\s+(\S+)", 1e-3),
    }
    found = {}
    default = True
    for line in section.splitlines():
        stripped = line.strip()
        variants = re.match(r"variants\s+(\S+)", stripped)
        if variants:
            names = variants.group(1)
            default = names == "*" or "()" in names.split(",")
            continue
        if not default:
            continue
        for key, (pattern, scale) in wanted.items():
            match = re.match(pattern, stripped)
            if match and key not in found:
                found[key] = [float(value) for value in match.groups()]
    missing = sorted(set(wanted) - set(found))
    if missing:
        raise MeasureError(f"technology file: no {', '.join(missing)} for metal2")
    return found


def wiring(values, length=ROW_PITCH, width=LINE_WIDTH, spacing=LINE_SPACING):
    # Resistances in ohm and capacitances in fF for one row of line.
    # Resistances are given in milliohm, capacitances in aF.
    sidewall, offset = values["sidewall"]
    ground = (values["area"][0] * width + 2 * values["fringe"][0]) * length * 1e-3
    coupling = sidewall / (spacing + offset) * length * 1e-3
    return {"resistance": values["sheet"][0] * 1e-3 * length / width,
            "via": (values["via"][0] + values["mcon"][0]) * 1e-3,
            "ground": ground, "coupling": coupling}


# ------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------

def ramp(transition):
    return transition * RAMP_PER_TRANSITION


def pwl_points(points):
    # Keeps breakpoints strictly in order, times in ns
    out = []
    last = None
    for moment, value in points:
        if last is not None and moment <= last + 1e-6:
            moment = last + 1e-6
        out.append((moment, value))
        last = moment
    return out


def pwl_text(points):
    return "pwl(" + " ".join(f"{moment:.6f}n {value:.5f}" for moment, value in pwl_points(points)) + ")"


def pwl_vector(points):
    return "[ " + " ".join(f"{moment * 1e-9:.9e} {value:.5f}" for moment, value in pwl_points(points)) + " ]"


def steps(vdd, first, changes, transition):
    # changes holds (50% time, value) pairs in order, in ns
    level = vdd * first
    points = [(0.0, level)]
    half = ramp(transition) / 2
    for middle, value in changes:
        if value * vdd == level:
            continue
        points.append((middle - half, level))
        level = value * vdd
        points.append((middle + half, level))
    return points


def trapezoid(vdd, middle_start, width, lead, trail, high):
    # One pulse with full-swing edges lead and trail long (0 to 100%), whose
    # 50% points lie at middle_start and middle_start + width. Narrower than
    # its edges, it becomes a triangle of lower peak with the same slopes.
    rest, top = (0.0, vdd) if high else (vdd, 0.0)
    if width >= (lead + trail) / 2:
        points = [(middle_start - lead / 2, rest), (middle_start + lead / 2, top),
                  (middle_start + width - trail / 2, top), (middle_start + width + trail / 2, rest)]
    else:
        height = vdd / 2 + width * vdd / (lead + trail)
        rise = height / vdd * lead
        fall = height / vdd * trail
        begin = middle_start - lead / 2
        peak = begin + rise
        level = height if high else vdd - height
        points = [(begin, rest), (peak, level), (peak + fall, rest)]
    return points


def clock_edges(count):
    return [FIRST_EDGE + PERIOD * index for index in range(count)]


# ------------------------------------------------------------------
# ngspice sessions
# ------------------------------------------------------------------

DONE = "@@done"
PROBLEMS = re.compile(r"error|no such command|not available|failed|timestep too small|singular", re.I)


class Session:
    # One ngspice in pipe mode, so that a search can run its transients one
    # after another without loading the models again.

    def __init__(self, folder, name, text, init=()):
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        lines = ["set ng_nomodcheck", "set num_threads=1", "set rndseed=1", *init]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
        self.deck = folder / f"{name}.sp"
        self.deck.write_text(text)
        self.log = (folder / f"{name}.log").open("w")
        SLOTS.acquire()
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.count = 0
        self.send("set wr_singlescale")
        self.send("set wr_vecnames")
        self.send("set num_threads=1")

    def send(self, command):
        self.process.stdin.write(f"{command}\necho {DONE}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise MeasureError(f"{self.deck}: ngspice ended during '{command}'")
            self.log.write(line)
            if line.strip() == DONE:
                break
            lines.append(line)
        for line in lines:
            if PROBLEMS.search(line) and "->" not in line:
                raise MeasureError(f"{self.deck}: '{command}' gave '{line.strip()}'")
        return lines

    def transient(self, stop, step=None):
        self.send(f"tran {step or STEP}n {stop}n")

    def waves(self, vectors):
        self.count += 1
        path = self.folder / f"waves_{self.count % 4}.txt"
        self.send(f"wrdata {path.name} {' '.join(vectors)}")
        return read_waves(path, vectors)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()
        SLOTS.release()


def read_waves(path, vectors):
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    if header[0] != "time" or [name.lower() for name in header[1:]] != [name.lower() for name in vectors]:
        raise MeasureError(f"{path}: columns {header} are not time and {vectors}")
    times, columns = [], [[] for _ in vectors]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(vectors) + 1:
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric")
        times.append(numbers[0])
        for column, value in zip(columns, numbers[1:]):
            column.append(value)
    return {name: (times, column) for name, column in zip(vectors, columns)}


def deck_head(title, corner):
    return [f"* {title}",
            "* ------------------------------------------------------------------",
            f"* {title}, {corner.name}",
            "* ------------------------------------------------------------------",
            "",
            *([f'.include "{corner.header}"'] if corner.header else [f".lib {MODELS} {corner.process}", f".temp {corner.temp}"]),
            ".options klu",
            ""]


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def cells(design):
    return latch_cell(design) + generator_cell(design) + kit_subckt(ADDER)


def clock_points(vdd, edges, high_phase=HIGH_PHASE, transition=CLOCK_TRANSITION):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + ramp(transition), vdd),
                   (edge + high_phase, vdd), (edge + high_phase + ramp(transition), 0.0)]
    return points


def column_deck(design, corner, wire, rows=ROWS):
    vdd = corner.vdd
    lines = deck_head("adslice_plsgen_1 column", corner)
    lines += cells(design) + kit_subckt(CLOCK_BUFFER)

    # Supplies, split for the energy
    for supply in ("vbuf", "vgen", "vcol", "vadd"):
        lines.append(f"{supply} {supply} 0 {vdd}")

    # Clock through a kit buffer
    lines.append(f"vin in 0 {pwl_text(clock_points(vdd, clock_edges(3)))}")
    lines.append(f"xbuf in 0 0 vbuf vbuf clkb {CLOCK_BUFFER}")
    lines.append("vclk clkb clk 0")
    lines.append("xgen clk 0 0 vgen vgen p0 pb0 adslice_plsgen_1")

    # Lines, one segment for each row, coupling between P and PB
    for row in range(1, rows + 1):
        for line in ("p", "pb"):
            lines.append(f"r{line}{row} {line}{row - 1} {line}{row} {wire['resistance']:.4f}")
            lines.append(f"c{line}{row} {line}{row} 0 {wire['ground']:.5f}f")
            lines.append(f"rv{line}{row} {line}{row} l{line}{row} {wire['via']:.4f}")
        lines.append(f"cc{row} p{row} pb{row} {wire['coupling']:.5f}f")
    lines.append(f"cxp p{rows} 0 1e-21")
    lines.append(f"cxpb pb{rows} 0 1e-21")

    # Latches with a full adder on each Q
    for row in range(1, rows + 1):
        lines.append(f"xl{row} d{row} lp{row} lpb{row} 0 0 vcol vcol q{row} adslice_plat_1")
        lines.append(f"vd{row} d{row} 0 0")
        lines.append(f"xa{row} q{row} 0 0 0 0 vadd vadd cout{row} sum{row} {ADDER}")
    lines += ["", ".end", ""]
    return "\n".join(lines)


def latch_deck(designs, corner):
    # One copy of each latch design, each with its own sources
    vdd = corner.vdd
    lines = deck_head("adslice_plat_1 alone", corner)
    for index, design in enumerate(designs):
        lines += latch_cell(design, f"plat{index}")
    lines += kit_subckt(ADDER)
    lines.append(f"vdd vdd 0 {vdd}")
    for index in range(len(designs)):
        lines.append(f"vp{index} p{index} 0 0")
        lines.append(f"vpb{index} pb{index} 0 {vdd}")
        lines.append(f"vd{index} d{index} 0 0")
        lines.append(f"xl{index} d{index} p{index} pb{index} 0 0 vdd vdd q{index} plat{index}")
        lines.append(f"xa{index} q{index} 0 0 0 0 vdd vdd cout{index} sum{index} {ADDER}")

        # Pin charge copy, P and PB driven apart by their own sources
        lines.append(f"vcp{index} cp{index} 0 0")
        lines.append(f"vcpb{index} cpb{index} 0 {vdd}")
        lines.append(f"xc{index} 0 cp{index} cpb{index} 0 0 vdd vdd cq{index} plat{index}")

    # Drains of 1 um off devices, for the hand sum of the energy
    lines.append("vjn jn 0 0")
    lines.append(f"vjp jp 0 {vdd}")
    lines += diffusion([Device("XJN", "jn", "0", "0", "0", NFET, 1.0, GATE_LENGTH),
                        Device("XJP", "jp", "vdd", "vdd", "vdd", PFET, 1.0, GATE_LENGTH)], ())
    lines += ["", ".end", ""]
    return "\n".join(lines)


ADDER_INPUTS = ("A", "B", "CIN")


def adder_cases():
    return [(pin, first, second) for pin in ADDER_INPUTS for first in (0, 1) for second in (0, 1)]


def adder_deck(design, corner):
    vdd = corner.vdd
    lines = deck_head("sky130_fd_sc_hd__fa_1 paths", corner)
    lines += cells(design)
    lines.append(f"vdd vdd 0 {vdd}")
    data = steps(vdd, 0, [(1.0, 1), (3.5, 0)], 0.1)
    lines.append(f"vd d 0 {pwl_text(data)}")
    for index, (pin, first, second) in enumerate(adder_cases()):
        # Each input is driven by an open latch, each output loads a closed one
        others = iter(("vdd" if first else "0", "vdd" if second else "0"))
        nets = {name: (f"in{index}" if name == pin else next(others)) for name in ADDER_INPUTS}
        lines.append(f"xdrive{index} d vdd 0 0 0 vdd vdd in{index} adslice_plat_1")
        lines.append(f"xa{index} {nets['A']} {nets['B']} {nets['CIN']} 0 0 vdd vdd cout{index} sum{index} {ADDER}")
        lines.append(f"xs{index} sum{index} 0 vdd 0 0 vdd vdd sq{index} adslice_plat_1")
        lines.append(f"xc{index} cout{index} 0 vdd 0 0 vdd vdd cq{index} adslice_plat_1")
    lines += ["", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------
# Adder paths
# ------------------------------------------------------------------

def adder_paths(session, corner):
    vdd = corner.vdd
    cases = adder_cases()
    vectors = []
    for index in range(len(cases)):
        vectors += [f"v(in{index})", f"v(sum{index})", f"v(cout{index})"]
    session.transient(6.0)
    waves = session.waves(vectors)

    arcs = []
    for index, (pin, first, second) in enumerate(cases):
        source = waves[f"v(in{index})"]
        for rising, start in ((True, 0.5e-9), (False, 3.0e-9)):
            moment = measures.crossing(source, vdd / 2, rising, start, f"{pin} of case {index}")
            outputs = [("SUM", waves[f"v(sum{index})"])]
            if first != second:
                outputs.append(("COUT", waves[f"v(cout{index})"]))
            for output, wave in outputs:
                # The output moves once, in either sense
                times = []
                for sense in (True, False):
                    try:
                        times.append(measures.crossing(wave, vdd / 2, sense, moment, output))
                    except MeasureError:
                        pass
                if not times:
                    raise MeasureError(f"{ADDER}: {output} did not move after {pin} in case {index}")
                end = min(times)
                out_rising = end in times[:1] and len(times) and times[0] == end
                transition = output_transition(wave, vdd, end)
                arcs.append({"pin": pin, "others": (first, second), "input_rising": rising,
                             "output": output, "delay": end - moment, "transition": transition})
    fastest = min(arcs, key=lambda arc: arc["delay"])
    index = cases.index((fastest["pin"], *fastest["others"]))
    edge = "rise" if fastest["input_rising"] else "fall"
    output = "sum" if fastest["output"] == "SUM" else "cout"
    after = 0.5e-9 if fastest["input_rising"] else 3.0e-9
    lines = session.send(f"meas tran check trig v(in{index}) val={vdd / 2} td={after:.3e} {edge}=1 "
                         f"targ v({output}{index}) val={vdd / 2} td={after:.3e} cross=1")
    fastest["meas"] = meas_value(lines, "check")
    sums = [arc for arc in arcs if arc["output"] == "SUM"]
    fastest_sum = min(sums, key=lambda arc: arc["delay"])
    return {"fastest": fastest, "sum_transition": fastest_sum["transition"], "arcs": arcs}


def output_transition(wave, vdd, middle):
    # 20% to 80% time of the edge through middle
    level = measures.value_at(wave, middle + 5e-10, "output")
    rising = level > vdd / 2
    low, high = 0.2 * vdd, 0.8 * vdd
    start = middle - 5e-10
    if rising:
        return measures.crossing(wave, high, True, start) - measures.crossing(wave, low, True, start)
    return measures.crossing(wave, low, False, start) - measures.crossing(wave, high, False, start)


# ------------------------------------------------------------------
# Column runs
# ------------------------------------------------------------------

def column_vectors(rows):
    vectors = ["v(clk)", "v(p0)", "v(pb0)"]
    for row in range(1, rows + 1):
        vectors += [f"v(lp{row})", f"v(lpb{row})", f"v(q{row})"]
    return vectors


def set_data(session, corner, rows, per_row):
    for row in range(1, rows + 1):
        session.send(f"alter @vd{row}[pwl] = {pwl_vector(per_row[row])}")


def set_added(session, added):
    # alter takes plain SI values and would read 1f as one farad
    farads = max(added, 1e-6) * 1e-15
    session.send(f"alter cxp = {farads:.6e}")
    session.send(f"alter cxpb = {farads:.6e}")


def clock_rises(clk, vdd, count):
    found, start = [], 0.0
    for _ in range(count):
        moment = measures.crossing(clk, vdd / 2, True, start, "CLK")
        found.append(moment)
        start = moment + 1e-10
    return found


def clock_falls(clk, vdd, count):
    found, start = [], 0.0
    for _ in range(count):
        moment = measures.crossing(clk, vdd / 2, False, start, "CLK")
        found.append(moment)
        start = moment + 1e-10
    return found


def latch_figures(waves, vdd, row, rises):
    p, pb, q = waves[f"v(lp{row})"], waves[f"v(lpb{row})"], waves[f"v(q{row})"]
    pulses = [measures.pulse(p, pb, vdd, rise) for rise in rises]
    entry = {"pulses": pulses[1:]}
    entry["wrote"] = (measures.written(q, vdd, 1, rises[1] + SETTLE_CHECK * 1e-9),
                      measures.written(q, vdd, 0, rises[2] + SETTLE_CHECK * 1e-9))
    if not all(entry["wrote"]):
        raise MeasureError(f"row {row} did not write")
    entry["p_to_q"] = (measures.p_to_q(q, vdd, pulses[1], True), measures.p_to_q(q, vdd, pulses[2], False))
    entry["q_cross"] = (pulses[1]["open"] + entry["p_to_q"][0], pulses[2]["open"] + entry["p_to_q"][1])
    entry["shape"] = {"p": measures.edge_times(p, vdd, rises[1], True, "P"),
                      "pb": measures.edge_times(pb, vdd, rises[1], False, "PB")}
    return entry


def column_nominal(session, corner, rows, added=0.0, strict=True):
    vdd = corner.vdd
    set_added(session, added)
    edges = clock_edges(3)
    data = steps(vdd, 0, [(edges[0] + DATA_AFTER, 1), (edges[1] + DATA_AFTER, 0)], 0.1)
    set_data(session, corner, rows, {row: data for row in range(1, rows + 1)})
    session.transient(edges[2] + PERIOD)
    waves = session.waves(column_vectors(rows))

    clk = waves["v(clk)"]
    rises = clock_rises(clk, vdd, 3)
    falls = clock_falls(clk, vdd, 3)
    latches = {}
    for row in range(1, rows + 1):
        try:
            latches[row] = latch_figures(waves, vdd, row, rises)
        except MeasureError as problem:
            # A loaded column may fail to write, which the load sweep counts
            if strict:
                raise
            latches[row] = {"error": str(problem)}

    # Falling clock edges must leave P low and PB high everywhere
    highest, lowest = 0.0, vdd
    for fall in falls:
        stop = fall + 1e-9
        for row in range(0, rows + 1):
            p = waves["v(p0)"] if row == 0 else waves[f"v(lp{row})"]
            pb = waves["v(pb0)"] if row == 0 else waves[f"v(lpb{row})"]
            highest = max(highest, measures.extreme(p, fall, stop, True, "P"))
            lowest = min(lowest, measures.extreme(pb, fall, stop, False, "PB"))
    figures = {"latches": latches, "rises": rises, "falls": falls,
               "fall_p_highest": highest / vdd, "fall_pb_lowest": lowest / vdd}
    if strict:
        figures["meas"] = far_meas(session, corner, rows, rises)
    return figures


def far_meas(session, corner, rows, rises):
    # ngspice's own measures of the second pulse at the far latch, as a
    # second reading of the same run
    half = corner.vdd / 2
    start, stop = rises[1] - 1e-11, rises[2] - 1e-11
    commands = {
        "p_rise": f"when v(lp{rows})={half} rise=1 from={start:.6e}",
        "p_fall": f"when v(lp{rows})={half} fall=1 from={start:.6e}",
        "pb_fall": f"when v(lpb{rows})={half} fall=1 from={start:.6e}",
        "pb_rise": f"when v(lpb{rows})={half} rise=1 from={start:.6e}",
        "q_rise": f"when v(q{rows})={half} rise=1 from={start:.6e}",
        "p_peak": f"max v(lp{rows}) from={start:.6e} to={stop:.6e}",
        "pb_lowest": f"min v(lpb{rows}) from={start:.6e} to={stop:.6e}",
    }
    found = {}
    for name, text in commands.items():
        lines = session.send(f"meas tran {name} {text}")
        found[name] = meas_value(lines, name)
    return found


def meas_value(lines, name):
    for line in lines:
        match = re.match(rf"^{name}\s*=\s*(\S+)", line.strip())
        if match:
            return float(match.group(1))
    raise MeasureError(f"ngspice gave no value for {name}")


def hold_trial(session, corner, rows, nominal, transition, step):
    # D falls after the second pulse, goes back to 1 for the third and rises
    # after the fourth, which writes a 0 from a 1 whatever the second did.
    # Offsets run from the close of each latch's own pulse to the 50% point
    # of D, and the fourth pulse closes one period after the nominal third.
    vdd = corner.vdd
    edges = clock_edges(4)
    ramp_ns = transition * 1e9
    stop = edges[3] + HOLD_STOP

    def trial(offsets):
        per_row = {}
        for row in range(1, rows + 1):
            pulses = nominal["latches"][row]["pulses"]
            fall_at = pulses[0]["close"] * 1e9 + offsets[(row, "fall")] * 1e9
            rise_at = pulses[1]["close"] * 1e9 + PERIOD + offsets[(row, "rise")] * 1e9
            changes = [(edges[0] + DATA_AFTER, 1), (fall_at, 0), (edges[1] + DATA_AFTER, 1),
                       (edges[2] + DATA_AFTER, 0), (rise_at, 1)]
            per_row[row] = steps(vdd, 0, changes, ramp_ns / RAMP_PER_TRANSITION)
        set_data(session, corner, rows, per_row)
        session.send(f"alter @vin[pwl] = {pwl_vector(clock_points(vdd, edges))}")
        session.transient(stop, step)
        session.send(f"alter @vin[pwl] = {pwl_vector(clock_points(vdd, clock_edges(3)))}")
        waves = session.waves([f"v(q{row})" for row in range(1, rows + 1)])
        verdicts = {}
        third_open = min(nominal["latches"][row]["pulses"][1]["open"] for row in range(1, rows + 1))
        for row in range(1, rows + 1):
            q = waves[f"v(q{row})"]
            crossings = nominal["latches"][row]["q_cross"]
            verdicts[(row, "fall")] = measures.kept(q, vdd, 1, crossings[0] + 2e-11, third_open - 2e-11)
            verdicts[(row, "rise")] = measures.kept(q, vdd, 0, crossings[1] + PERIOD * 1e-9 + 2e-11,
                                                    stop * 1e-9 - 1e-11)
        return verdicts

    return trial


def column_hold(session, corner, rows, nominal, transition):
    trial = hold_trial(session, corner, rows, nominal, transition, STEP)
    passing, failing = {}, {}
    for row in range(1, rows + 1):
        for edge, pulse_entry in (("fall", 0), ("rise", 1)):
            pulse_info = nominal["latches"][row]["pulses"][pulse_entry]
            passing[(row, edge)] = 0.2e-9
            failing[(row, edge)] = pulse_info["open"] - pulse_info["close"] - 0.1e-9
    return measures.bisect_together(trial, passing, failing, HOLD_RESOLUTION, SEARCH_STEPS)


def hold_check(session, corner, rows, nominal, transition, holds):
    # Every boundary again at the finer step, CHECK_OFFSET either side
    trial = hold_trial(session, corner, rows, nominal, transition, HOLD_CHECK_STEP)
    late = trial({key: value + CHECK_OFFSET for key, value in holds.items()})
    early = trial({key: value - CHECK_OFFSET for key, value in holds.items()})
    return {"late_pass": sum(late.values()), "early_fail": sum(not verdict for verdict in early.values()),
            "count": len(holds)}


def column_energy(session, corner, rows):
    vdd = corner.vdd
    set_added(session, 0.0)
    cycles = ENERGY_WARMUP + ENERGY_CYCLES
    edges = clock_edges(cycles + 1)
    session.send(f"alter @vin[pwl] = {pwl_vector(clock_points(vdd, edges))}")
    figures = {}
    for value in (0, 1):
        level = [(0.0, value * vdd), (edges[-1] + PERIOD, value * vdd)]
        set_data(session, corner, rows, {row: level for row in range(1, rows + 1)})
        session.transient(edges[-1] + PERIOD, ENERGY_STEP)
        waves = session.waves(["i(vgen)", "i(vcol)", "i(vclk)", "v(clk)"])
        start = (edges[ENERGY_WARMUP] - 0.2) * 1e-9
        stop = start + ENERGY_CYCLES * PERIOD * 1e-9
        generator = measures.energy({"vgen": waves["i(vgen)"]}, vdd, start, stop, ENERGY_CYCLES)
        column = measures.energy({"vcol": waves["i(vcol)"]}, vdd, start, stop, ENERGY_CYCLES)
        # Charge into the CLK pin on a rising edge, through vclk
        rise = edges[ENERGY_WARMUP] * 1e-9
        charge = measures.integral(waves["i(vclk)"], rise - 0.2e-9, rise + 1.0e-9, "i(vclk)")
        figures[value] = {"generator": generator, "column": column, "clk_pin": charge / vdd}
    session.send(f"alter @vin[pwl] = {pwl_vector(clock_points(vdd, clock_edges(3)))}")
    return figures


# ------------------------------------------------------------------
# Latch alone
# ------------------------------------------------------------------

LATCH_PULSES = (0.3, 1.8, 3.3, 4.8)
LATCH_WIDE = 0.6
LATCH_DATA = 0.9
LATCH_STOP = 6.3


def latch_pulses(vdd, widths, shape):
    # Two test pulses between wide ones, which set the opposite value first
    p_lead, p_trail = (value / 0.8 * 1e9 for value in shape["p"])
    pb_lead, pb_trail = (value / 0.8 * 1e9 for value in shape["pb"])
    first, test_one, reset, test_zero = LATCH_PULSES
    p, pb = [(0.0, 0.0)], [(0.0, vdd)]
    for start, span in ((first, LATCH_WIDE), (test_one, widths), (reset, LATCH_WIDE), (test_zero, widths)):
        p += trapezoid(vdd, start, span, p_lead, p_trail, True)
        pb += trapezoid(vdd, start, span, pb_lead, pb_trail, False)
    return p, pb


def latch_trial(session, corner, shapes, widths, step=None):
    # Runs every copy with its own pulse width in s, returns the Q waves
    vdd = corner.vdd
    first, _, reset, _ = LATCH_PULSES
    data = steps(vdd, 0, [(first + LATCH_DATA, 1), (reset + LATCH_DATA, 0)], 0.1)
    for index, width in widths.items():
        p, pb = latch_pulses(vdd, width * 1e9, shapes[index])
        session.send(f"alter @vp{index}[pwl] = {pwl_vector(p)}")
        session.send(f"alter @vpb{index}[pwl] = {pwl_vector(pb)}")
        session.send(f"alter @vd{index}[pwl] = {pwl_vector(data)}")
    session.transient(LATCH_STOP, step)
    names = [f"v(q{index})" for index in widths] + [f"v(p{index})" for index in widths] + [f"v(pb{index})" for index in widths]
    return session.waves(names)


def pair_written(waves, vdd, index):
    _, _, reset, _ = LATCH_PULSES
    q = waves[f"v(q{index})"]
    return (measures.written(q, vdd, 1, (reset - 0.3) * 1e-9)
            and measures.written(q, vdd, 0, (LATCH_STOP - 0.1) * 1e-9))


def narrowest(session, corner, shapes):
    # Pulse pairs with the far latch's edges, aligned at their 50% points
    def trial(widths):
        waves = latch_trial(session, corner, shapes, widths)
        return {index: pair_written(waves, corner.vdd, index) for index in widths}

    keys = list(shapes)
    return measures.bisect_together(trial, dict.fromkeys(keys, 1.0e-9), dict.fromkeys(keys, 1e-12),
                                    SEARCH_RESOLUTION, SEARCH_STEPS)


def narrowest_check(session, corner, shape, width):
    # The same pair 3% either side of the boundary, at a 1 ps step
    verdicts = {}
    for name, scale in (("below", 1 - CHECK_SHARE), ("above", 1 + CHECK_SHARE)):
        waves = latch_trial(session, corner, {0: shape}, {0: width * scale}, FINE_STEP)
        verdicts[name] = pair_written(waves, corner.vdd, 0)
    return verdicts


def pin_capacitance(session, corner, count=1):
    # Charge that each source gives a pin over one rising and one falling
    # edge, averaged, over the supply
    vdd = corner.vdd
    up = [(0.0, 0.0), (1.0, 0.0), (1.05, vdd), (3.0, vdd), (3.05, 0.0)]
    down = [(moment, vdd - value) for moment, value in up]
    for index in range(count):
        session.send(f"alter @vcp{index}[pwl] = {pwl_vector(up)}")
        session.send(f"alter @vcpb{index}[pwl] = {pwl_vector(down)}")
    session.send(f"alter @vjn[pwl] = {pwl_vector(up)}")
    session.send(f"alter @vjp[pwl] = {pwl_vector(down)}")
    session.transient(5.0)
    names = ([f"i(vcp{index})" for index in range(count)] + [f"i(vcpb{index})" for index in range(count)]
             + ["i(vjn)", "i(vjp)"])
    waves = session.waves(names)
    figures = {}
    for index in range(count):
        figures[index] = {}
        for pin, name, first_up in (("P", f"i(vcp{index})", True), ("PB", f"i(vcpb{index})", False),
                                    ("drain_n", "i(vjn)", True), ("drain_p", "i(vjp)", False)):
            one = measures.integral(waves[name], 0.9e-9, 2.5e-9, pin)
            two = measures.integral(waves[name], 2.9e-9, 4.5e-9, pin)
            rising, falling = (one, two) if first_up else (two, one)
            figures[index][pin] = (-rising + falling) / 2 / vdd
    return figures


# ------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------

def corner_run(design, corner, folder, rows=ROWS, loads=(), energy=False, longest=False):
    wire = wiring(tech_values())
    figures = {"corner": corner.name, "wire": wire}

    # Adder paths first, for the D edge of the hold search
    session = Session(folder, "adder", adder_deck(design, corner))
    try:
        figures["adder"] = adder_paths(session, corner)
    finally:
        session.close()

    # Column
    session = Session(folder, "column", column_deck(design, corner, wire, rows))
    try:
        began = time.monotonic()
        nominal = column_nominal(session, corner, rows)
        print(f"{corner.name}: column nominal {time.monotonic() - began:.0f} s", flush=True)
        figures["nominal"] = nominal
        transition = figures["adder"]["sum_transition"]
        figures["hold"] = column_hold(session, corner, rows, nominal, transition)
        figures["hold_check"] = hold_check(session, corner, rows, nominal, transition, figures["hold"])
        print(f"{corner.name}: hold {time.monotonic() - began:.0f} s", flush=True)
        if energy:
            figures["energy"] = column_energy(session, corner, rows)
        figures["loads"] = {}
        for added in loads:
            figures["loads"][added] = column_nominal(session, corner, rows, added, strict=False)
    finally:
        session.close()

    # Latch alone
    session = Session(folder, "latch", latch_deck([design], corner))
    try:
        figures["pins"] = pin_capacitance(session, corner)[0]
        shape = nominal["latches"][rows]["shape"]
        figures["narrowest"] = narrowest(session, corner, {0: shape})[0]
        figures["narrowest_check"] = narrowest_check(session, corner, shape, figures["narrowest"])
        figures["load_narrowest"] = {}
        for added, entry in figures["loads"].items():
            far = entry["latches"][rows]
            figures["load_narrowest"][added] = (narrowest(session, corner, {0: far["shape"]})[0]
                                                if "error" not in far else None)
    finally:
        session.close()

    # The longest column that the largest load allows, simulated as a column
    if longest and loads:
        figures["longest"] = longest_column(design, corner, folder, wire, plain(figures))
    return figures


def longest_column(design, corner, folder, wire, saved):
    rows = capacity(saved, corner)["longest"]
    session = Session(folder / "longest", "column", column_deck(design, corner, wire, rows))
    try:
        nominal = column_nominal(session, corner, rows, strict=False)
    finally:
        session.close()
    far = nominal["latches"][rows]
    if "error" in far:
        return {"rows": rows, "passes": False, "error": far["error"]}
    session = Session(folder / "longest", "latch", latch_deck([design], corner))
    try:
        narrowest_pulse = narrowest(session, corner, {0: far["shape"]})[0]
    finally:
        session.close()
    passes = all(measures.far_passes(item, far["wrote"], narrowest_pulse, corner.vdd, WRITE_MARGIN, SWING)
                 for item in far["pulses"])
    return {"rows": rows, "passes": passes, "margin": min(measures.narrower(item) for item in far["pulses"]) / narrowest_pulse,
            "p_peak": min(item["p_peak"] for item in far["pulses"]) / corner.vdd}


def print_summary(design, corner, corner_figures):
    info = derive(corner_figures, corner)
    parts = info["parts"]
    print(f"{design.name} {corner.name}: margin {info['margin']:.2f}, write {'pass' if info['passes'] else 'fail'}, "
          f"narrowest {ps(info['narrowest'])} ps, room {ps(info['room'])} ps at row {info['room_row']} "
          f"(P to Q {ps(parts['p_to_q'])}, fa_1 {ps(info['adder']['delay'])}, width {ps(parts['width'])}, "
          f"skew {ps(parts['skew'])}, hold {ps(parts['hold'])})", flush=True)


def run_corners(design, folder, corners, **options):
    results, problems = {}, []

    def work(corner):
        try:
            results[corner.name] = corner_run(design, corner, folder / corner.name, **options.get(corner.name, {}))
        except (MeasureError, ValueError) as problem:
            problems.append(f"{corner.name}: {problem}")

    threads = [threading.Thread(target=work, args=(corner,)) for corner in corners]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if problems:
        sys.exit("\n".join(problems))
    return results


# ------------------------------------------------------------------
# Results
# ------------------------------------------------------------------

def far_of(corner_figures, rows=ROWS):
    far = corner_figures["nominal"]["latches"][str(rows)]
    pulses = far["pulses"]
    return far, pulses


def derive(corner_figures, corner, rows=ROWS):
    # Figures of one corner from the saved run
    vdd = corner.vdd
    nominal = corner_figures["nominal"]
    far, pulses = far_of(corner_figures, rows)
    narrowest_pulse = corner_figures["narrowest"]
    adder = corner_figures["adder"]["fastest"]
    rooms, windows, parts = {}, {}, {}
    for row, entry in nominal["latches"].items():
        width = max(measures.wider(item) for item in entry["pulses"])
        skew = max(measures.worst_skew(item) for item in entry["pulses"])
        hold = max(corner_figures["hold"][f"{row}/fall"], corner_figures["hold"][f"{row}/rise"])
        fastest = min(entry["p_to_q"])
        rooms[row] = measures.loop_room(fastest, adder["delay"], width, skew, hold)
        # The open window itself, from the earlier opening to the later closing edge
        window = max(item["close"] - item["open"] for item in entry["pulses"])
        windows[row] = measures.loop_room(fastest, adder["delay"], window, 0.0, hold)
        parts[row] = {"width": width, "skew": skew, "hold": hold, "p_to_q": fastest, "window": window}
    row, room = measures.worst_room(rooms)
    window_row, window_room = measures.worst_room(windows)
    passes = all(measures.far_passes(item, far["wrote"], narrowest_pulse, vdd, WRITE_MARGIN, SWING)
                 for item in pulses)
    return {"far": far, "pulses": pulses, "narrowest": narrowest_pulse,
            "margin": min(measures.narrower(item) for item in pulses) / narrowest_pulse,
            "passes": passes, "room": room, "room_row": row, "parts": parts[row], "rooms": rooms,
            "window_room": window_room, "window_row": window_row, "window": parts[window_row]["window"],
            "adder": adder}


def line_loads(corner_figures, rows=ROWS):
    # Switched load of each line in fF, coupling counted twice
    wire = corner_figures["wire"]
    pins = corner_figures["pins"]
    wiring_part = rows * (wire["ground"] + 2 * wire["coupling"])
    return {"P": rows * pins["P"] * 1e15 + wiring_part, "PB": rows * pins["PB"] * 1e15 + wiring_part,
            "row_P": pins["P"] * 1e15 + wire["ground"] + 2 * wire["coupling"],
            "row_PB": pins["PB"] * 1e15 + wire["ground"] + 2 * wire["coupling"]}


def capacity(corner_figures, corner, rows=ROWS):
    # Largest added load that still writes with margin and swing
    vdd = corner.vdd
    points = [(0.0, derive(corner_figures, corner, rows)["passes"])]
    for added, entry in corner_figures["loads"].items():
        far = entry["latches"][str(rows)]
        narrowest_pulse = corner_figures["load_narrowest"][added]
        verdict = "error" not in far and all(
            measures.far_passes(item, far["wrote"], narrowest_pulse, vdd, WRITE_MARGIN, SWING) for item in far["pulses"])
        points.append((float(added), verdict))
    added = measures.largest_passing(points)
    loads = line_loads(corner_figures, rows)
    longest = min(int((loads[line] + added) // loads[f"row_{line}"]) for line in ("P", "PB"))
    return {"points": sorted(points), "added": added, "P": loads["P"] + added, "PB": loads["PB"] + added,
            "longest": longest}


def hand_energy(corner_figures, design, corner, rows=ROWS):
    # C V^2 of the lines, pins and generator nodes, per bit. Gates take the
    # P pin's capacitance per um and drains that of a 1 um contacted strip.
    vdd = corner.vdd
    loads = line_loads(corner_figures, rows)
    pins = corner_figures["pins"]
    gate_per_um = pins["P"] * 1e15 / (design["latch"]["mn2"] + design["latch"]["mp4"])
    generator = Generator(**design["generator"])
    devices = generator_devices(generator)
    gates = sum(device.width for device in devices if device.gate != "CLK")
    drains = 0.0
    for device in devices:
        per_um = pins["drain_p" if device.model == PFET else "drain_n"] * 1e15
        for net in (device.drain, device.source):
            if net not in ("VPWR", "VGND"):
                shared = sum(net in (other.drain, other.source) for other in devices) == 2 and net not in ("P", "PB") \
                    and not any(other.gate == net for other in devices)
                drains += device.width * per_um * (SERIES_LENGTH / 2 / CONTACTED_LENGTH if shared else 1.0)
    total = loads["P"] + loads["PB"] + gates * gate_per_um + drains
    return {"fF": total, "gate_per_um": gate_per_um, "gates_um": gates, "drains_fF": drains,
            "fJ": total * vdd ** 2 / rows}


def ps(value):
    return f"{value * 1e12:.1f}"


def results_lines(saved):
    corners = [corner for corner in CORNERS if corner.name in saved["corners"]]
    figures = saved["corners"]
    design = saved["design"]
    derived = {corner.name: derive(figures[corner.name], corner) for corner in corners}
    names = [corner.name for corner in corners]
    lines = [f"Generated by `{saved['command']}`. Do not edit, rerun the command instead.",
             "",
             "# adslice_plsgen_1 and adslice_plat_1 sizing results",
             "",
             "## 1. Run",
             "",
             f"The run took {saved['minutes']:.1f} minutes on {PROCESSES} {saved['version']} processes of one "
             f"thread each. Every figure comes from the column of {ROWS} latches unless a section names the latch alone.",
             ""]
    if design.get("extracted"):
        lines += ["Both cells are the extracted netlists of `signoff extract` in build/extracted, with the wiring inside "
                  "the cells. The met2 lines and the fa_1 loads are modelled as in section 3.", ""]
    else:
        lines += ["Both cells are schematic netlists with estimated diffusion and no wiring inside the cells.", ""]

    # Sizes
    latch = design["latch"]
    generator = design["generator"]
    lines += ["## 2. Sizes", "", "The latch devices are the following, in um.", "",
              "| " + " | ".join(name.upper() for name in latch) + " |",
              "|" + "---|" * len(latch),
              "| " + " | ".join(f"{width:.2f}" for width in latch.values()) + " |", "",
              "The generator chain stages are the following, in um.", "",
              "| Stage | Output | pfet | nfet | pfets in series | nfets in series |", "|---|---|---|---|---|---|"]
    for index, (pwidth, nwidth, pseries, nseries) in enumerate(generator["stages"], start=1):
        lines.append(f"| {index} | c{index} | {pwidth:.2f} | {nwidth:.2f} | {pseries} | {nseries} |")
    lines += ["", f"P is NOR2(c{generator['p_open']}, c{generator['p_close']}) and PB is "
              f"NAND2(c{generator['pb_open']}, c{generator['pb_close']}), with the widths below in um.", "",
              "| NOR series pfets | NOR nfet, close | NOR nfet, open | NAND series nfets | NAND pfet, close | NAND pfet, open |",
              "|---|---|---|---|---|---|",
              f"| {generator['nor_p']:.2f} | {generator['nor_n']:.2f} | {generator['nor_n_open']:.2f} "
              f"| {generator['nand_n']:.2f} | {generator['nand_p']:.2f} | {generator['nand_p_open']:.2f} |", ""]

    # Wiring
    wire = figures[names[0]]["wire"]
    lines += ["## 3. Wiring", "", "One row of each met2 line is modelled as below.", "",
              "| Line resistance (ohm) | Via and mcon (ohm) | Ground capacitance (fF) | P to PB coupling (fF) |",
              "|---|---|---|---|",
              f"| {wire['resistance']:.3f} | {wire['via']:.2f} | {wire['ground']:.4f} | {wire['coupling']:.4f} |", ""]

    # Pulse
    lines += ["## 4. Pulse at the farthest latch", "",
              "Widths are at 50% of the supply, worst of the two pulses, and skews are PB less P.", "",
              "| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]

    def row(label, values):
        lines.append(f"| {label} | " + " | ".join(values) + " |")

    row("P width (ps)", [ps(min(item["p_width"] for item in derived[name]["pulses"])) for name in names])
    row("PB width (ps)", [ps(min(item["pb_width"] for item in derived[name]["pulses"])) for name in names])
    row("Start skew (ps)", [ps(max((item["start_skew"] for item in derived[name]["pulses"]), key=abs)) for name in names])
    row("End skew (ps)", [ps(max((item["end_skew"] for item in derived[name]["pulses"]), key=abs)) for name in names])
    row("P peak (% of supply)", [f"{100 * min(item['p_peak'] for item in derived[c.name]['pulses']) / c.vdd:.1f}" for c in corners])
    row("PB lowest (% of supply)", [f"{100 * max(item['pb_lowest'] for item in derived[c.name]['pulses']) / c.vdd:.1f}" for c in corners])
    row("P edges, 10% to 90% (ps)", ["{} / {}".format(*(ps(value) for value in derived[name]["far"]["shape"]["p"])) for name in names])
    row("PB edges, 10% to 90% (ps)", ["{} / {}".format(*(ps(value) for value in derived[name]["far"]["shape"]["pb"])) for name in names])
    row("Wrote 1 and 0", [" and ".join("yes" if value else "no" for value in derived[name]["far"]["wrote"]) for name in names])
    row("Narrowest writing pulse, latch alone (ps)", [ps(derived[name]["narrowest"]) for name in names])
    row("Narrower width over narrowest", [f"{derived[name]['margin']:.2f}" for name in names])
    row(f"Write with margin {WRITE_MARGIN} and swing {int(SWING * 100)}%, required at ss",
        ["pass" if derived[name]["passes"] else "fail" for name in names])
    lines.append("")

    # Loop
    lines += ["## 5. Loop room", "",
              "The room is the fastest P to Q plus the fastest adder path, less the wider pulse width, the larger "
              "skew and the hold, at the row with the least room. The last rows replace the width and skew with "
              "the open window, from the earlier opening edge to the later closing edge.", "",
              "| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    row("Row", [derived[name]["room_row"] for name in names])
    row("Fastest P to Q (ps)", [ps(derived[name]["parts"]["p_to_q"]) for name in names])
    row("Fastest fa_1 path (ps)", [ps(derived[name]["adder"]["delay"]) for name in names])
    row("fa_1 path", [f"{derived[name]['adder']['pin']} {'rise' if derived[name]['adder']['input_rising'] else 'fall'} "
                      f"to {derived[name]['adder']['output']}" for name in names])
    row("Pulse width (ps)", [ps(derived[name]["parts"]["width"]) for name in names])
    row("Skew (ps)", [ps(derived[name]["parts"]["skew"]) for name in names])
    row("Hold (ps)", [ps(derived[name]["parts"]["hold"]) for name in names])
    row("Room (ps)", [ps(derived[name]["room"]) for name in names])
    row("Open window at the row of least window room (ps)", [ps(derived[name]["window"]) for name in names])
    row("Room from the open window (ps)", [ps(derived[name]["window_room"]) for name in names])
    lines.append("")

    # Falling edge
    lines += ["## 6. Falling clock edge", "",
              "The highest P and the lowest PB anywhere on the lines within 1 ns of a falling CLK edge are the following.", "",
              "| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    row("Highest P (% of supply)", [f"{100 * figures[name]['nominal']['fall_p_highest']:.1f}" for name in names])
    row("Lowest PB (% of supply)", [f"{100 * figures[name]['nominal']['fall_pb_lowest']:.1f}" for name in names])
    row(f"No pulse (P below {int(GLITCH * 100)}%, PB above {100 - int(GLITCH * 100)}%)",
        ["pass" if figures[name]["nominal"]["fall_p_highest"] < GLITCH and figures[name]["nominal"]["fall_pb_lowest"] > 1 - GLITCH
         else "fail" for name in names])
    lines.append("")

    # Energy
    if TT.name in figures and "energy" in figures[TT.name]:
        energy = figures[TT.name]["energy"]
        hand = hand_energy(figures[TT.name], design, TT)
        lines += ["## 7. Clock energy at tt", "",
                  f"The energy per bit and cycle is the supply energy of the generator and the column over "
                  f"{ENERGY_CYCLES} cycles with D held, over {ROWS}.", "",
                  "| Figure | D low | D high |", "|---|---|---|"]
        per_bit = {value: (energy[value]["generator"] + energy[value]["column"]) / ROWS for value in ("0", "1")}
        pin = {value: energy[value]["clk_pin"] * TT.vdd ** 2 / ROWS for value in ("0", "1")}
        lines.append(f"| Generator and column (fJ per bit) | {per_bit['0'] * 1e15:.2f} | {per_bit['1'] * 1e15:.2f} |")
        lines.append(f"| CLK pin capacitance (fF) | {energy['0']['clk_pin'] * 1e15:.2f} | {energy['1']['clk_pin'] * 1e15:.2f} |")
        lines.append(f"| CLK pin C V^2 (fJ per bit) | {pin['0'] * 1e15:.2f} | {pin['1'] * 1e15:.2f} |")
        lines.append(f"| Total (fJ per bit) | {(per_bit['0'] + pin['0']) * 1e15:.2f} | {(per_bit['1'] + pin['1']) * 1e15:.2f} |")
        lines.append(f"| Hand sum of C V^2 (fJ per bit) | {hand['fJ']:.2f} | {hand['fJ']:.2f} |")
        lines += ["", f"The hand sum takes {hand['fF']:.2f} fF per cycle: the P and PB pins and lines with the coupling "
                  f"counted twice, {hand['gates_um']:.2f} um of generator gates at {hand['gate_per_um']:.3f} fF/um "
                  f"from the P pin, and {hand['drains_fF']:.2f} fF of generator drains at the charge of a 1 um "
                  f"off device. It leaves out crossover current.", ""]

    # Capacity
    if SS.name in figures and figures[SS.name]["loads"]:
        found = capacity(figures[SS.name], SS)
        lines += ["## 8. Largest load at ss", "",
                  "Each added load sits on both lines at the far end. A point passes when the far latch writes "
                  f"both values with margin {WRITE_MARGIN} over the narrowest pulse of its own edges and the swing holds.", "",
                  "| Added load (fF) | Pass |", "|---|---|"]
        for added, verdict in found["points"]:
            lines.append(f"| {added:.1f} | {'yes' if verdict else 'no'} |")
        lines += ["", "| Figure | Value |", "|---|---|",
                  f"| max_capacitance on P (fF) | {found['P']:.1f} |",
                  f"| max_capacitance on PB (fF) | {found['PB']:.1f} |",
                  f"| Longest column at the row pitch (rows) | {found['longest']} |", ""]
        longest = figures[SS.name].get("longest")
        if longest:
            verdict = ("passes" if longest["passes"] else "fails") + (
                f", with margin {longest['margin']:.2f} and P at {100 * longest['p_peak']:.1f}% of the supply"
                if "margin" in longest else f" ({longest['error']})")
            lines += [f"A column of {longest['rows']} rows, simulated as such, {verdict}.", ""]

    # Second readings
    lines += ["## 9. Second readings", "",
              "ngspice's own measures of the same runs are set beside the bench's figures.", "",
              "| Figure | Corner | Bench | ngspice |", "|---|---|---|---|"]
    for corner in corners:
        name = corner.name
        meas = figures[name]["nominal"]["meas"]
        second = derived[name]["pulses"][0]
        pairs = [("P width (ps)", second["p_width"], meas["p_fall"] - meas["p_rise"]),
                 ("PB width (ps)", second["pb_width"], meas["pb_rise"] - meas["pb_fall"]),
                 ("Start skew (ps)", second["start_skew"], meas["pb_fall"] - meas["p_rise"]),
                 ("End skew (ps)", second["end_skew"], meas["pb_rise"] - meas["p_fall"]),
                 ("P to Q, Q rising (ps)", derived[name]["far"]["p_to_q"][0],
                  meas["q_rise"] - min(meas["p_rise"], meas["pb_fall"])),
                 ("Fastest fa_1 path (ps)", derived[name]["adder"]["delay"], derived[name]["adder"]["meas"])]
        for label, bench, other in pairs:
            lines.append(f"| {label} | {name} | {ps(bench)} | {ps(other)} |")
        lines.append(f"| P peak (V) | {name} | {second['p_peak']:.3f} | {meas['p_peak']:.3f} |")
        lines.append(f"| PB lowest (V) | {name} | {second['pb_lowest']:.3f} | {meas['pb_lowest']:.3f} |")
    lines += ["", f"Each search boundary was tried again at a finer step. The narrowest pair was run at a "
              f"{FINE_STEP * 1e3:.0f} ps step {100 * CHECK_SHARE:.0f}% either side of its width, and every hold "
              f"boundary at a {HOLD_CHECK_STEP * 1e3:.0f} ps step {CHECK_OFFSET * 1e12:.0f} ps either side.", "",
              "| Corner | Narrowest pair below and above | Hold boundaries passing late | Hold boundaries failing early |",
              "|---|---|---|---|"]
    for name in names:
        check = figures[name]["narrowest_check"]
        hold = figures[name]["hold_check"]
        lines.append(f"| {name} | {'writes' if check['below'] else 'fails'} and {'writes' if check['above'] else 'fails'} "
                     f"| {hold['late_pass']} of {hold['count']} | {hold['early_fail']} of {hold['count']} |")
    return lines


def ngspice_version():
    output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    match = re.search(r"(ngspice-\S+)", output)
    if not match:
        sys.exit("ngspice -v gave no version")
    return match.group(1)


def plain(value):
    # The saved form, with every key a string as JSON gives it back
    if isinstance(value, dict):
        return {("/".join(map(str, key)) if isinstance(key, tuple) else str(key)): plain(item)
                for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    return value


def main():
    parser = argparse.ArgumentParser(description="adslice_plsgen_1 and adslice_plat_1 sizing bench")
    parser.add_argument("--fine", action="store_true", help="six added loads at ss instead of three")
    parser.add_argument("--design", choices=sorted(ALTERNATIVES), help="run an alternative, results to build/runs only")
    parser.add_argument("--from-figures", action="store_true", help="rewrite results.md from the last run")
    parser.add_argument("--extracted", action="store_true",
                        help="take both cells from build/extracted, as signoff extract writes them")
    arguments = parser.parse_args()
    design = ALTERNATIVES[arguments.design] if arguments.design else CHOSEN
    folder = RUNS / design.name
    figures_path = folder / "figures.json"
    if arguments.extracted:
        design = design._replace(extracted=True)
        try:
            latch_cell(design)
            generator_cell(design)
        except MeasureError as problem:
            sys.exit(str(problem))
    if arguments.from_figures:
        saved = json.loads(figures_path.read_text())
        RESULTS.write_text("\n".join(results_lines(saved)) + "\n")
        return
    if not MODELS.exists():
        sys.exit(f"{MODELS} is missing, PDK_ROOT must name the folder that holds sky130A")
    started = time.monotonic()
    loads = FINE_LOADS if arguments.fine else COARSE_LOADS
    options = {SS.name: {"loads": loads, "longest": True}, TT.name: {"energy": True}}
    results = run_corners(design, folder, CORNERS, **options)
    saved = {"command": " ".join(["python3", str(Path(__file__).resolve().relative_to(REPO)), *sys.argv[1:]]),
             "minutes": (time.monotonic() - started) / 60, "version": ngspice_version(),
             "design": design_dict(design), "corners": {}}
    for corner in CORNERS:
        saved["corners"][corner.name] = plain(results[corner.name])
        print_summary(design, corner, saved["corners"][corner.name])
    figures_path.write_text(json.dumps(saved, indent=1))
    target = RESULTS if not arguments.design else folder / "results.md"
    target.write_text("\n".join(results_lines(saved)) + "\n")
    print(f"{target} written after {saved['minutes']:.1f} minutes")


if __name__ == "__main__":
    main()
