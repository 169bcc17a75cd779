// ------------------------------------------------------------------
// retention.rs    Clock-phase retention of dynamic flip-flops
// ------------------------------------------------------------------

use super::arcs;
use super::deck;
use super::model::{CellData, TimingType};
use super::ngspice::{self, Job, Measures};
use crate::{fail, Result};
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// The slowest clock edge of the tables (ns, 20% to 80%), which leaves the most marginal state.
pub const SLOWEST_CLOCK: f64 = 1.5;

/// D moves this long after the capturing edge's 50% point in the switched cases (ns). It must
/// lie past every hold of the tables at the slowest clock edge, which `switch_clears_hold`
/// checks, since a D edge inside the hold is a hold violation and not a loss of state.
pub const SWITCH_AFTER: f64 = 1.5;

/// Stated longest clock phases (ns). The datasheet sets them beside the worst retention of
/// tt_025C_1v80, ss_100C_1v60 and ff_100C_1v95 from `adslice retention`.
pub const STATED_LOW_NS: f64 = 10000.0;
pub const STATED_HIGH_NS: f64 = 30000.0;

/// Phase lengths that `adslice retention` tries (ns).
pub const LENGTHS_NS: [f64; 5] = [1000.0, 3000.0, 10000.0, 30000.0, 100000.0];

/// A state is lost when Q leaves its rail by more than this share of the supply.
pub const LOSS_SHARE: f64 = 0.1;

/// The search between the longest phase kept and the first lost stops once the two lie
/// within this ratio.
pub const NARROW_RATIO: f64 = 1.1;

/// A state lost monotonically in time narrows from a step of ten to 10% in five bisection
/// rounds, so a search still open after this many fails.
const MOST_ROUNDS: usize = 8;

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

/// Points of a piecewise-linear source as the vector that `alter` takes
fn pwl(points: &[(f64, f64)]) -> String {
    let mut text = String::from("[");
    for (time, value) in points {
        write!(text, " {:e} {}", time, deck::volts(*value)).unwrap();
    }
    text.push_str(" ]");
    text
}

/// The part of a measure name that gives the phase length, so that jobs of several
/// lengths can share one process.
fn length_tag(length_ns: f64) -> String {
    format!("{}ns", length_ns).replace('.', "p")
}

fn measure_name(case: Case, length_ns: f64, kind: &str) -> String {
    format!("{}_{}_{}", case.name(), length_tag(length_ns), kind)
}

/// One deck holds every case as its own copy of the flip-flop with its own sources, so the
/// models load once. Each copy is captured twice with the slowest clock edge, first the
/// opposite value and then the stored one. The sources take their waveforms by `alter`, so
/// that decks of one set of cases and of any length simulate the same circuit.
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
    let mut waves = String::new();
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
        writeln!(text, "vclk{} clk{} 0 pwl(0 0 1e-9 0)", index, index).unwrap();
        writeln!(text, "vd{} d{} 0 pwl(0 0 1e-9 0)", index, index).unwrap();
        writeln!(waves, "alter @vclk{}[pwl] = {}", index, pwl(&clock)).unwrap();
        writeln!(waves, "alter @vd{}[pwl] = {}", index, pwl(&data)).unwrap();
        writeln!(text, "xdut{} {} {}", index, nodes.join(" "), cell).unwrap();
        writeln!(text, "cload{} q{} 0 2f", index, index).unwrap();
        let name = |kind: &str| measure_name(*case, length_ns, kind);
        writeln!(measures, "meas tran {} find v(q{}) at={:e}", name("start"), index, times.phase_start).unwrap();
        writeln!(measures, "meas tran {} min v(q{}) from={:e} to={:e}", name("least"), index, times.phase_start, times.stop).unwrap();
        writeln!(measures, "meas tran {} max v(q{}) from={:e} to={:e}", name("most"), index, times.phase_start, times.stop).unwrap();
        expected.extend(["start", "least", "most"].map(name));
    }
    text.push_str(".control\nset num_threads=1\n");
    text.push_str(&waves);
    writeln!(text, "tran 10p {:e} 0 {:e}", stop, (length_ns * 1e-9 / 200.0).max(50e-12)).unwrap();
    text.push_str(&measures);
    text.push_str("destroy all\n");
    text.push_str(".endc\n.end\n");
    Ok(Job {
        label: format!("tspc_retention/{}/{}ns", cell, length_ns),
        folder: folder.join(format!("{}ns", length_ns)),
        deck: text,
        expected,
    })
}

