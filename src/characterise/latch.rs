// ------------------------------------------------------------------
// latch.rs    Latch timing, constraints and power
// ------------------------------------------------------------------

use super::arcs::{self, MIDDLE, TRANSITIONS};
use super::deck::{self, volts, Edge};
use super::guard;
use super::model::*;
use super::ngspice::{self, Job, Measures};
use super::sequential::{
    boundary, constraint_timings, criterion, delay_measure, differs, energy, energy_measures, finish, first_high, level, level_measure,
    near_rail, one_row, pwl, search, search_entry, settle, RiseFallPoint, slew_measure, step, transient, vector, width_entry, Grid, Width,
    WidthTrial, CONSTRAINT_LOAD, CONSTRAINT_TRANSITIONS, DELAY_FACTOR, FAST_TRANSITION, KEPT, LEAKAGE_TIMES,
    MARGIN, RAIL_SHARE, SEARCH_STEP, START,
};
use crate::{fail, Result};
use std::fmt::Write;
use std::path::Path;

/// Time between a closing edge and the next move of D in the delay and power decks. It
/// lies well beyond the hold of every latch characterised, so D never leaks through.
const QUIET: f64 = 0.5e-9;

/// A latch transparent while its enable is high. A complementary enable, when there is
/// one, is driven as the exact complement of the enable, the same ramp inverted.
#[derive(Clone, Debug)]
pub struct LatchSpec {
    pub cell: String,
    pub enable: String,
    pub enable_bar: Option<String>,
    pub data: String,
    pub output: String,
    /// Delay table loads (pF)
    pub loads: [f64; 7],
    pub max_capacitance: f64,
    /// Area (um2), as the LEF's
    pub area: f64,
    pub grid: Grid,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Check {
    Setup,
    Hold,
}

impl Check {
    fn word(self) -> &'static str {
        match self {
            Check::Setup => "setup",
            Check::Hold => "hold",
        }
    }

    fn timing_type(self) -> TimingType {
        match self {
            Check::Setup => TimingType::SetupFalling,
            Check::Hold => TimingType::HoldFalling,
        }
    }
}

fn check_spec(spec: &LatchSpec) -> Result<()> {
    for pair in spec.loads.windows(2) {
        if !(pair[0] < pair[1]) {
            fail!("{}: loads must increase, not {} then {} pF", spec.cell, pair[0], pair[1]);
        }
    }
    if spec.loads[6] > spec.max_capacitance {
        fail!("{}: load {} pF lies above max_capacitance {} pF", spec.cell, spec.loads[6], spec.max_capacitance);
    }
    if !spec.grid.transitions().contains(&MIDDLE) || !spec.grid.loads().contains(&MIDDLE) {
        fail!("{}: the grid has no middle point for pin capacitance", spec.cell);
    }
    Ok(())
}

// ------------------------------------------------------------------
// Deck
// ------------------------------------------------------------------

/// Header, sources and cell. The enable is node clk, so that the flip-flop's measures and
/// pulse width trials serve unchanged, and its complement is node clkb.
fn prelude(spec: &LatchSpec, corner: &Corner, models: &Path, netlist: &Path, label: &str) -> Result<String> {
    let order = arcs::ports(netlist, &spec.cell)?;
    let mut pins = vec![&spec.enable, &spec.data, &spec.output];
    pins.extend(spec.enable_bar.as_ref());
    for pin in pins {
        if !order.contains(pin) {
            fail!("{}: {} is no port of {} in {}", label, pin, spec.cell, netlist.display());
        }
    }
    let mut nodes = Vec::new();
    for port in &order {
        let node = match port.as_str() {
            "VPWR" | "VPB" | "VGND" | "VNB" => port.to_lowercase(),
            name if name == spec.enable => "clk".to_string(),
            name if Some(name) == spec.enable_bar.as_deref() => "clkb".to_string(),
            name if name == spec.data => "d".to_string(),
            name if name == spec.output => "q".to_string(),
            name => fail!("{}: port {} has no level", label, name),
        };
        nodes.push(node);
    }
    let mut deck = deck::header(&format!("adslice characterise {}", label), models, netlist, corner);
    deck.push_str("vclk clk 0 pwl(0 0 1e-9 0)\n");
    if spec.enable_bar.is_some() {
        // The source's positive side is the pin, so that its current has the sign of vclk's
        writeln!(deck, "bclkb clkb_drive 0 v = {} - v(clk)", corner.vdd).unwrap();
        deck.push_str("vclkb clkb clkb_drive 0\n");
    }
    deck.push_str("vd d 0 pwl(0 0 1e-9 0)\n");
    writeln!(deck, "xdut {} {}", nodes.join(" "), spec.cell).unwrap();
    deck.push_str("cload q 0 1f\n");
    deck.push_str(".control\nset num_threads=1\n");
    Ok(deck)
}

fn data_delay_measure(name: &str, edge: Edge, from: f64, vdd: f64) -> String {
    let half = volts(vdd * deck::DELAY_THRESHOLD);
    format!(
        "meas tran {} trig v(d) val={} {}=1 td={:e} targ v(q) val={} {}=1 td={:e}\n",
        name,
        half,
        edge.word(),
        from,
        half,
        edge.word(),
        from
    )
}

fn held(vdd: f64) -> Vec<(f64, f64)> {
    vec![(0.0, vdd), (1.0, vdd)]
}

// ------------------------------------------------------------------
// Delay
// ------------------------------------------------------------------

/// The enable opening on a new D: Q rises on the first opening and falls on the second.
/// Each opening follows a fast closing and a quiet move of D.
struct EnablePoint {
    ramp: f64,
    fast: f64,
    settle: f64,
}

impl EnablePoint {
    fn opening(&self, edge: Edge) -> f64 {
        let first = START + self.fast + QUIET + self.fast + QUIET;
        match edge {
            Edge::Rise => first,
            Edge::Fall => first + self.ramp + self.settle + self.fast + QUIET + self.fast + QUIET,
        }
    }

    fn window(&self, edge: Edge) -> (f64, f64) {
        let start = self.opening(edge);
        (start, start + self.ramp + self.settle)
    }

    fn stop(&self) -> f64 {
        self.window(Edge::Fall).1
    }

    fn clock(&self, vdd: f64) -> Vec<(f64, f64)> {
        let mut points = vec![(0.0, vdd)];
        let mut closing = START;
        for edge in [Edge::Rise, Edge::Fall] {
            let opening = self.opening(edge);
            points.extend([(closing, vdd), (closing + self.fast, 0.0), (opening, 0.0), (opening + self.ramp, vdd)]);
            closing = self.window(edge).1;
        }
        points.push((self.stop() + 1e-9, vdd));
        points
    }

    fn data(&self, vdd: f64) -> Vec<(f64, f64)> {
        let rise = START + self.fast + QUIET;
        let fall = self.window(Edge::Rise).1 + self.fast + QUIET;
        vec![(0.0, 0.0), (rise, 0.0), (rise + self.fast, vdd), (fall, vdd), (fall + self.fast, 0.0), (self.stop() + 1e-9, 0.0)]
    }
}

