// ------------------------------------------------------------------
// energy.rs    Clock energy of a flip-flop by data state
// ------------------------------------------------------------------

use super::arcs::{self, MIDDLE, TRANSITIONS};
use super::deck::{self, volts};
use super::ngspice::{self, Job, Measures};
use super::sequential::{CONSTRAINT_LOAD, LOADS_DFXTP_1};
use crate::{fail, Result};
use std::fmt::Write;
use std::path::Path;

/// Clock period (s)
pub const PERIOD: f64 = 4e-9;

/// 50% time of the first rising clock edge (s)
const FIRST_EDGE: f64 = 2e-9;

/// Cycles before the measured ones, and the measured cycles. An even count keeps whole
/// periods of a toggling D in the window.
pub const WARM_UP: usize = 3;
pub const CYCLES: usize = 8;

/// Clock held low after the last cycle, with leakage averaged over its second half (s)
const QUIET: f64 = 10e-9;

/// Clock and D transitions (ns) and the load on Q (pF)
pub const TRANSITION: f64 = TRANSITIONS[MIDDLE];
pub const LOAD: f64 = LOADS_DFXTP_1[CONSTRAINT_LOAD];

/// Largest distance of Q from its rail in a held state
const RAIL_SHARE: f64 = 0.1;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum DataState {
    Low,
    High,
    Toggling,
}

impl DataState {
    pub const ALL: [DataState; 3] = [DataState::Low, DataState::High, DataState::Toggling];

    pub fn word(self) -> &'static str {
        match self {
            DataState::Low => "low",
            DataState::High => "high",
            DataState::Toggling => "toggling",
        }
    }

    pub fn text(self) -> &'static str {
        match self {
            DataState::Low => "D held at 0",
            DataState::High => "D held at 1",
            DataState::Toggling => "D toggling every cycle",
        }
    }

    /// Q rises this many times in the window
    fn rises(self) -> usize {
        match self {
            DataState::Toggling => CYCLES / 2,
            _ => 0,
        }
    }
}

/// Energy per clock cycle in one data state (fJ). Internal energy is what the supplies
/// give less leakage and the load's C V2, and the pin energy is the CLK pin's C V2.
#[derive(Clone, Debug, PartialEq)]
pub struct ClockEnergy {
    pub cell: String,
    pub state: DataState,
    pub internal_fj: f64,
    pub pin_fj: f64,
}

impl ClockEnergy {
    pub fn total_fj(&self) -> f64 {
        self.internal_fj + self.pin_fj
    }
}

fn edge(n: usize) -> f64 {
    FIRST_EDGE + n as f64 * PERIOD
}

/// The measured window runs over whole cycles from a quarter period before edge WARM_UP.
pub fn window() -> (f64, f64) {
    let start = edge(WARM_UP) - PERIOD / 4.0;
    (start, start + CYCLES as f64 * PERIOD)
}

fn last_fall() -> f64 {
    edge(WARM_UP + CYCLES - 1) + PERIOD / 2.0
}

fn leakage_window() -> (f64, f64) {
    let quiet = last_fall() + deck::ramp(TRANSITION);
    (quiet + QUIET / 2.0, quiet + QUIET)
}

