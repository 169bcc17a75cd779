#!/usr/bin/env python3
# ------------------------------------------------------------------
# sweep.py    Rise and fall balance sweep for adslice_ckbuf_4
# ------------------------------------------------------------------

import argparse
import csv
import itertools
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
RUNS = REPO / "build" / "runs" / "ckbuf_sizing"
if "PDK_ROOT" not in os.environ:
    sys.exit("sweep.py: PDK_ROOT must name the folder that holds sky130A")
PDK_ROOT = Path(os.environ["PDK_ROOT"])
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
LIBERTY = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
KIT_CELL = "sky130_fd_sc_hd__clkbuf_4"
RESULTS = BENCH / "results.md"

# Corners

Corner = namedtuple("Corner", "name process vdd temp")
CORNERS = [
    Corner("tt_025C_1v80", "tt", 1.80, 25),
    Corner("ss_100C_1v60", "ss", 1.60, 100),
]

# Liberty grid point

# Middle of the kit's clkbuf_4 tables. The kit measures slew from 20% to 80%,
# so the table transition covers 60% of a straight ramp.
INPUT_TRANSITION = 0.1224745
RAMP = INPUT_TRANSITION / 0.6
LOAD = 0.0160823

# Stimulus timing in ns

RISE_START = 0.05
FALL_START = 1.20
STOP = 2.40
STEP = 0.010

# Devices

GATE_LENGTH = 0.15
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"
NFET_SPECIAL = "sky130_fd_pr__special_nfet_01v8"
NFET_SPECIAL_BELOW = 0.42
FINGERS = 4

# The models have no diffusion geometry of their own, so a device without
# ad/as/pd/ps has no junction capacitance. Each contacted strip is taken
# as 0.29 um long, the usual sky130 schematic estimate.
DIFFUSION_LENGTH = 0.29

# Limits from the layout template

PFET_RANGE = (0.42, 1.00)
NFET_RANGE = (0.36, 0.65)

KIT = (0.42, 1.00, 0.42, 1.00)

# Ranking

# Stage 2 window near the kit's drive 4. Narrower pull-ups balance
# better but give up a third or more of the kit's rise drive.
STAGE2_PULLUP_MIN = 0.70
STAGE2_PULLDOWN_MAX = 0.48

# Designs within this many points of the best worst-corner mismatch count
# as tied, and the tie goes to the smaller input capacitance.
TIE_POINTS = 0.5
RUNNERS_UP = 2

# Weaker pull-up runner-up
CLOSE_BALANCE = 1.0

# Batching

DESIGNS_PER_DECK = 100
PROCESSES = 3

Design = namedtuple("Design", "wn1 wp1 wn2 wp2")

# Model edges

# Stage 1 pull-down just inside the special_nfet_01v8 range, and the chosen
# stage 2 pull-down either side of its bin edge at 0.39 um
MODEL_EDGES = [
    Design(0.415, 1.00, 0.40, 0.70),
    Design(0.42, 1.00, 0.389, 0.70),
    Design(0.42, 1.00, 0.391, 0.70),
]

# Pull-downs compared at Vgs = Vds = VDD
DRIVE_DEVICES = [(NFET_SPECIAL, 0.40), (NFET, 0.42)]


# Netlist

def nfet_model(width):
    # Plain nfet_01v8 has no model bin below 0.42 um
    if width < NFET_SPECIAL_BELOW - 1e-9:
        return NFET_SPECIAL
    return NFET


def device(name, drain, gate, source, bulk, model, width, drain_strips, source_strips):
    drain_area = drain_strips * width * DIFFUSION_LENGTH
    source_area = source_strips * width * DIFFUSION_LENGTH
    drain_perimeter = 2 * drain_strips * (width + DIFFUSION_LENGTH)
    source_perimeter = 2 * source_strips * (width + DIFFUSION_LENGTH)
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={width:.3f} l={GATE_LENGTH} "
            f"ad={drain_area:.5f} as={source_area:.5f} "
            f"pd={drain_perimeter:.5f} ps={source_perimeter:.5f}")


