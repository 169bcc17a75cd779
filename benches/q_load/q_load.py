#!/usr/bin/env python3
# ------------------------------------------------------------------
# q_load.py    Writes and captures at the largest Q load
# ------------------------------------------------------------------

import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "pulse_sizing"))
import measures  # noqa: E402
import pulse  # noqa: E402
from measures import MeasureError  # noqa: E402

REPO = Path(__file__).resolve().parent.parent.parent
LIBERTY = "lib/adslice__{corner}.lib"

LATCH = "adslice_plat_1"
FLOP = "adslice_tspcq_1"
FLOP_PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")

# Constraint transitions of the Liberty tables (ns)
TRANSITIONS = (0.01, 0.5, 1.5)

# Edge of D and of the pulse that sets the old value (ns)
FAST = 0.01
WIDE = 6.0
FIRST = 0.5

# Q settles within this time after a write, as the characteriser allows for its load
SETTLE = 3.0
SETTLE_PER_PF = 60.0

# Print step of the transients (ns)
STEP = 0.01

# Shortest pulse search (s)
LEAST = 1e-12
MOST = 10e-9
RESOLUTION = 0.5e-12
STEPS = 40

# Column clock, slow enough for the far Q to settle at the added load
COLUMN_CLOCK_TRANSITION = 0.1224745
COLUMN_DATA_AFTER = 1.2
COLUMN_CHECK_BEFORE = 0.05


# ------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def tokens(text):
    position, found = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise MeasureError(f"Liberty: unreadable text at character {position}")
            break
        position = match.end()
        comment, string, mark, _, word = match.groups()
        if string is not None:
            found.append(("word", string[1:-1]))
        elif mark is not None:
            found.append(("mark", mark))
        elif word is not None:
            found.append(("word", word))
    return found


class Group:
    def __init__(self, kind, names):
        self.kind, self.names = kind, names
        self.attributes, self.complex, self.groups = {}, {}, []

    def children(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.names[:1] == [name])]

    def child(self, kind, name, where):
        found = self.children(kind, name)
        if len(found) != 1:
            raise MeasureError(f"Liberty: {where} has {len(found)} {kind} groups named {name}, not one")
        return found[0]


def parse_liberty(text):
    items, index = tokens(text), 0

    def take(kind, value=None):
        nonlocal index
        if index >= len(items) or items[index][0] != kind or value is not None and items[index][1] != value:
            seen = items[index][1] if index < len(items) else "the end"
            raise MeasureError(f"Liberty: expected {value or kind}, found {seen} at token {index}")
        index += 1
        return items[index - 1][1]

    def at(mark):
        return index < len(items) and items[index] == ("mark", mark)

    def index_step():
        nonlocal index
        index += 1

    def arguments():
        take("mark", "(")
        values = []
        while not at(")"):
            values.append(take("word"))
            if at(","):
                index_step()
        take("mark", ")")
        return values

    def body(group):
        while True:
            if index >= len(items):
                raise MeasureError(f"Liberty: group {group.kind} is not closed")
            if at("}"):
                index_step()
                return
            name = take("word")
            if at(":"):
                index_step()
                value = take("word")
                take("mark", ";")
                group.attributes[name] = value
                continue
            values = arguments()
            if at("{"):
                index_step()
                child = Group(name, values)
                body(child)
                group.groups.append(child)
            else:
                take("mark", ";")
                group.complex[name] = values

    name = take("word")
    if name != "library":
        raise MeasureError(f"Liberty: the file starts with {name}, not library")
    top = Group(name, arguments())
    take("mark", "{")
    body(top)
    if index != len(items):
        raise MeasureError("Liberty: text after the library group")
    return top


def numbers(values, what):
    try:
        found = [float(part) for value in values for part in value.split(",") if part.strip()]
    except ValueError:
        raise MeasureError(f"Liberty: {what} holds a value that is not a number")
    if not found:
        raise MeasureError(f"Liberty: {what} is empty")
    return found


def pin_of(library, cell, pin):
    return library.child("cell", cell, "the library").child("pin", pin, f"cell {cell}")


def max_capacitance(library, cell, pin):
    group = pin_of(library, cell, pin)
    if "max_capacitance" not in group.attributes:
        raise MeasureError(f"Liberty: pin {pin} of {cell} has no max_capacitance")
    return numbers([group.attributes["max_capacitance"]], f"max_capacitance of {cell} {pin}")[0]


def min_pulse_width(library, cell, pin):
    # The high pulse of a clock or enable, by its transition (ns)
    group = pin_of(library, cell, pin)
    timings = [timing for timing in group.children("timing") if timing.attributes.get("timing_type") == "min_pulse_width"]
    if len(timings) != 1:
        raise MeasureError(f"Liberty: pin {pin} of {cell} has {len(timings)} min_pulse_width groups, not one")
    table = timings[0].children("rise_constraint")
    if len(table) != 1:
        raise MeasureError(f"Liberty: the min_pulse_width of {cell} {pin} has no rise_constraint table")
    index = numbers(table[0].complex.get("index_1", []), f"index_1 of {cell} {pin} min_pulse_width")
    values = numbers(table[0].complex.get("values", []), f"values of {cell} {pin} min_pulse_width")
    if len(index) != len(values):
        raise MeasureError(f"Liberty: {cell} {pin} min_pulse_width has {len(index)} transitions and {len(values)} values")
    return dict(zip(index, values))


