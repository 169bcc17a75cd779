#!/usr/bin/env python3
# ------------------------------------------------------------------
# race.py    Rising-D hold race and shift chain study
# ------------------------------------------------------------------

import argparse
import random
import re
import shlex
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tspc  # noqa: E402

# Paths

REPO = tspc.REPO
RUNS = REPO / "build" / "runs" / "tspc_race"
MODELS = tspc.MODELS
PORTS = tspc.PORTS

# Corners

Corner = namedtuple("Corner", "name process vdd temp")
TT = Corner("tt_025C_1v80", "tt", 1.80, 25)
SS = Corner("ss_100C_1v60", "ss", 1.60, 100)
FF_COLD = Corner("ff_n40C_1v95", "ff", 1.95, -40)
CORNERS = [TT, SS, FF_COLD]

# Table points, ns and pF

FAST_CLOCK = 0.01
MID_TRANSITION = 0.1224745
CONSTRAINT_TRANSITION = 0.5
LIGHT_LOAD = 0.0005
CONSTRAINT_LOAD = 0.00131045
MID_LOAD = 0.0090016
SHARP_DATA = 0.05

# Rules

MARGIN_NEEDED = 100.0
RAIL_SHARE = 0.1
DELAY_FACTOR = 1.1

# Search

POINTS = 8
ROUNDS = 3
FAR = 2.0

# Chain

CHAIN_LENGTH = 4
CHAIN_BITS = 64
CHAIN_PERIOD = 2.5
CHAIN_SKEWS = [0.1]
CHAIN_TRANSITIONS = [FAST_CLOCK, 0.05]
PATTERN_SEED = 14

PROCESSES = 3


# ------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------

Device = tspc.Device
PFET = tspc.PFET
L = tspc.GATE_LENGTH

BASE = dict(p1=0.42, p2=0.42, p3=0.42, p4=0.84, p5=0.84, p6=0.42, p7=0.42, p8=0.84, p9=0.64,
            n1=0.42, n2=0.42, n3=0.42, n4=0.42, n5=0.42, n6=0.65, n7=0.65, n8=0.42, n9=0.42,
            stack=("D",), n1_length=L, p7_length=L, p7_count=1)


def candidate_devices(sizes):
    # stack lists the gates of the stage 1 pull-down from X to VGND
    nfet = tspc.nfet_model
    devices = [
        Device("XP1", "n1", "D", "VPWR", "VPB", PFET, sizes["p1"], L),
        Device("XP2", "x", "CLK", "n1", "VPB", PFET, sizes["p2"], L),
    ]
    nets = ["x"] + [f"m{index}" for index in range(1, len(sizes["stack"]))] + ["VGND"]
    for index, gate in enumerate(sizes["stack"]):
        gate_net = {"D": "D", "Y": "y", "n2": "n2"}[gate]
        width = sizes["n1"]
        devices.append(Device(f"XN1{'abc'[index]}" if len(sizes["stack"]) > 1 else "XN1",
                              nets[index], gate_net, nets[index + 1], "VNB", nfet(width), width, sizes["n1_length"]))
    devices += [
        Device("XP3", "y", "CLK", "VPWR", "VPB", PFET, sizes["p3"], L),
        Device("XN2", "y", "x", "n2", "VNB", nfet(sizes["n2"]), sizes["n2"], L),
        Device("XN3", "n2", "CLK", "VGND", "VNB", nfet(sizes["n3"]), sizes["n3"], L),
        Device("XP4", "z", "y", "VPWR", "VPB", PFET, sizes["p4"], L),
        Device("XN4", "z", "CLK", "n3", "VNB", nfet(sizes["n4"]), sizes["n4"], L),
        Device("XN5", "n3", "y", "VGND", "VNB", nfet(sizes["n5"]), sizes["n5"], L),
        Device("XP5", "Q", "qb", "VPWR", "VPB", PFET, sizes["p5"], L),
        Device("XN6", "Q", "qb", "VGND", "VNB", nfet(sizes["n6"]), sizes["n6"], L),
        Device("XP9", "qb", "zb", "VPWR", "VPB", PFET, sizes["p9"], L),
        Device("XN9", "qb", "zb", "VGND", "VNB", nfet(sizes["n9"]), sizes["n9"], L),

        # Keepers of Z and the inverter that gates them
        Device("XP8", "zb", "z", "VPWR", "VPB", PFET, sizes["p8"], L),
        Device("XN7", "zb", "z", "VGND", "VNB", nfet(sizes["n7"]), sizes["n7"], L),
        Device("XP6", "z", "zb", "VPWR", "VPB", PFET, sizes["p6"], L),
        Device("XN8", "z", "zb", "n3", "VNB", nfet(sizes["n8"]), sizes["n8"], L),
    ]

    # Keeper P7, in series fingers from Y to VPWR
    count = sizes["p7_count"]
    nets = ["y"] + [f"k{index}" for index in range(1, count)] + ["VPWR"]
    for index in range(count):
        devices.append(Device("XP7" + ("abc"[index] if count > 1 else ""), nets[index], "z", nets[index + 1],
                              "VPB", PFET, sizes["p7"], sizes["p7_length"]))
    return devices