def inside_template(design):
    pfets = (design.wp1, design.wp2)
    nfets = (design.wn1, design.wn2)
    return (all(PFET_RANGE[0] - 1e-9 <= width <= PFET_RANGE[1] + 1e-9 for width in pfets)
            and all(NFET_RANGE[0] - 1e-9 <= width <= NFET_RANGE[1] + 1e-9 for width in nfets))


def buffer_copy(index, design, vdd, role):
    if not inside_template(design):
        sys.exit(f"{design} is outside the template limits")
    a, mid, x = f"a{index}", f"mid{index}", f"x{index}"
    lines = [f"* copy {index}  wn1={design.wn1:.3f} wp1={design.wp1:.3f} "
             f"wn2={design.wn2:.3f} wp2={design.wp2:.3f}  {role}".rstrip()]

    rise_end = RISE_START + RAMP
    fall_end = FALL_START + RAMP
    lines.append(f"va{index} {a} 0 pwl(0 0 {RISE_START}n 0 {rise_end:.7f}n {vdd} "
                 f"{FALL_START}n {vdd} {fall_end:.7f}n 0)")

    # Stage 1, one finger
    lines.append(device(f"xn1_{index}", mid, a, "0", "0", nfet_model(design.wn1), design.wn1, 1, 1))
    lines.append(device(f"xp1_{index}", mid, a, "vpwr", "vpwr", PFET, design.wp1, 1, 1))

    # Stage 2, fingers share drain and source strips
    drain_share = ((FINGERS + 1) // 2) / FINGERS
    source_share = ((FINGERS + 2) // 2) / FINGERS
    for finger in range(FINGERS):
        lines.append(device(f"xn2_{index}_{finger}", x, mid, "0", "0", nfet_model(design.wn2),
                            design.wn2, drain_share, source_share))
        lines.append(device(f"xp2_{index}_{finger}", x, mid, "vpwr", "vpwr", PFET,
                            design.wp2, drain_share, source_share))

    lines.append(f"cl{index} {x} 0 {LOAD}p")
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
        f".meas tran stage2_rise{index} trig v({mid}) val={half} fall=1 targ v({x}) val={half} rise=1",
        f".meas tran stage2_fall{index} trig v({mid}) val={half} rise=1 targ v({x}) val={half} fall=1",
        f".meas tran slew_rise{index} trig v({x}) val={low} rise=1 targ v({x}) val={high} rise=1",
        f".meas tran slew_fall{index} trig v({x}) val={high} fall=1 targ v({x}) val={low} fall=1",
        f".meas tran charge_rise{index} integ i(va{index}) from=0 to={edge}",
        f".meas tran charge_fall{index} integ i(va{index}) from={edge} to={STOP}n",
    ]


def write_deck(path, title, corner, designs, roles):
    lines = [f"* {title}",
             "* ------------------------------------------------------------------",
             f"* {path.name}    adslice_ckbuf_4 sizing copies, {corner.name}",
             "* ------------------------------------------------------------------",
             "",
             f".lib {MODELS} {corner.process}",
             f".temp {corner.temp}",
             f"vdd vpwr 0 {corner.vdd}",
             ""]

    # Buffer copies
    for index, design in enumerate(designs):
        lines += buffer_copy(index, design, corner.vdd, roles.get(design, ""))
        lines.append("")

    # Delays, stages, slews, input charge
    for index in range(len(designs)):
        lines += measures(index, corner.vdd)
    lines.append("")

    lines += [f".tran {STEP}n {STOP}n",
              "",
              ".control",
              "set num_threads=1",
              "run",
              "quit",
              ".endc",
              "",
              ".end"]
    path.write_text("\n".join(lines) + "\n")


# Runs

def log_path(folder, deck):
    return folder / (deck.stem + ".log")


def run_decks(folder, decks):
    # ng_nomodcheck skips the model check that dominates load time
    (folder / ".spiceinit").write_text("set ng_nomodcheck\nset num_threads=1\nset rndseed=1\n")

    pending = list(decks)
    running = []
    while pending or running:
        while pending and len(running) < PROCESSES:
            deck = pending.pop(0)
            log = log_path(folder, deck).open("w")
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
            running.append((deck, process, log))
        deck, process, log = running.pop(0)
        process.wait()
        log.close()
        if process.returncode != 0:
            sys.exit(f"ngspice failed on {deck}")


MEASURE = re.compile(r"^([a-z0-9_]+?)(\d+)\s+=\s+(\S+)", re.M)


def read_log(log, designs, corner):
    values = {}
    for name, index, value in MEASURE.findall(log.read_text()):
        values.setdefault(int(index), {})[name] = float(value)

    rows = []
    for index, design in enumerate(designs):
        found = values.get(index, {})
        if len(found) < 10:
            sys.exit(f"{log}: copy {index} is missing measurements")
        rise, fall = found["rise"] * 1e12, found["fall"] * 1e12
        rows.append({
            "corner": corner.name,
            **design._asdict(),
            "rise_ps": rise,
            "fall_ps": fall,
            "mismatch_pct": 100 * abs(rise - fall) / ((rise + fall) / 2),
            "signed_pct": 100 * (rise - fall) / ((rise + fall) / 2),
            "stage1_fall_ps": found["stage1_fall"] * 1e12,
            "stage2_rise_ps": found["stage2_rise"] * 1e12,
            "stage1_rise_ps": found["stage1_rise"] * 1e12,
            "stage2_fall_ps": found["stage2_fall"] * 1e12,
            "slew_rise_ps": found["slew_rise"] * 1e12,
            "slew_fall_ps": found["slew_fall"] * 1e12,
            "cin_rise_ff": -found["charge_rise"] / corner.vdd * 1e15,
            "cin_fall_ff": found["charge_fall"] / corner.vdd * 1e15,
        })
    return rows


def simulate(label, designs, deck_folder=None, roles=None):
    folder = RUNS / label
    folder.mkdir(parents=True, exist_ok=True)
    chunks = [designs[start:start + DESIGNS_PER_DECK]
              for start in range(0, len(designs), DESIGNS_PER_DECK)]

    jobs = []
    for corner in CORNERS:
        for number, chunk in enumerate(chunks):
            if deck_folder is None:
                deck = folder / f"{label}_{corner.name}_{number:02d}.sp"
            else:
                deck = deck_folder / f"{label}_{corner.name}.sp"
            write_deck(deck, f"adslice_ckbuf_4 {label} sweep", corner, chunk, roles or {})
            jobs.append((deck, corner, chunk))
    run_decks(folder, [deck for deck, _, _ in jobs])

    rows = []
    for deck, corner, chunk in jobs:
        rows += read_log(log_path(folder, deck), chunk, corner)
    write_csv(folder / f"{label}.csv", rows)
    return rows


def write_csv(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: round(value, 4) if isinstance(value, float) else value
                             for key, value in row.items()})


