#!/usr/bin/env python3
# ------------------------------------------------------------------
# tspc.py    Sizing benches for adslice_tspcq_1
# ------------------------------------------------------------------

import argparse
import csv
import itertools
import json
import os
import re
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

# Paths

BENCH = Path(__file__).resolve().parent
REPO = BENCH.parent.parent
RUNS = REPO / "build" / "runs" / "tspc_sizing"
CDL = REPO / "cells" / "adslice_tspcq_1.cdl"
if "PDK_ROOT" not in os.environ:
    sys.exit("tspc.py: PDK_ROOT must name the folder that holds sky130A")
PDK_ROOT = Path(os.environ["PDK_ROOT"])
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
KIT_NETLIST = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"
CELL = "adslice_tspcq_1"
LIBERTY = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
RESULTS = BENCH / "results.md"

# Corners

Corner = namedtuple("Corner", "name process vdd temp")
TT = Corner("tt_025C_1v80", "tt", 1.80, 25)
SS = Corner("ss_100C_1v60", "ss", 1.60, 100)
FF = Corner("ff_100C_1v95", "ff", 1.95, 100)
SIGNOFF_CORNERS = [TT, SS]
ALL_CORNERS = [TT, SS, FF]

# Liberty grid points

# The kit measures transitions from 20% to 80%, so a table transition covers
# 60% of a straight ramp.
RAMP_PER_TRANSITION = 1 / 0.6
MID_TRANSITION = 0.1224745
MID_LOAD = 0.0090016
FAST_TRANSITION = 0.01
SLOW_TRANSITION = 1.5
CONSTRAINT_TRANSITION = 0.5
FUNCTION_LOAD = 0.016
LIGHT_LOAD = 0.0005

# Devices

GATE_LENGTH = 0.15
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"
NFET_SPECIAL = "sky130_fd_pr__special_nfet_01v8"
NFET_SPECIAL_BELOW = 0.42
PFET_RANGE = (0.42, 1.00)
NFET_RANGE = (0.36, 0.65)
WIDTH_GRID = 0.005

# The models have no diffusion geometry of their own. A contacted strip is
# taken as 0.29 um long, and a node between two series gates as the 0.21 um
# poly spacing of the stack generator, shared by both devices.
CONTACTED_LENGTH = 0.29
SERIES_LENGTH = 0.21

# Design points

# Widths and lengths in um. P2 and P3 share wp, N2 and N3 share wn_stage2,
# N4 and N5 share wn_stage3. The inverter P8 (wp_zb) and N7 (wn_zb) drives
# ZB from Z, P9 (wp_qb) and N9 (wn_qb) drive QB from ZB, and the output
# inverter P5 (wp_out) and N6 (wn_out) drives Q from QB. Keeper P6 holds Z
# high from ZB, keeper N8 holds Z low from ZB through N5 while Y is high,
# and keeper P7 holds Y high from Z. A keeper of zero width is left out, P6
# together with N8, and the ZB inverter stays because it drives QB. N8 keeps
# the minimum width in every design.
# With clock_first the clocked pull-up P2 sits at VPWR and P1 at X.
WN_KEEPER_Z = 0.42
Design = namedtuple("Design", "wp_in wp wp_z wp_out wn_in wn_stage2 wn_stage3 wn_out "
                              "kz_w kz_l wp_zb wn_zb wp_qb wn_qb ky_w ky_l clock_first")

CHOSEN = Design(0.42, 0.42, 0.84, 0.84, 0.42, 0.42, 0.42, 0.65, 0.42, 0.15, 0.84, 0.65, 0.64, 0.42, 0.42, 0.15,
                False)
ALTERNATIVES = [
    # Wider second stage, shorter hold and faster fall for 0.23 um more on CLK
    CHOSEN._replace(wn_stage2=0.65),
    # Keepers at twice the gate length, faster both ways
    CHOSEN._replace(kz_l=0.30, ky_l=0.30),
    # Wider second stage and P1, shorter setup as well
    CHOSEN._replace(wn_stage2=0.65, wp_in=0.84),
]

# Stimulus

FUNCTION_PERIOD = 20.0
CONSTRAINT_PERIOD = 12.0
DELAY_PERIOD = 10.0
ENERGY_PERIOD = 10.0
ENERGY_WARMUP = 2
ENERGY_CYCLES = 8
ENERGY_QUIET = 20.0
FIRST_EDGE = 4.0
SETTLED = 0.10
GLITCH_LIMIT = 0.10
RETENTION_WINDOW = 100e3
RETENTION_SPEC = 1e3
RETENTION_SETTLE = 5.0

# Constraint search

SEARCH_RANGE = (-1.5, 2.5)
SEARCH_POINTS = 12
SEARCH_ROUNDS = 3
DELAY_DEGRADE = 0.10
SWITCH_AFTER_HOLD = 0.05
FAR_OFFSET = 3.0

# Batching

COPIES_PER_DECK = 120
PROCESSES = 3


# Netlist

Device = namedtuple("Device", "name drain gate source bulk model width length")


def snap(width):
    return round(round(width / WIDTH_GRID) * WIDTH_GRID, 3)


def nfet_model(width):
    # Plain nfet_01v8 has no model bin below 0.42 um
    if width < NFET_SPECIAL_BELOW - 1e-9:
        return NFET_SPECIAL
    return NFET


def inside_template(design):
    pfets = [design.wp_in, design.wp, design.wp_z, design.wp_out, design.wp_zb, design.wp_qb]
    pfets += [width for width in (design.kz_w, design.ky_w) if width]
    nfets = [design.wn_in, design.wn_stage2, design.wn_stage3, design.wn_out, design.wn_zb, design.wn_qb]
    if design.kz_w:
        nfets.append(WN_KEEPER_Z)
    return (all(PFET_RANGE[0] - 1e-9 <= width <= PFET_RANGE[1] + 1e-9 for width in pfets)
            and all(NFET_RANGE[0] - 1e-9 <= width <= NFET_RANGE[1] + 1e-9 for width in nfets)
            and all(abs(snap(width) - width) < 1e-9 for width in pfets + nfets))


