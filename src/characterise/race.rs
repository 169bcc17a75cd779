// ------------------------------------------------------------------
// race.rs    Hold race of flip-flops in a row, from the tables
// ------------------------------------------------------------------

use super::arcs::{MIDDLE, TRANSITIONS};
use super::datasheet::{flop_figures, pin, timing};
use super::deck;
use super::guard;
use super::model::{CellData, Corner, PinData, PinDirection, Table, Timing, TimingType};
use super::ngspice::{Job, Measures};
use super::sequential::{boundary, flop_jobs, FlopSpec, Grid, CONSTRAINT_TRANSITIONS};
use crate::{fail, Result};
use std::path::Path;

/// The rising-D hold must lie this far below the rising CLK to Q (ps)
pub const REQUIRED_MARGIN_PS: f64 = 100.0;

/// Fastest clock transition of the tables (ns)
pub const FASTEST_CLOCK: f64 = TRANSITIONS[0];

/// Two index values closer than this share of the larger are taken as one
const SAME_SHARE: f64 = 1e-9;

/// The entries around a value of one index and the weight of the upper one. An index of
/// one entry answers only at that entry, and a value outside the index fails.
fn bracket(index: &[f64], value: f64, what: &str) -> Result<(usize, usize, f64)> {
    if index.is_empty() {
        fail!("{}: the table has no index", what);
    }
    if index.windows(2).any(|pair| !(pair[0] < pair[1])) {
        fail!("{}: the index {:?} does not increase", what, index);
    }
    let same = |a: f64, b: f64| (a - b).abs() <= SAME_SHARE * a.abs().max(b.abs());
    if !value.is_finite() {
        fail!("{}: {} is no index value", what, value);
    }
    let (first, last) = (index[0], index[index.len() - 1]);
    if same(value, first) {
        return Ok((0, 0, 0.0));
    }
    if same(value, last) {
        return Ok((index.len() - 1, index.len() - 1, 0.0));
    }
    if value < first || value > last {
        fail!("{}: {} lies outside the index from {} to {}", what, value, first, last);
    }
    let upper = index.iter().position(|&entry| entry >= value).unwrap();
    if same(index[upper], value) {
        return Ok((upper, upper, 0.0));
    }
    let lower = upper - 1;
    Ok((lower, upper, (value - index[lower]) / (index[upper] - index[lower])))
}

/// A table's value at a point between its entries, linear in each index as static timing
/// tools read it. A point outside the table fails rather than extrapolating.
pub fn interpolate(table: &Table, first: f64, second: f64, what: &str) -> Result<f64> {
    if table.index_2.is_empty() {
        fail!("{}: the table has one index only", what);
    }
    if table.values.len() != table.index_1.len() || table.values.iter().any(|row| row.len() != table.index_2.len()) {
        fail!("{}: the values do not fill a {} by {} table", what, table.index_1.len(), table.index_2.len());
    }
    let (i0, i1, u) = bracket(&table.index_1, first, &format!("{} index_1", what))?;
    let (j0, j1, v) = bracket(&table.index_2, second, &format!("{} index_2", what))?;
    let value = |i: usize, j: usize| table.values[i][j];
    let near = value(i0, j0) * (1.0 - v) + value(i0, j1) * v;
    let far = value(i1, j0) * (1.0 - v) + value(i1, j1) * v;
    Ok(near * (1.0 - u) + far * u)
}

/// The hold race of a cell driving its own D at one corner (ps, the transition in ps too).
#[derive(Clone, Debug, PartialEq)]
pub struct Race {
    pub cell: String,
    pub corner: String,
    /// Q's rise transition into one D pin at the fastest clock edge
    pub data_transition_ps: f64,
    /// Rising-D hold at that D transition and the fastest clock edge
    pub hold_ps: f64,
    /// Rising CLK to Q at the least load and the fastest clock edge
    pub clock_to_q_ps: f64,
    pub margin_ps: f64,
}