def drive_currents():
    folder = RUNS / "drive"
    folder.mkdir(parents=True, exist_ok=True)
    decks = []
    for corner in CORNERS:
        deck = folder / f"drive_{corner.name}.sp"
        lines = ["* pull-down drive at Vgs = Vds = VDD",
                 "* ------------------------------------------------------------------",
                 f"* {deck.name}    nfet drive currents, {corner.name}",
                 "* ------------------------------------------------------------------",
                 "",
                 f".lib {MODELS} {corner.process}",
                 f".temp {corner.temp}",
                 f"vdd vpwr 0 {corner.vdd}",
                 ""]
        for index, (model, width) in enumerate(DRIVE_DEVICES):
            lines.append(f"vsense{index} vpwr d{index} 0")
            lines.append(device(f"xm{index}", f"d{index}", "vpwr", "0", "0", model, width, 1, 1))
        lines.append("")

        # Gate and drain rise together, so the largest current is the one at VDD
        for index in range(len(DRIVE_DEVICES)):
            lines.append(f".meas dc drive{index} max i(vsense{index})")
        lines += ["",
                  f".dc vdd 0 {corner.vdd} 0.05",
                  "",
                  ".control",
                  "set num_threads=1",
                  "run",
                  "quit",
                  ".endc",
                  "",
                  ".end"]
        deck.write_text("\n".join(lines) + "\n")
        decks.append(deck)
    run_decks(folder, decks)

    currents = {}
    for corner, deck in zip(CORNERS, decks):
        found = {int(index): float(value) for name, index, value
                 in MEASURE.findall(log_path(folder, deck).read_text()) if name == "drive"}
        if len(found) != len(DRIVE_DEVICES):
            sys.exit(f"{log_path(folder, deck)}: drive currents are missing")
        for index, device_size in enumerate(DRIVE_DEVICES):
            currents.setdefault(device_size, {})[corner.name] = found[index] * 1e6
    return currents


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


