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

/// One deck per case, so that a failure names its case. The flip-flop is captured twice
/// with the slowest clock edge, first the opposite value and then the stored one.
pub fn job(cell: &str, case: Case, length_ns: f64, header: &Path, netlist: &Path, vdd: f64, folder: &Path) -> Result<Job> {
    if !(length_ns > 0.0) {
        fail!("{}: a retention phase must be longer than zero, not {} ns", cell, length_ns);
    }
    let order = arcs::ports(netlist, cell)?;
    let times = timing(case.phase, length_ns * 1e-9);
    let ramp = deck::ramp(SLOWEST_CLOCK);
    let level = |value: bool| if value { vdd } else { 0.0 };

    // Clock: rising edges at 0, 20 and 40 ns (the last one captures), then the phase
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

    // Data: the opposite value first, the stored value before the capturing edge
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
            "CLK" => "clk".into(),
            "D" => "d".into(),
            "Q" => "q".into(),
            "RESET_B" => "vpwr".into(),
            name => fail!("{}: port {} has no level in the retention bench", cell, name),
        };
        nodes.push(node);
    }
    let mut text = format!("* adslice tspc_retention {} {}\n", cell, case.name());
    writeln!(text, ".include \"{}\"", header.display()).unwrap();
    writeln!(text, ".include \"{}\"", netlist.display()).unwrap();
    for (name, value) in [("vpwr", vdd), ("vpb", vdd), ("vgnd", 0.0), ("vnb", 0.0)] {
        writeln!(text, "{} {} 0 {}", name, name, value).unwrap();
    }
    writeln!(text, "vclk clk 0 {}", pwl(&clock)).unwrap();
    writeln!(text, "vd d 0 {}", pwl(&data)).unwrap();
    writeln!(text, "xdut {} {}", nodes.join(" "), cell).unwrap();
    writeln!(text, "cload q 0 2f").unwrap();
    text.push_str(".control\nset num_threads=1\n");
    writeln!(text, "tran 10p {:e} 0 {:e}", times.stop, (length_ns * 1e-9 / 200.0).max(50e-12)).unwrap();
    writeln!(text, "meas tran q_start find v(q) at={:e}", times.phase_start).unwrap();
    writeln!(text, "meas tran q_least min v(q) from={:e} to={:e}", times.phase_start, times.stop).unwrap();
    writeln!(text, "meas tran q_most max v(q) from={:e} to={:e}", times.phase_start, times.stop).unwrap();
    text.push_str(".endc\n.end\n");
    Ok(Job {
        label: format!("tspc_retention/{}/{}", cell, case.name()),
        folder: folder.join(case.name()),
        deck: text,
        expected: vec!["q_start".into(), "q_least".into(), "q_most".into()],
    })
}

/// Whether a case kept its state: Q started at its stored rail and never left it by more
/// than the loss share of the supply.
pub fn kept(case: Case, measures: &Measures, vdd: f64) -> Result<bool> {
    let get = |name: &str| -> Result<f64> {
        match measures.get(name) {
            Some(value) => Ok(*value),
            None => fail!("retention {}: no measure {}", case.name(), name),
        }
    };
    let (start, least, most) = (get("q_start")?, get("q_least")?, get("q_most")?);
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
    let mut jobs = Vec::new();
    for case in &cases {
        let length = if case.phase == Phase::Low { low_ns } else { high_ns };
        jobs.push(job(cell, *case, length, header, netlist, vdd, folder)?);
    }
    let results = ngspice::pool(jobs, workers)?;
    let (mut low, mut high) = (0, 0);
    for (case, measures) in cases.iter().zip(&results) {
        if !kept(*case, measures, vdd)? {
            match case.phase {
                Phase::Low => low += 1,
                Phase::High => high += 1,
            }
        }
    }
    Ok((low, high))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn measures(start: f64, least: f64, most: f64) -> Measures {
        let mut found = Measures::new();
        found.insert("q_start".into(), start);
        found.insert("q_least".into(), least);
        found.insert("q_most".into(), most);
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
        assert!(kept(case, &measures(1.80, 1.63, 1.80), 1.8).unwrap());
        assert!(!kept(case, &measures(1.80, 1.61, 1.80), 1.8).unwrap());
        assert!(!kept(case, &measures(1.60, 1.70, 1.80), 1.8).unwrap());
    }

    #[test]
    fn a_zero_is_kept_only_below_ten_percent() {
        let case = Case { phase: Phase::High, stored: false, switched: true };
        assert!(kept(case, &measures(0.0, 0.0, 0.17), 1.8).unwrap());
        assert!(!kept(case, &measures(0.0, 0.0, 0.19), 1.8).unwrap());
        assert!(!kept(case, &measures(0.19, 0.0, 0.1), 1.8).unwrap());
    }

    #[test]
    fn missing_measure_fails() {
        let case = Case { phase: Phase::High, stored: false, switched: false };
        let mut found = measures(0.0, 0.0, 0.0);
        found.remove("q_most");
        assert!(kept(case, &found, 1.8).is_err());
    }

    #[test]
    fn phases_must_have_a_length() {
        let err = job("cell", Case::all()[0], 0.0, Path::new("h"), Path::new("n"), 1.8, Path::new("f")).unwrap_err();
        assert!(err.0.contains("longer than zero"), "{}", err);
    }

    #[test]
    fn switched_data_moves_after_the_capturing_edge() {
        let dir = std::env::temp_dir().join(format!("adslice-retention-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let netlist = dir.join("cell.spice");
        std::fs::write(&netlist, ".subckt cell CLK D VGND VNB VPB VPWR Q\n.ends\n").unwrap();
        let case = Case { phase: Phase::High, stored: true, switched: true };
        let job = job("cell", case, 1000.0, Path::new("header.spice"), &netlist, 1.8, &dir).unwrap();
        assert!(job.deck.contains("xdut clk d vgnd vnb vpb vpwr q cell"), "{}", job.deck);
        let data = job.deck.lines().find(|line| line.starts_with("vd ")).unwrap().to_string();
        // 1.8 V stored from 22.1 ns, switched to 0 half a nanosecond after the edge's middle
        assert!(data.contains("2.21e-8 1.8"), "{}", data);
        assert!(data.contains(" 0 )"), "{}", data);
        std::fs::remove_dir_all(dir).ok();
    }
}
