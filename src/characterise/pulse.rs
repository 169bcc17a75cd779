// ------------------------------------------------------------------
// pulse.rs    Pulse generator start, end, power and leakage
// ------------------------------------------------------------------

use super::arcs::{self, MIDDLE, TRANSITIONS};
use super::deck::{self, volts, Edge};
use super::model::*;
use super::ngspice::{self, Job, Measures};
use super::sequential::{energy, energy_measures, finish, one_row, pwl, settle, step, transient, Grid, RiseFallPoint, RAIL_SHARE};
use crate::{fail, Result};
use std::fmt::Write;
use std::path::Path;

/// Largest load (pF) of P and PB until the pulse bench sets it
pub const MAX_CAPACITANCE: f64 = 0.03;

/// Lightest load of the tables (pF), as the kit's
pub const LIGHTEST: f64 = 0.0005;

/// A generator of one high pulse on `high` and one low pulse on `low` after every rising
/// edge of `clock`. Both outputs are loaded in every deck, each with the load of the same
/// column of its own grid, as in a column, where the two loads grow together.
#[derive(Clone, Debug)]
pub struct PulseSpec {
    pub cell: String,
    pub clock: String,
    pub high: String,
    pub low: String,
    /// Delay table loads of the high output (pF), ending at its max_capacitance
    pub loads: [f64; 7],
    pub max_capacitance: f64,
    /// The same for the low output
    pub low_loads: [f64; 7],
    pub low_max_capacitance: f64,
    /// Area (um2), as the LEF's
    pub area: f64,
    pub grid: Grid,
}

/// Seven loads spaced evenly on a log scale from the lightest to max_capacitance
pub fn pulse_loads(max_capacitance: f64) -> [f64; 7] {
    let mut loads = [0.0; 7];
    for (k, load) in loads.iter_mut().enumerate() {
        let value = LIGHTEST * (max_capacitance / LIGHTEST).powf(k as f64 / 6.0);
        *load = (value * 1e6).round() / 1e6;
    }
    loads[6] = max_capacitance;
    loads
}

/// The generator with pins CLK, P and PB, with the max_capacitance of each output (pF)
pub fn pulse_spec(cell: &str, area: f64, max_capacitance: f64, low_max_capacitance: f64, grid: Grid) -> PulseSpec {
    PulseSpec {
        cell: cell.into(),
        clock: "CLK".into(),
        high: "P".into(),
        low: "PB".into(),
        loads: pulse_loads(max_capacitance),
        max_capacitance,
        low_loads: pulse_loads(low_max_capacitance),
        low_max_capacitance,
        area,
        grid,
    }
}

impl PulseSpec {
    /// The heavier of the two loads of a grid column (pF), which sets the deck's settling time
    fn heavier(&self, column: usize) -> f64 {
        self.loads[column].max(self.low_loads[column])
    }
}

/// Refuses a load grid that does not increase or that reaches beyond max_capacitance.
pub fn check_loads(spec: &PulseSpec) -> Result<()> {
    for (output, loads, max_capacitance) in [(&spec.high, &spec.loads, spec.max_capacitance), (&spec.low, &spec.low_loads, spec.low_max_capacitance)] {
        for pair in loads.windows(2) {
            if !(pair[1] > pair[0]) {
                fail!("{}: loads of {} must increase, not {} then {} pF", spec.cell, output, pair[0], pair[1]);
            }
        }
        let largest = loads[loads.len() - 1];
        if largest > max_capacitance {
            fail!("{}: load {} pF of {} lies above max_capacitance {} pF", spec.cell, largest, output, max_capacitance);
        }
    }
    if !spec.grid.transitions().contains(&MIDDLE) || !spec.grid.loads().contains(&MIDDLE) {
        fail!("{}: the grid has no middle point for pin capacitance", spec.cell);
    }
    Ok(())
}

// ------------------------------------------------------------------
// Deck
// ------------------------------------------------------------------