/// Whether a case kept its state over a phase length (ns): Q started at its stored rail and
/// never left it by more than the loss share of the supply.
pub fn kept(case: Case, length_ns: f64, measures: &Measures, vdd: f64) -> Result<bool> {
    let get = |name: &str| -> Result<f64> {
        match measures.get(name) {
            Some(value) => Ok(*value),
            None => fail!("retention: no measure {}", name),
        }
    };
    let (start, least, most) = (get(&measure_name(case, length_ns, "start"))?, get(&measure_name(case, length_ns, "least"))?, get(&measure_name(case, length_ns, "most"))?);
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
    for (slot, ((group, length_ns), measures)) in [(low_cases, low_ns), (high_cases, high_ns)].iter().zip(&results).enumerate() {
        for case in group {
            if !kept(*case, *length_ns, measures, vdd)? {
                lost[slot] += 1;
            }
        }
    }
    Ok((lost[0], lost[1]))
}

/// The longest hold of a flip-flop's tables at the slowest clock edge (ns), over both D edges
/// and every D transition. It fails when the switched cases would move D inside it, or when the
/// tables have no hold at that clock edge.
pub fn switch_clears_hold(cell: &CellData, clock: &str) -> Result<f64> {
    let mut longest: Option<f64> = None;
    for pin in &cell.pins {
        for timing in pin.timing.iter().filter(|timing| timing.timing_type == TimingType::HoldRising && timing.related_pin == clock) {
            for table in [&timing.rise_constraint, &timing.fall_constraint].into_iter().flatten() {
                let Some(column) = table.index_2.iter().position(|transition| (transition - SLOWEST_CLOCK).abs() < 1e-9) else {
                    fail!("{}: the hold of {} has no entry at the {} ns clock edge", cell.name, pin.name, SLOWEST_CLOCK);
                };
                for row in &table.values {
                    let Some(&value) = row.get(column) else {
                        fail!("{}: a hold row of {} is shorter than its index", cell.name, pin.name);
                    };
                    longest = Some(longest.map_or(value, |found: f64| found.max(value)));
                }
            }
        }
    }
    let Some(longest) = longest else {
        fail!("{}: no hold against {} to place the switched D after", cell.name, clock);
    };
    if !(longest < SWITCH_AFTER) {
        fail!(
            "{}: the retention bench switches D {} ns after the clock edge, inside the hold of {} ns at the {} ns clock edge",
            cell.name,
            SWITCH_AFTER,
            longest,
            SLOWEST_CLOCK
        );
    }
    Ok(longest)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn measures(case: Case, start: f64, least: f64, most: f64) -> Measures {
        let mut found = Measures::new();
        found.insert(format!("{}_1000ns_start", case.name()), start);
        found.insert(format!("{}_1000ns_least", case.name()), least);
        found.insert(format!("{}_1000ns_most", case.name()), most);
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
        assert!(kept(case, 1000.0, &measures(case, 1.80, 1.63, 1.80), 1.8).unwrap());
        assert!(!kept(case, 1000.0, &measures(case, 1.80, 1.61, 1.80), 1.8).unwrap());
        assert!(!kept(case, 1000.0, &measures(case, 1.60, 1.70, 1.80), 1.8).unwrap());
    }

    #[test]
    fn a_zero_is_kept_only_below_ten_percent() {
        let case = Case { phase: Phase::High, stored: false, switched: true };
        assert!(kept(case, 1000.0, &measures(case, 0.0, 0.0, 0.17), 1.8).unwrap());
        assert!(!kept(case, 1000.0, &measures(case, 0.0, 0.0, 0.19), 1.8).unwrap());
        assert!(!kept(case, 1000.0, &measures(case, 0.19, 0.0, 0.1), 1.8).unwrap());
    }

    #[test]
    fn missing_measure_fails() {
        let case = Case { phase: Phase::High, stored: false, switched: false };
        let mut found = measures(case, 0.0, 0.0, 0.0);
        assert!(kept(case, 3000.0, &found, 1.8).is_err());
        found.remove(&format!("{}_1000ns_most", case.name()));
        assert!(kept(case, 1000.0, &found, 1.8).is_err());
    }

    #[test]
    fn phases_must_have_a_length() {
        let err = job("cell", &Case::all(), 0.0, Path::new("h"), Path::new("n"), 1.8, Path::new("f")).unwrap_err();
        assert!(err.0.contains("longer than zero"), "{}", err);
    }

    fn flop_with_holds(rise: [f64; 2], fall: [f64; 2], clock_index: [f64; 2]) -> CellData {
        use crate::characterise::liberty::tests::{constraint, input};
        use crate::characterise::model::{PinData, Table, Timing};
        let table = |values: [f64; 2]| Table { index_1: vec![0.01, 0.5], index_2: clock_index.to_vec(), values: vec![vec![0.1, values[0]], vec![0.2, values[1]]] };
        let hold = Timing { rise_constraint: Some(table(rise)), fall_constraint: Some(table(fall)), ..constraint("CLK", TimingType::HoldRising, 0.0) };
        let pin = PinData { timing: vec![hold], ..input("D") };
        CellData { name: "cell".into(), area: 1.0, pins: vec![pin], leakage: Vec::new(), register: None }
    }

    #[test]
    fn longest_hold_at_the_slowest_edge_in_either_order() {
        // Only the 1.5 ns column counts, whatever lies at the faster edge
        let cell = flop_with_holds([0.9, 1.2], [-0.3, -0.1], [0.5, 1.5]);
        assert_eq!(switch_clears_hold(&cell, "CLK").unwrap(), 1.2);
        let cell = flop_with_holds([1.2, 0.9], [-0.1, -0.3], [0.5, 1.5]);
        assert_eq!(switch_clears_hold(&cell, "CLK").unwrap(), 1.2);
        let cell = flop_with_holds([-0.3, -0.1], [1.3, 0.2], [0.5, 1.5]);
        assert_eq!(switch_clears_hold(&cell, "CLK").unwrap(), 1.3);
    }

    #[test]
    fn hold_just_past_the_switch_fails() {
        let cell = flop_with_holds([1.499, 0.9], [0.0, 0.0], [0.5, 1.5]);
        assert_eq!(switch_clears_hold(&cell, "CLK").unwrap(), 1.499);
        let cell = flop_with_holds([1.501, 0.9], [0.0, 0.0], [0.5, 1.5]);
        let err = switch_clears_hold(&cell, "CLK").unwrap_err();
        assert!(err.0.contains("inside the hold of 1.501 ns"), "{}", err);
    }

    #[test]
    fn missing_hold_or_clock_edge_fails() {
        let cell = flop_with_holds([0.9, 0.9], [0.0, 0.0], [0.5, 1.0]);
        assert!(switch_clears_hold(&cell, "CLK").unwrap_err().0.contains("no entry at the 1.5 ns clock edge"));
        let cell = flop_with_holds([0.9, 0.9], [0.0, 0.0], [0.5, 1.5]);
        assert!(switch_clears_hold(&cell, "GATE").unwrap_err().0.contains("no hold against GATE"));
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
        assert_eq!(job.expected, ["high_one_switched_1000ns_start", "high_one_switched_1000ns_least", "high_one_switched_1000ns_most"]);
        let data = job.deck.lines().find(|line| line.starts_with("alter @vd0[pwl] = ")).unwrap().to_string();
        // 1.8 V stored from 22.1 ns, switched to 0 1.5 ns after the edge's middle
        assert!(data.contains("2.21e-8 1.8"), "{}", data);
        assert!(data.contains(" 0 ]"), "{}", data);
        let middle = timing(Phase::High, 1e-6).edge + deck::ramp(SLOWEST_CLOCK) / 2.0;
        assert_eq!(SWITCH_AFTER, 1.5);
        let switched = format!("{:e} 1.8 {:e} 0", middle + SWITCH_AFTER * 1e-9, middle + SWITCH_AFTER * 1e-9 + 0.1e-9);
        assert!(data.contains(&switched), "{} in {}", switched, data);
        std::fs::remove_dir_all(dir).ok();
    }
}

