// ------------------------------------------------------------------
// sequential.rs    Flip-flop timing, constraints and power
// ------------------------------------------------------------------

use super::arcs::{self, MIDDLE, TRANSITIONS};
use super::deck::{self, volts, Edge};
use super::guard;
use super::model::*;
use super::ngspice::{self, Job, Measures};
use crate::{fail, Result};
use std::fmt::Write;
use std::path::Path;

/// Constraint and pulse width transitions (ns)
pub const CONSTRAINT_TRANSITIONS: [f64; 3] = [0.01, 0.5, 1.5];

/// Loads of the kit's dfxtp_1 (pF)
pub const LOADS_DFXTP_1: [f64; 7] = [0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058];

/// Load of constraints and input power
pub const CONSTRAINT_LOAD: usize = 1;

/// Q must pass 50% by the clock's 50% time plus this many settled CLK to Q delays, so
/// that a constraint near its boundary leaves CLK to Q close to its table value.
pub const DELAY_FACTOR: f64 = 1.1;

/// Largest distance of Q from its rail
pub const RAIL_SHARE: f64 = 0.1;

/// Bisection step bound
pub const STEP_LIMIT: usize = 64;

// Timeline of every deck (s)
pub(crate) const START: f64 = 0.2e-9;
const GAP: f64 = 0.2e-9;
pub(crate) const MARGIN: f64 = 1.0e-9;
const SETTLE: f64 = 1.5e-9;
const SETTLE_PER_PF: f64 = 60e-9;
const FIRST_HIGH: f64 = 1.0e-9;

/// Times after setting a state at which leakage is averaged since the time's half, each
/// in its own transient whose longest step is a fiftieth of it. A source's current rings
/// at a point that follows a long step. A latch node that a pass gate left a threshold
/// short of its rail creeps on for microseconds, so the latest time settles to the
/// operating point. A dynamic node without a keeper drifts instead, and drives a crowbar
/// current before Q is lost, so a state's leakage is the least of the times at which Q
/// still holds.
pub(crate) const LEAKAGE_TIMES: [f64; 4] = [1e-6, 1e-5, 1e-4, 1e-3];

/// Time step of a search's trials, whose steps are at most five times as long. Only Q's
/// level at two times counts there, and the boundary moves by less than 0.5 ps against a
/// step as fine as the delay grid's, in a quarter of the time.
pub(crate) const SEARCH_STEP: f64 = 1e-12;

/// Fast edge of D and of the first capture
pub(crate) const FAST_TRANSITION: f64 = 0.01;

/// Table sizes of a run
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Grid {
    /// 7x7 delay and power tables, 3x3 constraint tables, 3 pulse widths
    Full,
    /// Middle CLK row at three loads, fastest constraints only
    Reduced,
    /// The middle of every table alone, for a kit cell beside which a datasheet sets ours
    Middle,
}

impl Grid {
    /// Delay and input power rows
    pub fn transitions(self) -> Vec<usize> {
        match self {
            Grid::Full => (0..TRANSITIONS.len()).collect(),
            Grid::Reduced | Grid::Middle => vec![MIDDLE],
        }
    }

    /// Delay columns
    pub fn loads(self) -> Vec<usize> {
        match self {
            Grid::Full => (0..7).collect(),
            Grid::Reduced => vec![0, MIDDLE, 6],
            Grid::Middle => vec![MIDDLE],
        }
    }

    /// Constraint and pulse width entries
    pub fn constraints(self) -> Vec<usize> {
        match self {
            Grid::Full => (0..CONSTRAINT_TRANSITIONS.len()).collect(),
            Grid::Reduced => vec![0],
            Grid::Middle => vec![CONSTRAINT_TRANSITIONS.len() / 2],
        }
    }
}

/// A positive-edge D flip-flop
#[derive(Clone, Debug)]
pub struct FlopSpec {
    pub cell: String,
    pub clock: String,
    pub data: String,
    pub output: String,
    /// Active-low asynchronous clear
    pub reset: Option<String>,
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
            Check::Setup => TimingType::SetupRising,
            Check::Hold => TimingType::HoldRising,
        }
    }

    /// Q edge at the tested clock edge
    fn output_edge(self, data: Edge) -> Edge {
        match self {
            Check::Setup => data,
            Check::Hold => data.opposite(),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(crate) enum Width {
    High,
    Low,
}

impl Width {
    fn word(self) -> &'static str {
        match self {
            Width::High => "high",
            Width::Low => "low",
        }
    }
}

pub(crate) fn level(edge: Edge, vdd: f64) -> (f64, f64) {
    match edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    }
}

/// Control-language pass test
pub(crate) fn criterion(edge: Edge, entry: &str, vdd: f64) -> String {
    let (compare, rail) = match edge {
        Edge::Rise => ("gt", vdd * (1.0 - RAIL_SHARE)),
        Edge::Fall => ("lt", vdd * RAIL_SHARE),
    };
    format!(
        "let pass = (qend_{entry} {compare} {}) and (qmid_{entry} {compare} {})\n",
        volts(rail),
        volts(vdd * deck::DELAY_THRESHOLD),
        entry = entry,
        compare = compare
    )
}

pub(crate) fn settle(load_pf: f64) -> f64 {
    SETTLE + SETTLE_PER_PF * load_pf
}

pub(crate) fn first_high(load_pf: f64) -> f64 {
    FIRST_HIGH + SETTLE_PER_PF * load_pf
}

/// Time step for the fastest edge of a run. Q's own edge is fast at light loads whatever
/// the clock's ramp, so the step follows the lighter of the two.
pub(crate) fn step(ramp: f64, load_pf: f64) -> f64 {
    let output = 15e-12 + 5e-9 * load_pf;
    (ramp.min(output) / 50.0).clamp(0.2e-12, 2e-12)
}

pub(crate) fn transient(step: f64, stop: f64) -> String {
    format!("tran {:e} {:e} 0 {:e}\n", step, stop, step * 5.0)
}

/// Piecewise-linear vector literal
pub(crate) fn pwl(points: &[(f64, f64)]) -> String {
    let mut text = String::from("[");
    for (time, value) in points {
        write!(text, " {:e} {}", time, volts(*value)).unwrap();
    }
    text.push_str(" ]");
    text
}

/// Vector of waveform points
pub(crate) fn vector(name: &str, points: &[(f64, f64)]) -> String {
    let mut text = format!("let {} = vector({})\n", name, points.len() * 2);
    for (k, (time, value)) in points.iter().enumerate() {
        writeln!(text, "let {}[{}] = {:e}", name, 2 * k, time).unwrap();
        writeln!(text, "let {}[{}] = {}", name, 2 * k + 1, volts(*value)).unwrap();
    }
    text
}

pub(crate) fn delay_measure(name: &str, edge: Edge, from: f64, vdd: f64) -> String {
    let half = volts(vdd * deck::DELAY_THRESHOLD);
    format!(
        "meas tran {} trig v(clk) val={} rise=1 td={:e} targ v(q) val={} {}=1 td={:e}\n",
        name,
        half,
        from,
        half,
        edge.word(),
        from
    )
}

pub(crate) fn slew_measure(name: &str, edge: Edge, from: f64, vdd: f64) -> String {
    let (first, second) = match edge {
        Edge::Rise => (deck::SLEW_LOWER, deck::SLEW_UPPER),
        Edge::Fall => (deck::SLEW_UPPER, deck::SLEW_LOWER),
    };
    format!(
        "meas tran {} trig v(q) val={} {}=1 td={:e} targ v(q) val={} {}=1 td={:e}\n",
        name,
        volts(vdd * first),
        edge.word(),
        from,
        volts(vdd * second),
        edge.word(),
        from
    )
}

/// Window charges and settled currents
pub(crate) fn energy_measures(prefix: &str, suffix: &str, input: &str, from: f64, to: f64, expected: &mut Vec<String>) -> String {
    let names = ["supply", "bulk", "input", "settled", "settledbulk"].map(|kind| format!("{}_{}_{}", prefix, kind, suffix));
    let mut text = String::new();
    text.push_str(&deck::measure_charge(&names[0], "vpwr", from, to));
    text.push_str(&deck::measure_charge(&names[1], "vpb", from, to));
    text.push_str(&deck::measure_charge(&names[2], input, from, to));
    text.push_str(&deck::measure_current(&names[3], "vpwr", to - 10e-12));
    text.push_str(&deck::measure_current(&names[4], "vpb", to - 10e-12));
    expected.extend(names);
    text
}

pub(crate) fn level_measure(name: &str, at: f64, expected: &mut Vec<String>) -> String {
    expected.push(name.to_string());
    format!("meas tran {} find v(q) at={:e}\n", name, at)
}

/// Header, sources and cell
fn prelude(spec: &FlopSpec, corner: &Corner, models: &Path, netlist: &Path, label: &str) -> Result<String> {
    let order = arcs::ports(netlist, &spec.cell)?;
    for pin in [&spec.clock, &spec.data, &spec.output] {
        if !order.contains(pin) {
            fail!("{}: {} is no port of {} in {}", label, pin, spec.cell, netlist.display());
        }
    }
    let mut nodes = Vec::new();
    for port in &order {
        let node = match port.as_str() {
            "VPWR" | "VPB" | "VGND" | "VNB" => port.to_lowercase(),
            name if name == spec.clock => "clk".to_string(),
            name if name == spec.data => "d".to_string(),
            name if name == spec.output => "q".to_string(),
            name => fail!("{}: port {} has no level", label, name),
        };
        nodes.push(node);
    }
    let mut deck = deck::header(&format!("adslice characterise {}", label), models, netlist, corner);
    deck.push_str("vclk clk 0 pwl(0 0 1e-9 0)\n");
    deck.push_str("vd d 0 pwl(0 0 1e-9 0)\n");
    writeln!(deck, "xdut {} {}", nodes.join(" "), spec.cell).unwrap();
    deck.push_str("cload q 0 1f\n");
    deck.push_str(".control\nset num_threads=1\n");
    Ok(deck)
}