fn delay_job(spec: &LatchSpec, corner: &Corner, models: &Path, netlist: &Path, run_root: &Path, row: usize) -> Result<Job> {
    let label = format!("{}/{}/delay_{}", spec.cell, corner.name, row);
    let vdd = corner.vdd;
    let mut deck = prelude(spec, corner, models, netlist, &label)?;
    let mut expected = Vec::new();
    let ramp = deck::ramp(TRANSITIONS[row]);
    let fast = deck::ramp(FAST_TRANSITION);
    for column in spec.grid.loads() {
        let load = spec.loads[column];

        // D to Q, latch open
        let point = RiseFallPoint { ramp, settle: settle(load) };
        writeln!(deck, "\n* data point {} {}", row, column).unwrap();
        deck.push_str(&ngspice::mark(&format!("data {} {}", row, column)));
        writeln!(deck, "alter cload = {:e}", load * 1e-12).unwrap();
        writeln!(deck, "alter @vclk[pwl] = {}", pwl(&held(vdd))).unwrap();
        writeln!(deck, "alter @vd[pwl] = {}", pwl(&point.wave(vdd))).unwrap();
        deck.push_str(&transient(step(ramp, load), point.stop()));
        for edge in [Edge::Rise, Edge::Fall] {
            let (from, to) = point.window(edge);
            let suffix = format!("{}_{}_{}", edge.word(), row, column);
            let (delay, slew) = (format!("dq_delay_{}", suffix), format!("dq_slew_{}", suffix));
            deck.push_str(&data_delay_measure(&delay, edge, from, vdd));
            deck.push_str(&slew_measure(&slew, edge, from, vdd));
            expected.extend([delay, slew]);
            deck.push_str(&energy_measures("dq", &suffix, "vd", from, to, &mut expected));
        }
        deck.push_str("destroy all\n");

        // Enable to Q, from the opening edge
        let point = EnablePoint { ramp, fast, settle: settle(load) };
        writeln!(deck, "\n* enable point {} {}", row, column).unwrap();
        deck.push_str(&ngspice::mark(&format!("enable {} {}", row, column)));
        writeln!(deck, "alter @vclk[pwl] = {}", pwl(&point.clock(vdd))).unwrap();
        writeln!(deck, "alter @vd[pwl] = {}", pwl(&point.data(vdd))).unwrap();
        deck.push_str(&transient(step(ramp.min(fast), load), point.stop()));
        for edge in [Edge::Rise, Edge::Fall] {
            let (from, to) = point.window(edge);
            let suffix = format!("{}_{}_{}", edge.word(), row, column);
            let (delay, slew) = (format!("pq_delay_{}", suffix), format!("pq_slew_{}", suffix));
            deck.push_str(&delay_measure(&delay, edge, from, vdd));
            deck.push_str(&slew_measure(&slew, edge, from, vdd));
            expected.extend([delay, slew]);
            deck.push_str(&energy_measures("pq", &suffix, "vclk", from, to, &mut expected));
            deck.push_str(&level_measure(&format!("pq_before_{}", suffix), from - 1e-12, &mut expected));
        }
        deck.push_str("destroy all\n");
    }
    Ok(finish(label, run_root, deck, expected))
}

// ------------------------------------------------------------------
// Setup and hold against the closing edge
// ------------------------------------------------------------------

/// One trial of a setup or hold search. The latch is open from the start with D at its old
/// value, and closes at the tested edge.
struct ConstraintTrial {
    data_ramp: f64,
    clock_ramp: f64,
    closing: f64,
    settle: f64,
}

impl ConstraintTrial {
    fn new(data_ramp: f64, clock_ramp: f64, load_pf: f64) -> ConstraintTrial {
        let closing = START + first_high(load_pf) + data_ramp + MARGIN;
        ConstraintTrial { data_ramp, clock_ramp, closing, settle: settle(load_pf) }
    }

    /// 50% time of the closing edge
    fn middle(&self) -> f64 {
        self.closing + self.clock_ramp / 2.0
    }

    fn stop(&self) -> f64 {
        self.closing + self.clock_ramp + self.data_ramp + MARGIN + self.settle
    }

    fn far(&self) -> f64 {
        self.stop() + 1e-9
    }

    /// Search ends (ps)
    fn reach_ps(&self) -> f64 {
        (self.data_ramp / 2.0 + self.clock_ramp / 2.0 + MARGIN) * 1e12
    }

    fn clock(&self, vdd: f64) -> Vec<(f64, f64)> {
        vec![(0.0, vdd), (self.closing, vdd), (self.closing + self.clock_ramp, 0.0), (self.far(), 0.0)]
    }

    fn data(&self, edge: Edge, vdd: f64) -> Vec<(f64, f64)> {
        let (old, new) = level(edge, vdd);
        let moving = self.middle();
        vec![(0.0, old), (moving, old), (moving + self.data_ramp, new), (self.far(), new)]
    }

    /// D's 50% time at the offset in x, as a control-language expression
    fn data_middle(&self, check: Check) -> String {
        match check {
            Check::Setup => format!("{:e} - x * 1e-12", self.middle()),
            Check::Hold => format!("{:e} + x * 1e-12", self.middle()),
        }
    }

    /// Trial at the offset in x (ps), D's moving edge at index 2 of dwave
    fn run(&self, check: Check) -> String {
        let mut text = String::new();
        writeln!(text, "let dwave[2] = {} - {:e}", self.data_middle(check), self.data_ramp / 2.0).unwrap();
        writeln!(text, "let dwave[4] = dwave[2] + {:e}", self.data_ramp).unwrap();
        text.push_str("alter @vd[pwl] = dwave\n");
        text.push_str(&transient(SEARCH_STEP, self.stop()));
        text
    }
}

fn constraint_entry(check: Check, edge: Edge, data: usize, clock: usize) -> String {
    search_entry(check.word(), edge, data, clock)
}

/// A hold trial passes while Q stays within the rail share of its old rail from the
/// closing edge on.
fn hold_criterion(edge: Edge, entry: &str, from: f64, to: f64, vdd: f64) -> String {
    let (kind, compare, rail) = match edge {
        Edge::Rise => ("max", "lt", vdd * RAIL_SHARE),
        Edge::Fall => ("min", "gt", vdd * (1.0 - RAIL_SHARE)),
    };
    format!(
        "meas tran qpeak_{entry} {kind} v(q) from={:e} to={:e}\nlet pass = qpeak_{entry} {compare} {}\n",
        from,
        to,
        volts(rail),
        entry = entry,
        kind = kind,
        compare = compare
    )
}

