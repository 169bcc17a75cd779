#!/usr/bin/env python3
# ------------------------------------------------------------------
# sweep_loads.py    Balance of adslice_ckbuf_4 over every table load
# ------------------------------------------------------------------

import argparse
import itertools
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

# Paths

BENCH = Path(__file__).resolve().parent
REPO = BENCH.parent.parent
RUNS = REPO / "build" / "runs" / "ckbuf_sizing" / "loads"
RESULTS = BENCH / "results_loads.md"
COMMAND = "python3 benches/ckbuf_sizing/sweep_loads.py"

# Corners

Corner = namedtuple("Corner", "name process vdd temp")
CORNERS = [
    Corner("tt_025C_1v80", "tt", 1.80, 25),
    Corner("ss_100C_1v60", "ss", 1.60, 100),
]

# Table points

# Middle input transition of the tables, 20% to 80%, and every load of
# LOADS_CLKBUF_4 in src/characterise/arcs.rs
INPUT_TRANSITION = 0.122474
RAMP = INPUT_TRANSITION / 0.6
LOADS = [0.0005, 0.00159012, 0.00505696, 0.0160823, 0.0511456, 0.162655, 0.517283]
MIDDLE = 3

# Stimulus timing in ns

RISE_START = 0.1
FALL_START = 7.0
STOP = 14.0
STEP = 0.002

# Devices

GATE_LENGTH = 0.15
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"
NFET_SPECIAL = "sky130_fd_pr__special_nfet_01v8"
NFET_SPECIAL_BELOW = 0.42
PFET_RANGE = (0.42, 1.00)
NFET_RANGE = (0.36, 0.65)

# Junction areas come from contacted strips 0.29 um long, shared between
# neighbouring fingers, since the models give none without ad, as, pd and ps.
DIFFUSION_LENGTH = 0.29

# Wiring of the drawn cell (fF), from `signoff extract` of the 12-site layout, with every
# supply and body net as ground. Without it the light loads read about four points low,
# mostly from the inner node's 1.9 fF and its couplings to A and X.
WIRING = {"a_ab": 0.284, "ab": 1.346, "ab_x": 0.270, "x": 0.683, "a": 0.809}

# Targets

# The layout moved the earlier design by about one point, so the schematic
# is held to 3% for a 5% limit after extraction.
TARGET_PCT = 3.0
LIMIT_PCT = 5.0

# Input capacitance may exceed the kit sizes' by this share. Balance at light loads at both
# corners needs an input stage whose pull-up matches its pull-down in strength and in its
# drift between the corners, which takes narrow pull-up fingers and a wide pull-down.
CIN_SHARE = 2.2

# Batching

COPIES_PER_DECK = 84
PROCESSES = 2

# Stage 1 has n1 pull-down and p1 pull-up fingers, stage 2 n2 and p2.
Design = namedtuple("Design", "n1 wn1 p1 wp1 n2 wn2 p2 wp2")

KIT = Design(1, 0.42, 1, 1.00, 4, 0.42, 4, 1.00)
PRESENT = Design(1, 0.42, 1, 1.00, 4, 0.39, 4, 0.70)

# The drawn design, as src/cells/ckbuf.rs has it. Its last centring steps were taken on the
# extracted layout with the clock_balance bench, between the points of the fine grid.
DRAWN = Design(1, 0.49, 5, 0.42, 2, 0.65, 6, 0.735)


# Netlist

def nfet_model(width):
    # Plain nfet_01v8 has no model bin below 0.42 um
    if width < NFET_SPECIAL_BELOW - 1e-9:
        return NFET_SPECIAL
    return NFET


def inside_template(design):
    pfets = (design.wp1, design.wp2)
    nfets = (design.wn1, design.wn2)
    return (all(PFET_RANGE[0] - 1e-9 <= width <= PFET_RANGE[1] + 1e-9 for width in pfets)
            and all(NFET_RANGE[0] - 1e-9 <= width <= NFET_RANGE[1] + 1e-9 for width in nfets))