pub(crate) fn finish(label: String, run_root: &Path, mut deck: String, expected: Vec<String>) -> Job {
    deck.push_str(".endc\n.end\n");
    Job { folder: ngspice::folder(run_root, &label), label, deck, expected }
}

/// One input rising and then falling, each edge followed by its settling time
pub(crate) struct RiseFallPoint {
    pub(crate) ramp: f64,
    pub(crate) settle: f64,
}

impl RiseFallPoint {
    pub(crate) fn window(&self, edge: Edge) -> (f64, f64) {
        let length = self.ramp + self.settle;
        match edge {
            Edge::Rise => (START, START + length),
            Edge::Fall => (START + length, START + 2.0 * length),
        }
    }

    pub(crate) fn stop(&self) -> f64 {
        self.window(Edge::Fall).1
    }

    pub(crate) fn wave(&self, vdd: f64) -> Vec<(f64, f64)> {
        let (rise, _) = self.window(Edge::Rise);
        let (fall, _) = self.window(Edge::Fall);
        vec![(0.0, 0.0), (rise, 0.0), (rise + self.ramp, vdd), (fall, vdd), (fall + self.ramp, 0.0), (self.stop() + 1e-9, 0.0)]
    }
}

/// Delay grid point capturing 0, 1, 0
struct DelayPoint {
    ramp: f64,
    settle: f64,
}

impl DelayPoint {
    fn new(ramp: f64, load_pf: f64) -> DelayPoint {
        DelayPoint { ramp, settle: settle(load_pf) }
    }

    fn period(&self) -> f64 {
        2.0 * (self.ramp + self.settle)
    }

    fn edge(&self, n: usize) -> f64 {
        START + n as f64 * self.period()
    }

    /// Energy window of a Q edge
    fn window(&self, edge: Edge) -> (f64, f64) {
        let start = match edge {
            Edge::Rise => self.edge(1),
            Edge::Fall => self.edge(2),
        };
        (start, start + self.ramp + self.settle)
    }

    fn stop(&self) -> f64 {
        self.window(Edge::Fall).1
    }

    fn clock(&self, vdd: f64) -> Vec<(f64, f64)> {
        let mut points = vec![(0.0, 0.0)];
        for n in 0..3 {
            let edge = self.edge(n);
            points.push((edge, 0.0));
            points.push((edge + self.ramp, vdd));
            points.push((edge + self.ramp + self.settle, vdd));
            points.push((edge + 2.0 * self.ramp + self.settle, 0.0));
        }
        points
    }

    /// Fast D edges mid clock-low
    fn data(&self, vdd: f64) -> Vec<(f64, f64)> {
        let fast = deck::ramp(FAST_TRANSITION);
        let first = self.edge(0) + 2.0 * self.ramp + 1.5 * self.settle;
        let second = first + self.period();
        vec![(0.0, 0.0), (first, 0.0), (first + fast, vdd), (second, vdd), (second + fast, 0.0)]
    }
}

fn delay_job(spec: &FlopSpec, corner: &Corner, models: &Path, netlist: &Path, run_root: &Path, row: usize) -> Result<Job> {
    let label = format!("{}/{}/clk_to_q_{}", spec.cell, corner.name, row);
    let vdd = corner.vdd;
    let mut deck = prelude(spec, corner, models, netlist, &label)?;
    let mut expected = Vec::new();
    let ramp = deck::ramp(TRANSITIONS[row]);
    for column in spec.grid.loads() {
        let load = spec.loads[column];
        let point = DelayPoint::new(ramp, load);
        writeln!(deck, "\n* point {} {}", row, column).unwrap();
        deck.push_str(&ngspice::mark(&format!("{} {}", row, column)));
        writeln!(deck, "alter cload = {:e}", load * 1e-12).unwrap();
        writeln!(deck, "alter @vclk[pwl] = {}", pwl(&point.clock(vdd))).unwrap();
        writeln!(deck, "alter @vd[pwl] = {}", pwl(&point.data(vdd))).unwrap();
        deck.push_str(&transient(step(ramp, load), point.stop()));
        for edge in [Edge::Rise, Edge::Fall] {
            let (from, to) = point.window(edge);
            let suffix = format!("{}_{}_{}", edge.word(), row, column);
            let delay = format!("delay_{}", suffix);
            let slew = format!("slew_{}", suffix);
            deck.push_str(&delay_measure(&delay, edge, from, vdd));
            deck.push_str(&slew_measure(&slew, edge, from, vdd));
            expected.extend([delay, slew]);
            deck.push_str(&energy_measures("q", &suffix, "vclk", from, to, &mut expected));
        }
        deck.push_str("destroy all\n");
    }
    Ok(finish(label, run_root, deck, expected))
}

/// One trial of a setup or hold search. A fast clock edge first captures a known value,
/// since a dynamic flip-flop starts undefined.
struct ConstraintTrial {
    data_ramp: f64,
    clock_ramp: f64,
    fast: f64,
    first_high: f64,
}

impl ConstraintTrial {
    fn new(data_ramp: f64, clock_ramp: f64, load_pf: f64) -> ConstraintTrial {
        ConstraintTrial { data_ramp, clock_ramp, fast: deck::ramp(FAST_TRANSITION), first_high: first_high(load_pf) }
    }

    /// Earliest time D may move
    fn release(&self) -> f64 {
        START + 2.0 * self.fast + self.first_high + GAP
    }

    /// Start of the tested edge
    fn test_edge(&self) -> f64 {
        self.release() + self.fast + 0.1e-9 + self.data_ramp + MARGIN
    }

    fn middle(&self) -> f64 {
        self.test_edge() + self.clock_ramp / 2.0
    }

    fn stop(&self) -> f64 {
        self.test_edge() + self.clock_ramp + self.data_ramp + MARGIN + 0.5e-9
    }

    fn far(&self) -> f64 {
        self.stop() + 1e-9
    }

    /// Search ends (ps)
    fn reach_ps(&self) -> f64 {
        (self.data_ramp / 2.0 + self.clock_ramp / 2.0 + MARGIN) * 1e12
    }

    /// Offset with D long settled (ps)
    fn reference_ps(&self, check: Check) -> f64 {
        match check {
            Check::Setup => (self.middle() - self.data_ramp / 2.0 - self.release()) * 1e12,
            Check::Hold => (self.stop() + 0.1e-9 - self.middle() + self.data_ramp / 2.0) * 1e12,
        }
    }

    fn clock(&self, vdd: f64) -> Vec<(f64, f64)> {
        let fall = START + self.fast + self.first_high;
        let test = self.test_edge();
        vec![
            (0.0, 0.0),
            (START, 0.0),
            (START + self.fast, vdd),
            (fall, vdd),
            (fall + self.fast, 0.0),
            (test, 0.0),
            (test + self.clock_ramp, vdd),
            (self.far(), vdd),
        ]
    }

    /// D waveform and index of its moving edge
    fn data(&self, check: Check, edge: Edge, vdd: f64) -> (Vec<(f64, f64)>, usize) {
        let (old, new) = level(edge, vdd);
        let moving = self.middle();
        match check {
            Check::Setup => (vec![(0.0, old), (moving, old), (moving + self.data_ramp, new), (self.far(), new)], 2),
            Check::Hold => {
                let release = self.release();
                let points = vec![
                    (0.0, new),
                    (release, new),
                    (release + self.fast, old),
                    (moving, old),
                    (moving + self.data_ramp, new),
                    (self.far(), new),
                ];
                (points, 6)
            }
        }
    }

    /// Trial at the offset in x (ps)
    fn run(&self, check: Check, index: usize) -> String {
        let base = self.middle() - self.data_ramp / 2.0;
        let sign = match check {
            Check::Setup => "-",
            Check::Hold => "+",
        };
        let mut text = String::new();
        writeln!(text, "let dwave[{}] = {:e} {} x * 1e-12", index, base, sign).unwrap();
        writeln!(text, "let dwave[{}] = dwave[{}] + {:e}", index + 2, index, self.data_ramp).unwrap();
        text.push_str("alter @vd[pwl] = dwave\n");
        text.push_str(&transient(SEARCH_STEP, self.stop()));
        text
    }
}