fn clock_points(vdd: f64) -> Vec<(f64, f64)> {
    let ramp = deck::ramp(TRANSITION);
    let mut points = vec![(0.0, 0.0)];
    for n in 0..WARM_UP + CYCLES {
        let rise = edge(n) - ramp / 2.0;
        let fall = edge(n) + PERIOD / 2.0 - ramp / 2.0;
        points.extend([(rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]);
    }
    points.push((leakage_window().1 + 1e-9, 0.0));
    points
}

/// D of a toggling state moves 3/8 of a period before each edge, clear of setup and hold.
fn data_points(state: DataState, vdd: f64) -> Vec<(f64, f64)> {
    let end = leakage_window().1 + 1e-9;
    match state {
        DataState::Low => vec![(0.0, 0.0), (end, 0.0)],
        DataState::High => vec![(0.0, vdd), (end, vdd)],
        DataState::Toggling => {
            let ramp = deck::ramp(TRANSITION);
            let mut level = 0.0;
            let mut points = vec![(0.0, level)];
            for n in 0..WARM_UP + CYCLES {
                let start = edge(n) - 3.0 * PERIOD / 8.0;
                let next = if level == 0.0 { vdd } else { 0.0 };
                points.extend([(start, level), (start + ramp, next)]);
                level = next;
            }
            points.push((end, level));
            points
        }
    }
}

fn pwl(points: &[(f64, f64)]) -> String {
    let mut text = String::from("pwl(");
    for (time, value) in points {
        write!(text, " {:e} {}", time, volts(*value)).unwrap();
    }
    text.push_str(" )");
    text
}

/// One deck with a copy of the cell for each data state, each on supplies and a clock
/// source of its own, so that the charges of the states stay apart.
pub fn job(cell: &str, header: &Path, netlist: &Path, vdd: f64, folder: &Path) -> Result<Job> {
    let order = arcs::ports(netlist, cell)?;
    let mut text = format!("* adslice clock energy of {} by data state\n", cell);
    writeln!(text, ".include \"{}\"", header.display()).unwrap();
    writeln!(text, ".include \"{}\"", netlist.display()).unwrap();
    text.push_str("vgnd vgnd 0 0\nvnb vnb 0 0\n");
    let mut control = String::new();
    let mut expected = Vec::new();
    let mut measure = |control: &mut String, name: String, body: String| {
        writeln!(control, "meas tran {} {}", name, body).unwrap();
        expected.push(name);
    };
    let (from, to) = window();
    let (quiet_from, quiet_to) = leakage_window();
    for state in DataState::ALL {
        let tag = state.word();
        writeln!(text, "vpwr_{t} vpwr_{t} 0 {}\nvpb_{t} vpb_{t} 0 {}", volts(vdd), volts(vdd), t = tag).unwrap();
        writeln!(text, "vclk_{t} clk_{t} 0 {}", pwl(&clock_points(vdd)), t = tag).unwrap();
        writeln!(text, "vd_{t} d_{t} 0 {}", pwl(&data_points(state, vdd)), t = tag).unwrap();
        let mut nodes = Vec::new();
        for port in &order {
            let node = match port.as_str() {
                "VPWR" | "VPB" => format!("{}_{}", port.to_lowercase(), tag),
                "VGND" | "VNB" => port.to_lowercase(),
                "CLK" => format!("clk_{}", tag),
                "D" => format!("d_{}", tag),
                "Q" => format!("q_{}", tag),
                name => fail!("clock energy: port {} of {} has no level", name, cell),
            };
            nodes.push(node);
        }
        writeln!(text, "x_{} {} {}", tag, nodes.join(" "), cell).unwrap();
        writeln!(text, "cload_{} q_{} 0 {:e}", tag, tag, LOAD * 1e-12).unwrap();

        // Supply charge, clock charge of each rising edge, leakage and Q
        for source in ["vpwr", "vpb"] {
            measure(&mut control, format!("{}_{}", source, tag), format!("integ i({}_{}) from={:e} to={:e}", source, tag, from, to));
            measure(&mut control, format!("leak_{}_{}", source, tag), format!("avg i({}_{}) from={:e} to={:e}", source, tag, quiet_from, quiet_to));
        }
        for cycle in 0..CYCLES {
            let rise = edge(WARM_UP + cycle);
            let body = format!("integ i(vclk_{}) from={:e} to={:e}", tag, rise - PERIOD / 4.0, rise + PERIOD / 4.0);
            measure(&mut control, format!("clock_{}_{}", tag, cycle), body);
        }
        for (name, at) in [("first", from), ("second", from + PERIOD)] {
            measure(&mut control, format!("q_{}_{}", name, tag), format!("find v(q_{}) at={:e}", tag, at));
        }
    }
    // The largest step is held to 5 ps, since a 20 ps step read the supply charge of
    // adslice_tspcq_1 with D at 0 2.2% high against 5 ps and 2 ps steps, which agree.
    text.push_str(".control\nset num_threads=1\n");
    writeln!(text, "tran 1e-12 {:e} 0 5e-12", quiet_to + 0.5e-9).unwrap();
    text.push_str(&control);
    text.push_str(".endc\n.end\n");
    let label = format!("clock_energy/{}", cell);
    Ok(Job { folder: ngspice::folder(folder, &label), label, deck: text, expected })
}

/// Energies of the three data states from the measures of a job.
pub fn energies(cell: &str, measures: &Measures, vdd: f64) -> Result<Vec<ClockEnergy>> {
    let get = |name: String| -> Result<f64> {
        match measures.get(&name) {
            Some(value) => Ok(*value),
            None => fail!("clock energy of {}: no measure {}", cell, name),
        }
    };
    let cycles = CYCLES as f64;
    let length = window().1 - window().0;
    let mut found = Vec::new();
    for state in DataState::ALL {
        let tag = state.word();

        // Q at its rail, or swapped between two cycles when toggling
        let (first, second) = (get(format!("q_first_{}", tag))?, get(format!("q_second_{}", tag))?);
        let rail = |value: f64, high: bool| if high { value >= vdd * (1.0 - RAIL_SHARE) } else { value <= vdd * RAIL_SHARE };
        let settled = match state {
            DataState::Low => rail(first, false) && rail(second, false),
            DataState::High => rail(first, true) && rail(second, true),
            DataState::Toggling => (rail(first, false) && rail(second, true)) || (rail(first, true) && rail(second, false)),
        };
        if !settled {
            fail!("clock energy of {} with {}: Q is {} V and {} V a cycle later", cell, state.text(), first, second);
        }

        let supply = -vdd * (get(format!("vpwr_{}", tag))? + get(format!("vpb_{}", tag))?);
        let leakage = -vdd * (get(format!("leak_vpwr_{}", tag))? + get(format!("leak_vpb_{}", tag))?) * length;
        let load = state.rises() as f64 * LOAD * 1e-12 * vdd * vdd;
        let mut charge = 0.0;
        for cycle in 0..CYCLES {
            charge -= get(format!("clock_{}_{}", tag, cycle))?;
        }
        if !(charge > 0.0) {
            fail!("clock energy of {} with {}: the clock gave {} C on its rising edges", cell, state.text(), charge);
        }
        found.push(ClockEnergy {
            cell: cell.to_string(),
            state,
            internal_fj: (supply - leakage - load) / cycles * 1e15,
            pin_fj: charge / cycles * vdd * 1e15,
        });
    }
    Ok(found)
}

/// Runs the energy decks of the cells on the pool.
pub fn measure(cells: &[String], header: &Path, netlist_of: &dyn Fn(&str) -> std::path::PathBuf, vdd: f64, folder: &Path, workers: usize) -> Result<Vec<ClockEnergy>> {
    let mut jobs = Vec::new();
    for cell in cells {
        jobs.push(job(cell, header, &netlist_of(cell), vdd, folder)?);
    }
    let results = ngspice::pool(jobs, workers)?;
    let mut found = Vec::new();
    for (cell, measures) in cells.iter().zip(&results) {
        found.extend(energies(cell, measures, vdd)?);
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Measures of a cell that draws `supply_fc` per cycle and leaks `leak_na`, with
    /// `clock_fc` into CLK on each rising edge and Q as the state leaves it.
    fn measures(supply_fc: f64, leak_na: f64, clock_fc: f64) -> Measures {
        let mut found = Measures::new();
        let length = window().1 - window().0;
        for state in DataState::ALL {
            let tag = state.word();
            let drawn = supply_fc * 1e-15 * CYCLES as f64 + leak_na * 1e-9 * length;
            found.insert(format!("vpwr_{}", tag), -drawn);
            found.insert(format!("vpb_{}", tag), 0.0);
            found.insert(format!("leak_vpwr_{}", tag), -leak_na * 1e-9);
            found.insert(format!("leak_vpb_{}", tag), 0.0);
            for cycle in 0..CYCLES {
                found.insert(format!("clock_{}_{}", tag, cycle), -clock_fc * 1e-15);
            }
            let (first, second) = match state {
                DataState::Low => (0.0, 0.0),
                DataState::High => (1.8, 1.8),
                DataState::Toggling => (1.8, 0.0),
            };
            found.insert(format!("q_first_{}", tag), first);
            found.insert(format!("q_second_{}", tag), second);
        }
        found
    }

    #[test]
    fn hand_energies_per_cycle() {
        // 10 fC a cycle at 1.8 V is 18 fJ, 5 fC into CLK is 9 fJ, and leakage comes off.
        // Toggling Q rises every other cycle and charges 1.31045 fF, 2.123 fJ a cycle.
        let found = energies("cell", &measures(10.0, 2.0, 5.0), 1.8).unwrap();
        for entry in &found {
            let load = if entry.state == DataState::Toggling { 1.31045 * 1.8 * 1.8 / 2.0 } else { 0.0 };
            assert!((entry.internal_fj - (18.0 - load)).abs() < 1e-9, "{:?}", entry);
            assert!((entry.pin_fj - 9.0).abs() < 1e-9, "{:?}", entry);
            assert!((entry.total_fj() - (27.0 - load)).abs() < 1e-9);
        }
    }

    #[test]
    fn q_off_its_rail_or_a_missing_measure_fails() {
        let mut found = measures(10.0, 2.0, 5.0);
        found.insert("q_second_low".into(), 0.19);
        assert!(energies("cell", &found, 1.8).is_err());
        let mut found = measures(10.0, 2.0, 5.0);
        found.insert("q_second_toggling".into(), 1.8);
        assert!(energies("cell", &found, 1.8).is_err());
        let mut found = measures(10.0, 2.0, 5.0);
        found.remove("clock_high_3");
        assert!(energies("cell", &found, 1.8).is_err());
        assert!(energies("cell", &measures(10.0, 2.0, 0.0), 1.8).is_err());
    }

    #[test]
    fn toggling_data_moves_clear_of_the_edges() {
        let points = data_points(DataState::Toggling, 1.8);
        // Two points per move, a first and a last
        assert_eq!(points.len(), 2 * (WARM_UP + CYCLES) + 2);
        assert!((points[1].0 - (FIRST_EDGE - 1.5e-9)).abs() < 1e-15);
        let (from, to) = window();
        assert!((to - from - 32e-9).abs() < 1e-15);
        // The move before the first measured edge has ended when the window opens
        assert!(from > points[2 * WARM_UP + 2].0 && from < points[2 * WARM_UP + 3].0);
    }
}