// ------------------------------------------------------------------
// Longest phase kept
// ------------------------------------------------------------------

/// How far a state held over the lengths tried (ns): the longest length kept before the
/// first loss, zero when even the shortest was lost, and that first loss if there was one.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Reach {
    pub kept_ns: f64,
    pub lost_ns: Option<f64>,
}

/// The reach of one case from whether it kept its state at each length tried, in increasing
/// order. A length kept after the first loss does not count.
pub fn reach(tries: &[(f64, bool)]) -> Result<Reach> {
    if tries.is_empty() || tries.windows(2).any(|pair| !(pair[0].0 < pair[1].0)) {
        fail!("retention lengths must be distinct and given in increasing order");
    }
    let mut found = Reach { kept_ns: 0.0, lost_ns: None };
    for (length, kept) in tries {
        if !kept {
            found.lost_ns = Some(*length);
            break;
        }
        found.kept_ns = *length;
    }
    Ok(found)
}

/// One job of a search: the cases it holds, its phase length (ns) and the folder above its own.
struct Trial {
    cases: Vec<Case>,
    length_ns: f64,
    folder: PathBuf,
}

/// Runs the jobs and returns, for every case in them, the length and whether it was kept.
fn attempt(cell: &str, trials: &[Trial], header: &Path, netlist: &Path, vdd: f64, workers: usize) -> Result<Vec<(Case, f64, bool)>> {
    let mut jobs = Vec::new();
    for trial in trials {
        jobs.push(job(cell, &trial.cases, trial.length_ns, header, netlist, vdd, &trial.folder)?);
    }
    let results = ngspice::batched(jobs, workers)?;
    let mut outcomes = Vec::new();
    for (trial, measures) in trials.iter().zip(&results) {
        for case in &trial.cases {
            outcomes.push((*case, trial.length_ns, kept(*case, trial.length_ns, measures, vdd)?));
        }
    }
    Ok(outcomes)
}