def liberty_numbers(table, name):
    match = re.search(rf'{name}\s*\(\s*"([^)]*)"\s*\)', table)
    if not match:
        return None
    rows = re.sub(r'[\s\\]', "", match.group(1)).split('","')
    return [[float(value) for value in row.split(",")] for row in rows]


def liberty_middle(table):
    # The middle entry of each index, which is the bench's own point at tt only
    index_1 = liberty_numbers(table, "index_1")
    index_2 = liberty_numbers(table, "index_2")
    values = liberty_numbers(table, "values")
    if not (index_1 and index_2 and values):
        return None
    row, column = len(index_1[0]) // 2, len(index_2[0]) // 2
    return index_1[0][row], index_2[0][column], values[row][column]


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
    for edge in ("rise", "fall"):
        table = liberty_group(cell, f"cell_{edge} (")
        point = None if table is None else liberty_middle(table)
        if point is None:
            sys.exit(f"{source}: no cell_{edge} table for {KIT_CELL}")
        figures["transition"], figures["load"] = point[0], point[1]
        figures[edge] = point[2] * 1e3
    return figures


# Ranking

def summarize(rows):
    table = {}
    for row in rows:
        design = Design(row["wn1"], row["wp1"], row["wn2"], row["wp2"])
        table.setdefault(design, {})[row["corner"]] = row

    summary = []
    for design, corners in table.items():
        worst = max(corners[corner.name]["mismatch_pct"] for corner in CORNERS)
        typical = corners[CORNERS[0].name]
        cin = (typical["cin_rise_ff"] + typical["cin_fall_ff"]) / 2
        summary.append({"design": design, "worst_pct": worst, "cin_ff": cin, "corners": corners,
                        "cin_by_corner": {name: (row["cin_rise_ff"] + row["cin_fall_ff"]) / 2
                                          for name, row in corners.items()}})
    return summary


def near_drive4(design):
    return design.wp2 >= STAGE2_PULLUP_MIN - 1e-9 and design.wn2 <= STAGE2_PULLDOWN_MAX + 1e-9


def rank(summary):
    eligible = [entry for entry in summary if entry["design"] != Design(*KIT)]
    if not eligible:
        return []
    best = min(entry["worst_pct"] for entry in eligible)
    tied = [entry for entry in eligible if entry["worst_pct"] <= best + TIE_POINTS]
    rest = [entry for entry in eligible if entry["worst_pct"] > best + TIE_POINTS]
    tied.sort(key=lambda entry: (round(entry["cin_ff"], 2), entry["worst_pct"]))
    rest.sort(key=lambda entry: entry["worst_pct"])
    return tied + rest


