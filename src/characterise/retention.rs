// ------------------------------------------------------------------
// retention.rs    Clock-phase retention of dynamic flip-flops
// ------------------------------------------------------------------

use super::arcs;
use super::deck;
use super::ngspice::{self, Job, Measures};
use crate::{fail, Result};
use std::fmt::Write;
use std::path::Path;

/// The slowest clock edge of the tables (ns, 20% to 80%), which leaves the most marginal state.
pub const SLOWEST_CLOCK: f64 = 1.5;

/// D moves this long after the capturing edge's 50% point in the switched cases (ns),
/// well past any hold time of the tables.
pub const SWITCH_AFTER: f64 = 0.5;

/// Stated longest clock phases (ns). The datasheet sets them beside the worst retention of
/// tt_025C_1v80, ss_100C_1v60 and ff_100C_1v95 from `adslice retention`.
pub const STATED_LOW_NS: f64 = 10000.0;
pub const STATED_HIGH_NS: f64 = 30000.0;

/// Phase lengths that `adslice retention` tries (ns).
pub const LENGTHS_NS: [f64; 5] = [1000.0, 3000.0, 10000.0, 30000.0, 100000.0];

/// A state is lost when Q leaves its rail by more than this share of the supply.
pub const LOSS_SHARE: f64 = 0.1;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Phase {
    Low,
    High,
}

impl Phase {
    pub fn word(self) -> &'static str {
        match self {
            Phase::Low => "low",
            Phase::High => "high",
        }
    }
}

/// One held state: the clock phase, the stored value and whether D switches away from it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Case {
    pub phase: Phase,
    pub stored: bool,
    pub switched: bool,
}

impl Case {
    pub fn all() -> Vec<Case> {
        let mut cases = Vec::new();
        for phase in [Phase::Low, Phase::High] {
            for stored in [false, true] {
                for switched in [false, true] {
                    cases.push(Case { phase, stored, switched });
                }
            }
        }
        cases
    }

    pub fn name(&self) -> String {
        format!("{}_{}_{}", self.phase.word(), if self.stored { "one" } else { "zero" }, if self.switched { "switched" } else { "held" })
    }
}

/// Times of one case (s): the capturing edge starts at `edge`, the phase under test
/// starts at `phase_start` and lasts `length`.
struct Timing {
    edge: f64,
    phase_start: f64,
    stop: f64,
}

fn timing(phase: Phase, length: f64) -> Timing {
    let ramp = deck::ramp(SLOWEST_CLOCK);
    // Two settling cycles of 20 ns store the opposite value first, then the value itself
    let edge = 40e-9;
    let phase_start = match phase {
        Phase::High => edge + ramp,
        Phase::Low => edge + ramp + 10e-9 + ramp,
    };
    Timing { edge, phase_start, stop: phase_start + length }
}

/// A piecewise-linear source written as ngspice expects it.
fn pwl(points: &[(f64, f64)]) -> String {
    let mut text = String::from("pwl(");
    for (time, value) in points {
        write!(text, " {:e} {}", time, deck::volts(*value)).unwrap();
    }
    text.push_str(" )");
    text
}