/// Bisection on the offset in x
pub(crate) fn search(entry: &str, low_ps: f64, high_ps: f64, trial: &str, expected: &mut Vec<String>) -> String {
    let mut text = String::new();

    // Both ends
    writeln!(text, "let low = {}", low_ps).unwrap();
    writeln!(text, "let high = {}", high_ps).unwrap();
    text.push_str("let x = high\n");
    text.push_str(trial);
    text.push_str("let high_passes = pass\nlet x = low\n");
    text.push_str(trial);
    text.push_str("let low_fails = 1 - pass\n");

    // Bisection
    text.push_str("let steps = 0\n");
    text.push_str("if (high_passes gt 0) and (low_fails gt 0)\n");
    writeln!(text, "  while (high - low gt {}) and (steps lt {})", guard::RESOLUTION_PS, STEP_LIMIT).unwrap();
    text.push_str("    let x = (low + high) / 2\n");
    for line in trial.lines() {
        writeln!(text, "    {}", line).unwrap();
    }
    text.push_str("    if pass gt 0\n      let high = x\n    else\n      let low = x\n    end\n");
    text.push_str("    let steps = steps + 1\n  end\nend\n");

    // Results
    text.push_str("let span = high - low\n");
    for (suffix, vector) in [("", "high"), ("_span", "span"), ("_high_passes", "high_passes"), ("_low_fails", "low_fails")] {
        writeln!(text, "echo \"{}{} = $&{}\"", entry, suffix, vector).unwrap();
        expected.push(format!("{}{}", entry, suffix));
    }
    text
}

/// Vectors that outlive each transient. A vector first made while a transient's plot is
/// current lives in that plot and goes with `destroy all`.
pub(crate) const KEPT: &str = "let pass = 0\nlet x = 0\nlet low = 0\nlet high = 0\nlet span = 0\nlet steps = 0\n\
let check = 0\nlet high_passes = 0\nlet low_fails = 0\nlet tcq = 0\nlet width = 0\nlet narrow = 0\n\
let tcq_rise = 0\nlet tcq_fall = 0\n";

fn constraint_entry(check: Check, edge: Edge, data: usize, clock: usize) -> String {
    search_entry(check.word(), edge, data, clock)
}

/// Name of one constraint search in a deck, by check word, data edge and transition indices
pub(crate) fn search_entry(word: &str, edge: Edge, data: usize, clock: usize) -> String {
    format!("{}_{}_{}_{}", word, edge.word(), data, clock)
}

/// Setup and hold of a data pin against a related pin from the searched boundaries of every
/// entry, each guarded, with every boundary listed for the 30% rule. `checks` gives the
/// search word and timing type of setup and of hold, and `reach_ps` the search range of a data
/// and clock transition index.
#[allow(clippy::too_many_arguments)]
pub(crate) fn constraint_timings(
    all: &Measures,
    what: &str,
    data_pin: &str,
    related_pin: &str,
    checks: [(&str, TimingType); 2],
    constraints: &[usize],
    reach_ps: &dyn Fn(usize, usize) -> f64,
    entries: &mut Vec<(String, f64)>,
) -> Result<Vec<Timing>> {
    let index: Vec<f64> = constraints.iter().map(|&i| CONSTRAINT_TRANSITIONS[i]).collect();
    let mut timings = Vec::new();
    for (word, timing_type) in checks {
        let mut tables = Vec::new();
        for edge in [Edge::Rise, Edge::Fall] {
            let mut values = Vec::new();
            for &data in constraints {
                let mut row = Vec::new();
                for &clock in constraints {
                    let entry = search_entry(word, edge, data, clock);
                    let description = format!(
                        "{} {} {} {}/{}",
                        super::liberty::timing_type_name(timing_type),
                        data_pin,
                        edge.word(),
                        CONSTRAINT_TRANSITIONS[data],
                        CONSTRAINT_TRANSITIONS[clock]
                    );
                    let reach = reach_ps(data, clock);
                    let found = boundary(all, &entry, &format!("{} {}", what, description), -reach, reach)?;
                    row.push(guard::guarded(found) / 1000.0);
                    entries.push((description, found));
                }
                values.push(row);
            }
            tables.push(Table { index_1: index.clone(), index_2: index.clone(), values });
        }
        let fall = tables.pop();
        let rise = tables.pop();
        timings.push(Timing {
            related_pin: related_pin.to_string(),
            timing_type,
            sense: None,
            when: None,
            cell_rise: None,
            cell_fall: None,
            rise_transition: None,
            fall_transition: None,
            rise_constraint: rise,
            fall_constraint: fall,
        });
    }
    Ok(timings)
}

fn constraint_job(spec: &FlopSpec, corner: &Corner, models: &Path, netlist: &Path, run_root: &Path, check: Check, clock: usize) -> Result<Job> {
    let label = format!("{}/{}/{}_{}", spec.cell, corner.name, check.word(), clock);
    let vdd = corner.vdd;
    let load = spec.loads[CONSTRAINT_LOAD];
    let clock_ramp = deck::ramp(CONSTRAINT_TRANSITIONS[clock]);
    let mut deck = prelude(spec, corner, models, netlist, &label)?;
    let mut expected = Vec::new();
    writeln!(deck, "alter cload = {:e}", load * 1e-12).unwrap();
    deck.push_str(KEPT);

    // Reference delays, D long settled
    for edge in [Edge::Rise, Edge::Fall] {
        let output = check.output_edge(edge);
        let trial = ConstraintTrial::new(deck::ramp(FAST_TRANSITION), clock_ramp, load);
        let (points, index) = trial.data(check, edge, vdd);
        let name = format!("tcq_{}_{}_{}", check.word(), edge.word(), clock);
        writeln!(deck, "\n* reference {} {} CLK {}", check.word(), edge.word(), clock).unwrap();
        deck.push_str(&ngspice::mark(&format!("reference {}", name)));
        writeln!(deck, "alter @vclk[pwl] = {}", pwl(&trial.clock(vdd))).unwrap();
        deck.push_str(&vector("dwave", &points));
        writeln!(deck, "let x = {}", trial.reference_ps(check)).unwrap();
        deck.push_str(&trial.run(check, index));
        deck.push_str(&delay_measure(&name, output, trial.test_edge(), vdd));
        writeln!(deck, "let tcq_{} = {}", output.word(), name).unwrap();
        deck.push_str("destroy all\n");
        expected.push(name);
    }

    // Searches
    for edge in [Edge::Rise, Edge::Fall] {
        let output = check.output_edge(edge);
        for data in spec.grid.constraints() {
            let entry = constraint_entry(check, edge, data, clock);
            let trial = ConstraintTrial::new(deck::ramp(CONSTRAINT_TRANSITIONS[data]), clock_ramp, load);
            let (points, index) = trial.data(check, edge, vdd);
            writeln!(deck, "\n* {} D {} CLK {}", entry, CONSTRAINT_TRANSITIONS[data], CONSTRAINT_TRANSITIONS[clock]).unwrap();
            deck.push_str(&ngspice::mark(&entry));
            writeln!(deck, "alter @vclk[pwl] = {}", pwl(&trial.clock(vdd))).unwrap();
            deck.push_str(&vector("dwave", &points));
            writeln!(deck, "let check = {:e} + {} * tcq_{}", trial.middle(), DELAY_FACTOR, output.word()).unwrap();
            let mut run = trial.run(check, index);
            writeln!(run, "meas tran qend_{} find v(q) at={:e}", entry, trial.stop() - 1e-12).unwrap();
            writeln!(run, "meas tran qmid_{} find v(q) at=$&check", entry).unwrap();
            run.push_str(&criterion(output, &entry, vdd));
            run.push_str("destroy all\n");
            let reach = trial.reach_ps();
            deck.push_str(&search(&entry, -reach, reach, &run, &mut expected));
        }
    }
    Ok(finish(label, run_root, deck, expected))
}

/// One trial of a pulse width search. A pulse narrower than its ramp becomes a triangle
/// whose 50% points keep the width.
pub(crate) struct WidthTrial {
    pulse: Width,
    ramp: f64,
    fast: f64,
    first_high: f64,
    settle: f64,
}

impl WidthTrial {
    pub(crate) fn new(pulse: Width, ramp: f64, load_pf: f64) -> WidthTrial {
        WidthTrial { pulse, ramp, fast: deck::ramp(FAST_TRANSITION), first_high: first_high(load_pf), settle: settle(load_pf) }
    }

    pub(crate) fn release(&self) -> f64 {
        match self.pulse {
            Width::High => START + 2.0 * self.fast + self.first_high + GAP,
            Width::Low => START + self.fast + self.first_high,
        }
    }

    /// Start of the pulse
    pub(crate) fn pulse_start(&self) -> f64 {
        self.release() + self.fast + MARGIN
    }

    pub(crate) fn reach_ps(&self) -> f64 {
        (self.ramp + MARGIN) * 1e12
    }

    pub(crate) fn stop(&self) -> f64 {
        self.pulse_start() + self.reach_ps() * 1e-12 + self.ramp + self.settle
    }

    pub(crate) fn far(&self) -> f64 {
        self.stop() + 1e-9
    }

    /// Clock waveform and index of the pulse
    pub(crate) fn clock(&self, vdd: f64) -> (Vec<(f64, f64)>, usize) {
        let start = self.pulse_start();
        let (rest, end) = match self.pulse {
            Width::High => (0.0, 0.0),
            Width::Low => (vdd, vdd),
        };
        let mut points = vec![(0.0, 0.0), (START, 0.0), (START + self.fast, vdd)];
        if self.pulse == Width::High {
            let fall = START + self.fast + self.first_high;
            points.push((fall, vdd));
            points.push((fall + self.fast, 0.0));
        }
        let index = 2 * (points.len() + 1);
        points.push((start, rest));
        points.push((start + self.ramp, vdd - rest));
        points.push((start + self.ramp + 1e-12, vdd - rest));
        points.push((start + 2.0 * self.ramp + 1e-12, end));
        points.push((self.far(), end));
        (points, index)
    }