fn prelude(spec: &PulseSpec, corner: &Corner, models: &Path, netlist: &Path, label: &str) -> Result<String> {
    let order = arcs::ports(netlist, &spec.cell)?;
    for pin in [&spec.clock, &spec.high, &spec.low] {
        if !order.contains(pin) {
            fail!("{}: {} is no port of {} in {}", label, pin, spec.cell, netlist.display());
        }
    }
    let mut nodes = Vec::new();
    for port in &order {
        let node = match port.as_str() {
            "VPWR" | "VPB" | "VGND" | "VNB" => port.to_lowercase(),
            name if name == spec.clock => "clk".to_string(),
            name if name == spec.high => "p".to_string(),
            name if name == spec.low => "pb".to_string(),
            name => fail!("{}: port {} has no level", label, name),
        };
        nodes.push(node);
    }
    let mut deck = deck::header(&format!("adslice characterise {}", label), models, netlist, corner);
    deck.push_str("vclk clk 0 pwl(0 0 1e-9 0)\n");
    writeln!(deck, "xdut {} {}", nodes.join(" "), spec.cell).unwrap();
    deck.push_str("cloadp p 0 1f\ncloadpb pb 0 1f\n");
    deck.push_str(".control\nset num_threads=1\n");
    Ok(deck)
}

/// The output edges of a pulse: which output, its node, its edge and whether it starts
/// the pulse
const PULSE_EDGES: [(&str, Edge, &str); 4] = [("p", Edge::Rise, "start"), ("p", Edge::Fall, "end"), ("pb", Edge::Fall, "start"), ("pb", Edge::Rise, "end")];

fn edge_delay(name: &str, node: &str, edge: Edge, from: f64, vdd: f64) -> String {
    let half = volts(vdd * deck::DELAY_THRESHOLD);
    format!(
        "meas tran {} trig v(clk) val={} rise=1 td={:e} targ v({}) val={} {}=1 td={:e}\n",
        name,
        half,
        from,
        node,
        half,
        edge.word(),
        from
    )
}

fn edge_slew(name: &str, node: &str, edge: Edge, from: f64, vdd: f64) -> String {
    let (first, second) = match edge {
        Edge::Rise => (deck::SLEW_LOWER, deck::SLEW_UPPER),
        Edge::Fall => (deck::SLEW_UPPER, deck::SLEW_LOWER),
    };
    format!(
        "meas tran {} trig v({}) val={} {}=1 td={:e} targ v({}) val={} {}=1 td={:e}\n",
        name,
        node,
        volts(vdd * first),
        edge.word(),
        from,
        node,
        volts(vdd * second),
        edge.word(),
        from
    )
}

fn extreme(name: &str, kind: &str, node: &str, from: f64, to: f64, expected: &mut Vec<String>) -> String {
    expected.push(name.to_string());
    format!("meas tran {} {} v({}) from={:e} to={:e}\n", name, kind, node, from, to)
}