/// One deck holds every case as its own copy of the flip-flop with its own sources, so the
/// models load once. Each copy is captured twice with the slowest clock edge, first the
/// opposite value and then the stored one.
pub fn job(cell: &str, cases: &[Case], length_ns: f64, header: &Path, netlist: &Path, vdd: f64, folder: &Path) -> Result<Job> {
    if !(length_ns > 0.0) {
        fail!("{}: a retention phase must be longer than zero, not {} ns", cell, length_ns);
    }
    let order = arcs::ports(netlist, cell)?;
    let ramp = deck::ramp(SLOWEST_CLOCK);
    let level = |value: bool| if value { vdd } else { 0.0 };
    let mut text = format!("* adslice tspc_retention {} over {} ns\n", cell, length_ns);
    writeln!(text, ".include \"{}\"", header.display()).unwrap();
    writeln!(text, ".include \"{}\"", netlist.display()).unwrap();
    for (name, value) in [("vpwr", vdd), ("vpb", vdd), ("vgnd", 0.0), ("vnb", 0.0)] {
        writeln!(text, "{} {} 0 {}", name, name, value).unwrap();
    }
    let mut measures = String::new();
    let mut expected = Vec::new();
    let mut stop: f64 = 0.0;
    for (index, case) in cases.iter().enumerate() {
        let times = timing(case.phase, length_ns * 1e-9);
        stop = stop.max(times.stop);

        // Clock: rising edges at 5 and 25 ns, the capturing one at 40 ns, then the phase
        let mut clock = vec![(0.0, 0.0)];
        for start in [0.0, 20e-9] {
            clock.extend([(start + 5e-9, 0.0), (start + 5e-9 + ramp, vdd), (start + 15e-9, vdd), (start + 15e-9 + ramp, 0.0)]);
        }
        clock.push((times.edge, 0.0));
        clock.push((times.edge + ramp, vdd));
        if case.phase == Phase::Low {
            clock.push((times.edge + ramp + 10e-9, vdd));
            clock.push((times.phase_start, 0.0));
        }
        clock.push((times.stop + 1e-9, level(case.phase == Phase::High)));

        // Data: the opposite value first, the stored value before the capturing edges
        let middle = times.edge + ramp / 2.0;
        let mut data = vec![(0.0, level(!case.stored)), (22e-9, level(!case.stored)), (22.1e-9, level(case.stored))];
        if case.switched {
            data.push((middle + SWITCH_AFTER * 1e-9, level(case.stored)));
            data.push((middle + SWITCH_AFTER * 1e-9 + 0.1e-9, level(!case.stored)));
        }
        data.push((times.stop + 1e-9, data.last().unwrap().1));

        let mut nodes = Vec::new();
        for port in &order {
            let node = match port.as_str() {
                "VPWR" | "VPB" | "VGND" | "VNB" => port.to_lowercase(),
                "CLK" => format!("clk{}", index),
                "D" => format!("d{}", index),
                "Q" => format!("q{}", index),
                "RESET_B" => "vpwr".into(),
                name => fail!("{}: port {} has no level in the retention bench", cell, name),
            };
            nodes.push(node);
        }
        writeln!(text, "* {}", case.name()).unwrap();
        writeln!(text, "vclk{} clk{} 0 {}", index, index, pwl(&clock)).unwrap();
        writeln!(text, "vd{} d{} 0 {}", index, index, pwl(&data)).unwrap();
        writeln!(text, "xdut{} {} {}", index, nodes.join(" "), cell).unwrap();
        writeln!(text, "cload{} q{} 0 2f", index, index).unwrap();
        let name = case.name();
        writeln!(measures, "meas tran {}_start find v(q{}) at={:e}", name, index, times.phase_start).unwrap();
        writeln!(measures, "meas tran {}_least min v(q{}) from={:e} to={:e}", name, index, times.phase_start, times.stop).unwrap();
        writeln!(measures, "meas tran {}_most max v(q{}) from={:e} to={:e}", name, index, times.phase_start, times.stop).unwrap();
        for kind in ["start", "least", "most"] {
            expected.push(format!("{}_{}", name, kind));
        }
    }
    text.push_str(".control\nset num_threads=1\n");
    writeln!(text, "tran 10p {:e} 0 {:e}", stop, (length_ns * 1e-9 / 200.0).max(50e-12)).unwrap();
    text.push_str(&measures);
    text.push_str(".endc\n.end\n");
    Ok(Job {
        label: format!("tspc_retention/{}/{}ns", cell, length_ns),
        folder: folder.join(format!("{}ns", length_ns)),
        deck: text,
        expected,
    })
}

/// Whether a case kept its state: Q started at its stored rail and never left it by more
/// than the loss share of the supply.
pub fn kept(case: Case, measures: &Measures, vdd: f64) -> Result<bool> {
    let get = |name: &str| -> Result<f64> {
        match measures.get(name) {
            Some(value) => Ok(*value),
            None => fail!("retention: no measure {}", name),
        }
    };
    let name = case.name();
    let (start, least, most) = (get(&format!("{}_start", name))?, get(&format!("{}_least", name))?, get(&format!("{}_most", name))?);
    let margin = LOSS_SHARE * vdd;
    Ok(if case.stored {
        start > vdd - margin && least > vdd - margin
    } else {
        start < margin && most < margin
    })
}