def print_ranking(title, ranked, count):
    print(f"\n{title}")
    names = [corner.name for corner in CORNERS]
    print(f"{'wn1':>6} {'wp1':>6} {'wn2':>6} {'wp2':>6} {'cin_fF':>7} {'worst%':>7}  "
          + "  ".join(f"{name + ' rise fall mismatch':>32}" for name in names))
    for entry in ranked[:count]:
        design = entry["design"]
        cells = []
        for name in names:
            row = entry["corners"][name]
            cells.append(f"{row['rise_ps']:10.1f} {row['fall_ps']:7.1f} {row['signed_pct']:+7.2f}%")
        print(f"{design.wn1:6.3f} {design.wp1:6.3f} {design.wn2:6.3f} {design.wp2:6.3f} "
              f"{entry['cin_ff']:7.3f} {entry['worst_pct']:7.2f}  " + "      ".join(cells))


def print_stages(entries):
    print("\nstage delays and 20-80% output slews in ps, input capacitance in fF")
    for entry in entries:
        design = entry["design"]
        print(f"wn1={design.wn1:.2f} wp1={design.wp1:.2f} wn2={design.wn2:.2f} wp2={design.wp2:.2f}"
              f"  gate area {(design.wn1 + design.wp1) * GATE_LENGTH:.4f} um2")
        for corner in CORNERS:
            row = entry["corners"][corner.name]
            print(f"  {corner.name}  X rise = {row['stage1_fall_ps']:.1f} + {row['stage2_rise_ps']:.1f}"
                  f"  X fall = {row['stage1_rise_ps']:.1f} + {row['stage2_fall_ps']:.1f}"
                  f"  slew {row['slew_rise_ps']:.1f} / {row['slew_fall_ps']:.1f}"
                  f"  cin {row['cin_rise_ff']:.3f} / {row['cin_fall_ff']:.3f}")


# Results file

def width_text(width):
    text = f"{width:.3f}"
    return text[:-1] if text.endswith("0") else text


def sizes(design):
    return " | ".join(width_text(width) for width in design)


def design_text(design):
    return ", ".join(width_text(width) for width in design)


def percent(value):
    return f"{value:+.2f}"


def coarse_figure(coarse):
    if coarse is None:
        return "not run, --skip-coarse"
    plain = [entry for entry in coarse if entry["design"].wn2 >= NFET_SPECIAL_BELOW - 1e-9]
    best = min(plain, key=lambda entry: entry["worst_pct"])
    return f"{best['worst_pct']:.2f}% at {design_text(best['design'])}"