def at_transition(table, transition, what):
    for index, value in table.items():
        if abs(index - transition) <= 1e-6 * max(1.0, transition):
            return value
    raise MeasureError(f"Liberty: {what} has no entry at {transition} ns")


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def worst_ratio(shortest, table, what):
    # shortest maps a transition (ns) to the shortest writing pulse (s); the largest ratio binds
    if not shortest:
        raise MeasureError(f"{what}: no shortest pulse")
    ratios = {}
    for transition, width in shortest.items():
        allowed = at_transition(table, transition, what)
        if not allowed > 0:
            raise MeasureError(f"{what}: the Liberty width {allowed} ns at {transition} ns is not positive")
        if not width > 0:
            raise MeasureError(f"{what}: the shortest pulse {width} s at {transition} ns is not positive")
        ratios[transition] = width * 1e9 / allowed
    worst = max(ratios, key=lambda transition: (ratios[transition], -transition))
    return worst, ratios[worst], ratios


def misses(verdicts):
    if not verdicts:
        raise MeasureError("column: no write to count")
    return sum(1 for verdict in verdicts.values() if not verdict)


def settle(load_pf):
    return SETTLE + SETTLE_PER_PF * load_pf


# ------------------------------------------------------------------
# One cell alone
# ------------------------------------------------------------------

def extracted_block(path, cell, ports):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    if match.group(1).split() != list(ports):
        raise MeasureError(f"{path}: {cell} has ports {match.group(1)}, not {' '.join(ports)}")
    return match.group(0).splitlines() + [""]


def copies():
    # One copy of the cell for each transition and new value
    return [(transition, value) for transition in TRANSITIONS for value in (1, 0)]


def alone_deck(corner, cell_lines, cell, load_pf, enable_bar):
    lines = pulse.deck_head(f"{cell} alone at {load_pf * 1000:g} fF", corner)
    lines += cell_lines
    lines.append(f"vdd vdd 0 {corner.vdd}")
    for index, _ in enumerate(copies()):
        lines.append(f"vd{index} d{index} 0 0")
        lines.append(f"vc{index} c{index} 0 0")
        if enable_bar:
            lines.append(f"vcb{index} cb{index} 0 {corner.vdd}")
            lines.append(f"x{index} d{index} c{index} cb{index} 0 0 vdd vdd q{index} {cell}")
        else:
            lines.append(f"x{index} c{index} d{index} 0 0 vdd vdd q{index} {cell}")
        lines.append(f"cq{index} q{index} 0 {load_pf * 1e-12:.6e}")
    lines += ["", ".end", ""]
    return "\n".join(lines)


class Timeline:
    # Times in ns: a wide pulse sets the old value, D moves, and the test pulse follows
    def __init__(self, load_pf):
        self.settle = settle(load_pf)
        self.fast = pulse.ramp(FAST)
        self.longest_ramp = pulse.ramp(max(TRANSITIONS))
        self.set_end = FIRST + WIDE + self.fast
        self.data = self.set_end + self.settle / 2
        self.test = self.set_end + self.settle + self.longest_ramp

    def check(self, width, transition):
        return self.test + width * 1e9 + pulse.ramp(transition) + self.settle

    def stop(self, widths):
        return max(self.check(width, transition) for (transition, _), width in widths.items()) + 0.1


def enable_points(vdd, timeline, transition, width, high):
    points = [(0.0, 0.0 if high else vdd)]
    points += pulse.trapezoid(vdd, FIRST, WIDE, timeline.fast, timeline.fast, high)
    points += pulse.trapezoid(vdd, timeline.test, width * 1e9, pulse.ramp(transition), pulse.ramp(transition), high)
    return points


def alone_trial(session, corner, timeline, widths, enable_bar):
    vdd = corner.vdd
    for index, key in enumerate(copies()):
        transition, value = key
        data = pulse.steps(vdd, 1 - value, [(timeline.data, value)], FAST)
        session.send(f"alter @vd{index}[pwl] = {pulse.pwl_vector(data)}")
        session.send(f"alter @vc{index}[pwl] = {pulse.pwl_vector(enable_points(vdd, timeline, transition, widths[key], True))}")
        if enable_bar:
            session.send(f"alter @vcb{index}[pwl] = {pulse.pwl_vector(enable_points(vdd, timeline, transition, widths[key], False))}")
    session.transient(timeline.stop(widths), STEP)
    waves = session.waves([f"v(q{index})" for index in range(len(copies()))])
    verdicts = {}
    for index, key in enumerate(copies()):
        transition, value = key
        q = waves[f"v(q{index})"]
        if not measures.written(q, vdd, 1 - value, (timeline.test - pulse.ramp(transition)) * 1e-9, "Q"):
            raise MeasureError(f"copy {index}: the setting pulse did not leave Q at {1 - value}")
        verdicts[key] = measures.written(q, vdd, value, timeline.check(widths[key], transition) * 1e-9, "Q")
    return verdicts