def fingers(name, drain, gate, source, bulk, model, width, count):
    drain_share = ((count + 1) // 2) / count
    source_share = ((count + 2) // 2) / count
    lines = []
    for finger in range(count):
        drain_area = drain_share * width * DIFFUSION_LENGTH
        source_area = source_share * width * DIFFUSION_LENGTH
        drain_perimeter = 2 * drain_share * (width + DIFFUSION_LENGTH)
        source_perimeter = 2 * source_share * (width + DIFFUSION_LENGTH)
        lines.append(f"{name}_{finger} {drain} {gate} {source} {bulk} {model} w={width:.3f} l={GATE_LENGTH} "
                     f"ad={drain_area:.5f} as={source_area:.5f} "
                     f"pd={drain_perimeter:.5f} ps={source_perimeter:.5f}")
    return lines


def buffer_copy(index, design, load, vdd):
    if not inside_template(design):
        sys.exit(f"sweep_loads.py: {design} is outside the template limits")
    a, mid, x = f"a{index}", f"mid{index}", f"x{index}"
    rise_end = RISE_START + RAMP
    fall_end = FALL_START + RAMP
    lines = [f"* copy {index}  {design}  load {load} pF",
             f"va{index} {a} 0 pwl(0 0 {RISE_START}n 0 {rise_end:.7f}n {vdd} "
             f"{FALL_START}n {vdd} {fall_end:.7f}n 0)"]
    lines += fingers(f"xn1_{index}", mid, a, "0", "0", nfet_model(design.wn1), design.wn1, design.n1)
    lines += fingers(f"xp1_{index}", mid, a, "vpwr", "vpwr", PFET, design.wp1, design.p1)
    lines += fingers(f"xn2_{index}", x, mid, "0", "0", nfet_model(design.wn2), design.wn2, design.n2)
    lines += fingers(f"xp2_{index}", x, mid, "vpwr", "vpwr", PFET, design.wp2, design.p2)
    lines += [f"cwa{index} {a} {mid} {WIRING['a_ab']}f",
              f"cwm{index} {mid} 0 {WIRING['ab']}f",
              f"cwx{index} {mid} {x} {WIRING['ab_x']}f",
              f"cwo{index} {x} 0 {WIRING['x']}f",
              f"cwi{index} {a} 0 {WIRING['a']}f",
              f"cl{index} {x} 0 {load}p"]
    return lines


def measures(index, vdd):
    a, mid, x = f"a{index}", f"mid{index}", f"x{index}"
    half, low, high = (f"{fraction * vdd:.4g}" for fraction in (0.5, 0.2, 0.8))
    edge = f"{FALL_START - 0.001:.3f}n"
    return [
        f".meas tran rise{index} trig v({a}) val={half} rise=1 targ v({x}) val={half} rise=1",
        f".meas tran fall{index} trig v({a}) val={half} fall=1 targ v({x}) val={half} fall=1",
        f".meas tran stage1_fall{index} trig v({a}) val={half} rise=1 targ v({mid}) val={half} fall=1",
        f".meas tran stage1_rise{index} trig v({a}) val={half} fall=1 targ v({mid}) val={half} rise=1",
        f".meas tran slew_rise{index} trig v({x}) val={low} rise=1 targ v({x}) val={high} rise=1",
        f".meas tran slew_fall{index} trig v({x}) val={high} fall=1 targ v({x}) val={low} fall=1",
        f".meas tran charge_rise{index} integ i(va{index}) from=0 to={edge}",
        f".meas tran charge_fall{index} integ i(va{index}) from={edge} to={STOP}n",
    ]


def write_deck(path, corner, copies, models):
    # A deck that is unchanged keeps its date, so that its finished log is reused
    lines = [f"* adslice_ckbuf_4 load sweep {path.stem}",
             "",
             f".lib {models} {corner.process}",
             f".temp {corner.temp}",
             f"vdd vpwr 0 {corner.vdd}",
             ""]
    for index, (design, load) in enumerate(copies):
        lines += buffer_copy(index, design, load, corner.vdd)
    lines.append("")
    for index in range(len(copies)):
        lines += measures(index, corner.vdd)
    lines += ["",
              f".tran 1p {STOP}n 0 {STEP}n",
              "",
              ".control",
              "set num_threads=1",
              "run",
              "quit",
              ".endc",
              "",
              ".end"]
    text = "\n".join(lines) + "\n"
    if not path.exists() or path.read_text() != text:
        path.write_text(text)


# Runs

def finished(deck, count):
    # A log newer than its deck that holds the last measure of its last copy
    log = deck.with_suffix(".log")
    if not log.exists() or log.stat().st_mtime < deck.stat().st_mtime:
        return False
    text = log.read_text(errors="replace")
    return "Compatibility modes selected: hs a" in text and re.search(rf"^charge_fall{count - 1}\s+=", text, re.M) is not None


def run_decks(folder, decks):
    # Sign-off's compatibility mode, as the crate's own decks run
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    pending = [deck for deck, count in decks if not finished(deck, count)]
    running = []
    while pending or running:
        while pending and len(running) < PROCESSES:
            deck = pending.pop(0)
            log = deck.with_suffix(".log").open("w")
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
            running.append((deck, process, log))
        deck, process, log = running.pop(0)
        process.wait()
        log.close()
        if process.returncode != 0:
            sys.exit(f"sweep_loads.py: ngspice failed on {deck}")
        text = deck.with_suffix(".log").read_text(errors="replace")
        if "Compatibility modes selected: hs a" not in text:
            sys.exit(f"sweep_loads.py: ngspice did not take the start-up file for {deck}")


MEASURE = re.compile(r"^([a-z0-9_]+?)(\d+)\s+=\s+(\S+)", re.M)
NAMES = ("rise", "fall", "stage1_fall", "stage1_rise", "slew_rise", "slew_fall", "charge_rise", "charge_fall")


def read_log(log, copies):
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if "failed" in line or line.startswith("Error"):
            sys.exit(f"sweep_loads.py: {log}: {line.strip()}")
    values = {}
    for name, index, value in MEASURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            sys.exit(f"sweep_loads.py: {log}: {name}{index} = {value} is no number")
        values.setdefault(int(index), {})[name] = number
    found = []
    for index in range(len(copies)):
        entry = values.get(index, {})
        missing = [name for name in NAMES if name not in entry]
        if missing:
            sys.exit(f"sweep_loads.py: {log}: copy {index} lacks {', '.join(missing)}")
        found.append(entry)
    return found


def simulate(label, designs, models):
    """Delays of every design at every load and corner, by design, corner and load index."""
    folder = RUNS / label
    folder.mkdir(parents=True, exist_ok=True)
    copies = [(design, load) for design in designs for load in LOADS]
    chunks = [copies[start:start + COPIES_PER_DECK] for start in range(0, len(copies), COPIES_PER_DECK)]
    jobs = []
    for corner in CORNERS:
        for number, chunk in enumerate(chunks):
            deck = folder / f"{corner.name}_{number:02d}.sp"
            write_deck(deck, corner, chunk, models)
            jobs.append((deck, corner, chunk))
    run_decks(folder, [(deck, len(chunk)) for deck, _, chunk in jobs])

    table = {}
    for deck, corner, chunk in jobs:
        for (design, load), entry in zip(chunk, read_log(deck.with_suffix(".log"), chunk)):
            table.setdefault(design, {}).setdefault(corner.name, {})[LOADS.index(load)] = {
                "rise_ps": entry["rise"] * 1e12,
                "fall_ps": entry["fall"] * 1e12,
                "stage1_fall_ps": entry["stage1_fall"] * 1e12,
                "stage1_rise_ps": entry["stage1_rise"] * 1e12,
                "slew_rise_ps": entry["slew_rise"] * 1e12,
                "slew_fall_ps": entry["slew_fall"] * 1e12,
                "cin_ff": (-entry["charge_rise"] + entry["charge_fall"]) / 2 / corner.vdd * 1e15,
            }
    return table


# Device drift

DRIFT_DEVICES = [(NFET_SPECIAL, 0.36), (NFET_SPECIAL, 0.39), (NFET, 0.42), (NFET, 0.50), (NFET, 0.65),
                 (PFET, 0.42), (PFET, 0.50), (PFET, 0.70), (PFET, 0.75), (PFET, 1.00)]


def drift(models):
    """Ratio of ss to tt drain current of each device at Vgs = VDD and Vds = VDD / 2."""
    folder = RUNS / "drift"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    currents = {}
    for corner in CORNERS:
        lines = [f"* adslice_ckbuf_4 device drift {corner.name}", f".lib {models} {corner.process}",
                 f".temp {corner.temp}", f"vdd vdd 0 {corner.vdd}", f"vhalf half 0 {corner.vdd / 2}"]
        for index, (model, width) in enumerate(DRIFT_DEVICES):
            if model == PFET:
                lines += [f"vm{index} half d{index} 0", f"x{index} d{index} 0 vdd vdd {model} w={width} l={GATE_LENGTH}"]
            else:
                lines += [f"vm{index} d{index} half 0", f"x{index} d{index} vdd 0 0 {model} w={width} l={GATE_LENGTH}"]
        lines += [".control", "set num_threads=1", "op"] + [f"print i(vm{index})" for index in range(len(DRIFT_DEVICES))]
        lines += ["quit", ".endc", ".end"]
        deck = folder / f"{corner.name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        text = result.stdout + result.stderr
        if result.returncode != 0 or "Compatibility modes selected: hs a" not in text:
            sys.exit(f"sweep_loads.py: the drift deck failed at {corner.name}")
        for index in range(len(DRIFT_DEVICES)):
            found = re.search(rf"^i\(vm{index}\)\s*=\s*(\S+)", text, re.M)
            if found is None:
                sys.exit(f"sweep_loads.py: no current for device {index} at {corner.name}")
            currents[(corner.name, index)] = abs(float(found.group(1)))
    return [(model, width, currents[(CORNERS[1].name, index)] / currents[(CORNERS[0].name, index)])
            for index, (model, width) in enumerate(DRIFT_DEVICES)]


# Figures

def mismatch(point):
    rise, fall = point["rise_ps"], point["fall_ps"]
    return 100 * (rise - fall) / ((rise + fall) / 2)


def worst_load(points):
    """Index and signed mismatch of the load whose mismatch is largest in size."""
    index = max(points, key=lambda load: abs(mismatch(points[load])))
    return index, mismatch(points[index])


def summary(design, corners):
    worst = {name: worst_load(points) for name, points in corners.items()}
    return {
        "design": design,
        "worst_pct": max(abs(value) for _, value in worst.values()),
        "worst": worst,
        "cin_ff": corners[CORNERS[0].name][MIDDLE]["cin_ff"],
        "corners": corners,
    }


def sites(design):
    # As src/cells/ckbuf.rs places the gates: first gate at 0.4 um, the 0.43 um contacted
    # pitch, 0.395 um between the stages, and the last contact column with the side keep-out
    right = 400 + (design.p1 - 1) * 430 + 150 + 395 + (design.p2 - 1) * 430 + 150 + 55 + 170 + 40 + 135
    return -(-right // 460)


def um(width):
    return f"{width:.3f}".rstrip("0").rstrip(".")


def label(design):
    return (f"{design.n1}x{um(design.wn1)}/{design.p1}x{um(design.wp1)} "
            f"{design.n2}x{um(design.wn2)}/{design.p2}x{um(design.wp2)}")


def print_table(title, entries, count):
    print(f"\n{title}")
    for entry in entries[:count]:
        cells = "  ".join(f"{name[:2]} {entry['worst'][name][1]:+6.2f}% at {LOADS[entry['worst'][name][0]] * 1e3:.3g} fF"
                          for name in entry["worst"])
        print(f"{label(entry['design']):40s} sites {sites(entry['design'])}  cin {entry['cin_ff']:.2f} fF  {cells}")


# Grids

def drawable(design):
    # The generator draws one input pull-down under the last input pull-up, and puts the
    # output pull-downs under the first output gates
    return inside_template(design) and design.n1 == 1 and design.n2 <= design.p2


def coarse_grid():
    # Stage families: the kit's input stage, wide and narrow input pull-ups, and output
    # stages from special pull-downs to two wide plain ones with pull-up only fingers
    stage1 = [(1, 0.42, 1, 1.00), (1, 0.42, 2, 0.70), (1, 0.42, 4, 0.44), (1, 0.48, 5, 0.42), (1, 0.55, 6, 0.42)]
    stage2 = [(4, 0.39, 6, 1.00), (3, 0.55, 6, 0.90), (2, 0.65, 5, 0.88), (2, 0.65, 6, 0.73)]
    return [Design(*first, *second) for first in stage1 for second in stage2]


def fine_grid(entries):
    # Around the best coarse design of each output finger count, the input pull-down and
    # the output pull-up, which centre the light and the heavy loads between the corners.
    # The caller passes the families that lead the coarse grid.
    designs = []
    for count in sorted({entry["design"].p2 for entry in entries}):
        best = min((entry for entry in entries if entry["design"].p2 == count), key=lambda entry: entry["worst_pct"])
        design = best["design"]
        for wn1, wp2 in itertools.product([design.wn1, design.wn1 + 0.02, design.wn1 + 0.04],
                                          [design.wp2, design.wp2 + 0.01]):
            candidate = design._replace(wn1=round(wn1, 3), wp2=round(wp2, 3))
            if drawable(candidate):
                designs.append(candidate)
    return designs


# Ranking

# Designs within this many points of the best worst mismatch count as tied, and the tie
# goes to fewer sites and then to the smaller input capacitance.
TIE_POINTS = 0.3


def rank(entries, cin_limit):
    fitting = [entry for entry in entries if entry["cin_ff"] <= cin_limit and drawable(entry["design"])]
    if not fitting:
        sys.exit("sweep_loads.py: no drawable design within the input capacitance limit")
    best = min(entry["worst_pct"] for entry in fitting)
    tied = [entry for entry in fitting if entry["worst_pct"] <= best + TIE_POINTS]
    rest = [entry for entry in fitting if entry["worst_pct"] > best + TIE_POINTS]
    tied.sort(key=lambda entry: (sites(entry["design"]), round(entry["cin_ff"], 2), entry["worst_pct"]))
    rest.sort(key=lambda entry: entry["worst_pct"])
    return tied + rest


# Results

def results(drawn, references, drifts):
    lines = [f"Generated by `{COMMAND}` from its last run, on the schematic with strip junction areas and the drawn cell's wiring.",
             "",
             "# adslice_ckbuf_4 balance over every load",
             "",
             "Rise and fall delay A to X at the middle input transition (0.122474 ns, 20% to 80%).",
             f"Mismatch is rise less fall over their mean. Target {TARGET_PCT}% on the schematic, limit {LIMIT_PCT}%.",
             "Sites are those the generator draws for the finger counts, and every row carries the drawn cell's wiring.",
             "",
             "| Design | Stage 1 n / p (fingers x um) | Stage 2 n / p (fingers x um) | Sites | Input capacitance, tt (fF) | Worst tt | Worst ss |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for role, entry in [("drawn", drawn)] + references:
        design = entry["design"]
        worst = [f"{entry['worst'][corner.name][1]:+.2f}% at {LOADS[entry['worst'][corner.name][0]] * 1e3:.3g} fF"
                 for corner in CORNERS]
        lines.append(f"| {role} | {design.n1} x {um(design.wn1)} / {design.p1} x {um(design.wp1)} "
                     f"| {design.n2} x {um(design.wn2)} / {design.p2} x {um(design.wp2)} | {sites(design)} "
                     f"| {entry['cin_ff']:.2f} | {worst[0]} | {worst[1]} |")
    for corner in CORNERS:
        lines += ["",
                  f"The drawn design at {corner.name}, delays and 20% to 80% output transitions in ps.",
                  "",
                  "| Load (fF) | Rise | Fall | Mismatch | Rise transition | Fall transition |",
                  "| --- | --- | --- | --- | --- | --- |"]
        for index, load in enumerate(LOADS):
            point = drawn["corners"][corner.name][index]
            lines.append(f"| {load * 1e3:.3g} | {point['rise_ps']:.1f} | {point['fall_ps']:.1f} | {mismatch(point):+.2f}% "
                         f"| {point['slew_rise_ps']:.1f} | {point['slew_fall_ps']:.1f} |")
    lines += ["",
              "Ratio of ss to tt drain current of each device alone at Vgs = VDD and Vds = VDD / 2.",
              "",
              "| Device | Width (um) | ss over tt |",
              "| --- | --- | --- |"]
    for model, width, ratio in drifts:
        lines.append(f"| {model.replace('sky130_fd_pr__', '')} | {um(width)} | {ratio:.3f} |")
    RESULTS.write_text("\n".join(lines) + "\n")


# Passes

def main():
    parser = argparse.ArgumentParser(description="adslice_ckbuf_4 balance over every load")
    parser.add_argument("--top", type=int, default=10, help="rows of each ranking to print")
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("sweep_loads.py: PDK_ROOT must name the folder that holds sky130A")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

    # References and coarse grid
    coarse = [summary(design, corners) for design, corners in simulate("coarse", [KIT, PRESENT] + coarse_grid(), models).items()]
    kit = next(entry for entry in coarse if entry["design"] == KIT)
    present = next(entry for entry in coarse if entry["design"] == PRESENT)
    cin_limit = CIN_SHARE * kit["cin_ff"]
    ranked = rank([entry for entry in coarse if entry["design"] not in (KIT, PRESENT)], cin_limit)
    print_table("references", [kit, present], 2)
    print_table("coarse grid", ranked, arguments.top)

    # Fine grid around the best
    known = {entry["design"] for entry in ranked}
    # Fine grid: two wide output pull-downs and five or more input pull-ups lead the coarse grid
    families = [entry for entry in ranked if entry["design"].n2 == 2 and entry["design"].p1 >= 5]
    fresh = [design for design in fine_grid(families) + [DRAWN] if design not in known]
    fine = [summary(design, corners) for design, corners in simulate("fine", fresh, models).items()]
    drawn = next(entry for entry in fine if entry["design"] == DRAWN)
    ranked = rank(fine + ranked, cin_limit)
    print_table("fine grid", ranked, arguments.top)
    print_table("drawn", [drawn], 1)
    other = ("best of the sweep", ranked[0]) if ranked[0]["design"] != DRAWN else ("runner-up", ranked[1])
    results(drawn, [other, ("kit clkbuf_4 sizes", kit), ("present", present)], drift(models))
    print(f"\nwrote {RESULTS.relative_to(REPO)}")


if __name__ == "__main__":
    main()