/// The reach of every case from all the lengths it was tried at.
fn reaches(outcomes: &[(Case, f64, bool)]) -> Result<Vec<(Case, Reach)>> {
    let mut found = Vec::new();
    for case in Case::all() {
        let mut tries: Vec<(f64, bool)> = outcomes.iter().filter(|(tried, _, _)| *tried == case).map(|(_, length, kept)| (*length, *kept)).collect();
        tries.sort_by(|a, b| a.0.total_cmp(&b.0));
        found.push((case, reach(&tries)?));
    }
    Ok(found)
}

fn check_lengths(lengths_ns: &[f64]) -> Result<()> {
    if lengths_ns.is_empty() || lengths_ns.windows(2).any(|pair| !(pair[0] < pair[1])) {
        fail!("retention lengths must be given in increasing order");
    }
    Ok(())
}

fn grid(lengths_ns: &[f64], folder: &Path) -> Vec<Trial> {
    lengths_ns.iter().map(|length| Trial { cases: Case::all(), length_ns: *length, folder: folder.to_path_buf() }).collect()
}

/// For each case, how far it held over the given phase lengths (ns), every case tried at
/// every length.
pub fn longest_kept(cell: &str, lengths_ns: &[f64], header: &Path, netlist: &Path, vdd: f64, folder: &Path, workers: usize) -> Result<Vec<(Case, Reach)>> {
    check_lengths(lengths_ns)?;
    let outcomes = attempt(cell, &grid(lengths_ns, folder), header, netlist, vdd, workers)?;
    reaches(&outcomes)
}

/// A length between two others, at their geometric middle and rounded to three figures.
pub fn middle(kept_ns: f64, lost_ns: f64) -> f64 {
    let exact = (kept_ns * lost_ns).sqrt();
    let places = exact.log10().floor() as i32 - 2;

    // Below a hundred the value is scaled up instead, since a step of 0.1 is not exact in binary
    if places >= 0 {
        let step = 10f64.powi(places);
        (exact / step).round() * step
    } else {
        let scale = 10f64.powi(-places);
        (exact * scale).round() / scale
    }
}

/// As `longest_kept`, and then each phase that loses a state between two lengths is bisected
/// until its first loss lies within `NARROW_RATIO` of its longest phase kept. Each bisection
/// job holds the four cases of its phase only. Returns the reach of every case and the number
/// of bisection jobs.
pub fn narrowed(cell: &str, lengths_ns: &[f64], header: &Path, netlist: &Path, vdd: f64, folder: &Path, workers: usize) -> Result<(Vec<(Case, Reach)>, usize)> {
    check_lengths(lengths_ns)?;
    let mut outcomes = attempt(cell, &grid(lengths_ns, folder), header, netlist, vdd, workers)?;
    let mut extra = 0;
    let mut round = 0;
    loop {
        let found = reaches(&outcomes)?;
        let (low, high) = worst_by_phase(&found)?;

        // Next length of each open phase
        let mut trials = Vec::new();
        for (phase, span) in [(Phase::Low, low), (Phase::High, high)] {
            let Some(lost) = span.lost_ns else { continue };
            if span.kept_ns <= 0.0 || lost <= NARROW_RATIO * span.kept_ns {
                continue;
            }
            let length = middle(span.kept_ns, lost);
            let cases = Case::all().into_iter().filter(|case| case.phase == phase).collect();
            trials.push(Trial { cases, length_ns: length, folder: folder.join(phase.word()) });
        }
        if trials.is_empty() {
            return Ok((found, extra));
        }
        if round == MOST_ROUNDS {
            fail!("{}: the retention search did not narrow within {} rounds", cell, MOST_ROUNDS);
        }

        extra += trials.len();
        outcomes.extend(attempt(cell, &trials, header, netlist, vdd, workers)?);
        round += 1;
    }
}