def results_lines(command, minutes, version, check, roles, coarse, fine, edges, drive, liberty):
    names = [corner.name for corner in CORNERS]
    kit = next(entry for entry in check if entry["design"] == Design(*KIT))
    lines = [f"Generated by `{command}`. Do not edit, rerun the command instead.",
             "",
             "# adslice_ckbuf_4 sizing results",
             "",
             "## 1. Run",
             "",
             f"The run took {minutes:.1f} minutes on {PROCESSES} {version} processes of one thread each. "
             f"The input ramp lasts {RAMP:.4f} ns for a 20% to 80% transition of {INPUT_TRANSITION} ns, "
             f"and X drives {LOAD} pF.",
             ""]

    # Check decks
    lines += ["## 2. Check decks",
              "",
              "The check decks give the delays below. The mismatch is rise less fall over their mean.",
              "",
              "| Design | wn1 | wp1 | wn2 | wp2 | Corner | Rise (ps) | Fall (ps) | Mismatch (%) "
              "| X rise transition (ps) | X fall transition (ps) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in check:
        for name in names:
            row = entry["corners"][name]
            lines.append(f"| {roles[entry['design']]} | {sizes(entry['design'])} | {name} "
                         f"| {row['rise_ps']:.1f} | {row['fall_ps']:.1f} | {percent(row['signed_pct'])} "
                         f"| {row['slew_rise_ps']:.1f} | {row['slew_fall_ps']:.1f} |")
    lines += ["",
              "The stages and the input of the same designs give the following figures.",
              "",
              "| Design | Corner | Stage 1 fall (ps) | Stage 2 rise (ps) | Stage 1 rise (ps) "
              "| Stage 2 fall (ps) | Input capacitance (fF) | Gate area (um2) |",
              "|---|---|---|---|---|---|---|---|"]
    for entry in check:
        design = entry["design"]
        for name in names:
            row = entry["corners"][name]
            lines.append(f"| {roles[design]} | {name} | {row['stage1_fall_ps']:.1f} | {row['stage2_rise_ps']:.1f} "
                         f"| {row['stage1_rise_ps']:.1f} | {row['stage2_fall_ps']:.1f} "
                         f"| {entry['cin_by_corner'][name]:.2f} | {(design.wn1 + design.wp1) * GATE_LENGTH:.3f} |")

    # Grids
    window = [entry for entry in fine if near_drive4(entry["design"])]
    smaller = [entry for entry in window
               if entry["design"].wn1 + entry["design"].wp1 < KIT[0] + KIT[1] - 1e-9]
    smaller_best = min(smaller, key=lambda entry: entry["worst_pct"])
    balanced = [entry for entry in fine
                if not near_drive4(entry["design"]) and entry["worst_pct"] <= CLOSE_BALANCE]
    lightest = min(balanced, key=lambda entry: (round(entry["cin_ff"], 3), entry["worst_pct"]))
    light_rows = [lightest["corners"][name] for name in names]
    slower = 100 * (light_rows[0]["slew_rise_ps"] / kit["corners"][names[0]]["slew_rise_ps"] - 1)
    lines += ["",
              "## 3. Grids",
              "",
              "The grids give the figures below. Designs are listed as wn1, wp1, wn2 and wp2 in um.",
              "",
              "| Figure | Value |",
              "|---|---|",
              f"| Designs in the coarse grid | {'not run' if coarse is None else len(coarse)} |",
              f"| Best worst-corner mismatch in the coarse grid with nfet_01v8 in stage 2 | {coarse_figure(coarse)} |",
              f"| Designs in the fine grid | {len(fine)} |",
              f"| Best worst-corner mismatch in the stage 2 window with a smaller stage 1 "
              f"| {smaller_best['worst_pct']:.2f}% at {design_text(smaller_best['design'])} |",
              f"| Lowest input capacitance under {CLOSE_BALANCE:.0f}% outside the window "
              f"| {lightest['cin_ff']:.2f} fF at {design_text(lightest['design'])} |",
              f"| Its mismatch at {names[0]} and {names[1]} "
              f"| {percent(light_rows[0]['signed_pct'])}% and {percent(light_rows[1]['signed_pct'])}% |",
              f"| Its X rise transition at {names[0]} against the kit's sizes "
              f"| {light_rows[0]['slew_rise_ps']:.1f} ps, {slower:+.0f}% |"]

    # Model edges
    lines += ["",
              "## 4. Model edges",
              "",
              "The designs at the edges of the nfet model bins give the following mismatches.",
              "",
              "| wn1 | wp1 | wn2 | wp2 | Stage 1 pull-down | Stage 2 pull-down | "
              + " | ".join(f"Mismatch at {name} (%)" for name in names) + " |",
              "|---|---|---|---|---|---|" + "---|" * len(names)]
    for entry in edges:
        design = entry["design"]
        lines.append(f"| {sizes(design)} | {nfet_model(design.wn1)} | {nfet_model(design.wn2)} | "
                     + " | ".join(percent(entry["corners"][name]["signed_pct"]) for name in names) + " |")
    lines += ["",
              "The pull-downs draw the currents below with gate and drain at VDD.",
              "",
              "| Model | Width (um) | " + " | ".join(f"{name} (uA)" for name in names) + " |",
              "|---|---|" + "---|" * len(names)]
    for (model, width), currents in drive.items():
        lines.append(f"| {model} | {width:.2f} | " + " | ".join(f"{currents[name]:.0f}" for name in names) + " |")

    # Kit Liberty
    lines += ["",
              "## 5. Kit Liberty",
              "",
              f"The kit's Liberty gives {KIT_CELL} the delays below at the middle of each corner's tables.",
              "",
              "| Corner | Input transition (ns) | Load (pF) | Rise (ps) | Fall (ps) |",
              "|---|---|---|---|---|"]
    for name in names:
        figures = liberty[name]
        lines.append(f"| {name} | {figures['transition']:.7g} | {figures['load']:.7g} "
                     f"| {figures['rise']:.1f} | {figures['fall']:.1f} |")
    return lines


def ngspice_version():
    output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    match = re.search(r"(ngspice-\S+)", output)
    if not match:
        sys.exit("ngspice -v gave no version")
    return match.group(1)


# Grids

def steps(low, high, step):
    count = int(round((high - low) / step))
    return [round(low + step * number, 3) for number in range(count + 1)]


def grid(wn1, wp1, wn2, wp2):
    return [Design(*values) for values in itertools.product(wn1, wp1, wn2, wp2)]


def coarse_grid():
    return grid(steps(0.36, 0.48, 0.04), steps(0.70, 1.00, 0.10),
                steps(0.40, 0.64, 0.04), steps(0.70, 1.00, 0.05))


def fine_grid():
    # Crosses the special_nfet boundary at 0.42 um in both stages
    return grid(steps(0.40, 0.44, 0.01), steps(0.90, 1.00, 0.05),
                steps(0.36, 0.44, 0.01), steps(0.60, 0.76, 0.02))


# Passes

def main():
    parser = argparse.ArgumentParser(description="adslice_ckbuf_4 sizing sweep")
    parser.add_argument("--skip-coarse", action="store_true", help="start at the fine grid")
    parser.add_argument("--top", type=int, default=10, help="rows of each ranking to print")
    arguments = parser.parse_args()
    started = time.monotonic()
    version = ngspice_version()

    # Coarse grid, regular pull-downs mostly
    coarse = None
    if not arguments.skip_coarse:
        coarse = rank(summarize(simulate("coarse", coarse_grid())))
        print_ranking("coarse grid, all designs", coarse, arguments.top)

    # Fine grid around the special pull-down
    fine = summarize(simulate("fine", fine_grid()))
    window = rank([entry for entry in fine if near_drive4(entry["design"])])
    print_ranking("fine grid, all designs", rank(fine), arguments.top)
    print_ranking("fine grid, stage 2 near drive 4", window, arguments.top)

    # Check decks kept with the bench
    weaker = [entry for entry in fine
              if not near_drive4(entry["design"]) and entry["worst_pct"] <= CLOSE_BALANCE]
    weaker.sort(key=lambda entry: (-entry["design"].wp2, entry["worst_pct"]))
    picks = [entry["design"] for entry in window[:1 + RUNNERS_UP]] + [weaker[0]["design"]]
    picks.append(Design(*KIT))
    roles = {picks[0]: "chosen", picks[-2]: "weaker pull-up", picks[-1]: "kit clkbuf_4"}
    for design in picks[1:1 + RUNNERS_UP]:
        roles[design] = "runner-up"
    check = summarize(simulate("check", picks, deck_folder=RUNS / "check", roles=roles))
    order = {design: place for place, design in enumerate(picks)}
    check.sort(key=lambda entry: order[entry["design"]])
    print_ranking("check decks, chosen first, kit last", check, len(check))
    print_stages(check)

    # Model edges and pull-down drive
    edges = summarize(simulate("edges", MODEL_EDGES))
    edges.sort(key=lambda entry: MODEL_EDGES.index(entry["design"]))
    print_ranking("model bin edges", edges, len(edges))
    drive = drive_currents()
    liberty = {corner.name: kit_liberty(corner) for corner in CORNERS}

    # Results kept with the bench
    command = " ".join(["python3", str(Path(__file__).resolve().relative_to(REPO)), *sys.argv[1:]])
    minutes = (time.monotonic() - started) / 60
    lines = results_lines(command, minutes, version, check, roles, coarse, fine, edges, drive, liberty)
    RESULTS.write_text("\n".join(lines) + "\n")
    print(f"\n{RESULTS.relative_to(REPO)} written")


if __name__ == "__main__":
    main()