impl Race {
    pub fn meets(&self) -> bool {
        self.margin_ps >= REQUIRED_MARGIN_PS
    }
}

/// The race of a flip-flop with pins CLK, D and Q from its characterised tables.
pub fn race(cell: &CellData, corner: &str) -> Result<Race> {
    let what = format!("{} at {}", cell.name, corner);
    let Some(data_load) = pin(cell, "D")?.capacitance else {
        fail!("{}: D has no capacitance", what);
    };
    let arc = timing(cell, "Q", "CLK", TimingType::RisingEdge)?;
    let (Some(transitions), Some(delays)) = (&arc.rise_transition, &arc.cell_rise) else {
        fail!("{}: Q has no rise tables", what);
    };
    let data_transition = interpolate(transitions, FASTEST_CLOCK, data_load, &format!("{} Q rise transition", what))?;
    let Some(&least_load) = delays.index_2.first() else {
        fail!("{}: the CLK to Q table has no load", what);
    };
    let clock_to_q = interpolate(delays, FASTEST_CLOCK, least_load, &format!("{} CLK to Q rising", what))?;
    let Some(holds) = &timing(cell, "D", "CLK", TimingType::HoldRising)?.rise_constraint else {
        fail!("{}: D has no rising hold table", what);
    };
    let hold = interpolate(holds, data_transition, FASTEST_CLOCK, &format!("{} rising-D hold", what))?;
    Ok(Race {
        cell: cell.name.clone(),
        corner: corner.to_string(),
        data_transition_ps: data_transition * 1e3,
        hold_ps: hold * 1e3,
        clock_to_q_ps: clock_to_q * 1e3,
        margin_ps: (clock_to_q - hold) * 1e3,
    })
}

// ------------------------------------------------------------------
// Race tables alone
// ------------------------------------------------------------------

/// The characteriser's jobs on the full grid that a race reads: CLK to Q at the fastest
/// clock edge, the searches at the fastest clock edge and the pin charges.
pub const RACE_JOBS: [&str; 3] = ["clk_to_q_0", "hold_0", "power"];

/// The jobs of a flip-flop that its race reads. They are the characteriser's own decks,
/// 3 of the 17 of a full grid, so a cell characterised on a smaller grid or at a corner
/// outside sign-off gets its race at a sixth of the cost.
pub fn race_jobs(spec: &FlopSpec, corner: &Corner, models: &Path, netlist: &Path, run_root: &Path) -> Result<Vec<Job>> {
    let full = FlopSpec { grid: Grid::Full, ..spec.clone() };
    let jobs: Vec<Job> = flop_jobs(&full, corner, models, netlist, run_root)?
        .into_iter()
        .filter(|job| RACE_JOBS.iter().any(|ending| job.label.ends_with(&format!("/{}", ending))))
        .collect();
    if jobs.len() != RACE_JOBS.len() {
        fail!("{} at {}: {} of the race's {} jobs found", spec.cell, corner.name, jobs.len(), RACE_JOBS.len());
    }
    Ok(jobs)
}