fn constraint_searches(spec: &LatchSpec, vdd: f64, check: Check, clock: usize, deck: &mut String, expected: &mut Vec<String>) {
    let load = spec.loads[CONSTRAINT_LOAD];
    let clock_ramp = deck::ramp(CONSTRAINT_TRANSITIONS[clock]);
    for edge in [Edge::Rise, Edge::Fall] {
        for data in spec.grid.constraints() {
            let entry = constraint_entry(check, edge, data, clock);
            let trial = ConstraintTrial::new(deck::ramp(CONSTRAINT_TRANSITIONS[data]), clock_ramp, load);
            let reach = trial.reach_ps();
            writeln!(deck, "\n* {} D {} enable {}", entry, CONSTRAINT_TRANSITIONS[data], CONSTRAINT_TRANSITIONS[clock]).unwrap();
            deck.push_str(&ngspice::mark(&entry));
            writeln!(deck, "alter @vclk[pwl] = {}", pwl(&trial.clock(vdd))).unwrap();
            deck.push_str(&vector("dwave", &trial.data(edge, vdd)));

            // Setup: D to Q through the open latch, with D long settled before the closing
            if check == Check::Setup {
                let name = format!("tdq_{}", entry);
                writeln!(deck, "let x = {}", reach).unwrap();
                deck.push_str(&trial.run(check));
                deck.push_str(&data_delay_measure(&name, edge, 0.0, vdd));
                writeln!(deck, "let tdq = {}", name).unwrap();
                deck.push_str("destroy all\n");
                expected.push(name);
            }

            let mut run = trial.run(check);
            match check {
                Check::Setup => {
                    writeln!(run, "let check = {} + {} * tdq", trial.data_middle(check), DELAY_FACTOR).unwrap();
                    writeln!(run, "if check gt {:e}\n  let check = {:e}\nend", trial.stop() - 2e-12, trial.stop() - 2e-12).unwrap();
                    writeln!(run, "meas tran qend_{} find v(q) at={:e}", entry, trial.stop() - 1e-12).unwrap();
                    writeln!(run, "meas tran qmid_{} find v(q) at=$&check", entry).unwrap();
                    run.push_str(&criterion(edge, &entry, vdd));
                }
                Check::Hold => run.push_str(&hold_criterion(edge, &entry, trial.closing, trial.stop() - 1e-12, vdd)),
            }
            run.push_str("destroy all\n");
            deck.push_str(&search(&entry, -reach, reach, &run, expected));
        }
    }
}

// ------------------------------------------------------------------
// Shortest enable pulse
// ------------------------------------------------------------------

fn width_searches(spec: &LatchSpec, vdd: f64, clock: usize, deck: &mut String, expected: &mut Vec<String>) {
    let load = spec.loads[CONSTRAINT_LOAD];
    let ramp = deck::ramp(CONSTRAINT_TRANSITIONS[clock]);
    for edge in [Edge::Rise, Edge::Fall] {
        let entry = width_entry(Width::High, edge, clock);
        let trial = WidthTrial::new(Width::High, ramp, load);
        let (points, index) = trial.clock(vdd);
        writeln!(deck, "\n* {} enable {}", entry, CONSTRAINT_TRANSITIONS[clock]).unwrap();
        deck.push_str(&ngspice::mark(&entry));
        deck.push_str(&vector("cwave", &points));
        writeln!(deck, "alter @vd[pwl] = {}", pwl(&trial.data(edge, vdd))).unwrap();

        // Reference at the widest pulse
        let name = format!("tcq_{}", entry);
        writeln!(deck, "let x = {}", trial.reach_ps()).unwrap();
        deck.push_str(&trial.run(index, vdd));
        deck.push_str(&delay_measure(&name, edge, trial.pulse_start(), vdd));
        writeln!(deck, "let tcq = {}", name).unwrap();
        deck.push_str("destroy all\n");
        expected.push(name);

        // Search
        let mut run = trial.run(index, vdd);
        writeln!(run, "let check = {} + {} * tcq", trial.capture(), DELAY_FACTOR).unwrap();
        writeln!(run, "meas tran qend_{} find v(q) at={:e}", entry, trial.stop() - 1e-12).unwrap();
        writeln!(run, "meas tran qmid_{} find v(q) at=$&check", entry).unwrap();
        run.push_str(&criterion(edge, &entry, vdd));
        run.push_str("destroy all\n");
        deck.push_str(&search(&entry, 0.0, trial.reach_ps(), &run, expected));
    }
}

/// Setup, hold and pulse width searches at one enable transition, in one process since
/// loading the models takes longer than most searches.
fn constraint_job(spec: &LatchSpec, corner: &Corner, models: &Path, netlist: &Path, run_root: &Path, clock: usize) -> Result<Job> {
    let label = format!("{}/{}/constraints_{}", spec.cell, corner.name, clock);
    let mut deck = prelude(spec, corner, models, netlist, &label)?;
    let mut expected = Vec::new();
    writeln!(deck, "alter cload = {:e}", spec.loads[CONSTRAINT_LOAD] * 1e-12).unwrap();
    deck.push_str(KEPT);
    deck.push_str("let tdq = 0\n");
    for check in [Check::Setup, Check::Hold] {
        constraint_searches(spec, corner.vdd, check, clock, &mut deck, &mut expected);
    }
    width_searches(spec, corner.vdd, clock, &mut deck, &mut expected);
    Ok(finish(label, run_root, deck, expected))
}

// ------------------------------------------------------------------
// Input energy, pin capacitance and leakage
// ------------------------------------------------------------------

/// Leakage states of enable, D and Q. While the latch is open Q equals D.
const STATES: [(bool, bool, bool); 6] = [
    (false, false, false),
    (false, false, true),
    (false, true, false),
    (false, true, true),
    (true, false, false),
    (true, true, true),
];

fn state_name(state: (bool, bool, bool)) -> String {
    let bit = |value: bool| if value { 1 } else { 0 };
    format!("e{}d{}q{}", bit(state.0), bit(state.1), bit(state.2))
}

fn state_when(spec: &LatchSpec, state: (bool, bool, bool)) -> String {
    let term = |name: &str, value: bool| if value { name.to_string() } else { format!("!{}", name) };
    let mut terms = vec![term(&spec.data, state.1), term(&spec.enable, state.0)];
    if let Some(bar) = &spec.enable_bar {
        terms.push(term(bar, !state.0));
    }
    terms.push(term("IQ", state.2));
    terms.join("&")
}

/// Input edges after the latch has closed on a known Q
struct InputEdges {
    ramp: f64,
    fast: f64,
    settle: f64,
}

impl InputEdges {
    fn start(&self) -> f64 {
        START + self.fast + QUIET
    }

    fn window(&self, edge: Edge) -> (f64, f64) {
        let length = self.ramp + self.settle;
        match edge {
            Edge::Rise => (self.start(), self.start() + length),
            Edge::Fall => (self.start() + length, self.start() + 2.0 * length),
        }
    }

    fn stop(&self) -> f64 {
        self.window(Edge::Fall).1
    }

    /// Open from the start, then closed
    fn closed(&self, vdd: f64) -> Vec<(f64, f64)> {
        vec![(0.0, vdd), (START, vdd), (START + self.fast, 0.0), (self.stop() + 1e-9, 0.0)]
    }

    /// A measured rise and fall after the closing
    fn toggle(&self, vdd: f64) -> Vec<(f64, f64)> {
        let (rise, _) = self.window(Edge::Rise);
        let (fall, _) = self.window(Edge::Fall);
        let mut points = self.closed(vdd);
        points.pop();
        points.extend([(rise, 0.0), (rise + self.ramp, vdd), (fall, vdd), (fall + self.ramp, 0.0), (self.stop() + 1e-9, 0.0)]);
        points
    }
}