    pub(crate) fn data(&self, edge: Edge, vdd: f64) -> Vec<(f64, f64)> {
        let (old, new) = level(edge, vdd);
        let release = self.release();
        vec![(0.0, old), (release, old), (release + self.fast, new), (self.far(), new)]
    }

    /// 50% time of the capturing edge
    pub(crate) fn capture(&self) -> String {
        let start = self.pulse_start() + self.ramp / 2.0;
        match self.pulse {
            Width::High => format!("{:e}", start),
            Width::Low => format!("{:e} + width", start),
        }
    }

    /// Trial at the width in x (ps)
    pub(crate) fn run(&self, index: usize, vdd: f64) -> String {
        let start = self.pulse_start();
        let ramp = self.ramp;
        let peak = match self.pulse {
            Width::High => format!("{} * (narrow * ({:e} + width) / {:e} + (1 - narrow))", vdd, ramp, 2.0 * ramp),
            Width::Low => format!("{} - {} * (narrow * ({:e} + width) / {:e} + (1 - narrow))", vdd, vdd, ramp, 2.0 * ramp),
        };
        let mut text = String::new();
        text.push_str("let width = x * 1e-12\n");
        writeln!(text, "let narrow = width lt {:e}", ramp).unwrap();
        writeln!(text, "let cwave[{}] = {:e} + narrow * ({:e} + width) / 2 + (1 - narrow) * {:e}", index, start, ramp, ramp).unwrap();
        writeln!(text, "let cwave[{}] = {}", index + 1, peak).unwrap();
        let after = format!("{:e} + narrow * ({:e} + width) / 2 + (1 - narrow) * width + 1e-15", start, ramp);
        writeln!(text, "let cwave[{}] = {}", index + 2, after).unwrap();
        writeln!(text, "let cwave[{}] = cwave[{}]", index + 3, index + 1).unwrap();
        writeln!(text, "let cwave[{}] = {:e} + width + {:e}", index + 4, start, ramp).unwrap();
        text.push_str("alter @vclk[pwl] = cwave\n");
        text.push_str(&transient(SEARCH_STEP, self.stop()));
        text
    }
}

pub(crate) fn width_entry(pulse: Width, edge: Edge, clock: usize) -> String {
    format!("width_{}_{}_{}", pulse.word(), edge.word(), clock)
}

fn width_job(spec: &FlopSpec, corner: &Corner, models: &Path, netlist: &Path, run_root: &Path, clock: usize) -> Result<Job> {
    let label = format!("{}/{}/pulse_width_{}", spec.cell, corner.name, clock);
    let vdd = corner.vdd;
    let load = spec.loads[CONSTRAINT_LOAD];
    let ramp = deck::ramp(CONSTRAINT_TRANSITIONS[clock]);
    let mut deck = prelude(spec, corner, models, netlist, &label)?;
    let mut expected = Vec::new();
    writeln!(deck, "alter cload = {:e}", load * 1e-12).unwrap();
    deck.push_str(KEPT);
    for pulse in [Width::High, Width::Low] {
        for edge in [Edge::Rise, Edge::Fall] {
            let entry = width_entry(pulse, edge, clock);
            let trial = WidthTrial::new(pulse, ramp, load);
            let (points, index) = trial.clock(vdd);
            writeln!(deck, "\n* {} CLK {}", entry, CONSTRAINT_TRANSITIONS[clock]).unwrap();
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
            deck.push_str(&search(&entry, 0.0, trial.reach_ps(), &run, &mut expected));
        }
    }
    Ok(finish(label, run_root, deck, expected))
}

/// Leakage states of CLK, D and Q
const STATES: [(bool, bool, bool); 8] = [
    (false, false, false),
    (false, false, true),
    (false, true, false),
    (false, true, true),
    (true, false, false),
    (true, false, true),
    (true, true, false),
    (true, true, true),
];

fn state_name(state: (bool, bool, bool)) -> String {
    let bit = |value: bool| if value { 1 } else { 0 };
    format!("c{}d{}q{}", bit(state.0), bit(state.1), bit(state.2))
}

fn state_when(spec: &FlopSpec, state: (bool, bool, bool)) -> String {
    let term = |name: &str, value: bool| if value { name.to_string() } else { format!("!{}", name) };
    format!("{}&{}&{}", term(&spec.clock, state.0), term(&spec.data, state.1), term("IQ", state.2))
}

/// Input edges after the first capture
struct InputEdges {
    ramp: f64,
    fast: f64,
    first_high: f64,
    settle: f64,
}

impl InputEdges {
    fn new(ramp: f64, load_pf: f64) -> InputEdges {
        InputEdges { ramp, fast: deck::ramp(FAST_TRANSITION), first_high: first_high(load_pf), settle: settle(load_pf) }
    }

    fn first_fall(&self) -> f64 {
        START + self.fast + self.first_high
    }