/// The worst case of each phase: the shortest length kept and the shortest first loss.
pub fn worst_by_phase(results: &[(Case, Reach)]) -> Result<(Reach, Reach)> {
    let worst = |phase: Phase| -> Option<Reach> {
        let mut found: Option<Reach> = None;
        for (_, span) in results.iter().filter(|(case, _)| case.phase == phase) {
            found = Some(match found {
                None => *span,
                Some(so_far) => Reach {
                    kept_ns: so_far.kept_ns.min(span.kept_ns),
                    lost_ns: match (so_far.lost_ns, span.lost_ns) {
                        (Some(a), Some(b)) => Some(a.min(b)),
                        (a, b) => a.or(b),
                    },
                },
            });
        }
        found
    };
    match (worst(Phase::Low), worst(Phase::High)) {
        (Some(low), Some(high)) => Ok((low, high)),
        _ => fail!("retention results lack a phase"),
    }
}

#[cfg(test)]
mod worst_tests {
    use super::*;

    fn span(kept_ns: f64, lost_ns: Option<f64>) -> Reach {
        Reach { kept_ns, lost_ns }
    }

    #[test]
    fn worst_takes_the_shortest_in_either_order() {
        let low_a = Case { phase: Phase::Low, stored: true, switched: false };
        let low_b = Case { phase: Phase::Low, stored: false, switched: true };
        let high_a = Case { phase: Phase::High, stored: true, switched: true };
        let high_b = Case { phase: Phase::High, stored: false, switched: false };
        let first = vec![(low_a, span(1000.0, None)), (low_b, span(100.0, Some(300.0))), (high_a, span(10000.0, Some(30000.0))), (high_b, span(3000.0, Some(10000.0)))];
        let mut second = first.clone();
        second.reverse();
        let expected = (span(100.0, Some(300.0)), span(3000.0, Some(10000.0)));
        assert_eq!(worst_by_phase(&first).unwrap(), expected);
        assert_eq!(worst_by_phase(&second).unwrap(), expected);
        assert!(worst_by_phase(&first[..2]).is_err());
        assert!(worst_by_phase(&first[2..]).is_err());
    }

    #[test]
    fn a_phase_kept_throughout_has_no_loss() {
        let low = Case { phase: Phase::Low, stored: true, switched: false };
        let high = Case { phase: Phase::High, stored: true, switched: false };
        let results = vec![(low, span(100000.0, None)), (high, span(100000.0, None))];
        assert_eq!(worst_by_phase(&results).unwrap(), (span(100000.0, None), span(100000.0, None)));
    }

    #[test]
    fn reach_stops_at_the_first_loss() {
        assert_eq!(reach(&[(1000.0, true), (3000.0, false), (10000.0, true)]).unwrap(), span(1000.0, Some(3000.0)));
        assert_eq!(reach(&[(1000.0, false), (3000.0, true)]).unwrap(), span(0.0, Some(1000.0)));
        assert_eq!(reach(&[(1000.0, true), (3000.0, true)]).unwrap(), span(3000.0, None));
    }

    #[test]
    fn reach_needs_increasing_lengths() {
        assert!(reach(&[]).is_err());
        assert!(reach(&[(3000.0, true), (1000.0, true)]).is_err());
        assert!(reach(&[(1000.0, true), (1000.0, false)]).is_err());
    }

    #[test]
    fn middle_lies_between_at_three_figures() {
        // sqrt(10000 * 30000) = 17320.5
        assert_eq!(middle(10000.0, 30000.0), 17300.0);
        assert_eq!(middle(30000.0, 100000.0), 54800.0);
        assert_eq!(middle(200.0, 450.0), 300.0);
        assert_eq!(middle(7.0, 7.6), 7.29);
        let (kept, lost) = (20000.0, 22100.0);
        let length = middle(kept, lost);
        assert!(kept < length && length < lost, "{}", length);
    }
}