fn power_job(spec: &LatchSpec, corner: &Corner, models: &Path, netlist: &Path, run_root: &Path) -> Result<Job> {
    let label = format!("{}/{}/power", spec.cell, corner.name);
    let vdd = corner.vdd;
    let load = spec.loads[CONSTRAINT_LOAD];
    let fast = deck::ramp(FAST_TRANSITION);
    let mut deck = prelude(spec, corner, models, netlist, &label)?;
    let mut expected = Vec::new();
    writeln!(deck, "alter cload = {:e}", load * 1e-12).unwrap();

    // Enable edges, D held at Q
    for index in spec.grid.transitions() {
        for held in [false, true] {
            let level = if held { vdd } else { 0.0 };
            let edges = InputEdges { ramp: deck::ramp(TRANSITIONS[index]), fast, settle: settle(load) };
            let suffix = format!("{}_{}", if held { 1 } else { 0 }, index);
            writeln!(deck, "\n* enable {}", suffix).unwrap();
            deck.push_str(&ngspice::mark(&format!("enable {}", suffix)));
            writeln!(deck, "alter @vclk[pwl] = {}", pwl(&edges.toggle(vdd))).unwrap();
            writeln!(deck, "alter @vd[pwl] = {}", pwl(&[(0.0, level), (1.0, level)])).unwrap();
            deck.push_str(&transient(step(edges.ramp.min(fast), load), edges.stop()));
            for edge in [Edge::Rise, Edge::Fall] {
                let (from, to) = edges.window(edge);
                let edge_suffix = format!("{}_{}", edge.word(), suffix);
                deck.push_str(&energy_measures("enable", &edge_suffix, "vclk", from, to, &mut expected));
                if spec.enable_bar.is_some() {
                    let name = format!("enable_inputbar_{}", edge_suffix);
                    deck.push_str(&deck::measure_charge(&name, "vclkb", from, to));
                    expected.push(name);
                }
            }
            deck.push_str(&level_measure(&format!("enable_q_{}", suffix), edges.stop() - 1e-12, &mut expected));
            deck.push_str("destroy all\n");
        }
    }

    // D edges, latch closed on Q low
    for index in spec.grid.transitions() {
        let edges = InputEdges { ramp: deck::ramp(TRANSITIONS[index]), fast, settle: settle(load) };
        let (rise, _) = edges.window(Edge::Rise);
        let (fall, _) = edges.window(Edge::Fall);
        let data = [(0.0, 0.0), (rise, 0.0), (rise + edges.ramp, vdd), (fall, vdd), (fall + edges.ramp, 0.0), (edges.stop() + 1e-9, 0.0)];
        writeln!(deck, "\n* data {}", index).unwrap();
        deck.push_str(&ngspice::mark(&format!("data {}", index)));
        writeln!(deck, "alter @vclk[pwl] = {}", pwl(&edges.closed(vdd))).unwrap();
        writeln!(deck, "alter @vd[pwl] = {}", pwl(&data)).unwrap();
        deck.push_str(&transient(step(edges.ramp.min(fast), load), edges.stop()));
        for edge in [Edge::Rise, Edge::Fall] {
            let (from, to) = edges.window(edge);
            deck.push_str(&energy_measures("data", &format!("{}_{}", edge.word(), index), "vd", from, to, &mut expected));
        }
        deck.push_str(&level_measure(&format!("data_q_{}", index), edges.stop() - 1e-12, &mut expected));
        deck.push_str("destroy all\n");
    }

    // Leakage states, Q set through the open latch before it closes
    let closing = START;
    let moved = closing + fast + QUIET;
    let stop = moved + fast + LEAKAGE_TIMES[LEAKAGE_TIMES.len() - 1] + 1e-9;
    for state in STATES {
        let (enable, data, output) = state;
        let at = |value: bool| if value { vdd } else { 0.0 };
        let name = state_name(state);
        let clock_points = [(0.0, vdd), (closing, vdd), (closing + fast, at(enable)), (stop, at(enable))];
        let data_points = [(0.0, at(output)), (moved, at(output)), (moved + fast, at(data)), (stop, at(data))];
        for (k, time) in LEAKAGE_TIMES.iter().enumerate() {
            let (from, to) = (moved + fast + time / 2.0, moved + fast + time);
            writeln!(deck, "\n* leakage {} after {} s", name, time).unwrap();
            deck.push_str(&ngspice::mark(&format!("leakage {} after {} s", name, time)));
            writeln!(deck, "alter @vclk[pwl] = {}", pwl(&clock_points)).unwrap();
            writeln!(deck, "alter @vd[pwl] = {}", pwl(&data_points)).unwrap();
            writeln!(deck, "tran {:e} {:e} 0 {:e}", SEARCH_STEP, to + 1e-9, time / 50.0).unwrap();
            let mut sources = vec![("supply", "vpwr"), ("bulk", "vpb"), ("clock", "vclk"), ("data", "vd")];
            if spec.enable_bar.is_some() {
                sources.push(("clockbar", "vclkb"));
            }
            for (kind, source) in sources {
                let measure = format!("leak_{}_{}_{}", kind, name, k);
                writeln!(deck, "meas tran {} avg i({}) from={:e} to={:e}", measure, source, from, to).unwrap();
                expected.push(measure);
            }
            deck.push_str(&level_measure(&format!("leak_q_{}_{}", name, k), to, &mut expected));
            deck.push_str("destroy all\n");
        }
    }
    Ok(finish(label, run_root, deck, expected))
}

// ------------------------------------------------------------------
// Jobs and tables
// ------------------------------------------------------------------

fn job_count(spec: &LatchSpec) -> usize {
    spec.grid.transitions().len() + spec.grid.constraints().len() + 1
}

/// Every ngspice job of a latch at a corner
pub fn latch_jobs(spec: &LatchSpec, corner: &Corner, models: &Path, netlist: &Path, run_root: &Path) -> Result<Vec<Job>> {
    check_spec(spec)?;
    let mut jobs = Vec::new();
    for row in spec.grid.transitions() {
        jobs.push(delay_job(spec, corner, models, netlist, run_root, row)?);
    }
    for clock in spec.grid.constraints() {
        jobs.push(constraint_job(spec, corner, models, netlist, run_root, clock)?);
    }
    jobs.push(power_job(spec, corner, models, netlist, run_root)?);
    Ok(jobs)
}