/// Lost states in each phase over the given lengths, on a netlist sign-off extracted.
pub fn count_losses(cell: &str, low_ns: f64, high_ns: f64, header: &Path, netlist: &Path, vdd: f64, folder: &Path, workers: usize) -> Result<(usize, usize)> {
    let cases = Case::all();
    let low_cases: Vec<Case> = cases.iter().copied().filter(|case| case.phase == Phase::Low).collect();
    let high_cases: Vec<Case> = cases.iter().copied().filter(|case| case.phase == Phase::High).collect();
    let jobs = vec![
        job(cell, &low_cases, low_ns, header, netlist, vdd, &folder.join("low"))?,
        job(cell, &high_cases, high_ns, header, netlist, vdd, &folder.join("high"))?,
    ];
    let results = ngspice::pool(jobs, workers)?;
    let mut lost = [0, 0];
    for (slot, (group, measures)) in [low_cases, high_cases].iter().zip(&results).enumerate() {
        for case in group {
            if !kept(*case, measures, vdd)? {
                lost[slot] += 1;
            }
        }
    }
    Ok((lost[0], lost[1]))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn measures(case: Case, start: f64, least: f64, most: f64) -> Measures {
        let mut found = Measures::new();
        found.insert(format!("{}_start", case.name()), start);
        found.insert(format!("{}_least", case.name()), least);
        found.insert(format!("{}_most", case.name()), most);
        found
    }

    #[test]
    fn eight_cases_cover_both_phases_values_and_data() {
        let cases = Case::all();
        assert_eq!(cases.len(), 8);
        let names: std::collections::BTreeSet<_> = cases.iter().map(|case| case.name()).collect();
        assert_eq!(names.len(), 8);
    }

    #[test]
    fn a_one_is_kept_only_above_ninety_percent() {
        let case = Case { phase: Phase::Low, stored: true, switched: false };
        assert!(kept(case, &measures(case, 1.80, 1.63, 1.80), 1.8).unwrap());
        assert!(!kept(case, &measures(case, 1.80, 1.61, 1.80), 1.8).unwrap());
        assert!(!kept(case, &measures(case, 1.60, 1.70, 1.80), 1.8).unwrap());
    }

    #[test]
    fn a_zero_is_kept_only_below_ten_percent() {
        let case = Case { phase: Phase::High, stored: false, switched: true };
        assert!(kept(case, &measures(case, 0.0, 0.0, 0.17), 1.8).unwrap());
        assert!(!kept(case, &measures(case, 0.0, 0.0, 0.19), 1.8).unwrap());
        assert!(!kept(case, &measures(case, 0.19, 0.0, 0.1), 1.8).unwrap());
    }

    #[test]
    fn missing_measure_fails() {
        let case = Case { phase: Phase::High, stored: false, switched: false };
        let mut found = measures(case, 0.0, 0.0, 0.0);
        found.remove(&format!("{}_most", case.name()));
        assert!(kept(case, &found, 1.8).is_err());
    }

    #[test]
    fn phases_must_have_a_length() {
        let err = job("cell", &Case::all(), 0.0, Path::new("h"), Path::new("n"), 1.8, Path::new("f")).unwrap_err();
        assert!(err.0.contains("longer than zero"), "{}", err);
    }

    #[test]
    fn switched_data_moves_after_the_capturing_edge() {
        let dir = std::env::temp_dir().join(format!("adslice-retention-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let netlist = dir.join("cell.spice");
        std::fs::write(&netlist, ".subckt cell CLK D VGND VNB VPB VPWR Q\n.ends\n").unwrap();
        let case = Case { phase: Phase::High, stored: true, switched: true };
        let job = job("cell", &[case], 1000.0, Path::new("header.spice"), &netlist, 1.8, &dir).unwrap();
        assert!(job.deck.contains("xdut0 clk0 d0 vgnd vnb vpb vpwr q0 cell"), "{}", job.deck);
        assert_eq!(job.expected.len(), 3);
        let data = job.deck.lines().find(|line| line.starts_with("vd0 ")).unwrap().to_string();
        // 1.8 V stored from 22.1 ns, switched to 0 half a nanosecond after the edge's middle
        assert!(data.contains("2.21e-8 1.8"), "{}", data);
        assert!(data.contains(" 0 )"), "{}", data);
        std::fs::remove_dir_all(dir).ok();
    }
}

/// For each case, the longest of the given phase lengths (ns) through which the state was
/// kept, or zero when even the shortest lost it.
pub fn longest_kept(cell: &str, lengths_ns: &[f64], header: &Path, netlist: &Path, vdd: f64, folder: &Path, workers: usize) -> Result<Vec<(Case, f64)>> {
    if lengths_ns.is_empty() || lengths_ns.windows(2).any(|pair| !(pair[0] < pair[1])) {
        fail!("retention lengths must be given in increasing order");
    }
    let cases = Case::all();
    let mut jobs = Vec::new();
    for length in lengths_ns {
        jobs.push(job(cell, &cases, *length, header, netlist, vdd, folder)?);
    }
    let results = ngspice::pool(jobs, workers)?;
    let mut longest = Vec::new();
    for case in &cases {
        let mut best = 0.0;
        for (round, length) in lengths_ns.iter().enumerate() {
            if kept(*case, &results[round], vdd)? {
                best = *length;
            } else {
                break;
            }
        }
        longest.push((*case, best));
    }
    Ok(longest)
}

/// The worst case of each phase from a list of longest kept lengths.
pub fn worst_by_phase(results: &[(Case, f64)]) -> Result<(f64, f64)> {
    let worst = |phase: Phase| {
        results.iter().filter(|(case, _)| case.phase == phase).map(|(_, length)| *length).fold(f64::INFINITY, f64::min)
    };
    let (low, high) = (worst(Phase::Low), worst(Phase::High));
    if !low.is_finite() || !high.is_finite() {
        fail!("retention results lack a phase");
    }
    Ok((low, high))
}

#[cfg(test)]
mod worst_tests {
    use super::*;

    #[test]
    fn worst_takes_the_shortest_in_either_order() {
        let low_a = Case { phase: Phase::Low, stored: true, switched: false };
        let low_b = Case { phase: Phase::Low, stored: false, switched: true };
        let high = Case { phase: Phase::High, stored: true, switched: true };
        let first = vec![(low_a, 1000.0), (low_b, 100.0), (high, 10000.0)];
        let mut second = first.clone();
        second.reverse();
        assert_eq!(worst_by_phase(&first).unwrap(), (100.0, 10000.0));
        assert_eq!(worst_by_phase(&second).unwrap(), (100.0, 10000.0));
        assert!(worst_by_phase(&first[..2]).is_err());
    }
}