fn delay_job(spec: &PulseSpec, corner: &Corner, models: &Path, netlist: &Path, run_root: &Path, row: usize) -> Result<Job> {
    let label = format!("{}/{}/pulse_{}", spec.cell, corner.name, row);
    let vdd = corner.vdd;
    let mut deck = prelude(spec, corner, models, netlist, &label)?;
    let mut expected = Vec::new();
    let ramp = deck::ramp(TRANSITIONS[row]);
    for column in spec.grid.loads() {
        let load = spec.heavier(column);
        // Rising clock and its pulse, then a falling clock that must give none
        let point = RiseFallPoint { ramp, settle: settle(load) };
        let suffix = format!("{}_{}", row, column);
        writeln!(deck, "\n* point {} {}", row, column).unwrap();
        deck.push_str(&ngspice::mark(&format!("{} {}", row, column)));
        writeln!(deck, "alter cloadp = {:e}", spec.loads[column] * 1e-12).unwrap();
        writeln!(deck, "alter cloadpb = {:e}", spec.low_loads[column] * 1e-12).unwrap();
        writeln!(deck, "alter @vclk[pwl] = {}", pwl(&point.wave(vdd))).unwrap();
        deck.push_str(&transient(step(ramp, load), point.stop()));

        // Start and end of each pulse
        let (from, to) = point.window(Edge::Rise);
        for (node, edge, part) in PULSE_EDGES {
            let (delay, slew) = (format!("{}_{}_{}", node, part, suffix), format!("{}_{}_slew_{}", node, part, suffix));
            deck.push_str(&edge_delay(&delay, node, edge, from, vdd));
            deck.push_str(&edge_slew(&slew, node, edge, from, vdd));
            expected.extend([delay, slew]);
        }
        deck.push_str(&extreme(&format!("p_peak_{}", suffix), "max", "p", from, to, &mut expected));
        deck.push_str(&extreme(&format!("pb_peak_{}", suffix), "min", "pb", from, to, &mut expected));
        deck.push_str(&energy_measures("clock", &format!("rise_{}", suffix), "vclk", from, to, &mut expected));

        // Falling clock
        let (from, to) = point.window(Edge::Fall);
        deck.push_str(&extreme(&format!("p_quiet_{}", suffix), "max", "p", from, to, &mut expected));
        deck.push_str(&extreme(&format!("pb_quiet_{}", suffix), "min", "pb", from, to, &mut expected));
        deck.push_str(&energy_measures("clock", &format!("fall_{}", suffix), "vclk", from, to, &mut expected));
        deck.push_str("destroy all\n");
    }

    // Leakage from an operating point with the clock held
    if row == MIDDLE {
        for (state, level) in [("high", vdd), ("low", 0.0)] {
            deck.push_str(&ngspice::mark(&format!("leakage {}", state)));
            writeln!(deck, "alter @vclk[pwl] = {}", pwl(&[(0.0, level), (1.0, level)])).unwrap();
            deck.push_str("op\n");
            let name = format!("leakage_{}", state);
            writeln!(deck, "let {} = -({} * i(vpwr) + {} * i(vpb) + {} * i(vclk))\nprint {}", name, vdd, vdd, level, name).unwrap();
            expected.push(name);
            deck.push_str("destroy all\n");
        }
    }
    Ok(finish(label, run_root, deck, expected))
}

/// Every ngspice job of a pulse generator at a corner
pub fn pulse_jobs(spec: &PulseSpec, corner: &Corner, models: &Path, netlist: &Path, run_root: &Path) -> Result<Vec<Job>> {
    check_loads(spec)?;
    spec.grid.transitions().into_iter().map(|row| delay_job(spec, corner, models, netlist, run_root, row)).collect()
}

// ------------------------------------------------------------------
// Figures and cell data
// ------------------------------------------------------------------

/// Figures of a pulse generator over its grid: delays and transitions (ns) and energies (pJ)
/// by transition and load. A `bench` form of the cell can take these without the Liberty.
#[derive(Clone, Debug)]
pub struct PulseFigures {
    /// Rising clock to the start and the end of the high pulse, and their transitions
    pub high_start: Table,
    pub high_end: Table,
    pub high_start_transition: Table,
    pub high_end_transition: Table,
    /// The same for the low pulse
    pub low_start: Table,
    pub low_end: Table,
    pub low_start_transition: Table,
    pub low_end_transition: Table,
    /// Supply energy of a rising clock less leakage and both loads' C V^2, indexed by the
    /// high output's load
    pub pulse_energy: Table,
    /// Supply energy of a falling clock less leakage, by transition at the middle load
    pub fall_energy: Vec<f64>,
    /// Clock charge over swing at the middle of the grid (pF)
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    /// Leakage with the clock high and low (nW)
    pub leakage_high: f64,
    pub leakage_low: f64,
}

impl PulseFigures {
    /// Width of each pulse at half swing (ns)
    pub fn width(&self, high: bool) -> Table {
        let (start, end) = if high { (&self.high_start, &self.high_end) } else { (&self.low_start, &self.low_end) };
        let values = start.values.iter().zip(&end.values).map(|(a, b)| a.iter().zip(b).map(|(a, b)| b - a).collect()).collect();
        Table { index_1: start.index_1.clone(), index_2: start.index_2.clone(), values }
    }
}