/// Cell data and the entries for `[models] differs`
pub fn latch_data(spec: &LatchSpec, corner: &Corner, measures: &[Measures]) -> Result<(CellData, Vec<String>)> {
    check_spec(spec)?;
    let what = format!("{}/{}", spec.cell, corner.name);
    let vdd = corner.vdd;
    if measures.len() != job_count(spec) {
        fail!("{}: {} job results for {} jobs", what, measures.len(), job_count(spec));
    }
    let mut all = Measures::new();
    for found in measures {
        for (name, value) in found {
            if all.insert(name.clone(), *value).is_some() {
                fail!("{}: measure {} comes from two jobs", what, name);
            }
        }
    }
    let get = |name: String| -> Result<f64> {
        match all.get(&name) {
            Some(value) => Ok(*value),
            None => fail!("{}: no measure {}", what, name),
        }
    };
    let rows = spec.grid.transitions();
    let columns = spec.grid.loads();
    let constraints = spec.grid.constraints();
    let row_index: Vec<f64> = rows.iter().map(|&i| TRANSITIONS[i]).collect();
    let column_index: Vec<f64> = columns.iter().map(|&j| spec.loads[j]).collect();
    let constraint_index: Vec<f64> = constraints.iter().map(|&i| CONSTRAINT_TRANSITIONS[i]).collect();
    let load = spec.loads[CONSTRAINT_LOAD];
    let fast = deck::ramp(FAST_TRANSITION);

    // Q starts each enable point on the opposite rail
    for &i in &rows {
        for &j in &columns {
            for edge in [Edge::Rise, Edge::Fall] {
                let suffix = format!("{}_{}_{}", edge.word(), i, j);
                let before = get(format!("pq_before_{}", suffix))?;
                near_rail(before, edge == Edge::Fall, vdd, &format!("{} Q before the opening of {}", what, suffix))?;
            }
        }
    }

    // Delay, slew and energy tables of both arcs
    let grid = |prefix: &str, kind: &str, edge: Edge| -> Result<Table> {
        let mut values = Vec::new();
        for &i in &rows {
            let mut row = Vec::new();
            for &j in &columns {
                let ramp = deck::ramp(TRANSITIONS[i]);
                let suffix = format!("{}_{}_{}", edge.word(), i, j);
                let value = match kind {
                    "energy" => {
                        let (from, to) = if prefix == "dq" {
                            RiseFallPoint { ramp, settle: settle(spec.loads[j]) }.window(edge)
                        } else {
                            EnablePoint { ramp, fast, settle: settle(spec.loads[j]) }.window(edge)
                        };
                        let load_energy = if edge == Edge::Rise { spec.loads[j] * 1e-12 * vdd * vdd } else { 0.0 };
                        (energy(&get, prefix, &suffix, to - from, vdd)? - load_energy) * 1e12
                    }
                    _ => get(format!("{}_{}_{}", prefix, kind, suffix))? * 1e9,
                };
                row.push(value);
            }
            values.push(row);
        }
        Ok(Table { index_1: row_index.clone(), index_2: column_index.clone(), values })
    };
    let arc = |prefix: &str, related: &str, timing_type: TimingType, sense: Sense| -> Result<(Timing, InternalPower)> {
        let timing = Timing {
            related_pin: related.to_string(),
            timing_type,
            sense: Some(sense),
            when: None,
            cell_rise: Some(grid(prefix, "delay", Edge::Rise)?),
            cell_fall: Some(grid(prefix, "delay", Edge::Fall)?),
            rise_transition: Some(grid(prefix, "slew", Edge::Rise)?),
            fall_transition: Some(grid(prefix, "slew", Edge::Fall)?),
            rise_constraint: None,
            fall_constraint: None,
        };
        let power = InternalPower {
            related_pin: Some(related.to_string()),
            rise_power: grid(prefix, "energy", Edge::Rise)?,
            fall_power: grid(prefix, "energy", Edge::Fall)?,
        };
        Ok((timing, power))
    };
    let (data_arc, data_arc_power) = arc("dq", &spec.data, TimingType::Combinational, Sense::PositiveUnate)?;
    let (enable_arc, enable_arc_power) = arc("pq", &spec.enable, TimingType::RisingEdge, Sense::NonUnate)?;

    // Setup and hold against the closing edge
    let mut entries = Vec::new();
    let reach = |data: usize, clock: usize| {
        ConstraintTrial::new(deck::ramp(CONSTRAINT_TRANSITIONS[data]), deck::ramp(CONSTRAINT_TRANSITIONS[clock]), load).reach_ps()
    };
    let checks = [Check::Setup, Check::Hold].map(|check| (check.word(), check.timing_type()));
    let data_timing = constraint_timings(&all, &what, &spec.data, &spec.enable, checks, &constraints, &reach, &mut entries)?;

    // Shortest high pulse, wider Q edge
    let mut widths = Vec::new();
    for &clock in &constraints {
        let trial = WidthTrial::new(Width::High, deck::ramp(CONSTRAINT_TRANSITIONS[clock]), load);
        let description = format!("min_pulse_width {} rise {}", spec.enable, CONSTRAINT_TRANSITIONS[clock]);
        let mut widest = f64::MIN;
        for edge in [Edge::Rise, Edge::Fall] {
            let entry = width_entry(Width::High, edge, clock);
            let found = boundary(&all, &entry, &format!("{} {} Q {}", what, description, edge.word()), 0.0, trial.reach_ps())?;
            widest = widest.max(found);
        }
        widths.push(guard::guarded(widest) / 1000.0);
        entries.push((description, widest));
    }
    let width_timing = Timing {
        related_pin: spec.enable.clone(),
        timing_type: TimingType::MinPulseWidth,
        sense: None,
        when: None,
        cell_rise: None,
        cell_fall: None,
        rise_transition: None,
        fall_transition: None,
        rise_constraint: Some(one_row(constraint_index.clone(), widths)),
        fall_constraint: None,
    };

    // Input energy and capacitance. The enable pair draws its energy once, so each pin of
    // a complementary pair carries half of it, indexed by its own edge.
    let share = if spec.enable_bar.is_some() { 0.5 } else { 1.0 };
    let mut enable_energy = [Vec::new(), Vec::new()];
    let mut data_energy = [Vec::new(), Vec::new()];
    let mut enable_charge = [0.0_f64; 2];
    let mut bar_charge = [0.0_f64; 2];
    let mut data_charge = [0.0_f64; 2];
    for &index in &rows {
        let edges = InputEdges { ramp: deck::ramp(TRANSITIONS[index]), fast, settle: settle(load) };
        for (side, edge) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
            let (from, to) = edges.window(edge);
            let mut sum = 0.0;
            for held in [0, 1] {
                let suffix = format!("{}_{}_{}", edge.word(), held, index);
                near_rail(get(format!("enable_q_{}_{}", held, index))?, held == 1, vdd, &format!("{} enable energy", what))?;
                sum += energy(&get, "enable", &suffix, to - from, vdd)?;
                if index == MIDDLE {
                    enable_charge[side] = enable_charge[side].max(get(format!("enable_input_{}", suffix))?.abs() / vdd * 1e12);
                    if spec.enable_bar.is_some() {
                        // The complement rises while the enable falls
                        let charge = get(format!("enable_inputbar_{}", suffix))?.abs() / vdd * 1e12;
                        bar_charge[1 - side] = bar_charge[1 - side].max(charge);
                    }
                }
            }
            enable_energy[side].push(share * sum / 2.0 * 1e12);
            let suffix = format!("{}_{}", edge.word(), index);
            near_rail(get(format!("data_q_{}", index))?, false, vdd, &format!("{} data energy", what))?;
            data_energy[side].push(energy(&get, "data", &suffix, to - from, vdd)? * 1e12);
            if index == MIDDLE {
                let open = get(format!("dq_input_{}_{}_{}", edge.word(), MIDDLE, MIDDLE))?.abs() / vdd * 1e12;
                data_charge[side] = (get(format!("data_input_{}", suffix))?.abs() / vdd * 1e12).max(open);
            }
        }
    }
    let [enable_rise, enable_fall] = enable_energy;
    let [data_rise, data_fall] = data_energy;
    let power = |rise: Vec<f64>, fall: Vec<f64>| InternalPower {
        related_pin: None,
        rise_power: one_row(row_index.clone(), rise),
        fall_power: one_row(row_index.clone(), fall),
    };

    // Leakage while Q holds
    let mut leakage = Vec::new();
    for state in STATES {
        let name = state_name(state);
        let at = |value: bool| if value { vdd } else { 0.0 };
        let mut least: Option<f64> = None;
        for k in 0..LEAKAGE_TIMES.len() {
            let level = get(format!("leak_q_{}_{}", name, k))?;
            if k == 0 {
                near_rail(level, state.2, vdd, &format!("{} leakage state {} after {} s", what, name, LEAKAGE_TIMES[0]))?;
            } else if near_rail(level, state.2, vdd, "").is_err() {
                break;
            }
            let mut current = vdd * get(format!("leak_supply_{}_{}", name, k))?
                + vdd * get(format!("leak_bulk_{}_{}", name, k))?
                + at(state.0) * get(format!("leak_clock_{}_{}", name, k))?
                + at(state.1) * get(format!("leak_data_{}_{}", name, k))?;
            if spec.enable_bar.is_some() {
                current += at(!state.0) * get(format!("leak_clockbar_{}_{}", name, k))?;
            }
            let power = -current * 1e9;
            least = Some(least.map_or(power, |value: f64| value.min(power)));
        }
        match least {
            Some(value) => leakage.push(Leakage { when: state_when(spec, state), value }),
            None => fail!("{}: leakage state {} has no value", what, name),
        }
    }

    // Pins and register
    let input = |name: &str, clock: bool, charge: [f64; 2], timing: Vec<Timing>, power: InternalPower| PinData {
        name: name.to_string(),
        direction: PinDirection::Input,
        clock,
        capacitance: Some((charge[0] + charge[1]) / 2.0),
        rise_capacitance: Some(charge[0]),
        fall_capacitance: Some(charge[1]),
        function: None,
        max_capacitance: None,
        pulse_clock: None,
        timing,
        power: vec![power],
    };
    let mut pins = vec![
        input(&spec.data, false, data_charge, data_timing, power(data_rise, data_fall)),
        input(&spec.enable, true, enable_charge, vec![width_timing], power(enable_rise.clone(), enable_fall.clone())),
    ];
    if let Some(bar) = &spec.enable_bar {
        pins.push(input(bar, true, bar_charge, Vec::new(), power(enable_fall, enable_rise)));
    }
    pins.push(PinData {
        name: spec.output.clone(),
        direction: PinDirection::Output,
        clock: false,
        capacitance: None,
        rise_capacitance: None,
        fall_capacitance: None,
        function: Some("IQ".to_string()),
        max_capacitance: Some(spec.max_capacitance),
        pulse_clock: None,
        timing: vec![data_arc, enable_arc],
        power: vec![data_arc_power, enable_arc_power],
    });
    let register = Register {
        storage: Storage::Latch,
        state: "IQ".to_string(),
        state_inverted: "IQN".to_string(),
        clocked_on: spec.enable.clone(),
        next_state: spec.data.clone(),
        clear: None,
    };
    let cell = CellData { name: spec.cell.clone(), area: spec.area, pins, leakage, register: Some(register) };
    Ok((cell, differs(&entries)))
}