/// A cell holding only what a race reads, built from the measures of `race_jobs` in the
/// characteriser's units: Q's rise delay and transition over every load at the fastest
/// clock edge, the guarded rising-D hold over every D transition at the fastest clock
/// edge, and D's capacitance.
pub fn race_cell(spec: &FlopSpec, corner: &Corner, measures: &[Measures]) -> Result<CellData> {
    let what = format!("{} at {}", spec.cell, corner.name);
    if measures.len() != RACE_JOBS.len() {
        fail!("{}: {} job results for the race's {} jobs", what, measures.len(), RACE_JOBS.len());
    }
    let mut all = Measures::new();
    for found in measures {
        all.extend(found.iter().map(|(name, value)| (name.clone(), *value)));
    }
    let get = |name: String| -> Result<f64> {
        match all.get(&name) {
            Some(value) => Ok(*value),
            None => fail!("{}: no measure {}", what, name),
        }
    };

    // Fastest clock row of CLK to Q
    let row = |kind: &str| -> Result<Table> {
        let values = (0..spec.loads.len()).map(|column| Ok(get(format!("{}_rise_0_{}", kind, column))? * 1e9)).collect::<Result<Vec<f64>>>()?;
        Ok(Table { index_1: vec![TRANSITIONS[0]], index_2: spec.loads.to_vec(), values: vec![values] })
    };
    let output = Timing {
        related_pin: spec.clock.clone(),
        timing_type: TimingType::RisingEdge,
        sense: None,
        when: None,
        cell_rise: Some(row("delay")?),
        cell_fall: None,
        rise_transition: Some(row("slew")?),
        fall_transition: None,
        rise_constraint: None,
        fall_constraint: None,
    };

    // Rising-D hold at the fastest clock edge, with the searches' own ends
    let clock_ramp = deck::ramp(CONSTRAINT_TRANSITIONS[0]);
    let mut holds = Vec::new();
    for (data, transition) in CONSTRAINT_TRANSITIONS.iter().enumerate() {
        let reach = (deck::ramp(*transition) / 2.0 + clock_ramp / 2.0 + 1e-9) * 1e12;
        let found = boundary(&all, &format!("hold_rise_{}_0", data), &format!("{} hold_rising D rise {}/{}", what, transition, CONSTRAINT_TRANSITIONS[0]), -reach, reach)?;
        holds.push(vec![guard::guarded(found) / 1000.0]);
    }
    let hold = Timing {
        timing_type: TimingType::HoldRising,
        cell_rise: None,
        rise_transition: None,
        rise_constraint: Some(Table { index_1: CONSTRAINT_TRANSITIONS.to_vec(), index_2: vec![CONSTRAINT_TRANSITIONS[0]], values: holds }),
        ..output.clone()
    };

    // D's capacitance from its charge on both edges at the middle transition
    let charge = |edge: &str| -> Result<f64> { Ok(get(format!("data_input_{}_{}", edge, MIDDLE))?.abs() / corner.vdd * 1e12) };
    let (rise, fall) = (charge("rise")?, charge("fall")?);
    let pin = |name: &str, direction: PinDirection, capacitance: Option<f64>, timing: Vec<Timing>| PinData {
        name: name.to_string(),
        direction,
        clock: false,
        capacitance,
        rise_capacitance: None,
        fall_capacitance: None,
        function: None,
        max_capacitance: None,
        pulse_clock: None,
        timing,
        power: Vec::new(),
    };
    Ok(CellData {
        name: spec.cell.clone(),
        area: spec.area,
        pins: vec![pin(&spec.data, PinDirection::Input, Some((rise + fall) / 2.0), vec![hold]), pin(&spec.output, PinDirection::Output, None, vec![output])],
        leakage: Vec::new(),
        register: None,
    })
}

// ------------------------------------------------------------------
// Sequencing overhead
// ------------------------------------------------------------------

/// The larger setup plus the larger CLK to Q, whichever edges they come from.
pub fn overhead(setup_rise: f64, setup_fall: f64, clock_to_q_rise: f64, clock_to_q_fall: f64) -> f64 {
    setup_rise.max(setup_fall) + clock_to_q_rise.max(clock_to_q_fall)
}

/// Sequencing overhead at the middle of the tables (ps).
pub fn sequencing_overhead_ps(cell: &CellData, vdd: f64) -> Result<f64> {
    let figures = flop_figures(cell, vdd)?;
    Ok(overhead(figures.setup_rise, figures.setup_fall, figures.clock_to_q_rise, figures.clock_to_q_fall))
}

// ------------------------------------------------------------------
// Summary of a project run
// ------------------------------------------------------------------

pub const RACE_HEADER: &str = "cell,corner,data_transition_ps,hold_ps,clock_to_q_ps,margin_ps";

pub fn race_line(entry: &Race) -> String {
    format!("{},{},{:.3},{:.3},{:.3},{:.3}", entry.cell, entry.corner, entry.data_transition_ps, entry.hold_ps, entry.clock_to_q_ps, entry.margin_ps)
}