Candidate = namedtuple("Candidate", "name subckt text")


def from_sizes(name, wiring=(), **changes):
    # wiring holds capacitor lines between nets of the cell, added inside the subcircuit
    sizes = dict(BASE, **changes)
    cell = "c_" + re.sub(r"\W", "_", name)
    lines = tspc.subckt(cell, candidate_devices(sizes))
    lines[-2:-2] = list(wiring)
    return Candidate(name, cell, "\n".join(lines))


def wiring_of(path):
    # The capacitors of an extracted netlist, for the nets that every candidate shares
    shared = {"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "x", "y", "z", "zb", "qb", "n1", "n2", "n3"}
    lines = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("C"):
            if len(fields) != 4 or not set(fields[1:3]) <= shared:
                sys.exit(f"race.py: {path} has a capacitor that no candidate can take: {line}")
            lines.append(line)
    if not lines:
        sys.exit(f"race.py: no capacitors in {path}")
    return lines


def from_file(name, path, subckt):
    # The subcircuit is renamed so that several netlists share a deck
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{subckt}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        sys.exit(f"race.py: no subcircuit {subckt} in {path}")
    ports = match.group(1).split()
    if ports != list(PORTS):
        sys.exit(f"race.py: {path} orders its ports {' '.join(ports)}, not {' '.join(PORTS)}")
    cell = "c_" + re.sub(r"\W", "_", name)
    return Candidate(name, cell, f".subckt {cell} {' '.join(ports)}{match.group(2)}.ends\n")


def kit_candidate():
    return Candidate("dfxtp_1 netlist", "c_kit", "\n".join(tspc.subckt("c_kit", tspc.kit_devices())))


# Smallest changes first, then added series devices. The extra pull-down devices sit in
# series with N1, listed from X to VGND.
STUDY = [
    ("today", {}),
    ("N1 0.36", dict(n1=0.36)),
    ("N2 N3 0.45", dict(n2=0.45, n3=0.45)),
    ("N1 0.36, N2 N3 0.45", dict(n1=0.36, n2=0.45, n3=0.45)),
    ("N2 N3 0.65", dict(n2=0.65, n3=0.65)),
    ("P7 0.30 long", dict(p7_length=0.30)),
    ("P7 two in series", dict(p7_count=2)),
    ("N1 two on D", dict(stack=("D", "D"))),
    ("N1 on D and Y", dict(stack=("D", "Y"))),
    ("N1 on Y and D", dict(stack=("Y", "D"))),
    ("N1 on Y, D and D", dict(stack=("Y", "D", "D"))),
    ("N1 on n2 and D", dict(stack=("n2", "D"))),
    ("N1 on n2, D and D", dict(stack=("n2", "D", "D"))),
]


# ------------------------------------------------------------------
# Waveforms and decks
# ------------------------------------------------------------------

def ramp(transition):
    return transition / 0.6


def pwl(points):
    text, last = [], None
    for moment, value in points:
        if last is not None and moment <= last + 1e-6:
            moment = last + 1e-6
        text.append(f"{moment:.6f}n {value:.4f}")
        last = moment
    return "pwl(" + " ".join(text) + ")"


def clock(vdd, transition, edges):
    # edges holds (start, rising) pairs in order
    points, level = [(0.0, 0.0)], 0.0
    for start, rising in edges:
        points.append((start, level))
        level = vdd if rising else 0.0
        points.append((start + ramp(transition), level))
    return points


def data(vdd, transition, first, changes):
    # changes holds (50% time, value) pairs in order
    level = first * vdd
    points = [(0.0, level)]
    for middle, value in changes:
        if value * vdd == level:
            continue
        points.append((middle - ramp(transition) / 2, level))
        level = value * vdd
        points.append((middle + ramp(transition) / 2, level))
    return points


def flop(name, clk, d, q, cell):
    return f"{name} {clk} {d} 0 0 vpwr vpwr {q} {cell}"


def deck(title, corner, candidates, body, measures, stop, step, maximum):
    lines = [f"* {title}, {corner.name}",
             f".lib {MODELS} {corner.process}",
             f".temp {corner.temp}",
             f"vdd vpwr 0 {corner.vdd}", ""]
    for candidate in candidates:
        lines += [candidate.text, ""]
    lines += body + [""] + measures + ["",
                                       ".options klu",
                                       f".tran {step}n {stop}n 0 {maximum}n",
                                       ".control", "set num_threads=1", "run", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(decks):
    # decks holds (path, text) pairs, run at most PROCESSES at a time
    pending, running = list(decks), []
    for path, text in decks:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        (path.parent / ".spiceinit").write_text("set ngbehavior=hsa\n")
    while pending or running:
        while pending and len(running) < PROCESSES:
            path, _ = pending.pop(0)
            log = path.with_suffix(".log").open("w")
            running.append((path, subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent,
                                                   stdout=log, stderr=subprocess.STDOUT), log))
        done = [entry for entry in running if entry[1].poll() is not None]
        if not done:
            time.sleep(0.3)
            continue
        for entry in done:
            running.remove(entry)
            entry[2].close()
            if entry[1].returncode != 0:
                sys.exit(f"race.py: ngspice failed on {entry[0]}")
    return [read(path.with_suffix(".log")) for path, _ in decks]


MEASURE = re.compile(r"^(\w+?)_(\d+)\s+=\s+(\S+)", re.M)


def read(log):
    # A failed measure prints no value and is left out
    values = {}
    for name, index, value in MEASURE.findall(log.read_text()):
        try:
            values.setdefault(int(index), {})[name] = float(value)
        except ValueError:
            continue
    return values


def require(found, name, where):
    if name not in found:
        sys.exit(f"race.py: measure {name} missing in {where}")
    return found[name]


# ------------------------------------------------------------------
# CLK to Q
# ------------------------------------------------------------------

# The pin point drives one D pin of the cell and no capacitor
DELAY_POINTS = [("light", FAST_CLOCK, LIGHT_LOAD), ("middle", MID_TRANSITION, MID_LOAD), ("pin", FAST_CLOCK, 0.0)]


def delay_copy(index, corner, cell, transition, load):
    vdd = corner.vdd
    edges = []
    for start in (1.0, 5.0, 9.0):
        edges += [(start, True), (start + 2.0, False)]
    body = [flop(f"xf{index}", f"clk{index}", f"d{index}", f"q{index}", cell),
            f"vclk{index} clk{index} 0 {pwl(clock(vdd, transition, edges))}",
            f"vd{index} d{index} 0 {pwl(data(vdd, 0.01, 0, [(4.0, 1), (8.0, 0)]))}",
            f"cq{index} q{index} 0 {load}p" if load else flop(f"xl{index}", "0", f"q{index}", f"ql{index}", cell)]
    half = vdd / 2
    measures = [
        f".meas tran rise_{index} trig v(clk{index}) val={half} td=4.9n rise=1 targ v(q{index}) val={half} td=4.9n rise=1",
        f".meas tran fall_{index} trig v(clk{index}) val={half} td=8.9n rise=1 targ v(q{index}) val={half} td=8.9n fall=1",
        f".meas tran slew_{index} trig v(q{index}) val={0.2 * vdd} td=4.9n rise=1 targ v(q{index}) val={0.8 * vdd} td=4.9n rise=1",
    ]
    return body, measures


def delays(candidates, corners, folder):
    decks, keys = [], []
    for corner in corners:
        body, measures, index = [], [], 0
        for candidate in candidates:
            for point, transition, load in DELAY_POINTS:
                lines, meas = delay_copy(index, corner, candidate.subckt, transition, load)
                body += lines
                measures += meas
                keys.append((corner.name, candidate.name, point, index))
                index += 1
        decks.append((folder / f"delay_{corner.name}.sp",
                      deck("CLK to Q", corner, candidates, body, measures, 12.0, 0.001, 0.005)))
    results = dict(zip([corner.name for corner in corners], run(decks)))
    figures = {}
    for corner_name, name, point, index in keys:
        found = results[corner_name].get(index, {})
        where = f"{corner_name} {name} {point}"
        figures[(corner_name, name, point)] = {
            key: require(found, key, where) * 1e12 for key in ("rise", "fall", "slew")}
    return figures


# ------------------------------------------------------------------
# Constraint searches
# ------------------------------------------------------------------

# The first DUT edge stores a value, the tested edge starts at TEST and CLK falls 3 ns later.
STORE = 2.0
TEST = 6.0
HIGH_SPAN = 3.0
STOP = TEST + 5.0

Case = namedtuple("Case", "kind stored data clock")
# kind hold: capture 0 while D rises after the edge, from stored 0 or 1. data is "own" for
# the edge of a driving copy of the cell, or a ramp transition in ns.
# kind setup: capture 0 while D falls before the edge, from a stored 1.


def constraint_copy(index, corner, cell, case, offset):
    vdd = corner.vdd
    middle = TEST + ramp(case.clock) / 2
    dut_edges = [(STORE, True), (STORE + 1.0, False), (TEST, True), (TEST + HIGH_SPAN, False)]
    body = [flop(f"xf{index}", f"clk{index}", f"d{index}", f"q{index}", cell),
            f"vclk{index} clk{index} 0 {pwl(clock(vdd, case.clock, dut_edges))}",
            f"cq{index} q{index} 0 {CONSTRAINT_LOAD}p"]
    if case.kind == "hold" and case.data == "own":
        # The driver stores the value, then 0, then 1 at the offset from the DUT's 50% point
        edges = [(0.3, True), (1.3, False), (3.0, True), (4.0, False),
                 (middle + offset - ramp(FAST_CLOCK) / 2, True), (middle + offset + 1.0, False)]
        body += [flop(f"xd{index}", f"clkd{index}", f"dd{index}", f"d{index}", cell),
                 f"vclkd{index} clkd{index} 0 {pwl(clock(vdd, FAST_CLOCK, edges))}",
                 f"vdd{index} dd{index} 0 {pwl(data(vdd, 0.01, case.stored, [(2.0, 0), (4.2, 1)]))}"]
    elif case.kind == "hold":
        changes = [(STORE + 1.5, 0), (middle + offset, 1)]
        body.append(f"vd{index} d{index} 0 {pwl(data(vdd, case.data, case.stored, changes))}")
    else:
        changes = [(middle - offset, 1 - case.stored)]
        body.append(f"vd{index} d{index} 0 {pwl(data(vdd, case.data, case.stored, changes))}")
    half = vdd / 2
    measures = [
        f".meas tran dmid_{index} when v(d{index})={half} td={TEST - 2.0}n cross=1",
        f".meas tran high_{index} find v(q{index}) at={TEST + HIGH_SPAN - 0.2}n",
        f".meas tran low_{index} find v(q{index}) at={STOP - 0.2}n",
        f".meas tran qmax_{index} max v(q{index}) from={TEST}n to={TEST + HIGH_SPAN - 0.2}n",
        f".meas tran qmin_{index} min v(q{index}) from={TEST}n to={TEST + HIGH_SPAN - 0.2}n",
        f".meas tran delay_{index} trig v(clk{index}) val={half} td={TEST - 0.1}n rise=1 "
        f"targ v(q{index}) val={half} td={TEST - 0.1}n cross=1",
    ]
    return body, measures, middle


def captured(case):
    # A hold keeps 0 against a rising D, a setup takes the opposite of the stored value
    return 0 if case.kind == "hold" else 1 - case.stored


def passes(case, found, settled, vdd, where):
    # The captured value at the end of both phases, and Q no later than the settled CLK to Q
    # allows. Where Q keeps its value, it must not pass mid-supply at all.
    for name in ("high", "low", "qmax", "qmin"):
        require(found, name, where)
    level = captured(case) * vdd
    if abs(found["high"] - level) > RAIL_SHARE * vdd or abs(found["low"] - level) > RAIL_SHARE * vdd:
        return False
    if case.stored == captured(case):
        return found["qmax"] < vdd / 2 if level == 0 else found["qmin"] > vdd / 2
    return "delay" in found and found["delay"] <= DELAY_FACTOR * settled


def boundary(points):
    # Smallest offset from which every larger offset passes, or None
    passing = None
    for offset, result in sorted(points, reverse=True):
        if not result:
            break
        passing = offset
    return passing


def search(candidates, corners, cases, span, folder, label):
    # Returns, for each (corner, candidate, case), the D 50% point against CLK 50% at the
    # boundary (ps, positive after the edge) and the offset searched
    keys = [(corner, candidate, case) for corner in corners for candidate in candidates for case in cases]
    brackets = {key: span for key in keys}
    trials = {key: [] for key in keys}
    settled = {}
    # Searches whose boundary lies outside the span stop there and report the side
    beyond = {}
    for number in range(ROUNDS):
        decks, layout = [], []
        for corner in corners:
            for candidate in candidates:
                body, measures, index, entries = [], [], 0, []
                if not any(key[0] == corner and key[1] == candidate and key not in beyond for key in keys):
                    continue
                for key in (key for key in keys if key[0] == corner and key[1] == candidate and key not in beyond):
                    low, high = brackets[key]
                    step = (high - low) / (POINTS - 1)
                    offsets = [low + step * point for point in range(POINTS)]
                    if number == 0:
                        offsets.append(far(key[2]))
                    for offset in offsets:
                        lines, meas, middle = constraint_copy(index, corner, candidate.subckt, key[2], offset)
                        body += lines
                        measures += meas
                        entries.append((key, offset, middle, index))
                        index += 1
                decks.append((folder / f"{label}{number}_{corner.name}_{candidate.subckt}.sp",
                              deck(f"{label} search", corner, [candidate], body, measures, STOP, 0.001, 0.01)))
                layout.append((corner, entries))
        for (corner, entries), found in zip(layout, run(decks)):
            for key, offset, middle, index in entries:
                values = found.get(index, {})
                if number == 0 and offset == far(key[2]):
                    settled[key] = values.get("delay", 0.0)
                    continue
                trials[key].append((offset, middle, values))
        for key in (key for key in keys if key not in beyond):
            corner, candidate, case = key
            where = f"{corner.name} {candidate.name} {case}"
            judged = [(offset, passes(case, values, settled[key], corner.vdd, where))
                      for offset, _, values in trials[key]]
            low, high = brackets[key]
            step = (high - low) / (POINTS - 1)
            edge = boundary(judged)
            if edge is None:
                beyond[key] = float("inf")
                continue
            if edge <= low + 1e-9 and number == 0:
                beyond[key] = float("-inf")
                continue
            brackets[key] = (max(edge - step, low), edge)
    figures = {}
    for key in keys:
        corner, candidate, case = key
        if key in beyond:
            figures[(corner.name, candidate.name, case)] = {"value_ps": beyond[key], "resolution_ps": None}
            continue
        where = f"{corner.name} {candidate.name} {case}"
        edge = brackets[key][1]
        offset, middle, values = next(trial for trial in trials[key] if abs(trial[0] - edge) < 1e-12)
        crossing = require(values, "dmid", where)
        figures[(corner.name, candidate.name, case)] = {
            "value_ps": (crossing - middle * 1e-9) * 1e12 * (1 if case.kind == "hold" else -1),
            "resolution_ps": (brackets[key][1] - brackets[key][0]) * 1e3}
    return figures


def far(case):
    # Long before the edge for a setup, long after it for a hold
    return FAR if case.kind == "hold" else FAR + 1.0


# ------------------------------------------------------------------
# Shift chain
# ------------------------------------------------------------------

def pattern():
    bits = [0, 1, 1, 0, 0, 0, 1, 1, 1, 0]
    generator = random.Random(PATTERN_SEED)
    bits += [generator.randint(0, 1) for _ in range(CHAIN_BITS - len(bits))]
    return bits


FIRST = 1.0


def chain_copy(index, corner, cell, skew, transition, bits):
    vdd = corner.vdd
    cycles = len(bits) + CHAIN_LENGTH
    body = []
    nets = [f"c{index}d0"] + [f"c{index}q{stage}" for stage in range(CHAIN_LENGTH + 1)]
    for stage in range(CHAIN_LENGTH + 1):
        # The fifth copy loads the last Q with one D pin and is not checked
        start = FIRST + stage * skew
        edges = []
        for cycle in range(cycles):
            edges += [(start + cycle * CHAIN_PERIOD, True), (start + cycle * CHAIN_PERIOD + CHAIN_PERIOD / 2, False)]
        body += [flop(f"xc{index}s{stage}", f"c{index}k{stage}", nets[stage], nets[stage + 1], cell),
                 f"vc{index}k{stage} c{index}k{stage} 0 {pwl(clock(vdd, transition, edges))}"]
    changes = [(FIRST + (cycle - 1) * CHAIN_PERIOD + CHAIN_PERIOD / 4, bit) for cycle, bit in enumerate(bits)]
    body.append(f"vc{index}d c{index}d0 0 {pwl(data(vdd, SHARP_DATA, bits[0], changes[1:]))}")
    measures, expected = [], []
    for stage in range(CHAIN_LENGTH):
        for cycle in range(stage, stage + len(bits)):
            at = FIRST + stage * skew + (cycle + 1) * CHAIN_PERIOD - 0.05
            name = f"s{stage}c{cycle}"
            measures.append(f".meas tran {name}_{index} find v({nets[stage + 1]}) at={at:.4f}n")
            expected.append((name, stage, cycle, bits[cycle - stage]))
    return body, measures, expected, FIRST + cycles * CHAIN_PERIOD + 0.5


def chains(candidates, corners, folder):
    bits = pattern()
    decks, layout = [], []
    for corner in corners:
        for candidate in candidates:
            for skew in CHAIN_SKEWS:
                body, measures, entries, stop = [], [], [], 0.0
                for index, transition in enumerate(CHAIN_TRANSITIONS):
                    lines, meas, expected, stop = chain_copy(index, corner, candidate.subckt, skew, transition, bits)
                    body += lines
                    measures += meas
                    entries.append((transition, expected, index))
                decks.append((folder / f"chain_{corner.name}_{candidate.subckt}_{skew * 1e3:.0f}.sp",
                              deck("shift chain", corner, [candidate], body, measures, stop, 0.001, 0.05)))
                layout.append((corner, candidate, skew, entries))
    figures = {}
    for (corner, candidate, skew, entries), found in zip(layout, run(decks)):
        for transition, expected, index in entries:
            values = found.get(index, {})
            levels = [{} for _ in range(CHAIN_LENGTH)]
            for name, stage, cycle, _ in expected:
                levels[stage][cycle] = require(values, name, f"{corner.name} {candidate.name} chain {skew} {transition}")
            errors, first = chain_errors(bits, levels, corner.vdd)
            figures[(corner.name, candidate.name, transition, skew)] = {"errors": errors, "first": first}
    return figures


def chain_errors(bits, levels, vdd):
    # levels[stage][cycle] against the pattern shifted by the stage, with the first miss of the
    # earliest stage that misses
    errors, first = 0, None
    for stage, row in enumerate(levels):
        for cycle in sorted(row):
            wanted = bits[cycle - stage]
            if abs(row[cycle] - wanted * vdd) > RAIL_SHARE * vdd:
                errors += 1
                if first is None:
                    first = (stage, cycle, wanted)
    return errors, first


# ------------------------------------------------------------------
# Clock energy at tt with D held
# ------------------------------------------------------------------

def energy(candidates, folder):
    corner, period, warm, cycles = TT, 10.0, 2, 8
    body, measures, keys, index = [], [], [], 0
    for candidate in candidates:
        for value in (0, 1):
            edges = []
            for cycle in range(warm + cycles):
                edges += [(FIRST + cycle * period, True), (FIRST + cycle * period + period / 2, False)]
            start = FIRST + warm * period - 0.5
            rise = FIRST + warm * period
            body += [flop(f"xe{index}", f"ek{index}", f"ed{index}", f"eq{index}", candidate.subckt).replace(
                         " vpwr vpwr ", f" ev{index} ev{index} "),
                     f"vev{index} ev{index} 0 {corner.vdd}",
                     f"vek{index} ek{index} 0 {pwl(clock(corner.vdd, MID_TRANSITION, edges))}",
                     f"ved{index} ed{index} 0 {value * corner.vdd}",
                     f"ceq{index} eq{index} 0 {MID_LOAD}p"]
            measures += [
                f".meas tran supply_{index} integ i(vev{index}) from={start}n to={start + cycles * period}n",
                f".meas tran pinrise_{index} integ i(vek{index}) from={rise - 0.2}n to={rise + 2}n",
                f".meas tran pinfall_{index} integ i(vek{index}) from={rise + period / 2 - 0.2}n to={rise + period / 2 + 2}n",
            ]
            keys.append((candidate.name, value, index))
            index += 1
    stop = FIRST + (warm + cycles) * period + 1.0
    found = run([(folder / "energy_tt.sp", deck("clock energy", corner, candidates, body, measures, stop, 0.002, 0.02))])[0]
    figures = {}
    for name, value, index in keys:
        values = found.get(index, {})
        where = f"energy {name} D={value}"
        internal = -require(values, "supply", where) * corner.vdd / cycles
        pin = (-require(values, "pinrise", where) + require(values, "pinfall", where)) / 2 / corner.vdd
        figures[(name, value)] = {"internal_fj": internal * 1e15, "pin_ff": pin * 1e15,
                                  "total_fj": (internal + pin * corner.vdd ** 2) * 1e15}
    return figures


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

OWN = Case("hold", None, "own", FAST_CLOCK)
# Falling D from a stored 1 and rising D from a stored 0, at the middle of the constraint grid
SETUP_CASES = [Case("setup", stored, CONSTRAINT_TRANSITION, CONSTRAINT_TRANSITION) for stored in (1, 0)]


def study(candidates, corners, folder, with_kit, liberty_check, race_only):
    hold_cases = [OWN._replace(stored=stored) for stored in (0, 1)]
    if liberty_check:
        # A straight 0.01 ns ramp from a stored 1 is the Liberty table's own point
        hold_cases += [Case("hold", 1, FAST_CLOCK, FAST_CLOCK), Case("hold", 1, SHARP_DATA, FAST_CLOCK)]
    holds = search(candidates, corners, hold_cases, (-1.5, 0.3), folder, "hold")
    everyone = candidates + ([kit_candidate()] if with_kit else [])
    timing = delays(everyone, corners, folder)
    if race_only:
        return holds, {}, timing, None, None, hold_cases
    setups = search(candidates, [corner for corner in corners if corner in (TT, SS)], SETUP_CASES, (-0.5, 2.5),
                    folder, "setup")
    chain = chains(candidates, corners, folder)
    power = energy(everyone, folder)
    return holds, setups, timing, chain, power, hold_cases


def ps(value):
    # Figures beyond a search's span print as such
    if value == float("inf"):
        return "above span"
    if value == float("-inf"):
        return "below span"
    return f"{value:.0f}"


def write_report(path, command, minutes, version, candidates, corners, results, with_kit):
    holds, setups, timing, chain, power, hold_cases = results
    lines = [f"Generated by `{command}`.", ""]
    lines += ["# Rising-D race of adslice_tspcq_1", "",
              f"The run took {minutes:.0f} minutes on {PROCESSES} {version} processes of one thread each.", "",
              "## 1. Hold against CLK to Q", "",
              "Each entry gives the rising-D hold at the 0.01 ns clock edge with D driven by a copy of the",
              "cell (the worse of a stored 0 and a stored 1), the rising CLK to Q at 0.5 fF and the same",
              "edge, and their difference, which must be at least 100 ps.", ""]
    header = "| Candidate | " + " | ".join(f"{corner.name} hold / CLK to Q / margin (ps)" for corner in corners) + " | Verdict |"
    lines += [header, "|" + "---|" * (len(corners) + 2)]
    verdicts = {}
    for candidate in candidates:
        cells, good = [], True
        for corner in corners:
            hold = max(holds[(corner.name, candidate.name, case)]["value_ps"] for case in hold_cases[:2])
            rise = timing[(corner.name, candidate.name, "light")]["rise"]
            margin = rise - hold
            good = good and margin >= MARGIN_NEEDED
            cells.append(f"{ps(hold)} / {rise:.0f} / {ps(margin)}")
        verdicts[candidate.name] = good
        lines.append(f"| {candidate.name} | " + " | ".join(cells) + f" | {'meets' if good else 'short'} |")

    lines += ["", "## 2. Hold by case", "",
              "The table gives each hold search alone (ps, D 50% after CLK 50%), with the driven edge",
              "from a stored 0 and 1 and straight ramps from a stored 1.", ""]
    names = [f"{case.data if case.data == 'own' else str(case.data) + ' ns ramp'}, stored {case.stored}"
             for case in hold_cases]
    lines += ["| Corner | Candidate | " + " | ".join(names) + " |", "|" + "---|" * (len(names) + 2)]
    for corner in corners:
        for candidate in candidates:
            cells = [ps(holds[(corner.name, candidate.name, case)]["value_ps"]) for case in hold_cases]
            lines.append(f"| {corner.name} | {candidate.name} | " + " | ".join(cells) + " |")

    lines += ["", "## 3. CLK to Q, setup and overhead", "",
              "Delays are at 0.01 ns and 0.5 fF, and at 0.1225 ns and 9.0 fF. The Q rise transition is",
              "taken at 0.5 fF with one D pin of the cell on Q. Setups are at 0.5 ns on both pins, and the",
              "overhead is the larger setup plus the larger CLK to Q at the middle point.", ""]
    lines += ["| Corner | Candidate | Rise, light | Fall, light | Q rise 20-80% | Rise, middle | Fall, middle | Setup, D falling / rising | Overhead |",
              "|---|---|---|---|---|---|---|---|---|"]
    everyone = [candidate.name for candidate in candidates] + (["dfxtp_1 netlist"] if with_kit else [])
    for corner in corners:
        for name in everyone:
            light = timing[(corner.name, name, "light")]
            middle = timing[(corner.name, name, "middle")]
            pin = timing[(corner.name, name, "pin")]
            found = [setups.get((corner.name, name, case)) for case in SETUP_CASES]
            setup_text = " / ".join(ps(entry["value_ps"]) for entry in found) if all(found) else "-"
            larger = max(entry["value_ps"] for entry in found) if all(found) else None
            overhead = ps(larger + max(middle["rise"], middle["fall"])) if all(found) else "-"
            lines.append(f"| {corner.name} | {name} | {light['rise']:.0f} | {light['fall']:.0f} | {pin['slew']:.0f} | "
                         f"{middle['rise']:.0f} | {middle['fall']:.0f} | {setup_text} | {overhead} |")

    if chain is None:
        path.write_text("\n".join(lines) + "\n")
        return verdicts
    lines += ["", "## 4. Shift chain", "",
              f"Four copies in a row, Q to D, each clocked a skew later than its sender, pass a {CHAIN_BITS}-bit",
              f"pattern at a {CHAIN_PERIOD} ns period. Entries count wrong Q samples out of "
              f"{CHAIN_LENGTH * CHAIN_BITS}, at clock edges of 0.01 and 0.05 ns.", ""]
    skews = " | ".join(f"{skew * 1e3:.0f} ps" for skew in CHAIN_SKEWS)
    lines += [f"| Corner | Candidate | Edge (ns) | {skews} |", "|" + "---|" * (len(CHAIN_SKEWS) + 3)]
    for corner in corners:
        for candidate in candidates:
            for transition in CHAIN_TRANSITIONS:
                cells = []
                for skew in CHAIN_SKEWS:
                    entry = chain[(corner.name, candidate.name, transition, skew)]
                    first = entry["first"]
                    where = f" (first Q{first[0]} cycle {first[1]}, wanted {first[2]})" if first else ""
                    cells.append(f"{entry['errors']}{where}")
                lines.append(f"| {corner.name} | {candidate.name} | {transition} | " + " | ".join(cells) + " |")

    lines += ["", "## 5. Clock energy at tt_025C_1v80", "",
              "Energy per 10 ns cycle with D held, at a 0.1225 ns clock edge and 9.0 fF on Q. The total adds",
              "the CLK pin's C V2 to the energy drawn from the cell's supply.", ""]
    lines += ["| Candidate | D=0 internal (fJ) | CLK pin (fF) | D=0 total (fJ) | D=1 total (fJ) |", "|---|---|---|---|---|"]
    for name in everyone:
        low, high = power[(name, 0)], power[(name, 1)]
        lines.append(f"| {name} | {low['internal_fj']:.2f} | {low['pin_ff']:.2f} | {low['total_fj']:.2f} | {high['total_fj']:.2f} |")
    path.write_text("\n".join(lines) + "\n")
    return verdicts


def main():
    parser = argparse.ArgumentParser(description="rising-D race study of adslice_tspcq_1")
    parser.add_argument("--extracted", help="extracted netlist of adslice_tspcq_1 to check instead of the study")
    parser.add_argument("--kit", help="netlist of sky130_fd_sc_hd__dfxtp_1 to compare with, the kit's by default")
    parser.add_argument("--only", nargs="*", help="study candidates to run, by name")
    parser.add_argument("--liberty-check", action="store_true", help="add the Liberty table's own hold point")
    parser.add_argument("--skews", nargs="*", type=float, help="chain skews in ps, 100 by default")
    parser.add_argument("--corners", nargs="*", help="corners by name, all three by default")
    parser.add_argument("--race-only", action="store_true", help="hold and CLK to Q alone, for a first pass")
    parser.add_argument("--wiring", help="extracted netlist whose capacitors every study candidate takes")
    parser.add_argument("--out", required=True, help="results file")
    arguments = parser.parse_args()

    if arguments.extracted:
        candidates = [from_file("extracted", arguments.extracted, "adslice_tspcq_1")]
        folder = RUNS / "extracted"
    else:
        chosen = [entry for entry in STUDY if not arguments.only or entry[0] in arguments.only]
        if arguments.only and len(chosen) != len(arguments.only):
            sys.exit(f"race.py: unknown candidate among {arguments.only}")
        wiring = wiring_of(arguments.wiring) if arguments.wiring else ()
        candidates = [from_sizes(name, wiring, **changes) for name, changes in chosen]
        folder = RUNS / ("wired" if wiring else "study")
    global kit_candidate
    if arguments.kit:
        kit_path = arguments.kit
        kit_candidate = lambda: from_file("dfxtp_1 netlist", kit_path, "sky130_fd_sc_hd__dfxtp_1")  # noqa: E731
    global CHAIN_SKEWS
    if arguments.skews:
        CHAIN_SKEWS = [skew / 1e3 for skew in arguments.skews]
    corners = [corner for corner in CORNERS if not arguments.corners or corner.name in arguments.corners]
    if arguments.corners and len(corners) != len(arguments.corners):
        sys.exit(f"race.py: unknown corner among {arguments.corners}")
    started = time.monotonic()
    version = tspc.ngspice_version()
    results = study(candidates, corners, folder, True, arguments.liberty_check, arguments.race_only)
    command = "python3 benches/tspc_sizing/race.py " + shlex.join(
        arg if not arg.startswith("/") else Path(arg).name for arg in sys.argv[1:])
    minutes = (time.monotonic() - started) / 60
    verdicts = write_report(Path(arguments.out), command, minutes, version, candidates, corners, results, True)
    for name, good in verdicts.items():
        print(f"{name}: {'meets the 100 ps margin at every corner' if good else 'short of the 100 ps margin'}")


if __name__ == "__main__":
    main()