def tspc_devices(design):
    if not inside_template(design):
        sys.exit(f"{design} is outside the template limits")
    p, n = design.wp, design.wn_stage2

    # Stage 1, transparent while CLK is low
    if design.clock_first:
        stage1 = [Device("XP2", "n1", "CLK", "VPWR", "VPB", PFET, p, GATE_LENGTH),
                  Device("XP1", "x", "D", "n1", "VPB", PFET, design.wp_in, GATE_LENGTH)]
    else:
        stage1 = [Device("XP1", "n1", "D", "VPWR", "VPB", PFET, design.wp_in, GATE_LENGTH),
                  Device("XP2", "x", "CLK", "n1", "VPB", PFET, p, GATE_LENGTH)]
    devices = stage1 + [
        Device("XN1", "x", "D", "VGND", "VNB", nfet_model(design.wn_in), design.wn_in, GATE_LENGTH),

        # Stage 2, precharged while CLK is low
        Device("XP3", "y", "CLK", "VPWR", "VPB", PFET, p, GATE_LENGTH),
        Device("XN2", "y", "x", "n2", "VNB", nfet_model(n), n, GATE_LENGTH),
        Device("XN3", "n2", "CLK", "VGND", "VNB", nfet_model(n), n, GATE_LENGTH),

        # Stage 3, clock device at the output end
        Device("XP4", "z", "y", "VPWR", "VPB", PFET, design.wp_z, GATE_LENGTH),
        Device("XN4", "z", "CLK", "n3", "VNB", nfet_model(design.wn_stage3), design.wn_stage3, GATE_LENGTH),
        Device("XN5", "n3", "y", "VGND", "VNB", nfet_model(design.wn_stage3), design.wn_stage3, GATE_LENGTH),

        # Output inverter
        Device("XP5", "Q", "qb", "VPWR", "VPB", PFET, design.wp_out, GATE_LENGTH),
        Device("XN6", "Q", "qb", "VGND", "VNB", nfet_model(design.wn_out), design.wn_out, GATE_LENGTH),

        # QB inverter
        Device("XP9", "qb", "zb", "VPWR", "VPB", PFET, design.wp_qb, GATE_LENGTH),
        Device("XN9", "qb", "zb", "VGND", "VNB", nfet_model(design.wn_qb), design.wn_qb, GATE_LENGTH),

        # ZB inverter
        Device("XP8", "zb", "z", "VPWR", "VPB", PFET, design.wp_zb, GATE_LENGTH),
        Device("XN7", "zb", "z", "VGND", "VNB", nfet_model(design.wn_zb), design.wn_zb, GATE_LENGTH),
    ]

    # Keepers, P6 and N8 gated by ZB
    if design.kz_w:
        devices += [Device("XP6", "z", "zb", "VPWR", "VPB", PFET, design.kz_w, design.kz_l),
                    Device("XN8", "z", "zb", "n3", "VNB", nfet_model(WN_KEEPER_Z), WN_KEEPER_Z, GATE_LENGTH)]
    if design.ky_w:
        devices.append(Device("XP7", "y", "z", "VPWR", "VPB", PFET, design.ky_w, design.ky_l))
    return devices