pub fn read_races(path: &Path) -> Result<Vec<Race>> {
    let text = match std::fs::read_to_string(path) {
        Ok(text) => text,
        Err(_) => fail!("{}: no race summary; run adslice chain first", path.display()),
    };
    let mut lines = text.lines();
    if lines.next() != Some(RACE_HEADER) {
        fail!("{}: not a race summary of this version, whose header is {}", path.display(), RACE_HEADER);
    }
    let mut found = Vec::new();
    for line in lines {
        let fields: Vec<&str> = line.split(',').collect();
        let [cell, corner, transition, hold, delay, margin] = fields.as_slice() else {
            fail!("{}: line '{}' does not have six fields", path.display(), line);
        };
        if cell.is_empty() || corner.is_empty() {
            fail!("{}: line '{}' names no cell or corner", path.display(), line);
        }
        let number = |text: &str| -> Result<f64> {
            match text.parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                _ => fail!("{}: '{}' is not a time in '{}'", path.display(), text, line),
            }
        };
        let entry = Race {
            cell: cell.to_string(),
            corner: corner.to_string(),
            data_transition_ps: number(transition)?,
            hold_ps: number(hold)?,
            clock_to_q_ps: number(delay)?,
            margin_ps: number(margin)?,
        };
        if !(entry.data_transition_ps > 0.0 && entry.clock_to_q_ps > 0.0) || (entry.clock_to_q_ps - entry.hold_ps - entry.margin_ps).abs() > 0.01 {
            fail!("{}: the figures of '{}' do not fit together", path.display(), line);
        }
        found.push(entry);
    }
    if found.is_empty() {
        fail!("{}: the race summary is empty", path.display());
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(index_1: &[f64], index_2: &[f64], values: &[&[f64]]) -> Table {
        Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values: values.iter().map(|row| row.to_vec()).collect() }
    }

    #[test]
    fn hand_values_between_entries() {
        // Rows 0.01 and 0.5 ns, columns 1 and 3 fF
        let rising = table(&[0.01, 0.5], &[1.0, 3.0], &[&[10.0, 30.0], &[50.0, 90.0]]);
        assert_eq!(interpolate(&rising, 0.01, 1.0, "t").unwrap(), 10.0);
        assert_eq!(interpolate(&rising, 0.5, 3.0, "t").unwrap(), 90.0);
        assert!((interpolate(&rising, 0.01, 1.5, "t").unwrap() - 15.0).abs() < 1e-12);
        // 0.255 ns is half way: 30 at 1 fF, 60 at 3 fF, 52.5 at 2.5 fF
        assert!((interpolate(&rising, 0.255, 1.0, "t").unwrap() - 30.0).abs() < 1e-12);
        assert!((interpolate(&rising, 0.255, 2.5, "t").unwrap() - 52.5).abs() < 1e-12);

        // The same table falling along both indices gives the mirrored answer
        let falling = table(&[0.01, 0.5], &[1.0, 3.0], &[&[90.0, 50.0], &[30.0, 10.0]]);
        assert!((interpolate(&falling, 0.255, 1.5, "t").unwrap() - 52.5).abs() < 1e-12);
        assert!((interpolate(&falling, 0.01, 2.5, "t").unwrap() - 60.0).abs() < 1e-12);
    }

    #[test]
    fn picks_the_interval_that_holds_the_value() {
        // Unequal steps, rising then falling between columns
        let bent = table(&[0.01], &[1.0, 2.0, 6.0], &[&[100.0, 300.0, 100.0]]);
        assert!((interpolate(&bent, 0.01, 1.5, "t").unwrap() - 200.0).abs() < 1e-12);
        assert!((interpolate(&bent, 0.01, 3.0, "t").unwrap() - 250.0).abs() < 1e-12);
        assert!((interpolate(&bent, 0.01, 2.0, "t").unwrap() - 300.0).abs() < 1e-12);
        let bowl = table(&[0.01], &[1.0, 2.0, 6.0], &[&[300.0, 100.0, 300.0]]);
        assert!((interpolate(&bowl, 0.01, 1.5, "t").unwrap() - 200.0).abs() < 1e-12);
        assert!((interpolate(&bowl, 0.01, 3.0, "t").unwrap() - 150.0).abs() < 1e-12);
    }

    #[test]
    fn outside_the_table_fails() {
        let grid = table(&[0.01, 0.5], &[1.0, 3.0], &[&[10.0, 30.0], &[50.0, 90.0]]);
        for (first, second) in [(0.0099, 1.0), (0.5001, 1.0), (0.01, 0.999), (0.01, 3.001), (f64::NAN, 1.0)] {
            assert!(interpolate(&grid, first, second, "t").is_err(), "{} {}", first, second);
        }

        // A single row answers at its own index only
        let row = table(&[0.1225], &[1.0, 3.0], &[&[10.0, 30.0]]);
        assert_eq!(interpolate(&row, 0.1225, 2.0, "t").unwrap(), 20.0);
        assert!(interpolate(&row, 0.01, 2.0, "t").is_err());
    }

    #[test]
    fn malformed_tables_fail() {
        let short = table(&[0.01, 0.5], &[1.0, 3.0], &[&[10.0, 30.0]]);
        assert!(interpolate(&short, 0.01, 1.0, "t").is_err());
        let backwards = table(&[0.5, 0.01], &[1.0, 3.0], &[&[10.0, 30.0], &[50.0, 90.0]]);
        assert!(interpolate(&backwards, 0.2, 1.0, "t").is_err());
        let flat = Table { index_1: vec![0.01, 0.5], index_2: Vec::new(), values: vec![vec![1.0, 2.0]] };
        assert!(interpolate(&flat, 0.01, 0.0, "t").is_err());
    }

    /// A flip-flop whose D pin is 2 fF, whose Q rises in 100 ps into 1 fF and 300 ps into
    /// 3 fF at the fastest clock edge, and whose rising-D hold grows from 150 ps at a 10 ps D
    /// edge to 395 ps at a 500 ps one.
    fn flop(clock_to_q_rise: f64, clock_to_q_fall: f64) -> CellData {
        use crate::characterise::model::{PinData, PinDirection, Timing};
        let clocks = [0.01, 0.1225];
        let loads = [0.001, 0.003];
        let delay = |rise: f64| table(&clocks, &loads, &[&[rise, rise + 0.05], &[rise + 0.1, rise + 0.15]]);
        let blank = Timing {
            related_pin: "CLK".into(),
            timing_type: TimingType::RisingEdge,
            sense: None,
            when: None,
            cell_rise: None,
            cell_fall: None,
            rise_transition: None,
            fall_transition: None,
            rise_constraint: None,
            fall_constraint: None,
        };
        let output = Timing {
            cell_rise: Some(delay(clock_to_q_rise)),
            cell_fall: Some(delay(clock_to_q_fall)),
            rise_transition: Some(table(&clocks, &loads, &[&[0.1, 0.3], &[0.2, 0.4]])),
            fall_transition: Some(table(&clocks, &loads, &[&[0.05, 0.1], &[0.1, 0.2]])),
            ..blank.clone()
        };
        let constraint = |timing_type: TimingType, rise: &[&[f64]], fall: &[&[f64]]| Timing {
            timing_type,
            rise_constraint: Some(table(&[0.01, 0.5], &[0.01, 0.5], rise)),
            fall_constraint: Some(table(&[0.01, 0.5], &[0.01, 0.5], fall)),
            ..blank.clone()
        };
        let hold = constraint(TimingType::HoldRising, &[&[0.15, 0.2], &[0.395, 0.45]], &[&[-0.3, -0.3], &[-0.3, -0.3]]);
        let setup = constraint(TimingType::SetupRising, &[&[0.0, 0.0], &[0.05, 0.05]], &[&[0.5, 0.5], &[0.6, 0.6]]);
        let pin = |name: &str, direction: PinDirection, capacitance: Option<f64>, timing: Vec<Timing>| PinData {
            name: name.into(),
            direction,
            clock: name == "CLK",
            capacitance,
            rise_capacitance: capacitance,
            fall_capacitance: capacitance,
            function: None,
            max_capacitance: None,
            pulse_clock: None,
            timing,
            power: Vec::new(),
        };
        CellData {
            name: "flop".into(),
            area: 1.0,
            pins: vec![
                pin("CLK", PinDirection::Input, Some(0.003), Vec::new()),
                pin("D", PinDirection::Input, Some(0.002), vec![setup, hold]),
                pin("Q", PinDirection::Output, None, vec![output]),
            ],
            leakage: Vec::new(),
            register: None,
        }
    }

    #[test]
    fn race_reads_each_table_at_its_own_point() {
        // Q rises in 200 ps into the 2 fF D pin, half way along the transition table. The
        // hold at a 200 ps D edge is 150 + 245 * 190 / 490 = 245 ps, CLK to Q at 1 fF 350 ps.
        let found = race(&flop(0.35, 0.2), "tt").unwrap();
        assert!((found.data_transition_ps - 200.0).abs() < 1e-9, "{:?}", found);
        assert!((found.hold_ps - 245.0).abs() < 1e-9, "{:?}", found);
        assert!((found.clock_to_q_ps - 350.0).abs() < 1e-9, "{:?}", found);
        assert!((found.margin_ps - 105.0).abs() < 1e-9 && found.meets());

        // The falling CLK to Q plays no part, whichever of the two is larger
        let swapped = race(&flop(0.34, 0.5), "tt").unwrap();
        assert!((swapped.margin_ps - 95.0).abs() < 1e-9 && !swapped.meets(), "{:?}", swapped);
    }

    #[test]
    fn race_without_the_fastest_clock_row_fails() {
        let mut cell = flop(0.35, 0.2);
        for pin in &mut cell.pins {
            for timing in &mut pin.timing {
                if let Some(table) = &mut timing.rise_transition {
                    table.index_1 = vec![0.1225, 0.282311];
                }
            }
        }
        assert!(race(&cell, "tt").is_err());
        let mut cell = flop(0.35, 0.2);
        cell.pins[1].capacitance = None;
        assert!(race(&cell, "tt").is_err());
        let mut cell = flop(0.35, 0.2);
        cell.pins[1].timing.pop();
        assert!(race(&cell, "tt").is_err());
    }

    /// Unequal but plausible measures for every job, each value set by its name.
    fn plausible(jobs: &[Job]) -> Vec<Measures> {
        let spread = |name: &str| {
            let sum: usize = name.bytes().enumerate().map(|(k, byte)| (k + 1) * byte as usize).sum();
            1.0 + (sum % 89) as f64 / 89.0
        };
        let value = |name: &str| {
            if name.ends_with("_high_passes") || name.ends_with("_low_fails") {
                1.0
            } else if name.ends_with("_span") {
                0.4
            } else if name.starts_with("setup_") || name.starts_with("hold_") || name.starts_with("width_") {
                (spread(name) - 1.5) * 400.0
            } else if name.starts_with("clock_q_1") || (name.starts_with("leak_q_") && name.contains("q1_")) {
                1.8
            } else if name.contains("_q_") {
                0.0
            } else if name.starts_with("delay_") || name.starts_with("tcq_") {
                2e-10 * spread(name)
            } else if name.starts_with("slew_") {
                5e-11 * spread(name)
            } else if name.contains("settled") || name.starts_with("leak_") {
                -2e-9 * spread(name)
            } else {
                -1e-14 * spread(name)
            }
        };
        jobs.iter().map(|job| job.expected.iter().map(|name| (name.clone(), value(name))).collect()).collect()
    }

    #[test]
    fn race_jobs_alone_give_the_race_of_the_full_tables() {
        use crate::characterise::sequential::flop_data;
        let dir = std::env::temp_dir().join(format!("adslice-race-jobs-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let netlist = dir.join("flop.spice");
        std::fs::write(&netlist, ".subckt flop CLK D VGND VNB VPB VPWR Q\n.ends\n").unwrap();
        let corner = Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 };
        let models = Path::new("/models/sky130.lib.spice");

        // The full grid through the characteriser, and the three jobs alone, on the same measures
        let full = crate::characterise::flop_spec("flop", 1.0, Grid::Full);
        let jobs = flop_jobs(&full, &corner, models, &netlist, &dir).unwrap();
        let measures = plausible(&jobs);
        let (cell, _) = flop_data(&full, &corner, &measures).unwrap();
        let middle = crate::characterise::flop_spec("flop", 1.0, Grid::Middle);
        let picked = race_jobs(&middle, &corner, models, &netlist, &dir).unwrap();
        let labels: Vec<&str> = picked.iter().map(|job| job.label.as_str()).collect();
        assert_eq!(labels, ["flop/tt_025C_1v80/clk_to_q_0", "flop/tt_025C_1v80/hold_0", "flop/tt_025C_1v80/power"]);
        let own: Vec<Measures> = picked.iter().map(|job| measures[jobs.iter().position(|other| other.label == job.label).unwrap()].clone()).collect();
        let alone = race_cell(&middle, &corner, &own).unwrap();
        let (expected, found) = (race(&cell, "tt").unwrap(), race(&alone, "tt").unwrap());
        println!("{:?}", expected);
        for (a, b) in [
            (expected.data_transition_ps, found.data_transition_ps),
            (expected.hold_ps, found.hold_ps),
            (expected.clock_to_q_ps, found.clock_to_q_ps),
            (expected.margin_ps, found.margin_ps),
        ] {
            assert!((a - b).abs() < 1e-9, "{:?} against {:?}", expected, found);
        }

        // A missing job or measure fails
        assert!(race_cell(&middle, &corner, &own[..2]).is_err());
        let mut short = own.clone();
        short[1].remove("hold_rise_1_0");
        assert!(race_cell(&middle, &corner, &short).is_err());
        std::fs::remove_dir_all(dir).ok();
    }

    #[test]
    fn overhead_takes_the_larger_of_each_in_either_order() {
        // 552 + 300 and 247 + 380, as the datasheet's middle figures at tt
        assert_eq!(overhead(-4.43, 552.0, 300.0, 265.0), 852.0);
        assert_eq!(overhead(552.0, -4.43, 265.0, 300.0), 852.0);
        assert_eq!(overhead(108.0, 247.0, 380.0, 366.0), 627.0);
        assert_eq!(overhead(247.0, 108.0, 366.0, 380.0), 627.0);
    }

    #[test]
    fn margin_limit_and_summary() {
        let entry = Race { cell: "c".into(), corner: "tt".into(), data_transition_ps: 150.0, hold_ps: 200.0, clock_to_q_ps: 300.0, margin_ps: 100.0 };
        assert!(entry.meets());
        let short = Race { hold_ps: 200.01, margin_ps: 99.99, ..entry.clone() };
        assert!(!short.meets());

        let dir = std::env::temp_dir().join(format!("adslice-race-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("race.csv");
        std::fs::write(&path, format!("{}\n{}\n", RACE_HEADER, race_line(&entry))).unwrap();
        assert_eq!(read_races(&path).unwrap(), vec![entry]);
        for bad in ["c,tt,150,200,300", "c,tt,150,200,300,90", "c,tt,150,late,300,100", ",tt,150,200,300,100", "c,tt,0,200,300,100"] {
            std::fs::write(&path, format!("{}\n{}\n", RACE_HEADER, bad)).unwrap();
            assert!(read_races(&path).is_err(), "{}", bad);
        }
        std::fs::write(&path, format!("{}\n", RACE_HEADER)).unwrap();
        assert!(read_races(&path).is_err());
        assert!(read_races(&dir.join("none.csv")).is_err());
        std::fs::remove_dir_all(dir).ok();
    }
}