def shortest_writes(session, corner, load_pf, enable_bar):
    timeline = Timeline(load_pf)
    keys = copies()

    def trial(widths):
        return alone_trial(session, corner, timeline, widths, enable_bar)

    found = measures.bisect_together(trial, dict.fromkeys(keys, MOST), dict.fromkeys(keys, LEAST), RESOLUTION, STEPS)
    return {transition: max(found[(transition, value)] for value in (1, 0)) for transition in TRANSITIONS}, found


# ------------------------------------------------------------------
# Column
# ------------------------------------------------------------------

def column_run(session, corner, rows, load_pf):
    vdd = corner.vdd
    period = 2 * settle(load_pf)
    edges = [pulse.FIRST_EDGE + period * index for index in range(3)]
    clock = pulse.clock_points(vdd, edges, period / 2, COLUMN_CLOCK_TRANSITION)
    session.send(f"alter @vin[pwl] = {pulse.pwl_vector(clock)}")
    data = pulse.steps(vdd, 0, [(edges[0] + COLUMN_DATA_AFTER, 1), (edges[1] + COLUMN_DATA_AFTER, 0)], 0.1)
    pulse.set_data(session, corner, rows, {row: data for row in range(1, rows + 1)})
    stop = edges[2] + period
    session.transient(stop)
    q = session.waves([f"v(q{rows})"])[f"v(q{rows})"]

    # The first write starts from the operating point, which may already hold its 0
    checks = {"first 0": (0, edges[1]), "1": (1, edges[2]), "0": (0, stop)}
    return {name: measures.written(q, vdd, value, (moment - COLUMN_CHECK_BEFORE) * 1e-9) for name, (value, moment) in checks.items()}


def with_load(text, node, load_pf):
    if text.count("\n.end\n") != 1:
        raise MeasureError("column: the deck has no single .end")
    return text.replace("\n.end\n", f"\ncqload {node} 0 {load_pf * 1e-12:.6e}\n.end\n")


def column_deck(design, corner, rows, load_pf):
    return with_load(pulse.column_deck(design, corner, pulse.wiring(pulse.tech_values()), rows), f"q{rows}", load_pf)


# ------------------------------------------------------------------
# Sign-off run
# ------------------------------------------------------------------

def setting():
    names = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; sign-off runs this bench")
    corner = pulse.Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                          float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_HEADER"])
    return corner, Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])


def run():
    corner, netlist, folder = setting()
    path = REPO / LIBERTY.format(corner=corner.name)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    library = parse_liberty(path.read_text())
    design = pulse.CHOSEN._replace(extracted=True, netlist=netlist)
    init = ["set ngbehavior=hsa"]
    figures, details = {}, {"corner": corner.name}

    # Latch alone, PB the exact complement of P
    load = max_capacitance(library, LATCH, "Q")
    session = pulse.Session(folder / "latch", "latch", alone_deck(corner, pulse.latch_cell(design), LATCH, load, True), init)
    try:
        shortest, each = shortest_writes(session, corner, load, True)
    finally:
        session.close()
    worst, ratio, ratios = worst_ratio(shortest, min_pulse_width(library, LATCH, "P"), f"{LATCH} P")
    figures["plat_width_ratio"] = ratio
    details["plat"] = {"load_pf": load, "shortest_ps": {str(key): value * 1e12 for key, value in shortest.items()},
                       "each_ps": {f"{key[0]} {key[1]}": value * 1e12 for key, value in each.items()},
                       "ratios": {str(key): value for key, value in ratios.items()}, "worst": worst}

    # Flip-flop alone
    load = max_capacitance(library, FLOP, "Q")
    session = pulse.Session(folder / "flop", "flop", alone_deck(corner, extracted_block(netlist, FLOP, FLOP_PORTS), FLOP, load, False), init)
    try:
        shortest, each = shortest_writes(session, corner, load, False)
    finally:
        session.close()
    worst, ratio, ratios = worst_ratio(shortest, min_pulse_width(library, FLOP, "CLK"), f"{FLOP} CLK")
    figures["tspc_width_ratio"] = ratio
    details["tspc"] = {"load_pf": load, "shortest_ps": {str(key): value * 1e12 for key, value in shortest.items()},
                       "each_ps": {f"{key[0]} {key[1]}": value * 1e12 for key, value in each.items()},
                       "ratios": {str(key): value for key, value in ratios.items()}, "worst": worst}

    # Column, the far latch's Q at the latch's largest load
    load = max_capacitance(library, LATCH, "Q")
    session = pulse.Session(folder / "column", "column", column_deck(design, corner, pulse.ROWS, load), init)
    try:
        verdicts = column_run(session, corner, pulse.ROWS, load)
    finally:
        session.close()
    figures["column_misses"] = misses(verdicts)
    details["column"] = {"load_pf": load, "written": {str(key): value for key, value in verdicts.items()}}

    (folder / "q_load.json").write_text(json.dumps(details, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        run()
    except (MeasureError, OSError, ValueError) as problem:
        sys.exit(f"q_load: {problem}")


if __name__ == "__main__":
    main()