#[cfg(test)]
mod tests {
    use super::super::sequential::LOADS_DFXTP_1;
    use super::*;
    use std::path::PathBuf;

    fn spec(cell: &str) -> LatchSpec {
        crate::characterise::latch_spec(cell, "P", Some("PB"), 3.68, Grid::Reduced)
    }

    fn tt() -> Corner {
        Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 }
    }

    /// Netlist without devices
    fn netlist(cell: &str, ports: &str) -> PathBuf {
        let dir = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/runs/latch/unit");
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join(format!("{}.spice", cell));
        std::fs::write(&path, format!(".subckt {} {}\n.ends\n", cell, ports)).unwrap();
        path
    }

    fn jobs(cell: &str) -> Vec<Job> {
        let path = netlist(cell, "D P PB VGND VNB VPB VPWR Q");
        let root = path.parent().unwrap().join("runs");
        latch_jobs(&spec(cell), &tt(), Path::new("/models/sky130.lib.spice"), &path, &root).unwrap()
    }

    /// Plausible measures of every job
    fn measures(jobs: &[Job]) -> Vec<Measures> {
        jobs.iter()
            .map(|job| {
                job.expected
                    .iter()
                    .map(|name| {
                        let value = if name.ends_with("_high_passes") || name.ends_with("_low_fails") {
                            1.0
                        } else if name.ends_with("_span") {
                            0.4
                        } else if name.starts_with("setup_") || name.starts_with("width_") {
                            40.0
                        } else if name.starts_with("hold_") {
                            -25.0
                        } else if name.starts_with("pq_before_fall") || name.starts_with("enable_q_1") || (name.starts_with("leak_q_") && name.contains("q1_")) {
                            1.8
                        } else if name.contains("_q_") || name.starts_with("pq_before") {
                            0.0
                        } else if name.contains("delay") || name.starts_with("tcq_") || name.starts_with("tdq_") {
                            2e-10
                        } else if name.contains("slew") {
                            5e-11
                        } else if name.contains("settled") || name.starts_with("leak_") {
                            -2e-9
                        } else {
                            -1e-14
                        };
                        (name.clone(), value)
                    })
                    .collect()
            })
            .collect()
    }

    /// Sets a measure in the one job that expects it
    fn set(found: &mut [Measures], name: &str, value: f64) {
        let mut owners = found.iter_mut().filter(|measures| measures.contains_key(name));
        let owner = owners.next().unwrap_or_else(|| panic!("no job measures {}", name));
        owner.insert(name.to_string(), value);
        assert!(owners.next().is_none(), "two jobs measure {}", name);
    }

    fn pin<'a>(cell: &'a CellData, name: &str) -> &'a PinData {
        cell.pins.iter().find(|pin| pin.name == name).unwrap()
    }

    #[test]
    fn reduced_grid_has_a_delay_a_constraint_and_a_power_job() {
        let jobs = jobs("unitlatch_a");
        let labels: Vec<&str> = jobs.iter().map(|job| job.label.as_str()).collect();
        assert_eq!(
            labels,
            [
                "unitlatch_a/tt_025C_1v80/delay_3",
                "unitlatch_a/tt_025C_1v80/constraints_0",
                "unitlatch_a/tt_025C_1v80/power"
            ]
        );
        for job in &jobs {
            assert!(job.deck.ends_with(".endc\n.end\n"), "{}", job.label);
            for line in job.deck.lines().filter(|line| line.trim_start().starts_with("let ") || line.trim_start().starts_with("if ")) {
                assert!(!line.contains('>') && !line.contains('<'), "{}: {}", job.label, line);
            }
        }
    }

    #[test]
    fn complement_is_the_enable_inverted_on_pb() {
        let jobs = jobs("unitlatch_b");
        let deck = &jobs[0].deck;
        assert!(deck.contains("vclk clk 0 pwl(0 0 1e-9 0)\nbclkb clkb_drive 0 v = 1.8 - v(clk)\nvclkb clkb clkb_drive 0\n"), "{}", deck);
        assert!(deck.contains("xdut d clk clkb vgnd vnb vpb vpwr q unitlatch_b\n"), "{}", deck);

        // Without a complement there is no second source
        let path = netlist("unitlatch_c", "D GATE VGND VNB VPB VPWR Q");
        let kit = crate::characterise::latch_spec("unitlatch_c", "GATE", None, 15.0, Grid::Middle);
        let jobs = latch_jobs(&kit, &tt(), Path::new("/models"), &path, Path::new("/runs")).unwrap();
        assert!(!jobs[0].deck.contains("clkb"));
        assert!(jobs[0].deck.contains("xdut d clk vgnd vnb vpb vpwr q unitlatch_c\n"));
    }

    #[test]
    fn setup_moves_d_before_the_closing_edge_and_hold_after_it() {
        let jobs = jobs("unitlatch_d");
        let deck = &jobs[1].deck;
        let start = deck.find("echo \"adslice point hold_rise_0_0\"").unwrap();
        let (setup, hold) = (&deck[..start], &deck[start..]);
        let trial = ConstraintTrial::new(deck::ramp(0.01), deck::ramp(0.01), LOADS_DFXTP_1[CONSTRAINT_LOAD]);
        assert!(setup.contains(&format!("let dwave[2] = {:e} - x * 1e-12 - ", trial.middle())), "{}", setup);
        assert!(hold.contains(&format!("let dwave[2] = {:e} + x * 1e-12 - ", trial.middle())), "{}", hold);

        // The enable falls at the tested edge and stays low
        let clock = format!("alter @vclk[pwl] = {}", pwl(&trial.clock(1.8)));
        assert!(setup.contains(&clock) && hold.contains(&clock));
        assert!(trial.clock(1.8)[0].1 == 1.8 && trial.clock(1.8)[3].1 == 0.0);

        // Setup by the delay rule from D, hold by Q staying near its rail
        assert!(setup.contains(&format!("let check = {:e} - x * 1e-12 + 1.1 * tdq\n", trial.middle())), "{}", setup);
        assert!(setup.contains("let pass = (qend_setup_rise_0_0 gt 1.62) and (qmid_setup_rise_0_0 gt 0.9)\n"));
        assert!(hold.contains("meas tran qpeak_hold_rise_0_0 max v(q) from="), "{}", hold);
        assert!(hold.contains("let pass = qpeak_hold_rise_0_0 lt 0.18\n"));
        assert!(hold.contains("let pass = qpeak_hold_fall_0_0 gt 1.62\n"));
    }

    #[test]
    fn enable_to_q_is_timed_from_the_opening_edge() {
        let point = EnablePoint { ramp: deck::ramp(0.1), fast: deck::ramp(0.01), settle: 1.5e-9 };
        let clock = point.clock(1.8);
        let data = point.data(1.8);
        for edge in [Edge::Rise, Edge::Fall] {
            let opening = point.opening(edge);
            let at = clock.iter().position(|&(time, _)| time == opening).unwrap();
            assert_eq!((clock[at].1, clock[at + 1].1), (0.0, 1.8), "{:?}", edge);
            assert!((clock[at + 1].0 - clock[at].0 - point.ramp).abs() < 1e-18);

            // D has moved to its new level while the latch was closed
            let last_closing = clock[..at].iter().rev().find(|&&(_, level)| level == 1.8).unwrap().0;
            let moved = data.iter().filter(|&&(time, _)| time < opening).last().unwrap();
            assert!(moved.0 > last_closing + QUIET && moved.0 < opening, "{:?}", edge);
            assert_eq!(moved.1, if edge == Edge::Rise { 1.8 } else { 0.0 });
        }
        let jobs = jobs("unitlatch_e");
        assert!(jobs[0].deck.contains("meas tran pq_delay_rise_3_0 trig v(clk) val=0.9 rise=1 td="), "{}", jobs[0].deck);
        assert!(jobs[0].deck.contains("meas tran dq_delay_fall_3_0 trig v(d) val=0.9 fall=1 td="));
    }

    #[test]
    fn cell_has_latch_pins_and_guarded_tables() {
        let jobs = jobs("unitlatch_f");
        let (cell, differs) = latch_data(&spec("unitlatch_f"), &tt(), &measures(&jobs)).unwrap();
        assert!(differs.is_empty(), "{:?}", differs);
        crate::characterise::liberty::check_cell(&cell).unwrap();
        let names: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["D", "P", "PB", "Q"]);
        assert!(pin(&cell, "P").clock && pin(&cell, "PB").clock && !pin(&cell, "D").clock);
        let register = cell.register.as_ref().unwrap();
        assert_eq!((register.storage, register.clocked_on.as_str(), register.next_state.as_str()), (Storage::Latch, "P", "D"));
        assert_eq!(cell.leakage.len(), 6);
        assert!(cell.leakage.iter().any(|state| state.when == "D&!P&PB&!IQ"));

        // 40 ps boundaries become 44 ps, -25 ps become -22.5 ps
        let data = pin(&cell, "D");
        assert_eq!((data.timing[0].timing_type, data.timing[1].timing_type), (TimingType::SetupFalling, TimingType::HoldFalling));
        assert!((data.timing[0].rise_constraint.as_ref().unwrap().values[0][0] - 0.044).abs() < 1e-12);
        assert!((data.timing[1].fall_constraint.as_ref().unwrap().values[0][0] + 0.0225).abs() < 1e-12);
        let width = &pin(&cell, "P").timing[0];
        assert_eq!(width.timing_type, TimingType::MinPulseWidth);
        assert!(width.fall_constraint.is_none());

        // Q from D and from the enable
        let q = pin(&cell, "Q");
        assert_eq!((q.timing[0].related_pin.as_str(), q.timing[0].timing_type), ("D", TimingType::Combinational));
        assert_eq!((q.timing[1].related_pin.as_str(), q.timing[1].timing_type), ("P", TimingType::RisingEdge));
        assert_eq!(q.timing[0].sense, Some(Sense::PositiveUnate));
    }

    #[test]
    fn pulse_width_takes_the_wider_q_edge_in_either_order() {
        let jobs = jobs("unitlatch_g");
        for (first, second) in [(40.0, 60.0), (60.0, 40.0)] {
            let mut found = measures(&jobs);
            set(&mut found, "width_high_rise_0", first);
            set(&mut found, "width_high_fall_0", second);
            let (cell, _) = latch_data(&spec("unitlatch_g"), &tt(), &found).unwrap();
            let value = pin(&cell, "P").timing[0].rise_constraint.as_ref().unwrap().values[0][0];
            assert!((value - 0.066).abs() < 1e-12, "{} ns for {} and {} ps", value, first, second);
        }
    }

    #[test]
    fn data_capacitance_takes_the_larger_of_open_and_closed_in_either_order() {
        let jobs = jobs("unitlatch_h");
        for (open, closed) in [(0.002, 0.003), (0.003, 0.002)] {
            let mut found = measures(&jobs);
            set(&mut found, "dq_input_rise_3_3", -open * 1.8e-12);
            set(&mut found, "data_input_rise_3", -closed * 1.8e-12);
            set(&mut found, "dq_input_fall_3_3", 0.001 * 1.8e-12);
            set(&mut found, "data_input_fall_3", 0.0015 * 1.8e-12);
            let (cell, _) = latch_data(&spec("unitlatch_h"), &tt(), &found).unwrap();
            let data = pin(&cell, "D");
            assert!((data.rise_capacitance.unwrap() - 0.003).abs() < 1e-12, "{:?}", data.rise_capacitance);
            assert!((data.fall_capacitance.unwrap() - 0.0015).abs() < 1e-12, "{:?}", data.fall_capacitance);
        }
    }

    #[test]
    fn enable_capacitance_takes_the_larger_held_state_and_pb_rises_as_p_falls() {
        let jobs = jobs("unitlatch_i");
        for (low, high) in [(0, 1), (1, 0)] {
            let mut found = measures(&jobs);
            set(&mut found, &format!("enable_input_rise_{}_3", low), -3.6e-15);
            set(&mut found, &format!("enable_input_rise_{}_3", high), -5.4e-15);
            set(&mut found, &format!("enable_input_fall_{}_3", low), 2.7e-15);
            set(&mut found, &format!("enable_input_fall_{}_3", high), 1.8e-15);
            set(&mut found, &format!("enable_inputbar_fall_{}_3", low), -7.2e-15);
            set(&mut found, &format!("enable_inputbar_fall_{}_3", high), -6.3e-15);
            set(&mut found, &format!("enable_inputbar_rise_{}_3", low), 0.9e-15);
            set(&mut found, &format!("enable_inputbar_rise_{}_3", high), 0.45e-15);
            let (cell, _) = latch_data(&spec("unitlatch_i"), &tt(), &found).unwrap();
            let enable = pin(&cell, "P");
            assert!((enable.rise_capacitance.unwrap() - 0.003).abs() < 1e-12, "{:?}", enable.rise_capacitance);
            assert!((enable.fall_capacitance.unwrap() - 0.0015).abs() < 1e-12, "{:?}", enable.fall_capacitance);
            let bar = pin(&cell, "PB");
            assert!((bar.rise_capacitance.unwrap() - 0.004).abs() < 1e-12, "{:?}", bar.rise_capacitance);
            assert!((bar.fall_capacitance.unwrap() - 0.0005).abs() < 1e-12, "{:?}", bar.fall_capacitance);
        }
    }

    #[test]
    fn complementary_pins_share_the_pair_energy_by_their_own_edge() {
        let jobs = jobs("unitlatch_j");
        let mut found = measures(&jobs);

        // The pair draws 10 fC on P rising and 4 fC on P falling, nothing settled
        for held in [0, 1] {
            for (edge, charge) in [("rise", 10e-15), ("fall", 4e-15)] {
                set(&mut found, &format!("enable_supply_{}_{}_3", edge, held), -charge);
                for kind in ["bulk", "settled", "settledbulk"] {
                    set(&mut found, &format!("enable_{}_{}_{}_3", kind, edge, held), 0.0);
                }
            }
        }
        let (cell, _) = latch_data(&spec("unitlatch_j"), &tt(), &found).unwrap();
        let enable = &pin(&cell, "P").power[0];
        let bar = &pin(&cell, "PB").power[0];
        let pj = |charge: f64| charge * 1.8 * 1e12 / 2.0;
        assert!((enable.rise_power.values[0][0] - pj(10e-15)).abs() < 1e-12, "{:?}", enable.rise_power);
        assert!((enable.fall_power.values[0][0] - pj(4e-15)).abs() < 1e-12, "{:?}", enable.fall_power);
        assert!((bar.rise_power.values[0][0] - pj(4e-15)).abs() < 1e-12, "{:?}", bar.rise_power);
        assert!((bar.fall_power.values[0][0] - pj(10e-15)).abs() < 1e-12, "{:?}", bar.fall_power);
    }

    #[test]
    fn q_on_the_wrong_rail_before_an_opening_fails() {
        let jobs = jobs("unitlatch_k");
        let mut found = measures(&jobs);
        set(&mut found, "pq_before_rise_3_0", 0.19);
        let err = latch_data(&spec("unitlatch_k"), &tt(), &found).unwrap_err();
        assert!(err.0.contains("Q before the opening of rise_3_0"), "{}", err);
        set(&mut found, "pq_before_rise_3_0", 0.17);
        assert!(latch_data(&spec("unitlatch_k"), &tt(), &found).is_ok());
    }

    #[test]
    fn missing_or_unbracketed_measures_fail() {
        let jobs = jobs("unitlatch_l");
        let mut found = measures(&jobs);
        found[0].remove("dq_delay_rise_3_3");
        let err = latch_data(&spec("unitlatch_l"), &tt(), &found).unwrap_err();
        assert!(err.0.contains("no measure dq_delay_rise_3_3"), "{}", err);

        let mut found = measures(&jobs);
        set(&mut found, "hold_fall_0_0_low_fails", 0.0);
        let err = latch_data(&spec("unitlatch_l"), &tt(), &found).unwrap_err();
        assert!(err.0.contains("hold_falling D fall 0.01/0.01: the cell already passes"), "{}", err);

        let mut found = measures(&jobs);
        found.pop();
        let err = latch_data(&spec("unitlatch_l"), &tt(), &found).unwrap_err();
        assert!(err.0.contains("2 job results for 3 jobs"), "{}", err);
    }

    #[test]
    fn loads_beyond_max_capacitance_and_unknown_ports_are_refused() {
        let mut latch = spec("unitlatch_m");
        latch.max_capacitance = latch.loads[6] * 0.99;
        let path = netlist("unitlatch_m", "D P PB VGND VNB VPB VPWR Q");
        let err = latch_jobs(&latch, &tt(), Path::new("/models"), &path, Path::new("/runs")).unwrap_err();
        assert!(err.0.contains("above max_capacitance"), "{}", err);
        let path = netlist("unitlatch_n", "D P PB SLEEP VGND VNB VPB VPWR Q");
        let err = latch_jobs(&spec("unitlatch_n"), &tt(), Path::new("/models"), &path, Path::new("/runs")).unwrap_err();
        assert!(err.0.contains("port SLEEP has no level"), "{}", err);
        let path = netlist("unitlatch_o", "D P VGND VNB VPB VPWR Q");
        let err = latch_jobs(&spec("unitlatch_o"), &tt(), Path::new("/models"), &path, Path::new("/runs")).unwrap_err();
        assert!(err.0.contains("PB is no port of unitlatch_o"), "{}", err);
    }
}