def kit_devices():
    text = KIT_NETLIST.read_text()
    match = re.search(rf"^\.subckt {KIT_CELL} .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        sys.exit(f"{KIT_CELL} is not in {KIT_NETLIST}")
    devices = []
    for line in match.group(0).splitlines()[1:-1]:
        fields = line.split()
        size = dict(field.split("=") for field in fields[6:])
        width = float(size["w"].rstrip("u")) * 1e-6
        length = float(size["l"].rstrip("u")) * 1e-6
        devices.append(Device(fields[0], *fields[1:6], round(width, 3), round(length, 3)))
    return devices


PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")


def diffusion(devices):
    # Nets between two series gates carry no contact
    gates = {device.gate for device in devices}
    terminals = {}
    for device in devices:
        for net in (device.drain, device.source):
            terminals[net] = terminals.get(net, 0) + 1
    series = {net for net, count in terminals.items()
              if count == 2 and net not in gates and net not in PORTS}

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


def subckt(name, devices):
    return ([f".subckt {name} {' '.join(PORTS)}"] + diffusion(devices) + [".ends", ""])


def clock_width(design):
    return 2 * design.wp + design.wn_stage2 + design.wn_stage3


def label(design):
    def keeper(width, length):
        return f"{width:.2f}/{length:.2f}" if width else "-"
    return (f"p{design.wp_in:.3f}/{design.wp:.3f}/{design.wp_z:.3f}/{design.wp_out:.3f} n{design.wn_in:.3f}/{design.wn_stage2:.3f}/"
            f"{design.wn_stage3:.3f}/{design.wn_out:.3f} kz {keeper(design.kz_w, design.kz_l)}"
            f" zb {design.wp_zb:.2f}/{design.wn_zb:.2f} qb {design.wp_qb:.2f}/{design.wn_qb:.2f}"
            f" ky {keeper(design.ky_w, design.ky_l)}{' clock first' if design.clock_first else ''}")


# Waveforms

def ramp(transition):
    return transition * RAMP_PER_TRANSITION


def pwl(points):
    # Drops repeated times so that ngspice keeps the breakpoints in order
    text = []
    last = None
    for moment, value in points:
        if last is not None and moment <= last + 1e-6:
            moment = last + 1e-6
        text.append(f"{moment:.6f}n {value:.4f}")
        last = moment
    return "pwl(" + " ".join(text) + ")"


def clock_points(vdd, transition, edges):
    # edges holds (start time, rising) pairs in order
    points = [(0.0, 0.0)]
    level = 0.0
    for start, rising in edges:
        points.append((start, level))
        level = vdd if rising else 0.0
        points.append((start + ramp(transition), level))
    return points


def data_points(vdd, transition, first, changes):
    # changes holds (50% time, value) pairs in order
    level = vdd * first
    points = [(0.0, level)]
    for middle, value in changes:
        if value * vdd == level:
            continue
        half = ramp(transition) / 2
        points.append((middle - half, level))
        level = value * vdd
        points.append((middle + half, level))
    return points


# Decks

Copy = namedtuple("Copy", "cell clock data load own_supply")


def deck_text(title, name, corner, cells, copies, measures, stop, step, options=()):
    lines = [f"* {title}",
             "* ------------------------------------------------------------------",
             f"* {name}    {title}, {corner.name}",
             "* ------------------------------------------------------------------",
             "",
             f".lib {MODELS} {corner.process}",
             f".temp {corner.temp}",
             "",
             "* Cells"]
    for cell_name, devices in cells.items():
        lines += subckt(cell_name, devices)
    lines.append("* Copies")
    for index, copy in enumerate(copies):
        supply = f"vpwr{index}" if copy.own_supply else "vpwr"
        lines.append(f"xf{index} clk{index} d{index} 0 0 {supply} {supply} q{index} {copy.cell}")
        lines.append(f"vclk{index} clk{index} 0 {copy.clock}")
        lines.append(f"vd{index} d{index} 0 {copy.data}")
        lines.append(f"cq{index} q{index} 0 {copy.load}p")
        if supply != "vpwr":
            lines.append(f"vdd{index} {supply} 0 {corner.vdd}")
    lines += [f"vdd vpwr 0 {corner.vdd}", "", "* Measures"] + measures + [""]
    # KLU runs these many-copy decks about a sixth faster. The .tran step is
    # also the largest step that ngspice takes.
    lines += [".options klu"] + list(options)
    lines += [f".tran {step}n {stop}n",
              "",
              ".control",
              "set num_threads=1",
              "run",
              "quit",
              ".endc",
              "",
              ".end"]
    return "\n".join(lines) + "\n"


def cells_for(designs):
    cells = {}
    names = {}
    for design in designs:
        if design == "kit":
            cells[KIT_CELL] = kit_devices()
            names[design] = KIT_CELL
        else:
            name = f"tspc{len(cells)}"
            cells[name] = tspc_devices(design)
            names[design] = name
    return cells, names


# Runs

def run_decks(folder, decks):
    # ng_nomodcheck skips the model check that dominates load time
    (folder / ".spiceinit").write_text("set ng_nomodcheck\nset num_threads=1\nset rndseed=1\n")

    pending = list(decks)
    running = []
    while pending or running:
        while pending and len(running) < PROCESSES:
            deck = pending.pop(0)
            log = (folder / (deck.stem + ".log")).open("w")
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
            running.append((deck, process, log))
        # Refill as soon as any process ends
        finished = [entry for entry in running if entry[1].poll() is not None]
        if not finished:
            time.sleep(0.5)
            continue
        for deck, process, log in finished:
            running.remove((deck, process, log))
            log.close()
            if process.returncode != 0:
                sys.exit(f"ngspice failed on {deck}")


MEASURE = re.compile(r"^([a-z0-9]+)_(\d+)\s+=\s+(\S+)", re.M)


def read_measures(log):
    values = {}
    for name, index, value in MEASURE.findall(log.read_text()):
        try:
            values.setdefault(int(index), {})[name] = float(value)
        except ValueError:
            pass
    return values


def batch(label_text, corner, jobs, stop, step, folder, options=(), keep=None):
    # Jobs are (design, copy, measure builder, key)
    folder.mkdir(parents=True, exist_ok=True)
    chunks = [jobs[start:start + COPIES_PER_DECK] for start in range(0, len(jobs), COPIES_PER_DECK)]
    decks = []
    for number, chunk in enumerate(chunks):
        designs = list(dict.fromkeys(job[0] for job in chunk))
        cells, names = cells_for(designs)
        copies, measures = [], []
        for index, (design, copy, builder, _) in enumerate(chunk):
            copies.append(copy._replace(cell=names[design]))
            measures += builder(index)
        suffix = "" if len(chunks) == 1 else f"_{number:02d}"
        deck_folder = keep if keep is not None else folder
        deck = deck_folder / f"{label_text}_{corner.name}{suffix}.sp"
        deck.write_text(deck_text(f"{CELL} {label_text} bench", deck.name, corner,
                                  cells, copies, measures, stop, step, options))
        decks.append((deck, chunk))
    return decks


def collect(folder, decks):
    results = []
    for deck, chunk in decks:
        values = read_measures(folder / (deck.stem + ".log"))
        for index, (design, _, _, key) in enumerate(chunk):
            results.append((design, key, values.get(index, {})))
    return results


def simulate(folder, batches):
    decks = [deck for group in batches for deck, _ in group]
    run_decks(folder, decks)
    return [collect(folder, group) for group in batches]


# Function and glitch

SEQUENCES = [(0, 0), (0, 1), (1, 0), (1, 1)]


def function_jobs(designs, corner):
    vdd = corner.vdd
    period = FUNCTION_PERIOD
    jobs = []
    # The hold sequences again at the grid's lightest load, where a Z dip
    # reaches Q least filtered
    cases = [(transition, sequence, FUNCTION_LOAD)
             for transition in (FAST_TRANSITION, SLOW_TRANSITION) for sequence in SEQUENCES]
    cases += [(transition, sequence, LIGHT_LOAD)
              for transition in (FAST_TRANSITION, SLOW_TRANSITION) for sequence in ((0, 0), (1, 1))]
    for design in designs:
        for transition, sequence, load in cases:
            # A first cycle loads the opposite of the first value, and D
            # moves at the middle of each high phase, so that every falling
            # edge sees the next value at X.
            values = [1 - sequence[0], *sequence, 1 - sequence[1]]
            edges = []
            for cycle in range(3):
                start = FIRST_EDGE + cycle * period
                edges += [(start, True), (start + period / 2, False)]
            changes = [(FIRST_EDGE + cycle * period + period / 4, values[cycle + 1])
                       for cycle in range(3)]
            copy = Copy(None, pwl(clock_points(vdd, transition, edges)),
                        pwl(data_points(vdd, MID_TRANSITION, values[0], changes)), load, False)

            def builder(index, values=values, inner=design != "kit"):
                lines = []
                for cycle in (1, 2):
                    rise = FIRST_EDGE + cycle * period
                    fall = rise + period / 2
                    end = rise + period
                    hold = values[cycle] == values[cycle - 1]
                    start = rise - 0.1 if hold else fall - 0.1
                    lines += [
                        f".meas tran high{cycle}_{index} find v(q{index}) at={fall - 0.05}n",
                        f".meas tran low{cycle}_{index} find v(q{index}) at={end - 0.05}n",
                        f".meas tran qmax{cycle}_{index} max v(q{index}) from={start}n to={end - 0.05}n",
                        f".meas tran qmin{cycle}_{index} min v(q{index}) from={start}n to={end - 0.05}n",
                    ]
                    if inner:
                        lines += [
                            f".meas tran zmax{cycle}_{index} max v(xf{index}.z) from={start}n to={end - 0.05}n",
                            f".meas tran zmin{cycle}_{index} min v(xf{index}.z) from={start}n to={end - 0.05}n",
                        ]
                return lines

            jobs.append((design, copy, builder, (transition, sequence, tuple(values), load)))
    return jobs


def function_figures(corner, results):
    vdd = corner.vdd
    figures = {}
    for design, (transition, sequence, values, load), found in results:
        entry = figures.setdefault(design, {"errors": 0, "glitch_hold": 0.0, "glitch_fall": 0.0,
                                            "glitch_light": 0.0, "z_hold": 0.0, "worst": None,
                                            "missing": 0})
        for cycle in (1, 2):
            expected = values[cycle] * vdd
            names = [f"{kind}{cycle}" for kind in ("high", "low", "qmax", "qmin")]
            if any(name not in found for name in names):
                entry["missing"] += 1
                entry["errors"] += 1
                continue
            for name in names[:2]:
                if abs(found[name] - expected) > SETTLED * vdd:
                    entry["errors"] += 1
            excursion = max(abs(found[f"qmax{cycle}"] - expected),
                            abs(found[f"qmin{cycle}"] - expected)) / vdd
            if load != FUNCTION_LOAD:
                if values[cycle] == values[cycle - 1]:
                    entry["glitch_light"] = max(entry["glitch_light"], excursion)
                continue
            if values[cycle] == values[cycle - 1]:
                if excursion > entry["glitch_hold"]:
                    entry["glitch_hold"] = excursion
                    entry["worst"] = (transition, sequence)
                if f"zmin{cycle}" in found:
                    z_drop = (vdd - found[f"zmin{cycle}"]) if values[cycle] == 0 else found[f"zmax{cycle}"]
                    entry["z_hold"] = max(entry["z_hold"], z_drop / vdd)
            else:
                entry["glitch_fall"] = max(entry["glitch_fall"], excursion)
    return figures


# Delay

def delay_jobs(designs, corner):
    vdd, period = corner.vdd, DELAY_PERIOD
    jobs = []
    for design in designs:
        edges = []
        for cycle in range(3):
            start = FIRST_EDGE + cycle * period
            edges += [(start, True), (start + period / 2, False)]
        changes = [(FIRST_EDGE + period / 4, 1), (FIRST_EDGE + period + period / 4, 0)]
        copy = Copy(None, pwl(clock_points(vdd, MID_TRANSITION, edges)),
                    pwl(data_points(vdd, MID_TRANSITION, 0, changes)), MID_LOAD, False)
        half = vdd / 2

        def builder(index, inner=design != "kit"):
            first = FIRST_EDGE + period - 0.1
            second = FIRST_EDGE + 2 * period - 0.1
            lines = []
            if inner:
                # Stage by stage, for the fall through Y and Z and the rise through Z
                lines = [
                    f".meas tran yfall_{index} trig v(clk{index}) val={half} td={second}n rise=1 "
                    f"targ v(xf{index}.y) val={half} td={second}n fall=1",
                    f".meas tran zrise_{index} trig v(clk{index}) val={half} td={second}n rise=1 "
                    f"targ v(xf{index}.z) val={half} td={second}n rise=1",
                    f".meas tran zfall_{index} trig v(clk{index}) val={half} td={first}n rise=1 "
                    f"targ v(xf{index}.z) val={half} td={first}n fall=1",
                ]
            return lines + [
                f".meas tran rise_{index} trig v(clk{index}) val={half} td={first}n rise=1 "
                f"targ v(q{index}) val={half} td={first}n rise=1",
                f".meas tran fall_{index} trig v(clk{index}) val={half} td={second}n rise=1 "
                f"targ v(q{index}) val={half} td={second}n fall=1",
                f".meas tran slewr_{index} trig v(q{index}) val={0.2 * vdd} td={first}n rise=1 "
                f"targ v(q{index}) val={0.8 * vdd} td={first}n rise=1",
                f".meas tran slewf_{index} trig v(q{index}) val={0.8 * vdd} td={second}n fall=1 "
                f"targ v(q{index}) val={0.2 * vdd} td={second}n fall=1",
            ]

        jobs.append((design, copy, builder, "delay"))
    return jobs


def delay_figures(results):
    figures = {}
    for design, _, found in results:
        figures[design] = {name: found.get(name, float("nan")) * 1e12
                           for name in ("rise", "fall", "slewr", "slewf", "yfall", "zrise", "zfall")}
    return figures


# Setup and hold

Case = namedtuple("Case", "kind edge clock_transition data_transition")
CONSTRAINT_CASES = [Case(kind, edge, CONSTRAINT_TRANSITION, CONSTRAINT_TRANSITION)
                    for kind in ("setup", "hold") for edge in ("rise", "fall")]
# Hold at the slowest clock edge sets when the retention bench switches D
RETENTION_CASES = [Case("hold", edge, SLOW_TRANSITION, MID_TRANSITION) for edge in ("rise", "fall")]


def constraint_copy(corner, case, offset):
    vdd, period = corner.vdd, CONSTRAINT_PERIOD
    edge = FIRST_EDGE + period
    middle = edge + ramp(case.clock_transition) / 2
    edges = [(FIRST_EDGE, True), (FIRST_EDGE + period / 2, False),
             (edge, True), (edge + period / 2, False)]
    rising = case.edge == "rise"
    if case.kind == "setup":
        # Q holds the old value, D moves to the new one before the edge
        first, expected = (0, 1) if rising else (1, 0)
        changes = [(middle - offset, expected)]
    else:
        # The edge must take the value that D leaves after it. D takes that
        # value in the low phase before, clear of the first edge's own hold.
        first, expected = (1, 0) if rising else (0, 1)
        changes = [(FIRST_EDGE + 3 * period / 4, expected), (middle + offset, 1 - expected)]
    copy = Copy(None, pwl(clock_points(vdd, case.clock_transition, edges)),
                pwl(data_points(vdd, case.data_transition, first, changes)), MID_LOAD, False)
    return copy, expected, middle


def constraint_builder(corner, middle):
    vdd, period = corner.vdd, CONSTRAINT_PERIOD
    edge = FIRST_EDGE + period

    def builder(index):
        start = middle - 0.2
        return [
            f".meas tran high_{index} find v(q{index}) at={edge + period / 2 - 0.3}n",
            f".meas tran low_{index} find v(q{index}) at={edge + period - 0.3}n",
            f".meas tran delay_{index} trig v(clk{index}) val={vdd / 2} td={start}n rise=1 "
            f"targ v(q{index}) val={vdd / 2} td={start}n cross=1",
        ]

    return builder


def passes(corner, expected, found, settled):
    vdd = corner.vdd
    captured = all(name in found and abs(found[name] - expected * vdd) <= SETTLED * vdd
                   for name in ("high", "low"))
    within = captured and settled is not None and "delay" in found \
        and found["delay"] <= (1 + DELAY_DEGRADE) * settled
    return captured, within


def boundary(points, index):
    # Smallest offset from which every larger offset passes
    ordered = sorted(points)
    passing = None
    for offset, result in reversed(ordered):
        if not result[index]:
            break
        passing = offset
    return passing


def constraint_search(name, keys, folder, keep=None):
    # Keys are (design, corner, case)
    corners = list(dict.fromkeys(key[1] for key in keys))
    brackets = {key: SEARCH_RANGE for key in keys}
    settled = {}
    points = {key: [] for key in keys}
    for search_round in range(SEARCH_ROUNDS):
        groups = []
        for corner in corners:
            jobs = []
            for key in (key for key in keys if key[1] == corner):
                design, _, case = key
                low, high = brackets[key]
                step = (high - low) / (SEARCH_POINTS - 1)
                offsets = [low + step * number for number in range(SEARCH_POINTS)]
                if search_round == 0:
                    # Far from the boundary, for the settled delay
                    offsets.append(FAR_OFFSET)
                for offset in offsets:
                    copy, expected, middle = constraint_copy(corner, case, offset)
                    jobs.append((design, copy, constraint_builder(corner, middle),
                                 (key, offset, expected)))
            last = keep if search_round == SEARCH_ROUNDS - 1 else None
            stop = FIRST_EDGE + 2 * CONSTRAINT_PERIOD + 0.2
            groups.append(batch(f"{name}{search_round}", corner, jobs, stop, 0.05, folder, keep=last))
        for result in simulate(folder, groups):
            for _, (key, offset, expected), found in result:
                if search_round == 0 and offset == FAR_OFFSET:
                    settled[key] = found.get("delay")
                else:
                    points[key].append((offset, expected, found))

        # Narrow on the stricter of the two boundaries
        for key in keys:
            judged = [(offset, passes(key[1], expected, found, settled[key]))
                      for offset, expected, found in points[key]]
            low, high = brackets[key]
            step = (high - low) / (SEARCH_POINTS - 1)
            edge = boundary(judged, 1)
            if edge is None:
                brackets[key] = (high, high)
            elif edge <= low + 1e-9:
                brackets[key] = (low, low)
            else:
                brackets[key] = (edge - step, edge)

    figures = {}
    for key in keys:
        judged = [(offset, passes(key[1], expected, found, settled[key]))
                  for offset, expected, found in points[key]]
        figures[key] = {"capture": boundary(judged, 0), "degraded": boundary(judged, 1),
                        "settled_delay": settled[key]}
    return figures


# Clock energy

def energy_jobs(designs, corner):
    vdd, period = corner.vdd, ENERGY_PERIOD
    cycles = ENERGY_WARMUP + ENERGY_CYCLES
    jobs = []
    for design in designs:
        for value in (0, 1):
            edges = []
            for cycle in range(cycles):
                start = FIRST_EDGE + cycle * period
                edges += [(start, True), (start + period / 2, False)]
            quiet = FIRST_EDGE + cycles * period
            edges.append((quiet + ENERGY_QUIET, True))
            copy = Copy(None, pwl(clock_points(vdd, MID_TRANSITION, edges)),
                        pwl([(0.0, value * vdd)]), MID_LOAD, True)

            def builder(index):
                start = FIRST_EDGE + ENERGY_WARMUP * period - 0.5
                end = start + ENERGY_CYCLES * period
                rise = FIRST_EDGE + ENERGY_WARMUP * period
                fall = rise + period / 2
                low_end = quiet + ENERGY_QUIET - 0.5
                high_end = quiet + 2 * ENERGY_QUIET
                return [
                    f".meas tran supply_{index} integ i(vdd{index}) from={start}n to={end}n",
                    f".meas tran leaklow_{index} avg i(vdd{index}) from={low_end - 10}n to={low_end}n",
                    f".meas tran leakhigh_{index} avg i(vdd{index}) from={high_end - 10}n to={high_end}n",
                    f".meas tran pinrise_{index} integ i(vclk{index}) from={rise - 0.2}n to={rise + 2}n",
                    f".meas tran pinfall_{index} integ i(vclk{index}) from={fall - 0.2}n to={fall + 2}n",
                ]

            jobs.append((design, copy, builder, value))
    stop = FIRST_EDGE + cycles * ENERGY_PERIOD + 2 * ENERGY_QUIET
    return jobs, stop


def energy_figures(corner, results):
    vdd = corner.vdd
    figures = {}
    for design, value, found in results:
        # The quiet current still holds the slow charging of n2 and n3 through
        # subthreshold source followers, so it overstates leakage, but it is
        # below 0.1% of a cycle's energy.
        leakage = -(found["leaklow"] + found["leakhigh"]) / 2 * vdd
        supply = -found["supply"] * vdd / ENERGY_CYCLES
        per_cycle = supply - leakage * ENERGY_PERIOD * 1e-9
        pin = (-found["pinrise"] + found["pinfall"]) / 2 / vdd
        figures.setdefault(design, {})[value] = {
            "supply_fj": per_cycle * 1e15,
            "quiet_fj": leakage * ENERGY_PERIOD * 1e-9 * 1e15,
            "pin_ff": pin * 1e15,
            "pin_fj": pin * vdd * vdd * 1e15,
        }
    return figures


# Retention

def retention_jobs(designs, corner, holds):
    vdd, period = corner.vdd, FUNCTION_PERIOD
    jobs = []
    for design in designs:
        for phase in ("low", "high"):
            for stored in (0, 1):
                for switched in (False, True):
                    edge = FIRST_EDGE + period
                    middle = edge + ramp(SLOW_TRANSITION) / 2
                    edges = [(FIRST_EDGE, True), (FIRST_EDGE + period / 2, False), (edge, True)]
                    # Crossings count once the last edge has settled
                    start = edge + ramp(SLOW_TRANSITION) + RETENTION_SETTLE
                    if phase == "low":
                        edges.append((edge + period / 2, False))
                        start += period / 2
                    changes = [(FIRST_EDGE + period / 4, stored)]
                    if switched:
                        # D leaves the stored value just after its hold time
                        hold = holds[(design, corner.name, "fall" if stored else "rise")]
                        changes.append((middle + hold + SWITCH_AFTER_HOLD, 1 - stored))
                    copy = Copy(None, pwl(clock_points(vdd, SLOW_TRANSITION, edges)),
                                pwl(data_points(vdd, MID_TRANSITION, 1 - stored, changes)),
                                FUNCTION_LOAD, False)

                    def builder(index, start=start):
                        half = vdd / 2
                        lines = [f".meas tran start_{index} find v(q{index}) at={start}n"]
                        for node, net in (("q", f"q{index}"), ("x", f"xf{index}.x"),
                                          ("y", f"xf{index}.y"), ("z", f"xf{index}.z")):
                            lines.append(f".meas tran t{node}_{index} when v({net})={half} "
                                         f"td={start}n cross=1")
                        return lines

                    jobs.append((design, copy, builder, (phase, stored, switched, start)))
    return jobs


def retention_figures(corner, results):
    figures = {}
    for design, (phase, stored, switched, start), found in results:
        crossings = {node: (found[f"t{node}"] * 1e9 - start) if f"t{node}" in found else None
                     for node in ("q", "x", "y", "z")}
        held = abs(found.get("start", -1) - stored * corner.vdd) <= SETTLED * corner.vdd
        figures.setdefault(design, []).append({
            "phase": phase, "stored": stored, "switched": switched, "held": held, "times": crossings})
    return figures


# Sweep

def sweep_grid():
    grid = []
    for wp_z, wp_out, wn_stage2, wn_stage3, wn_out, keeper_l in itertools.product(
            (0.42, 0.64, 0.84), (0.42, 0.64, 0.84, 1.00), (0.42, 0.55, 0.65),
            (0.36, 0.42, 0.55), (0.42, 0.55, 0.65), (0.15, 0.30)):
        grid.append(Design(CHOSEN.wp_in, 0.42, wp_z, wp_out, 0.42, wn_stage2, wn_stage3, wn_out,
                           0.42, keeper_l, CHOSEN.wp_zb, CHOSEN.wn_zb, CHOSEN.wp_qb, CHOSEN.wn_qb, 0.42, keeper_l,
                           False))
    return grid


def variants(design):
    # Each keeper alone and none, to show which hazard each one covers, and
    # the other order of the stage 1 pull-ups
    return [design._replace(kz_w=0, kz_l=0, ky_w=0, ky_l=0),
            design._replace(ky_w=0, ky_l=0),
            design._replace(kz_w=0, kz_l=0),
            design._replace(clock_first=True)]


def run_delays(designs, corners, folder):
    groups = [batch("delay", corner, delay_jobs(designs, corner),
                    FIRST_EDGE + 3 * DELAY_PERIOD, 0.02, folder) for corner in corners]
    return {corner.name: delay_figures(result)
            for corner, result in zip(corners, simulate(folder, groups))}


def run_functions(designs, corners, folder, keep=None):
    groups = [batch("function", corner, function_jobs(designs, corner),
                    FIRST_EDGE + 3 * FUNCTION_PERIOD, 0.05, folder, keep=keep) for corner in corners]
    return {corner.name: function_figures(corner, result)
            for corner, result in zip(corners, simulate(folder, groups))}


def kit_ratio(delays, design):
    # Worst ratio of our delay to the kit's over both sign-off corners
    return max(delays[corner.name][design][edge] / delays[corner.name]["kit"][edge]
               for corner in SIGNOFF_CORNERS for edge in ("rise", "fall"))


def sweep():
    folder = RUNS / "sweep"
    grid = sweep_grid()
    delays = run_delays(grid + ["kit"], SIGNOFF_CORNERS, folder)

    # Best delay for each clock load
    best = {}
    for design in grid:
        group = (design.wn_stage2, design.wn_stage3, design.kz_l)
        if group not in best or kit_ratio(delays, design) < kit_ratio(delays, best[group]):
            best[group] = design
    shortlist = [best[group] for group in sorted(best)]
    others = variants(CHOSEN)
    functions = run_functions(shortlist + others, ALL_CORNERS, folder / "function")
    other_delays = run_delays(others + ["kit"], ALL_CORNERS, folder / "delay")

    rows = []
    for design in grid:
        row = {"design": label(design), "clock_um": round(clock_width(design), 3),
               "kit_ratio": round(kit_ratio(delays, design), 4)}
        for corner in SIGNOFF_CORNERS:
            figures = delays[corner.name][design]
            row[f"{corner.name}_rise_ps"] = round(figures["rise"], 1)
            row[f"{corner.name}_fall_ps"] = round(figures["fall"], 1)
        rows.append(row)
    write_csv(folder / "sweep.csv", rows)

    print("\nsweep, best delay against the kit for each N2/N3, N4/N5 and keeper length")
    print(f"{'design':64} {'clock':>6} {'ratio':>6}  function at tt, ss, ff (errors, hold glitch %)")
    for design in shortlist:
        cells = []
        for corner in ALL_CORNERS:
            figures = functions[corner.name][design]
            cells.append(f"{figures['errors']} {100 * figures['glitch_hold']:4.1f}")
        print(f"{label(design):64} {clock_width(design):6.2f} {kit_ratio(delays, design):6.3f}  "
              + "   ".join(cells))

    print("\nchosen design without one or both keepers, and with P2 at VPWR")
    for design in others:
        cells = []
        for corner in ALL_CORNERS:
            figures = functions[corner.name][design]
            timing = other_delays[corner.name][design]
            cells.append(f"{corner.name} errors {figures['errors']} hold {100 * figures['glitch_hold']:.1f}%"
                         f" fall {100 * figures['glitch_fall']:.1f}% delay {timing['rise']:.0f}/{timing['fall']:.0f}")
        print(label(design))
        for cell in cells:
            print("   " + cell)


def write_csv(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


# Check

def cdl_devices():
    devices = []
    for line in CDL.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        size = dict(field.split("=") for field in fields[6:])
        devices.append((fields[0].upper(), *(net.lower() for net in fields[1:5]), fields[5],
                        round(float(size["w"]), 3), round(float(size["l"]), 3)))
    return sorted(devices)


def check_cdl(design):
    expected = sorted((device.name.upper(), device.drain.lower(), device.gate.lower(),
                       device.source.lower(), device.bulk.lower(), device.model,
                       round(device.width, 3), round(device.length, 3))
                      for device in tspc_devices(design))
    if not CDL.exists():
        return "missing"
    found = cdl_devices()
    if found == expected:
        return "matches the chosen design"
    return "differs: " + "; ".join(" ".join(map(str, device))
                                   for device in set(found) ^ set(expected))


def name_of(design, designs):
    if design == "kit":
        return KIT_CELL
    return "chosen" if design == designs[0] else f"alternative {designs.index(design)}"


def check():
    folder = RUNS / "check"
    designs = [CHOSEN] + ALTERNATIVES
    everyone = designs + ["kit"]

    # Function, delay and energy
    groups = []
    for corner in ALL_CORNERS:
        groups.append(batch("function", corner, function_jobs(everyone, corner),
                            FIRST_EDGE + 3 * FUNCTION_PERIOD, 0.05, folder, keep=BENCH))
        groups.append(batch("delay", corner, delay_jobs(everyone, corner),
                            FIRST_EDGE + 3 * DELAY_PERIOD, 0.02, folder, keep=BENCH))
    jobs, stop = energy_jobs(everyone, TT)
    groups.append(batch("energy", TT, jobs, stop, 0.02, folder, keep=BENCH))
    results = simulate(folder, groups)
    functions, delays = {}, {}
    for index, corner in enumerate(ALL_CORNERS):
        functions[corner.name] = function_figures(corner, results[2 * index])
        delays[corner.name] = delay_figures(results[2 * index + 1])
    energy = energy_figures(TT, results[-1])

    # Setup and hold, and the hold that the retention bench switches D after
    keys = [(design, corner, case) for design in everyone
            for corner in SIGNOFF_CORNERS for case in CONSTRAINT_CASES]
    keys += [(design, corner, case) for design in designs
             for corner in ALL_CORNERS for case in RETENTION_CASES]
    constraints = constraint_search("constraint", keys, folder, keep=BENCH)

    # Retention
    holds = {}
    for design in designs:
        for corner in ALL_CORNERS:
            for case in RETENTION_CASES:
                figures = constraints[(design, corner, case)]
                # A hold that the search range never reached is taken at its top
                hold = figures["degraded"]
                holds[(design, corner.name, case.edge)] = SEARCH_RANGE[1] if hold is None else hold
    # The long window needs a 1 ns step, at which the default tolerance lost a
    # marginal capture at the slow edges that a 0.05 ns step keeps.
    groups = [batch("retention", corner, retention_jobs(designs, corner, holds),
                    FIRST_EDGE + 2 * FUNCTION_PERIOD + RETENTION_WINDOW, 1.0, folder, keep=BENCH,
                    options=(".options reltol=1e-4",))
              for corner in ALL_CORNERS]
    retention = {corner.name: retention_figures(corner, result)
                 for corner, result in zip(ALL_CORNERS, simulate(folder, groups))}

    report(everyone, functions, delays, constraints, energy, retention)
    cdl = check_cdl(CHOSEN)
    print(f"\n{CDL.relative_to(REPO)}: {cdl}")
    return everyone, functions, delays, constraints, energy, retention, cdl


# Kit Liberty

def liberty_group(text, head):
    start = text.find(head)
    if start < 0:
        return None
    depth = 0
    for position in range(text.index("{", start), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position + 1]
    return None


def liberty_timing(cell, pin, timing_type):
    group = liberty_group(cell, f'pin ("{pin}")')
    position = 0
    while group is not None:
        start = group.find("timing ()", position)
        if start < 0:
            return None
        timing = liberty_group(group[start:], "timing ()")
        if re.search(rf'timing_type\s*:\s*"{timing_type}"', timing):
            return timing
        position = start + len(timing)
    return None


def liberty_numbers(table, name):
    match = re.search(rf'{name}\s*\(\s*"([^)]*)"\s*\)', table)
    if not match:
        return None
    rows = re.sub(r'[\s\\]', "", match.group(1)).split('","')
    return [[float(value) for value in row.split(",")] for row in rows]


def liberty_middle(timing, table_name):
    # The middle entry of each index, which is not the bench's point at every corner
    table = liberty_group(timing, f"{table_name} (")
    if table is None:
        return None
    index_1 = liberty_numbers(table, "index_1")
    index_2 = liberty_numbers(table, "index_2")
    values = liberty_numbers(table, "values")
    if not (index_1 and index_2 and values):
        return None
    row, column = len(index_1[0]) // 2, len(index_2[0]) // 2
    return index_1[0][row], index_2[0][column], values[row][column] * 1e3


def kit_liberty(corner, text=None):
    source = LIBERTY / f"sky130_fd_sc_hd__{corner.name}.lib"
    if text is None:
        if not source.exists():
            sys.exit(f"{source} is missing")
        text = source.read_text()
    cell = liberty_group(text, f'cell ("{KIT_CELL}")')
    if cell is None:
        sys.exit(f"{KIT_CELL} is not in {source}")

    figures = {}
    for key, pin, timing_type, table_name in (
            ("rise", "Q", "rising_edge", "cell_rise"), ("fall", "Q", "rising_edge", "cell_fall"),
            ("setup_rise", "D", "setup_rising", "rise_constraint"),
            ("setup_fall", "D", "setup_rising", "fall_constraint"),
            ("hold_rise", "D", "hold_rising", "rise_constraint"),
            ("hold_fall", "D", "hold_rising", "fall_constraint")):
        timing = liberty_timing(cell, pin, timing_type)
        point = None if timing is None else liberty_middle(timing, table_name)
        if point is None:
            sys.exit(f"{source}: no {table_name} of {KIT_CELL} pin {pin} for {timing_type}")
        figures[key] = point
    return figures


# Results file

def fixed(value, digits):
    # Drops the sign of a value that rounds to zero
    return f"{round(value, digits) + 0.0:.{digits}f}"


def micro(nanoseconds):
    return f"over {RETENTION_WINDOW / 1e3:.0f}" if nanoseconds is None else f"{nanoseconds / 1e3:.1f}"


def copy_text(row, node):
    return f"{node.upper()}, Q={row['stored']}, {'switched' if row['switched'] else 'constant'} D"


def retention_summary(rows):
    lost = sum(1 for row in rows if not row["held"])
    crossings = [(time, node, row) for row in rows for node, time in row["times"].items() if time is not None]
    # Q follows Z within the 1 ns step, so a tie names the internal node
    earliest = min(crossings, key=lambda crossing: (crossing[0], crossing[1] == "q"), default=None)
    q_crossings = [crossing for crossing in crossings if crossing[1] == "q"]
    earliest_q = min(q_crossings, key=lambda crossing: crossing[0], default=None)
    constant = [crossing[0] for crossing in crossings if not crossing[2]["switched"]]
    return {"lost": lost, "earliest": earliest, "earliest_q": earliest_q,
            "q_with_earliest": None if earliest is None else earliest[2]["times"]["q"],
            "constant": min(constant, default=None)}


def results_lines(command, minutes, version, everyone, functions, delays, constraints,
                  energy, retention, cdl, liberty):
    designs = everyone[:-1]
    kit_pin = sum(device.width for device in kit_devices() if device.gate == "CLK")
    lines = [f"Generated by `{command}`. Do not edit, rerun the command instead.",
             "",
             f"# {CELL} sizing results",
             "",
             "## 1. Run",
             "",
             f"The run took {minutes:.0f} minutes on {PROCESSES} {version} processes of one thread each. "
             f"This file holds the check of the designs below, not the sweep. "
             f"The netlist {CDL.relative_to(REPO)} {cdl}.",
             "",
             "| Design | Sizes | Gate width on CLK (um) |",
             "|---|---|---|"]
    for design in designs:
        lines.append(f"| {name_of(design, everyone)} | {label(design)} | {clock_width(design):.2f} |")
    lines.append(f"| {KIT_CELL} | kit netlist | {kit_pin:.2f} |")

    # Function and glitch
    lines += ["",
              "## 2. Function and glitch",
              "",
              f"Excursions of Q are in % of the supply, with {FUNCTION_LOAD * 1e3:.0f} fF on Q "
              f"unless the light load of {LIGHT_LOAD * 1e3:.1f} fF is named.",
              "",
              "| Design | Corner | Capture errors | D equal to Q | Worst case | Falling edge "
              "| D equal to Q, light load | Dip of Z |",
              "|---|---|---|---|---|---|---|---|"]
    for design in (designs[0], "kit"):
        for corner in ALL_CORNERS:
            figures = functions[corner.name][design]
            transition, sequence = figures["worst"]
            dip = "-" if design == "kit" else f"{100 * figures['z_hold']:.1f}"
            lines.append(f"| {name_of(design, everyone)} | {corner.name} | {figures['errors']} "
                         f"| {100 * figures['glitch_hold']:.1f} | {transition} ns, D {sequence[0]} {sequence[1]} "
                         f"| {100 * figures['glitch_fall']:.1f} | {100 * figures['glitch_light']:.1f} | {dip} |")

    # CLK to Q
    lines += ["",
              "## 3. CLK to Q",
              "",
              f"Delays in ps run from 50% of CLK to 50% of Q at {MID_TRANSITION:.4f} ns and "
              f"{MID_LOAD * 1e3:.1f} fF, and transitions are 20% to 80%.",
              "",
              "| Design | Corner | Rise | Fall | Rise transition | Fall transition | Y fall | Z rise | Z fall |",
              "|---|---|---|---|---|---|---|---|---|"]
    for design in everyone:
        for corner in ALL_CORNERS:
            figures = delays[corner.name][design]
            stages = "- | - | -" if design == "kit" else \
                f"{figures['yfall']:.0f} | {figures['zrise']:.0f} | {figures['zfall']:.0f}"
            lines.append(f"| {name_of(design, everyone)} | {corner.name} | {figures['rise']:.1f} "
                         f"| {figures['fall']:.1f} | {figures['slewr']:.0f} | {figures['slewf']:.0f} | {stages} |")

    # Setup and hold
    lines += ["",
              "## 4. Setup and hold",
              "",
              f"Each entry in ps gives the boundary for capture and then the one with CLK to Q within "
              f"{100 * DELAY_DEGRADE:.0f}%, at {CONSTRAINT_TRANSITION} ns on CLK and D.",
              "",
              "| Design | Corner | Setup, D rising | Setup, D falling | Hold, D rising | Hold, D falling |",
              "|---|---|---|---|---|---|"]
    for design in everyone:
        for corner in SIGNOFF_CORNERS:
            cells = []
            for case in CONSTRAINT_CASES:
                figures = constraints[(design, corner, case)]
                cells.append(f"{show(figures['capture'], 1e3)} / {show(figures['degraded'], 1e3)}")
            lines.append(f"| {name_of(design, everyone)} | {corner.name} | " + " | ".join(cells) + " |")
    lines += ["",
              f"The retention bench switches D {SWITCH_AFTER_HOLD * 1e3:.0f} ps after the hold found at "
              f"a {SLOW_TRANSITION} ns clock edge, at the times below in ps from the 50% point of CLK.",
              "",
              "| Design | Corner | Hold, D rising | Hold, D falling | Rising D moves at | Falling D moves at |",
              "|---|---|---|---|---|---|"]
    for corner in ALL_CORNERS:
        cells = []
        for case in RETENTION_CASES:
            figures = constraints[(designs[0], corner, case)]
            cells.append(f"{show(figures['capture'], 1e3)} / {show(figures['degraded'], 1e3)}")
        for case in RETENTION_CASES:
            hold = constraints[(designs[0], corner, case)]["degraded"]
            hold = SEARCH_RANGE[1] if hold is None else hold
            cells.append(f"{(hold + SWITCH_AFTER_HOLD) * 1e3:.0f}")
        lines.append(f"| chosen | {corner.name} | " + " | ".join(cells) + " |")

    # Clock energy
    lines += ["",
              "## 5. Clock energy",
              "",
              f"The figures are per cycle at {TT.name}, with D held.",
              "",
              "| Design | D | Internal (fJ) | CLK pin (fF) | CLK pin C V2 (fJ) | Total (fJ) | Quiet current (fJ) |",
              "|---|---|---|---|---|---|---|"]
    for design in everyone:
        for value in (0, 1):
            figures = energy[design][value]
            lines.append(f"| {name_of(design, everyone)} | {value} | {fixed(figures['supply_fj'], 2)} "
                         f"| {figures['pin_ff']:.2f} | {figures['pin_fj']:.2f} "
                         f"| {fixed(figures['supply_fj'] + figures['pin_fj'], 2)} | {figures['quiet_fj']:.4f} |")

    # Retention
    lines += ["",
              "## 6. Retention",
              "",
              f"Times in us run from {RETENTION_SETTLE:.0f} ns after the last edge to the first "
              f"mid-supply crossing, within a {RETENTION_WINDOW / 1e3:.0f} us window. The alternatives "
              f"are listed at {FF.name} only.",
              "",
              "| Design | Corner | CLK | States lost | Earliest crossing | In copy | Q in that copy "
              "| Earliest crossing of Q | In copy | Earliest with constant D |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    cases = [(designs[0], corner) for corner in ALL_CORNERS] + [(design, FF) for design in designs[1:]]
    for (design, corner), phase in itertools.product(cases, ("low", "high")):
        summary = retention_summary([row for row in retention[corner.name][design] if row["phase"] == phase])
        earliest, earliest_q = summary["earliest"], summary["earliest_q"]
        lines.append(f"| {name_of(design, everyone)} | {corner.name} | {phase} | {summary['lost']} "
                     f"| {micro(earliest and earliest[0])} "
                     f"| {'-' if earliest is None else copy_text(earliest[2], earliest[1])} "
                     f"| {micro(summary['q_with_earliest'])} | {micro(earliest_q and earliest_q[0])} "
                     f"| {'-' if earliest_q is None else copy_text(earliest_q[2], 'q')} "
                     f"| {micro(summary['constant'])} |")

    # Kit Liberty
    lines += ["",
              "## 7. Kit Liberty",
              "",
              f"The kit's Liberty gives {KIT_CELL} the delays below in ps, at the middle of each "
              f"corner's tables.",
              "",
              "| Corner | CLK transition (ns) | Load (fF) | Rise | Fall |",
              "|---|---|---|---|---|"]
    for corner in ALL_CORNERS:
        figures = liberty[corner.name]
        transition, load, rise = figures["rise"]
        lines.append(f"| {corner.name} | {transition:.4f} | {load * 1e3:.1f} | {rise:.1f} | {figures['fall'][2]:.1f} |")
    lines += ["",
              "The setup and hold in ps come from the middle of the same corner's constraint tables.",
              "",
              "| Corner | CLK transition (ns) | D transition (ns) | Setup, D rising | Setup, D falling "
              "| Hold, D rising | Hold, D falling |",
              "|---|---|---|---|---|---|---|"]
    for corner in ALL_CORNERS:
        figures = liberty[corner.name]
        clock, data, _ = figures["setup_rise"]
        lines.append(f"| {corner.name} | {clock:.2f} | {data:.2f} | "
                     + " | ".join(f"{figures[key][2]:.0f}"
                                  for key in ("setup_rise", "setup_fall", "hold_rise", "hold_fall")) + " |")
    return lines


def ngspice_version():
    output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    match = re.search(r"(ngspice-\S+)", output)
    if not match:
        sys.exit("ngspice -v gave no version")
    return match.group(1)


# Report

def show(value, scale=1.0, digits=0):
    if value is None:
        return "none"
    return f"{value * scale:.{digits}f}"


def report(everyone, functions, delays, constraints, energy, retention):
    designs = everyone[:-1]
    print("\ndesigns")
    for design in everyone:
        if design == "kit":
            pin = sum(device.width for device in kit_devices() if device.gate == "CLK")
            print(f"  {KIT_CELL}, clock gate width {pin:.2f} um at the pin")
        else:
            print(f"  {name_of(design, everyone)}: {label(design)}, clock gate width "
                  f"{clock_width(design):.2f} um")

    print("\nfunction, errors and worst excursions in % of the supply")
    for corner in ALL_CORNERS:
        for design in everyone:
            figures = functions[corner.name][design]
            verdict = "pass" if not figures["errors"] and figures["glitch_hold"] < GLITCH_LIMIT else "FAIL"
            print(f"  {corner.name} {name_of(design, everyone):14} {verdict} errors {figures['errors']}"
                  f"  hold glitch {100 * figures['glitch_hold']:.1f} at {figures['worst']}"
                  f"  falling edge {100 * figures['glitch_fall']:.1f}"
                  f"  light load {100 * figures['glitch_light']:.1f}"
                  f"  Z dip {100 * figures['z_hold']:.1f}")

    print("\nCLK to Q at 0.1225 ns and 9.0 fF, ps (rise, fall, 20-80% rise and fall, Y fall, Z rise, Z fall)")
    for corner in ALL_CORNERS:
        for design in everyone:
            figures = delays[corner.name][design]
            slews = f"{figures['slewr']:.0f} {figures['slewf']:.0f}"
            stages = "" if design == "kit" else \
                f"  {figures['yfall']:.0f} {figures['zrise']:.0f} {figures['zfall']:.0f}"
            print(f"  {corner.name} {name_of(design, everyone):14} {figures['rise']:.1f} "
                  f"{figures['fall']:.1f}  {slews}{stages}")

    print("\nsetup and hold at 0.5 ns CLK and D, ps (capture only, with CLK to Q within 10%)")
    for corner in SIGNOFF_CORNERS:
        for design in everyone:
            cells = []
            for case in CONSTRAINT_CASES:
                figures = constraints[(design, corner, case)]
                cells.append(f"{case.kind} {case.edge} {show(figures['capture'], 1e3)}/"
                             f"{show(figures['degraded'], 1e3)}")
            print(f"  {corner.name} {name_of(design, everyone):14} " + "  ".join(cells))
    print("hold at the 1.5 ns clock edge, used by the retention bench, ps")
    for corner in ALL_CORNERS:
        for design in designs:
            cells = []
            for case in RETENTION_CASES:
                figures = constraints[(design, corner, case)]
                cells.append(f"D {case.edge} {show(figures['capture'], 1e3)}/{show(figures['degraded'], 1e3)}")
            print(f"  {corner.name} {name_of(design, everyone):14} " + "  ".join(cells))

    print(f"\nclock energy per cycle at {TT.name}, D held")
    for design in everyone:
        for value in (0, 1):
            figures = energy[design][value]
            print(f"  {name_of(design, everyone):14} D={value}  internal {figures['supply_fj']:.2f} fJ"
                  f"  CLK pin {figures['pin_ff']:.2f} fF, C V2 {figures['pin_fj']:.2f} fJ"
                  f"  total {figures['supply_fj'] + figures['pin_fj']:.2f} fJ"
                  f"  quiet current subtracted {figures['quiet_fj']:.4f} fJ")

    print(f"\nretention from the 1.5 ns edge, earliest mid-supply crossing in us "
          f"(window {RETENTION_WINDOW / 1e3:.0f} us)")
    for corner in ALL_CORNERS:
        for design in designs:
            for phase in ("low", "high"):
                rows = [row for row in retention[corner.name][design] if row["phase"] == phase]
                lost = sum(1 for row in rows if not row["held"])
                worst, where = None, "none"
                for row in rows:
                    for node, crossing in row["times"].items():
                        if crossing is not None and (worst is None or crossing < worst):
                            worst = crossing
                            where = (f"{node.upper()}, Q={row['stored']}, "
                                     f"{'switched' if row['switched'] else 'constant'} D")
                text = f"> {RETENTION_WINDOW / 1e3:.0f}" if worst is None else f"{worst / 1e3:.1f}"
                margin = RETENTION_WINDOW if worst is None else worst
                print(f"  {corner.name} {name_of(design, everyone):14} CLK {phase:4} lost {lost}"
                      f"  earliest {text} us ({where}), {margin / RETENTION_SPEC:.0f} times the spec")

    # Figures for the record
    record = {"designs": {name_of(design, everyone): label(design) for design in designs}}
    for corner in ALL_CORNERS:
        for design in everyone:
            entry = record.setdefault(name_of(design, everyone), {}).setdefault(corner.name, {})
            entry["function"] = {key: value for key, value in functions[corner.name][design].items()
                                 if key != "worst"}
            entry["delay_ps"] = delays[corner.name][design]
            if design != "kit":
                entry["retention"] = retention[corner.name][design]
    for (design, corner, case), figures in constraints.items():
        entry = record[name_of(design, everyone)][corner.name]
        entry.setdefault("constraints_ns", {})[
            f"{case.kind}_{case.edge}_clk{case.clock_transition}_d{case.data_transition}"] = figures
    for design in everyone:
        record[name_of(design, everyone)][TT.name]["energy"] = energy[design]
    (RUNS / "check" / "figures.json").write_text(json.dumps(record, indent=1, default=str) + "\n")


# Passes

def main():
    parser = argparse.ArgumentParser(description=f"{CELL} sizing benches")
    parser.add_argument("--skip-sweep", action="store_true", help="run only the check of the chosen sizes")
    arguments = parser.parse_args()
    started = time.monotonic()
    version = ngspice_version()
    liberty = {corner.name: kit_liberty(corner) for corner in ALL_CORNERS}

    if not arguments.skip_sweep:
        sweep()
    figures = check()

    # Results kept with the bench
    command = " ".join(["python3", str(Path(__file__).resolve().relative_to(REPO)), *sys.argv[1:]])
    minutes = (time.monotonic() - started) / 60
    RESULTS.write_text("\n".join(results_lines(command, minutes, version, *figures, liberty)) + "\n")
    print(f"\n{RESULTS.relative_to(REPO)} written")


if __name__ == "__main__":
    main()