pub fn pulse_figures(spec: &PulseSpec, corner: &Corner, measures: &[Measures]) -> Result<PulseFigures> {
    check_loads(spec)?;
    let what = format!("{}/{}", spec.cell, corner.name);
    let vdd = corner.vdd;
    let rows = spec.grid.transitions();
    let columns = spec.grid.loads();
    if measures.len() != rows.len() {
        fail!("{}: {} job results for {} jobs", what, measures.len(), rows.len());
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
    let row_index: Vec<f64> = rows.iter().map(|&i| TRANSITIONS[i]).collect();
    let column_index: Vec<f64> = columns.iter().map(|&j| spec.loads[j]).collect();
    let low_column_index: Vec<f64> = columns.iter().map(|&j| spec.low_loads[j]).collect();

    // Full swing on the rising clock, none on the falling one
    let (low_rail, high_rail) = (RAIL_SHARE * vdd, (1.0 - RAIL_SHARE) * vdd);
    for &i in &rows {
        for &j in &columns {
            let at = format!("at transition {} ns and loads {} and {} pF", TRANSITIONS[i], spec.loads[j], spec.low_loads[j]);
            let suffix = format!("{}_{}", i, j);
            let peak = get(format!("p_peak_{}", suffix))?;
            if !(peak > high_rail) {
                fail!("{}: {} reaches only {} V {}", what, spec.high, peak, at);
            }
            let peak = get(format!("pb_peak_{}", suffix))?;
            if !(peak < low_rail) {
                fail!("{}: {} falls only to {} V {}", what, spec.low, peak, at);
            }
            let quiet = get(format!("p_quiet_{}", suffix))?;
            if !(quiet < low_rail) {
                fail!("{}: {} rises to {} V on a falling {} {}", what, spec.high, quiet, spec.clock, at);
            }
            let quiet = get(format!("pb_quiet_{}", suffix))?;
            if !(quiet > high_rail) {
                fail!("{}: {} falls to {} V on a falling {} {}", what, spec.low, quiet, spec.clock, at);
            }
        }
    }

    // Tables
    let grid_on = |index_2: &Vec<f64>, value: &dyn Fn(usize, usize) -> Result<f64>| -> Result<Table> {
        let mut values = Vec::new();
        for &i in &rows {
            let mut row = Vec::new();
            for &j in &columns {
                row.push(value(i, j)?);
            }
            values.push(row);
        }
        Ok(Table { index_1: row_index.clone(), index_2: index_2.clone(), values })
    };
    let grid = |value: &dyn Fn(usize, usize) -> Result<f64>| grid_on(&column_index, value);
    let low_grid = |value: &dyn Fn(usize, usize) -> Result<f64>| grid_on(&low_column_index, value);
    let seconds = |name: &'static str| move |i: usize, j: usize| -> Result<f64> { Ok(get(format!("{}_{}_{}", name, i, j))? * 1e9) };
    let window = |i: usize, j: usize, edge: Edge| {
        let (from, to) = RiseFallPoint { ramp: deck::ramp(TRANSITIONS[i]), settle: settle(spec.heavier(j)) }.window(edge);
        to - from
    };
    let pulse_energy = grid(&|i, j| {
        let loads = (spec.loads[j] + spec.low_loads[j]) * 1e-12 * vdd * vdd;
        Ok((energy(&get, "clock", &format!("rise_{}_{}", i, j), window(i, j, Edge::Rise), vdd)? - loads) * 1e12)
    })?;
    let mut fall_energy = Vec::new();
    for &i in &rows {
        fall_energy.push(energy(&get, "clock", &format!("fall_{}_{}", i, MIDDLE), window(i, MIDDLE, Edge::Fall), vdd)? * 1e12);
    }
    let charge = |edge: Edge| -> Result<f64> { Ok(get(format!("clock_input_{}_{}_{}", edge.word(), MIDDLE, MIDDLE))?.abs() / vdd * 1e12) };
    Ok(PulseFigures {
        high_start: grid(&seconds("p_start"))?,
        high_end: grid(&seconds("p_end"))?,
        high_start_transition: grid(&seconds("p_start_slew"))?,
        high_end_transition: grid(&seconds("p_end_slew"))?,
        low_start: low_grid(&seconds("pb_start"))?,
        low_end: low_grid(&seconds("pb_end"))?,
        low_start_transition: low_grid(&seconds("pb_start_slew"))?,
        low_end_transition: low_grid(&seconds("pb_end_slew"))?,
        pulse_energy,
        fall_energy,
        rise_capacitance: charge(Edge::Rise)?,
        fall_capacitance: charge(Edge::Fall)?,
        leakage_high: get("leakage_high".into())? * 1e9,
        leakage_low: get("leakage_low".into())? * 1e9,
    })
}

fn arc(related: &str, sense: Sense, rise: Option<(&Table, &Table)>, fall: Option<(&Table, &Table)>) -> Timing {
    Timing {
        related_pin: related.to_string(),
        timing_type: TimingType::Combinational,
        sense: Some(sense),
        when: None,
        cell_rise: rise.map(|(delay, _)| delay.clone()),
        cell_fall: fall.map(|(delay, _)| delay.clone()),
        rise_transition: rise.map(|(_, slew)| slew.clone()),
        fall_transition: fall.map(|(_, slew)| slew.clone()),
        rise_constraint: None,
        fall_constraint: None,
    }
}

/// Liberty data of a pulse generator. Each pulse is a pair of arcs from the clock's rising
/// edge, one for its start and one for its end. The energy of a rising clock is shared
/// equally by the four output edges of its pulses, and a falling clock's energy stands on
/// the clock pin.
pub fn pulse_data(spec: &PulseSpec, corner: &Corner, measures: &[Measures]) -> Result<CellData> {
    let figures = pulse_figures(spec, corner, measures)?;
    let quarter = Table {
        values: figures.pulse_energy.values.iter().map(|row| row.iter().map(|value| value / 4.0).collect()).collect(),
        ..figures.pulse_energy.clone()
    };
    let low_quarter = Table { index_2: spec.grid.loads().iter().map(|&j| spec.low_loads[j]).collect(), ..quarter.clone() };
    let output = |name: &str, kind: PulseClock, max_capacitance: f64, energy: &Table, timing: Vec<Timing>| PinData {
        name: name.to_string(),
        direction: PinDirection::Output,
        clock: false,
        capacitance: None,
        rise_capacitance: None,
        fall_capacitance: None,
        function: None,
        max_capacitance: Some(max_capacitance),
        pulse_clock: Some(kind),
        timing,
        power: vec![InternalPower { related_pin: Some(spec.clock.clone()), rise_power: energy.clone(), fall_power: energy.clone() }],
    };
    let rows: Vec<f64> = spec.grid.transitions().iter().map(|&i| TRANSITIONS[i]).collect();
    let clock = PinData {
        name: spec.clock.clone(),
        direction: PinDirection::Input,
        clock: true,
        capacitance: Some((figures.rise_capacitance + figures.fall_capacitance) / 2.0),
        rise_capacitance: Some(figures.rise_capacitance),
        fall_capacitance: Some(figures.fall_capacitance),
        function: None,
        max_capacitance: None,
        pulse_clock: None,
        timing: Vec::new(),
        power: vec![InternalPower {
            related_pin: None,
            rise_power: one_row(rows.clone(), vec![0.0; rows.len()]),
            fall_power: one_row(rows, figures.fall_energy.clone()),
        }],
    };
    let high = output(
        &spec.high,
        PulseClock::RiseTriggeredHighPulse,
        spec.max_capacitance,
        &quarter,
        vec![
            arc(&spec.clock, Sense::PositiveUnate, Some((&figures.high_start, &figures.high_start_transition)), None),
            arc(&spec.clock, Sense::NegativeUnate, None, Some((&figures.high_end, &figures.high_end_transition))),
        ],
    );
    let low = output(
        &spec.low,
        PulseClock::RiseTriggeredLowPulse,
        spec.low_max_capacitance,
        &low_quarter,
        vec![
            arc(&spec.clock, Sense::NegativeUnate, None, Some((&figures.low_start, &figures.low_start_transition))),
            arc(&spec.clock, Sense::PositiveUnate, Some((&figures.low_end, &figures.low_end_transition)), None),
        ],
    );
    let leakage = vec![
        Leakage { when: spec.clock.clone(), value: figures.leakage_high },
        Leakage { when: format!("!{}", spec.clock), value: figures.leakage_low },
    ];
    Ok(CellData { name: spec.cell.clone(), area: spec.area, pins: vec![clock, high, low], leakage, register: None })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn tt() -> Corner {
        Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 }
    }

    fn spec(cell: &str) -> PulseSpec {
        pulse_spec(cell, 3.0, MAX_CAPACITANCE, 1.5 * MAX_CAPACITANCE, Grid::Reduced)
    }

    fn jobs(cell: &str) -> Vec<Job> {
        let dir = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/runs/pulse/unit");
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join(format!("{}.spice", cell));
        std::fs::write(&path, format!(".subckt {} CLK VGND VNB VPB VPWR P PB\n.ends\n", cell)).unwrap();
        pulse_jobs(&spec(cell), &tt(), Path::new("/models/sky130.lib.spice"), &path, &dir.join("runs")).unwrap()
    }

    /// A pulse from 100 to 300 ps on both outputs, 1.7 V high
    fn measures(jobs: &[Job]) -> Vec<Measures> {
        jobs.iter()
            .map(|job| {
                job.expected
                    .iter()
                    .map(|name| {
                        let value = if name.contains("_slew_") {
                            3e-11
                        } else if name.contains("_start_") {
                            1e-10
                        } else if name.contains("_end_") {
                            3e-10
                        } else if name.starts_with("p_peak") || name.starts_with("pb_quiet") {
                            1.7
                        } else if name.starts_with("pb_peak") || name.starts_with("p_quiet") {
                            0.1
                        } else if name.contains("settled") || name.starts_with("leakage") {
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
    fn load_above_max_capacitance_is_refused() {
        let mut generator = spec("unitpulse_a");
        assert!(check_loads(&generator).is_ok());
        generator.max_capacitance = generator.loads[6] * 0.99;
        let err = check_loads(&generator).unwrap_err();
        assert!(err.0.contains("of P lies above max_capacitance"), "{}", err);
        let mut generator = spec("unitpulse_a");
        generator.low_max_capacitance = generator.low_loads[6] * 0.99;
        let err = check_loads(&generator).unwrap_err();
        assert!(err.0.contains("of PB lies above max_capacitance"), "{}", err);
        let mut generator = spec("unitpulse_a");
        generator.loads.swap(2, 3);
        assert!(check_loads(&generator).is_err());
        let mut generator = spec("unitpulse_a");
        generator.low_loads.swap(2, 3);
        assert!(check_loads(&generator).is_err());
    }

    #[test]
    fn loads_end_at_max_capacitance() {
        for largest in [0.03, 0.05] {
            let loads = pulse_loads(largest);
            assert_eq!(loads[0], LIGHTEST);
            assert_eq!(loads[6], largest);
            assert!(loads.windows(2).all(|pair| pair[1] > pair[0] * 1.5), "{:?}", loads);
        }
    }

    #[test]
    fn deck_loads_both_outputs_and_times_each_edge_from_the_rising_clock() {
        let jobs = jobs("unitpulse_b");
        assert_eq!(jobs.len(), 1);
        let deck = &jobs[0].deck;
        assert!(deck.contains("xdut clk vgnd vnb vpb vpwr p pb unitpulse_b\n"), "{}", deck);
        let generator = spec("unitpulse_b");
        let (load, low_load) = (format!("{:e}", generator.loads[6] * 1e-12), format!("{:e}", generator.low_loads[6] * 1e-12));
        assert!(deck.contains(&format!("alter cloadp = {}\nalter cloadpb = {}\n", load, low_load)), "{}", deck);
        for (node, edge, part) in PULSE_EDGES {
            let start = format!("meas tran {}_{}_3_6 trig v(clk) val=0.9 rise=1 td=", node, part);
            let line = deck.lines().find(|line| line.starts_with(&start)).unwrap_or_else(|| panic!("{}", start));
            assert!(line.contains(&format!("targ v({}) val=0.9 {}=1", node, edge.word())), "{}", line);
        }
        assert!(deck.contains("echo \"adslice point leakage low\"\n"));
    }

    #[test]
    fn figures_and_cell_from_the_measures() {
        let jobs = jobs("unitpulse_c");
        let found = measures(&jobs);
        let figures = pulse_figures(&spec("unitpulse_c"), &tt(), &found).unwrap();
        assert!((figures.high_start.values[0][0] - 0.1).abs() < 1e-12);
        assert!((figures.width(true).values[0][2] - 0.2).abs() < 1e-12);
        let cell = pulse_data(&spec("unitpulse_c"), &tt(), &found).unwrap();
        crate::characterise::liberty::check_cell(&cell).unwrap();
        let names: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["CLK", "P", "PB"]);
        assert_eq!(cell.pins[1].pulse_clock, Some(PulseClock::RiseTriggeredHighPulse));
        assert_eq!(cell.pins[2].pulse_clock, Some(PulseClock::RiseTriggeredLowPulse));
        assert_eq!(cell.pins[1].max_capacitance, Some(MAX_CAPACITANCE));
        assert_eq!(cell.pins[2].max_capacitance, Some(1.5 * MAX_CAPACITANCE));
        let low_loads: Vec<f64> = spec("unitpulse_c").grid.loads().iter().map(|&j| spec("unitpulse_c").low_loads[j]).collect();
        assert_eq!(cell.pins[2].timing[0].cell_fall.as_ref().unwrap().index_2, low_loads);
        assert_eq!(cell.pins[2].power[0].rise_power.index_2, low_loads);

        // Start of PB on its falling arc, end on its rising arc
        let low = &cell.pins[2];
        assert_eq!(low.timing[0].sense, Some(Sense::NegativeUnate));
        assert!((low.timing[0].cell_fall.as_ref().unwrap().values[0][0] - 0.1).abs() < 1e-12);
        assert!((low.timing[1].cell_rise.as_ref().unwrap().values[0][0] - 0.3).abs() < 1e-12);

        // A quarter of the pulse energy on each output edge
        let quarter = figures.pulse_energy.values[0][1] / 4.0;
        for pin in &cell.pins[1..] {
            assert!((pin.power[0].rise_power.values[0][1] - quarter).abs() < 1e-12);
            assert!((pin.power[0].fall_power.values[0][1] - quarter).abs() < 1e-12);
        }
    }

    #[test]
    fn output_on_a_falling_clock_is_refused_just_past_the_rail_share() {
        let jobs = jobs("unitpulse_d");
        for (name, passing, failing, message) in [
            ("p_quiet_3_3", 0.179, 0.181, "P rises to 0.181 V on a falling CLK"),
            ("pb_quiet_3_3", 1.621, 1.619, "PB falls to 1.619 V on a falling CLK"),
            ("p_peak_3_0", 1.621, 1.619, "P reaches only 1.619 V"),
            ("pb_peak_3_6", 0.179, 0.181, "PB falls only to 0.181 V"),
        ] {
            let mut found = measures(&jobs);
            found[0].insert(name.into(), passing);
            assert!(pulse_figures(&spec("unitpulse_d"), &tt(), &found).is_ok(), "{} at {}", name, passing);
            found[0].insert(name.into(), failing);
            let err = pulse_figures(&spec("unitpulse_d"), &tt(), &found).unwrap_err();
            assert!(err.0.contains(message), "{}", err);
        }
    }

    #[test]
    fn missing_measure_or_job_fails() {
        let jobs = jobs("unitpulse_e");
        let mut found = measures(&jobs);
        found[0].remove("pb_end_3_3");
        let err = pulse_figures(&spec("unitpulse_e"), &tt(), &found).unwrap_err();
        assert!(err.0.contains("no measure pb_end_3_3"), "{}", err);
        let err = pulse_figures(&spec("unitpulse_e"), &tt(), &[]).unwrap_err();
        assert!(err.0.contains("0 job results for 1 jobs"), "{}", err);
    }
}