    fn start(&self) -> f64 {
        self.first_fall() + self.fast + 0.5e-9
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

    /// One capture, then clock low
    fn capture(&self, vdd: f64) -> Vec<(f64, f64)> {
        let fall = self.first_fall();
        vec![(0.0, 0.0), (START, 0.0), (START + self.fast, vdd), (fall, vdd), (fall + self.fast, 0.0), (self.stop() + 1e-9, 0.0)]
    }

    /// Measured rise and fall
    fn toggle(&self, vdd: f64, before: &[(f64, f64)]) -> Vec<(f64, f64)> {
        let mut points = before.to_vec();
        let (rise, _) = self.window(Edge::Rise);
        let (fall, _) = self.window(Edge::Fall);
        points.extend([(rise, 0.0), (rise + self.ramp, vdd), (fall, vdd), (fall + self.ramp, 0.0), (self.stop() + 1e-9, 0.0)]);
        points
    }
}

fn power_job(spec: &FlopSpec, corner: &Corner, models: &Path, netlist: &Path, run_root: &Path) -> Result<Job> {
    let label = format!("{}/{}/power", spec.cell, corner.name);
    let vdd = corner.vdd;
    let load = spec.loads[CONSTRAINT_LOAD];
    let mut deck = prelude(spec, corner, models, netlist, &label)?;
    let mut expected = Vec::new();
    writeln!(deck, "alter cload = {:e}", load * 1e-12).unwrap();

    // Clock edges, D held
    for index in spec.grid.transitions() {
        for held in [false, true] {
            let level = if held { vdd } else { 0.0 };
            let edges = InputEdges::new(deck::ramp(TRANSITIONS[index]), load);
            let first = edges.capture(vdd);
            let clock = edges.toggle(vdd, &first[..5]);
            let suffix = format!("{}_{}", if held { 1 } else { 0 }, index);
            writeln!(deck, "\n* clock {}", suffix).unwrap();
            deck.push_str(&ngspice::mark(&format!("clock {}", suffix)));
            writeln!(deck, "alter @vclk[pwl] = {}", pwl(&clock)).unwrap();
            writeln!(deck, "alter @vd[pwl] = {}", pwl(&[(0.0, level), (1.0, level)])).unwrap();
            deck.push_str(&transient(step(edges.ramp.min(edges.fast), load), edges.stop()));
            for edge in [Edge::Rise, Edge::Fall] {
                let (from, to) = edges.window(edge);
                deck.push_str(&energy_measures("clock", &format!("{}_{}", edge.word(), suffix), "vclk", from, to, &mut expected));
            }
            deck.push_str(&level_measure(&format!("clock_q_{}", suffix), edges.stop() - 1e-12, &mut expected));
            deck.push_str("destroy all\n");
        }
    }

    // D edges, clock low
    for index in spec.grid.transitions() {
        let edges = InputEdges::new(deck::ramp(TRANSITIONS[index]), load);
        let data = edges.toggle(vdd, &[(0.0, 0.0)]);
        writeln!(deck, "\n* data {}", index).unwrap();
        deck.push_str(&ngspice::mark(&format!("data {}", index)));
        writeln!(deck, "alter @vclk[pwl] = {}", pwl(&edges.capture(vdd))).unwrap();
        writeln!(deck, "alter @vd[pwl] = {}", pwl(&data)).unwrap();
        deck.push_str(&transient(step(edges.ramp.min(edges.fast), load), edges.stop()));
        for edge in [Edge::Rise, Edge::Fall] {
            let (from, to) = edges.window(edge);
            deck.push_str(&energy_measures("data", &format!("{}_{}", edge.word(), index), "vd", from, to, &mut expected));
        }
        deck.push_str(&level_measure(&format!("data_q_{}", index), edges.stop() - 1e-12, &mut expected));
        deck.push_str("destroy all\n");
    }

    // Leakage states, set by a transient since a dynamic node has no operating point
    let fast = deck::ramp(FAST_TRANSITION);
    let fall = START + fast + first_high(load);
    let moved = fall + fast + GAP;
    let stop = moved + fast + LEAKAGE_TIMES[LEAKAGE_TIMES.len() - 1] + 1e-9;
    for state in STATES {
        let (clock, data, output) = state;
        let at = |value: bool| if value { vdd } else { 0.0 };
        let name = state_name(state);
        let clock_points = [(0.0, 0.0), (START, 0.0), (START + fast, vdd), (fall, vdd), (fall + fast, at(clock)), (stop, at(clock))];
        let data_points = [(0.0, at(output)), (moved, at(output)), (moved + fast, at(data)), (stop, at(data))];
        for (k, time) in LEAKAGE_TIMES.iter().enumerate() {
            let (from, to) = (moved + fast + time / 2.0, moved + fast + time);
            writeln!(deck, "\n* leakage {} after {} s", name, time).unwrap();
            deck.push_str(&ngspice::mark(&format!("leakage {} after {} s", name, time)));
            writeln!(deck, "alter @vclk[pwl] = {}", pwl(&clock_points)).unwrap();
            writeln!(deck, "alter @vd[pwl] = {}", pwl(&data_points)).unwrap();
            writeln!(deck, "tran {:e} {:e} 0 {:e}", SEARCH_STEP, to + 1e-9, time / 50.0).unwrap();
            for (kind, source) in [("supply", "vpwr"), ("bulk", "vpb"), ("clock", "vclk"), ("data", "vd")] {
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

fn check_spec(spec: &FlopSpec) -> Result<()> {
    if let Some(reset) = &spec.reset {
        fail!(
            "{}: the asynchronous clear {} is not characterised, since the data model has no clear \
             timing type for its arc to {}",
            spec.cell,
            reset,
            spec.output
        );
    }
    for pair in spec.loads.windows(2) {
        if !(pair[0] < pair[1]) {
            fail!("{}: loads must increase, not {} then {} pF", spec.cell, pair[0], pair[1]);
        }
    }
    if spec.loads[6] > spec.max_capacitance {
        fail!("{}: load {} pF lies above max_capacitance {} pF", spec.cell, spec.loads[6], spec.max_capacitance);
    }
    Ok(())
}

fn job_count(spec: &FlopSpec) -> usize {
    spec.grid.transitions().len() + 3 * spec.grid.constraints().len() + 1
}

/// Every ngspice job of a flip-flop at a corner
pub fn flop_jobs(spec: &FlopSpec, corner: &Corner, models: &Path, netlist: &Path, run_root: &Path) -> Result<Vec<Job>> {
    check_spec(spec)?;
    let mut jobs = Vec::new();
    for row in spec.grid.transitions() {
        jobs.push(delay_job(spec, corner, models, netlist, run_root, row)?);
    }
    for clock in spec.grid.constraints() {
        for check in [Check::Setup, Check::Hold] {
            jobs.push(constraint_job(spec, corner, models, netlist, run_root, check, clock)?);
        }
    }
    for clock in spec.grid.constraints() {
        jobs.push(width_job(spec, corner, models, netlist, run_root, clock)?);
    }
    jobs.push(power_job(spec, corner, models, netlist, run_root)?);
    Ok(jobs)
}

/// Boundary of one search (ps)
pub fn boundary(measures: &Measures, entry: &str, what: &str, low_ps: f64, high_ps: f64) -> Result<f64> {
    let get = |name: String| -> Result<f64> {
        match measures.get(&name) {
            Some(value) => Ok(*value),
            None => fail!("{}: no measure {}", what, name),
        }
    };
    if get(format!("{}_high_passes", entry))? != 1.0 {
        fail!("{}: the cell still fails at {} ps, the high end of the search", what, high_ps);
    }
    if get(format!("{}_low_fails", entry))? != 1.0 {
        fail!("{}: the cell already passes at {} ps, the low end of the search", what, low_ps);
    }
    let span = get(format!("{}_span", entry))?;
    if !(span >= 0.0 && span <= guard::RESOLUTION_PS + 1e-6) {
        fail!("{}: the search stopped {} ps wide after {} steps", what, span, STEP_LIMIT);
    }
    get(entry.to_string())
}

/// Entries for `[models] differs`
pub(crate) fn differs(entries: &[(String, f64)]) -> Vec<String> {
    entries
        .iter()
        .filter(|(_, boundary)| !guard::fails_short(*boundary))
        .map(|(what, boundary)| format!("{} boundary {} ps", what, boundary))
        .collect()
}

pub(crate) fn energy(get: &dyn Fn(String) -> Result<f64>, prefix: &str, suffix: &str, window: f64, vdd: f64) -> Result<f64> {
    let supply = get(format!("{}_supply_{}", prefix, suffix))? + get(format!("{}_bulk_{}", prefix, suffix))?;
    let settled = get(format!("{}_settled_{}", prefix, suffix))? + get(format!("{}_settledbulk_{}", prefix, suffix))?;
    Ok(-vdd * supply + vdd * settled * window)
}

pub(crate) fn near_rail(value: f64, high: bool, vdd: f64, what: &str) -> Result<()> {
    let rail = if high { vdd } else { 0.0 };
    if !((value - rail).abs() <= RAIL_SHARE * vdd) {
        fail!("{}: Q is {} V, not within {}% of {} V", what, value, RAIL_SHARE * 100.0, rail);
    }
    Ok(())
}

pub(crate) fn one_row(index: Vec<f64>, values: Vec<f64>) -> Table {
    Table { index_1: index, index_2: Vec::new(), values: vec![values] }
}

/// Cell data and the entries for `[models] differs`
pub fn flop_data(spec: &FlopSpec, corner: &Corner, measures: &[Measures]) -> Result<(CellData, Vec<String>)> {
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

    // CLK to Q
    let grid = |kind: &str, edge: Edge| -> Result<Table> {
        let mut values = Vec::new();
        for &i in &rows {
            let mut row = Vec::new();
            for &j in &columns {
                let ramp = deck::ramp(TRANSITIONS[i]);
                let value = match kind {
                    "energy" => {
                        let point = DelayPoint::new(ramp, spec.loads[j]);
                        let (from, to) = point.window(edge);
                        let suffix = format!("{}_{}_{}", edge.word(), i, j);
                        let load_energy = if edge == Edge::Rise { spec.loads[j] * 1e-12 * vdd * vdd } else { 0.0 };
                        (energy(&get, "q", &suffix, to - from, vdd)? - load_energy) * 1e12
                    }
                    _ => get(format!("{}_{}_{}_{}", kind, edge.word(), i, j))? * 1e9,
                };
                row.push(value);
            }
            values.push(row);
        }
        Ok(Table { index_1: row_index.clone(), index_2: column_index.clone(), values })
    };
    let delay = Timing {
        related_pin: spec.clock.clone(),
        timing_type: TimingType::RisingEdge,
        sense: Some(Sense::NonUnate),
        when: None,
        cell_rise: Some(grid("delay", Edge::Rise)?),
        cell_fall: Some(grid("delay", Edge::Fall)?),
        rise_transition: Some(grid("slew", Edge::Rise)?),
        fall_transition: Some(grid("slew", Edge::Fall)?),
        rise_constraint: None,
        fall_constraint: None,
    };
    let output_power = InternalPower {
        related_pin: Some(spec.clock.clone()),
        rise_power: grid("energy", Edge::Rise)?,
        fall_power: grid("energy", Edge::Fall)?,
    };

    // Setup and hold
    let mut entries = Vec::new();
    let reach = |data: usize, clock: usize| {
        ConstraintTrial::new(deck::ramp(CONSTRAINT_TRANSITIONS[data]), deck::ramp(CONSTRAINT_TRANSITIONS[clock]), load).reach_ps()
    };
    let checks = [Check::Setup, Check::Hold].map(|check| (check.word(), check.timing_type()));
    let data_timing = constraint_timings(&all, &what, &spec.data, &spec.clock, checks, &constraints, &reach, &mut entries)?;

    // Pulse widths, wider Q edge
    let mut widths = Vec::new();
    for pulse in [Width::High, Width::Low] {
        let mut values = Vec::new();
        for &clock in &constraints {
            let trial = WidthTrial::new(pulse, deck::ramp(CONSTRAINT_TRANSITIONS[clock]), load);
            let edge_word = if pulse == Width::High { "rise" } else { "fall" };
            let description = format!("min_pulse_width {} {} {}", spec.clock, edge_word, CONSTRAINT_TRANSITIONS[clock]);
            let mut widest = f64::MIN;
            for edge in [Edge::Rise, Edge::Fall] {
                let entry = width_entry(pulse, edge, clock);
                let found = boundary(&all, &entry, &format!("{} {} Q {}", what, description, edge.word()), 0.0, trial.reach_ps())?;
                widest = widest.max(found);
            }
            values.push(guard::guarded(widest) / 1000.0);
            entries.push((description, widest));
        }
        widths.push(one_row(constraint_index.clone(), values));
    }
    let low_widths = widths.pop();
    let high_widths = widths.pop();
    let width_timing = Timing {
        related_pin: spec.clock.clone(),
        timing_type: TimingType::MinPulseWidth,
        sense: None,
        when: None,
        cell_rise: None,
        cell_fall: None,
        rise_transition: None,
        fall_transition: None,
        rise_constraint: high_widths,
        fall_constraint: low_widths,
    };

    // Input energy and capacitance
    let mut clock_energy = [Vec::new(), Vec::new()];
    let mut data_energy = [Vec::new(), Vec::new()];
    let mut clock_charge = [0.0_f64; 2];
    let mut data_charge = [0.0_f64; 2];
    for &index in &rows {
        let edges = InputEdges::new(deck::ramp(TRANSITIONS[index]), load);
        for (side, edge) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
            let (from, to) = edges.window(edge);
            let mut sum = 0.0;
            for held in [0, 1] {
                let suffix = format!("{}_{}_{}", edge.word(), held, index);
                near_rail(get(format!("clock_q_{}_{}", held, index))?, held == 1, vdd, &format!("{} clock energy", what))?;
                sum += energy(&get, "clock", &suffix, to - from, vdd)?;
                if index == MIDDLE {
                    clock_charge[side] = clock_charge[side].max(get(format!("clock_input_{}", suffix))?.abs() / vdd * 1e12);
                }
            }
            clock_energy[side].push(sum / 2.0 * 1e12);
            let suffix = format!("{}_{}", edge.word(), index);
            near_rail(get(format!("data_q_{}", index))?, false, vdd, &format!("{} data energy", what))?;
            data_energy[side].push(energy(&get, "data", &suffix, to - from, vdd)? * 1e12);
            if index == MIDDLE {
                data_charge[side] = get(format!("data_input_{}", suffix))?.abs() / vdd * 1e12;
            }
        }
    }
    if !rows.contains(&MIDDLE) {
        fail!("{}: the grid has no middle transition for pin capacitance", what);
    }
    let [clock_rise, clock_fall] = clock_energy;
    let [data_rise, data_fall] = data_energy;
    let power = |rise: Vec<f64>, fall: Vec<f64>| InternalPower {
        related_pin: None,
        rise_power: one_row(row_index.clone(), rise),
        fall_power: one_row(row_index.clone(), fall),
    };
    let clock_power = power(clock_rise, clock_fall);
    let data_power = power(data_rise, data_fall);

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
            let current = vdd * get(format!("leak_supply_{}_{}", name, k))?
                + vdd * get(format!("leak_bulk_{}_{}", name, k))?
                + at(state.0) * get(format!("leak_clock_{}_{}", name, k))?
                + at(state.1) * get(format!("leak_data_{}_{}", name, k))?;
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
    let pins = vec![
        input(&spec.clock, true, clock_charge, vec![width_timing], clock_power),
        input(&spec.data, false, data_charge, data_timing, data_power),
        PinData {
            name: spec.output.clone(),
            direction: PinDirection::Output,
            clock: false,
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            function: Some("IQ".to_string()),
            max_capacitance: Some(spec.max_capacitance),
            pulse_clock: None,
            timing: vec![delay],
            power: vec![output_power],
        },
    ];
    let register = Register {
        storage: Storage::Flop,
        state: "IQ".to_string(),
        state_inverted: "IQN".to_string(),
        clocked_on: spec.clock.clone(),
        next_state: spec.data.clone(),
        clear: None,
    };
    let cell = CellData { name: spec.cell.clone(), area: spec.area, pins, leakage, register: Some(register) };
    Ok((cell, differs(&entries)))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn spec(cell: &str) -> FlopSpec {
        crate::characterise::flop_spec(cell, 20.0192, Grid::Reduced)
    }

    fn tt() -> Corner {
        Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 }
    }

    /// Netlist without devices
    fn netlist(cell: &str, ports: &str) -> PathBuf {
        let dir = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/runs/sequential/unit");
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join(format!("{}.spice", cell));
        std::fs::write(&path, format!(".subckt {} {}\n.ends\n", cell, ports)).unwrap();
        path
    }

    fn jobs(cell: &str) -> Vec<Job> {
        let path = netlist(cell, "CLK D VGND VNB VPB VPWR Q");
        let root = path.parent().unwrap().join("runs");
        flop_jobs(&spec(cell), &tt(), Path::new("/models/sky130.lib.spice"), &path, &root).unwrap()
    }

    fn job<'a>(jobs: &'a [Job], ending: &str) -> &'a Job {
        jobs.iter().find(|job| job.label.ends_with(ending)).unwrap()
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
                        } else if name.starts_with("clock_q_1") || (name.starts_with("leak_q_") && name.contains("q1_")) {
                            1.8
                        } else if name.contains("_q_") {
                            0.0
                        } else if name.starts_with("delay_") || name.starts_with("tcq_") {
                            2e-10
                        } else if name.starts_with("slew_") {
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

    #[test]
    fn reduced_grid_has_one_job_of_each_kind() {
        let jobs = jobs("unitflop_a");
        let labels: Vec<&str> = jobs.iter().map(|job| job.label.as_str()).collect();
        assert_eq!(
            labels,
            [
                "unitflop_a/tt_025C_1v80/clk_to_q_3",
                "unitflop_a/tt_025C_1v80/setup_0",
                "unitflop_a/tt_025C_1v80/hold_0",
                "unitflop_a/tt_025C_1v80/pulse_width_0",
                "unitflop_a/tt_025C_1v80/power"
            ]
        );
        for job in &jobs {
            assert!(job.deck.contains(".control\nset num_threads=1\n"), "{}", job.label);
            assert!(!job.deck.lines().any(|line| line.trim() == "reset"), "{}", job.label);
            assert!(job.deck.ends_with(".endc\n.end\n"), "{}", job.label);
        }
    }

    #[test]
    fn setup_deck_moves_d_before_the_edge_and_hold_after_it() {
        let jobs = jobs("unitflop_b");
        let setup = &job(&jobs, "setup_0").deck;
        let hold = &job(&jobs, "hold_0").deck;
        assert!(setup.contains(" - x * 1e-12\nlet dwave[4] = dwave[2] + "), "{}", setup);
        assert!(hold.contains(" + x * 1e-12\nlet dwave[8] = dwave[6] + "), "{}", hold);
        for deck in [setup, hold] {
            assert!(deck.contains("alter @vd[pwl] = dwave\n"));
            assert!(deck.contains("  while (high - low gt 0.5) and (steps lt 64)\n"));
            assert!(deck.contains("echo \"setup_rise_0_0 = $&high\"") || deck.contains("echo \"hold_rise_0_0 = $&high\""));
        }
    }

    #[test]
    fn control_lines_avoid_redirection_and_late_vectors() {
        let jobs = jobs("unitflop_c");
        for job in &jobs {
            // A > or < on a command line is an output redirection, not a comparison
            for line in job.deck.lines().filter(|line| line.trim_start().starts_with("let ") || line.trim_start().starts_with("if ")) {
                assert!(!line.contains('>') && !line.contains('<'), "{}: {}", job.label, line);
            }
        }

        // Vectors made before any transient
        let setup = &job(&jobs, "setup_0").deck;
        let first = setup.find("\ntran ").unwrap();
        for name in ["pass", "x", "low", "high", "span", "steps", "check", "high_passes", "low_fails", "tcq_rise", "tcq_fall"] {
            let declared = setup.find(&format!("\nlet {} = 0\n", name)).unwrap_or(usize::MAX);
            assert!(declared < first, "{} is made after the first transient", name);
        }
    }

    #[test]
    fn pass_criterion_for_each_edge() {
        assert_eq!(criterion(Edge::Rise, "e", 1.8), "let pass = (qend_e gt 1.62) and (qmid_e gt 0.9)\n");
        assert_eq!(criterion(Edge::Fall, "e", 1.6), "let pass = (qend_e lt 0.16) and (qmid_e lt 0.8)\n");

        // Check time of the search
        let jobs = jobs("unitflop_d");
        let hold = &job(&jobs, "hold_0").deck;
        let trial = ConstraintTrial::new(deck::ramp(0.01), deck::ramp(0.01), LOADS_DFXTP_1[CONSTRAINT_LOAD]);
        assert!(hold.contains(&format!("let check = {:e} + 1.1 * tcq_fall\n", trial.middle())), "{}", hold);
        assert!(hold.contains("meas tran qmid_hold_rise_0_0 find v(q) at=$&check\n"));
        assert!(hold.contains("let pass = (qend_hold_rise_0_0 lt 0.18) and (qmid_hold_rise_0_0 lt 0.9)\n"));
    }

    #[test]
    fn reads_bisection_results() {
        let log = "setup_rise_0_0 = -27.3438\nsetup_rise_0_0_span = 0.366211\nsetup_rise_0_0_high_passes = 1\n\
                   setup_rise_0_0_low_fails = 1\nqend_setup_rise_0_0        =  1.799e+00\n";
        let names: Vec<String> = ["", "_span", "_high_passes", "_low_fails"].iter().map(|end| format!("setup_rise_0_0{}", end)).collect();
        let measures = ngspice::parse("t", log, &names).unwrap();
        assert_eq!(boundary(&measures, "setup_rise_0_0", "t", -1500.0, 1500.0).unwrap(), -27.3438);
    }

    #[test]
    fn unbracketed_or_open_search_fails() {
        let mut measures = Measures::new();
        for (name, value) in [("e", 12.0), ("e_span", 0.3), ("e_high_passes", 1.0), ("e_low_fails", 0.0)] {
            measures.insert(name.to_string(), value);
        }
        let err = boundary(&measures, "e", "cell setup", -1500.0, 1500.0).unwrap_err();
        assert!(err.0.contains("already passes at -1500 ps, the low end of the search"), "{}", err);
        measures.insert("e_high_passes".into(), 0.0);
        let err = boundary(&measures, "e", "cell setup", -1500.0, 1500.0).unwrap_err();
        assert!(err.0.contains("still fails at 1500 ps, the high end of the search"), "{}", err);
        measures.insert("e_high_passes".into(), 1.0);
        measures.insert("e_low_fails".into(), 1.0);
        measures.insert("e_span".into(), 3.0);
        let err = boundary(&measures, "e", "cell setup", -1500.0, 1500.0).unwrap_err();
        assert!(err.0.contains("stopped 3 ps wide"), "{}", err);
    }

    #[test]
    fn missing_measure_fails() {
        let jobs = jobs("unitflop_e");
        let mut found = measures(&jobs);
        assert!(flop_data(&spec("unitflop_e"), &tt(), &found).is_ok());
        found[0].remove("delay_rise_3_3");
        let err = flop_data(&spec("unitflop_e"), &tt(), &found).unwrap_err();
        assert!(err.0.contains("no measure delay_rise_3_3"), "{}", err);
        found.pop();
        let err = flop_data(&spec("unitflop_e"), &tt(), &found).unwrap_err();
        assert!(err.0.contains("4 job results for 5 jobs"), "{}", err);
    }

    #[test]
    fn cell_has_register_pins_and_guarded_tables() {
        let jobs = jobs("unitflop_f");
        let (cell, differs) = flop_data(&spec("unitflop_f"), &tt(), &measures(&jobs)).unwrap();
        assert!(differs.is_empty(), "{:?}", differs);
        super::super::liberty::check_cell(&cell).unwrap();
        let names: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["CLK", "D", "Q"]);
        assert!(cell.pins[0].clock && !cell.pins[1].clock);
        let register = cell.register.as_ref().unwrap();
        assert_eq!((register.clocked_on.as_str(), register.next_state.as_str(), register.clear.as_ref()), ("CLK", "D", None));
        assert_eq!(cell.leakage.len(), 8);
        assert!(cell.leakage.iter().any(|state| state.when == "CLK&!D&IQ"));

        // 40 ps boundaries become 44 ps, -25 ps become -22.5 ps
        let setup = &cell.pins[1].timing[0];
        assert_eq!(setup.timing_type, TimingType::SetupRising);
        assert!((setup.rise_constraint.as_ref().unwrap().values[0][0] - 0.044).abs() < 1e-12);
        let hold = &cell.pins[1].timing[1];
        assert!((hold.fall_constraint.as_ref().unwrap().values[0][0] - (-0.0225)).abs() < 1e-12);
        let width = &cell.pins[0].timing[0];
        assert_eq!(width.timing_type, TimingType::MinPulseWidth);
        assert!(width.rise_constraint.as_ref().unwrap().index_2.is_empty());

        // Delay tables on the reduced grid
        let delay = cell.pins[2].timing[0].cell_rise.as_ref().unwrap();
        assert_eq!(delay.index_1, vec![TRANSITIONS[MIDDLE]]);
        assert_eq!(delay.index_2, vec![LOADS_DFXTP_1[0], LOADS_DFXTP_1[MIDDLE], LOADS_DFXTP_1[6]]);
    }

    #[test]
    fn leakage_is_the_least_while_q_holds() {
        let jobs = jobs("unitflop_j");
        let mut found = measures(&jobs);
        let power = found.last_mut().unwrap();

        // CLK&!D&IQ lost after 100 us, its least current at 10 us
        for (k, current) in [4.0, 2.0, 3.0, 1.0].into_iter().enumerate() {
            power.insert(format!("leak_supply_c1d0q1_{}", k), -1e-9 * current);
            for kind in ["bulk", "clock", "data"] {
                power.insert(format!("leak_{}_c1d0q1_{}", kind, k), 0.0);
            }
        }
        power.insert("leak_q_c1d0q1_3".into(), 0.9);
        let (cell, _) = flop_data(&spec("unitflop_j"), &tt(), &found).unwrap();
        let state = cell.leakage.iter().find(|state| state.when == "CLK&!D&IQ").unwrap();
        assert!((state.value - 1.8 * 2.0).abs() < 1e-9, "{}", state.value);

        // A state lost at once
        found.last_mut().unwrap().insert("leak_q_c1d0q1_0".into(), f64::NAN);
        let err = flop_data(&spec("unitflop_j"), &tt(), &found).unwrap_err();
        assert!(err.0.contains("leakage state c1d0q1 after 0.000001 s"), "{}", err);
    }

    fn full_jobs(cell: &str) -> (FlopSpec, Vec<Job>) {
        let spec = crate::characterise::flop_spec(cell, 20.0192, Grid::Full);
        let path = netlist(cell, "CLK D VGND VNB VPB VPWR Q");
        let root = path.parent().unwrap().join("runs");
        let jobs = flop_jobs(&spec, &tt(), Path::new("/models/sky130.lib.spice"), &path, &root).unwrap();
        (spec, jobs)
    }

    /// Sets a measure in the one job that expects it
    fn set(found: &mut [Measures], name: &str, value: f64) {
        let mut owners = found.iter_mut().filter(|measures| measures.contains_key(name));
        let owner = owners.next().unwrap_or_else(|| panic!("no job measures {}", name));
        owner.insert(name.to_string(), value);
        assert!(owners.next().is_none(), "two jobs measure {}", name);
    }

    #[test]
    fn q_load_energy_comes_off_the_rising_output_alone() {
        let (spec, jobs) = full_jobs("unitflop_k");
        let mut found = measures(&jobs);

        // Rising Q draws C V plus 1 fC, the falling one nothing
        for i in 0..7 {
            for j in 0..7 {
                for edge in ["rise", "fall"] {
                    let supply = if edge == "rise" { -(LOADS_DFXTP_1[j] * 1e-12 * 1.8 + 1e-15) } else { 0.0 };
                    set(&mut found, &format!("q_supply_{}_{}_{}", edge, i, j), supply);
                    for kind in ["bulk", "settled", "settledbulk"] {
                        set(&mut found, &format!("q_{}_{}_{}_{}", kind, edge, i, j), 0.0);
                    }
                }
            }
        }
        let (cell, _) = flop_data(&spec, &tt(), &found).unwrap();
        let power = &cell.pins[2].power[0];
        for i in 0..7 {
            for j in 0..7 {
                let (rise, fall) = (power.rise_power.values[i][j], power.fall_power.values[i][j]);
                assert!((rise - 1.8e-3).abs() < 1e-9, "rise energy at {} {}: {} pJ", i, j, rise);
                assert!(fall.abs() < 1e-12, "fall energy at {} {}: {} pJ", i, j, fall);
            }
        }
    }

    #[test]
    fn clk_to_q_lands_at_its_transition_and_load() {
        let (spec, jobs) = full_jobs("unitflop_l");
        let mut found = measures(&jobs);

        // Value (base + 10 i + j) ps
        let kinds = [("delay", "rise", 100.0), ("delay", "fall", 200.0), ("slew", "rise", 300.0), ("slew", "fall", 400.0)];
        for (kind, edge, base) in kinds {
            for i in 0..7 {
                for j in 0..7 {
                    set(&mut found, &format!("{}_{}_{}_{}", kind, edge, i, j), (base + 10.0 * i as f64 + j as f64) * 1e-12);
                }
            }
        }
        let (cell, _) = flop_data(&spec, &tt(), &found).unwrap();
        let timing = &cell.pins[2].timing[0];
        let tables = [&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition];
        for (table, (kind, edge, base)) in tables.into_iter().zip(kinds) {
            let table = table.as_ref().unwrap();
            assert_eq!(table.index_1, TRANSITIONS.to_vec());
            assert_eq!(table.index_2, LOADS_DFXTP_1.to_vec());
            for i in 0..7 {
                for j in 0..7 {
                    let expected = (base + 10.0 * i as f64 + j as f64) / 1000.0;
                    assert!((table.values[i][j] - expected).abs() < 1e-12, "{} {} at {} {}: {} ns", kind, edge, i, j, table.values[i][j]);
                }
            }
        }

        // Each point of a row's deck
        for i in 0..7 {
            let lines: Vec<&str> = job(&jobs, &format!("/clk_to_q_{}", i)).deck.lines().collect();
            for j in 0..7 {
                let start = lines.iter().position(|line| *line == format!("* point {} {}", i, j)).unwrap();
                let length = lines[start..].iter().position(|line| *line == "destroy all").unwrap();
                let block = &lines[start..start + length];
                assert_eq!(block[1], format!("echo \"adslice point {} {}\"", i, j));
                let load: f64 = block.iter().find_map(|line| line.strip_prefix("alter cload = ")).unwrap().parse().unwrap();
                let wanted = LOADS_DFXTP_1[j] * 1e-12;
                assert!((load - wanted).abs() < 1e-9 * wanted, "point {} {}: cload {}", i, j, load);
                let mut found: Vec<String> =
                    block.iter().filter_map(|line| line.strip_prefix("meas tran ")).map(|rest| rest.split_whitespace().next().unwrap().to_string()).collect();
                let mut names = Vec::new();
                for edge in ["rise", "fall"] {
                    names.push(format!("delay_{}_{}_{}", edge, i, j));
                    names.push(format!("slew_{}_{}_{}", edge, i, j));
                    for kind in ["supply", "bulk", "input", "settled", "settledbulk"] {
                        names.push(format!("q_{}_{}_{}_{}", kind, edge, i, j));
                    }
                }
                found.sort();
                names.sort();
                assert_eq!(found, names, "point {} {}", i, j);
            }
        }
    }

    #[test]
    fn pulse_width_takes_the_wider_q_edge_in_either_order() {
        let jobs = jobs("unitflop_m");
        for (first, second) in [(40.0, 60.0), (60.0, 40.0)] {
            let mut found = measures(&jobs);
            set(&mut found, "width_high_rise_0", first);
            set(&mut found, "width_high_fall_0", second);
            set(&mut found, "width_low_rise_0", second);
            set(&mut found, "width_low_fall_0", first);
            let (cell, _) = flop_data(&spec("unitflop_m"), &tt(), &found).unwrap();
            let width = &cell.pins[0].timing[0];
            for table in [&width.rise_constraint, &width.fall_constraint] {
                let value = table.as_ref().unwrap().values[0][0];
                assert!((value - 0.066).abs() < 1e-12, "{} ns for {} and {} ps", value, first, second);
            }
        }
    }

    #[test]
    fn clock_capacitance_takes_the_larger_held_state_in_either_order() {
        let jobs = jobs("unitflop_n");
        for (low, high) in [(0, 1), (1, 0)] {
            let mut found = measures(&jobs);
            set(&mut found, &format!("clock_input_rise_{}_3", low), -3.6e-15);
            set(&mut found, &format!("clock_input_rise_{}_3", high), -5.4e-15);
            set(&mut found, &format!("clock_input_fall_{}_3", low), 2.7e-15);
            set(&mut found, &format!("clock_input_fall_{}_3", high), 1.8e-15);
            let (cell, _) = flop_data(&spec("unitflop_n"), &tt(), &found).unwrap();
            let clock = &cell.pins[0];
            assert!((clock.rise_capacitance.unwrap() - 0.003).abs() < 1e-12, "{:?}", clock.rise_capacitance);
            assert!((clock.fall_capacitance.unwrap() - 0.0015).abs() < 1e-12, "{:?}", clock.fall_capacitance);
        }
    }

    #[test]
    fn rise_capacitance_comes_from_the_rising_input() {
        let jobs = jobs("unitflop_o");
        for (rise, fall) in [(0.003, 0.002), (0.002, 0.003)] {
            let mut found = measures(&jobs);
            for held in [0, 1] {
                set(&mut found, &format!("clock_input_rise_{}_3", held), -rise * 1.8e-12);
                set(&mut found, &format!("clock_input_fall_{}_3", held), fall * 1.8e-12);
            }
            set(&mut found, "data_input_rise_3", -2.0 * rise * 1.8e-12);
            set(&mut found, "data_input_fall_3", 2.0 * fall * 1.8e-12);
            let (cell, _) = flop_data(&spec("unitflop_o"), &tt(), &found).unwrap();

            // CLK
            let clock = &cell.pins[0];
            assert!((clock.rise_capacitance.unwrap() - rise).abs() < 1e-12, "CLK {:?}", clock.rise_capacitance);
            assert!((clock.fall_capacitance.unwrap() - fall).abs() < 1e-12, "CLK {:?}", clock.fall_capacitance);
            assert!((clock.capacitance.unwrap() - 0.0025).abs() < 1e-12, "CLK {:?}", clock.capacitance);

            // D
            let data = &cell.pins[1];
            assert!((data.rise_capacitance.unwrap() - 2.0 * rise).abs() < 1e-12, "D {:?}", data.rise_capacitance);
            assert!((data.fall_capacitance.unwrap() - 2.0 * fall).abs() < 1e-12, "D {:?}", data.fall_capacitance);
            assert!((data.capacitance.unwrap() - 0.005).abs() < 1e-12, "D {:?}", data.capacitance);
        }
    }

    /// Clock points, fixed D points and the moving D edge of one reference or search
    #[derive(Default)]
    struct Waveforms {
        clock: Vec<(f64, f64)>,
        data: Vec<(usize, f64)>,
        moving: Vec<(usize, f64, f64)>,
        offsets: Vec<f64>,
    }

    fn waveforms(deck: &str) -> Vec<Waveforms> {
        let mut all: Vec<Waveforms> = Vec::new();
        for line in deck.lines().map(str::trim) {
            if let Some(list) = line.strip_prefix("alter @vclk[pwl] = [") {
                let numbers: Vec<f64> = list.trim_end_matches(']').split_whitespace().map(|word| word.parse().unwrap()).collect();
                let clock = numbers.chunks(2).map(|pair| (pair[0], pair[1])).collect();
                all.push(Waveforms { clock, ..Default::default() });
                continue;
            }
            let Some(current) = all.last_mut() else { continue };
            if let Some(rest) = line.strip_prefix("let dwave[") {
                let (index, value) = rest.split_once("] = ").unwrap();
                let index: usize = index.parse().unwrap();
                if let Ok(value) = value.parse::<f64>() {
                    current.data.push((index, value));
                } else if let Some(base) = value.strip_suffix(" - x * 1e-12") {
                    current.moving.push((index, base.parse().unwrap(), -1.0));
                } else if let Some(base) = value.strip_suffix(" + x * 1e-12") {
                    current.moving.push((index, base.parse().unwrap(), 1.0));
                }
            }
            for prefix in ["let x = ", "let low = ", "let high = "] {
                if let Some(value) = line.strip_prefix(prefix).and_then(|value| value.parse::<f64>().ok()) {
                    current.offsets.push(value);
                }
            }
        }
        all
    }

    #[test]
    fn data_moves_no_sooner_than_a_gap_after_the_first_clock_fall() {
        let (_, jobs) = full_jobs("unitflop_p");
        let mut checked = 0;
        for job in jobs.iter().filter(|job| job.label.contains("/setup_") || job.label.contains("/hold_")) {
            let hold = job.label.contains("/hold_");
            let all = waveforms(&job.deck);
            assert_eq!(all.len(), 2 + 2 * 3, "{}", job.label);
            for waveform in &all {
                let clock = &waveform.clock;
                let fall = (1..clock.len()).find(|&k| clock[k - 1].1 == 1.8 && clock[k].1 == 0.0).unwrap();
                let settled = clock[fall].0 + 0.2e-9;
                let (index, base, sign) = waveform.moving[0];
                assert!(waveform.moving.iter().all(|moving| *moving == (index, base, sign)), "{}", job.label);
                if hold {
                    let mut points: Vec<(usize, f64)> = waveform.data.clone();
                    points.sort_by_key(|point| point.0);
                    let values: Vec<f64> = points.chunks(2).map(|pair| pair[1].1).collect();
                    let times: Vec<f64> = points.chunks(2).map(|pair| pair[0].1).collect();
                    let first = (1..values.len()).find(|&k| values[k] != values[k - 1]).unwrap();
                    assert!((times[first - 1] - settled).abs() < 1e-15, "{}: D moves at {:e} s, the clock settles at {:e} s", job.label, times[first - 1], settled);
                } else {
                    let latest = waveform.offsets.iter().cloned().fold(f64::MIN, f64::max);
                    let earliest = base + sign * latest * 1e-12;
                    assert!(earliest > settled - 1e-15, "{}: D moves at {:e} s, before {:e} s", job.label, earliest, settled);
                }
                checked += 1;
            }
        }
        assert_eq!(checked, 2 * 3 * 8);
    }

    #[test]
    fn differs_lists_exactly_the_entries_that_fail_the_rule() {
        let near = ("setup_rising D rise 0.01/0.5".to_string(), 1.0);
        let far = ("hold_rising D fall 0.01/0.5".to_string(), -30.0);
        for entries in [vec![near.clone(), far.clone()], vec![far, near]] {
            assert_eq!(differs(&entries), ["setup_rising D rise 0.01/0.5 boundary 1 ps"]);
        }

        // One setup entry near zero
        let jobs = jobs("unitflop_g");
        let mut found = measures(&jobs);
        found[1].insert("setup_fall_0_0".into(), -1.5);
        let (_, differs) = flop_data(&spec("unitflop_g"), &tt(), &found).unwrap();
        assert_eq!(differs, ["setup_rising D fall 0.01/0.01 boundary -1.5 ps"]);
    }

    #[test]
    fn reset_and_unknown_ports_fail_clearly() {
        let mut flop = spec("unitflop_h");
        flop.reset = Some("RESET_B".into());
        let path = netlist("unitflop_h", "CLK D RESET_B VGND VNB VPB VPWR Q");
        let err = flop_jobs(&flop, &tt(), Path::new("/models"), &path, Path::new("/runs")).unwrap_err();
        assert!(err.0.contains("asynchronous clear RESET_B is not characterised"), "{}", err);
        flop.reset = None;
        let err = flop_jobs(&flop, &tt(), Path::new("/models"), &path, Path::new("/runs")).unwrap_err();
        assert!(err.0.contains("port RESET_B has no level"), "{}", err);
        let path = netlist("unitflop_i", "CLK DATA VGND VNB VPB VPWR Q");
        let err = flop_jobs(&spec("unitflop_i"), &tt(), Path::new("/models"), &path, Path::new("/runs")).unwrap_err();
        assert!(err.0.contains("D is no port of unitflop_i"), "{}", err);
    }

    #[test]
    fn narrow_pulse_keeps_its_width_at_half_swing() {
        let trial = WidthTrial::new(Width::High, deck::ramp(1.5), 0.001);
        let text = trial.run(10, 1.8);
        assert!(text.contains("let narrow = width lt 2.5e-9\n"), "{}", text);
        assert!(text.contains("let cwave[11] = 1.8 * (narrow * (2.5e-9 + width) / 5e-9 + (1 - narrow))\n"), "{}", text);
        let low = WidthTrial::new(Width::Low, deck::ramp(1.5), 0.001);
        assert!(low.capture().ends_with(" + width"));
    }
}
